# Boost cell layout, drawn from the fixed boost sizes and nets in sizing/circuit.py
set top leith_rail_boost
source [file join [file dirname [info script]] common.tcl]

# devices as the schematic holds them
set export {
import json
from sizing.circuit import BOOST_MOS
mos = {row[0][1:]: dict(zip(["drain", "gate", "source", "body", "model", "w", "l", "count"], row[1:]))
       for row in BOOST_MOS}
print(json.dumps(mos))
}
set python python3
if {[info exists env(PYTHON)]} {set python $env(PYTHON)}
set mos [json::json2dict [exec $python -c $export]]

# Rows, left to right. D:NAME is a dummy of NAME's size and | a gap between groups.
# The sensors MN and MP sit amid the diode units they copy.
set limit_row [lrepeat [dict get $mos ML count] ML]
# each sink's units flank its diode, so their counts set the row
proc flanked {units diode} {
    global mos
    set count [dict get $mos $units count]
    set before [expr {$count / 2}]
    return [concat [lrepeat $before $units] $diode [lrepeat [expr {$count - $before}] $units]]
}
set sink_row [concat [flanked MH MZ] [flanked MK MY]]
set pdiode_row [concat D:MQ [flanked MQ MP] D:MQ MX1 MX2]
set ndiode_row [concat [lreverse [lsearch -all -inline -glob [dict keys $mos] MT*]] | D:MR [flanked MR MN] D:MR]
set supply_row [lmap index [lreverse [lsearch -all -inline -glob [dict keys $mos] MS*]] {set index}]

# Stack, bottom up. A row sends its gates to the channel on its gate side and its
# strips to the other one; two rows may share the channel between them. A row marked
# right is pushed against the region's right side, where the spines of its nets run.
set stack {
    {rail vss}
    {channel limit_gates}
    {row limit b}
    {channel limit_sink}
    {row sink t}
    {channel sink_pdiode}
    {row pdiode b}
    {channel pdiode_ndiode}
    {row ndiode t right}
    {channel ndiode_supply}
    {row supply b right}
    {channel supply_strips}
    {rail vdd}
}

# track order within each group of a channel, top down
set net_order {vdd pg vgn nbias vref vfb vgp x y z tail lim vss}

# spines nearest the region first, so that the nanoamp nets run the shortest tracks
set spine_order {x y z vgn vgp lim nbias vss vdd}

# ports on the cell's edges, each on its net's track in the channel named
set edge_pins {
    pg left ndiode_supply
    vfb right pdiode_ndiode
    vref right pdiode_ndiode
    nbias right limit_gates
    tail right limit_sink
}

# wiring, in um
set rail_height 2.0
set track_width 0.4
set track_pitch 0.8
set channel_margin 0.5
set stub_width 0.23
set stub_clearance 0.42
set bridge_height 0.4
set spine_width 0.4
set spine_pitch 0.9
set pin_length 1.2
set group_gap 1.4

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

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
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
    box values [grid [expr {$l / 2.0 + 0.01}]] [lindex $ring 1] [lindex $ring 2] [lindex $ring 3]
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
# groups keep the gap between their bboxes. Each centre comes with the index of its group.
proc row_layout {units side left} {
    global group_gap
    set centres {}
    set previous {}
    set gap 0
    set group 0
    foreach kind $units {
        if {$kind eq "|"} {
            set gap 1
            incr group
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
        lappend centres [list $kind [grid $x] $group]
        set previous $info
        set gap 0
    }
    return [list $centres [expr {$x + [edge $previous right] - $left}]]
}

# each schematic device drawn as its count of units
foreach name [dict keys $mos] {set placed($name) 0}
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} continue
    foreach kind [set [lindex $entry 1]_row] {
        if {[info exists placed($kind)]} {incr placed($kind)}
    }
}
foreach name [dict keys $mos] {
    if {$placed($name) != [dict get $mos $name count]} {
        error "$name: $placed($name) units drawn, [dict get $mos $name count] in the schematic"
    }
}

