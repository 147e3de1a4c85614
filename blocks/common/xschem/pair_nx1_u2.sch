v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell layout test cell pair_nx1_u2: common-centroid npn13G2 pair, ABBA, Nx=1,
2 units per side, dummies both ends (all terminals on SUB), rppd loads 2u x 1.65u (250 ohm, the LA gain-stage load).
Side A: base INP, collector OUTN.  Side B: base INN, collector OUTP.} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SUB}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=SUB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SUB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 780 0 0 1 {name=l18 lab=INP}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=SUB}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=SUB}
C {lab_pin.sym} 980 0 0 1 {name=l22 lab=SUB}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=SUB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=SUB}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RA w=2e-6 l=1.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l25 lab=VCC}
C {lab_pin.sym} 300 -170 0 0 {name=l26 lab=OUTN}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RB w=2e-6 l=1.65e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l27 lab=VCC}
C {lab_pin.sym} 500 -170 0 0 {name=l28 lab=OUTP}
C {iopin.sym} -200 -200 0 1 {name=p0 lab=INP}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=INN}
C {iopin.sym} -200 -120 0 1 {name=p2 lab=OUTP}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=OUTN}
C {iopin.sym} -200 -40 0 1 {name=p4 lab=TAIL}
C {iopin.sym} -200 0 0 1 {name=p5 lab=VCC}
C {iopin.sym} -200 40 0 1 {name=p6 lab=SUB}
