* made-up nominal poly sheets: xhigh_po at 1000 ohm/sq
.param sw_sky130_fd_pr__res_high_po_rs = {300.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {1000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
