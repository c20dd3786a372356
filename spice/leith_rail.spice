* leith-rail top level: bias, error amplifier and pass device joined, with the wires between them

* core with the feedback pin brought out, for loop injection
.subckt leith_rail_core vdd vss vref vout vfb
xbias vdd vss nbias leith_rail_bias
xamp vdd vss vfb vref nbias gate leith_rail_amp
xpass vdd vss gate nbias vout leith_rail_pass

* inter-block wires, estimated until the whole regulator is drawn
cwire_nbias nbias vss 15f
cwire_gate gate vss 10f
cwire_vfb vfb vss 8f
cwire_vref vref vss 5f
cwire_vout vout vss 10f
.ends

* the regulator, vfb joined to vout
.subckt leith_rail vdd vss vref vout
xcore vdd vss vref vout vout leith_rail_core
.ends
