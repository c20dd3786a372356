# Beta-multiplier bias layout, drawn from the chosen sizes
set top leith_rail_bias
source [file join [file dirname [info script]] common.tcl]

# counts and fixed sizes, as in sizing/circuit.py
set beta_k 4
set sense_count 6
set stack_count 16
set res_segments 4
set res_pieces 2
set stack_w 0.42
set stack_l 19.5
set injector_w 0.42
set injector_l 1.0

# start-up injector's drain net
set injector_drain pg

set rail 2.0
set track_width 0.4
set track_pitch 0.8
set channel_margin 0.4
set stub_width 0.23
set spine_width 0.4
set pin_size 1.2

# drawing helpers
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# Each kit cell is generated once and measured about its own origin, which is
# the centre of its guard ring.
proc device {model args} {
    global top devices
    set key [list $model {*}$args]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box values 0 0 0 0
    magic::gencell sky130::$model scratch {*}$args
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    set ring [property FIXED_BBOX]
    select top cell
    set info [dict create name $name bbox [box values] \
        half_x [lindex $ring 2] half_y [lindex $ring 3]]
    if {[string match *fet* $model]} {
        box values [expr {[dict get $args l] / 2 + 0.01}] [lindex $ring 1] [lindex $ring 2] [lindex $ring 3]
        select area metal1
        lassign [select bbox] x1 y1 x2 y2
        dict set info strip_x [middle $x1 $x2]
        dict set info strip_y1 $y1
        dict set info strip_y2 $y2
        box values -0.005 [lindex $ring 1] 0.005 [lindex $ring 3]
        select area metal1
        lassign [select bbox] x1 y1 x2 y2
        dict set info gate_y [middle $y1 $y2]
    } else {
        box values [lindex $ring 0] -0.005 [lindex $ring 2] 0.005
        select area xpolyres
        lassign [select bbox] x1 y1 x2 y2
        set count [dict get $args nx]
        set width [dict get $args w]
        dict set info first_x [expr {$x1 + $width / 2}]
        dict set info pitch [expr {($x2 - $x1 - $width) / ($count - 1)}]
        box values [lindex $ring 0] 0 [lindex $ring 2] [expr {[lindex $ring 3] - 0.2}]
        select area xpolycontact
        lassign [select bbox] x1 y1 x2 y2
        dict set info head_y1 $y1
        dict set info head_y2 $y2
    }
    select clear
    load $top
    dict set devices $key $info
    return $info
}
set devices [dict create]

proc place {info x y} {
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent [grid $x] [grid $y]
}

proc mos {model w l gate_side} {
    return [device $model w $w l $l nf 1 m 1 \
        topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}] viagate 50]
}

proc bbox_edge {info side} {
    set index [dict get {left 0 bottom 1 right 2 top 3} $side]
    return [lindex [dict get $info bbox] $index]
}

# units abut on their guard rings
proc row_width {info count} {
    return [expr {2 * [dict get $info half_x] * ($count - 1) + [bbox_edge $info right] - [bbox_edge $info left]}]
}

# Channels hold metal2 tracks, listed top down. A track grows from the stubs and
# spines that land on it.
proc channel {name bottom nets} {
    global track_y track_pitch channel_margin
    set y [expr {$bottom + $channel_margin + [llength $nets] * $track_pitch - $track_pitch / 2}]
    foreach net $nets {
        set track_y($name.$net) [grid $y]
        set y [expr {$y - $track_pitch}]
    }
    return [channel_top $bottom $nets]
}

proc channel_top {bottom nets} {
    global track_pitch channel_margin
    return [expr {$bottom + 2 * $channel_margin + [llength $nets] * $track_pitch}]
}

# A stub runs on metal1 from a device terminal to a track or a rail.
proc stub {net level x y} {
    global track_y rail_y stub_width
    if {$level eq "rail"} {
        set target $rail_y($net)
    } else {
        set target $track_y($level.$net)
        reach $level.$net $x
    }
    vwire metal1 $x $y $target $stub_width
    via $x $target
}

