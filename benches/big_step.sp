* leith-rail big load step, 1 to 100 uA and back with 1 us edges, 5 pF and 50 pF
.include ../spice/leith_rail.spice

* small copy: 5 pF
vsup_small sup_small 0 dc {vdd}
rsup_small sup_small vdd_small 10
vref_small ref_small 0 1.0
rref_small ref_small vref_small 100k
xsmall vdd_small 0 vref_small vout_small leith_rail
cl_small vout_small 0 5p
iload_small 0 gate_small pwl(0 1u 20u 1u 21u 100u 70u 100u 71u 1u)
rload_small gate_small 0 100meg
xload_small_in gate_small gate_small 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_small_out vout_small gate_small 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* large copy: 50 pF
vsup_large sup_large 0 dc {vdd}
rsup_large sup_large vdd_large 10
vref_large ref_large 0 1.0
rref_large ref_large vref_large 100k
xlarge vdd_large 0 vref_large vout_large leith_rail
cl_large vout_large 0 50p
iload_large 0 gate_large pwl(0 1u 20u 1u 21u 100u 70u 100u 71u 1u)
rload_large gate_large 0 100meg
xload_large_in gate_large gate_large 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_large_out vout_large gate_large 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout_small) v(vout_large) i(vsup_small) i(vsup_large)
+ v(xsmall.xcore.nbias) v(xlarge.xcore.nbias) v(xsmall.xcore.xbias_src) v(xlarge.xcore.xbias_src)
+ v(xsmall.xcore.xpass_zero) v(xlarge.xcore.xpass_zero)

* The run starts from the operating point at 1 uA, checked below to be alive and still.
* The boosted loop rings at several MHz after each edge, so the step is held to 5 ns.
tran 5n 150u 0 5n

foreach copy small large
  let vout = v(vout_$copy)
  let supply = -i(vsup_$copy)

  * bias alive and resistor sane
  meas tran nbias_v min v(x{$copy}.xcore.nbias) from=0 to=150u
  let vres_max_v = vecmax(v(x{$copy}.xcore.xbias_src))
  let vrz_max_v = vecmax(abs(v(x{$copy}.xcore.xpass_zero) - vout))
  print vres_max_v vrz_max_v

  * levels at 1 uA before the step, at 100 uA before the way back, and at 1 uA at the end
  meas tran before_early avg vout from=5u to=12u
  meas tran before_late avg vout from=12u to=19u
  meas tran high_level avg vout from=62u to=69u
  meas tran end_level avg vout from=140u to=150u
  let settled_delta_mv = (before_late - before_early)*1e3
  print before_late high_level end_level settled_delta_mv

  * excursions; the overshoot is the highest output above the level that each edge settles to,
  * so a ring after the step up counts as well as the rise after the step down
  meas tran lowest min vout from=20u to=70u
  meas tran highest_up max vout from=20u to=70u
  meas tran highest_down max vout from=70u to=150u
  let undershoot_mv = (before_late - lowest)*1e3
  let overshoot_up_mv = (highest_up - high_level)*1e3
  let overshoot_down_mv = (highest_down - end_level)*1e3
  let overshoot_mv = max(overshoot_up_mv, overshoot_down_mv)
  print overshoot_up_mv overshoot_down_mv

  * ring after each edge, read on the output's slope as the ring bench does: after the step up,
  * the second rising-slope peak over the first, bounded by the slope's zero crossings; after the
  * step down, the same on the falling slope. Each search starts at the edge's extreme output,
  * because kinks during the 1 us edge cross zero slope too. No second period inside the edge's
  * window reads 0.
  let slope = deriv(vout)
  let ring_up = 0
  let up_bottom = -1
  let up_top = -1
  let up_next = -1
  let lowest_mark = lowest + 1e-4
  meas tran lowest_at when vout=$&lowest_mark fall=1 td=20u
  meas tran up_bottom when slope=0 rise=1 td=$&lowest_at
  if up_bottom gt 0 and up_bottom lt 70u
    meas tran up_top when slope=0 fall=1 td=$&up_bottom
  end
  if up_top gt 0 and up_top lt 70u
    meas tran up_next when slope=0 rise=1 td=$&up_top
  end
  if up_next gt 0 and up_next lt 70u
    meas tran up_first max slope from=$&up_bottom to=$&up_top
    meas tran up_second max slope from=$&up_next to=70u
    let ring_up = up_second/up_first
  end
  let ring_down = 0
  let down_top = -1
  let down_bottom = -1
  let down_next = -1
  let highest_mark = highest_down - 1e-4
  meas tran highest_at when vout=$&highest_mark rise=1 td=70u
  meas tran down_top when slope=0 fall=1 td=$&highest_at
  if down_top gt 0 and down_top lt 150u
    meas tran down_bottom when slope=0 rise=1 td=$&down_top
  end
  if down_bottom gt 0 and down_bottom lt 150u
    meas tran down_next when slope=0 fall=1 td=$&down_bottom
  end
  if down_next gt 0 and down_next lt 150u
    meas tran down_first min slope from=$&down_top to=$&down_bottom
    meas tran down_second min slope from=$&down_next to=150u
    let ring_down = down_second/down_first
  end
  print ring_up ring_down

  * recovery: last time outside 2% of the settled level, from the start of each edge
  let deviation_up = abs(vout - high_level)
  let band_up = 0.02*high_level
  meas tran back_up when deviation_up=band_up cross=last from=20u to=69u
  let deviation_down = abs(vout - end_level)
  let band_down = 0.02*end_level
  meas tran back_down when deviation_down=band_down cross=last from=70u to=140u
  let recovery_up_us = (back_up - 20u)*1e6
  let recovery_down_us = (back_down - 70u)*1e6
  let recovery_us = recovery_up_us

  * supply current at 1 uA before the first edge and 50 us after the last
  meas tran supply_before avg supply from=10u to=19u
  meas tran supply_after avg supply from=119u to=123u
  let release_na = abs(supply_after - supply_before)*1e9
  print supply_before supply_after

  if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(before_late - 1) lt 0.1 and abs(settled_delta_mv) lt 0.5
    echo "undershoot_{$copy}_mv = $&undershoot_mv"
    print overshoot_mv recovery_us release_na
    let recovery_us = recovery_down_us
    print recovery_us
    let ring_ratio = ring_up
    print ring_ratio
    let ring_ratio = ring_down
    print ring_ratio
  else
    echo "undershoot_{$copy}_mv = failed"
    echo "overshoot_mv = failed"
    echo "ring_ratio = failed"
    echo "recovery_us = failed"
    echo "release_na = failed"
  end
end
.endc
.end
