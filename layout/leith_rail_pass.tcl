# Magic script for leith_rail_pass, run from the repository root by `make layout`

source [file join [file dirname [info script]] common.tcl]

# structure constants, as in sizing/circuit.py
set pass_count 8
set pass_fingers 10
set pass_l 0.18
set res_w 0.35

# rounded as the schematics hold them
foreach name {pass_w cm_side rz_l bias_w bias_l} {
    set $name [expr {round([dict get $sizes $name] * 100.0) / 100.0}]
}
set bleed_ratio [expr {round([dict get $sizes bleed_ratio])}]

# drawing helpers, in um on Magic's 5 nm grid
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# kit device with its lower left corner at x y, returning its bounding box
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [grid $x] [grid $y]
    set bbox [select bbox]
    select clear
    return $bbox
}

# Finger pitch of the kit's MOS generator: gate length, rounded to the grid
# on each side, plus two gate-to-contact distances.
proc finger_pitch {l} {
    set half [expr {max($l, 0.185) / 2.0}]
    return [expr {2.0 * ([grid $half] + 0.145)}]
}

proc label_port {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make $index
}

units microns
drc off
snap internal
load leith_rail_pass -force
cellname delete (UNNAMED)

# floorplan
set rail 2.4
set gate_spine_x 0.7
set spine_x1 2.0
set spine_x2 3.0
set array_x 4.0
# generator geometry: well edge to tap ring centre, Rz head centre to its
# well edge, Rz segment pitch, gate contact rows beyond the diffusion
set ring_inset 0.265
set head_offset 1.91
set res_pitch 0.83
set pfet_contact_row 0.32
set nfet_contact_row 0.275

# bleed row, its substrate ring over the vss rail
set bleed_pitch [finger_pitch $bias_l]
set bleed_box [place bleed sky130_fd_pr__nfet_01v8 $array_x [expr {$rail / 2.0 - $ring_inset}] \
    w $bias_w l $bias_l nf $bleed_ratio m 1 topc 1 botc 1 viagb 100]
lassign $bleed_box bx1 by1 bx2 by2
set bcx [expr {($bx1 + $bx2) / 2.0}]
set bcy [expr {($by1 + $by2) / 2.0}]
set vout_channel [expr {$by2 + 0.5}]

# pass array
set pass_pitch [finger_pitch $pass_l]
set finger_w [expr {$pass_w / $pass_fingers}]
set pass_y [expr {$vout_channel + 1.3}]
set unit_box [place pass_0 sky130_fd_pr__pfet_01v8 $array_x $pass_y \
    w $finger_w l $pass_l nf $pass_fingers m 1 viagt 100]
lassign $unit_box ux1 uy1 ux2 uy2
set unit_width [expr {$ux2 - $ux1}]
set unit_height [expr {$uy2 - $uy1}]
set array_x2 [expr {$array_x + $pass_count * $unit_width}]

# MIM and Rz
# The generator limits a MIM to 30 um a side, so the limits are raised to
# draw it as the single device the schematic has.
set mim_x [expr {$array_x2 + 4.2}]
set mim_y [expr {$vout_channel + 1.0}]
set mim_box [place cm sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y \
    w $cm_side l $cm_side wmax 60 lmax 60]
lassign $mim_box mx1 my1 mx2 my2
set capm_x1 [expr {$mx1 + 0.2}]
set capm_y1 [expr {$my1 + 0.2}]
set capm_y2 [expr {$my2 - 0.2}]

# Rz is split into an odd number of series segments no taller than the MIM,
# so that its zero end is at the top and its vout end at the bottom.
set segments 1
while {$rz_l / $segments > $cm_side - 2.0} {incr segments 2}
set segment_l [grid [expr {$rz_l / $segments}]]
set rz_box [place rz sky130_fd_pr__res_xhigh_po_0p35 [expr {$mx2 + 2.2}] \
    [expr {$vout_channel - $head_offset}] w $res_w l $segment_l nx $segments viagb 100]
lassign $rz_box rx1 ry1 rx2 ry2
set rcx [expr {($rx1 + $rx2) / 2.0}]

# cell height from the tallest column; the pass array sits under the vdd rail
set height [expr {max($pass_y + $unit_height + $rail / 2.0 - $ring_inset, \
    $my2 + 0.6 + $rail, $ry2 + 0.6 + $rail)}]
set pass_y [expr {$height - $rail / 2.0 + $ring_inset - $unit_height}]
set width [expr {$rx2 + 0.6}]
set pcy [expr {$pass_y + $unit_height / 2.0}]
set half_w [grid [expr {$finger_w / 2.0}]]

for {set unit 0} {$unit < $pass_count} {incr unit} {
    set x [expr {$array_x + $unit * $unit_width}]
    if {$unit == 0} {
        select cell pass_0
        move to [grid $x] [grid $pass_y]
        select clear
    } else {
        place pass_$unit sky130_fd_pr__pfet_01v8 $x $pass_y \
            w $finger_w l $pass_l nf $pass_fingers m 1 viagt 100
    }
}

