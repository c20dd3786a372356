* leith-rail load step curve, 1 to 5 uA and back with 5 us edges into 50 pF
.include ../../spice/leith_rail.spice

vsup sup 0 dc {vdd}
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k

xdut vdd 0 vref vout leith_rail
cl vout 0 50p

* load mirror, stepped at 100 us and back at 300 us, with an ammeter on its output
iload 0 load_gate pwl(0 1u 100u 1u 105u 5u 300u 5u 305u 1u)
rload load_gate 0 100meg
vload_meter vout load_drain 0
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out load_drain load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
* Source stepping for the operating point, not gmin stepping, whose steps through the kit's
* res_xhigh_po expression can overflow it (4.8e265 out of range for ^).
option gminsteps=0
save v(vout) i(vload_meter) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)

* The run starts from the operating point at 1 uA, checked below to be alive and still.
tran 0.1u 500u 0 0.1u
let vout_v = v(vout)
let load_ua = i(vload_meter)*1e6
wrdata load_step.txt vout_v load_ua

* bias alive and resistor sane
meas tran nbias_v min v(xdut.xcore.nbias) from=0 to=500u
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* level before the step, and whether it has stopped moving
meas tran before_early avg v(vout) from=20u to=60u
meas tran before_late avg v(vout) from=60u to=100u
let settled_delta_mv = (before_late - before_early)*1e3
print settled_delta_mv

* excursions on the step up and on the way back
meas tran lowest min v(vout) from=100u to=300u
meas tran highest max v(vout) from=300u to=500u
meas tran after_late avg v(vout) from=460u to=500u
let undershoot_mv = (before_late - lowest)*1e3
let overshoot_mv = (highest - before_late)*1e3
let recovered_delta_mv = (after_late - before_late)*1e3
print recovered_delta_mv
if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and abs(before_late - 1) lt 0.1 and abs(settled_delta_mv) lt 0.5
  print undershoot_mv overshoot_mv
else
  echo "undershoot_mv = failed"
  echo "overshoot_mv = failed"
end
.endc
.end
