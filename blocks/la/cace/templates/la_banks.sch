v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_banks: every code of every bank, the other banks at zero code, offset loop off. A DC sweep of the differential input per code (a window around the predicted threshold, then a fine sweep across the crossing) finds the input-referred threshold of each code; steps, monotonicity, coverage of the coarser bank's step, the coarse range and the common-mode shift of each injection node follow. Line 1 of the result holds the smallest steps, line 2 the largest.} -600 -700 0 0 0.3 0.3 {}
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
.option gmin=1e-13 reltol=1e-4 itl1=1000 itl6=1000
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
Vd d 0 0
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
.control
setseed CACE\{iterations\}
reset
alter Vloop_en dc = 0
set out = CACE\{simpath\}/thresholds.txt
shell rm -f $out
* per bank (index 1..3): name, injection node, zero code, code count, nominal step (V)
set banks = ( coarse middle fine )
set nps = ( x1.xcore.x0p x1.xcore.x2p x1.xcore.x4p )
set nns = ( x1.xcore.x0n x1.xcore.x2n x1.xcore.x4n )
compose zcs values 0 2 16 4
compose ncs values 0 4 32 8
compose sts values 0 20e-3 1e-3 0.2e-3
let th0 = 0
foreach j 1 2 3
  set b = $banks[$j]
  set np = $nps[$j]
  set nn = $nns[$j]
  let zc = zcs[$j]
  let nc = ncs[$j]
  let st = sts[$j]
  foreach dir -1 1
    let c = zc
    let pred = th0
    let win = 1.5*st
    if $j = 1
      let pred = 0
      let win = 15e-3
    end
    while (c >= 0) & (c < nc)
      alter Vcode_$b dc = $&c
* locate the crossing in a window around the predicted threshold, then resolve it
      let lo = pred - win
      let hi = pred + win
      let stp = win/15
      dc Vd $&lo $&hi $&stp
      unlet tc
      meas dc tc when v(outp)=v(outn) cross=1
      let lo = tc - stp
      let hi = tc + stp
      let fs = stp/40
      dc Vd $&lo $&hi $&fs
      unlet th
      meas dc th when v(outp)=v(outn) cross=1
      meas dc yp find v($np) at=th
      meas dc yn find v($nn) at=th
      let thm = th*1000
      let ym = (yp+yn)*500
      echo $b $&c $&thm $&ym >> $out
      if c = zc
        let th0 = th
      end
      let pred = th + $dir*st
      let c = c + $dir
    end
  end
  alter Vcode_$b dc = $&zc
end
shell tclsh $AMTRELL_ROOT/tcl/bank_scan.tcl CACE\{simpath\}/thresholds.txt CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
