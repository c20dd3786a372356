.subckt leith_rail_pass vdd vss gate vout
X1 zero vout vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 vout gate vdd vdd sky130_fd_pr__pfet_01v8 ad=2.8 pd=19 as=2.8 ps=19 w=18.77 l=0.18
.ends leith_rail_pass
