* leith-rail model: the reference alone after a supply ramp, at every trim code and at each end of the supply range
.include %header
.include %netlist
.options sparse

vsup vdd 0 pwl(%supply)
xref vdd 0 trim[4] trim[3] trim[2] trim[1] trim[0] vref leith_rail_ref
cref vref 0 %cref

* trim pins: a 1 at the regulated level, each through its pin's resistance
%trims

.control
option gminsteps=0
%temperature
save v(vref) i(vsup) %nodes

* A plain .op of the reference can land on a false point, and a DC sweep from a live one still
* falls back to source stepping at every point, so each output is read at the end of a hold
* of one transient that starts with the supply ramp.
tran %tstep %stop 0 %tstep
%measures
.endc
.end
