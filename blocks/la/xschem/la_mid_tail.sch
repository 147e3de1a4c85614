v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle-bank tail unit: npn13G2 mirrored from the bank reference on ib, with its rppd emitter degeneration; joins a unit cell on e.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=e}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l_QUc lab=e}
C {lab_pin.sym} 80 200 0 1 {name=l_QUb lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l_QUe lab=ue}
C {lab_pin.sym} 120 200 0 0 {name=l_QUs lab=vss}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RU w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l_RUa lab=ue}
C {lab_pin.sym} 120 330 0 0 {name=l_RUb lab=vss}
