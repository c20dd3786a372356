* leith-rail core: bias, error amplifier, pass device and boost, vfb brought out for loop injection

.subckt leith_rail_core vdd vss vref vout vfb
xbias vdd vss nbias pg leith_rail_bias
xamp vdd vss vfb vref nbias gate tail leith_rail_amp
xpass vdd vss gate nbias vout leith_rail_pass
xboost vdd vss vfb vref nbias pg tail leith_rail_boost
.ends
