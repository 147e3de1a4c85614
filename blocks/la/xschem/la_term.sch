v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input termination: 50 ohm rppd per side to vdd (the internal VTT). DC-coupled; the LA expects an input common mode of VDD - 0.05 to VDD - 0.15 V (a CML driver into 50 ohm to VDD).} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=4e-6 l=0.500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=inp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RTN w=4e-6 l=0.500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=inn}
