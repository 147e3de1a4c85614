# Known kit issues and our workarounds (IHP SG13G2, layout)

Found while building the shared layout library (issue 3) with Magic 8.3.629,
KLayout 0.30.8 and xschem 3.4.7 on the ihp-sg13g2 kit.  The kit is never
edited and no rule is waived: each fix is in our scripts, named below by the
script that carries it.  `make layout-test` proves the result (DRC, LVS,
extraction, PEX, planted faults; see layout_report.md).

## Magic tech (patched copy made at run time)

`blocks/common/layout/techpatch.tcl` copies the kit's Magic tech files to
`build/layout/tech/` and edits them there; `magicrc` loads that copy.  Each
edit must find the kit text exactly once, so a kit update that moves the text
stops the build instead of silently dropping a fix.

| id | issue | effect | fix |
|---|---|---|---|
| K1 | GDS output writes nBuLay (32/0) under every npn13G2 (the `npn` base type is in the DNWELL rule) | NBL.a/e/f DRC errors; KLayout LVS excludes the device (nBuLay is in `npn_exclude`) | `npn` removed from the DNWELL rule |
| K2 | TRANS (26/0) is grown from the emitter only through emitter/collector/space, so it is notched over the base contact | the base contact falls outside the device marker: LVS finds the base floating | for npn13G2 (`gec`) TRANS is the emitter window grown 2.415 um: one rectangle, ±2.45 um across as in the kit's reference drawing, covering base and collector |
| K3 | rppd is written without EXTBlock (111/0): the kit rule's `bloat-all ... (*poly)/a` gives nothing | KLayout LVS does not recognise the resistor (needs PolyRes & EXTBlock) | EXTBlock = resistor body plus the poly within 0.43 um (the heads), grown 0.18 um: the kit's reference drawing |
| K4 | no output to the TEXT layer (63/0) | the DRC deck recognises npn13G2 by a TEXT "npn13G2" in TRANS and a TEXT "E" on a Metal2 pin; unrecognised, its contact-bar and nSD:block rules (CntB.g, CntB.h1, nSDB.e) fire inside the device | labels on the `comment` layer go to 63/0; `amt::npn` writes the two texts and the library puts a Metal2 port on every emitter |
| K5 | the emitter window type `gec` is not connected to metal1 | Magic extraction leaves every npn13G2 emitter floating | `gec` connected to metal1 in the connect section |
| K6 | the npn13G2 device lines name the emitter dimensions the wrong way round | extracted `le=70n we=0.9u` | `w1=le l1=we` |

## Our own drawing instead of the kit's Magic generators

`blocks/common/layout/lib.tcl` draws every device (no `magic::gencell`).

| id | issue in the kit generator | fix |
|---|---|---|
| K7 | `sg13g2::npn13g2` labels the collector strip B and the base strip C | `amt::npn` draws the kit's reference geometry (KLayout SG13_dev PCell, mirrored in y as Magic draws it) and labels collector and base by what they touch |
| K8 | generated rppd: metal1 over the bar contacts 0.025 um short of CntB.h1 (0.05); generated npn: CntB/nSDB errors once not recognised (K4) and a tap ring without the reference pSD edge | `amt::rppd_head`: metal1 0.07/0.05 um around the bar; `amt::npn` + `amt::ring`: ring Activ 0.2 um outside TRANS, so Magic's pSD meets TRANS as in the reference (npnG2.c) |
| K8b | generated sg13_hv_nmos: fingers' drains not joined, an M2.d (area) error, no tap | `amt::hvmos`: strapped sources/drains/gates, Metal2 drain strap at least 0.5 um long, tap ring in the test cell |

## xschem netlists and the KLayout LVS deck

`flow::lvs_netlist` (in `blocks/common/layout/flow.tcl`) rewrites the xschem
LVS netlist before the deck reads it:

| id | issue | fix |
|---|---|---|
| K9 | the npn13G2 symbol's `lvs_format` writes `m=@Nx`; the deck extracts `Nx` (and `m=1`) | `m=` becomes `Nx=` on npn13G2 lines |
| K10 | the rppd symbol writes an unevaluated `expr_eng(...)` value, and for a bent rppd the deck measures `l` as leg + w and reports the bend gap `ps`, while the model (and the kit's PCell) take `l` as the leg length | rppd lines rewritten as `R n1 n2 sub rppd w l ps b m`; for b > 0: `l+w` and `ps=0.18u` |
| K11 | the deck purges devices whose terminals are all on one net (`purge_devices` in rfmos_model_mapping.lvs) from the layout netlist only | the same devices (pair dummies) are dropped from the schematic netlist and counted; the guard-ring rule counts every npn13G2 drawn against the schematic, dummies included |

## Magic behaviour the flow works around

| id | issue | fix |
|---|---|---|
| K12 | after `gds write` in a session, `extract` no longer finds the rppd device | each extraction step runs in a fresh session (`ext.tcl`, run by `pex.tcl`) |
| K13 | the MASKHINTS_CONTBAR property (bar contacts) is saved to .mag without its value | GDS is always written in the session that draws (`gen.tcl`); planted faults are redrawn, not loaded |
| K14 | a via area smaller than 0.20 um gives no cut, only a feedback entry | `amt::via` draws 0.20 um areas; `gen.tcl` fails on any feedback entry |
| K15 | a multi-emitter npn13G2 is extracted as one device without Nx | `pex.tcl` counts the emitter windows of each base region and writes `Nx` |
| K16 | each rppd body comes out as a node of its own, tied to nothing but capacitors (its capacitance to its surroundings); the floating node makes the DC matrix singular | `pex.tcl` splits each such capacitor half and half onto the resistor's two terminals and runs the rppd at postsim=1, which takes the body capacitance out of the model |
| K17 | Magic counts the head contact resistance (about 1.3 ohm a head at w = 2 um), which the rppd model's end resistance also holds, and extracts a bent rppd as a straight length about 8 % above the model's | at postsim=1 the model leaves out its contact part (4.5 ohm um / w a head), so Magic's figure stands in its place; use straight loads where PEX matters |
| K18 | extresist finds no npn13G2 terminal (the contacts lie on other planes than the base layer): it ties base, emitter and collector to the root node of their nets with no wiring resistance, and builds no network on a net without a port; at the 45-degree corners of the base it reports "Bad Device Location" | `pex.tcl` works on a flat copy: base corners cut square (capacitance change reported), a label on every npn13G2 contact, a port on each pin-less net, and in the `.res.ext` each device set on its own terminal nodes; a terminal without wiring resistance fails the extraction |
| K19 | extresist and ext2spice count the substrate capacitance of a net with a resistor network about twice (Magic 8.3, upstream issue 550: 28.4 against 16.1 fF on the pair test cell) | `pex.tcl` gives each such net its extracted substrate capacitance, shared over the network's nodes, keeps the coupling capacitances, and checks the netlist's total against the extraction |
