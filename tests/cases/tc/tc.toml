# made-up configuration for spice/tc_netlists.py: three corners, each at its own temperature
# and passives, none but tt at 27 C
kind = "models"
kit = "sky130"

[library]
cells = ["leith_rail_bias", "leith_rail_amp", "leith_rail_pass"]
netlist = "build/tc/{corner}/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 70
res = "low"
cap = "low"
