* leith-rail line regulation curve, 1.4 to 1.8 V at 10 uA
.include ../../spice/leith_rail.spice

* staircase of supply
* Each point is the settled plateau of one transient, because DC sweeps through the kit's
* res_xhigh_po fall back to gmin stepping and can abort. The supply ramps to 1.4 V in
* 100 us and climbs in 50 mV steps, with plateaus ending at 300 to 1100 us.
vsup sup 0 pwl(0 0 100u 1.4 300u 1.4 310u 1.45 400u 1.45 410u 1.5 500u 1.5 510u 1.55
+ 600u 1.55 610u 1.6 700u 1.6 710u 1.65 800u 1.65 810u 1.7 900u 1.7 910u 1.75 1000u 1.75
+ 1010u 1.8)
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k

xdut vdd 0 vref vout leith_rail
cl vout 0 5p

* load mirror
iload 0 load_gate dc 10u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)
tran 0.5u 1100u 0 0.5u
set tran_plot = $curplot

* bias alive and resistor sane
meas tran nbias_v min v(xdut.xcore.nbias) from=300u to=1100u
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* plateau levels, from the last 20 us of each
let level = vector(9)
let drift = vector(9)
let supply = vector(9)
let index = 0
while index lt 9
  let stop = 300u + 100u*index
  let middle = stop - 20u
  let start = stop - 40u
  meas tran early avg v(vout) from=$&start to=$&middle
  meas tran late avg v(vout) from=$&middle to=$&stop
  meas tran supply_now avg v(vdd) from=$&middle to=$&stop
  let level[index] = late
  let drift[index] = abs(late - early)
  let supply[index] = supply_now
  let index = index + 1
end
let settled_delta_uv = vecmax(drift)*1e6
print settled_delta_uv

* change from 1.4 to 1.8 V
let line_change_mv = (level[8] - level[0])*1e3

setplot new
let supply_v = {$tran_plot}.supply
let vout_v = {$tran_plot}.level
let drift_uv = {$tran_plot}.drift*1e6
setscale supply_v
wrdata line_regulation.txt vout_v drift_uv
setplot $tran_plot

if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and settled_delta_uv lt 200
  print line_change_mv
else
  echo "line_change_mv = failed"
end
.endc
.end
