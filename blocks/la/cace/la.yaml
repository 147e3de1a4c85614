# CACE datasheet of the limiting amplifier.  Limits are those of
# spec/amtrell_spec.yaml (make spec-lint checks that they are identical);
# corners: the Tcl fallback (tcl/run_bench.tcl) takes them from the spec's
# corner sets; CACE runs the typical conditions listed here.
name: la
description: SiGe limiting amplifier with distributed threshold adjustment, 11.3 Gbps
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: Amtrell
  company: Amtrell open IP
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: netlist
  runs: ../../build/cace/la

pins:
  inp: {description: positive input (50 ohm to vdd), type: signal, direction: input}
  inn: {description: negative input (50 ohm to vdd), type: signal, direction: input}
  outp: {description: positive output, type: signal, direction: output}
  outn: {description: negative output, type: signal, direction: output}
  c0: {description: coarse code bit 0 (offset binary, 2 = zero), type: digital, direction: input}
  c1: {description: coarse code bit 1, type: digital, direction: input}
  m0: {description: middle code bit 0 (offset binary, 16 = zero), type: digital, direction: input}
  m1: {description: middle code bit 1, type: digital, direction: input}
  m2: {description: middle code bit 2, type: digital, direction: input}
  m3: {description: middle code bit 3, type: digital, direction: input}
  m4: {description: middle code bit 4, type: digital, direction: input}
  f0: {description: fine code bit 0 (offset binary, 4 = zero), type: digital, direction: input}
  f1: {description: fine code bit 1, type: digital, direction: input}
  f2: {description: fine code bit 2, type: digital, direction: input}
  loop_en: {description: offset loop enable (high = on), type: digital, direction: input}
  vdd: {description: supply 1.35-1.65 V, type: power, direction: inout, Vmin: 1.35, Vmax: 1.65}
  vss: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {display: VDD, unit: V, typical: 1.5}
  temperature: {display: T, unit: C, typical: 27}
  corner_hbt: {display: HBT corner, typical: typ}
  corner_res: {display: RES corner, typical: typ}
  corner_cap: {display: CAP corner, typical: typ}
  corner_mos: {display: MOS corner, typical: tt}
  iterations: {display: MC seed, typical: 1}

