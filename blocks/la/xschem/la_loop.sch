v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC offset loop (wireline mode, the banks at their zero codes: it holds the LA output's DC balance; the controller switches it off for the whole threshold search, because a loop that senses the output cancels any threshold the banks set, and sensing ahead of the middle bank (the published configuration) leaves the offsets of stages 3-7 uncorrected: 0.2-1.1 mV input-referred on 6 seeds, measured).
Sense: the LA output (sp = outp, sn = outn) through series hv PMOS switches MSE1/MSE2 and RF1/RF2, rhigh 3 Mohm each, into CF, a 7.4 pF cmim across gp/gn: a passive low-pass, tau = 2 RF CF = 44 us (3.6 kHz).
Correction: hv NMOS pair MNC2 (gate gp, drain o0p) / MNC1 (gate gn, drain o0n) on a 300 uA tail MNT (30 x ib2): it steers up to +-300 uA differential at the TA0 outputs (about +-12 mV input-referred) at constant total current, so o0 keeps its common mode.  The loop gain is the chain's (o0 to out, about 450) times the pair's gm x 93 ohm (about 0.15): about 50 at DC, and the loop crosses over near L x 3.6 kHz (la_loop measures it at every corner).  No active integrator: the earlier gm-C integrator (PMOS current-source loads beside 2 Mohm) set its output common mode by a current ratio and measured a DC gain of 14 instead of 100 under mismatch, leaving the output saturated for 4 of 12 seeds.
loop_en low: MSE1/MSE2 open the sense path and MSU1/MSU2 pull gp and gn to vdd: no loop gain at all, no floating node, the correction pair splits its tail evenly (o0 common mode unchanged).} -400 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=sp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=sn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=cxp}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=cxn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=loop_en}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=ib2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MSE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l_MSE1_s lab=sp}
C {lab_pin.sym} -20 -300 0 1 {name=l_MSE1_g lab=loop_enb}
C {lab_pin.sym} 20 -270 0 0 {name=l_MSE1_d lab=fp}
C {lab_pin.sym} 20 -300 0 0 {name=l_MSE1_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MSE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l_MSE2_s lab=sn}
C {lab_pin.sym} 180 -300 0 1 {name=l_MSE2_g lab=loop_enb}
C {lab_pin.sym} 220 -270 0 0 {name=l_MSE2_d lab=fn}
C {lab_pin.sym} 220 -300 0 0 {name=l_MSE2_b lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=RF1 w=0.5e-6 l=270e-6 b=3 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l_RF1_p lab=fp}
C {lab_pin.sym} 0 -120 0 0 {name=l_RF1_m lab=gp}
C {sg13g2_pr/rhigh.sym} 200 -150 0 0 {name=RF2 w=0.5e-6 l=270e-6 b=3 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l_RF2_p lab=fn}
C {lab_pin.sym} 200 -120 0 0 {name=l_RF2_m lab=gn}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=CF model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l_CF_p lab=gp}
C {lab_pin.sym} 400 -120 0 0 {name=l_CF_m lab=gn}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MSU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l_MSU1_s lab=vdd}
C {lab_pin.sym} 580 -300 0 1 {name=l_MSU1_g lab=loop_en}
C {lab_pin.sym} 620 -270 0 0 {name=l_MSU1_d lab=gp}
C {lab_pin.sym} 620 -300 0 0 {name=l_MSU1_b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MSU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l_MSU2_s lab=vdd}
C {lab_pin.sym} 780 -300 0 1 {name=l_MSU2_g lab=loop_en}
C {lab_pin.sym} 820 -270 0 0 {name=l_MSU2_d lab=gn}
C {lab_pin.sym} 820 -300 0 0 {name=l_MSU2_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNC1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l_MNC1_d lab=cxn}
C {lab_pin.sym} -20 100 0 1 {name=l_MNC1_g lab=gn}
C {lab_pin.sym} 20 130 0 0 {name=l_MNC1_s lab=sc}
C {lab_pin.sym} 20 100 0 0 {name=l_MNC1_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNC2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l_MNC2_d lab=cxp}
C {lab_pin.sym} 180 100 0 1 {name=l_MNC2_g lab=gp}
C {lab_pin.sym} 220 130 0 0 {name=l_MNC2_s lab=sc}
C {lab_pin.sym} 220 100 0 0 {name=l_MNC2_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=MNT l=2u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l_MNT_d lab=sc}
C {lab_pin.sym} 80 250 0 1 {name=l_MNT_g lab=ib2}
C {lab_pin.sym} 120 280 0 0 {name=l_MNT_s lab=vss}
C {lab_pin.sym} 120 250 0 0 {name=l_MNT_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 250 0 0 {name=MSM l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l_MSM_d lab=ib2}
C {lab_pin.sym} -220 250 0 1 {name=l_MSM_g lab=ib2}
C {lab_pin.sym} -180 280 0 0 {name=l_MSM_s lab=vss}
C {lab_pin.sym} -180 250 0 0 {name=l_MSM_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l_MIP_s lab=vdd}
C {lab_pin.sym} 580 100 0 1 {name=l_MIP_g lab=loop_en}
C {lab_pin.sym} 620 130 0 0 {name=l_MIP_d lab=loop_enb}
C {lab_pin.sym} 620 100 0 0 {name=l_MIP_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l_MIN_d lab=loop_enb}
C {lab_pin.sym} 580 250 0 1 {name=l_MIN_g lab=loop_en}
C {lab_pin.sym} 620 280 0 0 {name=l_MIN_s lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l_MIN_b lab=vss}
