# Error amplifier layout, drawn from the chosen sizes
set top leith_rail_amp
source [file join [file dirname [info script]] common.tcl]

# unit order, row by row
set pair_order {A B B A}
set load_order {A B B A}
set tail_order [lrepeat [dict get $sizes tail_ratio] T]

# unit sizes
set pair_w [expr {[dict get $sizes pair_w] / 2.0}]
set pair_l [dict get $sizes pair_l]
set load_w [expr {[dict get $sizes load_w] / 2.0}]
set load_l [dict get $sizes load_l]
set tail_w [dict get $sizes bias_w]
set tail_l [dict get $sizes bias_l]

set model(pair) sky130_fd_pr__nfet_01v8
set model(load) sky130_fd_pr__pfet_01v8_lvt
set model(tail) sky130_fd_pr__nfet_01v8

# nets of each unit kind
set gate_net {pair.A vfb pair.B vref load.A drain load.B drain tail.T nbias}
set drain_net {pair.A drain pair.B gate load.A drain load.B gate tail.T tail}
set source_net {pair tail load vdd tail vss}

# wiring, in um
set rail_height 2.0
set track_width 0.4
set track_pitch 0.8
set channel_margin 0.5
set stub_width 0.23
set spine_width 0.4
set spine_pitch 0.9
set pin_size 1.2

units microns
load $top
box 0 0 0 0

# drawing helpers
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc via {x y} {
    foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc middle {bbox axis} {
    set offset [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $bbox $offset] + [lindex $bbox [expr {$offset + 2}]]) / 2.0}]
}

# One unit from the kit generator, with its gate contact on the bottom (b) or top (t) side.
# A tied unit also gets metal1 on the left side of its guard ring. Each generated cell is
# measured once (guard ring, drain and source strips, gate strip), and every position
# below is taken from these figures.
set devices [dict create]

proc device {model w l side tied} {
    global top devices
    set key [list $model $w $l $side $tied]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box 0 0 0 0
    magic::gencell sky130::$model scratch w $w l $l nf 1 m 1 \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}] viagl [expr {$tied ? 100 : 0}]
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    select top cell
    set bbox [box values]
    set ring [property FIXED_BBOX]
    box [grid [expr {$l / 2 + 0.01}]] [lindex $ring 1] [lindex $ring 2] [lindex $ring 3]
    select area metal1
    set strip [select bbox]
    box -0.005 [lindex $ring 1] 0.005 [lindex $ring 3]
    select area metal1
    set gate [select bbox]
    select clear
    load $top

    set info [dict create name $name side $side bbox $bbox \
        ring_x [lindex $ring 2] ring_y [lindex $ring 3] \
        strip_x [middle $strip x] strip_y [middle $strip y] gate_y [middle $gate y]]
    dict set devices $key $info
    return $info
}

proc unit {array side {tied 0}} {
    global model
    upvar #0 ${array}_w w ${array}_l l
    return [device $model($array) $w $l $side $tied]
}

# rows with their dummies
set tail_split [expr {([llength $tail_order] + 1) / 2}]
set tail_lower [lrange $tail_order 0 [expr {$tail_split - 1}]]
set tail_upper [lrange $tail_order $tail_split end]
while {[llength $tail_upper] < [llength $tail_lower]} {lappend tail_upper D}

set pair_dummies [lrepeat [expr {[llength $pair_order] / 2 + 2}] D]
set pair_lower [concat D [lrange $pair_order 0 1] D]
set pair_upper [concat D [lrange $pair_order 2 3] D]

# Stack, bottom up. A row sends its gates to the channel on its gate side and its
# sources and drains to the channel on the other side. Tracks are listed top down.
# Where the rows on both sides of a channel carry one net, they share its track,
# unless their units in one column would need different tracks.
set stack [list \
    {rail vss} \
    {channel nbias_low {nbias}} \
    [list row tail b [concat D $tail_lower D]] \
    {channel tail_mid {tail vss}} \
    [list row tail t [concat D $tail_upper D]] \
    {channel nbias_high {nbias}} \
    [list row pair b $pair_dummies] \
    {channel pair_low {vfb vref}} \
    [list row pair b $pair_lower] \
    {channel pair_mid {gate_upper drain_upper tail drain_lower gate_lower}} \
    [list row pair t $pair_upper] \
    {channel pair_high {vfb vref}} \
    [list row pair t $pair_dummies] \
    {channel load_low {drain}} \
    [list row load b [concat D $load_order D]] \
    {channel load_high {drain gate}} \
    {rail vdd}]

# spines and the region in which every array is centred
set left_spines {vref vfb nbias vss}
set right_spines {tail drain gate}

set x [expr {$pin_size + 0.6}]
foreach net $left_spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set region_left [expr {$x - $spine_pitch + 1.0}]

proc row_width {array side count} {
    set info [unit $array $side]
    set bbox [dict get $info bbox]
    return [expr {2 * [dict get $info ring_x] * ($count - 1) + [lindex $bbox 2] - [lindex $bbox 0]}]
}

set widest 0
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} continue
    lassign $entry kind array side units
    set widest [expr {max($widest, [row_width $array $side [llength $units]])}]
}
set region_right [expr {$region_left + $widest}]

set x [expr {$region_right + 0.8}]
foreach net $right_spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set cell_width [grid [expr {$x - $spine_pitch + 0.6 + $pin_size}]]

