v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leith_rail_pass: pfet pass device, Miller compensation and bleed} 0 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} 40 -470 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} 20 -440 0 0 {name=p5 lab=vout}
T {pass array} 160 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=M1[0:7]
W=187.71
L=0.18
nf=10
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
N 320 -290 320 -250 {lab=vout}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l6 lab=vout}
N 280 -320 240 -320 {lab=gate}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l7 lab=gate}
N 320 -350 320 -390 {lab=vdd}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l8 lab=vdd}
N 320 -320 400 -320 {lab=vdd}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l9 lab=vdd}
T {8 units of 187.71 um, nf = 10
L = 0.18, not 0.15: 176 times less leakage
at ff_hot, so 1 uA still regulates there} 480 -380 0 0 0.3 0.3 {}
T {compensation} 1060 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -320 0 0 {name=C1 model=cap_mim_m3_1 W=44.26 L=44.26 MF=1 spiceprefix=X}
N 1120 -350 1120 -370 {lab=gate}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l10 lab=gate}
N 1120 -290 1120 -270 {lab=zero}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l11 lab=zero}
T {Miller MIM, 44.26 x 44.26 um (about 3.9 pF)
splits the gate and output poles} 1280 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 -160 2 0 {name=R1
W=0.35
L=59.14
model=res_xhigh_po
spiceprefix=X
mult=1}
N 1120 -190 1120 -210 {lab=zero}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l12 lab=zero}
N 1120 -130 1120 -110 {lab=vout}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l13 lab=vout}
N 1140 -160 1160 -160 {lab=vss}
C {devices/lab_pin.sym} 1160 -160 0 1 {name=l14 lab=vss}
T {Rz, 59.14 um xhigh_po (about 341 kohm)
Rz puts the LHP zero that tracks fu} 1280 -190 0 0 0.3 0.3 {}
T {bleed} 160 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2[0:7]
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
N 320 -30 320 -70 {lab=vout}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=vout}
N 280 0 240 0 {lab=nbias}
C {devices/lab_pin.sym} 240 0 0 0 {name=l16 lab=nbias}
N 320 30 320 70 {lab=vss}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=vss}
N 320 0 400 0 {lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l18 lab=vss}
T {8 units of the bias nfet
bleed keeps the output pole
up at 1 uA} 480 -60 0 0 0.3 0.3 {}
