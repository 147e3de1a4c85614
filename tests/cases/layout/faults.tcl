# Planted layout faults (make layout-faults).  Each is drawn by Magic as a
# clean test cell plus the edit under build/layout/faults/<name>/ and must make
# its check fail; 'expect' is the rule the failure must show (drc, guard),
# "mismatch" (lvs) or "fingers" (the finger check).  Coordinates are those
# of pair_nx1_u2 as drawn by
# amt::npn_pair (units at x = 2.45 + 5.3 i; OUTN bus y -1.90..-1.60, OUTP bus
# y -2.65..-2.35, INP bus y 1.60..1.90; ring bottom y -3.565..-3.065).
# The four of issue 3 (short, space, open, gap) and three more: 'size'
# redraws rppd_l5 0.5 um longer than its schematic (LVS compares sizes);
# 'ringm1' and 'ringct' cut only the ring's metal1 or its contacts (the
# guard-ring rule's other two parts); 'fingers' redraws hvnmos (w=2
# l=0.45, ng=2 in the schematic) as one finger: the kit's LVS deck matches
# it (same W and L), the finger check must not.
#   name   cell         check  expect    edit (Magic Tcl, lib.tcl loaded)
set amt_faults {
    short  pair_nx1_u2  lvs    mismatch  {amt::rect m2 15.0 -2.35 15.4 -1.90}
    space  pair_nx1_u2  drc    M2.b      {amt::rect m2 16.0 -2.35 17.0 -2.00}
    open   pair_nx1_u2  lvs    mismatch  {amt::clear m2 10.0 1.55 10.5 1.95}
    gap    pair_nx1_u2  guard  GR.a      {amt::clear psd,psc,m1 15.0 -3.70 16.0 -2.95}
    size   rppd_l5      lvs    mismatch  {box values -5um -5um 10um 10um; select area *; delete; amt::cell_rppd 1 5.5 0}
    ringm1 pair_nx1_u2  guard  GR.b      {amt::clear m1 15.0 -3.70 16.0 -2.95}
    ringct pair_nx1_u2  guard  GR.c      {amt::clear psc 13.0 -3.70 16.0 -2.95}
    fingers hvnmos      lvs    fingers   {box values -20um -20um 20um 20um; select area *; delete; amt::cell_hvmos n 2 0.45 1}
}
