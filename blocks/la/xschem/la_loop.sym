v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 7 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=sp dir=in}
T {sp} -66 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=sn dir=in}
T {sn} -66 -36 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=loop_en dir=in}
T {loop_en} -66 24 0 0 0.15 0.15 {}
L 7 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=ib2 dir=in}
T {ib2} -66 44 0 0 0.15 0.15 {}
L 7 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=cxp dir=inout}
T {cxp} 66 -56 0 1 0.15 0.15 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=cxn dir=inout}
T {cxn} 66 -36 0 1 0.15 0.15 {}
L 7 -50 -90 -50 -70 {}
B 5 -52.5 -92.5 -47.5 -87.5 {name=vdd dir=inout}
T {vdd} -54 -66 0 0 0.15 0.15 {}
L 7 -50 70 -50 90 {}
B 5 -52.5 87.5 -47.5 92.5 {name=vss dir=inout}
T {vss} -54 56 0 0 0.15 0.15 {}
T {@symname} -66 -86 0 0 0.2 0.2 {}
T {@name} 66 -86 0 1 0.2 0.2 {}
