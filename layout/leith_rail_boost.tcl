# Boost cell layout, drawn from the fixed boost sizes and nets in sizing/circuit.py
set top leith_rail_boost
source [file join [file dirname [info script]] common.tcl]

# devices and MIMs as the schematic holds them
set export {
import json
from sizing.circuit import BOOST_MIM, BOOST_MOS
mos = {row[0][1:]: dict(zip(["drain", "gate", "source", "body", "model", "w", "l", "count"], row[1:]))
       for row in BOOST_MOS}
mim = {row[0][1:]: dict(zip(["top", "bottom", "side"], row[1:])) for row in BOOST_MIM}
print(json.dumps({"mos": mos, "mim": mim}))
}
set python python3
if {[info exists env(PYTHON)]} {set python $env(PYTHON)}
set boost [json::json2dict [exec $python -c $export]]
set mos [dict get $boost mos]
set mim [dict get $boost mim]

# Rows, left to right. D:NAME is a dummy of NAME's size and | a gap between groups.
# The pb row holds the five pfets of the pb mirror as equal units about MB1.
set pb_row {D:MR4 MR4 MD6 MR4 MD6 MR4 MD6 MR4 MD6 MR1 MB1 MD1 MD6 MR4 MD6 MR4 MD6 MR4 MD6 MR4 D:MR4
    MK1 MK2 | D:MA3 MA3 MA4 D:MA3}
set mirror_row {D:MR3 MR3 MR3 MR2 MR3 MR3 MD4 MD4 MD2 MD3 MD4 MD4 D:MR3 D:MA1 MA1 MA2 D:MA1}
set small_row {MB2 MD5 MK3 MK3 MA5}

# Stack, bottom up. A row sends its gates to the channel on its gate side and its
# strips to the other one, except sources on vdd, which go to the rail.
set stack {
    {rail vss}
    {channel small_gates}
    {row small b}
    {channel small_strips}
    {channel mirror_strips}
    {row mirror t}
    {channel mirror_gates}
    {floor}
    {channel pb_gates}
    {row pb b}
    {channel pb_strips}
    {rail vdd}
}

# track order in every channel, top down
set net_order {gate adrain atail kick vref ad au pb vm uu ds vfb vb nbias vss}

# wiring, in um
set rail_height 2.0
set track_width 0.4
set track_pitch 0.8
set channel_margin 0.5
set stub_width 0.23
set spine_width 0.4
set spine_pitch 0.9
set pin_length 1.2
set group_gap 1.4
set mim_gap 2.0
set mim_column_gap 4.5
set mim_tab 1.6

units microns
drc off
snap internal
load $top
box values 0 0 0 0

# drawing helpers
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.33
    square via3 $x $y 0.32
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# Each kit cell is generated once and measured about its own origin, the centre of
# its guard ring: ring half sizes, strip centre and extent, gate contact height.
set devices [dict create]

proc device {model w l side} {
    global top devices
    set key [list $model $w $l $side]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 m 1 \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    set ring [property FIXED_BBOX]
    select top cell
    set info [dict create name $name bbox [box values] half_x [lindex $ring 2] half_y [lindex $ring 3]]
    box values [grid [expr {$l / 2 + 0.01}]] [lindex $ring 1] [lindex $ring 2] [lindex $ring 3]
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    dict set info strip_x [middle $x1 $x2]
    dict set info strip_y1 $y1
    dict set info strip_y2 $y2
    box values -0.005 [lindex $ring 1] 0.005 [lindex $ring 3]
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    dict set info gate_y [middle $y1 $y2]
    select clear
    load $top
    dict set devices $key $info
    return $info
}

proc unit_info {kind side} {
    global mos
    set name [lindex [split $kind :] end]
    set row [dict get $mos $name]
    return [device [dict get $row model] [dict get $row w] [dict get $row l] $side]
}