parameters:
  la_ac:
    display: Passband gain and bandwidth at 1.35 V
    spec:
      gain: {display: Passband gain (min of |H| over 100 MHz - 1 GHz), unit: dB, minimum: {value: 50}}
      bw: {display: Bandwidth (highest -3 dB point under the passband gain), unit: GHz, minimum: {value: 7.0}}
      peak: {display: Peaking (max of |H| above 1 GHz over the passband gain), unit: dB, maximum: {value: any}}
      vout_dc: {display: Output DC left by the loop, unit: V, maximum: {value: any}}
    tool:
      ngspice:
        template: la_ac.sch
        format: ascii
        suffix: .data
        variables: [gain, bw, peak, vout_dc]
    conditions:
      vdd: {enumerate: [1.35]}

  la_ac_vdd:
    display: Passband gain and bandwidth at 1.5 and 1.65 V (datasheet; definitions as la_ac)
    spec:
      gain_v: {display: Passband gain, unit: dB, minimum: {value: any}}
      bw_v: {display: Bandwidth, unit: GHz, minimum: {value: any}}
      peak_v: {display: Peaking, unit: dB, maximum: {value: any}}
    tool:
      ngspice:
        template: la_ac.sch
        format: ascii
        suffix: .data
        variables: [gain_v, bw_v, peak_v]
    conditions:
      vdd: {enumerate: [1.5, 1.65]}

  la_ac_tran:
    display: AC gain against a small-signal transient at 300 MHz, 1.35 V (cross-check of the passband)
    spec:
      g_ac: {display: AC gain at freq, unit: dB, minimum: {value: any}}
      g_tran: {display: Transient gain at freq (fundamental of the output over the input), unit: dB, minimum: {value: any}}
      xdiff: {display: "|AC - transient|", unit: dB, maximum: {value: 1.0}}
      vout_pp: {display: Output peak-to-peak (linear range check), unit: mV, maximum: {value: any}}
    tool:
      ngspice:
        template: la_ac_tran.sch
        format: ascii
        suffix: .data
        variables: [g_ac, g_tran, xdiff, vout_pp]
    conditions:
      vdd: {enumerate: [1.35]}
      freq: {display: Frequency, unit: Hz, enumerate: [300e6]}
      vsig: {display: Input amplitude (differential), unit: V, enumerate: [10e-6]}

  la_current:
    display: Supply current
    spec:
      idd: {display: Core current (the driver's termination current excluded), unit: mA, maximum: {value: 30}}
      iterm: {display: Input termination current (the driver's tail current), unit: mA, maximum: {value: any}}
    tool:
      ngspice:
        template: la_current.sch
        format: ascii
        suffix: .data
        variables: [idd, iterm]

  la_vce:
    display: Highest HBT VCE at VDD 1.65 V (every HBT of the netlist)
    spec:
      vce_max: {display: Highest VCE, unit: V, maximum: {value: 1.5}}
      vce_min_on: {display: Lowest VCE of a conducting HBT, unit: V, minimum: {value: any}}
    tool:
      ngspice:
        template: la_vce.sch
        format: ascii
        suffix: .data
        variables: [vce_max, vce_min_on]
    conditions:
      vdd: {enumerate: [1.65]}

  la_vce_sat:
    display: Lowest VCE of a conducting HBT at VDD 1.35 V (saturation margin)
    spec:
      vce_sat_135: {display: Lowest VCE (Ic > 1 uA), unit: V, minimum: {value: 0.1}}
    tool:
      ngspice:
        template: la_vce.sch
        format: ascii
        suffix: .data
        variables: [null, vce_sat_135]
    conditions:
      vdd: {enumerate: [1.35]}

  la_offset:
    display: Input-referred offset, loop on and off
    spec:
      offset_resid: {display: Residual offset (loop on), unit: mV, maximum: {value: 1.0}}
      offset_raw: {display: Offset (loop off), unit: mV, maximum: {value: 12}}
    tool:
      ngspice:
        template: la_offset.sch
        format: ascii
        suffix: .data
        variables: [offset_resid, offset_raw]

  la_noise:
    display: Input-referred noise
    spec:
      noise_in: {display: Input noise, unit: uV, maximum: {value: 356}}
    tool:
      ngspice:
        template: la_noise.sch
        format: ascii
        suffix: .data
        variables: [noise_in]

  la_loop:
    display: Offset-loop cutoff
    spec:
      loop_fc: {display: Loop cutoff, unit: MHz, minimum: {value: 0.005}, maximum: {value: 1.0}}
    tool:
      ngspice:
        template: la_loop.sch
        format: ascii
        suffix: .data
        variables: [loop_fc]

  la_banks:
    display: Threshold banks
    spec:
      step_coarse: {display: Coarse step, unit: mV, minimum: {value: 16}, maximum: {value: 24}}
      step_middle: {display: Middle step, unit: mV, minimum: {value: 0.6}, maximum: {value: 1.6}}
      step_fine: {display: Fine step, unit: mV, minimum: {value: 0.1}, maximum: {value: 0.4}}
      mono_coarse: {display: Coarse monotonic, unit: bool, minimum: {value: 1}}
      mono_middle: {display: Middle monotonic, unit: bool, minimum: {value: 1}}
      mono_fine: {display: Fine monotonic, unit: bool, minimum: {value: 1}}
      cover_middle: {display: Middle range over coarse step, unit: "%", minimum: {value: 100}}
      cover_fine: {display: Fine range over middle step, unit: "%", minimum: {value: 100}}
      range_coarse: {display: Coarse range, unit: mV, minimum: {value: 48}, maximum: {value: 72}}
      cm_shift: {display: CM shift over codes, unit: mV, maximum: {value: 5}}
    tool:
      ngspice:
        template: la_banks.sch
        format: ascii
        suffix: .data
        variables: [step_coarse, step_middle, step_fine, mono_coarse, mono_middle, mono_fine, cover_middle, cover_fine, range_coarse, cm_shift]

  la_eye_sens:
    display: PRBS-7 eye at 5 mVpp-diff
    spec:
      eye_h_sens: {display: Eye height, unit: mV, minimum: {value: 250}}
      eye_w_sens: {display: Eye width, unit: UI, minimum: {value: 0.70}}
      jitter_pp: {display: Jitter pp, unit: UI, maximum: {value: 0.25}}
      swing_sens: {display: Output swing, unit: mVpp-diff, minimum: {value: any}}
    tool:
      ngspice:
        template: la_eye.sch
        format: ascii
        suffix: .data
        variables: [eye_h_sens, eye_w_sens, jitter_pp, swing_sens]
    conditions:
      vin: {display: Input, unit: Vpp-diff, enumerate: [0.005]}

  la_eye_ovl:
    display: PRBS-7 eye at 500 mVpp-diff (overload)
    spec:
      eye_h_ovl: {display: Eye height, unit: mV, minimum: {value: 300}}
      eye_w_ovl: {display: Eye width, unit: UI, minimum: {value: 0.75}}
      jitter_pp: {display: Jitter pp, unit: UI, maximum: {value: 0.25}}
      swing_out: {display: Output swing, unit: mVpp-diff, minimum: {value: 400}}
    tool:
      ngspice:
        template: la_eye.sch
        format: ascii
        suffix: .data
        variables: [eye_h_ovl, eye_w_ovl, jitter_pp, swing_out]
    conditions:
      vin: {display: Input, unit: Vpp-diff, enumerate: [0.5]}

  la_bo:
    display: Operating points as the supply falls from 1.35 V (for the gain-fail supply, blocks/la/gainfail.tcl)
    spec:
      dc_points: {display: Supply points swept, unit: "-", minimum: {value: any}}
    tool:
      ngspice:
        template: la_bo.sch
        format: ascii
        suffix: .data
        variables: [dc_points]
    conditions:
      vdd: {enumerate: [1.35]}
      vdd_step: {display: Supply step, unit: V, typical: 0.02}
      vdd_stop: {display: Lowest supply, unit: V, typical: 1.0}
