* leith-rail bias cell started at a steady supply, nbias loaded as in the core, held off through the operating point
.include ../spice/leith_rail.spice

vsup sup 0 dc {vdd}
rsup sup vdd 10
xbias vdd 0 nbias pg leith_rail_bias

* nbias loaded as in the core: the amplifier's tail, the pass cell's bleed and the boost's units,
* with the rest of the regulator around them
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k
xamp vdd 0 vout vref nbias gate amp_tail leith_rail_amp
xpass vdd 0 gate nbias vout leith_rail_pass
xboost vdd 0 vout vref nbias pg amp_tail leith_rail_boost
cl vout 0 5p
iload 0 load_gate dc 1u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* one more tail unit, drain held at 0.4 V by its sense source
vtail tail 0 0.4
xtail tail nbias 0 0 sky130_fd_pr__nfet_01v8 L=1.82 W=1.58 nf=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 nrd=0.183544 nrs=0.183544 sa=0 sb=0 sd=0 mult=1 m=1

* The zero-current state, forced while the operating point is solved and released at t = 0.
.ic v(nbias)=0 v(pg)={vdd} v(xbias.st)=0

.control
save i(vtail) v(nbias) v(xbias.st) v(xbias.src)

* Gear, because the released nodes leave trapezoidal ringing of about 50 nA on the
* sense source's current that never dies out.
option method=gear
tran 10n 300u 0 10n
let ibias = -i(vtail)

* bias alive and resistor sane
meas tran nbias_v avg v(nbias) from=250u to=300u
let vres_max_v = vecmax(v(xbias.src))
meas tran st_v avg v(xbias.st) from=250u to=300u
print vres_max_v

* end value, and whether it has stopped moving
meas tran end_early avg ibias from=200u to=250u
meas tran end_late avg ibias from=250u to=300u
let ibias_na = end_late*1e9
let settled_delta_na = (end_late - end_early)*1e9
print ibias_na settled_delta_na

* held off at the start, then the last time outside 5% of the end value
let start_na = ibias[0]*1e9
print start_na
let deviation = abs(ibias - end_late)
let band = 0.05*end_late
meas tran settle_time when deviation=band cross=last
let settle_us = settle_time*1e6
if nbias_v gt 0.2 and vres_max_v lt 1 and abs(settled_delta_na) lt 0.01*ibias_na and start_na lt 0.05*ibias_na
  print settle_us
else
  echo "settle_us = failed"
end
.endc
.end
