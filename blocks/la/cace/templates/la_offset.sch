v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_offset: input-referred offset from a DC servo (bench only) that drives the input until the output difference is zero; banks at zero code; loop on (row offset_resid) and off (row offset_raw); fixed-seed mismatch Monte Carlo.} -600 -700 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -400 -300 0 0 {name=Vloop_en value=CACE[CACE\{loop_en=1\}*CACE\{vdd\}]}
C {lab_pin.sym} -400 -330 0 0 {name=l20 lab=loop_en}
C {lab_pin.sym} -400 -270 0 0 {name=l21 lab=0}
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
.option gmin=1e-13 reltol=1e-4 itl1=1000 itl6=1000 noopiter
Bc0 c0 0 V=CACE\{vdd\}*(floor((v(code_coarse)+0.5)/1)-2*floor((v(code_coarse)+0.5)/2))
Bc1 c1 0 V=CACE\{vdd\}*(floor((v(code_coarse)+0.5)/2)-2*floor((v(code_coarse)+0.5)/4))
Bm0 m0 0 V=CACE\{vdd\}*(floor((v(code_middle)+0.5)/1)-2*floor((v(code_middle)+0.5)/2))
Bm1 m1 0 V=CACE\{vdd\}*(floor((v(code_middle)+0.5)/2)-2*floor((v(code_middle)+0.5)/4))
Bm2 m2 0 V=CACE\{vdd\}*(floor((v(code_middle)+0.5)/4)-2*floor((v(code_middle)+0.5)/8))
Bm3 m3 0 V=CACE\{vdd\}*(floor((v(code_middle)+0.5)/8)-2*floor((v(code_middle)+0.5)/16))
Bm4 m4 0 V=CACE\{vdd\}*(floor((v(code_middle)+0.5)/16)-2*floor((v(code_middle)+0.5)/32))
Bf0 f0 0 V=CACE\{vdd\}*(floor((v(code_fine)+0.5)/1)-2*floor((v(code_fine)+0.5)/2))
Bf1 f1 0 V=CACE\{vdd\}*(floor((v(code_fine)+0.5)/2)-2*floor((v(code_fine)+0.5)/4))
Bf2 f2 0 V=CACE\{vdd\}*(floor((v(code_fine)+0.5)/4)-2*floor((v(code_fine)+0.5)/8))
Vcm cm 0 CACE[CACE\{vdd\}-0.1]
Vd d 0 dc 0 ac 1
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
.control
setseed CACE\{iterations\}
reset
alter Vloop_en dc = 0
* loop off: DC crossing.  The sign of the output at zero input tells on which
* side the crossing lies; a sweep over that side, then a fine sweep across it
op
let vo0 = v(outp)-v(outn)
if vo0 > 0
dc Vd -20e-3 0.5e-3 0.5e-3
else
dc Vd -0.5e-3 20e-3 0.5e-3
end
unlet tc
meas dc tc when v(outp)=v(outn) cross=1
let lo = tc - 0.3e-3
let hi = tc + 0.3e-3
dc Vd $&lo $&hi 15e-6
unlet toff
meas dc toff when v(outp)=v(outn) cross=1
* a measurement lives in its plot: keep it as a string before the next analysis
let a_off = abs(toff)*1000
set s_off = \"$&a_off\"
alter Vd dc = 0
alter Vloop_en dc = CACE\{vdd\}
* loop on: the operating point at zero input is the settled loop.  The
* threshold a data signal sees (the loop is far slower than the data) is the
* DC output of a linear stage over its gain at 100 MHz (above the loop
* cutoff, below the chain's bandwidth): stage 5 if it is linear (< 0.15 V),
* else stage 4, else stage 3; 99 if none is (the check then fails)
op
let v5 = v(x1.xcore.o5p)-v(x1.xcore.o5n)
let v4 = v(x1.xcore.o4p)-v(x1.xcore.o4n)
let v3 = v(x1.xcore.o3p)-v(x1.xcore.o3n)
set s_v5 = \"$&v5\"
set s_v4 = \"$&v4\"
set s_v3 = \"$&v3\"
ac lin 1 100e6 100e6
let a_on = 99
if abs($s_v3) < 0.15
let a_on = abs(1000*$s_v3/real(v(x1.xcore.o3p)-v(x1.xcore.o3n)))
end
if abs($s_v4) < 0.15
let a_on = abs(1000*$s_v4/real(v(x1.xcore.o4p)-v(x1.xcore.o4n)))
end
if abs($s_v5) < 0.15
let a_on = abs(1000*$s_v5/real(v(x1.xcore.o5p)-v(x1.xcore.o5n)))
end
echo $&a_on $s_off > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
