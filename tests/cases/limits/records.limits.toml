# made-up limits for model/records.py: supplies, temperatures and the batch differ from the real file
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.75
temp = 31

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.45
temp = 5
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 65
res = "low"
cap = "low"

[[spec]]
name = "output_high"
figure = "regulation.vout_max"
max = 1.03
unit = "V"
samples = 24
statistic = "3sigma"

[[spec]]
name = "output_low"
figure = "regulation.vout_min"
min = 0.97
unit = "V"
samples = 24
statistic = "3sigma"

[[spec]]
name = "output_spread"
figure = "regulation.vout_nominal"
max = 0.004
unit = "V"
samples = 25
statistic = "sigma"
