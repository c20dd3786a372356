* leith-rail model: pass cell alone, with Cm, Rz and the bleed, its output held at the reference
.include %header
.include %netlist
.options sparse

vsup vdd 0 dc %vdd
vbias nbias 0 dc %nbias ac 0
vgate gate 0 dc %vdd ac 0
xpass vdd 0 gate nbias vout leith_rail_pass
cl vout 0 %cload

* The inductor holds vout at DC and lets it move in AC, so one operating point serves both.
vhold hold 0 dc %vref
lhold hold vout 1e9
iprobe 0 vout dc 0 ac 0

.control
option gminsteps=0

* delivered current against gate voltage at each supply
compose supplies values %supplies
compose biases values %biases
let point = 0
while point < length(supplies)
  let supply = supplies[point]
  let bias = biases[point]
  let low = supply - 1.0
  let high = supply - 0.05
  alter vsup dc = $&supply
  alter vbias dc = $&bias
  dc vgate $&low $&high 1m
  let delivered = i(vhold)
  wrdata pass_dc_$&point delivered
  let point = point + 1
end

* gate voltage for the corner's load at its supply, and the small signal there
alter vsup dc = %vdd
alter vbias dc = %nbias
let low = %vdd - 1.0
let high = %vdd - 0.05
dc vgate $&low $&high 1m
meas dc operating when i(vhold)=%load
alter vgate dc = $&operating
op
let through = i(vhold)
echo "model: pass_op $&through $&v(gate) $&v(vout)"

alter vgate ac = 1
ac dec 20 1 10meg
let gain = v(vout)
let admittance = -i(vgate)
wrdata pass_gate.txt gain admittance
alter vgate ac = 0

alter vbias ac = 1
ac dec 20 1 10meg
let bleed = v(vout)
wrdata pass_bias.txt bleed
alter vbias ac = 0

alter iprobe ac = 1
ac dec 20 1 10meg
let impedance = v(vout)
wrdata pass_output.txt impedance
alter iprobe ac = 0

alter vgate ac = 1
noise v(vout) vgate dec 20 1 10meg
setplot previous
wrdata pass_noise.txt onoise_spectrum
.endc
.end
