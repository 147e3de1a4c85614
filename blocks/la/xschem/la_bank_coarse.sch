v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Coarse bank, 2 bits offset binary + 1 fixed unit on n (mid code = zero shift). Iu = 406 uA PTAT; every unit its own npn13G2 with 0.15 V rppd degeneration (noise, matching); one steering pair per bit, bases at vdd/vss from the code drivers; code up pulls more current from p: threshold up} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=b0p}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=b0n}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=b1p}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=b1n}
C {sg13g2_pr/npn13G2.sym} -200 300 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 270 0 0 {name=l10 lab=ib}
C {lab_pin.sym} -220 300 0 1 {name=l11 lab=ib}
C {lab_pin.sym} -180 330 0 0 {name=l12 lab=me}
C {lab_pin.sym} -180 300 0 0 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} -180 400 0 0 {name=RM w=1e-6 l=2.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 370 0 0 {name=l14 lab=me}
C {lab_pin.sym} -180 430 0 0 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=p}
C {lab_pin.sym} -20 0 0 1 {name=l17 lab=b0p}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=e0}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QB0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -30 0 0 {name=l20 lab=n}
C {lab_pin.sym} 100 0 0 1 {name=l21 lab=b0n}
C {lab_pin.sym} 140 30 0 0 {name=l22 lab=e0}
C {lab_pin.sym} 140 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 200 0 0 {name=QU0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 170 0 0 {name=l24 lab=e0}
C {lab_pin.sym} 40 200 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 80 230 0 0 {name=l26 lab=ue0}
C {lab_pin.sym} 80 200 0 0 {name=l27 lab=vss}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=RU0 w=1e-6 l=2.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 270 0 0 {name=l28 lab=ue0}
C {lab_pin.sym} 80 330 0 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=p}
C {lab_pin.sym} 280 0 0 1 {name=l31 lab=b1p}
C {lab_pin.sym} 320 30 0 0 {name=l32 lab=e1}
C {lab_pin.sym} 320 0 0 0 {name=l33 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 0 {name=l34 lab=n}
C {lab_pin.sym} 400 0 0 1 {name=l35 lab=b1n}
C {lab_pin.sym} 440 30 0 0 {name=l36 lab=e1}
C {lab_pin.sym} 440 0 0 0 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=QU1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 170 0 0 {name=l38 lab=e1}
C {lab_pin.sym} 340 200 0 1 {name=l39 lab=ib}
C {lab_pin.sym} 380 230 0 0 {name=l40 lab=ue1[1:0]}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=vss}
C {sg13g2_pr/rppd.sym} 380 300 0 0 {name=RU1[1:0] w=1e-6 l=2.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 270 0 0 {name=l42 lab=ue1[1:0]}
C {lab_pin.sym} 380 330 0 0 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l44 lab=p}
C {lab_pin.sym} 580 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l46 lab=eF}
C {lab_pin.sym} 620 0 0 0 {name=l47 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QBF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l48 lab=n}
C {lab_pin.sym} 700 0 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l50 lab=eF}
C {lab_pin.sym} 740 0 0 0 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 200 0 0 {name=QUF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 170 0 0 {name=l52 lab=eF}
C {lab_pin.sym} 640 200 0 1 {name=l53 lab=ib}
C {lab_pin.sym} 680 230 0 0 {name=l54 lab=ueF}
C {lab_pin.sym} 680 200 0 0 {name=l55 lab=vss}
C {sg13g2_pr/rppd.sym} 680 300 0 0 {name=RUF w=1e-6 l=2.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l56 lab=ueF}
C {lab_pin.sym} 680 330 0 0 {name=l57 lab=vss}
