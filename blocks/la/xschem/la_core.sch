v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting amplifier core: TA0, seven gain stages, coarse bank at the TA0 taps, middle bank at stage 2's taps, fine bank at stage 4's taps, offset loop (senses stage 2 across Ra, corrects at the TA0 taps). Bias currents come in on ib_* (la_bias).} -400 -700 0 0 0.3 0.3 {}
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
C {ipin.sym} -400 50 0 0 {name=p16 lab=ib_t0}
C {ipin.sym} -400 80 0 0 {name=p17 lab=ib_s1}
C {ipin.sym} -400 110 0 0 {name=p18 lab=ib_s2}
C {ipin.sym} -400 140 0 0 {name=p19 lab=ib_s3}
C {ipin.sym} -400 170 0 0 {name=p20 lab=ib_s4}
C {ipin.sym} -400 200 0 0 {name=p21 lab=ib_s5}
C {ipin.sym} -400 230 0 0 {name=p22 lab=ib_s6}
C {ipin.sym} -400 260 0 0 {name=p23 lab=ib_s7}
C {ipin.sym} -400 290 0 0 {name=p24 lab=ib_bc}
C {ipin.sym} -400 320 0 0 {name=p25 lab=ib_bm}
C {ipin.sym} -400 350 0 0 {name=p26 lab=ib_bf}
C {ipin.sym} -400 380 0 0 {name=p27 lab=ib_l2}
C {iopin.sym} -400 410 0 0 {name=p28 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p29 lab=vss}
C {la_ta0.sym} 0 0 0 0 {name=XTA0}
C {lab_pin.sym} -90 -30 0 1 {name=l30 lab=inp}
C {lab_pin.sym} -90 -10 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 90 -30 0 0 {name=l32 lab=o0p}
C {lab_pin.sym} 90 -10 0 0 {name=l33 lab=o0n}
C {lab_pin.sym} 90 10 0 0 {name=l34 lab=x0p}
C {lab_pin.sym} 90 30 0 0 {name=l35 lab=x0n}
C {lab_pin.sym} -90 10 0 1 {name=l36 lab=ib_t0}
C {lab_pin.sym} -50 -70 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -50 70 0 1 {name=l38 lab=vss}
C {la_gs1.sym} 300 0 0 0 {name=XS1}
C {lab_pin.sym} 210 -20 0 1 {name=l39 lab=o0p}
C {lab_pin.sym} 210 0 0 1 {name=l40 lab=o0n}
C {lab_pin.sym} 390 -20 0 0 {name=l41 lab=o1p}
C {lab_pin.sym} 390 0 0 0 {name=l42 lab=o1n}
C {lab_pin.sym} 210 20 0 1 {name=l43 lab=ib_s1}
C {lab_pin.sym} 250 -60 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 250 60 0 1 {name=l45 lab=vss}
C {la_gs2.sym} 600 0 0 0 {name=XS2}
C {lab_pin.sym} 510 -30 0 1 {name=l46 lab=o1p}
C {lab_pin.sym} 510 -10 0 1 {name=l47 lab=o1n}
C {lab_pin.sym} 690 -30 0 0 {name=l48 lab=o2p}
C {lab_pin.sym} 690 -10 0 0 {name=l49 lab=o2n}
C {lab_pin.sym} 690 10 0 0 {name=l50 lab=x2p}
C {lab_pin.sym} 690 30 0 0 {name=l51 lab=x2n}
C {lab_pin.sym} 510 10 0 1 {name=l52 lab=ib_s2}
C {lab_pin.sym} 550 -70 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 550 70 0 1 {name=l54 lab=vss}
C {la_gs3.sym} 900 0 0 0 {name=XS3}
C {lab_pin.sym} 810 -20 0 1 {name=l55 lab=o2p}
C {lab_pin.sym} 810 0 0 1 {name=l56 lab=o2n}
C {lab_pin.sym} 990 -20 0 0 {name=l57 lab=o3p}
C {lab_pin.sym} 990 0 0 0 {name=l58 lab=o3n}
C {lab_pin.sym} 810 20 0 1 {name=l59 lab=ib_s3}
C {lab_pin.sym} 850 -60 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 850 60 0 1 {name=l61 lab=vss}
C {la_gs4.sym} 1200 0 0 0 {name=XS4}
C {lab_pin.sym} 1110 -30 0 1 {name=l62 lab=o3p}
C {lab_pin.sym} 1110 -10 0 1 {name=l63 lab=o3n}
C {lab_pin.sym} 1290 -30 0 0 {name=l64 lab=o4p}
C {lab_pin.sym} 1290 -10 0 0 {name=l65 lab=o4n}
C {lab_pin.sym} 1290 10 0 0 {name=l66 lab=x4p}
C {lab_pin.sym} 1290 30 0 0 {name=l67 lab=x4n}
C {lab_pin.sym} 1110 10 0 1 {name=l68 lab=ib_s4}
C {lab_pin.sym} 1150 -70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1150 70 0 1 {name=l70 lab=vss}
C {la_gsl.sym} 1500 0 0 0 {name=XS5}
C {lab_pin.sym} 1410 -20 0 1 {name=l71 lab=o4p}
C {lab_pin.sym} 1410 0 0 1 {name=l72 lab=o4n}
C {lab_pin.sym} 1590 -20 0 0 {name=l73 lab=o5p}
C {lab_pin.sym} 1590 0 0 0 {name=l74 lab=o5n}
C {lab_pin.sym} 1410 20 0 1 {name=l75 lab=ib_s5}
C {lab_pin.sym} 1450 -60 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1450 60 0 1 {name=l77 lab=vss}
C {la_gsl.sym} 1800 0 0 0 {name=XS6}
C {lab_pin.sym} 1710 -20 0 1 {name=l78 lab=o5p}
C {lab_pin.sym} 1710 0 0 1 {name=l79 lab=o5n}
C {lab_pin.sym} 1890 -20 0 0 {name=l80 lab=o6p}
C {lab_pin.sym} 1890 0 0 0 {name=l81 lab=o6n}
C {lab_pin.sym} 1710 20 0 1 {name=l82 lab=ib_s6}
C {lab_pin.sym} 1750 -60 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1750 60 0 1 {name=l84 lab=vss}
C {la_gso.sym} 2100 0 0 0 {name=XS7}
C {lab_pin.sym} 2010 -20 0 1 {name=l85 lab=o6p}
C {lab_pin.sym} 2010 0 0 1 {name=l86 lab=o6n}
C {lab_pin.sym} 2190 -20 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 2190 0 0 0 {name=l88 lab=outn}
C {lab_pin.sym} 2010 20 0 1 {name=l89 lab=ib_s7}
C {lab_pin.sym} 2050 -60 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2050 60 0 1 {name=l91 lab=vss}
C {la_bank_coarse.sym} 0 400 0 0 {name=XBC}
C {lab_pin.sym} 90 360 0 0 {name=l92 lab=x0p}
C {lab_pin.sym} 90 380 0 0 {name=l93 lab=x0n}
C {lab_pin.sym} -90 360 0 1 {name=l94 lab=ib_bc}
C {lab_pin.sym} -50 320 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -50 480 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -90 380 0 1 {name=l97 lab=c0p}
C {lab_pin.sym} -90 400 0 1 {name=l98 lab=c0n}
C {lab_pin.sym} -90 420 0 1 {name=l99 lab=c1p}
C {lab_pin.sym} -90 440 0 1 {name=l100 lab=c1n}
C {la_bank_middle.sym} 600 400 0 0 {name=XBM}
C {lab_pin.sym} 690 300 0 0 {name=l101 lab=x2p}
C {lab_pin.sym} 690 320 0 0 {name=l102 lab=x2n}
C {lab_pin.sym} 510 300 0 1 {name=l103 lab=ib_bm}
C {lab_pin.sym} 550 260 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 550 540 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 510 320 0 1 {name=l106 lab=m0p}
C {lab_pin.sym} 510 340 0 1 {name=l107 lab=m0n}
C {lab_pin.sym} 510 360 0 1 {name=l108 lab=m1p}
C {lab_pin.sym} 510 380 0 1 {name=l109 lab=m1n}
C {lab_pin.sym} 510 400 0 1 {name=l110 lab=m2p}
C {lab_pin.sym} 510 420 0 1 {name=l111 lab=m2n}
C {lab_pin.sym} 510 440 0 1 {name=l112 lab=m3p}
C {lab_pin.sym} 510 460 0 1 {name=l113 lab=m3n}
C {lab_pin.sym} 510 480 0 1 {name=l114 lab=m4p}
C {lab_pin.sym} 510 500 0 1 {name=l115 lab=m4n}
C {la_bank_fine.sym} 1200 400 0 0 {name=XBF}
C {lab_pin.sym} 1290 340 0 0 {name=l116 lab=x4p}
C {lab_pin.sym} 1290 360 0 0 {name=l117 lab=x4n}
C {lab_pin.sym} 1110 340 0 1 {name=l118 lab=ib_bf}
C {lab_pin.sym} 1150 300 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1150 500 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1110 360 0 1 {name=l121 lab=f0p}
C {lab_pin.sym} 1110 380 0 1 {name=l122 lab=f0n}
C {lab_pin.sym} 1110 400 0 1 {name=l123 lab=f1p}
C {lab_pin.sym} 1110 420 0 1 {name=l124 lab=f1n}
C {lab_pin.sym} 1110 440 0 1 {name=l125 lab=f2p}
C {lab_pin.sym} 1110 460 0 1 {name=l126 lab=f2n}
C {la_drv.sym} 600 800 0 0 {name=XDRV}
C {lab_pin.sym} 550 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 550 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 510 610 0 1 {name=l129 lab=c0}
C {lab_pin.sym} 690 610 0 0 {name=l130 lab=c0p}
C {lab_pin.sym} 690 630 0 0 {name=l131 lab=c0n}
C {lab_pin.sym} 510 630 0 1 {name=l132 lab=c1}
C {lab_pin.sym} 690 650 0 0 {name=l133 lab=c1p}
C {lab_pin.sym} 690 670 0 0 {name=l134 lab=c1n}
C {lab_pin.sym} 510 650 0 1 {name=l135 lab=m0}
C {lab_pin.sym} 690 690 0 0 {name=l136 lab=m0p}
C {lab_pin.sym} 690 710 0 0 {name=l137 lab=m0n}
C {lab_pin.sym} 510 670 0 1 {name=l138 lab=m1}
C {lab_pin.sym} 690 730 0 0 {name=l139 lab=m1p}
C {lab_pin.sym} 690 750 0 0 {name=l140 lab=m1n}
C {lab_pin.sym} 510 690 0 1 {name=l141 lab=m2}
C {lab_pin.sym} 690 770 0 0 {name=l142 lab=m2p}
C {lab_pin.sym} 690 790 0 0 {name=l143 lab=m2n}
C {lab_pin.sym} 510 710 0 1 {name=l144 lab=m3}
C {lab_pin.sym} 690 810 0 0 {name=l145 lab=m3p}
C {lab_pin.sym} 690 830 0 0 {name=l146 lab=m3n}
C {lab_pin.sym} 510 730 0 1 {name=l147 lab=m4}
C {lab_pin.sym} 690 850 0 0 {name=l148 lab=m4p}
C {lab_pin.sym} 690 870 0 0 {name=l149 lab=m4n}
C {lab_pin.sym} 510 750 0 1 {name=l150 lab=f0}
C {lab_pin.sym} 690 890 0 0 {name=l151 lab=f0p}
C {lab_pin.sym} 690 910 0 0 {name=l152 lab=f0n}
C {lab_pin.sym} 510 770 0 1 {name=l153 lab=f1}
C {lab_pin.sym} 690 930 0 0 {name=l154 lab=f1p}
C {lab_pin.sym} 690 950 0 0 {name=l155 lab=f1n}
C {lab_pin.sym} 510 790 0 1 {name=l156 lab=f2}
C {lab_pin.sym} 690 970 0 0 {name=l157 lab=f2p}
C {lab_pin.sym} 690 990 0 0 {name=l158 lab=f2n}
C {la_loop.sym} 0 800 0 0 {name=XLOOP}
C {lab_pin.sym} -90 750 0 1 {name=l159 lab=outp}
C {lab_pin.sym} -90 770 0 1 {name=l160 lab=outn}
C {lab_pin.sym} 90 750 0 0 {name=l163 lab=o0p}
C {lab_pin.sym} 90 770 0 0 {name=l164 lab=o0n}
C {lab_pin.sym} -90 830 0 1 {name=l165 lab=loop_en}
C {lab_pin.sym} -90 850 0 1 {name=l166 lab=ib_l2}
C {lab_pin.sym} -50 710 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -50 890 0 1 {name=l168 lab=vss}
