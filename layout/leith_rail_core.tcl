# Regulator core: bias, boost, amplifier and pass cells side by side, joined on metal2 to metal4
set top leith_rail_core
source [file join [file dirname [info script]] common.tcl]
set leaves {leith_rail_bias leith_rail_boost leith_rail_amp leith_rail_pass}
set instances {xbias xboost xamp xpass}

# wiring, in um; each gap is sized for the tracks it holds
set gaps {leith_rail_bias 3.0 leith_rail_boost 6.0 leith_rail_amp 4.5}
set track_pitch 1.4
set wire 0.4
set bus_height 2.0
set pin_margin 3.0
set pin_size 1.0

# Pin rectangles from a leaf's .mag, in um from its lower left corner. The leaves label
# every port on metal2, which is all the core needs to know of them.
proc read_pins {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set numerator 1
    set denominator 1
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set unit [expr {0.01 * $numerator / $denominator}]
    set pins [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set pins $name [list $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
    }
    return $pins
}

# wires run past both ends by half their width
proc vwire {layer x y1 y2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 joins metal2 and metal3, via3 metal3 and metal4
proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.32
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc pin_middle {pins name axis} {
    lassign [dict get $pins $name] - x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

# leaves, bottoms level so that their vss rails line up
foreach leaf $leaves {
    set pins($leaf) [read_pins $out_dir/$leaf.mag]
    lassign [dict get $pins($leaf) vdd] - - - width height
    set size($leaf) [list $width $height]
}

# A core left from an earlier run would be loaded and drawn over, so it goes first.
file delete -force $out_dir/$top.mag
units microns
snap internal
drc off
addpath $out_dir
load $top
box 0 0 0 0

set x 0
set tallest 0
foreach leaf $leaves name $instances {
    box $x 0 $x 0
    getcell $leaf
    identify $name
    set origin($leaf) $x
    lassign $size($leaf) width height
    set core_right [expr {$x + $width}]
    if {[dict exists $gaps $leaf]} {set x [expr {$core_right + [dict get $gaps $leaf]}]}
    set tallest [expr {max($tallest, $height)}]
}

# absolute pin positions
proc pin {leaf net axis} {
    global pins origin
    set offset [expr {$axis eq "x" ? $origin($leaf) : 0}]
    return [expr {$offset + [pin_middle $pins($leaf) $net $axis]}]
}

proc right_edge {leaf} {
    global origin size
    return [expr {$origin($leaf) + [lindex $size($leaf) 0]}]
}

# Tracks in the gaps, left to right. A pin on a leaf's edge reaches its track on metal2,
# which passes under the metal3 tracks nearer the leaf.
set gap_bias [right_edge leith_rail_bias]
set gap_boost [right_edge leith_rail_boost]
set gap_amp [right_edge leith_rail_amp]
proc track {gap index} {
    global track_pitch
    return [expr {$gap + 0.9 + $index * $track_pitch}]
}
set track(nbias_bias) [track $gap_bias 0]
set track(pg) [track $gap_bias 1]
set track(vref) [track $gap_boost 0]
set track(vfb) [track $gap_boost 1]
set track(nbias) [track $gap_boost 2]
set track(tail) [track $gap_boost 3]
set track(gate) [track $gap_amp 0]
set track(vout) [track $gap_amp 1]
set track(nbias_pass) [track $gap_amp 2]

proc stub {from_x to_x y} {
    hwire metal2 $y $from_x $to_x
    via2 $to_x $y
}

set bottom [expr {-$pin_margin - $pin_size}]
set top_bus [expr {$tallest + $pin_margin}]

# vss: the leaves' bottom rails, joined across the gaps
foreach leaf [lrange $leaves 0 end-1] next [lrange $leaves 1 end] {
    lassign [dict get $pins($leaf) vss] - - y1 - y2
    rect metal2 [right_edge $leaf] $y1 $origin($next) $y2
}

# vdd: a metal3 strap from each leaf's top rail up to a metal3 bus over the core
set bus_low $top_bus
set bus_high [expr {$top_bus + $bus_height}]
rect metal3 0 $bus_low $core_right $bus_high
foreach leaf $leaves {
    lassign [dict get $pins($leaf) vdd] - - y1 - y2
    set rail_y [expr {($y1 + $y2) / 2.0}]
    set left [expr {$origin($leaf) + 1.0}]
    set right [expr {[right_edge $leaf] - 1.0}]
    foreach strap_x [list $left [expr {($left + $right) / 2.0}] $right] {
        rect metal3 [expr {$strap_x - 0.5}] $rail_y [expr {$strap_x + 0.5}] $bus_low
        foreach offset {-0.25 0.25} {
            via2 [expr {$strap_x + $offset}] $rail_y
        }
    }
}

# nbias: up from the bias in the first gap and over the boost and the amplifier on metal4,
# down to the boost and the amplifier's tail units in the second gap and to the bleed in the third
set nbias_bias_y [pin leith_rail_bias nbias y]
set nbias_boost_y [pin leith_rail_boost nbias y]
set nbias_amp_y [pin leith_rail_amp nbias y]
set nbias_pass_y [pin leith_rail_pass nbias y]
set nbias_cross_y [expr {$tallest - 1.0}]
stub [right_edge leith_rail_bias] $track(nbias_bias) $nbias_bias_y
vwire metal3 $track(nbias_bias) $nbias_bias_y $nbias_cross_y
via3 $track(nbias_bias) $nbias_cross_y
hwire metal4 $nbias_cross_y $track(nbias_bias) $track(nbias_pass)
stub [right_edge leith_rail_boost] $track(nbias) $nbias_boost_y
stub $origin(leith_rail_amp) $track(nbias) $nbias_amp_y
vwire metal3 $track(nbias) [expr {min($nbias_boost_y, $nbias_amp_y)}] $nbias_cross_y
via3 $track(nbias) $nbias_cross_y
via3 $track(nbias_pass) $nbias_cross_y
vwire metal3 $track(nbias_pass) $nbias_pass_y $nbias_cross_y
stub $origin(leith_rail_pass) $track(nbias_pass) $nbias_pass_y

# gate: amplifier output to the pass gate in the third gap
set gate_amp_y [pin leith_rail_amp gate y]
set gate_pass_y [pin leith_rail_pass gate y]
set gate_label_y [expr {max($gate_amp_y, $gate_pass_y)}]
stub [right_edge leith_rail_amp] $track(gate) $gate_amp_y
stub $origin(leith_rail_pass) $track(gate) $gate_pass_y
vwire metal3 $track(gate) [expr {min($gate_amp_y, $gate_pass_y)}] $gate_label_y

# pg: bias mirror gate to the boost's level chain in the first gap
set pg_bias_y [pin leith_rail_bias pg y]
set pg_boost_y [pin leith_rail_boost pg y]
stub [right_edge leith_rail_bias] $track(pg) $pg_bias_y
stub $origin(leith_rail_boost) $track(pg) $pg_boost_y
vwire metal3 $track(pg) $pg_bias_y $pg_boost_y

# tail: the boost's sinks to the amplifier's tail in the second gap
set tail_boost_y [pin leith_rail_boost tail y]
set tail_amp_y [pin leith_rail_amp tail y]
stub [right_edge leith_rail_boost] $track(tail) $tail_boost_y
stub $origin(leith_rail_amp) $track(tail) $tail_amp_y
vwire metal3 $track(tail) $tail_boost_y $tail_amp_y

# vref, vfb and vout run down their tracks to pins under the core; the boost's vref and
# vfb join them from the left
foreach {net leaf} {vref leith_rail_amp vfb leith_rail_amp vout leith_rail_pass} {
    set y [pin $leaf $net y]
    stub $origin($leaf) $track($net) $y
    if {$leaf eq "leith_rail_amp"} {
        set boost_y [pin leith_rail_boost $net y]
        stub [right_edge leith_rail_boost] $track($net) $boost_y
        set y [expr {max($y, $boost_y)}]
    }
    vwire metal3 $track($net) $bottom $y
    set pin_rect($net) [list metal3 [expr {$track($net) - $pin_size / 2}] $bottom \
        [expr {$track($net) + $pin_size / 2}] [expr {$bottom + $pin_size}]]
}

# supply pins
lassign [dict get $pins(leith_rail_bias) vss] - - y1 - y2
set pin_rect(vss) [list metal2 0 $y1 $pin_size $y2]
set pin_rect(vdd) [list metal3 0 $bus_low $pin_size $bus_high]

# Labels in the core need paint of their own under them in this cell.
set index 1
foreach net {vdd vss vref vout vfb} {
    rect {*}$pin_rect($net)
    label $net c [lindex $pin_rect($net) 0]
    port make $index
    incr index
}

# Nets that testbenches probe are labelled on the core's own tracks.
foreach {net x y} [list nbias $track(nbias) $nbias_cross_y gate $track(gate) $gate_label_y \
        tail $track(tail) $tail_amp_y pg $track(pg) $pg_boost_y] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
}

select top cell
puts "$top: [box values]"
file mkdir $out_dir
cd $out_dir
save $top
quit -noprompt