# One transistor unit. Terminals are given as {net level} for the gate and the
# left and right strips; a terminal on the ring's own net is also tied to the
# ring on local interconnect, and one with no level is only tied.
proc unit {info x y ring_net gate left right} {
    place $info $x $y
    set half_x [dict get $info half_x]
    set half_y [dict get $info half_y]
    set strip_x [dict get $info strip_x]
    set strip_y1 [expr {$y + [dict get $info strip_y1]}]
    set strip_y2 [expr {$y + [dict get $info strip_y2]}]
    set strip_y [middle $strip_y1 $strip_y2]
    set gate_y [expr {$y + [dict get $info gate_y]}]

    foreach {terminal side} {left -1 right 1} {
        lassign [set $terminal] net level
        set terminal_x [expr {$x + $side * $strip_x}]
        if {$net eq $ring_net} {
            rect locali [expr {$x + $side * $half_x}] $strip_y1 $terminal_x $strip_y2
        }
        if {$level ne ""} {stub $net $level $terminal_x $strip_y}
    }

    lassign $gate net level
    if {$net eq $ring_net} {
        set ring_y [expr {$gate_y > $y ? $y + $half_y : $y - $half_y}]
        vwire locali $x $gate_y $ring_y 0.2
    }
    if {$level ne ""} {stub $net $level $x $gate_y}
}

units microns
drc off
load $top
box values 0 0 0 0

# kit cells
set unit_w [dict get $sizes bias_w]
set unit_l [dict get $sizes bias_l]
set strips [expr {$res_segments * $res_pieces}]
set piece_l [grid [expr {[dict get $sizes res_l] / $res_pieces}]]

set lower_cell [mos sky130_fd_pr__nfet_01v8 $unit_w $unit_l top]
set sense_cell [mos sky130_fd_pr__nfet_01v8 $unit_w $unit_l bottom]
set injector_cell [mos sky130_fd_pr__nfet_01v8 $injector_w $injector_l top]
set mirror_cell [mos sky130_fd_pr__pfet_01v8 [dict get $sizes mirror_w] [dict get $sizes mirror_l] bottom]
set stack_cell [mos sky130_fd_pr__pfet_01v8 $stack_w $stack_l bottom]
set res_cell [device sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l $piece_l \
    nx [expr {$strips + 2}] viagb 100]

# unit rows: the beta pair around the diode, and the sense row with the injector
set half_k [expr {$beta_k / 2}]
set lower_row [concat D [lrepeat $half_k M2] M1 [lrepeat [expr {$beta_k - $half_k}] M2] D]
set sense_row [lrepeat $sense_count M6]

# gate, left strip and right strip of each unit kind
set terminals {
    D  {{vss} {vss} {vss}}
    M1 {{nbias bias} {vss rail} {nbias bias}}
    M2 {{nbias bias} {src base} {pg base}}
    M6 {{nbias bias} {vss start} {st start}}
    M3 {{pg mirror} {vdd rail} {nbias mirror}}
    M4 {{pg mirror} {pg mirror} {vdd rail}}
}
dict set terminals M7 [list {st start} {vss start} [list $injector_drain bias]]

# floorplan across: resistors, vss spine, device region, pg and nbias spines
set res_x [expr {0.6 + [dict get $res_cell half_x]}]
set res_y [expr {$rail / 2 + [dict get $res_cell half_y]}]
set spine_x(vss) [grid [expr {$res_x + [dict get $res_cell half_x] + 0.9}]]
set region_left [expr {$spine_x(vss) + 0.7}]

set injector_gap 1.0
set sense_width [expr {[row_width $sense_cell $sense_count] + $injector_gap \
    + 2 * [dict get $injector_cell half_x]}]
set region_width [expr {max([row_width $lower_cell [llength $lower_row]], $sense_width, \
    [row_width $stack_cell 1], [row_width $mirror_cell 2] + 2.5)}]
set region_right [expr {$region_left + $region_width}]
set spine_x(pg) [grid [expr {$region_right + 0.6}]]
set spine_x(nbias) [grid [expr {$spine_x(pg) + 0.9}]]
set cell_width [grid [expr {$spine_x(nbias) + $spine_width / 2 + 0.3 + $pin_size}]]

