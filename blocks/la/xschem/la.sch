v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell limiting amplifier: 50 ohm termination, LA core (TA0, seven gain stages, three threshold banks, offset loop) and the PTAT bias cell.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=c0}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=c1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=m0}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=m1}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=m2}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=m3}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=m4}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=f0}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=f1}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=f2}
C {ipin.sym} -400 20 0 0 {name=p15 lab=loop_en}
C {iopin.sym} -400 50 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p17 lab=vss}
C {la_term.sym} -300 0 0 0 {name=XTERM}
C {lab_pin.sym} -390 -10 0 1 {name=l18 lab=inp}
C {lab_pin.sym} -390 10 0 1 {name=l19 lab=inn}
C {lab_pin.sym} -350 -50 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -350 50 0 1 {name=l21 lab=vss}
C {la_core.sym} 200 0 0 0 {name=XCORE}
C {lab_pin.sym} 110 -130 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 110 -110 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 290 -130 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 290 -110 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 110 110 0 1 {name=l26 lab=loop_en}
C {lab_pin.sym} 150 -170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 150 170 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 110 -90 0 1 {name=l29 lab=c0}
C {lab_pin.sym} 110 -70 0 1 {name=l30 lab=c1}
C {lab_pin.sym} 110 -50 0 1 {name=l31 lab=m0}
C {lab_pin.sym} 110 -30 0 1 {name=l32 lab=m1}
C {lab_pin.sym} 110 -10 0 1 {name=l33 lab=m2}
C {lab_pin.sym} 110 10 0 1 {name=l34 lab=m3}
C {lab_pin.sym} 110 30 0 1 {name=l35 lab=m4}
C {lab_pin.sym} 110 50 0 1 {name=l36 lab=f0}
C {lab_pin.sym} 110 70 0 1 {name=l37 lab=f1}
C {lab_pin.sym} 110 90 0 1 {name=l38 lab=f2}
C {lab_pin.sym} 290 -90 0 0 {name=l39 lab=ib_t0}
C {lab_pin.sym} 290 -70 0 0 {name=l40 lab=ib_s1}
C {lab_pin.sym} 290 -50 0 0 {name=l41 lab=ib_s2}
C {lab_pin.sym} 290 -30 0 0 {name=l42 lab=ib_s3}
C {lab_pin.sym} 290 -10 0 0 {name=l43 lab=ib_s4}
C {lab_pin.sym} 290 10 0 0 {name=l44 lab=ib_s5}
C {lab_pin.sym} 290 30 0 0 {name=l45 lab=ib_s6}
C {lab_pin.sym} 290 50 0 0 {name=l46 lab=ib_s7}
C {lab_pin.sym} 290 70 0 0 {name=l47 lab=ib_bc}
C {lab_pin.sym} 290 90 0 0 {name=l48 lab=ib_bm}
C {lab_pin.sym} 290 110 0 0 {name=l49 lab=ib_bf}
C {lab_pin.sym} 290 130 0 0 {name=l50 lab=ib_l2}
C {la_bias.sym} 700 0 0 0 {name=XBIAS}
C {lab_pin.sym} 620.0 -140.0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620.0 140.0 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 780.0 -140.0 0 0 {name=l53 lab=ib_t0}
C {lab_pin.sym} 780.0 -120.0 0 0 {name=l54 lab=ib_s1}
C {lab_pin.sym} 780.0 -100.0 0 0 {name=l55 lab=ib_s2}
C {lab_pin.sym} 780.0 -80.0 0 0 {name=l56 lab=ib_s3}
C {lab_pin.sym} 780.0 -60.0 0 0 {name=l57 lab=ib_s4}
C {lab_pin.sym} 780.0 -40.0 0 0 {name=l58 lab=ib_s5}
C {lab_pin.sym} 780.0 -20.0 0 0 {name=l59 lab=ib_s6}
C {lab_pin.sym} 780.0 0.0 0 0 {name=l60 lab=ib_s7}
C {lab_pin.sym} 780.0 20.0 0 0 {name=l61 lab=ib_bc}
C {lab_pin.sym} 780.0 40.0 0 0 {name=l62 lab=ib_bm}
C {lab_pin.sym} 780.0 60.0 0 0 {name=l63 lab=ib_bf}
C {lab_pin.sym} 780.0 100.0 0 0 {name=l64 lab=ib_l2}
