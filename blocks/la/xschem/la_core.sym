v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -150 70 -150 {}
L 4 70 -150 70 150 {}
L 4 70 150 -70 150 {}
L 4 -70 150 -70 -150 {}
L 7 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=inp dir=in}
T {inp} -66 -136 0 0 0.15 0.15 {}
L 7 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=inn dir=in}
T {inn} -66 -116 0 0 0.15 0.15 {}
L 7 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=c0 dir=in}
T {c0} -66 -96 0 0 0.15 0.15 {}
L 7 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=c1 dir=in}
T {c1} -66 -76 0 0 0.15 0.15 {}
L 7 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=m0 dir=in}
T {m0} -66 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=m1 dir=in}
T {m1} -66 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=m2 dir=in}
T {m2} -66 -16 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=m3 dir=in}
T {m3} -66 4 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=m4 dir=in}
T {m4} -66 24 0 0 0.15 0.15 {}
L 7 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=f0 dir=in}
T {f0} -66 44 0 0 0.15 0.15 {}
L 7 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=f1 dir=in}
T {f1} -66 64 0 0 0.15 0.15 {}
L 7 -90 90 -70 90 {}
B 5 -92.5 87.5 -87.5 92.5 {name=f2 dir=in}
T {f2} -66 84 0 0 0.15 0.15 {}
L 7 -90 110 -70 110 {}
B 5 -92.5 107.5 -87.5 112.5 {name=loop_en dir=in}
T {loop_en} -66 104 0 0 0.15 0.15 {}
L 7 70 -130 90 -130 {}
B 5 87.5 -132.5 92.5 -127.5 {name=outp dir=out}
T {outp} 66 -136 0 1 0.15 0.15 {}
L 7 70 -110 90 -110 {}
B 5 87.5 -112.5 92.5 -107.5 {name=outn dir=out}
T {outn} 66 -116 0 1 0.15 0.15 {}
L 7 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=ib_t0 dir=in}
T {ib_t0} 66 -96 0 1 0.15 0.15 {}
L 7 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=ib_s1 dir=in}
T {ib_s1} 66 -76 0 1 0.15 0.15 {}
L 7 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=ib_s2 dir=in}
T {ib_s2} 66 -56 0 1 0.15 0.15 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=ib_s3 dir=in}
T {ib_s3} 66 -36 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=ib_s4 dir=in}
T {ib_s4} 66 -16 0 1 0.15 0.15 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=ib_s5 dir=in}
T {ib_s5} 66 4 0 1 0.15 0.15 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=ib_s6 dir=in}
T {ib_s6} 66 24 0 1 0.15 0.15 {}
L 7 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=ib_s7 dir=in}
T {ib_s7} 66 44 0 1 0.15 0.15 {}
L 7 70 70 90 70 {}
B 5 87.5 67.5 92.5 72.5 {name=ib_bc dir=in}
T {ib_bc} 66 64 0 1 0.15 0.15 {}
L 7 70 90 90 90 {}
B 5 87.5 87.5 92.5 92.5 {name=ib_bm dir=in}
T {ib_bm} 66 84 0 1 0.15 0.15 {}
L 7 70 110 90 110 {}
B 5 87.5 107.5 92.5 112.5 {name=ib_bf dir=in}
T {ib_bf} 66 104 0 1 0.15 0.15 {}
L 7 70 130 90 130 {}
B 5 87.5 127.5 92.5 132.5 {name=ib_l2 dir=in}
T {ib_l2} 66 124 0 1 0.15 0.15 {}
L 7 -50 -170 -50 -150 {}
B 5 -52.5 -172.5 -47.5 -167.5 {name=vdd dir=inout}
T {vdd} -54 -146 0 0 0.15 0.15 {}
L 7 -50 150 -50 170 {}
B 5 -52.5 167.5 -47.5 172.5 {name=vss dir=inout}
T {vss} -54 136 0 0 0.15 0.15 {}
T {@symname} -66 -166 0 0 0.2 0.2 {}
T {@name} 66 -166 0 1 0.2 0.2 {}
