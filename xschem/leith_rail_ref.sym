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
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim[4:0] dir=in}
L 4 -120 0 -100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vref dir=out}
L 4 120 0 100 0 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {trim[4:0]} -95 -6 0 0 0.2 0.2 {}
T {vref} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
T {@name} -100 -105 0 0 0.25 0.25 {}
T {reference} 0 -32 0 0 0.2 0.2 {hcenter=true layer=13}
