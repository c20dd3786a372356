* leith-rail start-up from a 100 ms supply ramp, 1 uA into 50 pF, reference present
.include ../../spice/leith_rail.spice

vsup sup 0 pwl(0 0 100m {vdd})
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k
xdut vdd 0 vref vout leith_rail
cl vout 0 50p

* load mirror
iload 0 load_gate dc 1u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vout) v(vdd) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)
option method=gear
tran 2u 110m 0 2u

* bias alive and resistor sane
meas tran nbias_v avg v(xdut.xcore.nbias) from=105m to=110m
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* supply at which the bias wakes, and the rail at the end of the ramp
meas tran wake_at when v(xdut.xcore.nbias)=0.2 rise=1
meas tran vdd_at_wake find v(vdd) at=$&wake_at
meas tran vout_final avg v(vout) from=105m to=110m
let overshoot_mv = (vecmax(v(vout)) - vout_final)*1e3
let deviation = abs(v(vout) - vout_final)
let band = 0.02*vout_final
meas tran settle_time when deviation=band cross=last
let settle_ms = settle_time*1e3
meas tran vdd_at_settle find v(vdd) at=$&settle_time
if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2
  print vdd_at_wake vout_final overshoot_mv settle_ms vdd_at_settle
else
  echo "vout_final = failed"
end
.endc
.end
