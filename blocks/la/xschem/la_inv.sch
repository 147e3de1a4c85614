v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS inverter (sg13_hv): drives a bank steering base to vdd or vss} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -60 0 1 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 60 0 1 {name=l10 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=vss}
