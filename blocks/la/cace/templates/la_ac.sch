v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_ac: differential small-signal gain and -3 dB bandwidth into 20 fF + 10 fF per side. Gain (the passband gain) is the minimum of |H| over 100 MHz - 1 GHz: below 100 MHz the AC analysis of the self-heating npn13G2 model disagrees with the DC transfer slope and with a small-signal transient (the la_ac_tran bench checks the AC against a transient in this band); bandwidth is the highest frequency where |H| falls 3 dB under the passband gain; peaking is the maximum of |H| above 1 GHz over the passband gain. Loop on (it holds the balanced point); 50 ohm source per side.} -600 -700 0 0 0.3 0.3 {}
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
.option keepopinfo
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
Vd d1 d0 dc 0 ac 1
Vdn d1 d dc 0
Ep sp cm d 0 1
En sn cm d 0 -1
Rsp sp inp 50
Rsn sn inn 50
.control
setseed CACE\{iterations\}
reset
* Loop on, as in the wireline mode: it holds the chain near its balanced
* point whatever the (mismatch) offset, and acts below 1 MHz only (la_loop),
* far under the 100 MHz start of the passband.  Its finite DC gain (about
* 50) leaves the output at vout_dc, which the gain here includes.
* the same definitions as la_slice_ac: passband gain = min |H| over
* 100 MHz - 1 GHz, bandwidth = the last fall through 3 dB under it; the
* output DC and the supply current (a fifth column, read by gainfail.tcl)
* from the AC analysis's own operating point (keepopinfo: op1)
ac dec CACE\{points_per_decade=50\} 100e6 100e9
let vout_dc = op1.v(outp)-op1.v(outn)
set vo_s = \"$&vout_dc\"
let ivdd = -1*op1.i(vvdd)
set ivdd_s = \"$&ivdd\"
let g = db(v(outp)-v(outn))
meas ac gmin min g from=100e6 to=1e9
meas ac gmx max g from=1e9 to=100e9
let lim = gmin-3
meas ac bw when g=lim fall=last
let bwg = bw/1e9
let pk = gmx-gmin
wrdata CACE\{simpath\}/bode.txt g
echo $&gmin $&bwg $&pk $vo_s $ivdd_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
