v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ib dir=in}
T {ib} -66 -6 0 0 0.15 0.15 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=e dir=inout}
T {e} 66 -6 0 1 0.15 0.15 {}
L 7 -50 30 -50 50 {}
B 5 -52.5 47.5 -47.5 52.5 {name=vss dir=inout}
T {vss} -54 16 0 0 0.15 0.15 {}
T {@symname} -66 -46 0 0 0.2 0.2 {}
T {@name} 66 -46 0 1 0.2 0.2 {}
