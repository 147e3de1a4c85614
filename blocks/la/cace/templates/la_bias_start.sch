v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {la_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -140 0 0 {name=lp0 lab=vdd}
C {lab_pin.sym} -80 140 0 0 {name=lp1 lab=0}
C {lab_pin.sym} 80 -140 0 1 {name=lp2 lab=ib_t0}
C {lab_pin.sym} 80 -120 0 1 {name=lp3 lab=ib_s1}
C {lab_pin.sym} 80 -100 0 1 {name=lp4 lab=ib_s2}
C {lab_pin.sym} 80 -80 0 1 {name=lp5 lab=ib_s3}
C {lab_pin.sym} 80 -60 0 1 {name=lp6 lab=ib_s4}
C {lab_pin.sym} 80 -40 0 1 {name=lp7 lab=ib_s5}
C {lab_pin.sym} 80 -20 0 1 {name=lp8 lab=ib_s6}
C {lab_pin.sym} 80 0 0 1 {name=lp9 lab=ib_s7}
C {lab_pin.sym} 80 20 0 1 {name=lp10 lab=ib_bc}
C {lab_pin.sym} 80 40 0 1 {name=lp11 lab=ib_bm}
C {lab_pin.sym} 80 60 0 1 {name=lp12 lab=ib_bf}
C {lab_pin.sym} 80 80 0 1 {name=lp13 lab=ib_l1}
C {lab_pin.sym} 80 100 0 1 {name=lp14 lab=ib_l2}
C {devices/code_shown.sym} 0 220 0 0 {name=SIM only_toplevel=false value=".lib cornerHBT.lib hbt_CACE\{corner_hbt\}
.lib cornerMOShv.lib mos_CACE\{corner_mos\}
.lib cornerRES.lib res_CACE\{corner_res\}
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}
* gmin 1e-11 S (16 pA at 1.65 V, nothing against uA currents) makes hot-corner transients four times faster;
* gear integration: trapezoidal fails on the cold fast-ramp corners (timestep too small in the HBT loads)
.options gmin=1e-11 method=gear
vdd vdd 0 pwl(0 0 CACE\{tramp\} CACE\{vdd=1.5\})
* reference rppd at the corner (same width as R_E): I*R_ref is the figure that must be PTAT
vref nref 0 0.05
xrref nref 0 0 rppd w=1e-6 l=4e-6 b=0 m=1
* consumer loads: a diode-connected npn13G2 Nx=1 per output, 0.15 V rppd under the bank masters
vm_ib_t0 ib_t0 m_ib_t0 0
xq_ib_t0 m_ib_t0 m_ib_t0 0 0 npn13G2 Nx=1
vm_ib_s1 ib_s1 m_ib_s1 0
xq_ib_s1 m_ib_s1 m_ib_s1 0 0 npn13G2 Nx=1
vm_ib_s2 ib_s2 m_ib_s2 0
xq_ib_s2 m_ib_s2 m_ib_s2 0 0 npn13G2 Nx=1
vm_ib_s3 ib_s3 m_ib_s3 0
xq_ib_s3 m_ib_s3 m_ib_s3 0 0 npn13G2 Nx=1
vm_ib_s4 ib_s4 m_ib_s4 0
xq_ib_s4 m_ib_s4 m_ib_s4 0 0 npn13G2 Nx=1
vm_ib_s5 ib_s5 m_ib_s5 0
xq_ib_s5 m_ib_s5 m_ib_s5 0 0 npn13G2 Nx=1
vm_ib_s6 ib_s6 m_ib_s6 0
xq_ib_s6 m_ib_s6 m_ib_s6 0 0 npn13G2 Nx=1
vm_ib_s7 ib_s7 m_ib_s7 0
xq_ib_s7 m_ib_s7 m_ib_s7 0 0 npn13G2 Nx=1
vm_ib_bc ib_bc m_ib_bc 0
xq_ib_bc m_ib_bc m_ib_bc e_ib_bc 0 npn13G2 Nx=1
xr_ib_bc e_ib_bc 0 0 rppd w=1e-6 l=2.15e-6 b=0 m=1
vm_ib_bm ib_bm m_ib_bm 0
xq_ib_bm m_ib_bm m_ib_bm e_ib_bm 0 npn13G2 Nx=1
xr_ib_bm e_ib_bm 0 0 rppd w=1e-6 l=11.27e-6 b=0 m=1
vm_ib_bf ib_bf m_ib_bf 0
xq_ib_bf m_ib_bf m_ib_bf e_ib_bf 0 npn13G2 Nx=1
xr_ib_bf e_ib_bf 0 0 rppd w=1e-6 l=6.7e-6 b=0 m=1
vm_ib_l1 ib_l1 m_ib_l1 0
xq_ib_l1 m_ib_l1 m_ib_l1 0 0 npn13G2 Nx=1
vm_ib_l2 ib_l2 m_ib_l2 0
xq_ib_l2 m_ib_l2 m_ib_l2 0 0 npn13G2 Nx=1
.control
* R0 = the reference rppd (1 um wide, as R_E) at res_typ, 27 C: a second circuit
echo reference rppd typical 27 C > CACE\{simpath\}/rref_CACE\{N\}.cir
echo .lib cornerRES.lib res_typ >> CACE\{simpath\}/rref_CACE\{N\}.cir
echo vref rr 0 0.05 >> CACE\{simpath\}/rref_CACE\{N\}.cir
echo xrref rr 0 0 rppd w=1e-6 l=4e-6 b=0 m=1 >> CACE\{simpath\}/rref_CACE\{N\}.cir
echo .temp 27 >> CACE\{simpath\}/rref_CACE\{N\}.cir
echo .end >> CACE\{simpath\}/rref_CACE\{N\}.cir
source CACE\{simpath\}/rref_CACE\{N\}.cir
op
let r0 = -0.05/i(vref)
set r0v = $&r0
setcirc 2
let tstop = CACE\{tramp\} + 10e-6
let tstep = tstop/4000
let tmax = tstop/1000
tran $&tstep $&tstop 0 $&tmax
let tk = CACE\{temperature=27\} + 273.15
let rrc = -0.05/mean(i(vref))
let tlast = 0
* latest time an output is below 90 % of nominal*T/300.15*R0/R_ref (the end of the run, 10 us, if it never gets there)
let tlast = max(tlast, vecmax(time*(i(vm_ib_t0) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s1) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s2) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s3) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s4) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s5) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s6) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_s7) lt 0.9*250e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_bc) lt 0.9*237.5e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_bm) lt 0.9*47.5e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_bf) lt 0.9*82.5e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_l1) lt 0.9*100e-6*tk/300.15*$r0v/rrc)))
let tlast = max(tlast, vecmax(time*(i(vm_ib_l2) lt 0.9*10e-6*tk/300.15*$r0v/rrc)))
let t_start = tlast - CACE\{tramp\}
echo $&t_start > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
T {la_bias_start: supply ramp 0 -> vdd in tramp; t_start = time after the end of the ramp when every output is above 90 % of nominal (s)} -300 -300 0 0 0.3 0.3 {}
