* leith_rail_bias: two strips and a dummy
* X9 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=40
.subckt leith_rail_bias vdd vss nbias
X1 net_1 net_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
X2 net_2 src vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=50
X4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
.ends leith_rail_bias
