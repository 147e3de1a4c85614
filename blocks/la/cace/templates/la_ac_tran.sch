v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_ac_tran: cross-check of the AC analysis in the passband. The AC gain at freq (default 300 MHz) is held against the gain of a small-signal transient at the same frequency: a sine of vsig (default 10 uV, the output stays within a few tens of mV: linear) on the la_ac set-up (loop on, 50 ohm source per side, 20 fF + 10 fF per output side), four periods after the operating point, the gain from the fundamental of the output over the last two periods (Fourier integrals). The two must agree within the la_ac_tran datasheet limit (xdiff). Below 100 MHz they do not (the npn13G2 self-heating model), which is why la_ac takes the passband gain over 100 MHz - 1 GHz.} -600 -700 0 0 0.3 0.3 {}
C {la.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 90.0 -120.0 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 90.0 -100.0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} -50.0 -160.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -50.0 160.0 0 1 {name=l4 lab=0}
C {lab_pin.sym} -90.0 120.0 0 1 {name=l5 lab=loop_en}
C {lab_pin.sym} -90.0 -120.0 0 1 {name=l6 lab=inp}
C {lab_pin.sym} -90.0 -100.0 0 1 {name=l7 lab=inn}
C {lab_pin.sym} -90.0 -80.0 0 1 {name=l8 lab=c0}
C {lab_pin.sym} -90.0 -60.0 0 1 {name=l9 lab=c1}
C {lab_pin.sym} -90.0 -40.0 0 1 {name=l10 lab=m0}
C {lab_pin.sym} -90.0 -20.0 0 1 {name=l11 lab=m1}
C {lab_pin.sym} -90.0 0.0 0 1 {name=l12 lab=m2}
C {lab_pin.sym} -90.0 20.0 0 1 {name=l13 lab=m3}
C {lab_pin.sym} -90.0 40.0 0 1 {name=l14 lab=m4}
C {lab_pin.sym} -90.0 60.0 0 1 {name=l15 lab=f0}
C {lab_pin.sym} -90.0 80.0 0 1 {name=l16 lab=f1}
C {lab_pin.sym} -90.0 100.0 0 1 {name=l17 lab=f2}
C {devices/vsource.sym} -500 -300 0 0 {name=Vvdd value=CACE\{vdd\}}
C {lab_pin.sym} -500 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -500 -270 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=Vloop_en value=CACE[(CACE\{loop_en=1\}-1)*CACE\{vdd\}]}
C {lab_pin.sym} -400 -330 0 0 {name=l20 lab=loop_en}
C {lab_pin.sym} -400 -270 0 0 {name=l21 lab=vdd}
C {devices/vsource.sym} -300 -300 0 0 {name=Vcode_coarse value=CACE\{code_coarse=2\}}
C {lab_pin.sym} -300 -330 0 0 {name=l22 lab=code_coarse}
C {lab_pin.sym} -300 -270 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -220 -300 0 0 {name=Vcode_middle value=CACE\{code_middle=16\}}
C {lab_pin.sym} -220 -330 0 0 {name=l24 lab=code_middle}
C {lab_pin.sym} -220 -270 0 0 {name=l25 lab=0}
C {devices/vsource.sym} -140 -300 0 0 {name=Vcode_fine value=CACE\{code_fine=4\}}
C {lab_pin.sym} -140 -330 0 0 {name=l26 lab=code_fine}
C {lab_pin.sym} -140 -270 0 0 {name=l27 lab=0}
C {devices/capa.sym} 300 -100 0 0 {name=CLP value=30f m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 300 -70 0 0 {name=l29 lab=0}
C {devices/capa.sym} 400 -100 0 0 {name=CLN value=30f m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 400 -70 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} -600 200 0 0 {name=SIM only_toplevel=false value=".lib cornerHBT.lib hbt_CACE\{corner_hbt\}
.lib cornerRES.lib res_CACE\{corner_res\}
.lib cornerCAP.lib cap_CACE\{corner_cap\}
.lib cornerMOShv.lib mos_CACE\{corner_mos\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option klu reltol=1e-4 itl1=1000 itl2=500 itl6=1000
Bc0 c0 0 V=v(vdd)*(floor((v(code_coarse)+0.5)/1)-2*floor((v(code_coarse)+0.5)/2))
Bc1 c1 0 V=v(vdd)*(floor((v(code_coarse)+0.5)/2)-2*floor((v(code_coarse)+0.5)/4))
Bm0 m0 0 V=v(vdd)*(floor((v(code_middle)+0.5)/1)-2*floor((v(code_middle)+0.5)/2))
Bm1 m1 0 V=v(vdd)*(floor((v(code_middle)+0.5)/2)-2*floor((v(code_middle)+0.5)/4))
Bm2 m2 0 V=v(vdd)*(floor((v(code_middle)+0.5)/4)-2*floor((v(code_middle)+0.5)/8))
Bm3 m3 0 V=v(vdd)*(floor((v(code_middle)+0.5)/8)-2*floor((v(code_middle)+0.5)/16))
Bm4 m4 0 V=v(vdd)*(floor((v(code_middle)+0.5)/16)-2*floor((v(code_middle)+0.5)/32))
Bf0 f0 0 V=v(vdd)*(floor((v(code_fine)+0.5)/1)-2*floor((v(code_fine)+0.5)/2))
Bf1 f1 0 V=v(vdd)*(floor((v(code_fine)+0.5)/2)-2*floor((v(code_fine)+0.5)/4))
Bf2 f2 0 V=v(vdd)*(floor((v(code_fine)+0.5)/4)-2*floor((v(code_fine)+0.5)/8))
* input driver: a 50 ohm source per side (CML driver or TIA) with its EMF at
* vdd - 0.2 V; with the on-chip 50 ohm terminations to vdd the pins sit at
* vdd - 0.1 V (spec vcm_in_drop); v(inp) - v(inn) = v(d) = Vdc + Vd - Vdn
* (Vdc a DC offset, Vd swept and AC, Vdn swept: a sweep that starts at zero
* reaches either side in ascending order)
Vcm cm vdd -0.2
Vdc d0 0 dc 0
Vd d1 d0 dc 0 ac 1 sin(0 CACE\{vsig=10e-6\} CACE\{freq=300e6\})
Vdn d1 d dc 0
Ep sp cm d 0 1
En sn cm d 0 -1
Rsp sp inp 50
Rsn sn inn 50
.control
setseed CACE\{iterations\}
reset
* four periods at a step of a 100th of a period; the fundamental of the
* output over the last two (Fourier integrals: a DC offset, a slow drift
* and harmonics drop out), over the input amplitude
tran CACE[1.0/CACE\{freq=300e6\}/100] CACE[4.0/CACE\{freq=300e6\}] 0 CACE[1.0/CACE\{freq=300e6\}/100]
let vo = v(outp)-v(outn)
let vs = vo*sin(2*pi*CACE\{freq=300e6\}*time)
let vc = vo*cos(2*pi*CACE\{freq=300e6\}*time)
meas tran is integ vs from=CACE[2.0/CACE\{freq=300e6\}] to=CACE[4.0/CACE\{freq=300e6\}]
meas tran ic integ vc from=CACE[2.0/CACE\{freq=300e6\}] to=CACE[4.0/CACE\{freq=300e6\}]
meas tran vmx max vo from=CACE[2.0/CACE\{freq=300e6\}] to=CACE[4.0/CACE\{freq=300e6\}]
meas tran vmn min vo from=CACE[2.0/CACE\{freq=300e6\}] to=CACE[4.0/CACE\{freq=300e6\}]
let amp = CACE\{freq=300e6\}*sqrt(is*is+ic*ic)
let gtr = db(amp/CACE\{vsig=10e-6\})
let vpp = (vmx-vmn)*1e3
set gtr_s = \"$&gtr\"
set vpp_s = \"$&vpp\"
ac lin 1 CACE\{freq=300e6\} CACE\{freq=300e6\}
let gv = db(v(outp)-v(outn))
let gac = gv
let xd = abs($gtr_s - gac)
echo $&gac $gtr_s $&xd $vpp_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
