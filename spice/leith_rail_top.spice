* leith-rail standing alone: the trimmed reference feeding the core, vfb brought out

.subckt leith_rail_top vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vout vfb
xref vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vref leith_rail_ref
xcore vdd vss vref vout vfb leith_rail_core
.ends
