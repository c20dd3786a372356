# Stand-alone regulator: the reference to the left of the core, joined on metal2 and metal3
set top leith_rail_top
source [file join [file dirname [info script]] common.tcl]

set gap 6.0
set wire 0.5
set pin_size 1.0

# Pin rectangles from a cell's .mag, in um from its origin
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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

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

proc centre {rectangle axis} {
    lassign $rectangle - x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

set ref_pins [read_pins $out_dir/leith_rail_ref.mag]
set core_pins [read_pins $out_dir/leith_rail_core.mag]

file delete -force $out_dir/$top.mag
units microns
snap internal
drc off
addpath $out_dir

# The reference's width comes from its cell, because Magic may keep a rail's label shorter than
# the rail. Its vss rail sits level with the core's.
load leith_rail_ref
select top cell
set ref_width [lindex [box values] 2]
lassign [dict get $ref_pins vss] - - ref_vss_y1 - ref_vss_y2
lassign [dict get $core_pins vss] - - core_vss_y1 - core_vss_y2
set ref_x [grid [expr {-$gap - $ref_width}]]
set ref_y [grid [expr {$core_vss_y1 - $ref_vss_y1}]]
load $top

box values 0 0 0 0
getcell leith_rail_core child 0 0 parent 0 0
identify xcore
box values 0 0 0 0
getcell leith_rail_ref child 0 0 parent $ref_x $ref_y
identify xref

proc ref_pin {net} {
    global ref_pins ref_x ref_y
    lassign [dict get $ref_pins $net] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $ref_x}] [expr {$y1 + $ref_y}] [expr {$x2 + $ref_x}] [expr {$y2 + $ref_y}]]
}

# vss: the two rails joined across the gap
set ref_right [expr {$ref_x + $ref_width}]
set pin_rect(vss) [list metal2 $ref_right [expr {$ref_y + $ref_vss_y1}] 0 [expr {$ref_y + $ref_vss_y2}]]
rect {*}$pin_rect(vss)

# vdd: the reference's top rail, out into the gap, up or down on metal3 to the core's bus
set vdd_x [expr {$ref_right + 1.5}]
lassign [ref_pin vdd] - - y1 - y2
set rail_y [expr {($y1 + $y2) / 2.0}]
set bus_y [centre [dict get $core_pins vdd] y]
set pin_rect(vdd) [list metal2 $ref_right $y1 [expr {$vdd_x + 0.5}] $y2]
rect {*}$pin_rect(vdd)
foreach offset {-0.5 0 0.5} {via2 $vdd_x [expr {$rail_y + $offset}]}
vwire metal3 $vdd_x $rail_y $bus_y
hwire metal3 $bus_y $vdd_x 0.5

# vref: out of the reference's right edge, down the gap and along under the core to its pin
set vref_x [expr {$ref_right + 3.5}]
set vref_y [centre [ref_pin vref] y]
set core_vref_x [centre [dict get $core_pins vref] x]
set core_vref_y [centre [dict get $core_pins vref] y]
hwire metal2 $vref_y $ref_right $vref_x
via2 $vref_x $vref_y
vwire metal3 $vref_x $vref_y $core_vref_y
hwire metal3 $core_vref_y $vref_x $core_vref_x

# trim pins over the reference's own
foreach bit {4 3 2 1 0} {
    set pin_rect(trim\[$bit\]) [ref_pin trim\[$bit\]]
}

# vout and vfb: metal2 over the core's metal3 pins
foreach net {vout vfb} {
    set x [centre [dict get $core_pins $net] x]
    set y [centre [dict get $core_pins $net] y]
    via2 $x $y
    set half [expr {$pin_size / 2}]
    set pin_rect($net) [list metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Labels in the top cell need paint of their own under them.
set index 1
foreach net {vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vout vfb} {
    rect {*}$pin_rect($net)
    label $net c metal2
    port make $index
    incr index
    puts "pin $net: [lmap value [lrange $pin_rect($net) 1 end] {format %.3f $value}]"
}

# vref is labelled in the gap so that benches can probe it
set probe_y [expr {($vref_y + $core_vref_y) / 2.0}]
rect metal3 [expr {$vref_x - 0.2}] [expr {$probe_y - 0.2}] [expr {$vref_x + 0.2}] [expr {$probe_y + 0.2}]
label vref c metal3

select top cell
lassign [box values] x1 y1 x2 y2
puts "$top: [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
file mkdir $out_dir
cd $out_dir
save $top
quit -noprompt
