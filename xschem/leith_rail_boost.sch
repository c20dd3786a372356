v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leith_rail_boost: tail sinks driven by sensors whose sources sit on vfb
written by xschem/leith_rail_boost.py from sizing/circuit.py} 0 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -630 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -600 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} 40 -570 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 40 -540 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} 40 -510 0 0 {name=p6 lab=pg}
C {devices/iopin.sym} 40 -480 0 0 {name=p7 lab=tail}
T {levels} 200 -500 0 0 0.35 0.35 {}
T {four bias units in series each way pass about 3.4 nA
through vref: vgn stands a diode above vref and vgp
a diode below it. Above about 1.55 V of supply vref
sees only the two chains' mismatch; below it the
upper chain runs short of headroom and vref takes
the difference} 200 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MS1
W=2.31
L=5.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 -170 260 -130 {lab=vgn}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l1 lab=vgn}
N 260 -230 260 -270 {lab=s1}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l2 lab=s1}
N 220 -200 180 -200 {lab=pg}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=pg}
N 260 -200 340 -200 {lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l4 lab=vdd}
T {W = 2.31, L = 5.12} 360 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=MS2
W=2.31
L=5.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 90 260 130 {lab=s1}
C {devices/lab_pin.sym} 260 130 0 1 {name=l5 lab=s1}
N 260 30 260 -10 {lab=s2}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l6 lab=s2}
N 220 60 180 60 {lab=pg}
C {devices/lab_pin.sym} 180 60 0 0 {name=l7 lab=pg}
N 260 60 340 60 {lab=vdd}
C {devices/lab_pin.sym} 340 60 0 1 {name=l8 lab=vdd}
T {W = 2.31, L = 5.12} 360 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 320 0 0 {name=MS3
W=2.31
L=5.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 350 260 390 {lab=s2}
C {devices/lab_pin.sym} 260 390 0 1 {name=l9 lab=s2}
N 260 290 260 250 {lab=s3}
C {devices/lab_pin.sym} 260 250 0 1 {name=l10 lab=s3}
N 220 320 180 320 {lab=pg}
C {devices/lab_pin.sym} 180 320 0 0 {name=l11 lab=pg}
N 260 320 340 320 {lab=vdd}
C {devices/lab_pin.sym} 340 320 0 1 {name=l12 lab=vdd}
T {W = 2.31, L = 5.12} 360 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 580 0 0 {name=MS4
W=2.31
L=5.12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 610 260 650 {lab=s3}
C {devices/lab_pin.sym} 260 650 0 1 {name=l13 lab=s3}
N 260 550 260 510 {lab=vdd}
C {devices/lab_pin.sym} 260 510 0 1 {name=l14 lab=vdd}
N 220 580 180 580 {lab=pg}
C {devices/lab_pin.sym} 180 580 0 0 {name=l15 lab=pg}
N 260 580 340 580 {lab=vdd}
C {devices/lab_pin.sym} 340 580 0 1 {name=l16 lab=vdd}
T {W = 2.31, L = 5.12} 360 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 840 0 0 {name=MR[0:7]
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 260 810 260 770 {lab=vgn}
C {devices/lab_pin.sym} 260 770 0 1 {name=l17 lab=vgn}
N 260 870 260 910 {lab=vref}
C {devices/lab_pin.sym} 260 910 0 1 {name=l18 lab=vref}
N 220 840 180 840 {lab=vgn}
C {devices/lab_pin.sym} 180 840 0 0 {name=l19 lab=vgn}
N 260 840 340 840 {lab=vss}
C {devices/lab_pin.sym} 340 840 0 1 {name=l20 lab=vss}
T {8 units of W = 1, L = 0.5} 360 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1100 0 0 {name=MQ[0:15]
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 260 1130 260 1170 {lab=vgp}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l21 lab=vgp}
N 260 1070 260 1030 {lab=vref}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l22 lab=vref}
N 220 1100 180 1100 {lab=vgp}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l23 lab=vgp}
N 260 1100 340 1100 {lab=vdd}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l24 lab=vdd}
T {16 units of W = 0.5, L = 0.5} 360 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1360 0 0 {name=MT1
W=1.58
L=1.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 1330 260 1290 {lab=vgp}
C {devices/lab_pin.sym} 260 1290 0 1 {name=l25 lab=vgp}
N 260 1390 260 1430 {lab=t1}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l26 lab=t1}
N 220 1360 180 1360 {lab=nbias}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l27 lab=nbias}
N 260 1360 340 1360 {lab=vss}
C {devices/lab_pin.sym} 340 1360 0 1 {name=l28 lab=vss}
T {W = 1.58, L = 1.82} 360 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1620 0 0 {name=MT2
W=1.58
L=1.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 1590 260 1550 {lab=t1}
C {devices/lab_pin.sym} 260 1550 0 1 {name=l29 lab=t1}
N 260 1650 260 1690 {lab=t2}
C {devices/lab_pin.sym} 260 1690 0 1 {name=l30 lab=t2}
N 220 1620 180 1620 {lab=nbias}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l31 lab=nbias}
N 260 1620 340 1620 {lab=vss}
C {devices/lab_pin.sym} 340 1620 0 1 {name=l32 lab=vss}
T {W = 1.58, L = 1.82} 360 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1880 0 0 {name=MT3
W=1.58
L=1.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 1850 260 1810 {lab=t2}
C {devices/lab_pin.sym} 260 1810 0 1 {name=l33 lab=t2}
N 260 1910 260 1950 {lab=t3}
C {devices/lab_pin.sym} 260 1950 0 1 {name=l34 lab=t3}
N 220 1880 180 1880 {lab=nbias}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l35 lab=nbias}
N 260 1880 340 1880 {lab=vss}
C {devices/lab_pin.sym} 340 1880 0 1 {name=l36 lab=vss}
T {W = 1.58, L = 1.82} 360 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2140 0 0 {name=MT4
W=1.58
L=1.82
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 2110 260 2070 {lab=t3}
C {devices/lab_pin.sym} 260 2070 0 1 {name=l37 lab=t3}
N 260 2170 260 2210 {lab=vss}
C {devices/lab_pin.sym} 260 2210 0 1 {name=l38 lab=vss}
N 220 2140 180 2140 {lab=nbias}
C {devices/lab_pin.sym} 180 2140 0 0 {name=l39 lab=nbias}
N 260 2140 340 2140 {lab=vss}
C {devices/lab_pin.sym} 340 2140 0 1 {name=l40 lab=vss}
T {W = 1.58, L = 1.82} 360 2120 0 0 0.25 0.25 {}
T {sensors} 1100 -500 0 0 0.35 0.35 {}
T {copies of the diodes with their sources on vfb itself:
MN carries an eighth of the chain's current times
exp(-error / n Vt), MP a sixteenth times exp(+error / n Vt),
with no node to charge first. MP's current is drawn
from the rail, so it also sinks the rail while it is high} 1100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -200 0 0 {name=MN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1160 -230 1160 -270 {lab=x}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l41 lab=x}
N 1160 -170 1160 -130 {lab=vfb}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l42 lab=vfb}
N 1120 -200 1080 -200 {lab=vgn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l43 lab=vgn}
N 1160 -200 1240 -200 {lab=vss}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l44 lab=vss}
T {W = 1, L = 0.5} 1260 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 60 0 0 {name=MP
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1160 90 1160 130 {lab=z}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l45 lab=z}
N 1160 30 1160 -10 {lab=vfb}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l46 lab=vfb}
N 1120 60 1080 60 {lab=vgp}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l47 lab=vgp}
N 1160 60 1240 60 {lab=vdd}
C {devices/lab_pin.sym} 1240 60 0 1 {name=l48 lab=vdd}
T {W = 0.5, L = 0.5} 1260 40 0 0 0.25 0.25 {}
T {mirrors} 2000 -500 0 0 0.35 0.35 {}
T {lvt pfets keep x high enough for MN at 1.4 V} 2000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -200 0 0 {name=MX1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2060 -170 2060 -130 {lab=x}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l49 lab=x}
N 2060 -230 2060 -270 {lab=vdd}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l50 lab=vdd}
N 2020 -200 1980 -200 {lab=x}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l51 lab=x}
N 2060 -200 2140 -200 {lab=vdd}
C {devices/lab_pin.sym} 2140 -200 0 1 {name=l52 lab=vdd}
T {W = 0.42, L = 0.5} 2160 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 60 0 0 {name=MX2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2060 90 2060 130 {lab=y}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l53 lab=y}
N 2060 30 2060 -10 {lab=vdd}
C {devices/lab_pin.sym} 2060 -10 0 1 {name=l54 lab=vdd}
N 2020 60 1980 60 {lab=x}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l55 lab=x}
N 2060 60 2140 60 {lab=vdd}
C {devices/lab_pin.sym} 2140 60 0 1 {name=l56 lab=vdd}
T {W = 0.42, L = 0.5} 2160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MY
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2060 290 2060 250 {lab=y}
C {devices/lab_pin.sym} 2060 250 0 1 {name=l57 lab=y}
N 2060 350 2060 390 {lab=vss}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l58 lab=vss}
N 2020 320 1980 320 {lab=y}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l59 lab=y}
N 2060 320 2140 320 {lab=vss}
C {devices/lab_pin.sym} 2140 320 0 1 {name=l60 lab=vss}
T {W = 0.42, L = 0.5} 2160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 580 0 0 {name=MZ
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2060 550 2060 510 {lab=z}
C {devices/lab_pin.sym} 2060 510 0 1 {name=l61 lab=z}
N 2060 610 2060 650 {lab=vss}
C {devices/lab_pin.sym} 2060 650 0 1 {name=l62 lab=vss}
N 2020 580 1980 580 {lab=z}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l63 lab=z}
N 2060 580 2140 580 {lab=vss}
C {devices/lab_pin.sym} 2140 580 0 1 {name=l64 lab=vss}
T {W = 0.42, L = 0.5} 2160 560 0 0 0.25 0.25 {}
T {tail sinks and limit} 2900 -500 0 0 0.35 0.35 {}
T {5 and 3 units on the amplifier's tail: its current
grows with the error on either side and the pair
turns it into gate current. The limit on nbias
caps the tail and turns the boost off while the
bias is dead; it is short so that its gate adds
little to nbias} 2900 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -200 0 0 {name=MK[0:4]
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2960 -230 2960 -270 {lab=tail}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=l65 lab=tail}
N 2960 -170 2960 -130 {lab=lim}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l66 lab=lim}
N 2920 -200 2880 -200 {lab=y}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l67 lab=y}
N 2960 -200 3040 -200 {lab=vss}
C {devices/lab_pin.sym} 3040 -200 0 1 {name=l68 lab=vss}
T {5 units of W = 0.42, L = 0.5} 3060 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 60 0 0 {name=MH[0:2]
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2960 30 2960 -10 {lab=tail}
C {devices/lab_pin.sym} 2960 -10 0 1 {name=l69 lab=tail}
N 2960 90 2960 130 {lab=lim}
C {devices/lab_pin.sym} 2960 130 0 1 {name=l70 lab=lim}
N 2920 60 2880 60 {lab=z}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l71 lab=z}
N 2960 60 3040 60 {lab=vss}
C {devices/lab_pin.sym} 3040 60 0 1 {name=l72 lab=vss}
T {3 units of W = 0.42, L = 0.5} 3060 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 320 0 0 {name=ML[0:3]
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2960 290 2960 250 {lab=lim}
C {devices/lab_pin.sym} 2960 250 0 1 {name=l73 lab=lim}
N 2960 350 2960 390 {lab=vss}
C {devices/lab_pin.sym} 2960 390 0 1 {name=l74 lab=vss}
N 2920 320 2880 320 {lab=nbias}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l75 lab=nbias}
N 2960 320 3040 320 {lab=vss}
C {devices/lab_pin.sym} 3040 320 0 1 {name=l76 lab=vss}
T {4 units of W = 12, L = 0.5} 3060 300 0 0 0.25 0.25 {}
