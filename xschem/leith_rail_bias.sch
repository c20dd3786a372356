v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leith_rail_bias: beta-multiplier bias, 13.35 nA unit current on nbias at tt (extracted)} 0 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -530 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 20 -500 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} 20 -470 0 0 {name=p4 lab=pg}
T {bias core} 160 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 1 {name=M3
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
N 280 -290 280 -250 {lab=nbias}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l4 lab=nbias}
N 320 -320 360 -320 {lab=pg}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l5 lab=pg}
N 280 -350 280 -390 {lab=vdd}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l6 lab=vdd}
N 280 -320 200 -320 {lab=vdd}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=M4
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
N 740 -290 740 -250 {lab=pg}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l8 lab=pg}
N 700 -320 660 -320 {lab=pg}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l9 lab=pg}
N 740 -350 740 -390 {lab=vdd}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l10 lab=vdd}
N 740 -320 820 -320 {lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l11 lab=vdd}
T {1:1 pfet mirror, W = 2.31, L = 5.12
long L so the core current
moves little with vdd} 900 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M1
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
N 280 -30 280 -70 {lab=nbias}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l12 lab=nbias}
N 320 0 360 0 {lab=nbias}
C {devices/lab_pin.sym} 360 0 0 1 {name=l13 lab=nbias}
N 280 30 280 70 {lab=vss}
C {devices/lab_pin.sym} 280 70 0 0 {name=l14 lab=vss}
N 280 0 200 0 {lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l15 lab=vss}
T {XM1: the unit nfet, W = 1.58, L = 1.82
every nbias mirror in amp and pass
is a copy of it, so they match} 120 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2[0:3]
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
N 740 -30 740 -70 {lab=pg}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l16 lab=pg}
N 700 0 660 0 {lab=nbias}
C {devices/lab_pin.sym} 660 0 0 0 {name=l17 lab=nbias}
N 740 30 740 70 {lab=src}
C {devices/lab_pin.sym} 740 70 0 1 {name=l18 lab=src}
N 740 0 820 0 {lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l19 lab=vss}
T {4 units of XM1
K = 4 sets the PTAT slope} 900 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 200 2 0 {name=R1[0:3]
W=0.35
L=116.02
model=res_xhigh_po
spiceprefix=X
mult=1}
N 720 170 720 150 {lab=src,r1,r2,r3}
C {devices/lab_pin.sym} 720 150 0 1 {name=l20 lab=src,r1,r2,r3}
N 720 230 720 250 {lab=r1,r2,r3,vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=l21 lab=r1,r2,r3,vss}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 1 {name=l22 lab=vss}
T {4 x 116.02 um xhigh_po in series, about 2.3 Mohm
sets the unit current near 13 nA at tt
(n VT ln K / R in weak inversion)} 900 160 0 0 0.3 0.3 {}
T {start-up} 1360 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -320 0 0 {name=M5[0:15]
W=0.42
L=19.5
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
N 1740 -290 1740 -250 {lab=s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,st}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l25 lab=s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15,st}
N 1700 -320 1660 -320 {lab=vss}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l26 lab=vss}
N 1740 -350 1740 -390 {lab=vdd,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15}
C {devices/lab_pin.sym} 1740 -390 0 1 {name=l27 lab=vdd,s1,s2,s3,s4,s5,s6,s7,s8,s9,s10,s11,s12,s13,s14,s15}
N 1740 -320 1820 -320 {lab=vdd}
C {devices/lab_pin.sym} 1820 -320 0 1 {name=l28 lab=vdd}
T {16 x 0.42 / 19.5 um in series, gates at vss
every pfet on, about 34 nA at tt into st
a channel current: a stuck core starts at any slope} 1900 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=M6[0:5]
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
N 1740 -30 1740 -70 {lab=st}
C {devices/lab_pin.sym} 1740 -70 0 1 {name=l29 lab=st}
N 1700 0 1660 0 {lab=nbias}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=nbias}
N 1740 30 1740 70 {lab=vss}
C {devices/lab_pin.sym} 1740 70 0 1 {name=l31 lab=vss}
N 1740 0 1820 0 {lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l32 lab=vss}
T {6 units of the bias nfet
sink twice the stack at ff_hot
and hold st low once the core runs} 1600 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 0 0 0 {name=M7
W=0.42
L=1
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
N 2160 -30 2160 -70 {lab=pg}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l33 lab=pg}
N 2120 0 2080 0 {lab=st}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l34 lab=st}
N 2160 30 2160 70 {lab=vss}
C {devices/lab_pin.sym} 2160 70 0 1 {name=l35 lab=vss}
N 2160 0 2240 0 {lab=vss}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l36 lab=vss}
T {pulls pg down while st is high
small on purpose, it only has to
tip the core out of the zero state} 2040 110 0 0 0.3 0.3 {}