# floorplan up: the n-channel rows rise from the vss rail, the p-channel rows hang
# from the vdd rail, and the gap between them takes up the resistor height
set rail_y(vss) [expr {$rail / 2}]
set y [channel base $rail {pg src}]
set lower_y [expr {$y - [bbox_edge $lower_cell bottom]}]
set y [channel bias [expr {$lower_y + [bbox_edge $lower_cell top]}] {pg nbias}]
set sense_y [expr {$y - [bbox_edge $sense_cell bottom]}]
set y [channel start [expr {$sense_y + [bbox_edge $sense_cell top]}] {st vss}]
set rising $y

set stack_pitch [expr {2 * [dict get $stack_cell half_y]}]
set mirror_height [expr {[bbox_edge $mirror_cell top] - [bbox_edge $mirror_cell bottom]}]
set stack_height [expr {($stack_count - 1) * $stack_pitch + [bbox_edge $stack_cell top] - [bbox_edge $stack_cell bottom]}]
set hanging [expr {$rail + 0.3 + $mirror_height + [channel_top 0 {pg nbias}] + $stack_height}]
set res_top [expr {$res_y + [bbox_edge $res_cell top]}]
set cell_height [grid [expr {max($rising + 0.5 + $hanging, $res_top + 0.3)}]]

set rail_y(vdd) [expr {$cell_height - $rail / 2}]
set mirror_y [expr {$cell_height - $rail - 0.3 - [bbox_edge $mirror_cell top]}]
set y [expr {$mirror_y + [bbox_edge $mirror_cell bottom]}]
set y [expr {$y - [channel_top 0 {pg nbias}]}]
channel mirror $y {nbias pg}
set stack_top_y [expr {$y - [bbox_edge $stack_cell top]}]

# beta pair and diode, dummies at the ends
set pitch [expr {2 * [dict get $lower_cell half_x]}]
set first_x [expr {$region_left - [bbox_edge $lower_cell left]}]
set index 0
foreach kind $lower_row {
    unit $lower_cell [expr {$first_x + $index * $pitch}] $lower_y vss {*}[dict get $terminals $kind]
    incr index
}

# sense row and start-up injector
set sense_x {}
set index 0
foreach kind $sense_row {
    set x [expr {$first_x + $index * $pitch}]
    unit $sense_cell $x $sense_y vss {*}[dict get $terminals $kind]
    lappend sense_x $x
    incr index
}
set injector_x [expr {$first_x + ($sense_count - 0.5) * $pitch + $injector_gap \
    + [dict get $injector_cell half_x]}]
unit $injector_cell $injector_x $sense_y vss {*}[dict get $terminals M7]

# mirror, right-aligned so that the stack's vdd stub passes on its left
set mirror_pitch [expr {2 * [dict get $mirror_cell half_x]}]
set x [expr {$region_right - [bbox_edge $mirror_cell right] - $mirror_pitch}]
unit $mirror_cell $x $mirror_y vdd {*}[dict get $terminals M3]
unit $mirror_cell [expr {$x + $mirror_pitch}] $mirror_y vdd {*}[dict get $terminals M4]

# Start-up stack: one column in a shared well, drain to source jumpers on
# alternate ends, so that vdd and st both leave on the left.
set stack_x [expr {$region_left - [bbox_edge $stack_cell left]}]
set strip_x [dict get $stack_cell strip_x]
set strip_mid [middle [dict get $stack_cell strip_y1] [dict get $stack_cell strip_y2]]
for {set index 0} {$index < $stack_count} {incr index} {
    set y [expr {$stack_top_y - $index * $stack_pitch}]
    if {$index == 0} {
        unit $stack_cell $stack_x $y vdd {vss} {vdd rail} {}
    } elseif {$index == $stack_count - 1} {
        unit $stack_cell $stack_x $y vdd {vss} {st start} {}
    } else {
        place $stack_cell $stack_x $y
    }
    if {$index < $stack_count - 1} {
        set side [expr {$index % 2 == 0 ? 1 : -1}]
        vwire metal1 [expr {$stack_x + $side * $strip_x}] [expr {$y + $strip_mid}] \
            [expr {$y - $stack_pitch + $strip_mid}] $stub_width
    }
}

# The stack gates meet on one metal1 line, dropped where the sense row has its
# own gates below, so that it crosses no sense-row strip in the start channel.
set gate_x [lindex $sense_x 0]
foreach x $sense_x {
    if {abs($x - $stack_x) < abs($gate_x - $stack_x)} {set gate_x $x}
}
set gate_top [expr {$stack_top_y + [dict get $stack_cell gate_y]}]
vwire metal1 $gate_x $gate_top $track_y(start.vss) $spine_width
via $gate_x $track_y(start.vss)
reach start.vss $gate_x

