# Amtrell

An open analog IP on the IHP SG13G2 130 nm SiGe BiCMOS process: a limiting
amplifier (LA) for 11.3 Gbps optical and wireline receivers with distributed
threshold adjustment, its adaptation controller, and a power-on-reset /
brown-out supervisor that holds the controller in reset.

| block | folder | what it is |
|---|---|---|
| `la` | `blocks/la/` | npn13G2 CML limiting amplifier, seven gain stages with rppd loads, PTAT bias, an input threshold-adjust stage, three threshold banks (coarse 20 mV at the input, middle 1 mV after stage 2, fine 0.2 mV after stage 4), an analog DC offset loop |
| `supervisor` | `blocks/supervisor/` | POR / brown-out: sg13_hv MOS and an npn13G2 ratio comparator with hysteresis |
| `ctrl` | `blocks/ctrl/` | Verilog controller: nested linear search on the ones/zeros balance |
| `common` | `blocks/common/` | layout library: device cells, common-centroid pair, guard rings, DRC/LVS/PEX drivers |

The specification is `spec/amtrell_spec.yaml` (every limit lives there once,
with the requirement's figure beside it); the hand analysis that fixed it is
`doc/milestone1.md`. The customer's requirements and the two published designs
they follow are in `../shared/refs/` (index: `../shared/refs/INDEX.md`).

## Set-up and the two commands

On a fresh machine with the tools below installed:

    make        # characterise every block at typical and write the datasheets
    make test   # the CI form: short benches, corners, Monte Carlo, faults, DRC/LVS

`make` and `make test` do all set-up themselves: a tool check that names any
missing tool, the Python venv with CACE (from PyPI, made on first use), and
`PDK_ROOT=/opt/pdk PDK=ihp-sg13g2` (the shell's default kit is another one).
tcllib comes from Debian (`apt-get install tcllib`); `.ci/run` installs it when
missing and then runs `make test`. `make help` lists every target.

Checked with: ngspice 45, xschem 3.4.7, Magic 8.3.629, KLayout 0.30.8,
OpenVAF, Verilator 5.046, Icarus Verilog 13.0, Tcl 8.6 with tcllib 2.0,
CACE 2.13.0, IHP-Open-PDK ihp-sg13g2 0.3.0.

Every package the requirements name is served here. The Icarus route inside
ngspice (d_cosim with Icarus) is not available in this ngspice build (no
libvvp); the co-simulation uses Verilator through d_cosim and Icarus stand-alone.

## Status (2026-12-17)

| block | state | what `make test` holds |
|---|---|---|
| milestone 1 | table fixed, `doc/milestone1.md` generated | spec lint, checker failure cases, analysis short form |
| layout library | device cells and the common-centroid pair DRC/LVS clean | DRC, LVS, guard ring, MOS fingers, PEX of the pair, planted faults (`layout-test`) |
| la slice | stages 1-2 with one middle-bank unit, stage 3 as load: layout DRC (with antenna rules), LVS and guard-ring clean; extracted | `la-slice-signoff` (eleven planted faults), `la-slice-pex`, `la-slice-pex-fault`; report `blocks/la/doc/slice_signoff.md` |
| supervisor | trips, hysteresis, reset timing, current pass at ci corners + extremes and the spec's mc_ci-seed MC | `sup-test`; the joint yield per seed with the LA's own gain MC (same seeds) and its gain-fail supply |
| ctrl | RTL, Icarus cases, Python reference, fault | `ctrl-test`; `cosim-short` + `cosim-fault` |
| la | **not signed off** | `la-ci`: passband gain, bandwidth, loop cutoff at the ci corners; AC against a 300 MHz transient; gain MC at 1.35 V (mc_ci seeds, all converge); gain-fail supply; planted tail fault |

`make test` prints each target's time at its end (`build/test_times.txt`).
A fresh clone on 2 cores (`taskset -c 0,1 bash .ci/run`, empty HOME) runs it
in about 22 minutes (measured 21 min 56 s, every target passing).

## Unmet figures and items not built

`make test` ends with the list of every row of the specification that is not
met (with its figure, corner and the best figure so far), every flow figure
out of its limit (the slice's bandwidth budget), and every row, cell, view,
bench and planted fault of the specification not built yet
(`tcl/unmet.tcl`).  Its sources: the checker over `build/results`, the
register of unmet figures `spec/unmet.yaml` (best figure and every attempt),
and the deliverables `spec/deliverables.yaml`.  CI fails on a failing row or
figure that is not registered, on a registered one that now passes, on a row
short of its bench's corners or seeds, and on a deliverable marked built
whose check `make test` does not run; the cases are in `tests/cases/unmet/`.
No release is tagged while the list holds an item.  The list as of the last
`make unmet-readme` (CI checks that it names the same items):

<!-- unmet:begin -->
| item | status |
|---|---|
| vce_max | NOT IN CI |
| bw | UNMET |
| step_coarse | NOT IN CI |
| step_middle | NOT IN CI |
| step_fine | NOT IN CI |
| mono_coarse | NOT IN CI |
| mono_middle | NOT IN CI |
| mono_fine | NOT IN CI |
| offset_resid | NOT IN CI |
| idd | NOT IN CI |
| cover_middle | NOT IN CI |
| cover_fine | NOT IN CI |
| range_coarse | NOT IN CI |
| offset_raw | NOT IN CI |
| cm_shift | NOT IN CI |
| swing_out | NOT IN CI |
| eye_h_sens | NOT IN CI |
| eye_w_sens | NOT IN CI |
| eye_h_ovl | NOT IN CI |
| eye_w_ovl | NOT IN CI |
| jitter_pp | NOT IN CI |
| noise_in | NOT IN CI |
| slice_bw | UNMET |
| bench_la_eye | NOT BUILT |
| bench_la_banks | NOT BUILT |
| bench_la_offset | NOT BUILT |
| bench_la_vce | NOT BUILT |
| bench_la_current | NOT BUILT |
| bench_la_noise | NOT BUILT |
| mc_200 | NOT BUILT |
| la_layout | NOT BUILT |
| la_drc | NOT BUILT |
| la_lvs | NOT BUILT |
| la_pex | NOT BUILT |
| sup_layout | NOT BUILT |
| sup_drc | NOT BUILT |
| sup_lvs | NOT BUILT |
| sup_pex | NOT BUILT |
| la_lef | NOT BUILT |
| sup_lef | NOT BUILT |
| la_veriloga | NOT BUILT |
| sup_veriloga | NOT BUILT |
| la_cace | NOT BUILT |
| sup_cace | NOT BUILT |
| la_datasheet | NOT BUILT |
| fault_fine_double | NOT BUILT |
| fault_block_short_spacing | NOT BUILT |
| opt_peaking_eq | NOT BUILT |
| opt_slicer | NOT BUILT |
| opt_lv_rail | NOT BUILT |
<!-- unmet:end -->

What the register records, in short:

- The LA bandwidth 3 dB under its 100 MHz - 1 GHz passband gain misses 7 GHz: 6.69 GHz at typical, 5.54 GHz at hbt wcs / res wcs / 125 C (1.35 V), 6.27-7.10 GHz over the 30 mismatch seeds, while the passband gain is 57.0-69.2 dB at the ci corners; the extracted slice reaches 9.1-11.5 GHz at the ci corners against its 14.98 GHz budget (the 7 GHz row over eight equal stages, two of them in the slice).
- Core current 32.7 mA against 30 mA at hbt/res bcs, mos ff, 1.65 V, 125 C: the PTAT bias raises every tail by the absolute temperature (22.9 mA at typical).
- The bank steps follow the stages' PTAT-over-rppd bias: 26.6 / 1.45 / 0.37 mV at hbt wcs / res wcs / 125 C and 15.5 / 0.66 / 0.11 mV at hbt bcs / res bcs / -40 C against 20 / 1 / 0.2 mV +-20 %.
- The offset loop senses the LA output (sensing ahead of the middle bank left stage 3-7 offsets uncorrected, 0.8-1.8 mV input-referred with an ideal loop); left on, it would also cancel the middle and fine banks over its time constant (about 1 us).
- The eye, bank, offset, VCE, current and noise benches exist and run in `make la-test`, not yet in `make test` (their rows are NOT IN CI).

## Layout of the repository

See `DEVELOPERS.md`. In short: `blocks/<block>/{xschem,cace,layout,rtl,veriloga,doc}`,
shared Tcl in `tcl/` (ngspice runner, corners, spec reader, bench runner, the
checker `tcl/check.tcl`), milestone 1 scripts in `analysis/`, test inputs in
`tests/cases/`, everything generated in `build/` (ignored by git).

## Milestone 1: hand analysis and the fixed table

`make analysis` (about 5 minutes on 8 cores) reruns the Tcl-driven ngspice
sweeps and rewrites `doc/milestone1.md`; CI runs the short form
(`make analysis-short`). `tcl/check.tcl` holds measured figures against the
table and prints, per row: the requirement's figure, limit, worst measured (and where),
margin, PASS/FAIL. `tests/cases/check/` proves it fails on a value out of
limit, a malformed line, a missing row, an unknown row, a NaN and a simulator
error.

## Known kit issues and our workarounds

The layout flow works around the kit's Magic device generators and tech files
without editing the kit and without waiving any rule; every item, with its
reason, is in `blocks/common/doc/kit_workarounds.md` (K1-K17: nBuLay under the
npn, TRANS notch over the base contact, missing EXTBlock on rppd, npn TEXT
marker, floating emitter and swapped le/we in extraction, swapped C/B port
labels, generator DRC errors, xschem's m=@Nx in LVS netlists, and Magic
extraction quirks). In simulation:

- ngspice needs the kit's `.spiceinit` beside every deck (the OSDI models);
  `ngspice::rundir` copies it.
- The HBT mismatch model varies the emitter area by 10 % per instance whatever
  Nx or m: matched devices and bank bits are built of separate unit instances.
- npn13G2 has self-heating on: below about 100 MHz the AC analysis of a
  chain shows a gain dip (about 3 dB at 10 MHz) that the DC slope and a
  small-signal transient do not: gain figures are the passband gain, the
  minimum of |H| over 100 MHz - 1 GHz, bandwidths 3 dB under it; `la-ci`
  holds the AC against a transient at 300 MHz (and fails a 10 MHz control).
- A fresh operating point of the whole LA at low supply lands on another
  solution (typical) or on none (-40 C): the gain-fail supply follows a DC
  sweep down from 1.35 V and starts la_ac from its node voltages there.
- With mismatch, the LA's closed offset loop makes the operating point hard:
  the LA templates use `.option noopiter` (straight to gmin stepping) and
  `blocks/la/retry.tcl` reruns a deck that stops on "timestep too small"
  with a 1e12 or 1e10 ohm node shunt; every retry is listed in
  `build/results/<name>.retries`.
- `nproc` follows OMP_NUM_THREADS: the bench runner's parallelism is
  AMTRELL_JOBS, defaulting to nproc.
- ngspice prints its gmin-stepping notes on stderr interleaved with stdout;
  the runner reads stdout only for results and checks both for errors.
