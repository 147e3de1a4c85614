v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=inp dir=in}
T {inp} -66 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=inn dir=in}
T {inn} -66 -16 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=ib dir=in}
T {ib} -66 4 0 0 0.15 0.15 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=outp dir=out}
T {outp} 66 -36 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=outn dir=out}
T {outn} 66 -16 0 1 0.15 0.15 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=xp dir=out}
T {xp} 66 4 0 1 0.15 0.15 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=xn dir=out}
T {xn} 66 24 0 1 0.15 0.15 {}
L 7 -50 -70 -50 -50 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=vdd dir=inout}
T {vdd} -54 -46 0 0 0.15 0.15 {}
L 7 -50 50 -50 70 {}
B 5 -52.5 67.5 -47.5 72.5 {name=vss dir=inout}
T {vss} -54 36 0 0 0.15 0.15 {}
T {@symname} -66 -66 0 0 0.2 0.2 {}
T {@name} 66 -66 0 1 0.2 0.2 {}
