* leith-rail standing alone: output at 10 uA and the reset code, vfb joined to vout at the pins
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 10

* trim pins at the reset code 10000, each through 10 kOhm: a 1 bit from the rail, a 0 bit from vss
rtrim4 vout trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xtop vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top
cl vout 0 5p

* load mirror
iload 0 load_gate dc 10u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
option gminsteps=0
save v(vout) v(xtop.xcore_nbias) v(xtop.xref_src)

* The reference settles in milliseconds at ss_cold, so the output is read at 3 ms.
tran 0.5u 3000u 0 0.5u
meas tran nbias_v avg v(xtop.xcore_nbias) from=2900u to=3000u
meas tran ref_src_v avg v(xtop.xref_src) from=2900u to=3000u
meas tran vout_early avg v(vout) from=2800u to=2900u
meas tran vout_v avg v(vout) from=2900u to=3000u
let settled_delta_mv = (vout_v - vout_early)*1e3
print ref_src_v settled_delta_mv
if nbias_v gt 0.2 and ref_src_v gt 0.01 and ref_src_v lt 0.2 and abs(settled_delta_mv) lt 0.5
  print vout_v
else
  echo "vout_v = failed"
end
.endc
.end
