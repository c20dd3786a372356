* leith-rail standing alone: brown-out to 0.6 V at the lowest supply, 1.4 V, run until the rail settles
.include ../spice/leith_rail_top.spice

* The bench sets its own supply at every corner: up from 0 to 1.4 V in 100 us, held to 3 ms, down
* to 0.6 V in 10 us, where the reference and the core's bias are dead, held 200 us, back to 1.4 V
* in 10 us (by 3.22 ms), then held 1.78 ms so that the rail settles inside the run.
vsup sup 0 pwl(0 0 100u 1.4 3m 1.4 3.01m 0.6 3.21m 0.6 3.22m 1.4)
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
save v(vdd) v(vout) v(xdut.vref) v(xdut.xref_src) v(xdut.xcore_nbias)
+ v(xdut.xcore_xbias_src) v(xdut.xcore_xpass_zero)

* the start-up bench's steps, 0.25 us at most, through the whole run
tran 0.25u 5m 0 0.25u
let vout = v(vout)

* generator and bias alive before the dip and at the end, resistors sane
meas tran ref_src_before avg v(xdut.xref_src) from=2.9m to=3m
meas tran ref_src_end avg v(xdut.xref_src) from=4.9m to=5m
meas tran nbias_before avg v(xdut.xcore_nbias) from=2.9m to=3m
meas tran nbias_end avg v(xdut.xcore_nbias) from=4.9m to=5m
let vres_max_v = vecmax(abs(v(xdut.xcore_xbias_src)))
let vref_res_max_v = vecmax(abs(v(xdut.xref_src)))
let vrz_max_v = vecmax(abs(v(xdut.xcore_xpass_zero) - vout))
print ref_src_before ref_src_end nbias_before nbias_end vres_max_v vref_res_max_v vrz_max_v

* the level before the dip, and whether it had stopped moving; the level at the end
meas tran before_early avg vout from=2.8m to=2.9m
meas tran before_level avg vout from=2.9m to=3m
meas tran end_level avg vout from=4.9m to=5m
let settled_delta_mv = (before_level - before_early)*1e3
let end_delta_mv = (end_level - before_level)*1e3
print before_level settled_delta_mv end_level end_delta_mv

* the lowest rail after the return edge, and the highest from the falling edge on
meas tran low_after_v min vout from=3.22m to=5m
meas tran peak_after_v max vout from=3.01m to=5m
print low_after_v peak_after_v

* the last sample outside 2% of the level before the dip, from the return edge's end; a rail
* that stays inside the band from the edge's end on has recovered at once (0 us), which a
* last-crossing measure cannot tell from a failed one, so the last sample outside is found
let deviation = abs(vout - before_level)
let band = 0.02*before_level
let outside_after = (time ge 3.22m) * (deviation gt band)
let last_outside = vecmax(outside_after * time)
let recovery_us = (last_outside - 3.22m)*1e6
if last_outside lt 3.22m
  let recovery_us = 0
end

* a rail still outside the band in the last 100 us has not recovered inside the run
if ref_src_before gt 0.01 and ref_src_before lt 0.2 and ref_src_end gt 0.01 and ref_src_end lt 0.2 and nbias_before gt 0.2 and nbias_end gt 0.2 and vres_max_v lt 1 and vref_res_max_v lt 1 and vrz_max_v lt 2 and abs(settled_delta_mv) lt 1 and last_outside lt 4.9m
  print recovery_us
else
  echo "recovery_us = failed"
end
.endc
.end
