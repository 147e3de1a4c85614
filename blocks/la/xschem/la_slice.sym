v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
L 7 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=inp dir=in}
T {inp} -66 -76 0 0 0.15 0.15 {}
L 7 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=inn dir=in}
T {inn} -66 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=bp dir=in}
T {bp} -66 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=bn dir=in}
T {bn} -66 -16 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=ib_s1 dir=in}
T {ib_s1} -66 4 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=ib_s2 dir=in}
T {ib_s2} -66 24 0 0 0.15 0.15 {}
L 7 -90 50 -70 50 {}
B 5 -92.5 47.5 -87.5 52.5 {name=ib_s3 dir=in}
T {ib_s3} -66 44 0 0 0.15 0.15 {}
L 7 -90 70 -70 70 {}
B 5 -92.5 67.5 -87.5 72.5 {name=ib_bm dir=in}
T {ib_bm} -66 64 0 0 0.15 0.15 {}
L 7 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=o2p dir=out}
T {o2p} 66 -76 0 1 0.15 0.15 {}
L 7 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=o2n dir=out}
T {o2n} 66 -56 0 1 0.15 0.15 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=o3p dir=out}
T {o3p} 66 -36 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=o3n dir=out}
T {o3n} 66 -16 0 1 0.15 0.15 {}
L 7 -50 -120 -50 -100 {}
B 5 -52.5 -122.5 -47.5 -117.5 {name=vdd dir=inout}
T {vdd} -54 -96 0 0 0.15 0.15 {}
L 7 -50 100 -50 120 {}
B 5 -52.5 117.5 -47.5 122.5 {name=vss dir=inout}
T {vss} -54 86 0 0 0.15 0.15 {}
T {@symname} -66 -116 0 0 0.2 0.2 {}
T {@name} 66 -116 0 1 0.2 0.2 {}
