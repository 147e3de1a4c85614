# LA layout slice: post-layout sign-off

Written by `make la-slice-pex` (blocks/la/pex/slice_pex.tcl) from the layout, the schematic, the specification and the results under build/la/pex; do not edit.  Slice: blocks/la/xschem/la_slice.sch (stages 1 and 2, one middle-bank unit on stage 2's taps with the bank reference, stage 3 as stage 2's load).  Layout: build/la/layout/la_slice.mag.

## Layout checks

From build/la/layout/results/signoff.txt:

| check | verdict | details |
|---|---|---|
| drc | PASS | errors=0 rules_run=893 devices=49 npn13g2=37 rppd=12 mos_gates=0 cap_cmim=0 |
| lvs | PASS | devices=41 npn13g2=29 rppd=12 deck=match |
| fingers | PASS | mos=0 |
| guard | PASS | npn=37 errors=0 |
| fault | caught | short cell=la_slice check=lvs expect=mismatch result=FAIL deck: netlists do not match |
| fault | caught | open cell=la_slice check=lvs expect=mismatch result=FAIL deck: netlists do not match |
| fault | caught | pin cell=la_slice check=lvs expect=mismatch result=FAIL deck: netlists do not match |
| fault | caught | space cell=la_mid_ref check=drc expect=M2.b result=FAIL M2.b |
| fault | caught | space_min cell=la_mid_ref check=drc expect=pass result=PASS  |
| fault | caught | size cell=la_mid_ref check=lvs expect=mismatch result=FAIL deck: netlists do not match |
| fault | caught | tol_in cell=la_mid_ref check=lvs expect=pass result=PASS  |
| fault | caught | tol_out cell=la_mid_ref check=lvs expect=mismatch result=FAIL deck: netlists do not match |
| fault | caught | gap cell=la_gs1 check=guard expect=GR.a result=FAIL GR.a |
| fault | caught | empty cell=la_slice check=drc expect=devices result=FAIL layout holds (npn13g2 0 rppd 0 mos_gates 0 cap_cmim 0), schematic asks (npn13g2 37 rppd 12 mos_gates 0 cap_cmim 0) |
| fault | caught | truncated cell=la_slice check=drc expect=report result=FAIL main: no report (exit 1); antenna: no report (exit 1); device count did not run |

## Bandwidth budget of the slice

The specification's bandwidth row `bw` asks 7.0 GHz of the whole amplifier at 1.35 V.  The amplifier's signal chain (la_core, from its inputs to its outputs) has n = 8 stages: XTA0 (la_ta0), XS1 (la_gs1), XS2 (la_gs2), XS3 (la_gs3), XS4 (la_gs4), XS5 (la_gsl), XS6 (la_gsl), XS7 (la_gso).  For n equal first-order stages BW_n = BW_1 sqrt(2^(1/n) - 1), so each stage needs BW_1 = 7.0 / sqrt(2^(1/8) - 1) = 23.27 GHz.  The slice's path from inp/inn to o2p/o2n has m = 2 of them (XS1 (la_gs1), XS2 (la_gs2)), so its budget is BW_1 sqrt(2^(1/2) - 1) = **14.98 GHz**, to be reached after extraction at every ci corner.  The specification has no place for derived figures, so the flow computes this from the `bw` row and the netlist at every run.

## Gain and bandwidth, schematic versus extracted

Bench blocks/la/cace/templates/la_slice_ac.sch, datasheet blocks/la/cace/la_slice.yaml (parameter la_slice_ac), the same bench on both netlists (runner option -dut).  VDD 1.35 V at every corner of the specification's ci set (the datasheet pins vdd to 1.35 V; the ci entries at 1.5 and 1.65 V run at 1.35 V with their process corners and temperature).  Gain: the minimum of |v(o2p) - v(o2n)| over 100 MHz - 1 GHz for a 1 V differential input at inp/inn; bandwidth: the highest frequency where |H| crosses 3 dB under that gain.

| corner | gain sch (dB) | gain ext (dB) | change (dB) | BW sch (GHz) | BW ext (GHz) | change | budget (GHz) | extracted against budget |
|---|---|---|---|---|---|---|---|---|
| typ/1.35V/27C | 8.93 | 8.52 | -0.41 | 13.87 | 10.63 | -23.3 % | 14.98 | **UNMET** (-29.0 %) |
| hbt_wcs/res_bcs/1.35V/-40C | 6.66 | 6.26 | -0.40 | 14.53 | 11.18 | -23.0 % | 14.98 | **UNMET** (-25.3 %) |
| hbt_wcs/res_wcs/cap_wcs/mos_ss/1.35V/125C | 7.76 | 7.40 | -0.36 | 11.57 | 9.13 | -21.1 % | 14.98 | **UNMET** (-39.0 %) |
| hbt_bcs/res_bcs/cap_bcs/mos_ff/1.35V/125C | 10.06 | 9.63 | -0.43 | 15.22 | 11.46 | -24.8 % | 14.98 | **UNMET** (-23.5 %) |

