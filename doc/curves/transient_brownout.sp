* leith-rail brown-out curve, 1.8 V to 1.0 V for 200 us with 10 us edges, 1 uA into 50 pF
.include ../../spice/leith_rail.spice

vsup sup 0 pwl(0 1.8 20u 1.8 30u 1.0 230u 1.0 240u 1.8)
rsup sup vdd 10
vref_source ref_ideal 0 1.0
rref ref_ideal vref 100k
xdut vdd 0 vref vout leith_rail
cl vout 0 50p
iload 0 load_gate dc 1u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set wr_singlescale
set wr_vecnames
option gminsteps=0
save v(vout) v(vdd)
tran 5n 400u 0 5n
let vout_v = v(vout)
let vdd_v = v(vdd)
wrdata transient.txt vout_v vdd_v
meas tran lowest min v(vout) from=230u to=400u
meas tran highest max v(vout) from=230u to=400u
print lowest highest
.endc
.end
