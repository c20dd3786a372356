* leith-rail model: error amplifier alone, its output held at the gate voltage that the pass cell needs
.include %header
.include %netlist
.options sparse

vsup vdd 0 dc %vdd
vbias nbias 0 dc %nbias ac 0
vref_source ref_ideal 0 dc %vref
rref ref_ideal vref 100k
vin vfb 0 dc %vref ac 0
xamp vdd 0 vfb vref nbias gate tail leith_rail_amp

* The inductor holds the output at DC and frees it in AC.
vhold hold 0 dc %gate
lhold hold gate 1e12
iprobe 0 gate dc 0 ac 0

.control
option gminsteps=0

* output current with balanced inputs, and its slope against vfb, at each point
compose supplies values %supplies
compose biases values %biases
compose gates values %gates
let point = 0
while point < length(supplies)
  let supply = supplies[point]
  let bias = biases[point]
  let held = gates[point]
  let raised = %vref + 1m
  alter vsup dc = $&supply
  alter vbias dc = $&bias
  alter vhold dc = $&held
  alter vin dc = %vref
  op
  let balanced = i(vhold)
  set balanced = $&balanced
  alter vin dc = $&raised
  op
  let tilted = i(vhold)
  echo "model: amp $&point $balanced $&tilted"
  let point = point + 1
end

* small signal at the corner's own point
alter vsup dc = %vdd
alter vbias dc = %nbias
alter vhold dc = %gate
alter vin dc = %vref

alter vin ac = 1
ac dec 20 1 10meg
let gain = v(gate)
wrdata amp_input.txt gain
alter vin ac = 0

alter iprobe ac = 1
ac dec 20 1 10meg
let impedance = v(gate)
wrdata amp_output.txt impedance
alter iprobe ac = 0

alter vbias ac = 1
ac dec 20 1 10meg
let tail = v(gate)
wrdata amp_bias.txt tail
alter vbias ac = 0

alter vin ac = 1
noise v(gate) vin dec 20 1 10meg
setplot previous
wrdata amp_noise.txt inoise_spectrum
.endc
.end
