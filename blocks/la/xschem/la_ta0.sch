v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TA0: input threshold-adjust stage. 8 npn13G2 units per side (matching: the kit's mismatch is per instance; noise), emitter-degenerated per unit (ballast RE 200 ohm per unit, 25 ohm per side: each unit's own emitter resistor shares the current and the self-heating evenly; a common emitter node for 8 self-heating units made the DC solution ill-conditioned) (the coarse bank is cancelled at this stage's output: its -40..+20 mV range must stay in the linear range, doc/milestone1.md section 2); split load Rb 90 / Ra 30 ohm, coarse bank at the tap; tail 4 x 0.5 mA PTAT} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {opin.sym} -400 -190 0 0 {name=p8 lab=xp}
C {opin.sym} -400 -160 0 0 {name=p9 lab=xn}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBP w=4e-6 l=1.115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l11 lab=xp}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RAP w=8e-6 l=0.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l12 lab=xp}
C {lab_pin.sym} 0 -170 0 0 {name=l13 lab=outp}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RBN w=4e-6 l=1.115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=l15 lab=xn}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RAN w=8e-6 l=0.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l16 lab=xn}
C {lab_pin.sym} 200 -170 0 0 {name=l17 lab=outn}
C {sg13g2_pr/npn13G2.sym} -20 -60 0 0 {name=QA[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 -90 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -40 -60 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 0 -30 0 0 {name=l20 lab=tep[7:0]}
C {lab_pin.sym} 0 -60 0 0 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 0 {name=QB[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -90 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 240 -60 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 280 -30 0 0 {name=l24 lab=ten[7:0]}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 90 0 0 {name=l26 lab=ib}
C {lab_pin.sym} -20 120 0 1 {name=l27 lab=ib}
C {lab_pin.sym} 20 150 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=QT[3:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 90 0 0 {name=l30 lab=te}
C {lab_pin.sym} 180 120 0 1 {name=l31 lab=ib}
C {lab_pin.sym} 220 150 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 0 30 0 0 {name=REP[7:0] w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 0 0 0 {name=l90 lab=tep[7:0]}
C {lab_pin.sym} 0 60 0 0 {name=l91 lab=te}
C {sg13g2_pr/rppd.sym} 280 30 0 0 {name=REN[7:0] w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 0 0 0 {name=l92 lab=ten[7:0]}
C {lab_pin.sym} 280 60 0 0 {name=l93 lab=te}
