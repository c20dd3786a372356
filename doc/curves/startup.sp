* leith-rail start-up curve from a supply ramp of 100 us, reference present
.include ../../spice/leith_rail.spice

* light copy: 1 uA into 50 pF
vsup_light sup_light 0 pwl(0 0 100u {vdd})
rsup_light sup_light vdd_light 10
vref_light ref_light 0 1.0
rref_light ref_light vref_light 100k
xlight vdd_light 0 vref_light vout_light leith_rail
cl_light vout_light 0 50p
iload_light 0 gate_light dc 1u
rload_light gate_light 0 100meg
xload_light_in gate_light gate_light 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_light_out vout_light gate_light 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* heavy copy: 100 uA into 5 pF
vsup_heavy sup_heavy 0 pwl(0 0 100u {vdd})
rsup_heavy sup_heavy vdd_heavy 10
vref_heavy ref_heavy 0 1.0
rref_heavy ref_heavy vref_heavy 100k
xheavy vdd_heavy 0 vref_heavy vout_heavy leith_rail
cl_heavy vout_heavy 0 5p
iload_heavy 0 gate_heavy dc 100u
rload_heavy gate_heavy 0 100meg
xload_heavy_in gate_heavy gate_heavy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_heavy_out vout_heavy gate_heavy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
save v(sup_light) v(vout_light) v(vout_heavy) v(xlight.xcore.nbias) v(xheavy.xcore.nbias)
+ v(xlight.xcore.xbias_src) v(xheavy.xcore.xbias_src) v(xlight.xcore.xpass_zero) v(xheavy.xcore.xpass_zero)
tran 0.25u 900u 0 0.25u
let supply_v = v(sup_light)
let vout_light_v = v(vout_light)
let vout_heavy_v = v(vout_heavy)
wrdata startup.txt supply_v vout_light_v vout_heavy_v

foreach copy light heavy
  let vout = v(vout_$copy)

  * bias alive and resistor sane
  meas tran nbias_v avg v(x{$copy}.xcore.nbias) from=800u to=900u
  let vres_max_v = vecmax(v(x{$copy}.xcore.xbias_src))
  let vrz_max_v = vecmax(abs(v(x{$copy}.xcore.xpass_zero) - vout))
  print vres_max_v vrz_max_v

  * end value, and whether it has stopped moving
  meas tran end_early avg vout from=800u to=850u
  meas tran end_late avg vout from=850u to=900u
  let vout_final = end_late
  let settled_delta_mv = (end_late - end_early)*1e3
  print vout_final settled_delta_mv

  * last time outside 2% of the end value
  * We take the deviation from the end value, so its last crossing covers both
  * band edges, and a rail that never leaves the band still gives its first entry.
  let deviation = abs(vout - vout_final)
  let band = 0.02*vout_final
  meas tran settle_time when deviation=band cross=last
  let settle_us = settle_time*1e6
  let overshoot_mv = (vecmax(vout) - vout_final)*1e3
  if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(settled_delta_mv) lt 1
    print settle_us overshoot_mv
  else
    echo "settle_us = failed"
    echo "overshoot_mv = failed"
  end
end
.endc
.end
