v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inp dir=in}
T {inp} -66 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=inn dir=in}
T {inn} -66 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ib dir=in}
T {ib} -66 14 0 0 0.15 0.15 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=outp dir=out}
T {outp} 66 -26 0 1 0.15 0.15 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=outn dir=out}
T {outn} 66 -6 0 1 0.15 0.15 {}
L 7 -50 -60 -50 -40 {}
B 5 -52.5 -62.5 -47.5 -57.5 {name=vdd dir=inout}
T {vdd} -54 -36 0 0 0.15 0.15 {}
L 7 -50 40 -50 60 {}
B 5 -52.5 57.5 -47.5 62.5 {name=vss dir=inout}
T {vss} -54 26 0 0 0.15 0.15 {}
T {@symname} -66 -56 0 0 0.2 0.2 {}
T {@name} 66 -56 0 1 0.2 0.2 {}
