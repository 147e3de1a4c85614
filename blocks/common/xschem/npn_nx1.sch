v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell layout test cell npn_nx1: npn13G2, Nx=1, in a closed substrate-tap ring} -120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=C}
C {iopin.sym} -20 0 0 1 {name=p2 lab=B}
C {iopin.sym} 20 30 0 0 {name=p3 lab=E}
C {iopin.sym} 20 0 0 0 {name=p4 lab=SUB}
