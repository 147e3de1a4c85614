v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amtrell supervisor: power-on reset and brown-out monitor (IHP SG13G2, sg13_hv MOS + npn13G2 ratio comparator)} 0 -260 0 0 0.5 0.5 {}
T {rst_n low = reset.  Falling trip ~1.21 V, rising ~1.25 V, release delay ~5 us; see blocks/supervisor/doc/design.md} 0 -220 0 0 0.3 0.3 {}
T {Divider: tap = VDD*Rb/(Rt+Rb); MH shorts RH while in reset (hysteresis); CT filters the tap} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RT1 w=1e-6 l=54.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l_RT1_0 lab=vdd}
C {lab_pin.sym} 100 30 0 1 {name=l_RT1_1 lab=rt1}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RT2 w=1e-6 l=54.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l_RT2_0 lab=rt1}
C {lab_pin.sym} 320 30 0 1 {name=l_RT2_1 lab=tap}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=RB1 w=1e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l_RB1_0 lab=tap}
C {lab_pin.sym} 540 30 0 1 {name=l_RB1_1 lab=rb1}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=RB2 w=1e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -30 0 1 {name=l_RB2_0 lab=rb1}
C {lab_pin.sym} 760 30 0 1 {name=l_RB2_1 lab=rb2}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=RB3 w=1e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 1 {name=l_RB3_0 lab=rb2}
C {lab_pin.sym} 980 30 0 1 {name=l_RB3_1 lab=rb3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB4 w=1e-6 l=165e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l_RB4_0 lab=rb3}
C {lab_pin.sym} 1200 30 0 1 {name=l_RB4_1 lab=nh}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RH1 w=1e-6 l=224e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l_RH1_0 lab=nh}
C {lab_pin.sym} 1420 30 0 1 {name=l_RH1_1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 0 0 0 {name=MH l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l_MH_0 lab=nh}
C {lab_pin.sym} 1620 0 0 0 {name=l_MH_1 lab=bad}
C {lab_pin.sym} 1660 30 0 1 {name=l_MH_2 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l_MH_3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 170 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 140 0 1 {name=l_CT_0 lab=tap}
C {lab_pin.sym} 100 200 0 1 {name=l_CT_1 lab=vss}
T {Ratio core: QA = 6 units Nx=1, QB = 12 units Nx=4 (area 8:1); R1 = 4 segments, R2 = 8 segments} 0 390 0 0 0.3 0.3 {}
C {npn13G2_ns.sym} 100 460 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 430 0 1 {name=l_QA1_0 lab=c1}
C {lab_pin.sym} 80 460 0 0 {name=l_QA1_1 lab=tap}
C {lab_pin.sym} 120 490 0 1 {name=l_QA1_2 lab=e}
C {lab_pin.sym} 120 460 0 1 {name=l_QA1_3 lab=vss}
C {npn13G2_ns.sym} 320 460 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 430 0 1 {name=l_QA2_0 lab=c1}
C {lab_pin.sym} 300 460 0 0 {name=l_QA2_1 lab=tap}
C {lab_pin.sym} 340 490 0 1 {name=l_QA2_2 lab=e}
C {lab_pin.sym} 340 460 0 1 {name=l_QA2_3 lab=vss}
C {npn13G2_ns.sym} 540 460 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 430 0 1 {name=l_QA3_0 lab=c1}
C {lab_pin.sym} 520 460 0 0 {name=l_QA3_1 lab=tap}
C {lab_pin.sym} 560 490 0 1 {name=l_QA3_2 lab=e}
C {lab_pin.sym} 560 460 0 1 {name=l_QA3_3 lab=vss}
C {npn13G2_ns.sym} 760 460 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 780 430 0 1 {name=l_QA4_0 lab=c1}
C {lab_pin.sym} 740 460 0 0 {name=l_QA4_1 lab=tap}
C {lab_pin.sym} 780 490 0 1 {name=l_QA4_2 lab=e}
C {lab_pin.sym} 780 460 0 1 {name=l_QA4_3 lab=vss}
C {npn13G2_ns.sym} 980 460 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 430 0 1 {name=l_QA5_0 lab=c1}
C {lab_pin.sym} 960 460 0 0 {name=l_QA5_1 lab=tap}
C {lab_pin.sym} 1000 490 0 1 {name=l_QA5_2 lab=e}
C {lab_pin.sym} 1000 460 0 1 {name=l_QA5_3 lab=vss}
C {npn13G2_ns.sym} 1200 460 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 430 0 1 {name=l_QA6_0 lab=c1}
C {lab_pin.sym} 1180 460 0 0 {name=l_QA6_1 lab=tap}
C {lab_pin.sym} 1220 490 0 1 {name=l_QA6_2 lab=e}
C {lab_pin.sym} 1220 460 0 1 {name=l_QA6_3 lab=vss}
C {npn13G2_ns.sym} 1420 460 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1440 430 0 1 {name=l_QB1_0 lab=c2}
C {lab_pin.sym} 1400 460 0 0 {name=l_QB1_1 lab=tap}
C {lab_pin.sym} 1440 490 0 1 {name=l_QB1_2 lab=e2}
C {lab_pin.sym} 1440 460 0 1 {name=l_QB1_3 lab=vss}
C {npn13G2_ns.sym} 1640 460 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1660 430 0 1 {name=l_QB2_0 lab=c2}
C {lab_pin.sym} 1620 460 0 0 {name=l_QB2_1 lab=tap}
C {lab_pin.sym} 1660 490 0 1 {name=l_QB2_2 lab=e2}
C {lab_pin.sym} 1660 460 0 1 {name=l_QB2_3 lab=vss}
C {npn13G2_ns.sym} 100 630 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 600 0 1 {name=l_QB3_0 lab=c2}
C {lab_pin.sym} 80 630 0 0 {name=l_QB3_1 lab=tap}
C {lab_pin.sym} 120 660 0 1 {name=l_QB3_2 lab=e2}
C {lab_pin.sym} 120 630 0 1 {name=l_QB3_3 lab=vss}
C {npn13G2_ns.sym} 320 630 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 340 600 0 1 {name=l_QB4_0 lab=c2}
C {lab_pin.sym} 300 630 0 0 {name=l_QB4_1 lab=tap}
C {lab_pin.sym} 340 660 0 1 {name=l_QB4_2 lab=e2}
C {lab_pin.sym} 340 630 0 1 {name=l_QB4_3 lab=vss}
C {npn13G2_ns.sym} 540 630 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 560 600 0 1 {name=l_QB5_0 lab=c2}
C {lab_pin.sym} 520 630 0 0 {name=l_QB5_1 lab=tap}
C {lab_pin.sym} 560 660 0 1 {name=l_QB5_2 lab=e2}
C {lab_pin.sym} 560 630 0 1 {name=l_QB5_3 lab=vss}
C {npn13G2_ns.sym} 760 630 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 780 600 0 1 {name=l_QB6_0 lab=c2}
C {lab_pin.sym} 740 630 0 0 {name=l_QB6_1 lab=tap}
C {lab_pin.sym} 780 660 0 1 {name=l_QB6_2 lab=e2}
C {lab_pin.sym} 780 630 0 1 {name=l_QB6_3 lab=vss}
C {npn13G2_ns.sym} 980 630 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1000 600 0 1 {name=l_QB7_0 lab=c2}
C {lab_pin.sym} 960 630 0 0 {name=l_QB7_1 lab=tap}
C {lab_pin.sym} 1000 660 0 1 {name=l_QB7_2 lab=e2}
C {lab_pin.sym} 1000 630 0 1 {name=l_QB7_3 lab=vss}
C {npn13G2_ns.sym} 1200 630 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 600 0 1 {name=l_QB8_0 lab=c2}
C {lab_pin.sym} 1180 630 0 0 {name=l_QB8_1 lab=tap}
C {lab_pin.sym} 1220 660 0 1 {name=l_QB8_2 lab=e2}
C {lab_pin.sym} 1220 630 0 1 {name=l_QB8_3 lab=vss}
C {npn13G2_ns.sym} 1420 630 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1440 600 0 1 {name=l_QB9_0 lab=c2}
C {lab_pin.sym} 1400 630 0 0 {name=l_QB9_1 lab=tap}
C {lab_pin.sym} 1440 660 0 1 {name=l_QB9_2 lab=e2}
C {lab_pin.sym} 1440 630 0 1 {name=l_QB9_3 lab=vss}
C {npn13G2_ns.sym} 1640 630 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1660 600 0 1 {name=l_QB10_0 lab=c2}
C {lab_pin.sym} 1620 630 0 0 {name=l_QB10_1 lab=tap}
C {lab_pin.sym} 1660 660 0 1 {name=l_QB10_2 lab=e2}
C {lab_pin.sym} 1660 630 0 1 {name=l_QB10_3 lab=vss}
C {npn13G2_ns.sym} 100 800 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 770 0 1 {name=l_QB11_0 lab=c2}
C {lab_pin.sym} 80 800 0 0 {name=l_QB11_1 lab=tap}
C {lab_pin.sym} 120 830 0 1 {name=l_QB11_2 lab=e2}
C {lab_pin.sym} 120 800 0 1 {name=l_QB11_3 lab=vss}
C {npn13G2_ns.sym} 320 800 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 340 770 0 1 {name=l_QB12_0 lab=c2}
C {lab_pin.sym} 300 800 0 0 {name=l_QB12_1 lab=tap}
C {lab_pin.sym} 340 830 0 1 {name=l_QB12_2 lab=e2}
C {lab_pin.sym} 340 800 0 1 {name=l_QB12_3 lab=vss}
C {sg13g2_pr/rppd.sym} 540 800 0 0 {name=R1a w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 770 0 1 {name=l_R1a_0 lab=e2}
C {lab_pin.sym} 540 830 0 1 {name=l_R1a_1 lab=r1a}
C {sg13g2_pr/rppd.sym} 760 800 0 0 {name=R1b w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 770 0 1 {name=l_R1b_0 lab=r1a}
C {lab_pin.sym} 760 830 0 1 {name=l_R1b_1 lab=r1b}
C {sg13g2_pr/rppd.sym} 980 800 0 0 {name=R1c w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 770 0 1 {name=l_R1c_0 lab=r1b}
C {lab_pin.sym} 980 830 0 1 {name=l_R1c_1 lab=r1c}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R1d w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l_R1d_0 lab=r1c}
C {lab_pin.sym} 1200 830 0 1 {name=l_R1d_1 lab=e}
C {sg13g2_pr/rppd.sym} 1420 800 0 0 {name=R2a w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 770 0 1 {name=l_R2a_0 lab=e}
C {lab_pin.sym} 1420 830 0 1 {name=l_R2a_1 lab=r2a}
C {sg13g2_pr/rppd.sym} 1640 800 0 0 {name=R2b w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 770 0 1 {name=l_R2b_0 lab=r2a}
C {lab_pin.sym} 1640 830 0 1 {name=l_R2b_1 lab=r2b}
C {sg13g2_pr/rppd.sym} 100 970 0 0 {name=R2c w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 940 0 1 {name=l_R2c_0 lab=r2b}
C {lab_pin.sym} 100 1000 0 1 {name=l_R2c_1 lab=r2c}
C {sg13g2_pr/rppd.sym} 320 970 0 0 {name=R2d w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 940 0 1 {name=l_R2d_0 lab=r2c}
C {lab_pin.sym} 320 1000 0 1 {name=l_R2d_1 lab=r2d}
C {sg13g2_pr/rppd.sym} 540 970 0 0 {name=R2e w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 940 0 1 {name=l_R2e_0 lab=r2d}
C {lab_pin.sym} 540 1000 0 1 {name=l_R2e_1 lab=r2e}
C {sg13g2_pr/rppd.sym} 760 970 0 0 {name=R2f w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 940 0 1 {name=l_R2f_0 lab=r2e}
C {lab_pin.sym} 760 1000 0 1 {name=l_R2f_1 lab=r2f}
C {sg13g2_pr/rppd.sym} 980 970 0 0 {name=R2g w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 940 0 1 {name=l_R2g_0 lab=r2f}
C {lab_pin.sym} 980 1000 0 1 {name=l_R2g_1 lab=r2g}
C {sg13g2_pr/rppd.sym} 1200 970 0 0 {name=R2h w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 940 0 1 {name=l_R2h_0 lab=r2g}
C {lab_pin.sym} 1200 1000 0 1 {name=l_R2h_1 lab=vss}
T {Collector loads, 4 segments each (rppd mismatch is per instance)} 0 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 1260 0 0 {name=RC1a w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1230 0 1 {name=l_RC1a_0 lab=vdd}
C {lab_pin.sym} 100 1290 0 1 {name=l_RC1a_1 lab=rc1a}
C {sg13g2_pr/rppd.sym} 320 1260 0 0 {name=RC1b w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1230 0 1 {name=l_RC1b_0 lab=rc1a}
C {lab_pin.sym} 320 1290 0 1 {name=l_RC1b_1 lab=rc1b}
C {sg13g2_pr/rppd.sym} 540 1260 0 0 {name=RC1c w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1230 0 1 {name=l_RC1c_0 lab=rc1b}
C {lab_pin.sym} 540 1290 0 1 {name=l_RC1c_1 lab=rc1c}
C {sg13g2_pr/rppd.sym} 760 1260 0 0 {name=RC1d w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1230 0 1 {name=l_RC1d_0 lab=rc1c}
C {lab_pin.sym} 760 1290 0 1 {name=l_RC1d_1 lab=c1}
C {sg13g2_pr/rppd.sym} 980 1260 0 0 {name=RC2a w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1230 0 1 {name=l_RC2a_0 lab=vdd}
C {lab_pin.sym} 980 1290 0 1 {name=l_RC2a_1 lab=rc2a}
C {sg13g2_pr/rppd.sym} 1200 1260 0 0 {name=RC2b w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1230 0 1 {name=l_RC2b_0 lab=rc2a}
C {lab_pin.sym} 1200 1290 0 1 {name=l_RC2b_1 lab=rc2b}
C {sg13g2_pr/rppd.sym} 1420 1260 0 0 {name=RC2c w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 1230 0 1 {name=l_RC2c_0 lab=rc2b}
C {lab_pin.sym} 1420 1290 0 1 {name=l_RC2c_1 lab=rc2c}
C {sg13g2_pr/rppd.sym} 1640 1260 0 0 {name=RC2d w=1e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1230 0 1 {name=l_RC2d_0 lab=rc2c}
C {lab_pin.sym} 1640 1290 0 1 {name=l_RC2d_1 lab=c2}
T {Bias and comparator: NMOS pair on the collectors, PMOS mirror skewed toward reset; gooda low = reset} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1550 0 0 {name=MP0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1580 0 1 {name=l_MP0_0 lab=nb}
C {lab_pin.sym} 80 1550 0 0 {name=l_MP0_1 lab=vss}
C {lab_pin.sym} 120 1520 0 1 {name=l_MP0_2 lab=vdd}
C {lab_pin.sym} 120 1550 0 1 {name=l_MP0_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1550 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1520 0 1 {name=l_MN0_0 lab=nb}
C {lab_pin.sym} 300 1550 0 0 {name=l_MN0_1 lab=nb}
C {lab_pin.sym} 340 1580 0 1 {name=l_MN0_2 lab=vss}
C {lab_pin.sym} 340 1550 0 1 {name=l_MN0_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1550 0 0 {name=MN1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1520 0 1 {name=l_MN1_0 lab=t}
C {lab_pin.sym} 520 1550 0 0 {name=l_MN1_1 lab=nb}
C {lab_pin.sym} 560 1580 0 1 {name=l_MN1_2 lab=vss}
C {lab_pin.sym} 560 1550 0 1 {name=l_MN1_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1550 0 0 {name=M1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1520 0 1 {name=l_M1_0 lab=gooda}
C {lab_pin.sym} 740 1550 0 0 {name=l_M1_1 lab=c1}
C {lab_pin.sym} 780 1580 0 1 {name=l_M1_2 lab=t}
C {lab_pin.sym} 780 1550 0 1 {name=l_M1_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1550 0 0 {name=M2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1520 0 1 {name=l_M2_0 lab=d2}
C {lab_pin.sym} 960 1550 0 0 {name=l_M2_1 lab=c2}
C {lab_pin.sym} 1000 1580 0 1 {name=l_M2_2 lab=t}
C {lab_pin.sym} 1000 1550 0 1 {name=l_M2_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1550 0 0 {name=M3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1580 0 1 {name=l_M3_0 lab=d2}
C {lab_pin.sym} 1180 1550 0 0 {name=l_M3_1 lab=d2}
C {lab_pin.sym} 1220 1520 0 1 {name=l_M3_2 lab=vdd}
C {lab_pin.sym} 1220 1550 0 1 {name=l_M3_3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 1550 0 0 {name=M4 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 1580 0 1 {name=l_M4_0 lab=gooda}
C {lab_pin.sym} 1400 1550 0 0 {name=l_M4_1 lab=d2}
C {lab_pin.sym} 1440 1520 0 1 {name=l_M4_2 lab=vdd}
C {lab_pin.sym} 1440 1550 0 1 {name=l_M4_3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1550 0 0 {name=MC1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1580 0 1 {name=l_MC1P_0 lab=bad}
C {lab_pin.sym} 1620 1550 0 0 {name=l_MC1P_1 lab=gooda}
C {lab_pin.sym} 1660 1520 0 1 {name=l_MC1P_2 lab=vdd}
C {lab_pin.sym} 1660 1550 0 1 {name=l_MC1P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1720 0 0 {name=MC1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1690 0 1 {name=l_MC1N_0 lab=bad}
C {lab_pin.sym} 80 1720 0 0 {name=l_MC1N_1 lab=gooda}
C {lab_pin.sym} 120 1750 0 1 {name=l_MC1N_2 lab=vss}
C {lab_pin.sym} 120 1720 0 1 {name=l_MC1N_3 lab=vss}
T {Fast-drop detector: CY holds the old supply through MRY (~0.1 us); a drop deeper than |Vth| turns MY on and forces bad} 0 1940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2010 0 0 {name=MRY l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2040 0 1 {name=l_MRY_0 lab=y}
C {lab_pin.sym} 80 2010 0 0 {name=l_MRY_1 lab=vss}
C {lab_pin.sym} 120 1980 0 1 {name=l_MRY_2 lab=vdd}
C {lab_pin.sym} 120 2010 0 1 {name=l_MRY_3 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2010 0 0 {name=MY l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2040 0 1 {name=l_MY_0 lab=bad}
C {lab_pin.sym} 300 2010 0 0 {name=l_MY_1 lab=vdd}
C {lab_pin.sym} 340 1980 0 1 {name=l_MY_2 lab=y}
C {lab_pin.sym} 340 2010 0 1 {name=l_MY_3 lab=y}
C {sg13g2_pr/cap_cmim.sym} 540 2010 0 0 {name=CY model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1980 0 1 {name=l_CY_0 lab=y}
C {lab_pin.sym} 540 2040 0 1 {name=l_CY_1 lab=vss}
T {Delay and output: CD (to vdd) holds dly high on any fast supply step; MDP sets dly while bad; sink MS releases it; rst_n = NOR(rst, bad)} 0 2230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2300 0 0 {name=MC2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2330 0 1 {name=l_MC2P_0 lab=goodb}
C {lab_pin.sym} 80 2300 0 0 {name=l_MC2P_1 lab=bad}
C {lab_pin.sym} 120 2270 0 1 {name=l_MC2P_2 lab=vdd}
C {lab_pin.sym} 120 2300 0 1 {name=l_MC2P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2300 0 0 {name=MC2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2270 0 1 {name=l_MC2N_0 lab=goodb}
C {lab_pin.sym} 300 2300 0 0 {name=l_MC2N_1 lab=bad}
C {lab_pin.sym} 340 2330 0 1 {name=l_MC2N_2 lab=vss}
C {lab_pin.sym} 340 2300 0 1 {name=l_MC2N_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2300 0 0 {name=MDP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2330 0 1 {name=l_MDP_0 lab=dly}
C {lab_pin.sym} 520 2300 0 0 {name=l_MDP_1 lab=goodb}
C {lab_pin.sym} 560 2270 0 1 {name=l_MDP_2 lab=vdd}
C {lab_pin.sym} 560 2300 0 1 {name=l_MDP_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2300 0 0 {name=MS l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2270 0 1 {name=l_MS_0 lab=dly}
C {lab_pin.sym} 740 2300 0 0 {name=l_MS_1 lab=nb}
C {lab_pin.sym} 780 2330 0 1 {name=l_MS_2 lab=vss}
C {lab_pin.sym} 780 2300 0 1 {name=l_MS_3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 2300 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2270 0 1 {name=l_CD_0 lab=vdd}
C {lab_pin.sym} 980 2330 0 1 {name=l_CD_1 lab=dly}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2300 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2330 0 1 {name=l_MI1P_0 lab=rstb}
C {lab_pin.sym} 1180 2300 0 0 {name=l_MI1P_1 lab=dly}
C {lab_pin.sym} 1220 2270 0 1 {name=l_MI1P_2 lab=vdd}
C {lab_pin.sym} 1220 2300 0 1 {name=l_MI1P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 2300 0 0 {name=MI1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 2270 0 1 {name=l_MI1N_0 lab=rstb}
C {lab_pin.sym} 1400 2300 0 0 {name=l_MI1N_1 lab=dly}
C {lab_pin.sym} 1440 2330 0 1 {name=l_MI1N_2 lab=vss}
C {lab_pin.sym} 1440 2300 0 1 {name=l_MI1N_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 2300 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2330 0 1 {name=l_MI2P_0 lab=rst}
C {lab_pin.sym} 1620 2300 0 0 {name=l_MI2P_1 lab=rstb}
C {lab_pin.sym} 1660 2270 0 1 {name=l_MI2P_2 lab=vdd}
C {lab_pin.sym} 1660 2300 0 1 {name=l_MI2P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2470 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2440 0 1 {name=l_MI2N_0 lab=rst}
C {lab_pin.sym} 80 2470 0 0 {name=l_MI2N_1 lab=rstb}
C {lab_pin.sym} 120 2500 0 1 {name=l_MI2N_2 lab=vss}
C {lab_pin.sym} 120 2470 0 1 {name=l_MI2N_3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2470 0 0 {name=MO1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2500 0 1 {name=l_MO1P_0 lab=on1}
C {lab_pin.sym} 300 2470 0 0 {name=l_MO1P_1 lab=bad}
C {lab_pin.sym} 340 2440 0 1 {name=l_MO1P_2 lab=vdd}
C {lab_pin.sym} 340 2470 0 1 {name=l_MO1P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2470 0 0 {name=MO2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 2500 0 1 {name=l_MO2P_0 lab=rst_n}
C {lab_pin.sym} 520 2470 0 0 {name=l_MO2P_1 lab=rst}
C {lab_pin.sym} 560 2440 0 1 {name=l_MO2P_2 lab=on1}
C {lab_pin.sym} 560 2470 0 1 {name=l_MO2P_3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2470 0 0 {name=MO1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2440 0 1 {name=l_MO1N_0 lab=rst_n}
C {lab_pin.sym} 740 2470 0 0 {name=l_MO1N_1 lab=bad}
C {lab_pin.sym} 780 2500 0 1 {name=l_MO1N_2 lab=vss}
C {lab_pin.sym} 780 2470 0 1 {name=l_MO1N_3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2470 0 0 {name=MO2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2440 0 1 {name=l_MO2N_0 lab=rst_n}
C {lab_pin.sym} 960 2470 0 0 {name=l_MO2N_1 lab=rst}
C {lab_pin.sym} 1000 2500 0 1 {name=l_MO2N_2 lab=vss}
C {lab_pin.sym} 1000 2470 0 1 {name=l_MO2N_3 lab=vss}
T {Output pull-down: RPD (2 x rhigh, about 1 Mohm) keeps rst_n low where no MOS conducts (VDD below the MOS thresholds, from 0 V up and in deep dips)} 0 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 2660 0 0 {name=RPD1 w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2630 0 1 {name=l_RPD1_0 lab=rst_n}
C {lab_pin.sym} 100 2690 0 1 {name=l_RPD1_1 lab=rpd}
C {sg13g2_pr/rhigh.sym} 320 2660 0 0 {name=RPD2 w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2630 0 1 {name=l_RPD2_0 lab=rpd}
C {lab_pin.sym} 320 2690 0 1 {name=l_RPD2_1 lab=vss}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -90 0 1 {name=p2 lab=vss}
C {opin.sym} -200 -60 0 0 {name=p3 lab=rst_n}
