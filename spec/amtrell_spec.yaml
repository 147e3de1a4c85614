# Amtrell specification table: the single source of every limit.
# Rows 1-11 are the requirements' starting table, in its order; the rest are
# derived rows the requirements imply.  Fixed at milestone 1 (2026-12-16): a row
# was revised at most once, here, with its reason and the section of
# doc/milestone1.md that supports it; no limit changes after this.
# Read by tcl/spec.tcl (checker, benches) and by the CACE datasheet writer.
version: 1
fixed: milestone 1

params:
  vdd_nom:    {value: 1.5,   unit: V,    note: "nominal supply"}
  vdd_min:    {value: 1.35,  unit: V,    note: "gain, bandwidth and yield are held here"}
  vdd_max:    {value: 1.65,  unit: V,    note: "VCE rule is held here"}
  rate:       {value: 11.3e9, unit: bit/s}
  ui:         {value: 88.5e-12, unit: s}
  nyquist:    {value: 5.65e9, unit: Hz}
  vin_sens:   {value: 5e-3,  unit: Vpp-diff, note: "seed paper sensitivity"}
  vin_ovl:    {value: 0.5,   unit: Vpp-diff, note: "overload input"}
  vcm_in_drop: {value: 0.1,  unit: V,    note: "input common mode = VDD - this"}
  load_c:     {value: 20e-15, unit: F,   note: "slicer input per side"}
  wire_c:     {value: 10e-15, unit: F,   note: "wiring per side"}
  temps:      {value: [-40, 27, 125], unit: C}
  mc_ci:      {value: 30,    unit: runs, note: "fixed seeds 1..30 in CI"}
  mc_full:    {value: 200,   unit: runs, note: "make mc"}

# Corner sets.  Each entry is a list of partial corners; a key may hold a
# list (cross product).  "ci" = typical plus the extremes measured in
# doc/milestone1.md section 3: lowest gain (hbt wcs, res bcs, cold, 1.35 V),
# lowest bandwidth (hbt wcs, res wcs, hot) and highest gain/current
# (hbt bcs, res bcs).  cap and mos corners are added where a block has
# cmim or MOS devices.
corner_sets:
  typ:
    sets:
      - {}
  ci:
    sets:
      - {}
      - {hbt: wcs, res: bcs, vdd: 1.35, temp: -40}
      - {hbt: wcs, res: wcs, cap: wcs, mos: ss, vdd: 1.35, temp: 125}
      - {hbt: bcs, res: bcs, cap: bcs, mos: ff, vdd: 1.65, temp: 125}
  full:
    sets:
      - {hbt: [typ, bcs, wcs], res: [typ, bcs, wcs], cap: [typ, bcs, wcs], vdd: [1.35, 1.5, 1.65], temp: [-40, 27, 125]}
  full_mos:
    sets:
      - {hbt: [typ, bcs, wcs], res: [typ, bcs, wcs], cap: [typ, bcs, wcs], mos: [tt, ss, ff, sf, fs], vdd: [1.35, 1.5, 1.65], temp: [-40, 27, 125]}

# Benches.  built: the bench exists; ci: CI (make test) runs it, over the
# corner set `corners` and, where matching matters, `mc` fixed seeds (a
# param name).  The checker holds a row measured at fewer corners or seeds
# than its bench's CI set as MISSING.  A row of an unbuilt bench, or of a
# bench CI does not run yet, is printed as NOT BUILT / NOT IN CI and stays on
# the list of unmet items (tcl/unmet.tcl).
benches:
  la_ac:        {block: la, built: yes, ci: yes, corners: ci, mc: mc_ci}
  la_eye:       {block: la, built: yes, ci: no}
  la_banks:     {block: la, built: yes, ci: no}
  la_offset:    {block: la, built: yes, ci: no}
  la_vce:       {block: la, built: yes, ci: no}
  la_current:   {block: la, built: yes, ci: no}
  la_noise:     {block: la, built: yes, ci: no}
  la_loop:      {block: la, built: yes, ci: yes, corners: ci}
  sup_ramp:     {block: supervisor, built: yes, ci: yes, corners: ci, mc: mc_ci}
  sup_power:    {block: supervisor, built: yes, ci: yes, corners: ci}
  sup_dip:      {block: supervisor, built: yes, ci: yes, corners: typ}
  yield:        {block: supervisor, built: yes, ci: yes, corners: typ}

