v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle bank, 5 bits offset binary + 1 fixed unit. Iu = 78 uA PTAT, 33 tail units: bit k is one unit cell (la_mid_unit: steering pair and one tail) and 2^k-1 tail units (la_mid_tail) on its tail node; the fixed unit always steers to p; one reference (la_mid_ref) mirrors ib to every tail} -400 -560 0 0 0.3 0.3 {}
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
C {la_mid_ref.sym} -200 300 0 0 {name=XREF}
C {lab_pin.sym} -290 300 0 1 {name=lr1 lab=ib}
C {lab_pin.sym} -250 350 0 1 {name=lr2 lab=vss}
C {la_mid_unit.sym} 0 0 0 0 {name=XU0}
C {lab_pin.sym} -90 -20 0 1 {name=lXU0a lab=b0p}
C {lab_pin.sym} -90 0 0 1 {name=lXU0b lab=b0n}
C {lab_pin.sym} -90 20 0 1 {name=lXU0c lab=ib}
C {lab_pin.sym} 90 -20 0 0 {name=lXU0d lab=p}
C {lab_pin.sym} 90 0 0 0 {name=lXU0e lab=n}
C {lab_pin.sym} 90 20 0 0 {name=lXU0f lab=e0}
C {lab_pin.sym} -50 70 0 1 {name=lXU0g lab=vss}
C {la_mid_unit.sym} 300 0 0 0 {name=XU1}
C {lab_pin.sym} 210 -20 0 1 {name=lXU1a lab=b1p}
C {lab_pin.sym} 210 0 0 1 {name=lXU1b lab=b1n}
C {lab_pin.sym} 210 20 0 1 {name=lXU1c lab=ib}
C {lab_pin.sym} 390 -20 0 0 {name=lXU1d lab=p}
C {lab_pin.sym} 390 0 0 0 {name=lXU1e lab=n}
C {lab_pin.sym} 390 20 0 0 {name=lXU1f lab=e1}
C {lab_pin.sym} 250 70 0 1 {name=lXU1g lab=vss}
C {la_mid_tail.sym} 300 200 0 0 {name=XT1[0:0]}
C {lab_pin.sym} 210 200 0 1 {name=lXT1[0:0]a lab=ib}
C {lab_pin.sym} 390 200 0 0 {name=lXT1[0:0]b lab=e1}
C {lab_pin.sym} 250 250 0 1 {name=lXT1[0:0]c lab=vss}
C {la_mid_unit.sym} 600 0 0 0 {name=XU2}
C {lab_pin.sym} 510 -20 0 1 {name=lXU2a lab=b2p}
C {lab_pin.sym} 510 0 0 1 {name=lXU2b lab=b2n}
C {lab_pin.sym} 510 20 0 1 {name=lXU2c lab=ib}
C {lab_pin.sym} 690 -20 0 0 {name=lXU2d lab=p}
C {lab_pin.sym} 690 0 0 0 {name=lXU2e lab=n}
C {lab_pin.sym} 690 20 0 0 {name=lXU2f lab=e2}
C {lab_pin.sym} 550 70 0 1 {name=lXU2g lab=vss}
C {la_mid_tail.sym} 600 200 0 0 {name=XT2[2:0]}
C {lab_pin.sym} 510 200 0 1 {name=lXT2[2:0]a lab=ib}
C {lab_pin.sym} 690 200 0 0 {name=lXT2[2:0]b lab=e2}
C {lab_pin.sym} 550 250 0 1 {name=lXT2[2:0]c lab=vss}
C {la_mid_unit.sym} 900 0 0 0 {name=XU3}
C {lab_pin.sym} 810 -20 0 1 {name=lXU3a lab=b3p}
C {lab_pin.sym} 810 0 0 1 {name=lXU3b lab=b3n}
C {lab_pin.sym} 810 20 0 1 {name=lXU3c lab=ib}
C {lab_pin.sym} 990 -20 0 0 {name=lXU3d lab=p}
C {lab_pin.sym} 990 0 0 0 {name=lXU3e lab=n}
C {lab_pin.sym} 990 20 0 0 {name=lXU3f lab=e3}
C {lab_pin.sym} 850 70 0 1 {name=lXU3g lab=vss}
C {la_mid_tail.sym} 900 200 0 0 {name=XT3[6:0]}
C {lab_pin.sym} 810 200 0 1 {name=lXT3[6:0]a lab=ib}
C {lab_pin.sym} 990 200 0 0 {name=lXT3[6:0]b lab=e3}
C {lab_pin.sym} 850 250 0 1 {name=lXT3[6:0]c lab=vss}
C {la_mid_unit.sym} 1200 0 0 0 {name=XU4}
C {lab_pin.sym} 1110 -20 0 1 {name=lXU4a lab=b4p}
C {lab_pin.sym} 1110 0 0 1 {name=lXU4b lab=b4n}
C {lab_pin.sym} 1110 20 0 1 {name=lXU4c lab=ib}
C {lab_pin.sym} 1290 -20 0 0 {name=lXU4d lab=p}
C {lab_pin.sym} 1290 0 0 0 {name=lXU4e lab=n}
C {lab_pin.sym} 1290 20 0 0 {name=lXU4f lab=e4}
C {lab_pin.sym} 1150 70 0 1 {name=lXU4g lab=vss}
C {la_mid_tail.sym} 1200 200 0 0 {name=XT4[14:0]}
C {lab_pin.sym} 1110 200 0 1 {name=lXT4[14:0]a lab=ib}
C {lab_pin.sym} 1290 200 0 0 {name=lXT4[14:0]b lab=e4}
C {lab_pin.sym} 1150 250 0 1 {name=lXT4[14:0]c lab=vss}
C {la_mid_unit.sym} 1500 0 0 0 {name=XUF}
C {lab_pin.sym} 1410 -20 0 1 {name=lXUFa lab=vss}
C {lab_pin.sym} 1410 0 0 1 {name=lXUFb lab=vdd}
C {lab_pin.sym} 1410 20 0 1 {name=lXUFc lab=ib}
C {lab_pin.sym} 1590 -20 0 0 {name=lXUFd lab=p}
C {lab_pin.sym} 1590 0 0 0 {name=lXUFe lab=n}
C {lab_pin.sym} 1590 20 0 0 {name=lXUFf lab=eF}
C {lab_pin.sym} 1450 70 0 1 {name=lXUFg lab=vss}
