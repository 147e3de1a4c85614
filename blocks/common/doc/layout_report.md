# Layout groundwork: test cells

Written by `make layout-test` (blocks/common/layout/flow.tcl report) from the results of the checks; do not edit.
Kit ihp-sg13g2; KLayout DRC full deck (density off: the cells are not finished tiles), KLayout LVS deep mode, Magic extraction with the patched tech copy (see kit_workarounds.md).

| cell | parameters | DRC errors | LVS | devices (layout) | guard ring (npn checked) | Magic extraction |
|---|---|---|---|---|---|---|
| npn_nx1 | npn nx=1 | 0 | PASS | 1 npn13g2 | PASS (1) | PASS |
| npn_nx2 | npn nx=2 | 0 | PASS | 1 npn13g2 | PASS (1) | PASS |
| npn_nx4 | npn nx=4 | 0 | PASS | 1 npn13g2 | PASS (1) | PASS |
| rppd_l2 | rppd w=1 l=2 b=0 | 0 | PASS | 1 rppd | PASS (0) | PASS |
| rppd_l5 | rppd w=1 l=5 b=0 | 0 | PASS | 1 rppd | PASS (0) | PASS |
| rppd_l10 | rppd w=1 l=10 b=0 | 0 | PASS | 1 rppd | PASS (0) | PASS |
| rppd_l5_b1 | rppd w=1 l=5 b=1 | 0 | PASS | 1 rppd | PASS (0) | PASS |
| hvnmos | hvmos type=n w=2 l=0.45 nf=2 | 0 | PASS, fingers PASS (1 MOS) | 1 sg13_hv_nmos | PASS (0) | PASS |
| hvpmos | hvmos type=p w=2 l=0.45 nf=2 | 0 | PASS, fingers PASS (1 MOS) | 1 sg13_hv_pmos | PASS (0) | PASS |
| cmim10 | cmim w=10 l=10 | 0 | PASS | 1 cap_cmim | PASS (0) | PASS |
| pair_nx1_u2 | pair nx=1 units=2 rw=2 rl=1.65 | 0 | PASS | 4 npn13g2, 2 rppd + 2 dummies | PASS (6) | PASS |

Device counts are as the LVS deck extracts them (parallel devices combined, `m`).  Dummies are the npn13G2 with all terminals on one net, which the deck purges on the layout side only (kit_workarounds K11); the guard-ring rule counts every npn13G2 drawn against the schematic, dummies included.  DRC also counts the devices in the GDS (devices.py: npn13G2, rppd, MOS gate fingers, MIM) against the schematic and the rule categories the deck reported against the full deck's, so an empty or truncated layout cannot pass.  LVS: the deck compares MOS W and L but not the finger count; fingers.py reads the fingers of each layout MOS from the deck's cross-reference and the check holds them against the schematic's ng.  Magic extraction: every device terminal on a pin net, npn13G2 le/we right, the schematic's devices (MOS by total width: Magic writes one device per finger; a multi-emitter npn13G2 comes out as one device without Nx, which the PEX step adds, K15).  Taps are proven in the cells that use them: substrate rings (npn, hvnmos, pair), n-well ring (hvpmos), substrate strip (rppd).

## PEX of pair_nx1_u2: RC extraction versus schematic

Extraction by blocks/common/layout/pex.tcl, the path of the blocks' post-layout sign-off: a flat copy of the cell with a node on every npn13G2 contact (18 contacts labelled), each device on its own terminal nodes, so the wiring resistance reaches it (ohm from the terminals to their pins: collector 5-7.94, base 7.13-11.8, emitter 1.18); the substrate capacitance set back to the extracted value (Magic's extresist and ext2spice write 28.4 fF, counting it about twice: Magic 8.3, upstream issue 550; the extraction holds 16.1 fF, the netlist 16.1 fF); rppd at postsim=1 with the body capacitance Magic extracts (1.18 fF) split onto the resistor terminals (the schematic runs the model's own, postsim=0).

Typical corner, VDD and temperature from corners::make, tail 1 mA, input common mode VDD - 0.125 V, each output loaded by the next identical stage (the schematic pair); gain at 1 MHz, bandwidth at -3 dB.  Result: PASS.

| quantity | schematic | layout (RC) | difference | tolerance |
|---|---|---|---|---|
| V(OUTP) (V) | 1.376 | 1.374 | -1.44 mV | +-5 mV |
| V(OUTN) (V) | 1.376 | 1.374 | -1.4 mV | +-5 mV |
| V(TAIL) (V) | 0.5561 | 0.5557 | -0.307 mV | +-5 mV |
| I(VCC) (mA) | 1 | 1 | +0.0 % | +-1 % |
| differential gain (dB) | 10.25 | 10.29 | +0.0341 dB | +-0.3 dB |
| -3 dB bandwidth (GHz) | 19.16 | 16.91 | -11.8 % | +-20 % |

## Planted faults (each must fail its check)

| fault | cell | check | must show | result |
|---|---|---|---|---|
| short | pair_nx1_u2 | lvs | mismatch | caught: FAIL (deck: netlists do not match) |
| space | pair_nx1_u2 | drc | M2.b | caught: FAIL (M2.b) |
| open | pair_nx1_u2 | lvs | mismatch | caught: FAIL (deck: netlists do not match) |
| gap | pair_nx1_u2 | guard | GR.a | caught: FAIL (GR.a) |
| size | rppd_l5 | lvs | mismatch | caught: FAIL (deck: netlists do not match) |
| ringm1 | pair_nx1_u2 | guard | GR.b | caught: FAIL (GR.b) |
| ringct | pair_nx1_u2 | guard | GR.c | caught: FAIL (GR.c) |
| fingers | hvnmos | lvs | fingers | caught: FAIL (fingers: sg13_hv_nmos M1 in HVNMOS: layout 1 fingers, schematic 2) |

## Limits

- amt::rppd draws 0 or 1 bend; more bends need the kit's reshaped legs (not done).
- Magic extracts a bent rppd as one straight length (b = 0), about 8 % above the model's bent length: use straight loads where PEX matters.
- Sizes are proven for the cells above; the generators take other sizes (npn Nx, pair units per side, MOS w/l/fingers, rppd w/l, MIM w/l) that are DRC-checked only when a cell of that size is added to cells.tcl.