rows:
  # ---- the requirements' starting table, in its order ----
  - id: supply
    title: Supply voltage
    source: requirement
    requirement: "1.5 V"
    unit: V
    conditions: "nominal 1.5 V; every bench runs 1.35 / 1.5 / 1.65 V"
    bench: none
    note: "a condition, applied by every bench"

  - id: vce_max
    title: Highest HBT VCE, every HBT, up to VDD 1.65 V
    source: requirement
    requirement: "<= 1.5 V up to 1.65 V"
    limit: {max: 1.5}
    unit: V
    conditions: "VDD 1.65 V, all corners and temperatures; every npn13G2 found in the netlist"
    bench: la_vce
    note: "BVceo falls to 1.50 V at hbt bcs, -40 C (milestone1.md section 1): the rule is a physical limit and kept"

  - id: rate
    title: Data rate / UI / Nyquist
    source: requirement
    requirement: "11.3 Gbps, 88.5 ps UI, 5.65 GHz Nyquist"
    unit: "-"
    conditions: "the eye bench runs PRBS-7 at 11.3 Gbps"
    bench: none
    note: "a condition (params rate, ui, nyquist)"

  - id: gain
    title: Small-signal differential gain at 1.35 V
    source: requirement
    requirement: ">= 50 dB at 1.35 V"
    limit: {min: 50}
    unit: dB
    conditions: "VDD 1.35 V, corners, -40/27/125 C, MC; passband gain: minimum of |H| over 100 MHz - 1 GHz (below 100 MHz the AC analysis of the self-heating npn13G2 model disagrees with the DC slope and a transient: milestone1.md section 1); checked in CI against a 10 uV small-signal transient at 300 MHz, typical and lowest-gain ci corner, within 1 dB (la_ac_tran)"
    bench: la_ac

  - id: bw
    title: -3 dB bandwidth at 1.35 V
    source: requirement
    requirement: ">= 7 GHz at 1.35 V"
    limit: {min: 7.0}
    unit: GHz
    conditions: "VDD 1.35 V, corners, -40/27/125 C; the highest frequency where |H| falls 3 dB under the passband gain (gain row: min of |H| over 100 MHz - 1 GHz, transient-checked), 20 fF + 10 fF per output side"
    bench: la_ac

  - id: step_coarse
    title: Coarse bank input-referred step
    source: requirement
    requirement: "20 mV"
    limit: {min: 16, max: 24}
    unit: mV
    conditions: "every code, VDD 1.35-1.65 V, corners, temperatures"
    bench: la_banks
    revised: yes
    reason: "The requirements give a nominal step; a window is needed to check it. +-20 % holds the coarse step, which depends only on the TA0 gain (18.9..21.5 mV over the grid in the hand analysis)."
    evidence: "doc/milestone1.md section 6"

  - id: step_middle
    title: Middle bank input-referred step
    source: requirement
    requirement: "1 mV"
    limit: {min: 0.8, max: 1.2}
    unit: mV
    conditions: "every code, corners, temperatures"
    bench: la_banks
    note: "+-20 % around the nominal step, the window of the coarse row (a wider window set at milestone 1 eased the limit and is withdrawn)"

  - id: step_fine
    title: Fine bank input-referred step
    source: requirement
    requirement: "0.2 mV"
    limit: {min: 0.16, max: 0.24}
    unit: mV
    conditions: "every code, corners, temperatures"
    bench: la_banks
    note: "+-20 % around the nominal step, the window of the coarse row (a wider window set at milestone 1 eased the limit and is withdrawn)"

  - id: mono_coarse
    title: Coarse bank monotonic (1 = yes)
    source: requirement
    requirement: "monotonic"
    limit: {min: 1}
    unit: bool
    conditions: "every code, corners, MC"
    bench: la_banks

  - id: mono_middle
    title: Middle bank monotonic (1 = yes)
    source: requirement
    requirement: "monotonic"
    limit: {min: 1}
    unit: bool
    conditions: "every code, corners, MC"
    bench: la_banks

  - id: mono_fine
    title: Fine bank monotonic (1 = yes)
    source: requirement
    requirement: "monotonic"
    limit: {min: 1}
    unit: bool
    conditions: "every code, corners, MC"
    bench: la_banks

  - id: offset_resid
    title: Residual input-referred offset, loop on
    source: requirement
    requirement: "< 1 mV with the loop on"
    limit: {max: 1.0}
    unit: mV
    conditions: "|offset|, mismatch MC (fixed seeds), typical and extreme corners, banks at zero code"
    bench: la_offset
    note: "hand analysis: sigma 0.35 mV, so the worst of 60 runs sits near 0.9 mV (milestone1.md section 7)"

  - id: idd
    title: Core supply current
    source: requirement
    requirement: "<= 30 mA"
    limit: {max: 30}
    unit: mA
    conditions: "all corners, 1.35-1.65 V, -40..125 C; LA core with bias and offset loop, supervisor excluded"
    bench: la_current

  - id: bo_fall
    title: Brown-out falling trip
    source: requirement
    requirement: "above the supply where gain < limit, below 1.35 V"
    limit: {min: 1.10, max: 1.35}
    unit: V
    conditions: "slow ramp, corners, MC; the lower limit is the supply where the LA gain reaches 50 dB at its worst corner (1.10 V, milestone1.md section 8); the yield row checks it per MC sample against the LA bench"
    bench: sup_ramp

  - id: bo_rise
    title: Brown-out rising trip (reset release)
    source: requirement
    requirement: "below 1.35 V"
    limit: {max: 1.35}
    unit: V
    conditions: "slow ramp, corners, MC"
    bench: sup_ramp

  - id: bo_hyst
    title: Brown-out hysteresis
    source: requirement
    requirement: ">= 30 mV"
    limit: {min: 30}
    unit: mV
    conditions: "slow ramp, corners, MC"
    bench: sup_ramp

  # ---- derived rows ----
  - id: cover_middle
    title: Middle bank range over one coarse step
    source: derived
    requirement: "-"
    limit: {min: 100}
    unit: "%"
    conditions: "5 bits; at every corner, the middle bank's full range over the coarse step at the same corner"
    bench: la_banks
    evidence: "doc/milestone1.md section 6 (worst 144 %)"

  - id: cover_fine
    title: Fine bank range over one middle step
    source: derived
    requirement: "-"
    limit: {min: 100}
    unit: "%"
    conditions: "3 bits; at every corner"
    bench: la_banks
    evidence: "doc/milestone1.md section 6 (worst 131 %)"

  - id: range_coarse
    title: Coarse bank range (2 bits, offset binary, -40..+20 mV)
    source: derived
    requirement: "-"
    limit: {min: 48, max: 72}
    unit: mV
    conditions: "code 0 to code 3, input-referred"
    bench: la_banks
    evidence: "doc/milestone1.md sections 2 and 6: TA0 is undegenerated for noise, its linear range bounds the coarse bank to 2 bits"

  - id: offset_raw
    title: Input-referred offset, loop off (must sit inside the middle range)
    source: derived
    requirement: "-"
    limit: {max: 12}
    unit: mV
    conditions: "|offset|, mismatch MC, banks at zero code"
    bench: la_offset
    evidence: "doc/milestone1.md section 7: sigma 2.3 mV; the middle bank alone spans +-16 mV, the coarse bank adds -40..+20 mV"

  - id: cm_shift
    title: Output common-mode change over all codes of a bank
    source: derived
    requirement: "constant total current per bank"
    limit: {max: 5}
    unit: mV
    conditions: "each bank swept over all its codes, others at zero code"
    bench: la_banks

  - id: swing_out
    title: Output swing into 20 fF + 10 fF per side
    source: derived
    requirement: "-"
    limit: {min: 400}
    unit: mVpp-diff
    conditions: "overload input, all corners"
    bench: la_eye
    evidence: "late stages sw = 0.32 V at 27 C, PTAT: 0.5 Vpp-diff at -40 C (doc/milestone1.md section 10)"

  - id: eye_h_sens
    title: Eye height, PRBS-7 at 5 mVpp-diff input
    source: derived
    requirement: "5 mVpp-diff sensitivity (seed paper)"
    limit: {min: 250}
    unit: mV
    conditions: "11.3 Gbps, two PRBS-7 periods after settling, noise-free, corners"
    bench: la_eye

  - id: eye_w_sens
    title: Eye width, PRBS-7 at 5 mVpp-diff input
    source: derived
    requirement: "-"
    limit: {min: 0.70}
    unit: UI
    conditions: "as above"
    bench: la_eye

  - id: eye_h_ovl
    title: Eye height, PRBS-7 at 500 mVpp-diff input
    source: derived
    requirement: "-"
    limit: {min: 300}
    unit: mV
    conditions: "overload, corners"
    bench: la_eye

  - id: eye_w_ovl
    title: Eye width, PRBS-7 at 500 mVpp-diff input
    source: derived
    requirement: "-"
    limit: {min: 0.75}
    unit: UI
    conditions: "overload, corners"
    bench: la_eye

  - id: jitter_pp
    title: Data-dependent jitter peak-peak
    source: derived
    requirement: "-"
    limit: {max: 0.25}
    unit: UI
    conditions: "both input levels, corners"
    bench: la_eye

  - id: noise_in
    title: Input-referred noise (output noise over mid-band gain)
    source: derived
    requirement: "5 mVpp-diff sensitivity"
    limit: {max: 356}
    unit: uV
    conditions: "typical and extreme corners, 50 ohm source per side"
    bench: la_noise
    evidence: "5 mVpp/2 over Q = 7.03 (BER 1e-12); hand analysis 304-334 uV (doc/milestone1.md section 9)"

  - id: loop_fc
    title: Offset-loop low-frequency cutoff
    source: derived
    requirement: "-"
    limit: {min: 0.005, max: 1.0}
    unit: MHz
    conditions: "loop on, corners"
    bench: la_loop
    evidence: "72 identical SONET bits (6.4 ns) droop under 5 % needs fc < 1.25 MHz; settling before the search (5 tau < 200 us) needs fc > 4 kHz"

  - id: sup_idd
    title: Supervisor supply current
    source: derived
    requirement: "-"
    limit: {max: 100}
    unit: uA
    conditions: "steady state after power-on, VDD 1.35 / 1.5 / 1.65 V, corners"
    bench: sup_power
    evidence: "under 0.5 % of the LA core current"

  - id: rst_delay
    title: Reset release delay after the rising trip
    source: derived
    requirement: "-"
    limit: {min: 1, max: 100}
    unit: us
    conditions: "fast (10 ns, 1 us) and slow ramps, corners"
    bench: sup_power
    evidence: "at least 1 us so the LA bias (a few ns) and the reference start-up are settled before the controller leaves reset; at most 100 us so start-up is not delayed; the offset loop settles on its own time constant and the controller waits for it"

  - id: rst_low
    title: Reset output while the supply is below the falling trip
    source: derived
    requirement: "holds the controller in reset"
    limit: {max: 0.3}
    unit: V
    conditions: "slow and fast ramps from 0 V, dips; highest rst_n voltage seen while in reset and VDD >= 0.3 V (below 0.3 V no logic runs)"
    bench: sup_dip

  - id: rst_pulse
    title: Reset pulse width after a dip below the falling trip
    source: derived
    requirement: "-"
    limit: {min: 1}
    unit: us
    conditions: "dips of 0.1-10 us to several depths; any dip that crosses the falling trip gives a full reset pulse"
    bench: sup_dip

  - id: yield_135
    title: Joint yield at 1.35 V (LA gain >= 50 dB and trip inside its window, same seeds)
    source: requirement
    requirement: "100 % in CI"
    limit: {min: 100}
    unit: "%"
    conditions: "fixed-seed mismatch MC, same seeds for both blocks"
    bench: yield