# Each row's gate and strip channels, with the side of the channel the row is on, and
# the rail beside each outer channel
set rows {}
for {set index 0} {$index < [llength $stack]} {incr index} {
    lassign [lindex $stack $index] kind name side align
    if {$kind ne "row"} continue
    lappend rows $name
    set row_side($name) $side
    set row_align($name) [expr {$align eq "" ? "left" : $align}]
    set channel_below($name) [lindex $stack [expr {$index - 1}] 1]
    set channel_above($name) [lindex $stack [expr {$index + 1}] 1]
}
set channels {}
for {set index 0} {$index < [llength $stack]} {incr index} {
    lassign [lindex $stack $index] kind name
    if {$kind ne "channel"} continue
    lappend channels $name
    foreach neighbour [list [lindex $stack [expr {$index - 1}]] [lindex $stack [expr {$index + 1}]]] {
        if {[lindex $neighbour 0] eq "rail"} {set rail_beside($name) [lindex $neighbour 1]}
    }
}
foreach name $rows {
    if {$row_side($name) eq "b"} {
        set gate_channel($name) [list $channel_below($name) above]
        set strip_channel($name) [list $channel_above($name) below]
    } else {
        set gate_channel($name) [list $channel_above($name) below]
        set strip_channel($name) [list $channel_below($name) above]
    }
}

# unit positions in each row
foreach name $rows {
    lassign [row_layout [set ${name}_row] $row_side($name) 0] row_centres($name) row_width($name)
}

# terminals of each net
foreach name $rows {
    foreach entry $row_centres($name) {
        set kind [lindex $entry 0]
        if {[string match D:* $kind]} continue
        foreach terminal {drain gate source} {
            set net [dict get $mos $kind $terminal]
            if {![info exists uses($net)]} {set uses($net) 0}
            incr uses($net)
        }
    }
}

# A net made only of two facing strips of abutting units, as inside a series chain, is
# bridged across their guard rings on metal1 and needs no track.
set bridges {}
foreach name $rows {
    set previous {}
    foreach entry $row_centres($name) {
        lassign $entry kind x group
        if {$previous ne "" && [lindex $previous 2] == $group
                && ![string match D:* $kind] && ![string match D:* [lindex $previous 0]]} {
            set net [dict get $mos [lindex $previous 0] drain]
            if {$net eq [dict get $mos $kind source] && $uses($net) == 2} {
                lappend bridges [list $name $net [lindex $previous 0] [lindex $previous 1] $kind $x]
                set bridged($name.[lindex $previous 1].drain) 1
                set bridged($name.$x.source) 1
            }
        }
        set previous $entry
    }
}

# Terminals and the channel each one reaches, x from the row's left edge. A dummy ties
# every terminal to its guard ring, which its source strip joins to the body net.
foreach name $rows {
    set row_terminals($name) {}
    foreach entry $row_centres($name) {
        lassign $entry kind x
        set info [unit_info $kind $row_side($name)]
        set unit [dict get $mos [lindex [split $kind :] end]]
        set strip_y [middle [dict get $info strip_y1] [dict get $info strip_y2]]
        set strips [list source [expr {$x - [dict get $info strip_x]}] drain [expr {$x + [dict get $info strip_x]}]]
        if {[string match D:* $kind]} {
            lappend row_terminals($name) [list [dict get $unit body] [dict get $strips source] $strip_y {*}$strip_channel($name)]
            continue
        }
        foreach {terminal strip_x} $strips {
            if {[info exists bridged($name.$x.$terminal)]} continue
            lappend row_terminals($name) [list [dict get $unit $terminal] $strip_x $strip_y {*}$strip_channel($name)]
        }
        lappend row_terminals($name) [list [dict get $unit gate] $x [dict get $info gate_y] {*}$gate_channel($name)]
    }
}

# Tracks top down: nets of the row above only, nets of both rows, nets of the row below
# only. Stubs from the two rows into shared tracks may meet in one column, so the shared
# tracks take the first order in which no stub crosses another net's. Rail nets in a
# channel beside their rail go straight to it. Rows not yet placed are left out.
proc stubs_cross {terminals order} {
    global stub_clearance
    set rank [dict create]
    foreach net $order {dict set rank $net [dict size $rank]}
    foreach below $terminals {
        lassign $below net_below x_below from
        if {$from ne "below"} continue
        foreach above $terminals {
            lassign $above net_above x_above from
            if {$from ne "above" || $net_above eq $net_below} continue
            if {abs($x_above - $x_below) < $stub_clearance
                    && [dict get $rank $net_above] >= [dict get $rank $net_below]} {
                return 1
            }
        }
    }
    return 0
}