# Resistor strips in series, joined at alternate ends, with a dummy strip at each
# side tied to the guard ring. Both ends of the chain are at the bottom.
place $res_cell $res_x $res_y
set res_first [expr {$res_x + [dict get $res_cell first_x]}]
set res_pitch [dict get $res_cell pitch]
set top_head [list [expr {$res_y + [dict get $res_cell head_y1]}] [expr {$res_y + [dict get $res_cell head_y2]}]]
set bottom_head [list [expr {$res_y - [dict get $res_cell head_y2]}] [expr {$res_y - [dict get $res_cell head_y1]}]]
set top_mid [middle {*}$top_head]
set bottom_mid [middle {*}$bottom_head]

for {set strip $strips} {$strip > 1} {incr strip -1} {
    set y [expr {($strips - $strip) % 2 == 0 ? $top_mid : $bottom_mid}]
    set x [expr {$res_first + $strip * $res_pitch}]
    rect metal1 [expr {$x - $res_pitch - 0.125}] [expr {$y - 0.15}] [expr {$x + 0.125}] [expr {$y + 0.15}]
}

set x [expr {$res_first + $res_pitch}]
vwire metal1 $x $bottom_mid $rail_y(vss) $stub_width
set x [expr {$res_first + $strips * $res_pitch}]
via $x $bottom_mid
vwire metal2 $x $bottom_mid $track_y(base.src) 0.32
reach base.src $x

set ring_left [expr {$res_x - [dict get $res_cell half_x]}]
set ring_right [expr {$res_x + [dict get $res_cell half_x]}]
foreach {ring strip} [list $ring_left 0 $ring_right [expr {$strips + 1}]] {
    set x [expr {$res_first + $strip * $res_pitch}]
    foreach head [list $top_head $bottom_head] {
        rect locali $ring [lindex $head 0] $x [lindex $head 1]
    }
}
for {set x [expr {$ring_left + 0.5}]} {$x < $ring_right - 0.4} {set x [expr {$x + 0.8}]} {
    via $x $rail_y(vss)
}

# spines join the tracks of their net
join_spines via track_from track_y $rail_y(vss)

# tracks, rails and pins
reach bias.nbias $cell_width
reach base.pg $cell_width
foreach track [array names track_from] {
    set from [expr {max(0, $track_from($track) - 0.2)}]
    set to [expr {min($cell_width, $track_to($track) + 0.2)}]
    rect metal2 $from [expr {$track_y($track) - $track_width / 2}] $to [expr {$track_y($track) + $track_width / 2}]
}

set pin(vdd) [list 0 [expr {$cell_height - $rail}] $cell_width $cell_height]
set pin(vss) [list 0 0 $cell_width $rail]
set nbias_y $track_y(bias.nbias)
set pin(nbias) [list [expr {$cell_width - $pin_size}] [expr {$nbias_y - $pin_size / 2}] \
    $cell_width [expr {$nbias_y + $pin_size / 2}]]
set pg_y $track_y(base.pg)
set pin(pg) [list [expr {$cell_width - $pin_size}] [expr {$pg_y - $pin_size / 2}] \
    $cell_width [expr {$pg_y + $pin_size / 2}]]

set index 1
foreach net {vdd vss nbias pg} {
    rect metal2 {*}$pin($net)
    label $net c metal2
    port make $index
    incr index
}

# Internal nets that testbenches force and probe are labelled on their tracks.
foreach track {start.st base.src} {
    set net [lindex [split $track .] 1]
    set x [middle $track_from($track) $track_to($track)]
    set y $track_y($track)
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c metal2
    set label_at($net) [list [grid $x] $y]
}

puts "leith_rail_bias: [format %.3f $cell_width] x [format %.3f $cell_height] um"
foreach net {vdd vss nbias pg} {
    puts "pin $net: [lmap value $pin($net) {grid $value}]"
}
foreach net {st src} {
    puts "label $net: $label_at($net)"
}

file mkdir $out_dir
cd $out_dir
select top cell
writeall force
quit -noprompt
