# CACE datasheet of the power-on reset / brown-out supervisor.
# Units: the templates print every figure in the specification table's unit
# (mV, us, uA), which the Tcl fallback writes unchanged.  CACE would scale a
# limit given with a prefixed unit to SI and compare it with that number,
# so the prefixed units are named in the display text and left out of
# `unit` (CACE then compares the numbers as they are).  Limits of
# the spec rows are those of spec/amtrell_spec.yaml (identical; a lint
# compares them); other variables are bench self-checks (edges, pre) whose
# limits live here.  Corners: the Tcl fallback (tcl/run_bench.tcl and
# blocks/supervisor/sup.tcl) takes them from the spec's corner sets and the
# block's measured extremes; CACE runs the typical conditions listed here.
name: supervisor
description: Power-on reset and brown-out supervisor, active-low reset, sg13_hv MOS and npn13G2 ratio comparator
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
  runs: ../../build/cace/supervisor

pins:
  vdd: {description: supply 0-1.65 V (monitored), type: power, direction: inout, Vmin: 0, Vmax: 1.65}
  vss: {description: ground, type: ground, direction: inout}
  rst_n: {description: active-low reset in the VDD domain (low = reset), type: digital, direction: output}

default_conditions:
  vdd: {display: VDD, unit: V, typical: 1.5}
  temperature: {display: T, unit: C, typical: 27}
  corner_hbt: {display: HBT corner, typical: typ}
  corner_res: {display: RES corner, typical: typ}
  corner_cap: {display: CAP corner, typical: typ}
  corner_mos: {display: MOS corner, typical: tt}
  iterations: {display: MC seed, typical: 0}

parameters:
  sup_ramp:
    display: Slow supply ramp 0-1.65-0 V, 45 mV/ms through 1.0-1.45 V (trip points, hysteresis)
    spec:
      bo_rise: {display: Rising trip (reset release), unit: V, maximum: {value: 1.35}}
      bo_fall: {display: Falling trip, unit: V, minimum: {value: 1.10}, maximum: {value: 1.35}}
      bo_hyst: {display: Hysteresis (mV), minimum: {value: 30}}
      rst_low: {display: rst_n while in reset, unit: V, maximum: {value: 0.3}}
      rst_delay: {display: Release delay after the rising trip (us), minimum: {value: 1}, maximum: {value: 100}}
      edges: {display: rst_n crossings over the ramp (2 = no chatter), unit: "-", minimum: {value: 2}, maximum: {value: 2}}
    tool:
      ngspice:
        template: sup_ramp.sch
        format: ascii
        suffix: .data
        variables: [bo_rise, bo_fall, bo_hyst, rst_low, rst_delay, edges]
    conditions:
      vdd: {display: Ramp top, unit: V, enumerate: [1.65]}
      tramp: {display: Ramp time through the trip window 1.0-1.45 V each way, unit: s, enumerate: [10e-3]}

  sup_power:
    display: Fast power-on (10 ns and 1 us ramps) and supply current
    spec:
      sup_idd: {display: Supply current (uA), maximum: {value: 100}}
      rst_delay: {display: Release delay after the rising trip (us), minimum: {value: 1}, maximum: {value: 100}}
      rst_low: {display: rst_n before the release, unit: V, maximum: {value: 0.3}}
      edges: {display: rst_n crossings (1 = one clean release), unit: "-", minimum: {value: 1}, maximum: {value: 1}}
    tool:
      ngspice:
        template: sup_power.sch
        format: ascii
        suffix: .data
        variables: [sup_idd, rst_delay, rst_low, edges]
    conditions:
      tpon: {display: Power-on ramp time, unit: s, enumerate: [10e-9, 1e-6]}

  sup_dip:
    display: Brown-out dips (depth, width) from a released state
    spec:
      rst_pulse: {display: Reset pulse width (us), minimum: {value: 1}}
      rst_low: {display: rst_n while VDD is below 1.10 V and after, unit: V, maximum: {value: 0.3}}
      edges: {display: rst_n crossings from the dip (2 = one clean pulse), unit: "-", minimum: {value: 2}, maximum: {value: 2}}
      pre: {display: Released before the dip, unit: "-", minimum: {value: 1}}
      gaps: {display: Intervals with VDD below 0.4 V (rst_n undefined; the edge count holds for at most one), unit: "-", minimum: {value: any}, maximum: {value: 1}}
    tool:
      ngspice:
        template: sup_dip.sch
        format: ascii
        suffix: .data
        variables: [rst_pulse, rst_low, edges, pre, gaps]
    conditions:
      depth: {display: Dip depth, unit: V, enumerate: [1.05, 0.6, 0]}
      width: {display: Dip width, unit: s, enumerate: [1e-7, 1e-6, 1e-5]}

  sup_glitch:
    display: Short dips (5-50 ns) from a released state - ignored or one full reset pulse, never a runt
    spec:
      gpulse: {display: rst_n low time after the dip (0 = ignored) (us), minimum: {value: any}}
      gedges: {display: rst_n crossings from the dip (0 or 2), unit: "-", minimum: {value: 0}, maximum: {value: 2}}
      gok: {display: Ignored or a full pulse of at least 1 us (1 = yes), unit: "-", minimum: {value: 1}}
      pre: {display: Released before the dip, unit: "-", minimum: {value: 1}}
      gaps: {display: Intervals with VDD below 0.4 V (rst_n undefined; the edge count holds for at most one), unit: "-", minimum: {value: any}, maximum: {value: 1}}
    tool:
      ngspice:
        template: sup_glitch.sch
        format: ascii
        suffix: .data
        variables: [gpulse, gedges, gok, pre, gaps]
    conditions:
      depth: {display: Dip depth, unit: V, enumerate: [1.05, 0]}
      width: {display: Dip width, unit: s, enumerate: [5e-9, 20e-9, 50e-9]}