The extracted slice misses its budget at 4 of 4 corners (the flow prints an `UNMET slice_bw` line for each).  The schematic itself is under the budget at 3 of them: the budget assumes 8 equal stages, and stages 1-2 as loaded in the slice are slower than that average.

Operating point at each corner (schematic netlist; the extracted one in brackets): input common mode from the front-end replica, bias currents delivered by la_bias, stage 2 output common mode.

| corner | inp/inn common mode (V) | ib_s1 (uA) | ib_s2 (uA) | ib_s3 (uA) | ib_bm (uA) | o2 common mode (V) |
|---|---|---|---|---|---|---|
| typ/1.35V/27C | 1.1762 | 249.3 | 249.3 | 249.3 | 47.3 | 1.2051 (1.1919) |
| hbt_wcs/res_bcs/1.35V/-40C | 1.2133 | 212.4 | 212.4 | 212.4 | 40.3 | 1.2356 (1.2251) |
| hbt_wcs/res_wcs/cap_wcs/mos_ss/1.35V/125C | 1.1274 | 302.5 | 302.5 | 302.5 | 57.4 | 1.1641 (1.1489) |
| hbt_bcs/res_bcs/cap_bcs/mos_ff/1.35V/125C | 1.1137 | 367.4 | 367.4 | 367.4 | 69.7 | 1.1533 (1.1328) |

