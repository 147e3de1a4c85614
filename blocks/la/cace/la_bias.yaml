# la_bias: the PTAT bias cell of the limiting amplifier (issue 4).
# Sub-block datasheet: every variable below is a design target of the cell
# (not a row of spec/amtrell_spec.yaml); tcl/bench.tcl checks the
# minimum/maximum of each spec entry on every run, CACE does the same.
# Values are in base units (A, V, s) or in percent (unit "percent", which
# neither CACE nor the runner scales), so both tools compare the same numbers.
# Corners: the runner gives corner_* / vdd / temperature from the spec's
# corner sets (-set ci, full_mos); la_bias_dc sweeps temperature, VDD and
# the output voltage inside its deck; la_bias_mc loops its seeds inside its
# deck (run it without -mc: it appends _mismatch itself).
name: la_bias
description: PTAT bias cell of the LA (dVbe/rppd core, PMOS output mirrors, start-up)
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: netlist
  runs: runs
parameters:
  la_bias_dc:
    display: Accuracy, VDD sensitivity, overhead, VCE
    description: Output currents against nominal*T/300.15 with I*R_ref normalised to the reference rppd (typ, 27 C); -40/27/125 C x VDD 1.35/1.5/1.65 V x Vout 0.70/1.10 V in the deck
    spec:
      errlo_ib_t0:
        display: ib_t0 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_t0:
        display: ib_t0 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s1:
        display: ib_s1 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s1:
        display: ib_s1 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s2:
        display: ib_s2 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s2:
        display: ib_s2 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s3:
        display: ib_s3 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s3:
        display: ib_s3 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s4:
        display: ib_s4 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s4:
        display: ib_s4 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s5:
        display: ib_s5 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s5:
        display: ib_s5 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s6:
        display: ib_s6 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s6:
        display: ib_s6 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_s7:
        display: ib_s7 (250 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_s7:
        display: ib_s7 (250 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_bc:
        display: ib_bc (237.5 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_bc:
        display: ib_bc (237.5 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_bm:
        display: ib_bm (47.5 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_bm:
        display: ib_bm (47.5 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_bf:
        display: ib_bf (82.5 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_bf:
        display: ib_bf (82.5 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_l1:
        display: ib_l1 (100 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_l1:
        display: ib_l1 (100 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errlo_ib_l2:
        display: ib_l2 (10 uA) lowest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      errhi_ib_l2:
        display: ib_l2 (10 uA) highest error
        unit: percent
        minimum: {value: -3}
        maximum: {value: 3}
      sens_ib_t0:
        display: ib_t0 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s1:
        display: ib_s1 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s2:
        display: ib_s2 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s3:
        display: ib_s3 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s4:
        display: ib_s4 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s5:
        display: ib_s5 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s6:
        display: ib_s6 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_s7:
        display: ib_s7 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_bc:
        display: ib_bc VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_bm:
        display: ib_bm VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_bf:
        display: ib_bf VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_l1:
        display: ib_l1 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      sens_ib_l2:
        display: ib_l2 VDD sensitivity 1.35-1.65 V
        unit: percent
        maximum: {value: 3}
      ovh:
        display: Overhead current at 27 C (supply minus outputs)
        unit: A
        maximum: {value: 1.0e-3}
      vcemax:
        display: Highest HBT VCE (VDD up to 1.65 V)
        unit: V
        maximum: {value: 1.5}
      suoff:
        display: Start-up sense node below VDD (start-up off)
        unit: V
        maximum: {value: 0.2}
    tool:
      ngspice:
        template: la_bias_dc.sch
        format: ascii
        suffix: .data
        variables: [errlo_ib_t0, errhi_ib_t0, errlo_ib_s1, errhi_ib_s1, errlo_ib_s2, errhi_ib_s2, errlo_ib_s3, errhi_ib_s3, errlo_ib_s4, errhi_ib_s4, errlo_ib_s5, errhi_ib_s5, errlo_ib_s6, errhi_ib_s6, errlo_ib_s7, errhi_ib_s7, errlo_ib_bc, errhi_ib_bc, errlo_ib_bm, errhi_ib_bm, errlo_ib_bf, errhi_ib_bf, errlo_ib_l1, errhi_ib_l1, errlo_ib_l2, errhi_ib_l2, sens_ib_t0, sens_ib_s1, sens_ib_s2, sens_ib_s3, sens_ib_s4, sens_ib_s5, sens_ib_s6, sens_ib_s7, sens_ib_bc, sens_ib_bm, sens_ib_bf, sens_ib_l1, sens_ib_l2, ovh, vcemax, suoff]
    conditions:
      corner_hbt: {typical: typ}
      corner_mos: {typical: tt}
      corner_res: {typical: typ}
      corner_cap: {typical: typ}
      iterations: {typical: 0}
  la_bias_mc:
    display: Output-to-output mismatch
    description: mc_runs fixed seeds with the _mismatch models; sigma of each output over the mean of all outputs (the common part, sig_abs, is the core error and is reported only)
    spec:
      sig_ib_t0:
        display: ib_t0 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s1:
        display: ib_s1 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s2:
        display: ib_s2 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s3:
        display: ib_s3 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s4:
        display: ib_s4 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s5:
        display: ib_s5 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s6:
        display: ib_s6 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_s7:
        display: ib_s7 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_bc:
        display: ib_bc mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_bm:
        display: ib_bm mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_bf:
        display: ib_bf mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_l1:
        display: ib_l1 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_ib_l2:
        display: ib_l2 mismatch sigma
        unit: percent
        maximum: {value: 2}
      sig_abs:
        display: Common (absolute) sigma of all outputs
        unit: percent
        typical: {value: any}
    tool:
      ngspice:
        template: la_bias_mc.sch
        format: ascii
        suffix: .data
        variables: [sig_ib_t0, sig_ib_s1, sig_ib_s2, sig_ib_s3, sig_ib_s4, sig_ib_s5, sig_ib_s6, sig_ib_s7, sig_ib_bc, sig_ib_bm, sig_ib_bf, sig_ib_l1, sig_ib_l2, sig_abs]
    conditions:
      corner_hbt: {typical: typ}
      corner_mos: {typical: tt}
      corner_res: {typical: typ}
      corner_cap: {typical: typ}
      iterations: {typical: 0}
      mc_runs: {typical: 30}
  la_bias_start:
    display: Start-up on a supply ramp
    description: Supply ramp 0 -> VDD in tramp; every output above 90 % of nominal (T and rppd scaled) within 5 us of the end of the ramp
    spec:
      t_start:
        display: Time after the ramp to 90 % on every output
        unit: s
        maximum: {value: 5.0e-6}
    tool:
      ngspice:
        template: la_bias_start.sch
        format: ascii
        suffix: .data
        variables: [t_start]
    conditions:
      corner_hbt: {typical: typ}
      corner_mos: {typical: tt}
      corner_res: {typical: typ}
      corner_cap: {typical: typ}
      iterations: {typical: 0}
      tramp: {enumerate: [1.0e-8, 1.0e-6, 1.0e-4]}
  la_bias_zero:
    display: No stable zero-current state
    description: Full supply with the core held off (.ic pg = vdd, b = 0) in the initial operating point, then released
    spec:
      t_start:
        display: Time to 90 % on every output
        unit: s
        maximum: {value: 5.0e-6}
    tool:
      ngspice:
        template: la_bias_zero.sch
        format: ascii
        suffix: .data
        variables: [t_start]
    conditions:
      corner_hbt: {typical: typ}
      corner_mos: {typical: tt}
      corner_res: {typical: typ}
      corner_cap: {typical: typ}
      iterations: {typical: 0}
