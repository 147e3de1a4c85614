v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle-bank unit cell (78 uA PTAT): the steering pair (bp high: the unit current flows from p, else from n) and one tail unit (npn13G2 with its rppd emitter degeneration, mirrored from the bank reference on ib).  A bit of weight 2^k is one unit cell and 2^k-1 tail units (la_mid_tail) on its tail node e: the pair is not repeated, which keeps the capacitance on the stage taps low.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=e}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_QAc lab=p}
C {lab_pin.sym} -20 0 0 1 {name=l_QAb lab=bp}
C {lab_pin.sym} 20 30 0 0 {name=l_QAe lab=e}
C {lab_pin.sym} 20 0 0 0 {name=l_QAs lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l_QBc lab=n}
C {lab_pin.sym} 180 0 0 1 {name=l_QBb lab=bn}
C {lab_pin.sym} 220 30 0 0 {name=l_QBe lab=e}
C {lab_pin.sym} 220 0 0 0 {name=l_QBs lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l_QUc lab=e}
C {lab_pin.sym} 80 200 0 1 {name=l_QUb lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l_QUe lab=ue}
C {lab_pin.sym} 120 200 0 0 {name=l_QUs lab=vss}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RU w=1e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l_RUa lab=ue}
C {lab_pin.sym} 120 330 0 0 {name=l_RUb lab=vss}
