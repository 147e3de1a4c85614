# Supervisor design notes (issue 5)

Power-on reset and brown-out monitor for the Amtrell LA and its controller:
`blocks/supervisor/xschem/supervisor.sch`, pins `vdd`, `vss`, `rst_n`
(active low, VDD domain).  Every device is a kit device: sg13_hv_nmos /
sg13_hv_pmos, npn13G2, rppd, rhigh and cap_cmim.  There is no ideal element
inside the block.  The ideal supply sources and the 50 fF load are in the
bench templates only.  The numbers below are measured by the benches (`make
sup-test`, `make sup-corners`); the datasheet is [datasheet.md](datasheet.md).

## Circuit

| part | devices | what it does |
|---|---|---|
| divider | RT1-2 (2 x 54.3 um rppd), RB1-4 (4 x 165 um), RH1 (224 um), all w = 1 um | `tap` = VDD x (RB+RH)/(RT+RB+RH) = 0.891 VDD while released |
| hysteresis | MH (hv NMOS 4u/0.45u, ng = 2, gate `bad`) | shorts RH while in reset: `tap` = RB/(RT+RB) VDD = 0.859 VDD, so the supply has to rise 3.7 % higher to release than to trip (about 45 mV at 1.2 V) |
| tap filter | CT, cmim 20 x 20 um (about 0.6 pF) | with the divider (about 25 kohm) tau is about 15 ns.  It filters supply spikes, and it slows the hysteresis loop enough for the simulator to resolve the snap (see Simulation notes) |
| ratio comparator | QA1-6 (npn13G2 Nx = 1) and QB1-12 (Nx = 4): 8 : 1 emitter area, all bases on `tap`; R1 (4 x 13 um) from the QB emitters to `e`, R2 (8 x 24 um) from `e` to ground; collector loads RC1/RC2 (4 x 84 um each) | bandgap-style comparison of the divided supply against the HBT core: the collector currents are equal when `tap` = Vbe(QA) + 2 (R2/R1) VT ln 8, about 1.08 V.  Below that QA carries more current than QB |
| comparator | M1/M2 (hv NMOS 10u/4u) on the collectors, tail MN1 (16u/2u) from the bias MP0/MN0 (long PMOS into an NMOS diode, about 1 uA), mirror M3/M4 (20u/2u : 16u/2u, skewed toward reset) | `gooda` high = supply good |
| decision | MC1P/MC1N (4u/0.45u against 0.5u/4u) | `bad` = NOT `gooda`.  The strong PMOS makes `bad` the default at low headroom |
| fast-drop detector | MRY (hv PMOS 0.5u/10u), CY (cmim 14 x 14 um), MY (2u/0.45u) | CY holds the pre-dip supply.  A drop by more than the PMOS threshold turns MY on and pulls `bad` up, so a fast, deep dip resets the block before the comparator has settled |
| delay | CD (cmim 36 x 36 um, about 2 pF, from `vdd` to `dly`), MDP (hv PMOS 20u/0.45u, ng = 4, gate `goodb` = NOT `bad`), MS (hv NMOS 2u/10u mirror of the bias) | while `bad` is high, MDP holds `dly` at VDD.  After `bad` falls, MS discharges CD, and the release waits until `dly` crosses the MI1 threshold (release delay 5-18 us).  Because CD goes to `vdd`, `dly` follows a fast power-on ramp, so reset is held from the first nanosecond.  MDP is strong, so even a comparator pulse of a few ns charges CD fully (no short pulses) |
| output | MI1/MI2 inverters (`rst` = `dly` above the MI1 threshold), NOR MO1P/MO2P/MO1N/MO2N: `rst_n` = NOR(`rst`, `bad`) | `rst_n` is low while the comparator says bad or the delay runs |
| output pull-down | RPD1-2 (2 x rhigh 0.5 um x 155 um, about 1 Mohm) | holds `rst_n` low where no MOS conducts: from VDD = 0 up, and during dips below the MOS thresholds (cold, slow corner).  It costs 1.5 uA while released |

Supply current: 29 uA typical (1.5 V, 27 C), 18.8-40.2 uA over every corner
at 1.35-1.65 V (limit 100 uA).  That is 0.1 % of the LA's 30 mA.  The divider takes 6 uA, the
HBT core 13 uA, the comparator tail 7.4 uA, the bias 1 uA and the pull-down
1.5 uA.

### Stated behaviour (the issue's "choose and state")

* **Reset from VDD = 0.**  `rst_n` is low at every supply from 0 V up to the
  release: the pull-down holds it at the bottom, and `bad` and the CD coupling
  hold it once MOS devices conduct.  The benches measure the highest `rst_n`
  from VDD = 0.3 V (sup_ramp, sup_power: 10 ns and 1 us power-on ramps).
* **Trip points** (slow ramp): falling trip 1.19-1.24 V, rising trip
  1.23-1.29 V, hysteresis 45-56 mV over every corner and Monte Carlo sample
  (typical 1.214 / 1.260 V, 46 mV; 30-seed MC sigma 13 mV on either trip,
  0.5 mV on the hysteresis).
  The figures with their corners are in the datasheet.
* **Release delay**: 5.3-17.4 us after the supply is good.  That is long enough
  for the LA bias (a few ns) and short enough not to delay start-up.
* **Dips (deglitch choice)**: every dip below the falling trip that lasts
  100 ns or longer gives one reset pulse.  That pulse is at least the release
  delay, 5.9 us or more at every corner (limit 1 us).  Shorter dips (5-50 ns,
  sup_glitch) are either ignored or give the same full pulse.  **The block
  never gives a runt pulse shorter than 1 us.**  The sup_glitch bench checks
  this at every corner it runs (gok = 1).  Dips deeper than about the PMOS
  threshold below the pre-dip supply are caught by the fast-drop detector,
  even when they last only 5 ns.