proc edge {info side} {
    return [lindex [dict get $info bbox] [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

# Unit centres across a row from its left bbox edge: units abut on their guard rings,
# groups keep the gap between their bboxes.
proc row_layout {units side left} {
    global group_gap
    set centres {}
    set previous {}
    set gap 0
    foreach kind $units {
        if {$kind eq "|"} {
            set gap 1
            continue
        }
        set info [unit_info $kind $side]
        if {$previous eq ""} {
            set x [expr {$left - [edge $info left]}]
        } elseif {$gap} {
            set x [expr {$x + [edge $previous right] + $group_gap - [edge $info left]}]
        } else {
            set x [expr {$x + [dict get $previous half_x] + [dict get $info half_x]}]
        }
        lappend centres [list $kind [grid $x]]
        set previous $info
        set gap 0
    }
    return [list $centres [expr {$x + [edge $previous right] - $left}]]
}

# each schematic device drawn as its count of units
foreach name [dict keys $mos] {set placed($name) 0}
foreach kind [concat $pb_row $mirror_row $small_row] {
    if {[info exists placed($kind)]} {incr placed($kind)}
}
foreach name [dict keys $mos] {
    if {$placed($name) != [dict get $mos $name count]} {
        error "$name: $placed($name) units drawn, [dict get $mos $name count] in the schematic"
    }
}

# The channels on either side of each row, and the nets each channel carries
set below {}
foreach entry $stack {
    switch [lindex $entry 0] {
        channel {
            set name [lindex $entry 1]
            set channel_nets($name) {}
            if {[info exists open_row]} {
                set channel_above($open_row) $name
                unset open_row
            }
            set below $name
        }
        row {
            lassign $entry - name side
            set row_side($name) $side
            set channel_below($name) $below
            set open_row $name
        }
    }
}

foreach name [array names row_side] {
    if {$row_side($name) eq "b"} {
        set channel_of($name.gate) $channel_below($name)
        set channel_of($name.strip) $channel_above($name)
    } else {
        set channel_of($name.gate) $channel_above($name)
        set channel_of($name.strip) $channel_below($name)
    }
    foreach kind [set ${name}_row] {
        if {$kind eq "|" || [string match D:* $kind]} continue
        set row [dict get $mos $kind]
        lappend channel_nets($channel_of($name.gate)) [dict get $row gate]
        foreach net [list [dict get $row source] [dict get $row drain]] {
            if {$net ne "vdd"} {lappend channel_nets($channel_of($name.strip)) $net}
        }
    }
}

foreach channel [array names channel_nets] {
    set tracks {}
    foreach net $net_order {
        if {$net in $channel_nets($channel)} {lappend tracks $net}
    }
    foreach net $channel_nets($channel) {
        if {$net ni $net_order} {error "$net has no place in net_order"}
    }
    set channel_tracks($channel) $tracks
}

# Nets on more than one channel, and vss for its rail, get a spine on the left.
foreach channel [array names channel_tracks] {
    foreach net $channel_tracks($channel) {lappend channels_of($net) $channel}
}
set spines {}
foreach net $net_order {
    if {[info exists channels_of($net)] && ([llength $channels_of($net)] > 1 || $net eq "vss")} {
        lappend spines $net
    }
}
set x 0.6
foreach net $spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set region_left [expr {$x - $spine_pitch + 1.0}]

# MIM cells, measured from one placement each. Two equal MIMs can't share a spot, so
# each is made apart from the others before it is moved into place.
set mims [dict create]
set offset 0
foreach name [dict keys $mim] {
    set side [dict get $mim $name side]
    box values $offset -100 $offset -100
    set offset [expr {$offset + 100}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c$name w $side l $side wmax 60 lmax 60
    select cell c$name
    dict set mims $name [select bbox]
    select clear
}

proc mim_size {name axis} {
    global mims
    lassign [dict get $mims $name] x1 y1 x2 y2
    return [expr {$axis eq "x" ? $x2 - $x1 : $y2 - $y1}]
}

# Region widths: the pb row, or the mirror row beside the MIMs, whichever is wider.
# C2 stands alone; C3 and C1 share a column, C3 below.
lassign [row_layout $pb_row b 0] - pb_width
lassign [row_layout $mirror_row t 0] - mirror_width
set mim_width [expr {[mim_size C1 x] + $mim_column_gap + [mim_size C2 x] + $mim_tab}]
set region_width [expr {max($pb_width, $mirror_width + $mim_column_gap + $mim_width)}]
set region_right [expr {$region_left + $region_width}]
set cell_width [grid [expr {$region_right + 1.0 + $pin_length}]]

# heights
set mim_floor [expr {$rail_height + $mim_gap + max([mim_size C2 y], \
    [mim_size C3 y] + $mim_gap + [mim_size C1 y]) + $mim_gap}]
set y 0
foreach entry $stack {
    switch [lindex $entry 0] {
        rail {
            set rail_y([lindex $entry 1]) [expr {$y + $rail_height / 2}]
            set y [expr {$y + $rail_height}]
        }
        floor {
            set y [expr {max($y, $mim_floor)}]
        }
        channel {
            set name [lindex $entry 1]
            set height [expr {2 * $channel_margin + [llength $channel_tracks($name)] * $track_pitch}]
            set track_y [expr {$y + $height - $channel_margin - $track_pitch / 2}]
            foreach net $channel_tracks($name) {
                set track_at($name.$net) [grid $track_y]
                set track_y [expr {$track_y - $track_pitch}]
            }
            set y [expr {$y + $height}]
        }
        row {
            lassign $entry - name side
            set low 0
            set high 0
            foreach kind [set ${name}_row] {
                if {$kind eq "|"} continue
                set info [unit_info $kind $side]
                set low [expr {min($low, [edge $info bottom])}]
                set high [expr {max($high, [edge $info top])}]
            }
            set row_y($name) [grid [expr {$y - $low}]]
            set y [expr {$row_y($name) + $high}]
        }
    }
}
set cell_height [grid $y]

# metal1 from a terminal to its track, or to the vdd rail
proc stub {net channel x y} {
    global track_at rail_y stub_width
    if {$net eq "vdd"} {
        set target $rail_y(vdd)
    } else {
        set target $track_at($channel.$net)
        reach $channel.$net $x
    }
    vwire metal1 $x $y $target $stub_width
    via1 $x $target
}

# One unit. A strip on the ring's own net is tied to the ring on local interconnect;
# a dummy has every terminal tied.
proc unit {kind x y side gate_channel strip_channel} {
    global mos
    set info [unit_info $kind $side]
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent $x $y

    set name [lindex [split $kind :] end]
    set row [dict get $mos $name]
    set ring_net [dict get $row body]
    set dummy [string match D:* $kind]
    set half_x [dict get $info half_x]
    set half_y [dict get $info half_y]
    set strip_y1 [expr {$y + [dict get $info strip_y1]}]
    set strip_y2 [expr {$y + [dict get $info strip_y2]}]
    set gate_y [expr {$y + [dict get $info gate_y]}]

    foreach {terminal direction} {source -1 drain 1} {
        set net [expr {$dummy ? $ring_net : [dict get $row $terminal]}]
        set strip_x [expr {$x + $direction * [dict get $info strip_x]}]
        if {$net eq $ring_net} {
            rect locali [expr {$x + $direction * $half_x}] $strip_y1 $strip_x $strip_y2
        }
        if {!$dummy} {stub $net $strip_channel $strip_x [middle $strip_y1 $strip_y2]}
    }

    if {$dummy} {
        set ring_y [expr {$side eq "b" ? $y - $half_y : $y + $half_y}]
        vwire locali $x $gate_y $ring_y 0.2
    } else {
        stub [dict get $row gate] $gate_channel $x $gate_y
    }
}

# rows
foreach name {small mirror pb} {
    set side $row_side($name)
    lassign [row_layout [set ${name}_row] $side $region_left] centres
    foreach entry $centres {
        lassign $entry kind x
        unit $kind $x $row_y($name) $side $channel_of($name.gate) $channel_of($name.strip)
        set right_x $x
    }
    set row_right($name) [expr {$right_x + [edge [unit_info $kind $side] right]}]
}

# MIMs, lower left corner at x y. The top plate leaves on the left through a metal4 tab,
# the bottom plate on the right through a metal3 tab, each to a track of its net that
# the plate spans. Metal3 keeps 1.34 um from capm (Magic's capm.11).
proc track_within {net low high} {
    global track_at
    foreach name [lsort [array names track_at *.$net]] {
        set y $track_at($name)
        if {$y >= $low && $y <= $high} {return $name}
    }
    error "no $net track between $low and $high um"
}

proc place_mim {name x y} {
    global mims mim track_at
    set x [grid $x]
    set y [grid $y]
    lassign [dict get $mims $name] x1 y1 x2 y2
    select cell c$name
    move to $x $y
    select clear
    set x2 [expr {$x + $x2 - $x1}]
    set y2 [expr {$y + $y2 - $y1}]
    set capm_x1 [expr {$x + 0.2}]
    set capm_y1 [expr {$y + 0.2}]
    set capm_y2 [expr {$y2 - 0.2}]

    set track [track_within [dict get $mim $name top] [expr {$capm_y1 + 0.8}] [expr {$capm_y2 - 0.8}]]
    set tab_y $track_at($track)
    set via3_x [expr {$capm_x1 - 1.6}]
    set via2_x [expr {$via3_x - 0.7}]
    rect metal4 $via3_x [expr {$tab_y - 0.2}] [expr {$capm_x1 + 0.6}] [expr {$tab_y + 0.2}]
    via3 $via3_x $tab_y
    rect metal3 $via2_x [expr {$tab_y - 0.25}] $via3_x [expr {$tab_y + 0.25}]
    via2 $via2_x $tab_y
    reach $track $via2_x

    set track [track_within [dict get $mim $name bottom] [expr {$y + 0.5}] [expr {$y2 - 0.5}]]
    set tab_y $track_at($track)
    set via_x [expr {$x2 + 1.2}]
    rect metal3 [expr {$x2 - 0.2}] [expr {$tab_y - 0.3}] [expr {$via_x + 0.19}] [expr {$tab_y + 0.3}]
    via2 $via_x $tab_y
    reach $track $via_x
    return [list $x $y $x2 $y2]
}

set mim_y [expr {$rail_height + $mim_gap}]
set c2_x [expr {$region_right - $mim_tab - [mim_size C2 x]}]
set column_x [expr {$c2_x - $mim_column_gap - [mim_size C1 x]}]
if {$column_x - 2.6 < $row_right(mirror)} {error "MIMs overlap the mirror row"}
place_mim C2 $c2_x $mim_y
lassign [place_mim C3 $column_x $mim_y] - - - c3_top
place_mim C1 $column_x [expr {$c3_top + $mim_gap}]

# spines join the tracks of their net, and vss its rail
join_spines via1 track_at track_at $rail_y(vss)

# pins on the right edge, each on a track that runs out to it
set pin_tracks {nbias small_gates.nbias vfb mirror_gates.vfb vref mirror_gates.vref gate pb_strips.gate}
foreach {net track} $pin_tracks {
    reach $track $cell_width
    set y $track_at($track)
    set pin($net) [list [expr {$cell_width - $pin_length}] [expr {$y - $track_width / 2}] $cell_width [expr {$y + $track_width / 2}]]
}
set pin(vss) [list 0 0 $cell_width $rail_height]
set pin(vdd) [list 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height]

# tracks
draw_tracks $cell_width $track_width

# ports
make_ports {vdd vss vfb vref nbias gate}

# Internal nets are labelled on one of their tracks, so that testbenches can probe them.
foreach net {pb uu au vb vm ds ad kick atail adrain} {
    set name [lindex [lsort [array names track_at *.$net]] 0]
    set x [grid [middle $track_from($name) $track_to($name)]]
    set y $track_at($name)
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal2
}
puts "$top: [format %.3f $cell_width] x [format %.3f $cell_height] um"

file mkdir $out_dir
cd $out_dir
select top cell
writeall force
quit -noprompt
