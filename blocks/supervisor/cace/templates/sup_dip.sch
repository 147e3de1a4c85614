v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sup_dip: power-on (1 us ramp to VDD), then at 60 us one dip to 'depth' for 'width' with 20 ns edges (ideal source).} -600 -420 0 0 0.3 0.3 {}
T {rst_pulse: rst_n low time after 59 us; rst_n is high when above the larger of VDD/2 (VDD the instantaneous supply) and 0.3 V (the reset level of row rst_low); while VDD < 0.4 V no logic runs, the level is undefined and the last state is held (gaps: such intervals, at most 1).  rst_low: highest rst_n from 0.1 us after VDD falls below 1.10 V} -600 -390 0 0 0.3 0.3 {}
T {to 0.2 us before the release, while VDD >= 0.3 V.  pre: rst_n was released before the dip (1 = yes).  edges: rst_n transitions after 59 us (2 = one clean pulse).} -600 -360 0 0 0.3 0.3 {}
C {supervisor.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=rst_n}
C {devices/vsource.sym} -300 -200 0 0 {name=Vdd value="PWL(0 0 1u CACE\{vdd\} 60u CACE\{vdd\} 60.02u CACE\{depth\} CACE[60.02e-6+CACE\{width\}] CACE\{depth\} CACE[60.04e-6+CACE\{width\}] CACE\{vdd\})"}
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
tran 10n CACE[CACE\{width\}+160e-6] 0 100n
meas tran vpre find v(rst_n) at=59u
let vd = v(vdd)
let thr = 0.5*vd + (0.3 - 0.5*vd)*(vd lt 0.6)
let dd = v(rst_n) - thr
let n = length(time)
let m = n - 1
let ok = ((vd ge 0.4) + (time le 59e-6)) gt 0
let hi = (dd gt 0) * (time gt 59e-6) + (time le 59e-6)
let ok0 = ok[0,n-2]
let ok1 = ok[1,n-1]
let h0 = hi[0,n-2]
let h1 = hi[1,n-1]
let gst = ok0*(1 - ok1)
let gen = (1 - ok0)*ok1
let gaps = floor(mean(gst)*m + 0.5)
let hb = mean(gst*h0)*m
let ha = mean(gen*h1)*m
let nedge = floor(mean(abs(h1 - h0)*ok0*ok1)*m + abs(ha - hb) + 0.5)
let dt = time[1,n-1] - time[0,n-2]
let lowt = mean(dt*(1 - h0)*ok0*ok1)*m*1e6
meas tran tr when dd=0 rise=last td=59u
meas tran tv when v(vdd)=1.10 fall=1 td=59u
let pulse = lowt
let edges = nedge
let pre = vpre gt CACE[0.9*CACE\{vdd\}]
let win = (time gt tv+0.1e-6) * (time lt tr-0.2e-6) * (v(vdd) ge 0.3)
let lowmax = vecmax(v(rst_n)*win)
wrdata CACE\{simpath\}/wave.txt v(vdd) v(rst_n)
echo $&pulse $&lowmax $&edges $&pre $&gaps > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
