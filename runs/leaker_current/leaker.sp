* start-up leaker candidates: drain current at 1.8 V, one operating point per corner
.param corner_temp=27
vdd vdd 0 1.8

* off pfet_01v8, gate at source
xoff d1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
voff d1 0 0

* off pfet_01v8_lvt
xlvt d2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
vlvt d2 0 0

* longest pfet_01v8 bin, gate at vss
xlong d3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
vlong d3 0 0

.control
op
print i(voff) i(vlvt) i(vlong)
.endc
.end