proc track_order {channel} {
    global rows row_terminals row_offset rail_beside net_order
    set terminals {}
    set sides [dict create]
    foreach row $rows {
        if {![info exists row_offset($row)]} continue
        foreach terminal $row_terminals($row) {
            lassign $terminal net x y into from
            if {$into ne $channel} continue
            if {[info exists rail_beside($channel)] && $rail_beside($channel) eq $net} continue
            if {$net ni $net_order} {error "$net has no place in net_order"}
            lappend terminals [list $net [expr {$row_offset($row) + $x}] $from]
            dict lappend sides $net $from
        }
    }
    foreach group {above both below} {set members($group) {}}
    foreach net $net_order {
        if {![dict exists $sides $net]} continue
        set from [lsort -unique [dict get $sides $net]]
        lappend members([expr {[llength $from] > 1 ? "both" : $from}]) $net
    }
    foreach shared [permutations $members(both)] {
        set order [concat $members(above) $shared $members(below)]
        if {![stubs_cross $terminals $order]} {return [list 1 $order]}
    }
    return {0 {}}
}

# Rows placed bottom up, each at the nearest offset from its side of the region, on
# the grid, at which the channel it shares with the row below has a track order.
set widest [tcl::mathfunc::max {*}[lmap name $rows {set row_width($name)}]]
set region_width 0
foreach name $rows {
    set start [expr {$row_align($name) eq "right" ? [grid [expr {$widest - $row_width($name)}]] : 0}]
    set candidates {}
    for {set step 0} {$step <= 200} {incr step} {
        foreach offset [list [expr {$start - 0.05 * $step}] [expr {$start + 0.05 * $step}]] {
            if {$offset >= 0} {lappend candidates [grid $offset]}
        }
    }
    foreach offset $candidates {
        set row_offset($name) $offset
        if {[lindex [track_order $channel_below($name)] 0]} break
        unset row_offset($name)
    }
    if {![info exists row_offset($name)]} {error "$name: no place keeps the stubs in $channel_below($name) apart"}
    set region_width [expr {max($region_width, $row_offset($name) + $row_width($name))}]
}
foreach channel $channels {
    set channel_tracks($channel) [lindex [track_order $channel] 1]
}

# Nets on more than one channel, and rail nets on any, get a spine beside the region,
# on the side that holds most of their terminals; vss has one in any case, for its rail.
foreach channel [array names channel_tracks] {
    foreach net $channel_tracks($channel) {lappend channels_of($net) $channel}
}
foreach name $rows {
    foreach terminal $row_terminals($name) {
        lassign $terminal net x
        lappend terminal_x($net) [expr {$row_offset($name) + $x}]
    }
}
set spined {vss}
foreach net [array names channels_of] {
    if {$net ni $spined && ($net eq "vdd" || [llength $channels_of($net)] > 1)} {lappend spined $net}
}
set spines(left) {}
set spines(right) {}
foreach net $spined {
    if {$net ni $spine_order} {error "$net has no place in spine_order"}
}
foreach net $spine_order {
    if {$net ni $spined} continue
    set mean [expr {[tcl::mathop::+ {*}$terminal_x($net)] / [llength $terminal_x($net)]}]
    lappend spines([expr {$mean < $region_width / 2 ? "left" : "right"}]) $net
}