* **Response**: `rst_n` is below 0.3 V within 0.1 us after VDD falls below
  1.10 V (sup_dip, rst_low).
* **No chatter**: on the slow ramp (45 mV/ms through 1.0-1.45 V), `rst_n`
  crosses exactly twice (edges = 2), at every corner and seed.

## Trip window and the LA

The falling trip must sit above the supply where the LA gain falls below
50 dB, and below 1.35 V.  The rising trip must be below 1.35 V and the
hysteresis at least 30 mV.  The lower bound is checked twice:

* by the spec row bo_fall, whose minimum (1.10 V) is the milestone-1 hand
  analysis of the LA at its worst corner;
* per Monte Carlo sample by the joint yield (`yield.tcl`).  It uses the same
  seeds 1-30 as the LA's la_ac_mc.  It compares against the LA bench's own
  figure `build/la/vdd_gainfail.txt` (`make la-gainfail`), not a guess.

The lowest falling trip over all corners and samples is about 1.18 V, which
leaves 80 mV above 1.10 V.

## Simulation notes (why the benches look the way they do)

* **Self-heating off in the supervisor HBTs.**  The HBTs use the symbol
  `npn13G2_ns.sym` (own drawing): the kit's npn13G2 subcircuit with
  `selft=0`.  Each HBT runs at about 1 uA (about 1 uW).  With Rth = 3.26 kK/W
  x (4/Nx)^0.9, that is below 0.02 K of self-heating, so Vbe moves by less
  than 0.05 mV.  The trip points moved by 0.3-0.4 mV when self-heating was
  switched off.
  With self-heating on, ngspice's VBIC thermal limiter receives NaN at 125 C.
  The transient then stops ("timestep too small") at the hysteresis snap in
  about a quarter of the 125 C runs.  The LA keeps self-heating on, because at
  its mA currents self-heating matters.
* **Convergence retries.**  About 1 run in 200 still stops at the snap, and
  which run does looks chaotic.  Any change of tolerance, integration method
  or time step moves the failure to other runs; none removes it.
  `tcl/bench.tcl -retry` reruns only those decks, first with reltol = 1e-4
  and then with the trapezoidal rule.  It lists every retry in
  `build/results/<bench>_<tag>.retries`, and sup.tcl prints the count.  Any
  other simulator error still fails the run.
* **Slow ramp shape.**  The ramp runs 0 -> 1.0 V in 1 ms, then 1.0 -> 1.45 V
  in 10 ms, then up to 1.65 V and back the same way.  The trips are read at
  the `rst_n` crossing of 0.6 V.  At 45 mV/ms the release delay (up to
  18 us) adds less than 0.8 mV to the rising trip, and the time step adds
  less than 0.5 mV.
* **Logic level during dips.**  The dip benches (sup_dip, sup_glitch) count
  `rst_n` as high when it is above the larger of half the instantaneous
  supply and 0.3 V (the reset level of row rst_low).  While VDD is at 0.6 V,
  a released `rst_n` sits near 0.6 V, and a fixed threshold of
  VDD_nominal / 2 counted false edges.  While VDD is below 0.4 V no logic
  runs and the level means nothing: the benches hold the last state through
  such an interval (at most one per run, checked as `gaps`), and the reset
  pulse is the low time while VDD >= 0.4 V (for a dip to 0 V this leaves
  out the dip itself, so the figure is on the short side).  Why: when VDD
  collapses in 20 ns, the 50 fF load keeps `rst_n` about 0.3 V above the
  falling supply (the output PMOS drain diodes clamp it, RPD discharges it
  slowly), and at slow MOS corners `rst_n` is still near 0.35 V when VDD
  comes back through 0.4-0.7 V, a few ns before the comparator pulls it to
  0.  An earlier rule (below 0.4 V counts as low; threshold at least 0.2 V)
  read that stale charge as a runt pulse; `rst_n` never rises there.
* **Power-on delay.**  The power-on delay is measured from the moment the
  supply is good: it crosses the lower of 1.35 V and 0.99 VDD, which is above
  every rising trip.  At cold slow corners the comparator never flags `bad`
  on a 10 ns ramp, because CD holds the reset alone, so there is no
  comparator edge to measure from.

## Extreme corners

The corner lists in `sup.tcl` (CI runs them) come from the full sweep
(`make sup-corners`), summarised in the datasheet's "Full corner sweep"
section when its results are newer than the schematic and the benches.
sup_ramp and sup_power were swept over full_mos with the present schematic.
sup_dip and sup_glitch were swept with the earlier level rule, which
failed two 5 ns dips to 0 V (ss, 1.35 V, -40 C and 125 C) on stale charge.
Only the dips to 0 V depend on the rule; they were rerun over the full set
with an intermediate rule (below 0.4 V counts as low), which left one such
failure, and the final rule (hold the state below 0.4 V) was checked at
typical, ss / 1.35 V at -40, 27 and 125 C, and tt / 125 C: no runt, every
pulse at least 5.9 us.  ss / 1.35 V / 125 C was added to the sup_glitch
list.  A full sweep of sup_dip and sup_glitch with the final rule is still
to be run (`make sup-corners`); the datasheet leaves out results older than
the schematic or the bench.

## Planted fault

`fault.tcl` makes a copy of the netlist under `build/supervisor/fault/` with
the divider's bottom leg RB1-RB4 at half length, and runs the slow ramp at
typical.  The shared checker must fail a trip row.  It fails bo_rise: the
rising trip moves to about 1.43 V, above the 1.35 V limit.  `make sup-test`
runs it.
