v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell layout test cell cmim10: cap_cmim 10u x 10u} -120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=C1}
C {iopin.sym} 0 30 0 0 {name=p2 lab=C2}
