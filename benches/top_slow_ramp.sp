* leith-rail standing alone: a harvester's slow supply, 0 to 1.4 V in 100 ms, then held
.include ../spice/leith_rail_top.spice

vsup sup 0 pwl(0 0 100m 1.4)
rsup sup vdd 10

* trim pins at the reset code 10000, each through 1 kOhm: a 1 bit from the rail, a 0 bit from vss
rtrim4 vout trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top
cl vout 0 50p

* 1 uA through an nfet mirror, which draws nothing from a dead rail
iload 0 load_gate dc 1u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
option gminsteps=0
save v(vdd) v(vout) v(xdut.vref) v(xdut.xref_src) v(xdut.xref_st) v(xdut.xcore_nbias)
+ v(xdut.xcore_xbias_src) v(xdut.xcore_xpass_zero)

* The ramp is slow next to every node of the top, so 20 us steps follow it; the hold after it
* takes the steps of the fast start-up benches.
tran 1u 102.5m 0 20u
let vout = v(vout)

* resistors sane and the generator alive at the end
meas tran ref_src_v avg v(xdut.xref_src) from=102m to=102.5m
meas tran nbias_v avg v(xdut.xcore_nbias) from=102m to=102.5m
let vres_max_v = vecmax(abs(v(xdut.xcore_xbias_src)))
let vref_res_max_v = vecmax(abs(v(xdut.xref_src)))
let vrz_max_v = vecmax(abs(v(xdut.xcore_xpass_zero) - vout))
print vres_max_v vref_res_max_v vrz_max_v ref_src_v nbias_v

* the rail when the supply reaches 1.4 V, and from 0.5 ms after it to the end
meas tran vout_at_ramp_v find vout at=100m
meas tran vref_at_ramp_v find v(xdut.vref) at=100m
meas tran vout_at_hold_v find vout at=100.5m
meas tran vref_at_hold_v find v(xdut.vref) at=100.5m
meas tran low_v min vout from=100.5m to=102.5m
meas tran high_v max vout from=100.5m to=102.5m
print vout_at_ramp_v vref_at_ramp_v vout_at_hold_v vref_at_hold_v
if vres_max_v lt 1 and vref_res_max_v lt 1 and vrz_max_v lt 2
  print low_v high_v
else
  echo "low_v = failed"
  echo "high_v = failed"
end
.endc
.end
