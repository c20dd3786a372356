v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leith_rail_amp: nfet-input error amplifier with lvt mirror load} 0 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -500 0 0 {name=p3 lab=vfb}
C {devices/ipin.sym} 40 -470 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 40 -440 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 20 -410 0 0 {name=p6 lab=gate}
C {devices/iopin.sym} 40 -380 0 0 {name=p7 lab=tail}
T {load mirror} 160 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 1 {name=M3[0:1]
W=1.83
L=2.66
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
N 280 -290 280 -250 {lab=drain}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l7 lab=drain}
N 320 -320 360 -320 {lab=drain}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l8 lab=drain}
N 280 -350 280 -390 {lab=vdd}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l9 lab=vdd}
N 280 -320 200 -320 {lab=vdd}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -320 0 0 {name=M4[0:1]
W=1.83
L=2.66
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
N 740 -290 740 -250 {lab=gate}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l11 lab=gate}
N 700 -320 660 -320 {lab=drain}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l12 lab=drain}
N 740 -350 740 -390 {lab=vdd}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l13 lab=vdd}
N 740 -320 820 -320 {lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l14 lab=vdd}
T {lvt load, 2 units a side of W = 1.83, L = 2.66
interdigitated; keeps the diode side above
the floor at 1.4 V} 900 -380 0 0 0.3 0.3 {}
T {input pair} 160 -160 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1[0:1]
W=0.91
L=4.99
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
N 320 -30 320 -70 {lab=drain}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=drain}
N 280 0 240 0 {lab=vfb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l16 lab=vfb}
N 320 30 320 70 {lab=tail}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=tail}
N 320 0 400 0 {lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 1 {name=M2[0:1]
W=0.91
L=4.99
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
N 700 -30 700 -70 {lab=gate}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l19 lab=gate}
N 740 0 780 0 {lab=vref}
C {devices/lab_pin.sym} 780 0 0 1 {name=l20 lab=vref}
N 700 30 700 70 {lab=tail}
C {devices/lab_pin.sym} 700 70 0 0 {name=l21 lab=tail}
N 700 0 620 0 {lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l22 lab=vss}
T {2 units a side of W = 0.91, L = 4.99
common centroid; long narrow pair lifts Vgs
so the gate floor stays low} 900 -60 0 0 0.3 0.3 {}
T {tail} 160 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 510 300 0 0 {name=M5[0:11]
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
N 530 270 530 230 {lab=tail}
C {devices/lab_pin.sym} 530 230 0 1 {name=l23 lab=tail}
N 490 300 450 300 {lab=nbias}
C {devices/lab_pin.sym} 450 300 0 0 {name=l24 lab=nbias}
N 530 330 530 370 {lab=vss}
C {devices/lab_pin.sym} 530 370 0 1 {name=l25 lab=vss}
N 530 300 610 300 {lab=vss}
C {devices/lab_pin.sym} 610 300 0 1 {name=l26 lab=vss}
T {12 units of the bias nfet
12 x 13.35 nA = 0.16 uA tail sets gm and fu;
tail is brought out for the boost's sinks} 900 260 0 0 0.3 0.3 {}