# heights
set y 0
set rows {}
set channel_below {}
foreach entry $stack {
    switch [lindex $entry 0] {
        rail {
            set rail_y([lindex $entry 1]) [expr {$y + $rail_height / 2}]
            set y [expr {$y + $rail_height}]
        }
        channel {
            lassign $entry kind name tracks
            set channels($name) $tracks
            if {[llength $rows] > 0} {lset rows end end+1 $name}
            set channel_below $name

            set height [expr {2 * $channel_margin + [llength $tracks] * $track_pitch}]
            set track_y [expr {$y + $height - $channel_margin - $track_pitch / 2}]
            foreach track $tracks {
                set track_at($name.$track) [grid $track_y]
                set track_y [expr {$track_y - $track_pitch}]
            }
            set y [expr {$y + $height}]
        }
        row {
            lassign $entry kind array side units
            set bbox [dict get [unit $array $side] bbox]
            set centre [grid [expr {$y - [lindex $bbox 1]}]]
            lappend rows [list $array $side $units $centre $channel_below]
            set y [expr {$centre + [lindex $bbox 3]}]
        }
    }
}
set cell_height [grid $y]

# metal1 from a device strip to its track, or to the vdd rail
proc stub {channel net position x y} {
    global channels track_at rail_y stub_width
    if {$net eq "vdd"} {
        set target $rail_y(vdd)
    } else {
        set track $net
        if {[lsearch $channels($channel) ${net}_$position] >= 0} {set track ${net}_$position}
        set target $track_at($channel.$track)
        reach $channel.$track $x
    }
    vwire metal1 $x $y $target $stub_width
    via $x $target
}

# Dummies tie drain, source and gate to the guard ring on local interconnect.
proc dummy {info x y} {
    set ring_x [dict get $info ring_x]
    set strip_x [dict get $info strip_x]
    set strip_y [expr {$y + [dict get $info strip_y]}]
    set gate_y [expr {$y + [dict get $info gate_y]}]
    set edge_y [expr {[dict get $info side] eq "b" ? $y - [dict get $info ring_y] : $y + [dict get $info ring_y]}]
    hwire locali $strip_y [expr {$x - $ring_x}] [expr {$x - $strip_x}] 0.2
    hwire locali $strip_y [expr {$x + $strip_x}] [expr {$x + $ring_x}] 0.2
    vwire locali $x $gate_y $edge_y 0.2
}

# rows
foreach row $rows {
    lassign $row array side units centre below above
    set info [unit $array $side]
    set pitch [expr {2 * [dict get $info ring_x]}]
    set left [expr {($region_left + $region_right - [row_width $array $side [llength $units]]) / 2}]
    set first [grid [expr {$left - [lindex [dict get $info bbox] 0]}]]
    if {$side eq "b"} {
        lassign [list $below upper $above lower] gate_channel gate_position strip_channel strip_position
    } else {
        lassign [list $above lower $below upper] gate_channel gate_position strip_channel strip_position
    }

    set column 0
    foreach kind $units {
        set x [grid [expr {$first + $column * $pitch}]]
        set info [unit $array $side [expr {$column == 0}]]
        getcell [dict get $info name] child 0 0 parent $x $centre
        set strip_x [dict get $info strip_x]
        set strip_y [expr {$centre + [dict get $info strip_y]}]
        if {$kind eq "D"} {
            dummy $info $x $centre
        } else {
            stub $gate_channel [dict get $gate_net $array.$kind] $gate_position \
                $x [expr {$centre + [dict get $info gate_y]}]
            stub $strip_channel [dict get $source_net $array] $strip_position [expr {$x - $strip_x}] $strip_y
            stub $strip_channel [dict get $drain_net $array.$kind] $strip_position [expr {$x + $strip_x}] $strip_y
        }
        incr column
    }

    # guard ring ties
    set ring_left [expr {$first - [dict get $info ring_x]}]
    if {$array eq "load"} {
        vwire metal1 $ring_left $centre $rail_y(vdd) $stub_width
        via $ring_left $rail_y(vdd)
    } else {
        hwire metal1 $centre [expr {$spine_x(vss) - $spine_width / 2}] $ring_left $spine_width
        lappend spine_stops(vss) $centre
    }
}

# spines
join_spines via track_at track_at $rail_y(vss) {_(upper|lower)$}

# pins on the cell edge
set pin_tracks {nbias nbias_high.nbias vfb pair_low.vfb vref pair_high.vref gate pair_mid.gate_upper tail tail_mid.tail}
foreach {net track} $pin_tracks {
    set y $track_at($track)
    if {$net eq "gate"} {
        reach $track $cell_width
        set pin($net) [list [expr {$cell_width - $pin_size}] [expr {$y - $pin_size / 2}] $cell_width [expr {$y + $pin_size / 2}]]
    } else {
        reach $track 0
        set pin($net) [list 0 [expr {$y - $pin_size / 2}] $pin_size [expr {$y + $pin_size / 2}]]
    }
}
set pin(vss) [list 0 0 $cell_width $rail_height]
set pin(vdd) [list 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height]

# tracks
draw_tracks $cell_width $track_width

# labels and ports
make_ports {vdd vss vfb vref nbias gate tail}
puts "$top: [format %.3f $cell_width] x [format %.3f $cell_height] um"

file mkdir $out_dir
cd $out_dir
writeall force $top {*}[lmap info [dict values $devices] {dict get $info name}]
quit -noprompt
