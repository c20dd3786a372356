* leith-rail model: the extracted regulator at the same corner, output at the model's load
.include %header
.include %netlist

vsup sup 0 pwl(0 0 100u %vdd)
rsup sup vdd 10
vref_source ref_ideal 0 %vref
rref ref_ideal vref 100k
xcore vdd 0 vref vout vout leith_rail_core
cl vout 0 %cload

* load mirror
iload 0 load_gate dc %load
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vout) v(xcore.nbias) v(xcore.xbias_src) v(xcore.xpass_zero)

* The output is read at the end of a supply ramp, so that a failed operating point
* can't pass as a settled one.
tran 0.5u 400u 0 0.5u
meas tran nbias_v avg v(xcore.nbias) from=350u to=400u
meas tran early avg v(vout) from=300u to=350u
meas tran late avg v(vout) from=350u to=400u
let vres = vecmax(v(xcore.xbias_src))
let vrz = vecmax(abs(v(xcore.xpass_zero) - v(vout)))
echo "model: regulator $&late $&early $&nbias_v $&vres $&vrz"
.endc
.end
