* leith-rail load regulation curve, 1 to 100 uA at 1.8 V and at 1.4 V
.include ../../spice/leith_rail.spice

* staircase of load at each supply
* Each point is the settled plateau of one transient, because DC sweeps through the kit's
* res_xhigh_po fall back to gmin stepping and can abort. The load climbs through nine
* log-spaced values at 1.8 V (plateaus end at 300 to 1100 us), the supply drops to 1.4 V
* at 100 uA, and the load comes back down (plateaus end at 1200 to 2000 us).
vsup sup 0 pwl(0 0 100u 1.8 1100u 1.8 1120u 1.4)
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k

xdut vdd 0 vref vout leith_rail
cl vout 0 5p

* load mirror, with an ammeter on its output
iload 0 load_gate pwl(0 1u 300u 1u 310u 1.778u 400u 1.778u 410u 3.162u 500u 3.162u
+ 510u 5.623u 600u 5.623u 610u 10u 700u 10u 710u 17.78u 800u 17.78u 810u 31.62u
+ 900u 31.62u 910u 56.23u 1000u 56.23u 1010u 100u 1200u 100u 1210u 56.23u 1300u 56.23u
+ 1310u 31.62u 1400u 31.62u 1410u 17.78u 1500u 17.78u 1510u 10u 1600u 10u 1610u 5.623u
+ 1700u 5.623u 1710u 3.162u 1800u 3.162u 1810u 1.778u 1900u 1.778u 1910u 1u)
rload load_gate 0 100meg
vload_meter vout load_drain 0
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out load_drain load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) i(vload_meter) v(xdut.xcore.nbias) v(xdut.xcore.xbias_src) v(xdut.xcore.xpass_zero)
tran 0.5u 2000u 0 0.5u
set tran_plot = $curplot

* bias alive and resistor sane
meas tran nbias_v min v(xdut.xcore.nbias) from=300u to=2000u
let vres_max_v = vecmax(v(xdut.xcore.xbias_src))
let vrz_max_v = vecmax(abs(v(xdut.xcore.xpass_zero) - v(vout)))
print vres_max_v vrz_max_v

* plateau levels, from the last 20 us of each
let level = vector(18)
let drift = vector(18)
let current = vector(18)
let supply = vector(18)
let index = 0
while index lt 18
  let stop = 300u + 100u*index
  let middle = stop - 20u
  let start = stop - 40u
  meas tran early avg v(vout) from=$&start to=$&middle
  meas tran late avg v(vout) from=$&middle to=$&stop
  meas tran load_now avg i(vload_meter) from=$&middle to=$&stop
  meas tran supply_now avg v(vdd) from=$&middle to=$&stop
  let level[index] = late
  let drift[index] = abs(late - early)
  let current[index] = load_now
  let supply[index] = supply_now
  let index = index + 1
end
let settled_delta_uv = vecmax(drift)*1e6
print settled_delta_uv

* change from 1 to 100 uA at each supply
let load_change_1v8_mv = (level[8] - level[0])*1e3
let load_change_1v4_mv = (level[9] - level[17])*1e3

setplot new
let load_ua = {$tran_plot}.current*1e6
let supply_v = {$tran_plot}.supply
let vout_v = {$tran_plot}.level
let drift_uv = {$tran_plot}.drift*1e6
setscale load_ua
wrdata load_regulation.txt supply_v vout_v drift_uv
setplot $tran_plot

if nbias_v gt 0.2 and vres_max_v lt 1 and vrz_max_v lt 2 and settled_delta_uv lt 200
  print load_change_1v8_mv load_change_1v4_mv
else
  echo "load_change_1v8_mv = failed"
  echo "load_change_1v4_mv = failed"
end
.endc
.end
