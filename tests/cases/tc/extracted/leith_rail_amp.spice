.subckt leith_rail_amp vdd vss vref vfb gate nbias
X1 gate vfb tail vss sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.4 as=0.26 ps=2.4 w=0.91 l=5
.ends leith_rail_amp
