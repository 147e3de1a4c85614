v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage 7: 2 mA, RL 150 ohm (sw 0.3 V, 0.6 Vpp-diff at 27 C): the low load keeps the pole of the 20 fF slicer + 10 fF wiring load above 20 GHz} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RLP w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l9 lab=outp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RLN w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l11 lab=outn}
C {sg13g2_pr/npn13G2.sym} -20 -60 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 -90 0 0 {name=l12 lab=outn}
C {lab_pin.sym} -40 -60 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 0 -30 0 0 {name=l14 lab=te}
C {lab_pin.sym} 0 -60 0 0 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -90 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 240 -60 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 280 -30 0 0 {name=l18 lab=te}
C {lab_pin.sym} 280 -60 0 0 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 90 0 0 {name=l20 lab=ib}
C {lab_pin.sym} -20 120 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 20 150 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=QT[3:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 90 0 0 {name=l24 lab=te}
C {lab_pin.sym} 180 120 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 220 150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l27 lab=vss}
