* leith-rail standing alone: start-up from a supply ramp, trim pins riding on the rail at the reset code
.include ../spice/leith_rail_top.spice

* light copy: 1 uA into 50 pF
vsup_light sup_light 0 pwl(0 0 100u {vdd})
rsup_light sup_light vdd_light 10
rtrim4_light vout_light trim4_light 10k
rtrim3_light trim3_light 0 10k
rtrim2_light trim2_light 0 10k
rtrim1_light trim1_light 0 10k
rtrim0_light trim0_light 0 10k
xlight vdd_light 0 trim4_light trim3_light trim2_light trim1_light trim0_light vout_light vout_light leith_rail_top
cl_light vout_light 0 50p
iload_light 0 gate_light dc 1u
rload_light gate_light 0 100meg
xload_light_in gate_light gate_light 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_light_out vout_light gate_light 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* heavy copy: 100 uA into 5 pF
vsup_heavy sup_heavy 0 pwl(0 0 100u {vdd})
rsup_heavy sup_heavy vdd_heavy 10
rtrim4_heavy vout_heavy trim4_heavy 10k
rtrim3_heavy trim3_heavy 0 10k
rtrim2_heavy trim2_heavy 0 10k
rtrim1_heavy trim1_heavy 0 10k
rtrim0_heavy trim0_heavy 0 10k
xheavy vdd_heavy 0 trim4_heavy trim3_heavy trim2_heavy trim1_heavy trim0_heavy vout_heavy vout_heavy leith_rail_top
cl_heavy vout_heavy 0 5p
iload_heavy 0 gate_heavy dc 100u
rload_heavy gate_heavy 0 100meg
xload_heavy_in gate_heavy gate_heavy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_heavy_out vout_heavy gate_heavy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
option gminsteps=0
save v(vout_light) v(vout_heavy) v(xlight.xcore_nbias) v(xheavy.xcore_nbias) v(xlight.xref_src) v(xheavy.xref_src)
+ v(xlight.xcore_xbias_src) v(xheavy.xcore_xbias_src) v(xlight.xcore_xpass_zero) v(xheavy.xcore_xpass_zero)
tran 0.25u 3000u 0 0.25u

foreach copy light heavy
  let vout = v(vout_$copy)

  * both biases alive and their resistors sane
  meas tran nbias_v avg v(x{$copy}.xcore_nbias) from=2900u to=3000u
  meas tran ref_src_v avg v(x{$copy}.xref_src) from=2900u to=3000u
  let vres_max_v = vecmax(abs(v(x{$copy}.xcore_xbias_src)))
  let vref_res_max_v = vecmax(abs(v(x{$copy}.xref_src)))
  let vrz_max_v = vecmax(abs(v(x{$copy}.xcore_xpass_zero) - vout))
  print vres_max_v vref_res_max_v vrz_max_v ref_src_v

  * end value, and whether it has stopped moving
  meas tran end_early avg vout from=2800u to=2900u
  meas tran end_late avg vout from=2900u to=3000u
  let vout_final = end_late
  let settled_delta_mv = (end_late - end_early)*1e3
  print vout_final settled_delta_mv

  * last time outside 2% of the end value
  * The deviation from the end value covers both band edges in its last crossing.
  let deviation = abs(vout - vout_final)
  let band = 0.02*vout_final
  meas tran settle_time when deviation=band cross=last
  let settle_us = settle_time*1e6
  let overshoot_mv = (vecmax(vout) - vout_final)*1e3
  if nbias_v gt 0.2 and ref_src_v gt 0.01 and ref_src_v lt 0.2 and vres_max_v lt 1 and vref_res_max_v lt 1 and vrz_max_v lt 2 and abs(settled_delta_mv) lt 1
    print settle_us overshoot_mv
  else
    echo "settle_us = failed"
    echo "overshoot_mv = failed"
  end
end
.endc
.end
