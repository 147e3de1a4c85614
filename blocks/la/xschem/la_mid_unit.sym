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
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=bp dir=in}
T {bp} -66 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=bn dir=in}
T {bn} -66 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ib dir=in}
T {ib} -66 14 0 0 0.15 0.15 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=p dir=inout}
T {p} 66 -26 0 1 0.15 0.15 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=n dir=inout}
T {n} 66 -6 0 1 0.15 0.15 {}
L 7 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=e dir=inout}
T {e} 66 14 0 1 0.15 0.15 {}
L 7 -50 50 -50 70 {}
B 5 -52.5 67.5 -47.5 72.5 {name=vss dir=inout}
T {vss} -54 36 0 0 0.15 0.15 {}
T {@symname} -66 -66 0 0 0.2 0.2 {}
T {@name} 66 -66 0 1 0.2 0.2 {}
