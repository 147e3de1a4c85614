v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 7 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ib dir=in}
T {ib} -66 -46 0 0 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=b0p dir=in}
T {b0p} -66 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=b0n dir=in}
T {b0n} -66 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=b1p dir=in}
T {b1p} -66 14 0 0 0.15 0.15 {}
L 7 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=b1n dir=in}
T {b1n} -66 34 0 0 0.15 0.15 {}
L 7 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=p dir=inout}
T {p} 66 -46 0 1 0.15 0.15 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=n dir=inout}
T {n} 66 -26 0 1 0.15 0.15 {}
L 7 -50 -80 -50 -60 {}
B 5 -52.5 -82.5 -47.5 -77.5 {name=vdd dir=inout}
T {vdd} -54 -56 0 0 0.15 0.15 {}
L 7 -50 60 -50 80 {}
B 5 -52.5 77.5 -47.5 82.5 {name=vss dir=inout}
T {vss} -54 46 0 0 0.15 0.15 {}
T {@symname} -66 -76 0 0 0.2 0.2 {}
T {@name} 66 -76 0 1 0.2 0.2 {}
