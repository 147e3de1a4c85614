# CACE datasheet of the layout slice of the limiting amplifier (stages 1-2,
# one middle-bank unit, stage 3 as load): the bench that runs on the
# schematic netlist and on the extracted netlist (blocks/la/slice_pex.mk).
# The slice's bandwidth budget is not a row of spec/amtrell_spec.yaml: the
# flow (blocks/la/pex/slice_pex.tcl) derives it from the bw row and the
# amplifier's stage count, so no limit is typed here.
name: la_slice
description: LA layout slice, stages 1-2 loaded by stage 3, with one middle-bank unit
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: netlist
  runs: ../../build/cace/la_slice

pins:
  inp: {description: positive input (from TA0 in the amplifier), type: signal, direction: input}
  inn: {description: negative input, type: signal, direction: input}
  bp: {description: middle-bank unit code, positive, type: digital, direction: input}
  bn: {description: middle-bank unit code, negative, type: digital, direction: input}
  ib_s1: {description: stage 1 bias current (la_bias), type: signal, direction: input}
  ib_s2: {description: stage 2 bias current (la_bias), type: signal, direction: input}
  ib_s3: {description: stage 3 bias current (la_bias), type: signal, direction: input}
  ib_bm: {description: middle-bank reference current (la_bias), type: signal, direction: input}
  o2p: {description: stage 2 positive output, type: signal, direction: output}
  o2n: {description: stage 2 negative output, type: signal, direction: output}
  o3p: {description: stage 3 positive output (load stage), type: signal, direction: output}
  o3n: {description: stage 3 negative output (load stage), type: signal, direction: output}
  vdd: {description: supply, type: power, direction: inout, Vmin: 1.35, Vmax: 1.65}
  vss: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {display: VDD, unit: V, typical: 1.5}
  temperature: {display: T, unit: C, typical: 27}
  corner_hbt: {display: HBT corner, typical: typ}
  corner_res: {display: RES corner, typical: typ}
  corner_cap: {display: CAP corner, typical: typ}
  corner_mos: {display: MOS corner, typical: tt}

parameters:
  la_slice_ac:
    display: Slice gain and bandwidth at 1.35 V (o2p - o2n)
    spec:
      slice_gain: {display: Gain (minimum over 100 MHz - 1 GHz), unit: dB, minimum: {value: any}}
      slice_bw: {display: Bandwidth (-3 dB under the gain), unit: GHz, minimum: {value: any}}
      slice_vcm: {display: Input common mode (TA0 output), unit: V, maximum: {value: any}}
      slice_ib_s1: {display: Stage 1 bias from la_bias, unit: uA, maximum: {value: any}}
      slice_ib_s2: {display: Stage 2 bias from la_bias, unit: uA, maximum: {value: any}}
      slice_ib_s3: {display: Stage 3 bias from la_bias, unit: uA, maximum: {value: any}}
      slice_ib_bm: {display: Bank reference from la_bias, unit: uA, maximum: {value: any}}
      slice_vo2: {display: Stage 2 output common mode, unit: V, maximum: {value: any}}
    tool:
      ngspice:
        template: la_slice_ac.sch
        format: ascii
        suffix: .data
        variables: [slice_gain, slice_bw, slice_vcm, slice_ib_s1, slice_ib_s2, slice_ib_s3, slice_ib_bm, slice_vo2]
    conditions:
      vdd: {enumerate: [1.35]}
