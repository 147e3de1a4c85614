# amtrell_ctrl: threshold adaptation controller

Source `rtl/amtrell_ctrl.v` (Verilog-2005; Icarus `-g2005` and `verilator --lint-only -Wall` clean).
The header comment of the RTL states the search, the polarity and the fail rules.

## Ports
| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | bit clock: one `din` bit counted per rising edge |
| rst_n | in | 1 | active-low, asynchronous assert, from the supervisor |
| start | in | 1 | rising edge starts a search (held high: starts at reset release) |
| din | in | 1 | sliced data bit |
| win_sel | in | WSW=4 | window = 2^win_sel bits counted per code (sampled at start) |
| coarse | out | CB=4 | coarse bank code, offset-binary, zero shift at 8 (20 mV step) |
| middle | out | MB=5 | middle bank code, zero shift at 16 (1 mV step) |
| fine | out | FB=3 | fine bank code, zero shift at 4 (0.2 mV step) |
| loop_en | out | 1 | analog offset loop enable: 1 only while coarse = zero code |
| done | out | 1 | search ended on the fine bank |
| fail | out | 1 | search gave up (coarse end of range, MAX_CSTEPS, watchdog) |

While `rst_n=0`: coarse=8, middle=16, fine=4, loop_en=1, done=0, fail=0.
A larger code moves the threshold up (fewer ones).  Parameters: CB, MB, FB, WSW,
SETTLE (clocks after each code change, 4), MAX_CSTEPS (16), TW (watchdog 2^TW-1 clocks, 24).

## d_cosim pin order (the one place)
ngspice's d_cosim (verilator_shim, built by `ngspice vlnggen`) numbers the digital
ports in the order of the Verilated header, i.e. the port declaration order, and
splits every bus MSB first.  The co-simulation netlist must connect its `[ ]`
vectors in exactly this order; `make ctrl-lint` checks these two lines against the RTL.

d_cosim inputs: clk rst_n start din win_sel[3] win_sel[2] win_sel[1] win_sel[0]
d_cosim outputs: coarse[3] coarse[2] coarse[1] coarse[0] middle[4] middle[3] middle[2] middle[1] middle[0] fine[2] fine[1] fine[0] loop_en done fail

## Checks (`make ctrl-test`)
- `ctrl-lint`: Verilator `-Wall` lint, Icarus compile, d_cosim pin order above.
- `ctrl-ref`: `ref/ctrl_ref.py` predicts the landing codes per case from the curve
  `tests/cases/ctrl/curve_synth.txt` and the case's statistics (build/ctrl/*.ref).
- `ctrl-sim`: `tb/tb_ctrl.v`, one Icarus run per `tests/cases/ctrl/*.case`; compares
  with the case's `expect.*` (exact codes and flags) and with the reference (flags; landing
  threshold within one fine step; codes on fail).  Monitors: coarse steps by one, never wraps;
  loop_en follows coarse.
- `ctrl-fault`: `tb/plant_fault.py` inverts the overflow direction in a copy under
  build/ctrl/fault/; cases pos_multi and neg_multi must then fail.

