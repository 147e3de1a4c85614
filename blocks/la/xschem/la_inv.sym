v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 70 -20 70 20 {}
L 4 70 20 -70 20 {}
L 4 -70 20 -70 -20 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=in dir=in}
T {in} -66 -6 0 0 0.15 0.15 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=out dir=out}
T {out} 66 -6 0 1 0.15 0.15 {}
L 7 -50 -40 -50 -20 {}
B 5 -52.5 -42.5 -47.5 -37.5 {name=vdd dir=inout}
T {vdd} -54 -16 0 0 0.15 0.15 {}
L 7 -50 20 -50 40 {}
B 5 -52.5 37.5 -47.5 42.5 {name=vss dir=inout}
T {vss} -54 6 0 0 0.15 0.15 {}
T {@symname} -66 -36 0 0 0.2 0.2 {}
T {@name} 66 -36 0 1 0.2 0.2 {}
