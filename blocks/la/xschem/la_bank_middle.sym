v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 70 -120 70 120 {}
L 4 70 120 -70 120 {}
L 4 -70 120 -70 -120 {}
L 7 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=ib dir=in}
T {ib} -66 -106 0 0 0.15 0.15 {}
L 7 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=b0p dir=in}
T {b0p} -66 -86 0 0 0.15 0.15 {}
L 7 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=b0n dir=in}
T {b0n} -66 -66 0 0 0.15 0.15 {}
L 7 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=b1p dir=in}
T {b1p} -66 -46 0 0 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=b1n dir=in}
T {b1n} -66 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=b2p dir=in}
T {b2p} -66 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=b2n dir=in}
T {b2n} -66 14 0 0 0.15 0.15 {}
L 7 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=b3p dir=in}
T {b3p} -66 34 0 0 0.15 0.15 {}
L 7 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=b3n dir=in}
T {b3n} -66 54 0 0 0.15 0.15 {}
L 7 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=b4p dir=in}
T {b4p} -66 74 0 0 0.15 0.15 {}
L 7 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=b4n dir=in}
T {b4n} -66 94 0 0 0.15 0.15 {}
L 7 70 -100 90 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=p dir=inout}
T {p} 66 -106 0 1 0.15 0.15 {}
L 7 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=n dir=inout}
T {n} 66 -86 0 1 0.15 0.15 {}
L 7 -50 -140 -50 -120 {}
B 5 -52.5 -142.5 -47.5 -137.5 {name=vdd dir=inout}
T {vdd} -54 -116 0 0 0.15 0.15 {}
L 7 -50 120 -50 140 {}
B 5 -52.5 137.5 -47.5 142.5 {name=vss dir=inout}
T {vss} -54 106 0 0 0.15 0.15 {}
T {@symname} -66 -136 0 0 0.2 0.2 {}
T {@name} 66 -136 0 1 0.2 0.2 {}