Case file keys: the reference's statistics (`offset_mV ones_mV zeros_mV sigma_ones_mV
sigma_zeros_mV window_bits`, window a power of two), `ctrl.max_csteps`, `ctrl.tw` (RTL
parameters; `ctrl.tw` turns the reference comparison off, time is outside the model),
`tb.seed`, `tb.reset_at` (clocks after release at which rst_n drops for 10 clocks),
`tb.tol_mV`, and `expect.coarse/middle/fine/done/fail`.

## LA configuration (Icarus)
The LA has a 2-bit coarse bank (zero code 2), so the co-simulation instantiates the controller
with CB=2, MB=5, FB=3, MAX_CSTEPS=2 (2^CB - 2: the most a monotonic search from the zero code can
need).  `tests/cases/ctrl_la/*.case` run that configuration in Icarus against the synthetic
2-bit curve `tests/cases/ctrl_la/curve_la_synth.txt` (`ctrl-sim`); `ctrl-fault` also runs
`la_pos_one` and `la_neg_one` with the inverted overflow.

## Co-simulation (`blocks/ctrl/cosim/`)
`cosim.tcl` writes and runs every ngspice deck under `build/ctrl/cosim*/` and prints one
PASS/FAIL line per check (exit 1 on a failed check, 2 on a simulator or set-up error); the
summary goes to `<out>/summary.txt`.  The LA and supervisor are netlisted from
`blocks/la/xschem/la.sch` and `blocks/supervisor/xschem/supervisor.sch` at every run
(`bench::dut_netlist`, headless xschem), never copied; the kit `.spiceinit` is copied beside
every deck.  At most two ngspice run at a time (`AMTRELL_JOBS=2`, `COSIM_JOBS` in block.mk).

- **Controller**: `ctrl_cosim.v`, a scalar-port wrapper of `amtrell_ctrl` (CB=2, MB=5, FB=3,
  MAX_CSTEPS=2, SETTLE=1, TW=16), built by `ngspice -- vlnggen` (Verilator) into a d_cosim
  library; vlnggen adds no `-march` flag (checked: its Verilator and g++ lines carry none).
  d_cosim does not evaluate the model at the operating point and Verilator sees no reset edge
  at time zero, so the wrapper presents each output XOR its reset value (all-zero = reset state)
  and, before the first clock edge and only while rst_n is low, the reset values.  d_cosim port
  order: inputs `clk rst_n start din ws3 ws2 ws1 ws0`, outputs `c1_x c0_x m4_x m3_x m2_x m1_x
  m0_x f2_x f1_x f0_x loop_en_x done_x fail_x` (cosim.tcl checks it against the Verilated header).
- **Bridges**: adc_bridge for the reset (supervisor rst_n against VDD/2), start, slicer and
  window pins; dac_bridge + B-sources for the LA code pins and loop_en (0..VDD).  The clock is
  an event-only d_source.
- **Stimulus**: DC-balanced pattern `1100` at 177 ps a bit (2 UI of 11.3 Gbps), levels
  offset +-0.4 mV at the LA pins; the ones carry noise, the zeros none.  The noise is a record
  drawn by ngspice `trnoise` (`make cosim-record`; kept in `tests/cases/ctrl_cosim/noise_record_*.txt`
  because ngspice 45's trnoise ignores `setseed`, `set rndseed` and `.option seed` -- checked
  again: two runs of one deck differ -- and CI must be repeatable), band-limited to 16 GHz by its
  FFT and replayed as the sum of its tones, scaled so that the output noise it causes through
  the LA's pin transfer is 2x the LA's own `.noise` output noise: sigma of the ones 0.48 mV
  at the pins (LA `.noise`: 0.24 mV input-referred, 50 ohm per side).  trnoise itself cannot ride
  in the d_cosim deck (its per-sample breakpoints next to XSPICE events end in "Timestep too
  small").  The offset is a DC term; the input sits at the pattern's mean at the operating point.
- **Slicer**: ideal bench comparator on the LA output difference.  The search decks have no
  supervisor (a bench power-on pulse resets the controller); the supervisor's reset path is the
  reset deck's.
- **Curve**: `build/la/transfer_typ.txt` (the LA bank bench) when present and newer than
  `blocks/la/xschem`; until the LA lead writes it, the cosim derives its own from the LA
  netlist, **at DC, one operating point a code** (loop off): a bench feedback
  `th = -v(outp,outn)` closes the loop around the LA so the solution is the input at which
  the output difference is zero (to within 1/gain); one DC sweep per bank, the code decoded
  into the pins by B-sources (fractional steps on non-convergence).  Cached per LA netlist in
  `build/ctrl/cosim_cache/curve/transfer_typ.txt` (same format as the reference reads;
  `tests/cases/ctrl_la/curve_la_synth.txt` is not used by the cosim).  About 3 minutes on 2 cores.
- **Loop-on state (coarse at its zero code)**: the LA's banks do not add up away from balance
  (the input pair sees the whole offset: the loop corrects after it), so for each case a held
  deck solves, at DC, the threshold with the offset loop's integrator held at its operating
  point (the terminals of la_loop's MIM capacitor, found in the netlist, held by a bench 1 S
  conductance) for every middle code from 16 - 2s to the end of the bank on the offset's side
  (s its sign); that table (`<case>/curve_loop.txt`) is what the reference uses at coarse 2
  (`ctrl_ref.py --curve-loop`, `offset_loop_mV` = offset - T_held), the fine bank being the
  loop-off one scaled by the local middle-step ratio.  The integrator's drift during the search
  is reported.
- **Checks**: `noise_static` (fixed zero codes, no search, loop on: the 512-sample record scaled
  to 5 % of the LA's `.noise` output noise -- the LA limits at about +-0.27 V and its own
  linear output noise, 0.46 V rms, is larger -- measured output rms over one record period vs
  that prediction, **tolerance 10 %**); `search_<case>` (done/fail equal to the reference,
  landing threshold within one fine step of the reference's, codes equal on fail, coarse path
  equal, coarse steps by one, loop_en = (coarse == 2)); `reset_held` (supply ramp 0 -> 1.5 V in
  2 us, only the supervisor resets the controller; its outputs hold 2/16/4, loop_en 1, done 0,
  fail 0 until rst_n rises past VDD/2, after VDD crossed 1.25 V); `reset_negative`
  (`make cosim` only: the controller's reset tied high, the check must fail).
- **Targets**: `cosim-short` (CI: `tests/cases/ctrl_cosim/short.cosim`, static, reset),
  `cosim-fault` (CI: the inverted-overflow copy in build/ctrl/cosim_fault/ must fail the short
  search check on the coarse path), `cosim` (every `tests/cases/ctrl_cosim/*.cosim`, reset
  negative control, the fault run to its end).  Both CI targets are in `TEST_TARGETS`; in
  `make test` they run after `la-test`.

### What the current LA does to the search (found by the cosim, reported to the LA lead)
- **Loop turn-off is slow.**  When loop_en falls (the first coarse step), la_loop's integrator
  (the 70 x 70 um MIM capacitor between i1 and i2) is equalised only through MSWP/MSWN; measured
  in the +30 mV short run: i1 - i2 went from -300 mV (loop at its end) to -123 mV 42 ns after
  loop_en fell (time constant ~70 ns), while MPC1/MPC2 keep correcting.  A search at a non-zero
  coarse code (1 clock of settling, 177 ps) then sees a threshold still moving by several mV:
  that run landed on coarse 3 at 25.51 mV against the static reference's 29.66 mV.  Either the
  LA cuts the correction at once when loop_en falls, or the controller waits ~5 time constants
  (~350 ns) after a coarse step, which the CI budget cannot afford.  Until then the landings after
  a coarse step (`neg_one`, `neg_two`, `pos_top`) fail in `make cosim`; the CI short form uses an
  offset whose result (fail at the end of the coarse range, codes 3/31/4) does not depend on it.
- **The banks need not add up with the loop on.**  With the loop held at its operating point the
  input pair can still see the offset, so middle steps away from balance may differ from the
  loop-off curve: on the LA of 16 Dec, 11:00 (loop correcting after the input pair, up to
  -47 mV), at -60 mV middle code 4 read -66.35 mV against -60.3 mV from the loop-off curve; on
  the LA of 12:50 (loop sensing the output, range ~3 mV) the held middle steps are within
  0.3 % of the loop-off ones.  The per-case loop-on table above covers both.
- **DC convergence.**  Close to balance (highest gain) a DC solution with the feedback closed and a
  whole-code step can fail to converge; the curve decks are then re-run with four steps a code, the
  held walk keeps what it solved.

### Results (LA netlisted 16 Dec 2026 ~12:50, typical, own DC curve; `make cosim`)
T0 (zero-code threshold, loop off) -0.012 mV; one fine step 0.202 mV; sigma of the ones
0.477 mV (2x the LA's input-referred `.noise`, 0.238 mV); offset loop held: ~3.3 mV of correction.

| case | offset | window | landed c/m/f (threshold) | reference c/m/f (threshold) | diff | check |
|---|---|---|---|---|---|---|
| pos_small | +2 mV | 8 | 2/16/2 (-0.398 mV) | 2/16/3 (-0.198 mV) | -0.200 mV | PASS |
| pos_mid | +12 mV | 8 | 2/25/3 (8.471 mV) | 2/25/3 (8.471 mV) | 0 | PASS |
| neg_mid | -12 mV | 8 | 2/7/2 (-9.063 mV) | 2/7/2 (-9.063 mV) | 0 | PASS |
| edge_pos_fail | +55 mV | 8 | 3/31/4 fail | 3/31/4 fail | 0 | PASS |
| edge_neg_fail | -75 mV | 8 | 0/31/4 fail (path 2->1->0) | 0/31/4 fail | 0 | PASS |
| short (CI) | +55 mV | 4 | 3/31/4 fail | 3/31/4 fail | 0 | PASS |
| neg_one | -28 mV | 8 | 1/10/0 (-26.343 mV) | 1/8/0 (-28.294 mV) | +1.951 mV | FAIL (loop turn-off) |
| neg_two | -45 mV | 8 | 0/12/2 (-44.537 mV) | 0/11/3 (-45.294 mV) | +0.757 mV | FAIL (loop turn-off) |
| pos_top | +33 mV | 8 | 3/28/3 (31.347 mV) | 3/30/0 (32.854 mV) | -1.506 mV | FAIL (loop turn-off) |

Thresholds at coarse 2 are shifts from T_held (loop-on table), elsewhere from T0.
`noise_static`: output 22.45 mV rms against 24.18 mV predicted from `.noise` (-7.1 %, tolerance
10 %), input 17.0 uV rms.  `reset_held`: VDD passes 1.25 V at 1.77 us, the supervisor releases
rst_n at 10.32 us, the controller's outputs hold 2/16/4, loop_en 1, done 0, fail 0 until
10.35 us (the first clock after release); `reset_negative` fails as it must.

Run times (2 ngspice at a time on the shared 8-core machine, load 10-14 from other work):
`make cosim-short` 325 s from an empty build/ctrl (noise, curve ~3 min, held, search, static,
reset); `make cosim-fault` 303 s (curve measured anew, the LA had changed) -- the fault steps
2 -> 1 and fails on the coarse path; `make cosim` (full set) 1166 s for the good RTL, after which
the target stops on the three failing landings before its fault run.
