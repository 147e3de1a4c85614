v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell layout test cell hvpmos: sg13_hv_pmos w=2u l=0.45u ng=2, n-well tap ring} -120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=S}
C {iopin.sym} -20 0 0 1 {name=p2 lab=G}
C {iopin.sym} 20 30 0 0 {name=p3 lab=D}
C {iopin.sym} 20 0 0 0 {name=p4 lab=B}
