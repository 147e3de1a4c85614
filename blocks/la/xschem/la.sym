v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -140 {}
L 7 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=inp dir=in}
T {inp} -66 -126 0 0 0.15 0.15 {}
L 7 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=inn dir=in}
T {inn} -66 -106 0 0 0.15 0.15 {}
L 7 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=c0 dir=in}
T {c0} -66 -86 0 0 0.15 0.15 {}
L 7 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=c1 dir=in}
T {c1} -66 -66 0 0 0.15 0.15 {}
L 7 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=m0 dir=in}
T {m0} -66 -46 0 0 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=m1 dir=in}
T {m1} -66 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=m2 dir=in}
T {m2} -66 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=m3 dir=in}
T {m3} -66 14 0 0 0.15 0.15 {}
L 7 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=m4 dir=in}
T {m4} -66 34 0 0 0.15 0.15 {}
L 7 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=f0 dir=in}
T {f0} -66 54 0 0 0.15 0.15 {}
L 7 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=f1 dir=in}
T {f1} -66 74 0 0 0.15 0.15 {}
L 7 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=f2 dir=in}
T {f2} -66 94 0 0 0.15 0.15 {}
L 7 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=loop_en dir=in}
T {loop_en} -66 114 0 0 0.15 0.15 {}
L 7 70 -120 90 -120 {}
B 5 87.5 -122.5 92.5 -117.5 {name=outp dir=out}
T {outp} 66 -126 0 1 0.15 0.15 {}
L 7 70 -100 90 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=outn dir=out}
T {outn} 66 -106 0 1 0.15 0.15 {}
L 7 -50 -160 -50 -140 {}
B 5 -52.5 -162.5 -47.5 -157.5 {name=vdd dir=inout}
T {vdd} -54 -136 0 0 0.15 0.15 {}
L 7 -50 140 -50 160 {}
B 5 -52.5 157.5 -47.5 162.5 {name=vss dir=inout}
T {vss} -54 126 0 0 0.15 0.15 {}
T {@symname} -66 -156 0 0 0.2 0.2 {}
T {@name} 66 -156 0 1 0.2 0.2 {}
