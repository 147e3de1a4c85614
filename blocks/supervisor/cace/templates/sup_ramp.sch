v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sup_ramp: slow supply ramp (ideal source): 0 -> 1.0 V in 1 ms, 1.0 -> 1.45 V over tramp (the trip window), -> 1.65 V in 0.5 ms, hold 0.5 ms, and back the same way.} -600 -420 0 0 0.3 0.3 {}
T {bo_rise / bo_fall: VDD when rst_n crosses 0.6 V up / down.  rst_delay: rst_n release after the comparator's decision (x1.bad).} -600 -390 0 0 0.3 0.3 {}
T {rst_low: highest rst_n before the release (less 0.2 us) and from 0.1 us after the fall, while VDD >= 0.3 V.  edges: rst_n crossings (2 = no chatter).} -600 -360 0 0 0.3 0.3 {}
C {supervisor.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=rst_n}
C {devices/vsource.sym} -300 -200 0 0 {name=Vdd value="PWL(0 0 1e-3 1.0 CACE[1e-3+CACE\{tramp\}] 1.45 CACE[1.5e-3+CACE\{tramp\}] 1.65 CACE[2e-3+CACE\{tramp\}] 1.65 CACE[2.5e-3+CACE\{tramp\}] 1.45 CACE[2.5e-3+2*CACE\{tramp\}] 1.0 CACE[3.5e-3+2*CACE\{tramp\}] 0)"}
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
* gear: the hysteresis snap is regenerative; rshunt (1 Tohm) only aids convergence
.option method=gear rshunt=1e12
.control
setseed CACE\{iterations\}
reset
tran 2u CACE[2*CACE\{tramp\}+3.5e-3] 0 CACE[CACE\{tramp\}/1000]
meas tran trr when v(rst_n)=0.6 rise=1
meas tran tff when v(rst_n)=0.6 fall=1
meas tran vr find v(vdd) when v(rst_n)=0.6 rise=1
meas tran vf find v(vdd) when v(rst_n)=0.6 fall=1
meas tran tcr when v(x1.bad)=0.6 fall=1
let hyst = (vr - vf)*1000
let dly = (trr - tcr)*1e6
let win = ((time lt trr-0.2e-6) + (time gt tff+0.1e-6)) * (v(vdd) ge 0.3)
let lowmax = vecmax(v(rst_n)*win)
let hi = v(rst_n) gt 0.6
let n = length(hi)
let dh = hi[1,n-1] - hi[0,n-2]
let edges = floor(mean(abs(dh))*length(dh)+0.5)
wrdata CACE\{simpath\}/wave.txt v(vdd) v(rst_n)
echo $&vr $&vf $&hyst $&lowmax $&dly $&edges > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
