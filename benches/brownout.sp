* leith-rail brown-out: supply from 1.8 V to 0.6 V or 1.0 V in 10 us, held 200 us, back in 10 us, 1 uA into 50 pF
.include ../spice/leith_rail.spice

* The bench sets its own supply at every corner: 1.8 V, down at 20 us, back up from 230 us.
.param full_supply=1.8

* deep copy: down to 0.6 V, where the bias is dead
vsup_deep sup_deep 0 pwl(0 {full_supply} 20u {full_supply} 30u 0.6 230u 0.6 240u {full_supply})
rsup_deep sup_deep vdd_deep 10
vref_deep ref_deep 0 1.0
rref_deep ref_deep vref_deep 100k
xdeep vdd_deep 0 vref_deep vout_deep leith_rail
cl_deep vout_deep 0 50p
iload_deep 0 gate_deep dc 1u
rload_deep gate_deep 0 100meg
xload_deep_in gate_deep gate_deep 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_deep_out vout_deep gate_deep 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* shallow copy: down to 1.0 V, into dropout with the bias alive
vsup_shallow sup_shallow 0 pwl(0 {full_supply} 20u {full_supply} 30u 1.0 230u 1.0 240u {full_supply})
rsup_shallow sup_shallow vdd_shallow 10
vref_shallow ref_shallow 0 1.0
rref_shallow ref_shallow vref_shallow 100k
xshallow vdd_shallow 0 vref_shallow vout_shallow leith_rail
cl_shallow vout_shallow 0 50p
iload_shallow 0 gate_shallow dc 1u
rload_shallow gate_shallow 0 100meg
xload_shallow_in gate_shallow gate_shallow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_shallow_out vout_shallow gate_shallow 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout_deep) v(vout_shallow) i(vsup_deep) i(vsup_shallow)
+ v(xdeep.xcore.nbias) v(xshallow.xcore.nbias) v(xdeep.xcore.xbias_src) v(xshallow.xcore.xbias_src)
+ v(xdeep.xcore.xpass_zero) v(xshallow.xcore.xpass_zero)

* The run starts from the operating point at 1.8 V, checked below to be alive and still.
* The boosted loop can ring at several MHz. With the earlier, kicked boost a 20 ns step read
* every figure within 0.1% of a 5 ns one, where the ring rides on slow supply edges.
tran 20n 400u 0 20n

foreach copy deep shallow
  let vout = v(vout_$copy)
  let supply = -i(vsup_$copy)

  * bias alive before the dip and after the return, resistor sane
  meas tran nbias_before min v(x{$copy}.xcore.nbias) from=0 to=20u
  meas tran nbias_after min v(x{$copy}.xcore.nbias) from=340u to=400u
  let vres_max_v = vecmax(v(x{$copy}.xcore.xbias_src))
  let vrz_max_v = vecmax(abs(v(x{$copy}.xcore.xpass_zero) - vout))
  print nbias_before nbias_after vres_max_v vrz_max_v

  * levels before the dip and at the end
  meas tran before_early avg vout from=5u to=12u
  meas tran before_late avg vout from=12u to=19u
  meas tran end_level avg vout from=380u to=400u
  let settled_delta_mv = (before_late - before_early)*1e3
  print before_late end_level settled_delta_mv

  * peak from the start of the falling edge, since the rail can rise while the supply falls, and
  * the last time outside 2% of the end level, from the return edge's end; a rail that stays
  * inside the band from the edge's end on has recovered at once (0 us), which a last-crossing
  * measure cannot tell from a failed one, so the last sample outside is found instead
  meas tran peak_v max vout from=20u to=400u
  let deviation = abs(vout - end_level)
  let band = 0.02*end_level
  let outside_after = (time ge 240u) * (deviation gt band)
  let last_outside = vecmax(outside_after * time)
  let recovery_us = (last_outside - 240u)*1e6
  if last_outside lt 240u
    let recovery_us = 0
  end

  * supply current before the first edge and 50 us after the last
  meas tran supply_before avg supply from=10u to=19u
  meas tran supply_after avg supply from=288u to=292u
  let release_na = abs(supply_after - supply_before)*1e9
  print supply_before supply_after

  if nbias_before gt 0.2 and nbias_after gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(before_late - 1) lt 0.1 and abs(settled_delta_mv) lt 0.5 and abs(end_level - 1) lt 0.1
    print peak_v recovery_us release_na
  else
    echo "peak_v = failed"
    echo "recovery_us = failed"
    echo "release_na = failed"
  end
end
.endc
.end
