* leith-rail model: the extracted top, its reference in place, output at the reset code
.include %header
.include %netlist

vsup sup 0 pwl(0 0 %ramp %vdd)
rsup sup vdd 10
xtop vdd 0 trim[4] trim[3] trim[2] trim[1] trim[0] vout vout leith_rail_top
cl vout 0 %cload

* trim pins: a 1 from vout, a 0 from vss
%trims

* load mirror
iload 0 load_gate dc %load
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vout) i(vsup) v(xtop.xref_src)

* The reference has no trustworthy .op, so the output is read at the end of a supply ramp.
tran %tstep %stop 0 %tstep
meas tran early avg v(vout) from=%early to=%late
meas tran late avg v(vout) from=%late to=%stop
meas tran lowest min v(vout) from=%early to=%stop
meas tran highest max v(vout) from=%early to=%stop
meas tran drawn avg i(vsup) from=%late to=%stop
* the reference inside the top: its generator resistor carries tens of millivolts when it runs
meas tran src avg v(xtop.xref_src) from=%late to=%stop
echo "model: top $&late $&early $&lowest $&highest $&drawn $&src"
.endc
.end
