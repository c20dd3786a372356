* pass device length: off current at 1.8 V and on current at 1.4 V, Vsg 0.8 V, 10 um each
vs s 0 1.8
vg g 0 1.8
vd d 0 1.0
xa d g s s sky130_fd_pr__pfet_01v8 w=10 l=0.15
xb d g s s sky130_fd_pr__pfet_01v8 w=10 l=0.16
xc d g s s sky130_fd_pr__pfet_01v8 w=10 l=0.17
xd d g s s sky130_fd_pr__pfet_01v8 w=10 l=0.18
xe d g s s sky130_fd_pr__pfet_01v8 w=10 l=0.2
.control
save @m.xa.msky130_fd_pr__pfet_01v8[id] @m.xb.msky130_fd_pr__pfet_01v8[id] @m.xc.msky130_fd_pr__pfet_01v8[id] @m.xd.msky130_fd_pr__pfet_01v8[id] @m.xe.msky130_fd_pr__pfet_01v8[id]
op
echo off
print @m.xa.msky130_fd_pr__pfet_01v8[id] @m.xb.msky130_fd_pr__pfet_01v8[id] @m.xc.msky130_fd_pr__pfet_01v8[id] @m.xd.msky130_fd_pr__pfet_01v8[id] @m.xe.msky130_fd_pr__pfet_01v8[id]
alter vs dc=1.4
alter vg dc=0.6
op
echo on
print @m.xa.msky130_fd_pr__pfet_01v8[id] @m.xb.msky130_fd_pr__pfet_01v8[id] @m.xc.msky130_fd_pr__pfet_01v8[id] @m.xd.msky130_fd_pr__pfet_01v8[id] @m.xe.msky130_fd_pr__pfet_01v8[id]
.endc
.end
