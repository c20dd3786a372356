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
* The boosted loop can ring near 7 MHz while kick is high, so the step is held to 5 ns.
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

  * excursions
  meas tran lowest min vout from=20u to=70u
  meas tran highest max vout from=70u to=150u
  let undershoot_mv = (before_late - lowest)*1e3
  let overshoot_mv = (highest - high_level)*1e3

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
  else
    echo "undershoot_{$copy}_mv = failed"
    echo "overshoot_mv = failed"
    echo "recovery_us = failed"
    echo "release_na = failed"
  end
end
.endc
.end
