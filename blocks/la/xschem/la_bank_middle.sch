v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle bank, 5 bits offset binary + 1 fixed unit. Iu = 78 uA PTAT, 33 unit cells} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=b0p}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=b0n}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=b1p}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=b1n}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=b2p}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=b2n}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=b3p}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=b3n}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=b4p}
C {ipin.sym} -400 20 0 0 {name=p15 lab=b4n}
C {sg13g2_pr/npn13G2.sym} -200 300 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 270 0 0 {name=l16 lab=ib}
C {lab_pin.sym} -220 300 0 1 {name=l17 lab=ib}
C {lab_pin.sym} -180 330 0 0 {name=l18 lab=me}
C {lab_pin.sym} -180 300 0 0 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} -180 400 0 0 {name=RM w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 370 0 0 {name=l20 lab=me}
C {lab_pin.sym} -180 430 0 0 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l22 lab=p}
C {lab_pin.sym} -20 0 0 1 {name=l23 lab=b0p}
C {lab_pin.sym} 20 30 0 0 {name=l24 lab=e0}
C {lab_pin.sym} 20 0 0 0 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QB0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -30 0 0 {name=l26 lab=n}
C {lab_pin.sym} 100 0 0 1 {name=l27 lab=b0n}
C {lab_pin.sym} 140 30 0 0 {name=l28 lab=e0}
C {lab_pin.sym} 140 0 0 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 200 0 0 {name=QU0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 170 0 0 {name=l30 lab=e0}
C {lab_pin.sym} 40 200 0 1 {name=l31 lab=ib}
C {lab_pin.sym} 80 230 0 0 {name=l32 lab=ue0}
C {lab_pin.sym} 80 200 0 0 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=RU0 w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 270 0 0 {name=l34 lab=ue0}
C {lab_pin.sym} 80 330 0 0 {name=l35 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l36 lab=p}
C {lab_pin.sym} 280 0 0 1 {name=l37 lab=b1p}
C {lab_pin.sym} 320 30 0 0 {name=l38 lab=e1}
C {lab_pin.sym} 320 0 0 0 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 0 {name=l40 lab=n}
C {lab_pin.sym} 400 0 0 1 {name=l41 lab=b1n}
C {lab_pin.sym} 440 30 0 0 {name=l42 lab=e1}
C {lab_pin.sym} 440 0 0 0 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=QU1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 170 0 0 {name=l44 lab=e1}
C {lab_pin.sym} 340 200 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 380 230 0 0 {name=l46 lab=ue1[1:0]}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 380 300 0 0 {name=RU1[1:0] w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 270 0 0 {name=l48 lab=ue1[1:0]}
C {lab_pin.sym} 380 330 0 0 {name=l49 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l50 lab=p}
C {lab_pin.sym} 580 0 0 1 {name=l51 lab=b2p}
C {lab_pin.sym} 620 30 0 0 {name=l52 lab=e2}
C {lab_pin.sym} 620 0 0 0 {name=l53 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l54 lab=n}
C {lab_pin.sym} 700 0 0 1 {name=l55 lab=b2n}
C {lab_pin.sym} 740 30 0 0 {name=l56 lab=e2}
C {lab_pin.sym} 740 0 0 0 {name=l57 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 200 0 0 {name=QU2[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 170 0 0 {name=l58 lab=e2}
C {lab_pin.sym} 640 200 0 1 {name=l59 lab=ib}
C {lab_pin.sym} 680 230 0 0 {name=l60 lab=ue2[3:0]}
C {lab_pin.sym} 680 200 0 0 {name=l61 lab=vss}
C {sg13g2_pr/rppd.sym} 680 300 0 0 {name=RU2[3:0] w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l62 lab=ue2[3:0]}
C {lab_pin.sym} 680 330 0 0 {name=l63 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l64 lab=p}
C {lab_pin.sym} 880 0 0 1 {name=l65 lab=b3p}
C {lab_pin.sym} 920 30 0 0 {name=l66 lab=e3}
C {lab_pin.sym} 920 0 0 0 {name=l67 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l68 lab=n}
C {lab_pin.sym} 1000 0 0 1 {name=l69 lab=b3n}
C {lab_pin.sym} 1040 30 0 0 {name=l70 lab=e3}
C {lab_pin.sym} 1040 0 0 0 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=QU3[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 170 0 0 {name=l72 lab=e3}
C {lab_pin.sym} 940 200 0 1 {name=l73 lab=ib}
C {lab_pin.sym} 980 230 0 0 {name=l74 lab=ue3[7:0]}
C {lab_pin.sym} 980 200 0 0 {name=l75 lab=vss}
C {sg13g2_pr/rppd.sym} 980 300 0 0 {name=RU3[7:0] w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 270 0 0 {name=l76 lab=ue3[7:0]}
C {lab_pin.sym} 980 330 0 0 {name=l77 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l78 lab=p}
C {lab_pin.sym} 1180 0 0 1 {name=l79 lab=b4p}
C {lab_pin.sym} 1220 30 0 0 {name=l80 lab=e4}
C {lab_pin.sym} 1220 0 0 0 {name=l81 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l82 lab=n}
C {lab_pin.sym} 1300 0 0 1 {name=l83 lab=b4n}
C {lab_pin.sym} 1340 30 0 0 {name=l84 lab=e4}
C {lab_pin.sym} 1340 0 0 0 {name=l85 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 200 0 0 {name=QU4[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 170 0 0 {name=l86 lab=e4}
C {lab_pin.sym} 1240 200 0 1 {name=l87 lab=ib}
C {lab_pin.sym} 1280 230 0 0 {name=l88 lab=ue4[15:0]}
C {lab_pin.sym} 1280 200 0 0 {name=l89 lab=vss}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=RU4[15:0] w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l90 lab=ue4[15:0]}
C {lab_pin.sym} 1280 330 0 0 {name=l91 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QAF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l92 lab=p}
C {lab_pin.sym} 1480 0 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 30 0 0 {name=l94 lab=eF}
C {lab_pin.sym} 1520 0 0 0 {name=l95 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1620 0 0 0 {name=QBF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l96 lab=n}
C {lab_pin.sym} 1600 0 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1640 30 0 0 {name=l98 lab=eF}
C {lab_pin.sym} 1640 0 0 0 {name=l99 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QUF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 170 0 0 {name=l100 lab=eF}
C {lab_pin.sym} 1540 200 0 1 {name=l101 lab=ib}
C {lab_pin.sym} 1580 230 0 0 {name=l102 lab=ueF}
C {lab_pin.sym} 1580 200 0 0 {name=l103 lab=vss}
C {sg13g2_pr/rppd.sym} 1580 300 0 0 {name=RUF w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 270 0 0 {name=l104 lab=ueF}
C {lab_pin.sym} 1580 330 0 0 {name=l105 lab=vss}
