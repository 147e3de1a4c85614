v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_bias: PTAT bias of the LA.  Self-biased dVbe cell: Q1 (4 units, diode) and Q2 (32 units) share base b; R_E carries VT*ln(8)} -400 -700 0 0 0.3 0.3 {}
T {so I = VT ln8 / R_E; MP1/MP2 force equal branch currents (50 uA at 27 C); the output PMOS mirror pg (unit 40u/2u per 10 uA).} -400 -670 0 0 0.3 0.3 {}
T {Start-up: MS senses the PTAT current into x against weak MPD; when off, x low -> inverter y high -> MNST pulls pg down.} -400 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=b}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=b}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -200 -300 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -330 0 1 {name=l5 lab=b}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=b}
C {lab_pin.sym} -180 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -300 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -330 0 1 {name=l9 lab=b}
C {lab_pin.sym} -120 -300 0 0 {name=l10 lab=b}
C {lab_pin.sym} -80 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=b}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 -300 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -330 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 140 -300 0 0 {name=l18 lab=b}
C {lab_pin.sym} 180 -270 0 1 {name=l19 lab=e2}
C {lab_pin.sym} 180 -300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -300 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -330 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 240 -300 0 0 {name=l22 lab=b}
C {lab_pin.sym} 280 -270 0 1 {name=l23 lab=e2}
C {lab_pin.sym} 280 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -330 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 340 -300 0 0 {name=l26 lab=b}
C {lab_pin.sym} 380 -270 0 1 {name=l27 lab=e2}
C {lab_pin.sym} 380 -300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -300 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -330 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 440 -300 0 0 {name=l30 lab=b}
C {lab_pin.sym} 480 -270 0 1 {name=l31 lab=e2}
C {lab_pin.sym} 480 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 -300 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -330 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 540 -300 0 0 {name=l34 lab=b}
C {lab_pin.sym} 580 -270 0 1 {name=l35 lab=e2}
C {lab_pin.sym} 580 -300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 -300 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -330 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 640 -300 0 0 {name=l38 lab=b}
C {lab_pin.sym} 680 -270 0 1 {name=l39 lab=e2}
C {lab_pin.sym} 680 -300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 -300 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -330 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 740 -300 0 0 {name=l42 lab=b}
C {lab_pin.sym} 780 -270 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 780 -300 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -300 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 -330 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 840 -300 0 0 {name=l46 lab=b}
C {lab_pin.sym} 880 -270 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 880 -300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 -180 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -210 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 140 -180 0 0 {name=l50 lab=b}
C {lab_pin.sym} 180 -150 0 1 {name=l51 lab=e2}
C {lab_pin.sym} 180 -180 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -180 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -210 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 240 -180 0 0 {name=l54 lab=b}
C {lab_pin.sym} 280 -150 0 1 {name=l55 lab=e2}
C {lab_pin.sym} 280 -180 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -180 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -210 0 1 {name=l57 lab=pg}
C {lab_pin.sym} 340 -180 0 0 {name=l58 lab=b}
C {lab_pin.sym} 380 -150 0 1 {name=l59 lab=e2}
C {lab_pin.sym} 380 -180 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -180 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -210 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 440 -180 0 0 {name=l62 lab=b}
C {lab_pin.sym} 480 -150 0 1 {name=l63 lab=e2}
C {lab_pin.sym} 480 -180 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 -180 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -210 0 1 {name=l65 lab=pg}
C {lab_pin.sym} 540 -180 0 0 {name=l66 lab=b}
C {lab_pin.sym} 580 -150 0 1 {name=l67 lab=e2}
C {lab_pin.sym} 580 -180 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 -180 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -210 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 640 -180 0 0 {name=l70 lab=b}
C {lab_pin.sym} 680 -150 0 1 {name=l71 lab=e2}
C {lab_pin.sym} 680 -180 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 -180 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -210 0 1 {name=l73 lab=pg}
C {lab_pin.sym} 740 -180 0 0 {name=l74 lab=b}
C {lab_pin.sym} 780 -150 0 1 {name=l75 lab=e2}
C {lab_pin.sym} 780 -180 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -180 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 -210 0 1 {name=l77 lab=pg}
C {lab_pin.sym} 840 -180 0 0 {name=l78 lab=b}
C {lab_pin.sym} 880 -150 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 880 -180 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 -60 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -90 0 1 {name=l81 lab=pg}
C {lab_pin.sym} 140 -60 0 0 {name=l82 lab=b}
C {lab_pin.sym} 180 -30 0 1 {name=l83 lab=e2}
C {lab_pin.sym} 180 -60 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -60 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -90 0 1 {name=l85 lab=pg}
C {lab_pin.sym} 240 -60 0 0 {name=l86 lab=b}
C {lab_pin.sym} 280 -30 0 1 {name=l87 lab=e2}
C {lab_pin.sym} 280 -60 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -60 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -90 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 340 -60 0 0 {name=l90 lab=b}
C {lab_pin.sym} 380 -30 0 1 {name=l91 lab=e2}
C {lab_pin.sym} 380 -60 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -60 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -90 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 440 -60 0 0 {name=l94 lab=b}
C {lab_pin.sym} 480 -30 0 1 {name=l95 lab=e2}
C {lab_pin.sym} 480 -60 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 -60 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -90 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 540 -60 0 0 {name=l98 lab=b}
C {lab_pin.sym} 580 -30 0 1 {name=l99 lab=e2}
C {lab_pin.sym} 580 -60 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 -60 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -90 0 1 {name=l101 lab=pg}
C {lab_pin.sym} 640 -60 0 0 {name=l102 lab=b}
C {lab_pin.sym} 680 -30 0 1 {name=l103 lab=e2}
C {lab_pin.sym} 680 -60 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 -60 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 -90 0 1 {name=l105 lab=pg}
C {lab_pin.sym} 740 -60 0 0 {name=l106 lab=b}
C {lab_pin.sym} 780 -30 0 1 {name=l107 lab=e2}
C {lab_pin.sym} 780 -60 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -60 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 -90 0 1 {name=l109 lab=pg}
C {lab_pin.sym} 840 -60 0 0 {name=l110 lab=b}
C {lab_pin.sym} 880 -30 0 1 {name=l111 lab=e2}
C {lab_pin.sym} 880 -60 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 60 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 30 0 1 {name=l113 lab=pg}
C {lab_pin.sym} 140 60 0 0 {name=l114 lab=b}
C {lab_pin.sym} 180 90 0 1 {name=l115 lab=e2}
C {lab_pin.sym} 180 60 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 60 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 30 0 1 {name=l117 lab=pg}
C {lab_pin.sym} 240 60 0 0 {name=l118 lab=b}
C {lab_pin.sym} 280 90 0 1 {name=l119 lab=e2}
C {lab_pin.sym} 280 60 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 60 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 30 0 1 {name=l121 lab=pg}
C {lab_pin.sym} 340 60 0 0 {name=l122 lab=b}
C {lab_pin.sym} 380 90 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 380 60 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 60 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 30 0 1 {name=l125 lab=pg}
C {lab_pin.sym} 440 60 0 0 {name=l126 lab=b}
C {lab_pin.sym} 480 90 0 1 {name=l127 lab=e2}
C {lab_pin.sym} 480 60 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 60 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 30 0 1 {name=l129 lab=pg}
C {lab_pin.sym} 540 60 0 0 {name=l130 lab=b}
C {lab_pin.sym} 580 90 0 1 {name=l131 lab=e2}
C {lab_pin.sym} 580 60 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 60 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 30 0 1 {name=l133 lab=pg}
C {lab_pin.sym} 640 60 0 0 {name=l134 lab=b}
C {lab_pin.sym} 680 90 0 1 {name=l135 lab=e2}
C {lab_pin.sym} 680 60 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 60 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 30 0 1 {name=l137 lab=pg}
C {lab_pin.sym} 740 60 0 0 {name=l138 lab=b}
C {lab_pin.sym} 780 90 0 1 {name=l139 lab=e2}
C {lab_pin.sym} 780 60 0 1 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 60 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 30 0 1 {name=l141 lab=pg}
C {lab_pin.sym} 840 60 0 0 {name=l142 lab=b}
C {lab_pin.sym} 880 90 0 1 {name=l143 lab=e2}
C {lab_pin.sym} 880 60 0 1 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=RE w=1e-6 l=4.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 1 {name=l145 lab=e2}
C {lab_pin.sym} 1100 -70 0 1 {name=l146 lab=vss}
T {Q1: 4 x Nx=1 (separate instances: the HBT mismatch model varies area per instance)} -300 -380 0 0 0.3 0.3 {}
T {Q2: 32 x Nx=1, emitters on e2; R_E rppd 1u wide} 160 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -520 0 0 {name=MP1 l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -490 0 1 {name=l147 lab=b}
C {lab_pin.sym} -320 -520 0 0 {name=l148 lab=pg}
C {lab_pin.sym} -280 -550 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} -280 -520 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -520 0 0 {name=MP2 l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -490 0 1 {name=l151 lab=pg}
C {lab_pin.sym} -120 -520 0 0 {name=l152 lab=pg}
C {lab_pin.sym} -80 -550 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -80 -520 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=MO_ib_t0 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l155 lab=ib_t0}
C {lab_pin.sym} -320 300 0 0 {name=l156 lab=pg}
C {lab_pin.sym} -280 270 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -280 300 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 300 0 0 {name=MO_ib_s1 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 330 0 1 {name=l159 lab=ib_s1}
C {lab_pin.sym} -160 300 0 0 {name=l160 lab=pg}
C {lab_pin.sym} -120 270 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -120 300 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 300 0 0 {name=MO_ib_s2 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 1 {name=l163 lab=ib_s2}
C {lab_pin.sym} 0 300 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 40 270 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 40 300 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 300 0 0 {name=MO_ib_s3 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 330 0 1 {name=l167 lab=ib_s3}
C {lab_pin.sym} 160 300 0 0 {name=l168 lab=pg}
C {lab_pin.sym} 200 270 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 200 300 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 300 0 0 {name=MO_ib_s4 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 330 0 1 {name=l171 lab=ib_s4}
C {lab_pin.sym} 320 300 0 0 {name=l172 lab=pg}
C {lab_pin.sym} 360 270 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 360 300 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MO_ib_s5 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l175 lab=ib_s5}
C {lab_pin.sym} 480 300 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 520 270 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 300 0 0 {name=MO_ib_s6 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l179 lab=ib_s6}
C {lab_pin.sym} 640 300 0 0 {name=l180 lab=pg}
C {lab_pin.sym} 680 270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 680 300 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 300 0 0 {name=MO_ib_s7 l=2u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l183 lab=ib_s7}
C {lab_pin.sym} 800 300 0 0 {name=l184 lab=pg}
C {lab_pin.sym} 840 270 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 840 300 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 300 0 0 {name=MO_ib_bc l=2u w=950u ng=95 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l187 lab=ib_bc}
C {lab_pin.sym} 960 300 0 0 {name=l188 lab=pg}
C {lab_pin.sym} 1000 270 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1000 300 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 300 0 0 {name=MO_ib_bm l=2u w=190u ng=19 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 330 0 1 {name=l191 lab=ib_bm}
C {lab_pin.sym} 1120 300 0 0 {name=l192 lab=pg}
C {lab_pin.sym} 1160 270 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1160 300 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 300 0 0 {name=MO_ib_bf l=2u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l195 lab=ib_bf}
C {lab_pin.sym} 1280 300 0 0 {name=l196 lab=pg}
C {lab_pin.sym} 1320 270 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 300 0 0 {name=MO_ib_l1 l=2u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l199 lab=ib_l1}
C {lab_pin.sym} 1440 300 0 0 {name=l200 lab=pg}
C {lab_pin.sym} 1480 270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1480 300 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 300 0 0 {name=MO_ib_l2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 330 0 1 {name=l203 lab=ib_l2}
C {lab_pin.sym} 1600 300 0 0 {name=l204 lab=pg}
C {lab_pin.sym} 1640 270 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1640 300 0 1 {name=l206 lab=vdd}
T {Output mirrors, L = 2u, 10 uA per 40u (J about 0.5 uA per square at 27 C): saturated down to VSD = 0.25 V} -300 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -520 0 0 {name=MS l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l207 lab=x}
C {lab_pin.sym} 1380 -520 0 0 {name=l208 lab=pg}
C {lab_pin.sym} 1420 -550 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1420 -520 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -360 0 0 {name=MPD l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l211 lab=x}
C {lab_pin.sym} 1380 -360 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1420 -330 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1420 -360 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -520 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l215 lab=y}
C {lab_pin.sym} 1580 -520 0 0 {name=l216 lab=x}
C {lab_pin.sym} 1620 -550 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1620 -520 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -360 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l219 lab=y}
C {lab_pin.sym} 1580 -360 0 0 {name=l220 lab=x}
C {lab_pin.sym} 1620 -330 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1620 -360 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -360 0 0 {name=MNST l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l223 lab=pg}
C {lab_pin.sym} 1780 -360 0 0 {name=l224 lab=y}
C {lab_pin.sym} 1820 -330 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1820 -360 0 1 {name=l226 lab=vss}
T {Start-up (off once MS sources more than MPD sinks)} 1400 -620 0 0 0.3 0.3 {}
C {iopin.sym} -600 -800 0 1 {name=p0 lab=vdd}
C {iopin.sym} -600 -770 0 1 {name=p1 lab=vss}
C {opin.sym} -600 -740 0 1 {name=p2 lab=ib_t0}
C {opin.sym} -600 -710 0 1 {name=p3 lab=ib_s1}
C {opin.sym} -600 -680 0 1 {name=p4 lab=ib_s2}
C {opin.sym} -600 -650 0 1 {name=p5 lab=ib_s3}
C {opin.sym} -600 -620 0 1 {name=p6 lab=ib_s4}
C {opin.sym} -600 -590 0 1 {name=p7 lab=ib_s5}
C {opin.sym} -600 -560 0 1 {name=p8 lab=ib_s6}
C {opin.sym} -600 -530 0 1 {name=p9 lab=ib_s7}
C {opin.sym} -600 -500 0 1 {name=p10 lab=ib_bc}
C {opin.sym} -600 -470 0 1 {name=p11 lab=ib_bm}
C {opin.sym} -600 -440 0 1 {name=p12 lab=ib_bf}
C {opin.sym} -600 -410 0 1 {name=p13 lab=ib_l1}
C {opin.sym} -600 -380 0 1 {name=p14 lab=ib_l2}
