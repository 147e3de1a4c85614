v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=vertical_npn
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@Nx"
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
template="name=Q1
model=npn13G2
spiceprefix=X
Nx=1
"
}
V {}
S {}
E {}
T {npn13G2 with the kit's self-heating switch off (selft=0): the supervisor runs its HBTs at a few uA, so the
temperature rise is below 0.1 K; see blocks/supervisor/doc/design.md} -120 -80 0 0 0.15 0.15 {}
L 4 -20 0 -5 0 {}
L 4 -5 -20 -5 20 {}
L 4 -5 -8 20 -30 {}
L 4 -5 8 20 30 {}
L 4 8 20 20 30 {}
L 4 14 18 20 30 {}
L 4 -5 12 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=C dir=inout sim_pinnumber=1}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=in sim_pinnumber=2}
B 5 17.5 27.5 22.5 32.5 {name=E dir=inout sim_pinnumber=3}
B 5 17.5 -2.5 22.5 2.5 {name=S dir=in sim_pinnumber=4}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {Nx=@Nx} 25 10 0 0 0.2 0.2 {}
T {ns} -15 20 0 0 0.15 0.15 {}