set x 0.6
foreach net [lreverse $spines(left)] {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set region_left [grid [expr {$x - $spine_pitch + 1.0}]]
set region_right [expr {$region_left + $region_width}]
set x [expr {$region_right + 1.0}]
foreach net $spines(right) {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set cell_width [grid [expr {$x - $spine_pitch + 1.0 + $pin_length}]]

# heights
set y 0
foreach entry $stack {
    switch [lindex $entry 0] {
        rail {
            set rail_y([lindex $entry 1]) [expr {$y + $rail_height / 2}]
            set y [expr {$y + $rail_height}]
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

# One unit. A strip on the ring's own net is tied to the ring on local interconnect;
# a dummy has every terminal tied.
proc unit {kind x y side} {
    global mos
    set info [unit_info $kind $side]
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent $x $y

    set row [dict get $mos [lindex [split $kind :] end]]
    set ring_net [dict get $row body]
    set dummy [string match D:* $kind]
    set half_x [dict get $info half_x]
    set half_y [dict get $info half_y]
    set strip_y1 [expr {$y + [dict get $info strip_y1]}]
    set strip_y2 [expr {$y + [dict get $info strip_y2]}]

    foreach {terminal direction} {source -1 drain 1} {
        if {$dummy || [dict get $row $terminal] eq $ring_net} {
            rect locali [expr {$x + $direction * $half_x}] $strip_y1 \
                [expr {$x + $direction * [dict get $info strip_x]}] $strip_y2
        }
    }
    if {$dummy} {
        set ring_y [expr {$side eq "b" ? $y - $half_y : $y + $half_y}]
        vwire locali $x [expr {$y + [dict get $info gate_y]}] $ring_y 0.2
    }
}

# rows
foreach name $rows {
    foreach entry $row_centres($name) {
        lassign $entry kind x
        unit $kind [expr {$region_left + $row_offset($name) + $x}] $row_y($name) $row_side($name)
    }
}

# metal1 from each terminal to its track, or to its rail
foreach name $rows {
    foreach terminal $row_terminals($name) {
        lassign $terminal net x y channel
        set x [expr {$region_left + $row_offset($name) + $x}]
        if {[info exists track_at($channel.$net)]} {
            set target $track_at($channel.$net)
            reach $channel.$net $x
        } else {
            set target $rail_y($net)
        }
        vwire metal1 $x [expr {$row_y($name) + $y}] $target $stub_width
        via1 $x $target
    }
}

# bridges across abutting guard rings
foreach bridge $bridges {
    lassign $bridge row net left_kind left_x right_kind right_x
    set left [unit_info $left_kind $row_side($row)]
    set right [unit_info $right_kind $row_side($row)]
    set y [expr {$row_y($row) + [middle [dict get $left strip_y1] [dict get $left strip_y2]]}]
    set x1 [expr {$region_left + $row_offset($row) + $left_x + [dict get $left strip_x]}]
    set x2 [expr {$region_left + $row_offset($row) + $right_x - [dict get $right strip_x]}]
    rect metal1 $x1 [expr {$y - $bridge_height / 2}] $x2 [expr {$y + $bridge_height / 2}]
    set bridge_at($net) [list [middle $x1 $x2] $y]
}

# spines join the tracks of their net, and vss and vdd their rails
if {[info exists spine_x(vdd)]} {
    via1 $spine_x(vdd) $rail_y(vdd)
    lappend spine_stops(vdd) $rail_y(vdd)
}
join_spines via1 track_at track_at $rail_y(vss)

# pins, each on a track that runs out to its edge
foreach {net side channel} $edge_pins {
    set track $channel.$net
    set y $track_at($track)
    if {$side eq "left"} {
        reach $track 0
        set pin($net) [list 0 [expr {$y - $track_width / 2}] $pin_length [expr {$y + $track_width / 2}]]
    } else {
        reach $track $cell_width
        set pin($net) [list [expr {$cell_width - $pin_length}] [expr {$y - $track_width / 2}] $cell_width [expr {$y + $track_width / 2}]]
    }
}
set pin(vss) [list 0 0 $cell_width $rail_height]
set pin(vdd) [list 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height]

# tracks
draw_tracks $cell_width $track_width

# ports
make_ports {vdd vss vfb vref nbias pg tail}

# Internal nets are labelled on a track or bridge of theirs, so that testbenches can probe them.
foreach net [lsort [array names channels_of]] {
    if {[info exists pin($net)]} continue
    set name [lindex [lsort [array names track_at *.$net]] 0]
    set x [grid [middle $track_from($name) $track_to($name)]]
    set y $track_at($name)
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal2
}
foreach net [lsort [array names bridge_at]] {
    lassign $bridge_at($net) x y
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal1
}
puts "$top: [format %.3f $cell_width] x [format %.3f $cell_height] um"

file mkdir $out_dir
cd $out_dir
writeall force $top {*}[lmap info [dict values $devices] {dict get $info name}]
quit -noprompt
