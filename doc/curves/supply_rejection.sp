* leith-rail supply rejection curve, 10 Hz to 10 MHz at 10 uA, 5 pF and 50 pF
.include ../../spice/leith_rail.spice

* small copy: 5 pF
vsup_small sup_small 0 dc {vdd} ac 1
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
vsup_large sup_large 0 dc {vdd} ac 1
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
set wr_singlescale
set wr_vecnames
* The loop gain is near 60 dB, so the default reltol leaves the gate's operating point loose,
* and the small-signal gains taken at it loose with it.
option reltol=1e-5
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout_small) v(vout_large) v(xsmall.xcore.nbias) v(xlarge.xcore.nbias)
+ v(xsmall.xcore.xbias_src) v(xlarge.xcore.xbias_src) v(xsmall.xcore.xpass_zero) v(xlarge.xcore.xpass_zero)

* closed-loop operating point, checked before the sweep uses it
op
set healthy = 1
foreach copy small large
  let nbias_v = v(x{$copy}.xcore.nbias)
  let vres_max_v = v(x{$copy}.xcore.xbias_src)
  let vout_v = v(vout_$copy)
  let vrz_v = v(x{$copy}.xcore.xpass_zero) - vout_v
  print nbias_v vres_max_v vout_v vrz_v
  if nbias_v lt 0.2 or vres_max_v gt 1 or abs(vrz_v) gt 0.1 or abs(vout_v - 1) gt 0.1
    set healthy = 0
  end
end

* The sweep solves the same operating point again from the same start.
ac dec 100 10 10meg
let rejection_small_db = -vdb(vout_small)
let rejection_large_db = -vdb(vout_large)
wrdata supply_rejection.txt rejection_small_db rejection_large_db

foreach copy small large
  meas ac gain_1khz_db find vdb(vout_$copy) at=1k
  let psrr_1khz_db = -gain_1khz_db
  if $healthy
    print psrr_1khz_db
  else
    echo "psrr_1khz_db = failed"
  end
end
.endc
.end
