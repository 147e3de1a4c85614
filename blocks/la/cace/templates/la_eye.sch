v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_eye: PRBS-7 at 11.3 Gbps (two periods after a 30-bit lead-in) into 20 fF + 10 fF per side; vin is the peak-peak differential at the pins. Eye height: the best of 32 sampling phases, lowest one minus highest zero. Jitter: peak-peak spread of the zero-crossing phases; eye width = 1 UI - jitter. Swing: peak-peak differential output.} -600 -700 0 0 0.3 0.3 {}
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
.option klu method=gear reltol=1e-4 itl1=1000 itl2=500 itl6=1000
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
.control
setseed CACE\{iterations\}
reset
tran 5.53125e-12 2.54880e-08 0 5.53125e-12
linearize outp outn
let vo = (v(outp)-v(outn))*1000
wrdata CACE\{simpath\}/eye_wave.txt vo
shell tclsh $AMTRELL_ROOT/tcl/eye_scan.tcl CACE\{simpath\}/eye_wave.txt CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data 496 254 16
.endc
Vcm cm vdd -0.2
Vpat pat 0 PWL(0 0 10p -1 1.6815e-10 -1 1.8585e-10 1 2.5665e-10 1 2.7435e-10 -1 3.4515e-10 -1 3.6285e-10 1 6.1065e-10 1 6.2835e-10 -1 6.9915e-10 -1 7.1685e-10 1 9.6465e-10 1 9.8235e-10 -1 1.1417e-09 -1 1.1594e-09 1 1.3186e-09 1 1.3364e-09 -1 1.4957e-09 -1 1.5134e-09 1 1.5842e-09 1 1.6019e-09 -1 1.6727e-09 -1 1.6904e-09 1 1.7612e-09 1 1.7789e-09 -1 1.8497e-09 -1 1.8674e-09 1 1.9381e-09 1 1.9559e-09 -1 2.0267e-09 -1 2.0444e-09 1 2.6462e-09 1 2.6639e-09 -1 3.1772e-09 -1 3.1949e-09 1 3.2657e-09 1 3.2834e-09 -1 3.7082e-09 -1 3.7258e-09 1 3.8852e-09 1 3.9028e-09 -1 4.2392e-09 -1 4.2568e-09 1 4.3277e-09 1 4.3454e-09 -1 4.4162e-09 -1 4.4338e-09 1 4.5047e-09 1 4.5223e-09 -1 4.7702e-09 -1 4.7878e-09 1 5.1242e-09 1 5.1418e-09 -1 5.3012e-09 -1 5.3188e-09 1 5.3897e-09 1 5.4073e-09 -1 5.6552e-09 -1 5.6728e-09 1 5.7437e-09 1 5.7614e-09 -1 5.8322e-09 -1 5.8498e-09 1 6.0092e-09 1 6.0269e-09 -1 6.1862e-09 -1 6.2038e-09 1 6.4517e-09 1 6.4693e-09 -1 6.5402e-09 -1 6.5579e-09 1 6.6287e-09 1 6.6464e-09 -1 6.7172e-09 -1 6.7348e-09 1 6.8057e-09 1 6.8234e-09 -1 6.9827e-09 -1 7.0003e-09 1 7.4252e-09 1 7.4429e-09 -1 7.5136e-09 -1 7.5314e-09 1 7.6022e-09 1 7.6199e-09 -1 7.9562e-09 -1 7.9739e-09 1 8.2217e-09 1 8.2394e-09 -1 8.4871e-09 -1 8.5049e-09 1 8.5756e-09 1 8.5934e-09 -1 8.7526e-09 -1 8.7704e-09 1 8.8411e-09 1 8.8589e-09 -1 9.0181e-09 -1 9.0359e-09 1 9.1952e-09 1 9.2129e-09 -1 9.2836e-09 -1 9.3014e-09 1 9.4607e-09 1 9.4784e-09 -1 9.5491e-09 -1 9.5669e-09 1 9.6376e-09 1 9.6554e-09 -1 9.7262e-09 -1 9.7439e-09 1 9.9031e-09 1 9.9209e-09 -1 9.9917e-09 -1 1.0009e-08 1 1.0346e-08 1 1.0363e-08 -1 1.0434e-08 -1 1.0452e-08 1 1.0611e-08 1 1.0629e-08 -1 1.0877e-08 -1 1.0894e-08 1 1.1054e-08 1 1.1071e-08 -1 1.1142e-08 -1 1.1160e-08 1 1.1231e-08 1 1.1248e-08 -1 1.1408e-08 -1 1.1425e-08 1 1.1496e-08 1 1.1514e-08 -1 1.1585e-08 -1 1.1602e-08 1 1.1850e-08 1 1.1868e-08 -1 1.1939e-08 -1 1.1956e-08 1 1.2204e-08 1 1.2222e-08 -1 1.2381e-08 -1 1.2399e-08 1 1.2558e-08 1 1.2576e-08 -1 1.2735e-08 -1 1.2753e-08 1 1.2824e-08 1 1.2841e-08 -1 1.2912e-08 -1 1.2930e-08 1 1.3001e-08 1 1.3018e-08 -1 1.3089e-08 -1 1.3107e-08 1 1.3178e-08 1 1.3195e-08 -1 1.3266e-08 -1 1.3284e-08 1 1.3886e-08 1 1.3903e-08 -1 1.4417e-08 -1 1.4434e-08 1 1.4505e-08 1 1.4523e-08 -1 1.4948e-08 -1 1.4965e-08 1 1.5125e-08 1 1.5142e-08 -1 1.5479e-08 -1 1.5496e-08 1 1.5567e-08 1 1.5585e-08 -1 1.5656e-08 -1 1.5673e-08 1 1.5744e-08 1 1.5762e-08 -1 1.6010e-08 -1 1.6027e-08 1 1.6364e-08 1 1.6381e-08 -1 1.6541e-08 -1 1.6558e-08 1 1.6629e-08 1 1.6647e-08 -1 1.6895e-08 -1 1.6912e-08 1 1.6983e-08 1 1.7001e-08 -1 1.7072e-08 -1 1.7089e-08 1 1.7249e-08 1 1.7266e-08 -1 1.7426e-08 -1 1.7443e-08 1 1.7691e-08 1 1.7709e-08 -1 1.7780e-08 -1 1.7797e-08 1 1.7868e-08 1 1.7886e-08 -1 1.7957e-08 -1 1.7974e-08 1 1.8045e-08 1 1.8063e-08 -1 1.8222e-08 -1 1.8240e-08 1 1.8665e-08 1 1.8682e-08 -1 1.8753e-08 -1 1.8771e-08 1 1.8842e-08 1 1.8859e-08 -1 1.9196e-08 -1 1.9213e-08 1 1.9461e-08 1 1.9479e-08 -1 1.9727e-08 -1 1.9744e-08 1 1.9815e-08 1 1.9833e-08 -1 1.9992e-08 -1 2.0010e-08 1 2.0081e-08 1 2.0098e-08 -1 2.0258e-08 -1 2.0275e-08 1 2.0435e-08 1 2.0452e-08 -1 2.0523e-08 -1 2.0541e-08 1 2.0700e-08 1 2.0718e-08 -1 2.0789e-08 -1 2.0806e-08 1 2.0877e-08 1 2.0895e-08 -1 2.0966e-08 -1 2.0983e-08 1 2.1143e-08 1 2.1160e-08 -1 2.1231e-08 -1 2.1249e-08 1 2.1585e-08 1 2.1603e-08 -1 2.1674e-08 -1 2.1691e-08 1 2.1851e-08 1 2.1868e-08 -1 2.2116e-08 -1 2.2134e-08 1 2.2293e-08 1 2.2311e-08 -1 2.2382e-08 -1 2.2399e-08 1 2.2470e-08 1 2.2488e-08 -1 2.2647e-08 -1 2.2665e-08 1 2.2736e-08 1 2.2753e-08 -1 2.2824e-08 -1 2.2842e-08 1 2.3090e-08 1 2.3107e-08 -1 2.3178e-08 -1 2.3196e-08 1 2.3444e-08 1 2.3461e-08 -1 2.3621e-08 -1 2.3638e-08 1 2.3798e-08 1 2.3815e-08 -1 2.3975e-08 -1 2.3992e-08 1 2.4063e-08 1 2.4081e-08 -1 2.4152e-08 -1 2.4169e-08 1 2.4240e-08 1 2.4258e-08 -1 2.4329e-08 -1 2.4346e-08 1 2.4417e-08 1 2.4435e-08 -1 2.4506e-08 -1 2.4523e-08 1 2.5125e-08 1 2.5143e-08 -1)
* EMF of vin x 2 behind 50 ohm per side: vin peak-peak differential at the pins
Ep sp cm pat 0 CACE[CACE\{vin\}/2]
En sn cm pat 0 CACE[-CACE\{vin\}/2]
Rsp sp inp 50
Rsn sn inn 50
"}
