v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leith_rail_boost: slope detectors on vfb and a kicked auxiliary amplifier at the pass gate
written by xschem/leith_rail_boost.py from sizing/circuit.py} 0 -780 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -630 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -600 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} 40 -570 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 40 -540 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 40 -510 0 0 {name=p6 lab=gate}
T {bias} 200 -500 0 0 0.35 0.35 {}
T {pb: about 1.5 nA from nbias (L = 8 um),
mirrored by the pfet units of both detectors} 200 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MB1
W=0.42
L=4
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
N 260 -170 260 -130 {lab=pb}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l1 lab=pb}
N 260 -230 260 -270 {lab=vdd}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l2 lab=vdd}
N 220 -200 180 -200 {lab=pb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=pb}
N 260 -200 340 -200 {lab=vdd}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l4 lab=vdd}
T {W = 0.42, L = 4} 360 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MB2
W=0.42
L=8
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
N 260 30 260 -10 {lab=pb}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l5 lab=pb}
N 260 90 260 130 {lab=vss}
C {devices/lab_pin.sym} 260 130 0 1 {name=l6 lab=vss}
N 220 60 180 60 {lab=nbias}
C {devices/lab_pin.sym} 180 60 0 0 {name=l7 lab=nbias}
N 260 60 340 60 {lab=vss}
C {devices/lab_pin.sym} 340 60 0 1 {name=l8 lab=vss}
T {W = 0.42, L = 8} 360 40 0 0 0.25 0.25 {}
T {rise detector} 1100 -500 0 0 0.35 0.35 {}
T {C1 couples vfb into the diode uu (1.5 nA).
MR3 rests at 4 x 1.5 nA against 8 units of load,
so au stays high until vfb rises ~25 mV faster than
uu can follow; the small C1 keeps that memory near 1 us} 1100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -200 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1140 -230 1140 -260 {lab=vfb}
C {devices/lab_pin.sym} 1140 -260 0 0 {name=l9 lab=vfb}
N 1140 -170 1140 -140 {lab=uu}
C {devices/lab_pin.sym} 1140 -140 0 1 {name=l10 lab=uu}
T {12 x 12 um} 1180 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 60 0 0 {name=MR1
W=0.42
L=4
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
N 1160 90 1160 130 {lab=uu}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l11 lab=uu}
N 1160 30 1160 -10 {lab=vdd}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l12 lab=vdd}
N 1120 60 1080 60 {lab=pb}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l13 lab=pb}
N 1160 60 1240 60 {lab=vdd}
C {devices/lab_pin.sym} 1240 60 0 1 {name=l14 lab=vdd}
T {W = 0.42, L = 4} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MR2
W=1
L=2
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
N 1160 290 1160 250 {lab=uu}
C {devices/lab_pin.sym} 1160 250 0 1 {name=l15 lab=uu}
N 1160 350 1160 390 {lab=vss}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l16 lab=vss}
N 1120 320 1080 320 {lab=uu}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l17 lab=uu}
N 1160 320 1240 320 {lab=vss}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l18 lab=vss}
T {W = 1, L = 2} 1260 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 580 0 0 {name=MR3[0:3]
W=1
L=2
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
N 1160 550 1160 510 {lab=au}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l19 lab=au}
N 1160 610 1160 650 {lab=vss}
C {devices/lab_pin.sym} 1160 650 0 1 {name=l20 lab=vss}
N 1120 580 1080 580 {lab=uu}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l21 lab=uu}
N 1160 580 1240 580 {lab=vss}
C {devices/lab_pin.sym} 1240 580 0 1 {name=l22 lab=vss}
T {4 units of W = 1, L = 2} 1260 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 840 0 0 {name=MR4[0:7]
W=0.42
L=4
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
N 1160 870 1160 910 {lab=au}
C {devices/lab_pin.sym} 1160 910 0 1 {name=l23 lab=au}
N 1160 810 1160 770 {lab=vdd}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l24 lab=vdd}
N 1120 840 1080 840 {lab=pb}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l25 lab=pb}
N 1160 840 1240 840 {lab=vdd}
C {devices/lab_pin.sym} 1240 840 0 1 {name=l26 lab=vdd}
T {8 units of W = 0.42, L = 4} 1260 820 0 0 0.25 0.25 {}
T {dip detector} 2000 -500 0 0 0.35 0.35 {}
T {common gate, so a falling vfb pulls ds down and MD4 on;
vss-referred, so supply edges do not trip it.
C3 holds vb still against MD4's gate capacitance.
MD4 rests at one 6 nA unit against 8 units of load} 2000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -200 0 0 {name=C2 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
N 2040 -230 2040 -260 {lab=vfb}
C {devices/lab_pin.sym} 2040 -260 0 0 {name=l27 lab=vfb}
N 2040 -170 2040 -140 {lab=ds}
C {devices/lab_pin.sym} 2040 -140 0 1 {name=l28 lab=ds}
T {34 x 34 um} 2080 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 60 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 2040 30 2040 0 {lab=vb}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l29 lab=vb}
N 2040 90 2040 120 {lab=vss}
C {devices/lab_pin.sym} 2040 120 0 1 {name=l30 lab=vss}
T {12 x 12 um} 2080 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 320 0 0 {name=MD1
W=0.42
L=4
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
N 2060 350 2060 390 {lab=vb}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l31 lab=vb}
N 2060 290 2060 250 {lab=vdd}
C {devices/lab_pin.sym} 2060 250 0 1 {name=l32 lab=vdd}
N 2020 320 1980 320 {lab=pb}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l33 lab=pb}
N 2060 320 2140 320 {lab=vdd}
C {devices/lab_pin.sym} 2140 320 0 1 {name=l34 lab=vdd}
T {W = 0.42, L = 4} 2160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 580 0 0 {name=MD2
W=1
L=2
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
N 2060 550 2060 510 {lab=vb}
C {devices/lab_pin.sym} 2060 510 0 1 {name=l35 lab=vb}
N 2060 610 2060 650 {lab=vm}
C {devices/lab_pin.sym} 2060 650 0 1 {name=l36 lab=vm}
N 2020 580 1980 580 {lab=vb}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l37 lab=vb}
N 2060 580 2140 580 {lab=vss}
C {devices/lab_pin.sym} 2140 580 0 1 {name=l38 lab=vss}
T {W = 1, L = 2} 2160 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 840 0 0 {name=MD3
W=1
L=2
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
N 2060 810 2060 770 {lab=vm}
C {devices/lab_pin.sym} 2060 770 0 1 {name=l39 lab=vm}
N 2060 870 2060 910 {lab=vss}
C {devices/lab_pin.sym} 2060 910 0 1 {name=l40 lab=vss}
N 2020 840 1980 840 {lab=vm}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l41 lab=vm}
N 2060 840 2140 840 {lab=vss}
C {devices/lab_pin.sym} 2140 840 0 1 {name=l42 lab=vss}
T {W = 1, L = 2} 2160 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1100 0 0 {name=MD4[0:3]
W=1
L=2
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
N 2060 1070 2060 1030 {lab=ad}
C {devices/lab_pin.sym} 2060 1030 0 1 {name=l43 lab=ad}
N 2060 1130 2060 1170 {lab=ds}
C {devices/lab_pin.sym} 2060 1170 0 1 {name=l44 lab=ds}
N 2020 1100 1980 1100 {lab=vb}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l45 lab=vb}
N 2060 1100 2140 1100 {lab=vss}
C {devices/lab_pin.sym} 2140 1100 0 1 {name=l46 lab=vss}
T {4 units of W = 1, L = 2} 2160 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1360 0 0 {name=MD5
W=0.42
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
N 2060 1330 2060 1290 {lab=ds}
C {devices/lab_pin.sym} 2060 1290 0 1 {name=l47 lab=ds}
N 2060 1390 2060 1430 {lab=vss}
C {devices/lab_pin.sym} 2060 1430 0 1 {name=l48 lab=vss}
N 2020 1360 1980 1360 {lab=nbias}
C {devices/lab_pin.sym} 1980 1360 0 0 {name=l49 lab=nbias}
N 2060 1360 2140 1360 {lab=vss}
C {devices/lab_pin.sym} 2140 1360 0 1 {name=l50 lab=vss}
T {W = 0.42, L = 1.82} 2160 1340 0 0 0.25 0.25 {}
T {dip load} 2900 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -200 0 0 {name=MD6[0:7]
W=0.42
L=4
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
N 2960 -170 2960 -130 {lab=ad}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l51 lab=ad}
N 2960 -230 2960 -270 {lab=vdd}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=l52 lab=vdd}
N 2920 -200 2880 -200 {lab=pb}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l53 lab=pb}
N 2960 -200 3040 -200 {lab=vdd}
C {devices/lab_pin.sym} 3040 -200 0 1 {name=l54 lab=vdd}
T {8 units of W = 0.42, L = 4} 3060 -220 0 0 0.25 0.25 {}
T {kick} 3800 -500 0 0 0.35 0.35 {}
T {either detector pulls kick to vdd; two nbias units
discharge it, about 1 us after the last trip on the
schematic and much later on the drawn cell, whose
wiring slows au and ad} 3800 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -200 0 0 {name=MK1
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
model=pfet_01v8
spiceprefix=X
}
N 3860 -170 3860 -130 {lab=kick}
C {devices/lab_pin.sym} 3860 -130 0 1 {name=l55 lab=kick}
N 3860 -230 3860 -270 {lab=vdd}
C {devices/lab_pin.sym} 3860 -270 0 1 {name=l56 lab=vdd}
N 3820 -200 3780 -200 {lab=au}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l57 lab=au}
N 3860 -200 3940 -200 {lab=vdd}
C {devices/lab_pin.sym} 3940 -200 0 1 {name=l58 lab=vdd}
T {W = 0.42, L = 0.5} 3960 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 60 0 0 {name=MK2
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
model=pfet_01v8
spiceprefix=X
}
N 3860 90 3860 130 {lab=kick}
C {devices/lab_pin.sym} 3860 130 0 1 {name=l59 lab=kick}
N 3860 30 3860 -10 {lab=vdd}
C {devices/lab_pin.sym} 3860 -10 0 1 {name=l60 lab=vdd}
N 3820 60 3780 60 {lab=ad}
C {devices/lab_pin.sym} 3780 60 0 0 {name=l61 lab=ad}
N 3860 60 3940 60 {lab=vdd}
C {devices/lab_pin.sym} 3940 60 0 1 {name=l62 lab=vdd}
T {W = 0.42, L = 0.5} 3960 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 320 0 0 {name=MK3[0:1]
W=0.42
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
N 3860 290 3860 250 {lab=kick}
C {devices/lab_pin.sym} 3860 250 0 1 {name=l63 lab=kick}
N 3860 350 3860 390 {lab=vss}
C {devices/lab_pin.sym} 3860 390 0 1 {name=l64 lab=vss}
N 3820 320 3780 320 {lab=nbias}
C {devices/lab_pin.sym} 3780 320 0 0 {name=l65 lab=nbias}
N 3860 320 3940 320 {lab=vss}
C {devices/lab_pin.sym} 3940 320 0 1 {name=l66 lab=vss}
T {2 units of W = 0.42, L = 1.82} 3960 300 0 0 0.25 0.25 {}
T {auxiliary amplifier} 4700 -500 0 0 0.35 0.35 {}
T {short pair and mirror, no current at rest;
kick turns on MA5 (several uA), and the pair
decides the direction at the pass gate} 4700 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4740 -200 0 0 {name=MA1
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
model=nfet_01v8
spiceprefix=X
}
N 4760 -230 4760 -270 {lab=adrain}
C {devices/lab_pin.sym} 4760 -270 0 1 {name=l67 lab=adrain}
N 4760 -170 4760 -130 {lab=atail}
C {devices/lab_pin.sym} 4760 -130 0 1 {name=l68 lab=atail}
N 4720 -200 4680 -200 {lab=vfb}
C {devices/lab_pin.sym} 4680 -200 0 0 {name=l69 lab=vfb}
N 4760 -200 4840 -200 {lab=vss}
C {devices/lab_pin.sym} 4840 -200 0 1 {name=l70 lab=vss}
T {W = 1, L = 0.5} 4860 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4740 60 0 0 {name=MA2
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
model=nfet_01v8
spiceprefix=X
}
N 4760 30 4760 -10 {lab=gate}
C {devices/lab_pin.sym} 4760 -10 0 1 {name=l71 lab=gate}
N 4760 90 4760 130 {lab=atail}
C {devices/lab_pin.sym} 4760 130 0 1 {name=l72 lab=atail}
N 4720 60 4680 60 {lab=vref}
C {devices/lab_pin.sym} 4680 60 0 0 {name=l73 lab=vref}
N 4760 60 4840 60 {lab=vss}
C {devices/lab_pin.sym} 4840 60 0 1 {name=l74 lab=vss}
T {W = 1, L = 0.5} 4860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4740 320 0 0 {name=MA3
W=2
L=0.5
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
N 4760 350 4760 390 {lab=adrain}
C {devices/lab_pin.sym} 4760 390 0 1 {name=l75 lab=adrain}
N 4760 290 4760 250 {lab=vdd}
C {devices/lab_pin.sym} 4760 250 0 1 {name=l76 lab=vdd}
N 4720 320 4680 320 {lab=adrain}
C {devices/lab_pin.sym} 4680 320 0 0 {name=l77 lab=adrain}
N 4760 320 4840 320 {lab=vdd}
C {devices/lab_pin.sym} 4840 320 0 1 {name=l78 lab=vdd}
T {W = 2, L = 0.5} 4860 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4740 580 0 0 {name=MA4
W=2
L=0.5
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
N 4760 610 4760 650 {lab=gate}
C {devices/lab_pin.sym} 4760 650 0 1 {name=l79 lab=gate}
N 4760 550 4760 510 {lab=vdd}
C {devices/lab_pin.sym} 4760 510 0 1 {name=l80 lab=vdd}
N 4720 580 4680 580 {lab=adrain}
C {devices/lab_pin.sym} 4680 580 0 0 {name=l81 lab=adrain}
N 4760 580 4840 580 {lab=vdd}
C {devices/lab_pin.sym} 4840 580 0 1 {name=l82 lab=vdd}
T {W = 2, L = 0.5} 4860 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4740 840 0 0 {name=MA5
W=0.42
L=2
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
N 4760 810 4760 770 {lab=atail}
C {devices/lab_pin.sym} 4760 770 0 1 {name=l83 lab=atail}
N 4760 870 4760 910 {lab=vss}
C {devices/lab_pin.sym} 4760 910 0 1 {name=l84 lab=vss}
N 4720 840 4680 840 {lab=kick}
C {devices/lab_pin.sym} 4680 840 0 0 {name=l85 lab=kick}
N 4760 840 4840 840 {lab=vss}
C {devices/lab_pin.sym} 4840 840 0 1 {name=l86 lab=vss}
T {W = 0.42, L = 2} 4860 820 0 0 0.25 0.25 {}
