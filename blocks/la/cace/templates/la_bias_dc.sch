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
vdd vdd 0 CACE\{vdd=1.5\}
* reference rppd at the corner (same width as R_E): I*R_ref is the figure that must be PTAT
vref nref 0 0.05
xrref nref 0 0 rppd w=1e-6 l=4e-6 b=0 m=1
* ideal loads at the output voltage (the interface range is 0.70-1.10 V)
vl_ib_t0 ib_t0 0 0.9
vl_ib_s1 ib_s1 0 0.9
vl_ib_s2 ib_s2 0 0.9
vl_ib_s3 ib_s3 0 0.9
vl_ib_s4 ib_s4 0 0.9
vl_ib_s5 ib_s5 0 0.9
vl_ib_s6 ib_s6 0 0.9
vl_ib_s7 ib_s7 0 0.9
vl_ib_bc ib_bc 0 0.9
vl_ib_bm ib_bm 0 0.9
vl_ib_bf ib_bf 0 0.9
vl_ib_l1 ib_l1 0 0.9
vl_ib_l2 ib_l2 0 0.9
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
* accumulators live in the const plot (indexed, so that each op's new plot does not hide them)
setplot const
let emax_ib_t0 = vector(2)
let emin_ib_t0 = vector(2)
let emax_ib_t0[0] = -1e9
let emin_ib_t0[0] = 1e9
let sens_ib_t0 = vector(2)
let sens_ib_t0[0] = 0
let a_ib_t0 = vector(3)
let emax_ib_s1 = vector(2)
let emin_ib_s1 = vector(2)
let emax_ib_s1[0] = -1e9
let emin_ib_s1[0] = 1e9
let sens_ib_s1 = vector(2)
let sens_ib_s1[0] = 0
let a_ib_s1 = vector(3)
let emax_ib_s2 = vector(2)
let emin_ib_s2 = vector(2)
let emax_ib_s2[0] = -1e9
let emin_ib_s2[0] = 1e9
let sens_ib_s2 = vector(2)
let sens_ib_s2[0] = 0
let a_ib_s2 = vector(3)
let emax_ib_s3 = vector(2)
let emin_ib_s3 = vector(2)
let emax_ib_s3[0] = -1e9
let emin_ib_s3[0] = 1e9
let sens_ib_s3 = vector(2)
let sens_ib_s3[0] = 0
let a_ib_s3 = vector(3)
let emax_ib_s4 = vector(2)
let emin_ib_s4 = vector(2)
let emax_ib_s4[0] = -1e9
let emin_ib_s4[0] = 1e9
let sens_ib_s4 = vector(2)
let sens_ib_s4[0] = 0
let a_ib_s4 = vector(3)
let emax_ib_s5 = vector(2)
let emin_ib_s5 = vector(2)
let emax_ib_s5[0] = -1e9
let emin_ib_s5[0] = 1e9
let sens_ib_s5 = vector(2)
let sens_ib_s5[0] = 0
let a_ib_s5 = vector(3)
let emax_ib_s6 = vector(2)
let emin_ib_s6 = vector(2)
let emax_ib_s6[0] = -1e9
let emin_ib_s6[0] = 1e9
let sens_ib_s6 = vector(2)
let sens_ib_s6[0] = 0
let a_ib_s6 = vector(3)
let emax_ib_s7 = vector(2)
let emin_ib_s7 = vector(2)
let emax_ib_s7[0] = -1e9
let emin_ib_s7[0] = 1e9
let sens_ib_s7 = vector(2)
let sens_ib_s7[0] = 0
let a_ib_s7 = vector(3)
let emax_ib_bc = vector(2)
let emin_ib_bc = vector(2)
let emax_ib_bc[0] = -1e9
let emin_ib_bc[0] = 1e9
let sens_ib_bc = vector(2)
let sens_ib_bc[0] = 0
let a_ib_bc = vector(3)
let emax_ib_bm = vector(2)
let emin_ib_bm = vector(2)
let emax_ib_bm[0] = -1e9
let emin_ib_bm[0] = 1e9
let sens_ib_bm = vector(2)
let sens_ib_bm[0] = 0
let a_ib_bm = vector(3)
let emax_ib_bf = vector(2)
let emin_ib_bf = vector(2)
let emax_ib_bf[0] = -1e9
let emin_ib_bf[0] = 1e9
let sens_ib_bf = vector(2)
let sens_ib_bf[0] = 0
let a_ib_bf = vector(3)
let emax_ib_l1 = vector(2)
let emin_ib_l1 = vector(2)
let emax_ib_l1[0] = -1e9
let emin_ib_l1[0] = 1e9
let sens_ib_l1 = vector(2)
let sens_ib_l1[0] = 0
let a_ib_l1 = vector(3)
let emax_ib_l2 = vector(2)
let emin_ib_l2 = vector(2)
let emax_ib_l2[0] = -1e9
let emin_ib_l2[0] = 1e9
let sens_ib_l2 = vector(2)
let sens_ib_l2[0] = 0
let a_ib_l2 = vector(3)
let acc = vector(3)
let acc[0] = 0
let acc[1] = 0
let acc[2] = 0
foreach t -40 27 125
set temp = $t
foreach vo 0.7 1.1
alter vl_ib_t0 $vo
alter vl_ib_s1 $vo
alter vl_ib_s2 $vo
alter vl_ib_s3 $vo
alter vl_ib_s4 $vo
alter vl_ib_s5 $vo
alter vl_ib_s6 $vo
alter vl_ib_s7 $vo
alter vl_ib_bc $vo
alter vl_ib_bm $vo
alter vl_ib_bf $vo
alter vl_ib_l1 $vo
alter vl_ib_l2 $vo
alter vdd 1.35
op
let tk = $t + 273.15
let rr = -0.05/i(vref)
let isum = 0
let e = 100*(i(vl_ib_t0)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_t0[0] = max(emax_ib_t0[0], e)
let emin_ib_t0[0] = min(emin_ib_t0[0], e)
let a_ib_t0[0] = i(vl_ib_t0)
let isum = isum + i(vl_ib_t0)
let e = 100*(i(vl_ib_s1)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s1[0] = max(emax_ib_s1[0], e)
let emin_ib_s1[0] = min(emin_ib_s1[0], e)
let a_ib_s1[0] = i(vl_ib_s1)
let isum = isum + i(vl_ib_s1)
let e = 100*(i(vl_ib_s2)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s2[0] = max(emax_ib_s2[0], e)
let emin_ib_s2[0] = min(emin_ib_s2[0], e)
let a_ib_s2[0] = i(vl_ib_s2)
let isum = isum + i(vl_ib_s2)
let e = 100*(i(vl_ib_s3)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s3[0] = max(emax_ib_s3[0], e)
let emin_ib_s3[0] = min(emin_ib_s3[0], e)
let a_ib_s3[0] = i(vl_ib_s3)
let isum = isum + i(vl_ib_s3)
let e = 100*(i(vl_ib_s4)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s4[0] = max(emax_ib_s4[0], e)
let emin_ib_s4[0] = min(emin_ib_s4[0], e)
let a_ib_s4[0] = i(vl_ib_s4)
let isum = isum + i(vl_ib_s4)
let e = 100*(i(vl_ib_s5)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s5[0] = max(emax_ib_s5[0], e)
let emin_ib_s5[0] = min(emin_ib_s5[0], e)
let a_ib_s5[0] = i(vl_ib_s5)
let isum = isum + i(vl_ib_s5)
let e = 100*(i(vl_ib_s6)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s6[0] = max(emax_ib_s6[0], e)
let emin_ib_s6[0] = min(emin_ib_s6[0], e)
let a_ib_s6[0] = i(vl_ib_s6)
let isum = isum + i(vl_ib_s6)
let e = 100*(i(vl_ib_s7)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s7[0] = max(emax_ib_s7[0], e)
let emin_ib_s7[0] = min(emin_ib_s7[0], e)
let a_ib_s7[0] = i(vl_ib_s7)
let isum = isum + i(vl_ib_s7)
let e = 100*(i(vl_ib_bc)*rr/(237.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bc[0] = max(emax_ib_bc[0], e)
let emin_ib_bc[0] = min(emin_ib_bc[0], e)
let a_ib_bc[0] = i(vl_ib_bc)
let isum = isum + i(vl_ib_bc)
let e = 100*(i(vl_ib_bm)*rr/(47.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bm[0] = max(emax_ib_bm[0], e)
let emin_ib_bm[0] = min(emin_ib_bm[0], e)
let a_ib_bm[0] = i(vl_ib_bm)
let isum = isum + i(vl_ib_bm)
let e = 100*(i(vl_ib_bf)*rr/(82.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bf[0] = max(emax_ib_bf[0], e)
let emin_ib_bf[0] = min(emin_ib_bf[0], e)
let a_ib_bf[0] = i(vl_ib_bf)
let isum = isum + i(vl_ib_bf)
let e = 100*(i(vl_ib_l1)*rr/(100e-6*$r0v*tk/300.15) - 1)
let emax_ib_l1[0] = max(emax_ib_l1[0], e)
let emin_ib_l1[0] = min(emin_ib_l1[0], e)
let a_ib_l1[0] = i(vl_ib_l1)
let isum = isum + i(vl_ib_l1)
let e = 100*(i(vl_ib_l2)*rr/(10e-6*$r0v*tk/300.15) - 1)
let emax_ib_l2[0] = max(emax_ib_l2[0], e)
let emin_ib_l2[0] = min(emin_ib_l2[0], e)
let a_ib_l2[0] = i(vl_ib_l2)
let isum = isum + i(vl_ib_l2)
* overhead (acc 0) at 27 C only; HBT VCE (acc 1): Q1 (c = b), Q2 (c = pg, e = e2); start-up off (acc 2): x near vdd
let acc[0] = max(acc[0], (abs($t - 27) lt 0.5)*(-i(vdd) - isum))
let acc[1] = max(acc[1], max(v(x1.b), v(x1.pg) - v(x1.e2)))
let acc[2] = max(acc[2], 1.35 - v(x1.x))
alter vdd 1.5
op
let tk = $t + 273.15
let rr = -0.05/i(vref)
let isum = 0
let e = 100*(i(vl_ib_t0)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_t0[0] = max(emax_ib_t0[0], e)
let emin_ib_t0[0] = min(emin_ib_t0[0], e)
let a_ib_t0[1] = i(vl_ib_t0)
let isum = isum + i(vl_ib_t0)
let e = 100*(i(vl_ib_s1)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s1[0] = max(emax_ib_s1[0], e)
let emin_ib_s1[0] = min(emin_ib_s1[0], e)
let a_ib_s1[1] = i(vl_ib_s1)
let isum = isum + i(vl_ib_s1)
let e = 100*(i(vl_ib_s2)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s2[0] = max(emax_ib_s2[0], e)
let emin_ib_s2[0] = min(emin_ib_s2[0], e)
let a_ib_s2[1] = i(vl_ib_s2)
let isum = isum + i(vl_ib_s2)
let e = 100*(i(vl_ib_s3)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s3[0] = max(emax_ib_s3[0], e)
let emin_ib_s3[0] = min(emin_ib_s3[0], e)
let a_ib_s3[1] = i(vl_ib_s3)
let isum = isum + i(vl_ib_s3)
let e = 100*(i(vl_ib_s4)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s4[0] = max(emax_ib_s4[0], e)
let emin_ib_s4[0] = min(emin_ib_s4[0], e)
let a_ib_s4[1] = i(vl_ib_s4)
let isum = isum + i(vl_ib_s4)
let e = 100*(i(vl_ib_s5)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s5[0] = max(emax_ib_s5[0], e)
let emin_ib_s5[0] = min(emin_ib_s5[0], e)
let a_ib_s5[1] = i(vl_ib_s5)
let isum = isum + i(vl_ib_s5)
let e = 100*(i(vl_ib_s6)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s6[0] = max(emax_ib_s6[0], e)
let emin_ib_s6[0] = min(emin_ib_s6[0], e)
let a_ib_s6[1] = i(vl_ib_s6)
let isum = isum + i(vl_ib_s6)
let e = 100*(i(vl_ib_s7)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s7[0] = max(emax_ib_s7[0], e)
let emin_ib_s7[0] = min(emin_ib_s7[0], e)
let a_ib_s7[1] = i(vl_ib_s7)
let isum = isum + i(vl_ib_s7)
let e = 100*(i(vl_ib_bc)*rr/(237.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bc[0] = max(emax_ib_bc[0], e)
let emin_ib_bc[0] = min(emin_ib_bc[0], e)
let a_ib_bc[1] = i(vl_ib_bc)
let isum = isum + i(vl_ib_bc)
let e = 100*(i(vl_ib_bm)*rr/(47.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bm[0] = max(emax_ib_bm[0], e)
let emin_ib_bm[0] = min(emin_ib_bm[0], e)
let a_ib_bm[1] = i(vl_ib_bm)
let isum = isum + i(vl_ib_bm)
let e = 100*(i(vl_ib_bf)*rr/(82.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bf[0] = max(emax_ib_bf[0], e)
let emin_ib_bf[0] = min(emin_ib_bf[0], e)
let a_ib_bf[1] = i(vl_ib_bf)
let isum = isum + i(vl_ib_bf)
let e = 100*(i(vl_ib_l1)*rr/(100e-6*$r0v*tk/300.15) - 1)
let emax_ib_l1[0] = max(emax_ib_l1[0], e)
let emin_ib_l1[0] = min(emin_ib_l1[0], e)
let a_ib_l1[1] = i(vl_ib_l1)
let isum = isum + i(vl_ib_l1)
let e = 100*(i(vl_ib_l2)*rr/(10e-6*$r0v*tk/300.15) - 1)
let emax_ib_l2[0] = max(emax_ib_l2[0], e)
let emin_ib_l2[0] = min(emin_ib_l2[0], e)
let a_ib_l2[1] = i(vl_ib_l2)
let isum = isum + i(vl_ib_l2)
* overhead (acc 0) at 27 C only; HBT VCE (acc 1): Q1 (c = b), Q2 (c = pg, e = e2); start-up off (acc 2): x near vdd
let acc[0] = max(acc[0], (abs($t - 27) lt 0.5)*(-i(vdd) - isum))
let acc[1] = max(acc[1], max(v(x1.b), v(x1.pg) - v(x1.e2)))
let acc[2] = max(acc[2], 1.5 - v(x1.x))
alter vdd 1.65
op
let tk = $t + 273.15
let rr = -0.05/i(vref)
let isum = 0
let e = 100*(i(vl_ib_t0)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_t0[0] = max(emax_ib_t0[0], e)
let emin_ib_t0[0] = min(emin_ib_t0[0], e)
let a_ib_t0[2] = i(vl_ib_t0)
let isum = isum + i(vl_ib_t0)
let e = 100*(i(vl_ib_s1)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s1[0] = max(emax_ib_s1[0], e)
let emin_ib_s1[0] = min(emin_ib_s1[0], e)
let a_ib_s1[2] = i(vl_ib_s1)
let isum = isum + i(vl_ib_s1)
let e = 100*(i(vl_ib_s2)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s2[0] = max(emax_ib_s2[0], e)
let emin_ib_s2[0] = min(emin_ib_s2[0], e)
let a_ib_s2[2] = i(vl_ib_s2)
let isum = isum + i(vl_ib_s2)
let e = 100*(i(vl_ib_s3)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s3[0] = max(emax_ib_s3[0], e)
let emin_ib_s3[0] = min(emin_ib_s3[0], e)
let a_ib_s3[2] = i(vl_ib_s3)
let isum = isum + i(vl_ib_s3)
let e = 100*(i(vl_ib_s4)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s4[0] = max(emax_ib_s4[0], e)
let emin_ib_s4[0] = min(emin_ib_s4[0], e)
let a_ib_s4[2] = i(vl_ib_s4)
let isum = isum + i(vl_ib_s4)
let e = 100*(i(vl_ib_s5)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s5[0] = max(emax_ib_s5[0], e)
let emin_ib_s5[0] = min(emin_ib_s5[0], e)
let a_ib_s5[2] = i(vl_ib_s5)
let isum = isum + i(vl_ib_s5)
let e = 100*(i(vl_ib_s6)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s6[0] = max(emax_ib_s6[0], e)
let emin_ib_s6[0] = min(emin_ib_s6[0], e)
let a_ib_s6[2] = i(vl_ib_s6)
let isum = isum + i(vl_ib_s6)
let e = 100*(i(vl_ib_s7)*rr/(250e-6*$r0v*tk/300.15) - 1)
let emax_ib_s7[0] = max(emax_ib_s7[0], e)
let emin_ib_s7[0] = min(emin_ib_s7[0], e)
let a_ib_s7[2] = i(vl_ib_s7)
let isum = isum + i(vl_ib_s7)
let e = 100*(i(vl_ib_bc)*rr/(237.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bc[0] = max(emax_ib_bc[0], e)
let emin_ib_bc[0] = min(emin_ib_bc[0], e)
let a_ib_bc[2] = i(vl_ib_bc)
let isum = isum + i(vl_ib_bc)
let e = 100*(i(vl_ib_bm)*rr/(47.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bm[0] = max(emax_ib_bm[0], e)
let emin_ib_bm[0] = min(emin_ib_bm[0], e)
let a_ib_bm[2] = i(vl_ib_bm)
let isum = isum + i(vl_ib_bm)
let e = 100*(i(vl_ib_bf)*rr/(82.5e-6*$r0v*tk/300.15) - 1)
let emax_ib_bf[0] = max(emax_ib_bf[0], e)
let emin_ib_bf[0] = min(emin_ib_bf[0], e)
let a_ib_bf[2] = i(vl_ib_bf)
let isum = isum + i(vl_ib_bf)
let e = 100*(i(vl_ib_l1)*rr/(100e-6*$r0v*tk/300.15) - 1)
let emax_ib_l1[0] = max(emax_ib_l1[0], e)
let emin_ib_l1[0] = min(emin_ib_l1[0], e)
let a_ib_l1[2] = i(vl_ib_l1)
let isum = isum + i(vl_ib_l1)
let e = 100*(i(vl_ib_l2)*rr/(10e-6*$r0v*tk/300.15) - 1)
let emax_ib_l2[0] = max(emax_ib_l2[0], e)
let emin_ib_l2[0] = min(emin_ib_l2[0], e)
let a_ib_l2[2] = i(vl_ib_l2)
let isum = isum + i(vl_ib_l2)
* overhead (acc 0) at 27 C only; HBT VCE (acc 1): Q1 (c = b), Q2 (c = pg, e = e2); start-up off (acc 2): x near vdd
let acc[0] = max(acc[0], (abs($t - 27) lt 0.5)*(-i(vdd) - isum))
let acc[1] = max(acc[1], max(v(x1.b), v(x1.pg) - v(x1.e2)))
let acc[2] = max(acc[2], 1.65 - v(x1.x))
let sens_ib_t0[0] = max(sens_ib_t0[0], 100*abs(a_ib_t0[2] - a_ib_t0[0])/a_ib_t0[1])
let sens_ib_s1[0] = max(sens_ib_s1[0], 100*abs(a_ib_s1[2] - a_ib_s1[0])/a_ib_s1[1])
let sens_ib_s2[0] = max(sens_ib_s2[0], 100*abs(a_ib_s2[2] - a_ib_s2[0])/a_ib_s2[1])
let sens_ib_s3[0] = max(sens_ib_s3[0], 100*abs(a_ib_s3[2] - a_ib_s3[0])/a_ib_s3[1])
let sens_ib_s4[0] = max(sens_ib_s4[0], 100*abs(a_ib_s4[2] - a_ib_s4[0])/a_ib_s4[1])
let sens_ib_s5[0] = max(sens_ib_s5[0], 100*abs(a_ib_s5[2] - a_ib_s5[0])/a_ib_s5[1])
let sens_ib_s6[0] = max(sens_ib_s6[0], 100*abs(a_ib_s6[2] - a_ib_s6[0])/a_ib_s6[1])
let sens_ib_s7[0] = max(sens_ib_s7[0], 100*abs(a_ib_s7[2] - a_ib_s7[0])/a_ib_s7[1])
let sens_ib_bc[0] = max(sens_ib_bc[0], 100*abs(a_ib_bc[2] - a_ib_bc[0])/a_ib_bc[1])
let sens_ib_bm[0] = max(sens_ib_bm[0], 100*abs(a_ib_bm[2] - a_ib_bm[0])/a_ib_bm[1])
let sens_ib_bf[0] = max(sens_ib_bf[0], 100*abs(a_ib_bf[2] - a_ib_bf[0])/a_ib_bf[1])
let sens_ib_l1[0] = max(sens_ib_l1[0], 100*abs(a_ib_l1[2] - a_ib_l1[0])/a_ib_l1[1])
let sens_ib_l2[0] = max(sens_ib_l2[0], 100*abs(a_ib_l2[2] - a_ib_l2[0])/a_ib_l2[1])
end
end
setplot const
let ovh = acc[0]
let vcemax = acc[1]
let suoff = acc[2]
let lo_ib_t0 = emin_ib_t0[0]
let hi_ib_t0 = emax_ib_t0[0]
let s_ib_t0 = sens_ib_t0[0]
let lo_ib_s1 = emin_ib_s1[0]
let hi_ib_s1 = emax_ib_s1[0]
let s_ib_s1 = sens_ib_s1[0]
let lo_ib_s2 = emin_ib_s2[0]
let hi_ib_s2 = emax_ib_s2[0]
let s_ib_s2 = sens_ib_s2[0]
let lo_ib_s3 = emin_ib_s3[0]
let hi_ib_s3 = emax_ib_s3[0]
let s_ib_s3 = sens_ib_s3[0]
let lo_ib_s4 = emin_ib_s4[0]
let hi_ib_s4 = emax_ib_s4[0]
let s_ib_s4 = sens_ib_s4[0]
let lo_ib_s5 = emin_ib_s5[0]
let hi_ib_s5 = emax_ib_s5[0]
let s_ib_s5 = sens_ib_s5[0]
let lo_ib_s6 = emin_ib_s6[0]
let hi_ib_s6 = emax_ib_s6[0]
let s_ib_s6 = sens_ib_s6[0]
let lo_ib_s7 = emin_ib_s7[0]
let hi_ib_s7 = emax_ib_s7[0]
let s_ib_s7 = sens_ib_s7[0]
let lo_ib_bc = emin_ib_bc[0]
let hi_ib_bc = emax_ib_bc[0]
let s_ib_bc = sens_ib_bc[0]
let lo_ib_bm = emin_ib_bm[0]
let hi_ib_bm = emax_ib_bm[0]
let s_ib_bm = sens_ib_bm[0]
let lo_ib_bf = emin_ib_bf[0]
let hi_ib_bf = emax_ib_bf[0]
let s_ib_bf = sens_ib_bf[0]
let lo_ib_l1 = emin_ib_l1[0]
let hi_ib_l1 = emax_ib_l1[0]
let s_ib_l1 = sens_ib_l1[0]
let lo_ib_l2 = emin_ib_l2[0]
let hi_ib_l2 = emax_ib_l2[0]
let s_ib_l2 = sens_ib_l2[0]
echo $&lo_ib_t0 $&hi_ib_t0 $&lo_ib_s1 $&hi_ib_s1 $&lo_ib_s2 $&hi_ib_s2 $&lo_ib_s3 $&hi_ib_s3 $&lo_ib_s4 $&hi_ib_s4 $&lo_ib_s5 $&hi_ib_s5 $&lo_ib_s6 $&hi_ib_s6 $&lo_ib_s7 $&hi_ib_s7 $&lo_ib_bc $&hi_ib_bc $&lo_ib_bm $&hi_ib_bm $&lo_ib_bf $&hi_ib_bf $&lo_ib_l1 $&hi_ib_l1 $&lo_ib_l2 $&hi_ib_l2 $&s_ib_t0 $&s_ib_s1 $&s_ib_s2 $&s_ib_s3 $&s_ib_s4 $&s_ib_s5 $&s_ib_s6 $&s_ib_s7 $&s_ib_bc $&s_ib_bm $&s_ib_bf $&s_ib_l1 $&s_ib_l2 $&ovh $&vcemax $&suoff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
T {la_bias_dc: at the corner's HBT/MOS/rppd models the deck sweeps -40/27/125 C, VDD 1.35/1.5/1.65 V and output voltage 0.70/1.10 V itself.} -300 -300 0 0 0.3 0.3 {}
T {errlo/errhi = lowest/highest of I*R_ref/(I_nom*R0*T/300.15) - 1 (%); sens = |I(1.65)-I(1.35)|/I(1.5) (%); ovh = supply minus output currents at 27 C} -300 -270 0 0 0.3 0.3 {}
