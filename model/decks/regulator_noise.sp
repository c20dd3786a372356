* leith-rail model: .noise of the extracted regulator, as a check on the model's estimate
.include %header
.include %netlist
.options sparse

vsup vdd 0 dc %vdd
vref_source ref_ideal 0 dc %vref ac 1
rref ref_ideal vref 100k
xcore vdd 0 vref vout vout leith_rail_core
cl vout 0 %cload
iload vout 0 dc %load

.control
option gminsteps=0
op
let vres = v(xcore.xbias_src)
let vrz = v(xcore.xpass_zero) - v(vout)
echo "model: regulator_op $&v(vout) $&v(xcore.nbias) $&vres $&vrz"
noise v(vout) vref_source dec 20 1 10meg
setplot previous
wrdata regulator_noise.txt onoise_spectrum
.endc
.end
