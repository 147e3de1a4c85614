v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle-bank reference: diode-connected npn13G2 with the same rppd emitter degeneration as each tail unit; the bias current into ib sets the unit current.} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ib}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l_QMc lab=ib}
C {lab_pin.sym} 80 200 0 1 {name=l_QMb lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l_QMe lab=me}
C {lab_pin.sym} 120 200 0 0 {name=l_QMs lab=vss}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RM w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l_RMa lab=me}
C {lab_pin.sym} 120 330 0 0 {name=l_RMb lab=vss}
