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
