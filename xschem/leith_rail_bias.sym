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
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
B 5 117.5 -2.5 122.5 2.5 {name=nbias dir=out}
L 4 120 0 100 0 {}
B 5 117.5 17.5 122.5 22.5 {name=pg dir=out}
L 4 120 20 100 20 {}
T {vdd} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
T {nbias} 95 -6 0 1 0.2 0.2 {}
T {pg} 95 14 0 1 0.2 0.2 {}
T {@symname} -100 65 0 0 0.25 0.25 {}
T {@name} -100 -85 0 0 0.25 0.25 {}
T {25 nA bias} 0 -12 0 0 0.2 0.2 {hcenter=true layer=13}
