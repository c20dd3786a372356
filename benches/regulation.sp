* leith-rail line and load regulation, 1.4 to 1.8 V and 1 to 100 uA
.include ../spice/leith_rail.spice

* staircase of supply and load
* We hold each point as a settled plateau of one transient, because DC sweeps through
* the kit's res_xhigh_po fall back to gmin stepping and can abort on a numeric error.
* Plateaus end at 300 400 500 600 700 850 950 1050 1150 us:
* 1.8 V 10 uA, 1.8 V 100 uA, 1.6 V 100 uA, 1.4 V 100 uA, 1.4 V 10 uA,
* 1.4 V 1 uA, 1.6 V 1 uA, 1.8 V 1 uA, 1.6 V 10 uA.
vsup sup 0 pwl(0 0 100u 1.8 400u 1.8 420u 1.6 500u 1.6 520u 1.4 850u 1.4 870u 1.6
+ 950u 1.6 970u 1.8 1050u 1.8 1070u 1.6)
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k

xdut vdd 0 vref vout leith_rail
cl vout 0 5p

* load mirror
iload 0 load_gate pwl(0 10u 300u 10u 310u 100u 600u 100u 610u 10u 700u 10u 710u 1u
+ 1050u 1u 1060u 10u)
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vout) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero) v(xdut.xcore.gate) v(xdut.xcore.tail)
* A 0.5 us step let the earlier boost's start-up kick drive Rz's expression resistor into a numeric
* runaway in one mismatch sample; 0.2 us holds it.
tran 0.2u 1150u 0 0.2u

* bias alive and resistor sane
meas tran nbias_v min v(xdut.xcore.nbias) from=300u to=1150u
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* plateau levels, from the last 20 us of each
compose ends values 300u 400u 500u 600u 700u 850u 950u 1050u 1150u
let level = vector(9)
let drift = vector(9)
let index = 0
while index lt 9
  let stop = ends[index]
  let middle = stop - 20u
  let start = stop - 40u
  meas tran early avg v(vout) from=$&start to=$&middle
  meas tran late avg v(vout) from=$&middle to=$&stop
  let level[index] = late
  let drift[index] = abs(late - early)
  let index = index + 1
end
let settled_delta_mv = vecmax(drift)*1e3
print settled_delta_mv

* gate headroom at 1.4 V and 100 uA
meas tran gate_v avg v(xdut.xcore.gate) from=580u to=600u
meas tran tail_v avg v(xdut.xcore.tail) from=580u to=600u

let vout_nominal = level[0]
let vout_max = vecmax(level)
let vout_min = vecmin(level)
let gate_margin_mv = (gate_v - tail_v - 0.1)*1e3
if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and settled_delta_mv lt 1
  print vout_nominal vout_max vout_min gate_margin_mv
else
  echo "vout_nominal = failed"
  echo "vout_max = failed"
  echo "vout_min = failed"
  echo "gate_margin_mv = failed"
end
.endc
.end
