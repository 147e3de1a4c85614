v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sup_power: power-on ramp 0 -> VDD in tpon (10 ns or 1 us, ideal source), 150 us run.} -600 -420 0 0 0.3 0.3 {}
T {rst_delay: rst_n release (VDD/2) after VDD is good (crosses the lower of 1.35 V and 0.99 VDD; above every rising trip).  rst_low: highest rst_n before the release (less 0.2 us), VDD >= 0.3 V.} -600 -390 0 0 0.3 0.3 {}
T {sup_idd: supply current, mean over 140-150 us (released, steady).  edges: rst_n crossings (1 = one clean release).} -600 -360 0 0 0.3 0.3 {}
C {supervisor.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=rst_n}
C {devices/vsource.sym} -300 -200 0 0 {name=Vdd value="PWL(0 0 CACE\{tpon\} CACE\{vdd\})"}
C {lab_pin.sym} -300 -230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l5 lab=0}
C {devices/capa.sym} 200 30 0 0 {name=CL value=50f m=1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 200 60 0 0 {name=l7 lab=0}
C {devices/code_shown.sym} -600 150 0 0 {name=SIM only_toplevel=false value=".lib cornerHBT.lib hbt_CACE\{corner_hbt\}
.lib cornerRES.lib res_CACE\{corner_res\}
.lib cornerCAP.lib cap_CACE\{corner_cap\}
.lib cornerMOShv.lib mos_CACE\{corner_mos\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option method=gear rshunt=1e12
.control
setseed CACE\{iterations\}
reset
tran 10n 150u 0 100n
meas tran trr when v(rst_n)=CACE[0.5*CACE\{vdd\}] rise=1
meas tran tcr when v(vdd)=CACE[min(1.35,0.99*CACE\{vdd\})] rise=1
meas tran iavg avg i(Vdd) from=140u to=150u
let idd = -iavg*1e6
let dly = (trr - tcr)*1e6
let win = (time lt trr-0.2e-6) * (v(vdd) ge 0.3)
let lowmax = vecmax(v(rst_n)*win)
let hi = v(rst_n) gt CACE[0.5*CACE\{vdd\}]
let n = length(hi)
let dh = hi[1,n-1] - hi[0,n-2]
let edges = floor(mean(abs(dh))*length(dh)+0.5)
wrdata CACE\{simpath\}/wave.txt v(vdd) v(rst_n)
echo $&idd $&dly $&lowmax $&edges > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
