v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vdd dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=rst_n dir=out}
T {vdd} -35 -27 0 0 0.2 0.2 {}
T {vss} -35 13 0 0 0.2 0.2 {}
T {rst_n} 35 -7 0 1 0.2 0.2 {}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} -10 45 0 0 0.2 0.2 {}
