v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -210 70 -210 {}
L 4 70 -210 70 210 {}
L 4 70 210 -70 210 {}
L 4 -70 210 -70 -210 {}
L 7 -90 -190 -70 -190 {}
B 5 -92.5 -192.5 -87.5 -187.5 {name=c0 dir=in}
T {c0} -66 -196 0 0 0.15 0.15 {}
L 7 -90 -170 -70 -170 {}
B 5 -92.5 -172.5 -87.5 -167.5 {name=c1 dir=in}
T {c1} -66 -176 0 0 0.15 0.15 {}
L 7 -90 -150 -70 -150 {}
B 5 -92.5 -152.5 -87.5 -147.5 {name=m0 dir=in}
T {m0} -66 -156 0 0 0.15 0.15 {}
L 7 -90 -130 -70 -130 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=m1 dir=in}
T {m1} -66 -136 0 0 0.15 0.15 {}
L 7 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=m2 dir=in}
T {m2} -66 -116 0 0 0.15 0.15 {}
L 7 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=m3 dir=in}
T {m3} -66 -96 0 0 0.15 0.15 {}
L 7 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=m4 dir=in}
T {m4} -66 -76 0 0 0.15 0.15 {}
L 7 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=f0 dir=in}
T {f0} -66 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=f1 dir=in}
T {f1} -66 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=f2 dir=in}
T {f2} -66 -16 0 0 0.15 0.15 {}
L 7 70 -190 90 -190 {}
B 5 87.5 -192.5 92.5 -187.5 {name=c0p dir=out}
T {c0p} 66 -196 0 1 0.15 0.15 {}
L 7 70 -170 90 -170 {}
B 5 87.5 -172.5 92.5 -167.5 {name=c0n dir=out}
T {c0n} 66 -176 0 1 0.15 0.15 {}
L 7 70 -150 90 -150 {}
B 5 87.5 -152.5 92.5 -147.5 {name=c1p dir=out}
T {c1p} 66 -156 0 1 0.15 0.15 {}
L 7 70 -130 90 -130 {}
B 5 87.5 -132.5 92.5 -127.5 {name=c1n dir=out}
T {c1n} 66 -136 0 1 0.15 0.15 {}
L 7 70 -110 90 -110 {}
B 5 87.5 -112.5 92.5 -107.5 {name=m0p dir=out}
T {m0p} 66 -116 0 1 0.15 0.15 {}
L 7 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=m0n dir=out}
T {m0n} 66 -96 0 1 0.15 0.15 {}
L 7 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=m1p dir=out}
T {m1p} 66 -76 0 1 0.15 0.15 {}
L 7 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=m1n dir=out}
T {m1n} 66 -56 0 1 0.15 0.15 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=m2p dir=out}
T {m2p} 66 -36 0 1 0.15 0.15 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=m2n dir=out}
T {m2n} 66 -16 0 1 0.15 0.15 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=m3p dir=out}
T {m3p} 66 4 0 1 0.15 0.15 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=m3n dir=out}
T {m3n} 66 24 0 1 0.15 0.15 {}
L 7 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=m4p dir=out}
T {m4p} 66 44 0 1 0.15 0.15 {}
L 7 70 70 90 70 {}
B 5 87.5 67.5 92.5 72.5 {name=m4n dir=out}
T {m4n} 66 64 0 1 0.15 0.15 {}
L 7 70 90 90 90 {}
B 5 87.5 87.5 92.5 92.5 {name=f0p dir=out}
T {f0p} 66 84 0 1 0.15 0.15 {}
L 7 70 110 90 110 {}
B 5 87.5 107.5 92.5 112.5 {name=f0n dir=out}
T {f0n} 66 104 0 1 0.15 0.15 {}
L 7 70 130 90 130 {}
B 5 87.5 127.5 92.5 132.5 {name=f1p dir=out}
T {f1p} 66 124 0 1 0.15 0.15 {}
L 7 70 150 90 150 {}
B 5 87.5 147.5 92.5 152.5 {name=f1n dir=out}
T {f1n} 66 144 0 1 0.15 0.15 {}
L 7 70 170 90 170 {}
B 5 87.5 167.5 92.5 172.5 {name=f2p dir=out}
T {f2p} 66 164 0 1 0.15 0.15 {}
L 7 70 190 90 190 {}
B 5 87.5 187.5 92.5 192.5 {name=f2n dir=out}
T {f2n} 66 184 0 1 0.15 0.15 {}
L 7 -50 -230 -50 -210 {}
B 5 -52.5 -232.5 -47.5 -227.5 {name=vdd dir=inout}
T {vdd} -54 -206 0 0 0.15 0.15 {}
L 7 -50 210 -50 230 {}
B 5 -52.5 227.5 -47.5 232.5 {name=vss dir=inout}
T {vss} -54 196 0 0 0.15 0.15 {}
T {@symname} -66 -226 0 0 0.2 0.2 {}
T {@name} 66 -226 0 1 0.2 0.2 {}
