v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vfb dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 37.5 -117.5 42.5 {name=nbias dir=in}
L 4 -120 40 -100 40 {}
B 5 117.5 -2.5 122.5 2.5 {name=gate dir=out}
L 4 120 0 100 0 {}
B 5 117.5 37.5 122.5 42.5 {name=tail dir=inout}
L 4 120 40 100 40 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {vfb} -95 -46 0 0 0.2 0.2 {}
T {vref} -95 -6 0 0 0.2 0.2 {}
T {nbias} -95 34 0 0 0.2 0.2 {}
T {gate} 95 -6 0 1 0.2 0.2 {}
T {tail} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 105 0 0 0.25 0.25 {}
T {@name} -100 -125 0 0 0.25 0.25 {}
T {error amp} 0 -52 0 0 0.2 0.2 {hcenter=true layer=13}
