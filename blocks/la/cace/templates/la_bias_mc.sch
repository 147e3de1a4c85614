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
C {devices/code_shown.sym} 0 220 0 0 {name=SIM only_toplevel=false value=".lib cornerHBT.lib hbt_CACE\{corner_hbt\}_mismatch
.lib cornerMOShv.lib mos_CACE\{corner_mos\}_mismatch
.lib cornerRES.lib res_CACE\{corner_res\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature=27\}
* gmin 1e-11 S (16 pA at 1.65 V, nothing against uA currents) makes hot-corner transients four times faster;
* gear integration: trapezoidal fails on the cold fast-ramp corners (timestep too small in the HBT loads)
.options gmin=1e-11 method=gear
vdd vdd 0 CACE\{vdd=1.5\}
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
let nmc = CACE\{mc_runs\}
let n_ib_t0 = vector(nmc)
let n_ib_s1 = vector(nmc)
let n_ib_s2 = vector(nmc)
let n_ib_s3 = vector(nmc)
let n_ib_s4 = vector(nmc)
let n_ib_s5 = vector(nmc)
let n_ib_s6 = vector(nmc)
let n_ib_s7 = vector(nmc)
let n_ib_bc = vector(nmc)
let n_ib_bm = vector(nmc)
let n_ib_bf = vector(nmc)
let n_ib_l1 = vector(nmc)
let n_ib_l2 = vector(nmc)
let k = 0
while k < nmc
let seed = k + 1
setseed $&seed
reset
op
let n_ib_t0[k] = i(vl_ib_t0)/250e-6
let n_ib_s1[k] = i(vl_ib_s1)/250e-6
let n_ib_s2[k] = i(vl_ib_s2)/250e-6
let n_ib_s3[k] = i(vl_ib_s3)/250e-6
let n_ib_s4[k] = i(vl_ib_s4)/250e-6
let n_ib_s5[k] = i(vl_ib_s5)/250e-6
let n_ib_s6[k] = i(vl_ib_s6)/250e-6
let n_ib_s7[k] = i(vl_ib_s7)/250e-6
let n_ib_bc[k] = i(vl_ib_bc)/237.5e-6
let n_ib_bm[k] = i(vl_ib_bm)/47.5e-6
let n_ib_bf[k] = i(vl_ib_bf)/82.5e-6
let n_ib_l1[k] = i(vl_ib_l1)/100e-6
let n_ib_l2[k] = i(vl_ib_l2)/10e-6
let k = k + 1
end
* the common part (mean over the outputs, per seed) is the core's error, not output-to-output mismatch
let m = (n_ib_t0 + n_ib_s1 + n_ib_s2 + n_ib_s3 + n_ib_s4 + n_ib_s5 + n_ib_s6 + n_ib_s7 + n_ib_bc + n_ib_bm + n_ib_bf + n_ib_l1 + n_ib_l2)/13
let d = n_ib_t0/m
let sig_ib_t0 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s1/m
let sig_ib_s1 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s2/m
let sig_ib_s2 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s3/m
let sig_ib_s3 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s4/m
let sig_ib_s4 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s5/m
let sig_ib_s5 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s6/m
let sig_ib_s6 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_s7/m
let sig_ib_s7 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_bc/m
let sig_ib_bc = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_bm/m
let sig_ib_bm = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_bf/m
let sig_ib_bf = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_l1/m
let sig_ib_l1 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let d = n_ib_l2/m
let sig_ib_l2 = 100*sqrt(mean((d - mean(d))^2)*nmc/(nmc - 1))
let sig_abs = 100*sqrt(mean((m - mean(m))^2)*nmc/(nmc - 1))/mean(m)
echo $&sig_ib_t0 $&sig_ib_s1 $&sig_ib_s2 $&sig_ib_s3 $&sig_ib_s4 $&sig_ib_s5 $&sig_ib_s6 $&sig_ib_s7 $&sig_ib_bc $&sig_ib_bm $&sig_ib_bf $&sig_ib_l1 $&sig_ib_l2 $&sig_abs > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
T {la_bias_mc: mc_runs fixed seeds (1..mc_runs) with the _mismatch models in one deck; sig = sigma of I_k/I_nom_k over the mean of all outputs (%)} -300 -300 0 0 0.3 0.3 {}
