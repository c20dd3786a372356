* leith-rail supply step, 1.4 to 1.8 V and back with 10 us edges, 10 uA, 5 pF and 50 pF
.include ../spice/leith_rail.spice

* The bench sets its own supply at every corner: 1.4 V, up to 1.8 V at 20 us, back at 80 us.
.param low_supply=1.4 high_supply=1.8

* small copy: 5 pF
vsup_small sup_small 0 pwl(0 {low_supply} 20u {low_supply} 30u {high_supply} 80u {high_supply} 90u {low_supply})
rsup_small sup_small vdd_small 10
vref_small ref_small 0 1.0
rref_small ref_small vref_small 100k
xsmall vdd_small 0 vref_small vout_small leith_rail
cl_small vout_small 0 5p
iload_small 0 gate_small dc 10u
rload_small gate_small 0 100meg
xload_small_in gate_small gate_small 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_small_out vout_small gate_small 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* large copy: 50 pF
vsup_large sup_large 0 pwl(0 {low_supply} 20u {low_supply} 30u {high_supply} 80u {high_supply} 90u {low_supply})
rsup_large sup_large vdd_large 10
vref_large ref_large 0 1.0
rref_large ref_large vref_large 100k
xlarge vdd_large 0 vref_large vout_large leith_rail
cl_large vout_large 0 50p
iload_large 0 gate_large dc 10u
rload_large gate_large 0 100meg
xload_large_in gate_large gate_large 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_large_out vout_large gate_large 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout_small) v(vout_large)
+ v(xsmall.xcore.nbias) v(xlarge.xcore.nbias) v(xsmall.xcore.xbias_src) v(xlarge.xcore.xbias_src)
+ v(xsmall.xcore.xpass_zero) v(xlarge.xcore.xpass_zero)

* The run starts from the operating point at 1.4 V, checked below to be alive and still.
* The boosted loop can ring at several MHz. With the earlier, kicked boost a 10 ns step read
* every figure within 0.1% of a 5 ns one.
tran 10n 150u 0 10n

foreach copy small large
  let vout = v(vout_$copy)

  * bias alive and resistor sane
  meas tran nbias_v min v(x{$copy}.xcore.nbias) from=0 to=150u
  let vres_max_v = vecmax(v(x{$copy}.xcore.xbias_src))
  let vrz_max_v = vecmax(abs(v(x{$copy}.xcore.xpass_zero) - vout))
  print vres_max_v vrz_max_v

  * levels at 1.4 V before the step and at 1.8 V before the way back
  meas tran before_early avg vout from=5u to=12u
  meas tran before_late avg vout from=12u to=19u
  meas tran high_level avg vout from=72u to=79u
  let settled_delta_mv = (before_late - before_early)*1e3
  print before_late high_level settled_delta_mv

  * largest excursion after each edge, either way
  let deviation_up = abs(vout - before_late)
  let deviation_down = abs(vout - high_level)
  meas tran up_peak max deviation_up from=20u to=80u
  meas tran down_peak max deviation_down from=80u to=150u
  if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(before_late - 1) lt 0.1 and abs(settled_delta_mv) lt 0.5
    let deviation_mv = up_peak*1e3
    print deviation_mv
    let deviation_mv = down_peak*1e3
    print deviation_mv
  else
    echo "deviation_mv = failed"
  end
end
.endc
.end
