* leith-rail model: .noise of the reference alone at the reset code
.include %header
.include %netlist
.options sparse

vsup vdd 0 dc %vdd ac 1
xref vdd 0 trim[4] trim[3] trim[2] trim[1] trim[0] vref leith_rail_ref
cref vref 0 %cref
%trims

* the supply ramp's operating point steers this one, which must then agree with it
.nodeset %nodesets

.control
option gminsteps=0
op
echo "model: ref_noise_op $&v(vref) $&v(xref.src) $&i(vsup)"
noise v(vref) vsup dec 20 1 10meg
setplot previous
wrdata ref_noise.txt onoise_spectrum
.endc
.end
