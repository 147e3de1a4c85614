v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_slice_ac: AC bench of the layout slice (stages 1-2 with one middle-bank unit on stage 2's taps, stage 3 as their load), run on the schematic netlist and on the extracted netlist (runner option -dut). Bias: the transistor-level la_bias cell of the amplifier feeds ib_s1..ib_s3 and ib_bm (ammeters Vm_*); its unused outputs sit on bench sources at the ib_s1 diode voltage. Input common mode: a replica of the amplifier's front end (la_term, la_ta0, the coarse bank at its zero code, the offset loop at balance, all biased by the same la_bias, inputs from 50 ohm sources at VDD - 0.2 V as in la_ac) sets the DC of inp/inn to TA0's output common mode (within 1.2 mV of the whole amplifier's at the ci corners, measured; the loop sense voltage moves it 0.9 mV over 0.2 V); the differential AC is applied at inp/inn by ideal sources. Unit code bp high, bn low (one unit steered to x2p). Stage 3 drives its load inside the amplifier, a la_gs4 stage (biased from ib_s4; its taps and outputs open, the fine bank left out). Gain: the minimum of |v(o2p)-v(o2n)| over 100 MHz - 1 GHz (below 100 MHz the self-heating model's AC disagrees with DC and transient); bandwidth: where |H| falls 3 dB under that gain.} -900 -700 0 0 0.3 0.3 {}
C {la_slice.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -90.0 -70.0 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -90.0 -50.0 0 1 {name=l2 lab=inn}
C {lab_pin.sym} -90.0 -30.0 0 1 {name=l3 lab=bp}
C {lab_pin.sym} -90.0 -10.0 0 1 {name=l4 lab=bn}
C {lab_pin.sym} -90.0 10.0 0 1 {name=l5 lab=sl_s1}
C {lab_pin.sym} -90.0 30.0 0 1 {name=l6 lab=sl_s2}
C {lab_pin.sym} -90.0 50.0 0 1 {name=l7 lab=sl_s3}
C {lab_pin.sym} -90.0 70.0 0 1 {name=l8 lab=sl_bm}
C {lab_pin.sym} 90.0 -70.0 0 0 {name=l9 lab=o2p}
C {lab_pin.sym} 90.0 -50.0 0 0 {name=l10 lab=o2n}
C {lab_pin.sym} 90.0 -30.0 0 0 {name=l11 lab=o3p}
C {lab_pin.sym} 90.0 -10.0 0 0 {name=l12 lab=o3n}
C {lab_pin.sym} -50.0 -120.0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -50.0 120.0 0 1 {name=l14 lab=0}
C {../../xschem/la_bias.sym} -700 0 0 0 {name=xbias}
C {lab_pin.sym} -780.0 -140.0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -780.0 140.0 0 1 {name=l16 lab=0}
C {lab_pin.sym} -620.0 -140.0 0 0 {name=l17 lab=ib_t0}
C {lab_pin.sym} -620.0 -120.0 0 0 {name=l18 lab=ib_s1}
C {lab_pin.sym} -620.0 -100.0 0 0 {name=l19 lab=ib_s2}
C {lab_pin.sym} -620.0 -80.0 0 0 {name=l20 lab=ib_s3}
C {lab_pin.sym} -620.0 -60.0 0 0 {name=l21 lab=ib_s4}
C {lab_pin.sym} -620.0 -40.0 0 0 {name=l22 lab=ib_s5}
C {lab_pin.sym} -620.0 -20.0 0 0 {name=l23 lab=ib_s6}
C {lab_pin.sym} -620.0 0.0 0 0 {name=l24 lab=ib_s7}
C {lab_pin.sym} -620.0 20.0 0 0 {name=l25 lab=ib_bc}
C {lab_pin.sym} -620.0 40.0 0 0 {name=l26 lab=ib_bm}
C {lab_pin.sym} -620.0 60.0 0 0 {name=l27 lab=ib_bf}
C {lab_pin.sym} -620.0 80.0 0 0 {name=l28 lab=ib_l1}
C {lab_pin.sym} -620.0 100.0 0 0 {name=l29 lab=ib_l2}
C {../../xschem/la_term.sym} -700 500 0 0 {name=xterm}
C {lab_pin.sym} -790.0 490.0 0 1 {name=l30 lab=inp_r}
C {lab_pin.sym} -790.0 510.0 0 1 {name=l31 lab=inn_r}
C {lab_pin.sym} -750.0 450.0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -750.0 550.0 0 1 {name=l33 lab=0}
C {../../xschem/la_ta0.sym} -400 500 0 0 {name=xta0}
C {lab_pin.sym} -490.0 470.0 0 1 {name=l34 lab=inp_r}
C {lab_pin.sym} -490.0 490.0 0 1 {name=l35 lab=inn_r}
C {lab_pin.sym} -490.0 510.0 0 1 {name=l36 lab=ib_t0}
C {lab_pin.sym} -310.0 470.0 0 0 {name=l37 lab=o0p}
C {lab_pin.sym} -310.0 490.0 0 0 {name=l38 lab=o0n}
C {lab_pin.sym} -310.0 510.0 0 0 {name=l39 lab=x0p}
C {lab_pin.sym} -310.0 530.0 0 0 {name=l40 lab=x0n}
C {lab_pin.sym} -450.0 430.0 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -450.0 570.0 0 1 {name=l42 lab=0}
C {../../xschem/la_bank_coarse.sym} -100 500 0 0 {name=xbc}
C {lab_pin.sym} -190.0 460.0 0 1 {name=l43 lab=ib_bc}
C {lab_pin.sym} -190.0 480.0 0 1 {name=l44 lab=c0p}
C {lab_pin.sym} -190.0 500.0 0 1 {name=l45 lab=c0n}
C {lab_pin.sym} -190.0 520.0 0 1 {name=l46 lab=c1p}
C {lab_pin.sym} -190.0 540.0 0 1 {name=l47 lab=c1n}
C {lab_pin.sym} -10.0 460.0 0 0 {name=l48 lab=x0p}
C {lab_pin.sym} -10.0 480.0 0 0 {name=l49 lab=x0n}
C {lab_pin.sym} -150.0 420.0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -150.0 580.0 0 1 {name=l51 lab=0}
C {../../xschem/la_loop.sym} 200 500 0 0 {name=xloop}
C {lab_pin.sym} 110.0 450.0 0 1 {name=l52 lab=lsense}
C {lab_pin.sym} 110.0 470.0 0 1 {name=l53 lab=lsense}
C {lab_pin.sym} 110.0 530.0 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 110.0 550.0 0 1 {name=l55 lab=ib_l2}
C {lab_pin.sym} 290.0 450.0 0 0 {name=l56 lab=o0p}
C {lab_pin.sym} 290.0 470.0 0 0 {name=l57 lab=o0n}
C {lab_pin.sym} 150.0 410.0 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 150.0 590.0 0 1 {name=l59 lab=0}
C {../../xschem/la_gs4.sym} 300 0 0 0 {name=xs4}
C {lab_pin.sym} 210.0 -30.0 0 1 {name=l60 lab=o3p}
C {lab_pin.sym} 210.0 -10.0 0 1 {name=l61 lab=o3n}
C {lab_pin.sym} 210.0 10.0 0 1 {name=l62 lab=ib_s4}
C {lab_pin.sym} 390.0 -30.0 0 0 {name=l63 lab=o4p}
C {lab_pin.sym} 390.0 -10.0 0 0 {name=l64 lab=o4n}
C {lab_pin.sym} 390.0 10.0 0 0 {name=l65 lab=x4p}
C {lab_pin.sym} 390.0 30.0 0 0 {name=l66 lab=x4n}
C {lab_pin.sym} 250.0 -70.0 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 250.0 70.0 0 1 {name=l68 lab=0}
C {devices/code_shown.sym} -900 900 0 0 {name=SIM only_toplevel=false value=".lib cornerHBT.lib hbt_CACE\{corner_hbt\}
.lib cornerRES.lib res_CACE\{corner_res\}
.lib cornerCAP.lib cap_CACE\{corner_cap\}
.lib cornerMOShv.lib mos_CACE\{corner_mos\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option klu reltol=1e-4 itl1=1000 itl2=500 itl6=1000
Vvdd vdd 0 CACE\{vdd\}
* la_bias outputs into the slice through ammeters, ib_s4 into the load
* stage 4; the unused outputs on sources at the stage-1 diode voltage
Vm_s1 ib_s1 sl_s1 0
Vm_s2 ib_s2 sl_s2 0
Vm_s3 ib_s3 sl_s3 0
Vm_bm ib_bm sl_bm 0
Eu_s5 ib_s5 0 ib_s1 0 1
Eu_s6 ib_s6 0 ib_s1 0 1
Eu_s7 ib_s7 0 ib_s1 0 1
Eu_bf ib_bf 0 ib_s1 0 1
Eu_l1 ib_l1 0 ib_s1 0 1
* front-end replica: 50 ohm sources with their EMF at vdd - 0.2 V into the
* on-chip terminations (pins at vdd - 0.1 V), coarse bank at its zero code
* (2: bit 1 high, bit 0 low, rail levels as from la_drv), offset loop on
* with both sense inputs at the replica's own output common mode (balance)
Vcmr cmr vdd -0.2
Rsp cmr inp_r 50
Rsn cmr inn_r 50
Vc0p c0p 0 0
Vc0n c0n vdd 0
Vc1p c1p vdd 0
Vc1n c1n 0 0
Bls lsense 0 V=0.5*(v(o0p)+v(o0n))
* slice input: TA0's output common mode plus the differential AC
Bcm cm 0 V=0.5*(v(o0p)+v(o0n))
Vdc d0 0 dc 0
Vd d1 d0 dc 0 ac 1
Vdn d1 d dc 0
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
* middle-bank unit code: steered to x2p
Vbp bp vdd 0
Vbn bn 0 0
.control
op
let vcm = 0.5*(v(inp)+v(inn))
let i_s1 = i(vm_s1)*1e6
let i_s2 = i(vm_s2)*1e6
let i_s3 = i(vm_s3)*1e6
let i_bm = i(vm_bm)*1e6
let vo2 = 0.5*(v(o2p)+v(o2n))
set vcm_s = $&vcm
set i_s1_s = $&i_s1
set i_s2_s = $&i_s2
set i_s3_s = $&i_s3
set i_bm_s = $&i_bm
set vo2_s = $&vo2
ac dec CACE\{points_per_decade=50\} 100e6 100e9
let g = db(v(o2p)-v(o2n))
meas ac gmin min g from=100e6 to=1e9
let lim = gmin-3
meas ac bw when g=lim fall=last
let bwg = bw/1e9
wrdata CACE\{simpath\}/bode.txt g
echo $&gmin $&bwg $vcm_s $i_s1_s $i_s2_s $i_s3_s $i_bm_s $vo2_s > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
