.subckt leith_rail_pass vdd vss gate vout
X1 zero vout vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35
+ l=58.01
.ends leith_rail_pass
