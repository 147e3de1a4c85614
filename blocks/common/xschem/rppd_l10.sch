v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell layout test cell rppd_l10: rppd w=1u l=10u b=0, substrate tap} -120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=P}
C {iopin.sym} 0 30 0 0 {name=p2 lab=M}
C {iopin.sym} 60 0 0 0 {name=p3 lab=SUB}