Bench: the transistor-level la_bias cell (the amplifier's own) feeds ib_s1..ib_s3 and ib_bm and the load stage's ib_s4, its other outputs sit on sources at the ib_s1 diode voltage; a replica of the amplifier's front end (la_term, la_ta0, the coarse bank at its zero code, the offset loop at balance, biased by the same la_bias, fed from 50 ohm sources at VDD - 0.2 V) sets the input common mode to TA0's output common mode; the differential AC is ideal at inp/inn; the unit code steers the middle-bank unit to x2p; stage 3 drives a la_gs4 stage as inside the amplifier.

## Wiring resistance at the npn13G2 terminals

Every contact of every npn13G2 (emitter window, base and collector bar contacts) is a node of the extracted RC network, and each device sits on its own terminal nodes (blocks/common/layout/pex.tcl explains how; Magic's extresist alone ties all three terminals to the root node of their nets).  Below, the effective resistance of the wiring from each terminal node to the pin of its net, solved from the extracted resistors (substrate resistors included); on a net without a pin, to the net's root node, and for the root terminal itself to the nearest other terminal.  A terminal with several contacts (the two emitters of an Nx = 2 device, base or collector bars on both sides) is one node: its contacts are joined there, so the metal between them carries no resistance.  Dummies (all terminals on one net) are left out.  The flow fails if a terminal node has no resistor or zero resistance to its reference.

| terminal | devices | lowest (ohm) | highest (ohm) |
|---|---|---|---|
| collector | 29 | 2.95 | 35.2 |
| base | 29 | 6.23 | 22 |
| emitter | 29 | 0.695 | 11.7 |

| device | nets c / b / e | collector R (ohm, to) | base R (ohm, to) | emitter R (ohm, to) |
|---|---|---|---|---|
| zq000 | zq003e0 / ib_bm / zq000e0 | 25.5 (root zq003e0) | 6.79 (ib_bm) | 11.7 (nearest device terminal) |
| zq001 | ib_bm / ib_bm / zq001e0 | 9.04 (ib_bm) | 7.23 (ib_bm) | 11.7 (nearest device terminal) |
| zq003 | zq003c0 / bp / zq003e0 | 35 (nearest device terminal) | 7.71 (bp) | 3.12 (nearest device terminal) |
| zq004 | zq004c0 / bn / zq003e0 | 35.2 (nearest device terminal) | 9.47 (bn) | 3.12 (root zq003e0) |
| zq007 | zq011b0 / inp / zq007e0 | 21.9 (root zq011b0) | 7.99 (inp) | 2.61 (nearest device terminal) |
| zq008 | zq012b0 / inn / zq007e0 | 22.5 (root zq012b0) | 9.9 (inn) | 2.61 (root zq007e0) |
| zq011 | o2p / zq011b0 / zq011e0 | 10.9 (o2p) | 21.9 (nearest device terminal) | 7.25 (nearest device terminal) |
| zq012 | o2n / zq012b0 / zq012e0 | 10.1 (o2n) | 22 (nearest device terminal) | 7.25 (nearest device terminal) |
| zq015 | o3n / o2p / zq015e0 | 18 (o3n) | 11 (o2p) | 2.61 (nearest device terminal) |
| zq016 | o3p / o2n / zq015e0 | 16.8 (o3p) | 11.8 (o2n) | 2.61 (root zq015e0) |
| zq017 | o3p / o2n / zq015e0 | 15.3 (o3p) | 13.3 (o2n) | 2.97 (root zq015e0) |
| zq018 | o3n / o2p / zq015e0 | 13.9 (o3n) | 15.7 (o2p) | 3.33 (root zq015e0) |
| zq019 | o3n / o2p / zq015e0 | 12.4 (o3n) | 17.2 (o2p) | 3.69 (root zq015e0) |
| zq020 | o3p / o2n / zq015e0 | 10.6 (o3p) | 18 (o2n) | 4.05 (root zq015e0) |
| zq021 | o3p / o2n / zq015e0 | 9.04 (o3p) | 19.5 (o2n) | 4.4 (root zq015e0) |
| zq022 | o3n / o2p / zq015e0 | 7.69 (o3n) | 21.9 (o2p) | 4.76 (root zq015e0) |
| zq024 | ib_s1 / ib_s1 / vss | 8.04 (ib_s1) | 6.23 (ib_s1) | 1.81 (vss) |
| zq025 | zq007e0 / ib_s1 / vss | 4.69 (root zq007e0) | 8.21 (ib_s1) | 1.62 (vss) |
| zq026 | zq007e0 / ib_s1 / vss | 4.69 (root zq007e0) | 10.3 (ib_s1) | 1.69 (vss) |
| zq027 | zq027c0 / ib_s2 / vss | 2.95 (nearest device terminal) | 6.66 (ib_s2) | 0.79 (vss) |
| zq028 | zq027c0 / ib_s2 / vss | 2.95 (root zq027c0) | 8.75 (ib_s2) | 0.714 (vss) |
| zq029 | zq027c0 / ib_s2 / vss | 3.58 (root zq027c0) | 10.9 (ib_s2) | 0.695 (vss) |
| zq030 | zq027c0 / ib_s2 / vss | 4.21 (root zq027c0) | 12.9 (ib_s2) | 0.746 (vss) |
| zq031 | ib_s2 / ib_s2 / vss | 16.4 (ib_s2) | 14.6 (ib_s2) | 0.97 (vss) |
| zq032 | zq015e0 / ib_s3 / vss | 6.39 (root zq015e0) | 6.66 (ib_s3) | 0.982 (vss) |
| zq033 | zq015e0 / ib_s3 / vss | 5.76 (root zq015e0) | 8.75 (ib_s3) | 0.946 (vss) |
| zq034 | zq015e0 / ib_s3 / vss | 5.76 (root zq015e0) | 10.9 (ib_s3) | 0.976 (vss) |
| zq035 | zq015e0 / ib_s3 / vss | 6.39 (root zq015e0) | 12.9 (ib_s3) | 1.07 (vss) |
| zq036 | ib_s3 / ib_s3 / vss | 16.4 (ib_s3) | 14.6 (ib_s3) | 1.31 (vss) |

## Extraction

Magic 8.3.629 with the kit's tech files patched at run time (blocks/common/layout/techpatch.tcl, kit_workarounds.md), flat copy of the layout, `extract all`, `extresist all` (tolerance 10), ext2spice with every R and C kept (no threshold); 4.454 s.  Result: build/la/pex/la_slice_rc.spice, subcircuit la_slice with the schematic's pins in the schematic's order.

- npn13G2: 37 extracted, 8 of them dummies; active devices by Nx: extracted {Nx=1 19 Nx=2 10}, schematic {Nx=1 19 Nx=2 10}.
- rppd: extracted {{w=10u l=0.5u} 2 {w=1u l=11.27u} 2 {w=2u l=0.885u} 4 {w=4u l=0.885u} 4}, schematic {{w=10u l=0.5u} 2 {w=1u l=11.27u} 2 {w=2u l=0.885u} 4 {w=4u l=0.885u} 4}.
- Floating emitter (kit_workarounds K5): the patched tech connects the emitter window to metal1; every emitter contact is checked to be on the net Magic gives the device's emitter.
- le/we (K6): patched device line; every extracted npn13G2 is checked for le = 0.9 um, we = 0.07 um.
- Nx (K15): Magic writes one device per base region whatever its emitter count; the flow counts the emitter windows of each base region and writes Nx.
- Collector/base labels (K7): the layout uses the project's own npn drawing (amt::npn), not the kit generator; each base and collector contact is checked to be on the net Magic gives the device's base or collector, so a swap fails the extraction.
- Base region corners: the npn13G2 base drawing has 45-degree corners, at which extresist cannot find the device ("Bad Device Location"); the flat copy has them cut square inside the base; total extracted capacitance as drawn 148.4 fF, with the corners cut 148.5 fF (+0.05 %).
- Capacitance: extresist gives each node of a net's resistor network a share of the net's substrate capacitance plus its coupling capacitances moved to the substrate, and ext2spice writes those on top of the net's lumped substrate and coupling capacitances, which it keeps (a known behaviour of Magic 8.3, upstream issue 550): its RC netlist holds 201.6 fF against 148.5 fF extracted.  The flow gives each such net its extracted substrate capacitance, shared over the network's nodes in proportion to extresist's node capacitances, and keeps the coupling capacitances between the nets as extracted; the netlist then holds 148.5 fF (checked equal to the extraction within 0.1 %).
- 141 contacts labelled; 12 nets without a pin were given one of those labels as a port so that extresist extracts their network; Magic's own "Missing terminal connection" notes (107) are its failed search for the npn13G2 terminals, which the labels replace.
- rppd body capacitance: Magic writes each rppd body as a node tied to nothing but capacitors (12 bodies, 61 capacitors, 10.9 fF in all).  They are kept: each is split half and half onto the two terminals of its resistor (as the model splits its own area and perimeter capacitance), and every rppd runs with postsim=1, which takes out of the model the body capacitance and the head resistance that the extraction brings (resistors_mod.lib).
- The alternative (Magic's body capacitors dropped, rppd at postsim=0 with its own body capacitance and head resistance), same extraction, typ/1.35V/27C: gain 8.94 dB, bandwidth 10.20 GHz, against 8.52 dB and 10.63 GHz with the handling above.  The switch alone, on the schematic netlist: gain 8.50 dB, bandwidth 14.61 GHz (8.93 dB and 13.87 GHz at postsim=0): the gain change in the table above is the head resistance that postsim=1 takes out of the model, not the layout.

Largest extracted capacitances (nets named zq<device><e|b|c>0 are internal nets, named after a device terminal on them):

| to substrate | fF | between nets | fF |
|---|---|---|---|
| vdd | 23.74 | o3n - zq015e0 | 2.45 |
| zq027c0 | 9.81 | zq015e0 - o2n | 2.38 |
| zq015e0 | 9.6 | o2n - o2p | 2.27 |
| ib_s3 | 8.28 | o3p - o3n | 1.69 |
| ib_s2 | 8.28 | zq011b0 - zq012b0 | 1.18 |
| o2p | 7.25 | bn - bp | 1.12 |
| ib_s1 | 4.97 | zq015e0 - o2p | 1.12 |
| o2n | 4.72 | zq004c0 - vdd | 0.92 |

## Planted fault (make la-slice-pex-fault)

The extracted slice misses the budget at every ci corner, so no capacitance on it can land just past or just inside the budget; the fault is planted on a copy of the schematic netlist (the same bench and the same budget check), at the corner where that one has the most margin (hbt_bcs/res_bcs/cap_bcs/mos_ff/1.35V/125C: 15.225 GHz against 14.975 GHz).  It moves to the extracted netlist by itself once an extracted corner meets the budget.  Its size comes from 2 secant steps on 1/bandwidth (fixed at most 4): 10 fF -> 14.345 GHz, 2.72 fF -> 14.990 GHz, then half of a 1 % band either side of the budget.

| copy | o2p capacitor (fF) | bandwidth at hbt_bcs/res_bcs/cap_bcs/mos_ff/1.35V/125C (GHz) | budget check there | must |
|---|---|---|---|---|
| fault | 3.73 | 14.901 | flagged (UNMET) | be flagged |
| inside | 2.038 | 15.049 | not flagged | not be flagged |

Fault run: 21.4 s.
