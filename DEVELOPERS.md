# Amtrell developer conventions

## Folders
| path | holds |
|---|---|
| `blocks/<block>/xschem/` | schematics (`.sch`) and symbols (`.sym`) |
| `blocks/<block>/cace/` | CACE datasheet (`<block>.yaml`) and bench templates (`.sch` with `CACE{...}`) |
| `blocks/<block>/layout/` | Magic Tcl layout scripts (the `.mag`/GDS they write go to `build/`) |
| `blocks/<block>/veriloga/`, `rtl/` | behavioural views, Verilog |
| `blocks/<block>/doc/` | generated datasheet (committed markdown, small plots) |
| `blocks/<block>/block.mk` | the block's make targets; it appends to `ALL_TARGETS` / `TEST_TARGETS` |
| `blocks/common/layout/` | shared layout library (device cells, pair, guard rings, DRC/LVS/PEX drivers) |
| `spec/amtrell_spec.yaml` | the specification table: the single source of every limit |
| `tcl/` | shared Tcl package `amtrell` (ngspice runner, corners, spec reader) and the checker |
| `analysis/` | milestone 1 hand-analysis scripts (Tcl driving ngspice) |
| `tests/cases/` | inputs the project writes itself; `tests/fixtures/` files from elsewhere |
| `build/` | everything generated (ignored by git) |

## Environment
Every recipe runs with `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2` (exported by the top
Makefile) and `TCLLIBPATH=<repo>/tcl`, so a script says `package require amtrell`.

## Results and the checker
A bench writes a results file `build/results/<bench>.res`, one measurement a line:

    <row-id> <value> <corner-label>      # comment

`<row-id>` is a row of `spec/amtrell_spec.yaml`, the value is a plain number in
the row's unit, the label has no blanks (`corners::label`).  A line
`ERROR <text>` records a simulator failure and makes the check fail.
`tclsh tcl/check.tcl build/results/*.res` prints the table and exits non-zero
on any FAIL, any malformed line, unknown row or missing measurement.

## ngspice decks
Decks print `RESULT <name> <value>` from `.control`; `ngspice::run_many` runs
them in parallel, copies the kit `.spiceinit` with `ngspice::rundir`, and fails
loudly on simulator errors.  Model corners come from `corners::libs`.

## Rules
No ideal element in a signed-off block; no kit macro copied; no GDS, waveforms
or extraction output committed; never `-march=native`.  A planted fault is
applied to a copy under `build/` by a script and must make its check fail.
