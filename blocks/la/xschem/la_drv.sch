v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code drivers: per bit, bn = not(code), bp = not(bn); both steering bases swing rail to rail} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=c0}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=c1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=m0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=m1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=m2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=m3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=m4}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=f0}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=f1}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=f2}
C {opin.sym} -400 -100 0 0 {name=p11 lab=c0p}
C {opin.sym} -400 -70 0 0 {name=p12 lab=c0n}
C {opin.sym} -400 -40 0 0 {name=p13 lab=c1p}
C {opin.sym} -400 -10 0 0 {name=p14 lab=c1n}
C {opin.sym} -400 20 0 0 {name=p15 lab=m0p}
C {opin.sym} -400 50 0 0 {name=p16 lab=m0n}
C {opin.sym} -400 80 0 0 {name=p17 lab=m1p}
C {opin.sym} -400 110 0 0 {name=p18 lab=m1n}
C {opin.sym} -400 140 0 0 {name=p19 lab=m2p}
C {opin.sym} -400 170 0 0 {name=p20 lab=m2n}
C {opin.sym} -400 200 0 0 {name=p21 lab=m3p}
C {opin.sym} -400 230 0 0 {name=p22 lab=m3n}
C {opin.sym} -400 260 0 0 {name=p23 lab=m4p}
C {opin.sym} -400 290 0 0 {name=p24 lab=m4n}
C {opin.sym} -400 320 0 0 {name=p25 lab=f0p}
C {opin.sym} -400 350 0 0 {name=p26 lab=f0n}
C {opin.sym} -400 380 0 0 {name=p27 lab=f1p}
C {opin.sym} -400 410 0 0 {name=p28 lab=f1n}
C {opin.sym} -400 440 0 0 {name=p29 lab=f2p}
C {opin.sym} -400 470 0 0 {name=p30 lab=f2n}
C {iopin.sym} -400 500 0 0 {name=p31 lab=vdd}
C {iopin.sym} -400 530 0 0 {name=p32 lab=vss}
C {la_inv.sym} 0 0 0 0 {name=XNc0}
C {lab_pin.sym} -90 0 0 1 {name=l33 lab=c0}
C {lab_pin.sym} 90 0 0 0 {name=l34 lab=c0n}
C {lab_pin.sym} -50 -40 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -50 40 0 1 {name=l36 lab=vss}
C {la_inv.sym} 0 200 0 0 {name=XPc0}
C {lab_pin.sym} -90 200 0 1 {name=l37 lab=c0n}
C {lab_pin.sym} 90 200 0 0 {name=l38 lab=c0p}
C {lab_pin.sym} -50 160 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -50 240 0 1 {name=l40 lab=vss}
C {la_inv.sym} 250 0 0 0 {name=XNc1}
C {lab_pin.sym} 160 0 0 1 {name=l41 lab=c1}
C {lab_pin.sym} 340 0 0 0 {name=l42 lab=c1n}
C {lab_pin.sym} 200 -40 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 200 40 0 1 {name=l44 lab=vss}
C {la_inv.sym} 250 200 0 0 {name=XPc1}
C {lab_pin.sym} 160 200 0 1 {name=l45 lab=c1n}
C {lab_pin.sym} 340 200 0 0 {name=l46 lab=c1p}
C {lab_pin.sym} 200 160 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 200 240 0 1 {name=l48 lab=vss}
C {la_inv.sym} 500 0 0 0 {name=XNm0}
C {lab_pin.sym} 410 0 0 1 {name=l49 lab=m0}
C {lab_pin.sym} 590 0 0 0 {name=l50 lab=m0n}
C {lab_pin.sym} 450 -40 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 450 40 0 1 {name=l52 lab=vss}
C {la_inv.sym} 500 200 0 0 {name=XPm0}
C {lab_pin.sym} 410 200 0 1 {name=l53 lab=m0n}
C {lab_pin.sym} 590 200 0 0 {name=l54 lab=m0p}
C {lab_pin.sym} 450 160 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 450 240 0 1 {name=l56 lab=vss}
C {la_inv.sym} 750 0 0 0 {name=XNm1}
C {lab_pin.sym} 660 0 0 1 {name=l57 lab=m1}
C {lab_pin.sym} 840 0 0 0 {name=l58 lab=m1n}
C {lab_pin.sym} 700 -40 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 700 40 0 1 {name=l60 lab=vss}
C {la_inv.sym} 750 200 0 0 {name=XPm1}
C {lab_pin.sym} 660 200 0 1 {name=l61 lab=m1n}
C {lab_pin.sym} 840 200 0 0 {name=l62 lab=m1p}
C {lab_pin.sym} 700 160 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 700 240 0 1 {name=l64 lab=vss}
C {la_inv.sym} 1000 0 0 0 {name=XNm2}
C {lab_pin.sym} 910 0 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 1090 0 0 0 {name=l66 lab=m2n}
C {lab_pin.sym} 950 -40 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 950 40 0 1 {name=l68 lab=vss}
C {la_inv.sym} 1000 200 0 0 {name=XPm2}
C {lab_pin.sym} 910 200 0 1 {name=l69 lab=m2n}
C {lab_pin.sym} 1090 200 0 0 {name=l70 lab=m2p}
C {lab_pin.sym} 950 160 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 950 240 0 1 {name=l72 lab=vss}
C {la_inv.sym} 1250 0 0 0 {name=XNm3}
C {lab_pin.sym} 1160 0 0 1 {name=l73 lab=m3}
C {lab_pin.sym} 1340 0 0 0 {name=l74 lab=m3n}
C {lab_pin.sym} 1200 -40 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1200 40 0 1 {name=l76 lab=vss}
C {la_inv.sym} 1250 200 0 0 {name=XPm3}
C {lab_pin.sym} 1160 200 0 1 {name=l77 lab=m3n}
C {lab_pin.sym} 1340 200 0 0 {name=l78 lab=m3p}
C {lab_pin.sym} 1200 160 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1200 240 0 1 {name=l80 lab=vss}
C {la_inv.sym} 1500 0 0 0 {name=XNm4}
C {lab_pin.sym} 1410 0 0 1 {name=l81 lab=m4}
C {lab_pin.sym} 1590 0 0 0 {name=l82 lab=m4n}
C {lab_pin.sym} 1450 -40 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1450 40 0 1 {name=l84 lab=vss}
C {la_inv.sym} 1500 200 0 0 {name=XPm4}
C {lab_pin.sym} 1410 200 0 1 {name=l85 lab=m4n}
C {lab_pin.sym} 1590 200 0 0 {name=l86 lab=m4p}
C {lab_pin.sym} 1450 160 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1450 240 0 1 {name=l88 lab=vss}
C {la_inv.sym} 1750 0 0 0 {name=XNf0}
C {lab_pin.sym} 1660 0 0 1 {name=l89 lab=f0}
C {lab_pin.sym} 1840 0 0 0 {name=l90 lab=f0n}
C {lab_pin.sym} 1700 -40 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 40 0 1 {name=l92 lab=vss}
C {la_inv.sym} 1750 200 0 0 {name=XPf0}
C {lab_pin.sym} 1660 200 0 1 {name=l93 lab=f0n}
C {lab_pin.sym} 1840 200 0 0 {name=l94 lab=f0p}
C {lab_pin.sym} 1700 160 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1700 240 0 1 {name=l96 lab=vss}
C {la_inv.sym} 2000 0 0 0 {name=XNf1}
C {lab_pin.sym} 1910 0 0 1 {name=l97 lab=f1}
C {lab_pin.sym} 2090 0 0 0 {name=l98 lab=f1n}
C {lab_pin.sym} 1950 -40 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1950 40 0 1 {name=l100 lab=vss}
C {la_inv.sym} 2000 200 0 0 {name=XPf1}
C {lab_pin.sym} 1910 200 0 1 {name=l101 lab=f1n}
C {lab_pin.sym} 2090 200 0 0 {name=l102 lab=f1p}
C {lab_pin.sym} 1950 160 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1950 240 0 1 {name=l104 lab=vss}
C {la_inv.sym} 2250 0 0 0 {name=XNf2}
C {lab_pin.sym} 2160 0 0 1 {name=l105 lab=f2}
C {lab_pin.sym} 2340 0 0 0 {name=l106 lab=f2n}
C {lab_pin.sym} 2200 -40 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2200 40 0 1 {name=l108 lab=vss}
C {la_inv.sym} 2250 200 0 0 {name=XPf2}
C {lab_pin.sym} 2160 200 0 1 {name=l109 lab=f2n}
C {lab_pin.sym} 2340 200 0 0 {name=l110 lab=f2p}
C {lab_pin.sym} 2200 160 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2200 240 0 1 {name=l112 lab=vss}
