* leith-rail reference started at a steady supply inside the top, held off through the operating point
.include ../spice/leith_rail_top.spice

vsup sup 0 dc {vdd}
rsup sup vdd 10

* trim pins at the reset code 10000, each through 10 kOhm: a 1 bit from the rail, a 0 bit from vss
rtrim4 vout trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top
cl vout 0 5p
iload 0 load_gate dc 10u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* The reference's zero-current state: its mirror gates at the rails and its start-up idle,
* forced while the operating point is solved and released at t = 0.
.ic v(xdut.xref_pg)={vdd} v(xdut.xref_pc)={vdd} v(xdut.xref_pt)={vdd} v(xdut.xref_ng)=0 v(xdut.xref_st)=0 v(xdut.xref_src)=0

.control
option gminsteps=0
save v(xdut.vref) v(vout) v(xdut.xref_src) v(xdut.xref_st) v(xdut.xcore_nbias)
option method=gear
tran 0.2u 3000u 0 0.2u
let vref = v(xdut.vref)

* generator alive, start-up released, resistor sane
meas tran src_v avg v(xdut.xref_src) from=2900u to=3000u
meas tran st_v avg v(xdut.xref_st) from=2900u to=3000u
let vres_max_v = vecmax(abs(v(xdut.xref_src)))
print src_v st_v vres_max_v

* end value, and whether it has stopped moving
meas tran end_early avg vref from=2800u to=2900u
meas tran end_late avg vref from=2900u to=3000u
let settled_delta_mv = (end_late - end_early)*1e3
print end_late settled_delta_mv

* held off at the start, then the last time outside 1% of the end value
let start_src_mv = v(xdut.xref_src)[0]*1e3
print start_src_mv
let deviation = abs(vref - end_late)
let band = 0.01*end_late
meas tran settle_time when deviation=band cross=last
let settle_us = settle_time*1e6
if src_v gt 0.01 and src_v lt 0.2 and st_v lt 0.1 and vres_max_v lt 1 and abs(settled_delta_mv) lt 0.5 and start_src_mv lt 1
  print settle_us
else
  echo "settle_us = failed"
end
.endc
.end
