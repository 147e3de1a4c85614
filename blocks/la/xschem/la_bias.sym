v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vdd dir=inout}
T {vdd} -75 -146 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
T {vss} -75 134 0 0 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=ib_t0 dir=out}
T {ib_t0} 75 -146 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=ib_s1 dir=out}
T {ib_s1} 75 -126 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ib_s2 dir=out}
T {ib_s2} 75 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ib_s3 dir=out}
T {ib_s3} 75 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ib_s4 dir=out}
T {ib_s4} 75 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ib_s5 dir=out}
T {ib_s5} 75 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ib_s6 dir=out}
T {ib_s6} 75 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_s7 dir=out}
T {ib_s7} 75 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=ib_bc dir=out}
T {ib_bc} 75 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ib_bm dir=out}
T {ib_bm} 75 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=ib_bf dir=out}
T {ib_bf} 75 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=ib_l1 dir=out}
T {ib_l1} 75 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=ib_l2 dir=out}
T {ib_l2} 75 94 0 1 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 -180 0 0 0.2 0.2 {}
