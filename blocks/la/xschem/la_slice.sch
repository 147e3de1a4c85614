v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slice of the amplifier for the layout spine: gain stage 1 and gain stage 2 as in la_core (the same symbols and sizes), one middle-bank unit cell (la_mid_unit) on stage 2 load taps with the bank reference (la_mid_ref), and stage 3 (la_gs3) as the load of stage 2, as inside the amplifier.  Bias currents into ib_*, the unit code on bp/bn and the supply come from the bench; o2p/o2n (stage 2 outputs) are the nodes the slice bench measures, o3p/o3n only leave the load stage.} -400 -620 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p3 lab=o2p}
C {opin.sym} -400 -410 0 0 {name=p4 lab=o2n}
C {opin.sym} -400 -380 0 0 {name=p5 lab=o3p}
C {opin.sym} -400 -350 0 0 {name=p6 lab=o3n}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=bp}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=bn}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=ib_s1}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=ib_s2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=ib_s3}
C {ipin.sym} -400 -170 0 0 {name=p12 lab=ib_bm}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p14 lab=vss}
C {la_gs1.sym} 200 0 0 0 {name=XS1}
C {lab_pin.sym} 110 -20 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 110 0 0 1 {name=l2 lab=inn}
C {lab_pin.sym} 110 20 0 1 {name=l3 lab=ib_s1}
C {lab_pin.sym} 290 -20 0 0 {name=l4 lab=o1p}
C {lab_pin.sym} 290 0 0 0 {name=l5 lab=o1n}
C {lab_pin.sym} 150 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 150 60 0 1 {name=l7 lab=vss}
C {la_gs2.sym} 500 0 0 0 {name=XS2}
C {lab_pin.sym} 410 -30 0 1 {name=l11 lab=o1p}
C {lab_pin.sym} 410 -10 0 1 {name=l12 lab=o1n}
C {lab_pin.sym} 410 10 0 1 {name=l13 lab=ib_s2}
C {lab_pin.sym} 590 -30 0 0 {name=l14 lab=o2p}
C {lab_pin.sym} 590 -10 0 0 {name=l15 lab=o2n}
C {lab_pin.sym} 590 10 0 0 {name=l16 lab=x2p}
C {lab_pin.sym} 590 30 0 0 {name=l17 lab=x2n}
C {lab_pin.sym} 450 -70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 450 70 0 1 {name=l19 lab=vss}
C {la_gs3.sym} 800 0 0 0 {name=XS3}
C {lab_pin.sym} 710 -20 0 1 {name=l21 lab=o2p}
C {lab_pin.sym} 710 0 0 1 {name=l22 lab=o2n}
C {lab_pin.sym} 710 20 0 1 {name=l23 lab=ib_s3}
C {lab_pin.sym} 890 -20 0 0 {name=l24 lab=o3p}
C {lab_pin.sym} 890 0 0 0 {name=l25 lab=o3n}
C {lab_pin.sym} 750 -60 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 750 60 0 1 {name=l27 lab=vss}
C {la_mid_unit.sym} 600 300 0 0 {name=XU}
C {lab_pin.sym} 510 280 0 1 {name=l31 lab=bp}
C {lab_pin.sym} 510 300 0 1 {name=l32 lab=bn}
C {lab_pin.sym} 510 320 0 1 {name=l33 lab=ib_bm}
C {lab_pin.sym} 690 280 0 0 {name=l34 lab=x2p}
C {lab_pin.sym} 690 300 0 0 {name=l35 lab=x2n}
C {lab_pin.sym} 690 320 0 0 {name=l36 lab=eu}
C {lab_pin.sym} 550 370 0 1 {name=l37 lab=vss}
C {la_mid_ref.sym} 300 300 0 0 {name=XREF}
C {lab_pin.sym} 210 300 0 1 {name=l41 lab=ib_bm}
C {lab_pin.sym} 250 350 0 1 {name=l42 lab=vss}
