v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC offset loop (wireline mode: it holds the threshold at zero with the banks at their zero codes; the controller switches it off for the whole threshold search, because a loop that senses the output cancels any threshold the banks set; sensing ahead of the middle bank instead leaves stage 3-7 offsets uncorrected, measured 0.8-1.8 mV input-referred).
Sense: the LA output through RS (sp = outp, sn = outn), common mode divided to 0.7 x by RDP/RDN for NMOS drain headroom at 1.35 V, differential attenuated by RDD to about 1/70, so that the loop cutoff stays below 1 MHz (gain x attenuation about 15 divides the sense-pair offset).
Integrator: hv NMOS pair MS1/MS2 (80/8 um: large, because the sense offset over the attenuation must stay inside the output swing; 4 uA tail MST = 0.4 ib2); loads are PMOS current sources MP1/MP2 at 0.925 of the pair current (MNR/MPR) in parallel with 2 Mohm rhigh RL1/RL2 to vdd, which carry the rest: the outputs sit about 0.3 V under vdd (headroom for the correction pair) with a DC gain near 100; CI, 15 pF cmim between i1 and i2.
Correction: hv NMOS pair MNC1 (gate i1, drain o0n) / MNC2 (gate i2, drain o0p), 300 uA tail MNT = 30 ib2: it steers up to +-300 uA differential at the TA0 outputs (about +-15 mV input-referred) at constant total current, so o0p/o0n keep their common mode; the NMOS drains sit 0.8 V under o0, unlike a PMOS source from vdd, which would be in triode there.
loop_en low: MSWP/MSWN short i1 to i2, MPC1 = MPC2, no differential correction.} -400 -800 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=sxp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=sxn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=syp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=syn}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=cxp}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=cxn}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=loop_en}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=ib2}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 -300 0 0 {name=RS1 w=0.5e-6 l=34e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l11 lab=syp}
C {lab_pin.sym} -200 -270 0 0 {name=l12 lab=sp}
C {sg13g2_pr/rhigh.sym} -100 -300 0 0 {name=RS2 w=0.5e-6 l=34e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -100 -330 0 0 {name=l13 lab=sxn}
C {lab_pin.sym} -100 -270 0 0 {name=l14 lab=sp}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RS3 w=0.5e-6 l=34e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l15 lab=syn}
C {lab_pin.sym} 0 -270 0 0 {name=l16 lab=sn}
C {sg13g2_pr/rhigh.sym} 100 -300 0 0 {name=RS4 w=0.5e-6 l=34e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l17 lab=sxp}
C {lab_pin.sym} 100 -270 0 0 {name=l18 lab=sn}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=RDP w=0.5e-6 l=39.6e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l19 lab=sp}
C {lab_pin.sym} -300 -70 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 -100 0 0 {name=RDN w=0.5e-6 l=39.6e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -200 -130 0 0 {name=l21 lab=sn}
C {lab_pin.sym} -200 -70 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=RDD w=0.5e-6 l=2.9e-6 b=0 model=rppd body=vss spiceprefix=X m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l23 lab=sp}
C {lab_pin.sym} -100 -70 0 0 {name=l24 lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS1 l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=i1}
C {lab_pin.sym} 20 30 0 0 {name=l26 lab=ss}
C {lab_pin.sym} -20 0 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MS2 l=8u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l29 lab=i2}
C {lab_pin.sym} 220 30 0 0 {name=l30 lab=ss}
C {lab_pin.sym} 180 0 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MST l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l33 lab=ss}
C {lab_pin.sym} 120 180 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 80 150 0 1 {name=l35 lab=ib2}
C {lab_pin.sym} 120 150 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 150 0 0 {name=MSM l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l37 lab=ib2}
C {lab_pin.sym} -180 180 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -220 150 0 1 {name=l39 lab=ib2}
C {lab_pin.sym} -180 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=MNR l=2u w=3.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l41 lab=pr}
C {lab_pin.sym} -180 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -220 300 0 1 {name=l43 lab=ib2}
C {lab_pin.sym} -180 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -150 0 0 {name=MPR l=24u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -180 -120 0 0 {name=l46 lab=pr}
C {lab_pin.sym} -220 -150 0 1 {name=l47 lab=pr}
C {lab_pin.sym} -180 -150 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1 l=24u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l50 lab=i1}
C {lab_pin.sym} -20 -150 0 1 {name=l51 lab=pr}
C {lab_pin.sym} 20 -150 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MP2 l=24u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 220 -120 0 0 {name=l54 lab=i2}
C {lab_pin.sym} 180 -150 0 1 {name=l55 lab=pr}
C {lab_pin.sym} 220 -150 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=RL1 w=0.5e-6 l=170e-6 b=3 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l58 lab=i1}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RL2 w=0.5e-6 l=170e-6 b=3 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l60 lab=i2}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CI model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l61 lab=i1}
C {lab_pin.sym} 400 30 0 0 {name=l62 lab=i2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNC1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l63 lab=cxn}
C {lab_pin.sym} 820 30 0 0 {name=l64 lab=sc}
C {lab_pin.sym} 780 0 0 1 {name=l65 lab=i1}
C {lab_pin.sym} 820 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNC2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l67 lab=cxp}
C {lab_pin.sym} 1020 30 0 0 {name=l68 lab=sc}
C {lab_pin.sym} 980 0 0 1 {name=l69 lab=i2}
C {lab_pin.sym} 1020 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MNT l=2u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l71 lab=sc}
C {lab_pin.sym} 920 180 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 880 150 0 1 {name=l73 lab=ib2}
C {lab_pin.sym} 920 150 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MSWP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l75 lab=i2}
C {lab_pin.sym} 620 -270 0 0 {name=l76 lab=i1}
C {lab_pin.sym} 580 -300 0 1 {name=l77 lab=loop_en}
C {lab_pin.sym} 620 -300 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=MSWN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l79 lab=i1}
C {lab_pin.sym} 620 -420 0 0 {name=l80 lab=i2}
C {lab_pin.sym} 580 -450 0 1 {name=l81 lab=loop_enb}
C {lab_pin.sym} 620 -450 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -450 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 -420 0 0 {name=l84 lab=loop_enb}
C {lab_pin.sym} 780 -450 0 1 {name=l85 lab=loop_en}
C {lab_pin.sym} 820 -450 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -350 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l87 lab=loop_enb}
C {lab_pin.sym} 820 -320 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 780 -350 0 1 {name=l89 lab=loop_en}
C {lab_pin.sym} 820 -350 0 0 {name=l90 lab=vss}
