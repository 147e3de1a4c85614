# Deliverables of the specification (the requirements' milestones, hand-over
# views, planted faults and phase 2 options), one line each.  built: yes
# needs `check`: the make target(s) of `make test` that prove it; tcl/unmet.tcl
# fails when such a target is not in make test, and lists every deliverable
# with built: no on the list of unmet items.
# kind: analysis | bench | cell | layout | view | flow | fault | option
deliverables:
  # ---- milestone 1: hand analysis and the fixed table
  - {id: spec_table, kind: analysis, what: "specification table with the requirement's figure beside each limit", built: yes, check: [spec-lint, check-cases]}
  - {id: hand_analysis, kind: analysis, what: "Tcl-driven ngspice hand analysis (doc/milestone1.md), short form in CI", built: yes, check: [analysis-short]}
  # ---- milestone 2: schematics and benches (rows of the table are held by the checker)
  - {id: la_schematic, kind: cell, what: "LA schematic: TA0, seven gain stages, three banks, offset loop, PTAT bias", built: yes, check: [la-ci]}
  - {id: la_bias_cell, kind: cell, what: "PTAT bias cell with start-up, its own datasheet", built: yes, check: [la-bias-test]}
  - {id: sup_schematic, kind: cell, what: "supervisor schematic", built: yes, check: [sup-test]}
  - {id: bench_la_ac, kind: bench, what: "AC gain and bandwidth at 1.35 V over the ci corners", built: yes, check: [la-ci]}
  - {id: bench_la_loop, kind: bench, what: "offset-loop cutoff", built: yes, check: [la-ci]}
  - {id: bench_la_xcheck, kind: bench, what: "AC gain held against a small-signal transient at 300 MHz (and a 10 MHz control that must disagree)", built: yes, check: [la-ci]}
  - {id: bench_la_gain_mc, kind: bench, what: "LA gain Monte Carlo at 1.35 V, mc_ci fixed seeds (the joint yield's input)", built: yes, check: [la-ci]}
  - {id: bench_la_gainfail, kind: bench, what: "supply at which the LA gain falls to its limit (the falling trip's floor)", built: yes, check: [la-ci]}
  - {id: bench_la_eye, kind: bench, what: "PRBS-7 eye, 5 mVpp-diff and overload", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_la_banks, kind: bench, what: "bank step, monotonicity, coverage and output common mode over every code", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_la_offset, kind: bench, what: "offset, loop off and on, Monte Carlo", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_la_vce, kind: bench, what: "VCE of every HBT up to 1.65 V", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_la_current, kind: bench, what: "core supply current", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_la_noise, kind: bench, what: "input-referred noise", built: no, note: "bench exists (make la-test), not in CI"}
  - {id: bench_sup, kind: bench, what: "supervisor slow ramp, power-on, dips and short dips", built: yes, check: [sup-test]}
  - {id: yield_joint, kind: bench, what: "joint yield at 1.35 V: LA gain and trip point per seed", built: yes, check: [sup-test]}
  - {id: mc_200, kind: flow, what: "200-run Monte Carlo through make (la-mc, sup-mc)", built: no, note: "targets exist, not run or checked"}
  # ---- milestone 3: co-simulation
  - {id: ctrl_rtl, kind: cell, what: "controller RTL with Icarus cases and a Python reference", built: yes, check: [ctrl-test]}
  - {id: ctrl_cosim, kind: flow, what: "d_cosim co-simulation with the transistor-level LA and supervisor", built: yes, check: [cosim-short]}
  # ---- milestone 4: layout and hand-over
  - {id: layout_library, kind: layout, what: "device cells and common-centroid pair, DRC/LVS/guard/PEX", built: yes, check: [layout-test]}
  - {id: la_slice_layout, kind: layout, what: "LA slice (stages 1-2, one middle-bank unit) DRC/LVS/guard clean", built: yes, check: [la-slice-signoff]}
  - {id: la_slice_pex, kind: flow, what: "LA slice extracted and simulated at the ci corners", built: yes, check: [la-slice-pex, la-slice-pex-fault]}
  - {id: la_layout, kind: layout, what: "LA laid out whole", built: no}
  - {id: la_drc, kind: layout, what: "LA block-level DRC (full deck, antenna)", built: no}
  - {id: la_lvs, kind: layout, what: "LA block-level LVS with pins and sizes", built: no}
  - {id: la_pex, kind: flow, what: "LA block meets its rows after extraction", built: no}
  - {id: sup_layout, kind: layout, what: "supervisor layout", built: no}
  - {id: sup_drc, kind: layout, what: "supervisor DRC (full deck, antenna)", built: no}
  - {id: sup_lvs, kind: layout, what: "supervisor LVS with pins and sizes", built: no}
  - {id: sup_pex, kind: flow, what: "supervisor meets its rows after extraction", built: no}
  - {id: la_symbol, kind: view, what: "LA xschem symbol", built: yes, check: [la-ci]}
  - {id: sup_symbol, kind: view, what: "supervisor xschem symbol", built: yes, check: [sup-test]}
  - {id: la_lef, kind: view, what: "LA LEF", built: no}
  - {id: sup_lef, kind: view, what: "supervisor LEF", built: no}
  - {id: la_veriloga, kind: view, what: "LA Verilog-A view checked against transistor level", built: no}
  - {id: sup_veriloga, kind: view, what: "supervisor Verilog-A view checked against transistor level", built: no}
  - {id: la_cace, kind: view, what: "LA CACE datasheet runs clean in CACE", built: no}
  - {id: sup_cace, kind: view, what: "supervisor CACE datasheet runs clean in CACE", built: no}
  - {id: la_datasheet, kind: view, what: "LA datasheet, every figure at every corner beside its limit, with plots", built: no}
  # ---- planted faults of the requirements
  - {id: fault_fine_double, kind: fault, what: "one fine-bank pair at double width breaks monotonicity", built: no, note: "runs in make la-faults, not in CI"}
  - {id: fault_tail_undersized, kind: fault, what: "a stage tail device undersized loses gain at 1.35 V", built: yes, check: [la-ci]}
  - {id: fault_divider_short, kind: fault, what: "a divider resistor shortened moves the trip point", built: yes, check: [sup-test]}
  - {id: fault_overflow_inverted, kind: fault, what: "the overflow direction inverted in the Verilog", built: yes, check: [ctrl-test, cosim-fault]}
  - {id: fault_slice_short_spacing, kind: fault, what: "layout short, open and spacing cut on the LA slice", built: yes, check: [la-slice-signoff]}
  - {id: fault_block_short_spacing, kind: fault, what: "layout short and spacing cut at block level (LA, supervisor)", built: no}
  # ---- phase 2 options
  - {id: opt_peaking_eq, kind: option, what: "peaking equalizer stage with programmable boost", built: no}
  - {id: opt_slicer, kind: option, what: "clocked slicer", built: no}
  - {id: opt_lv_rail, kind: option, what: "1.2 V sg13_lv controller rail", built: no}