# pass bands: vdd on even strips and vout on odd ones, the top band vdd
set band 0.8
set band_pitch 1.3
set band_count [expr {int(($finger_w - 0.5 + $band_pitch - $band) / $band_pitch)}]
set band_top [expr {$pcy + $half_w - 0.25}]
set vdd_top_band_y1 [expr {$band_top - $band}]
set vout_top_band_y2 [expr {$band_top - $band_pitch}]
for {set j 0} {$j < $band_count} {incr j} {
    set y2 [expr {$band_top - $j * $band_pitch}]
    set y1 [expr {$y2 - $band}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set parity [expr {$j % 2 == 0 ? 0 : 1}]
    if {$parity == 0} {
        rect metal2 [expr {$array_x + 0.5}] $y1 [expr {$array_x2 - 0.5}] $y2
    } else {
        rect metal2 $spine_x1 $y1 [expr {$array_x2 - 0.5}] $y2
    }
    for {set unit 0} {$unit < $pass_count} {incr unit} {
        set cx [expr {$array_x + ($unit + 0.5) * $unit_width}]
        for {set k $parity} {$k <= $pass_fingers} {incr k 2} {
            via1 [expr {$cx + ($k - $pass_fingers / 2.0) * $pass_pitch}] $yc
        }
    }
}

# vdd: top band and n-well ring strapped to the rail
rect metal2 [expr {$array_x + 0.5}] $vdd_top_band_y1 [expr {$array_x2 - 0.5}] $height
set ring_y [expr {$pass_y + $unit_height - $ring_inset}]
for {set unit 0} {$unit < $pass_count} {incr unit} {
    set x1 [expr {$array_x + $unit * $unit_width + $ring_inset + 0.4}]
    set x2 [expr {$array_x + ($unit + 1) * $unit_width - $ring_inset - 0.4}]
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.6}]} {
        via1 $x $ring_y
    }
}

# gate bars over the poly contacts, joined by a spine at the left edge
set gate_top [expr {$pcy + $half_w + $pfet_contact_row}]
set gate_bottom [expr {$pcy - $half_w - $pfet_contact_row}]
set mim_land_x [expr {$array_x2 + 1.0}]
rect metal1 [expr {$gate_spine_x - 0.2}] [expr {$gate_top - 0.11}] \
    [expr {$array_x2 - 0.5}] [expr {$gate_top + 0.11}]
rect metal1 [expr {$gate_spine_x - 0.2}] [expr {$gate_bottom - 0.11}] \
    [expr {$mim_land_x + 0.16}] [expr {$gate_bottom + 0.11}]
rect metal1 [expr {$gate_spine_x - 0.2}] [expr {$gate_bottom - 0.11}] \
    [expr {$gate_spine_x + 0.2}] [expr {$gate_top + 0.11}]

# MIM top plate: metal4 tab, then down to metal2 clear of the capm edge
set tab_y [expr {min(max($gate_bottom, $capm_y1 + 0.8), $capm_y2 - 0.8)}]
set via3_x [expr {$capm_x1 - 1.6}]
set via2_x [expr {$via3_x - 0.7}]
via1 $mim_land_x $gate_bottom
rect metal2 [expr {$mim_land_x - 0.16}] [expr {min($gate_bottom, $tab_y) - 0.16}] \
    [expr {$mim_land_x + 0.16}] [expr {max($gate_bottom, $tab_y) + 0.16}]
rect metal2 [expr {$mim_land_x - 0.16}] [expr {$tab_y - 0.16}] $via2_x [expr {$tab_y + 0.16}]
via2 $via2_x $tab_y
rect metal3 $via2_x [expr {$tab_y - 0.25}] $via3_x [expr {$tab_y + 0.25}]
via3 $via3_x $tab_y
rect metal4 $via3_x [expr {$tab_y - 0.2}] [expr {$capm_x1 + 0.6}] [expr {$tab_y + 0.2}]

# Rz: segments joined top and bottom in turn
set rz_bottom [expr {$ry1 + $head_offset}]
set rz_top [expr {$ry2 - $head_offset}]
for {set k 0} {$k < $segments - 1} {incr k} {
    set xa [expr {$rcx + ($k - ($segments - 1) / 2.0) * $res_pitch}]
    set xb [expr {$xa + $res_pitch}]
    set y [expr {$k % 2 == 0 ? $rz_top : $rz_bottom}]
    rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xb + 0.125}] [expr {$y + 0.15}]
}
set rz_vout_x [expr {$rcx - ($segments - 1) / 2.0 * $res_pitch}]
set rz_zero_x [expr {$rcx + ($segments - 1) / 2.0 * $res_pitch}]

