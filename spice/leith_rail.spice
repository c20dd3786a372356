* leith-rail regulator: the core with vfb joined to vout

.subckt leith_rail vdd vss vref vout
xcore vdd vss vref vout vout leith_rail_core
.ends