# zero: bottom plate tab right of the bconnect strip, to the top of Rz
set zero_y [expr {min(max($rz_top, $capm_y1 + 0.8), $capm_y2 - 0.8)}]
set zero_via_x [expr {$mx2 + 1.2}]
rect metal3 [expr {$mx2 - 0.2}] [expr {$zero_y - 0.3}] [expr {$zero_via_x + 0.19}] [expr {$zero_y + 0.3}]
via2 $zero_via_x $zero_y
rect metal2 $zero_via_x [expr {$zero_y - 0.19}] [expr {$rz_zero_x + 0.16}] [expr {$zero_y + 0.19}]
rect metal2 [expr {$rz_zero_x - 0.16}] [expr {min($zero_y, $rz_top) - 0.16}] \
    [expr {$rz_zero_x + 0.16}] [expr {max($zero_y, $rz_top) + 0.16}]
via1 $rz_zero_x $rz_top

# Rz substrate ring to the vss rail
set rz_ring_y [expr {$ry1 + $ring_inset}]
rect metal1 [expr {$rx1 + 0.5}] [expr {$rail / 2.0}] [expr {$rx2 - 0.5}] $rz_ring_y
for {set x [expr {$rx1 + 0.7}]} {$x <= $rx2 - 0.7} {set x [expr {$x + 0.6}]} {
    via1 $x [expr {$rail / 2.0}]
}

# bleed bands: vss on even strips and vout on odd ones
set bleed_band [expr {min(max($bias_w / 2.0 - 0.35, 0.32), 1.0)}]
set bleed_offset [expr {$bleed_band / 2.0 + 0.16}]
set vout_band_y [expr {$bcy + $bleed_offset}]
set vss_band_y [expr {$bcy - $bleed_offset}]
set first_strip [expr {$bcx - $bleed_ratio / 2.0 * $bleed_pitch}]
set last_strip [expr {$bcx + $bleed_ratio / 2.0 * $bleed_pitch}]
rect metal2 $spine_x1 [expr {$vout_band_y - $bleed_band / 2.0}] \
    [expr {$last_strip + 0.16}] [expr {$vout_band_y + $bleed_band / 2.0}]
rect metal2 [expr {$first_strip - 0.16}] [expr {$vss_band_y - $bleed_band / 2.0}] \
    [expr {$last_strip + 0.16}] [expr {$vss_band_y + $bleed_band / 2.0}]
for {set k 0} {$k <= $bleed_ratio} {incr k} {
    set x [expr {$first_strip + $k * $bleed_pitch}]
    if {$k % 2 == 0} {
        via1 $x $vss_band_y
        rect metal2 [expr {$x - 0.16}] [expr {$rail / 2.0}] [expr {$x + 0.16}] $vss_band_y
    } else {
        via1 $x $vout_band_y
    }
}
set bleed_ring_y [expr {$by1 + $ring_inset}]
for {set x [expr {$bx1 + $ring_inset + 0.4}]} {$x <= $bx2 - $ring_inset - 0.4} {set x [expr {$x + 0.6}]} {
    via1 $x $bleed_ring_y
}

# vout spine, and the channel to Rz
rect metal2 $spine_x1 [expr {$vout_band_y - $bleed_band / 2.0}] $spine_x2 $vout_top_band_y2
rect metal2 $spine_x1 [expr {$vout_channel - 0.3}] [expr {$rz_vout_x + 0.16}] [expr {$vout_channel + 0.3}]
via1 $rz_vout_x $rz_bottom

# nbias bars, joined left of the bleed ring
set half_bias [grid [expr {$bias_w / 2.0}]]
set nbias_top [expr {$bcy + $half_bias + $nfet_contact_row}]
set nbias_bottom [expr {$bcy - $half_bias - $nfet_contact_row}]
set nbias_link_x [expr {$bx1 - 0.6}]
rect metal1 [expr {$gate_spine_x - 0.2}] [expr {$nbias_top - 0.11}] \
    [expr {$last_strip - $bleed_pitch / 2.0}] [expr {$nbias_top + 0.11}]
rect metal1 [expr {$nbias_link_x - 0.2}] [expr {$nbias_bottom - 0.11}] \
    [expr {$last_strip - $bleed_pitch / 2.0}] [expr {$nbias_bottom + 0.11}]
rect metal1 [expr {$nbias_link_x - 0.2}] [expr {$nbias_bottom - 0.11}] \
    [expr {$nbias_link_x + 0.2}] [expr {$nbias_top + 0.11}]

# rails and pins
label_port vdd 1 0 [expr {$height - $rail}] $width $height
label_port vss 2 0 0 $width $rail
set gate_pin_y [expr {$pcy + 2.0}]
via1 $gate_spine_x $gate_pin_y
label_port gate 3 0 [expr {$gate_pin_y - 0.6}] [expr {$gate_spine_x + 0.5}] [expr {$gate_pin_y + 0.6}]
via1 $gate_spine_x $nbias_top
label_port nbias 4 0 [expr {$nbias_top - 0.6}] [expr {$gate_spine_x + 0.5}] [expr {$nbias_top + 0.6}]
set vout_pin_y [expr {$pcy - 2.0}]
label_port vout 5 0 [expr {$vout_pin_y - 0.6}] $spine_x2 [expr {$vout_pin_y + 0.6}]

file mkdir $out_dir
cd $out_dir
select top cell
puts "leith_rail_pass: [grid $width] x [grid $height] um"
writeall force
quit -noprompt
