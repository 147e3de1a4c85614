# Planted faults of the amplifier slice layout (make la-slice-faults), one
# row each: {name cell check expect edit post}.  The cell (la_slice or
# one of its sub-cells alone) is redrawn by blocks/la/layout/draw.tcl with
# the edit (Magic Tcl after drawing; la::route holds the slice's top-level
# wires, term the cells' terminals) under build/la/layout/faults/<name>/,
# post changes the copied schematic netlist or GDS (flow::run_faults in
# blocks/common/layout/checks.tcl), and the check must fail showing
# 'expect' (a rule, "mismatch" for LVS, "devices" or "report" for DRC), or
# pass where expect is "pass" (the must-pass twin of a fault).
#   short     o2p's and o2n's metal3 jogs joined (on the slice)
#   open      o1p's metal3 jog cut (on the slice)
#   pin       the o2p label removed (on the slice)
#   space     a metal2 bar 0.205 um from la_mid_ref's ib bus, one grid step
#             under Mn.b (0.21; the bar is 0.3 wide, under Mn.e's 0.39)
#   space_min the same bar at exactly 0.21: must pass
#   size      la_mid_ref's RM drawn one grid step long (11.275 um for
#             11.27): 4.4e-4 relative, past the deck's tolerance
#   tol_in, tol_out  RM's length in the schematic netlist scaled by
#             1 + 0.9e-6 (must pass) and 1 + 1.1e-6 (must fail).  The
#             kit's LVS deck sets no tolerance for rppd (DeviceCustomRes
#             in rule_decks/custom_devices.lvs has no equal_parameters),
#             so KLayout's default applies: primary parameters equal
#             within a relative 1e-6 of their mean (dbDeviceClass.cc).
#             Drawn sizes move in 5 nm steps, far coarser: the layout can
#             only be exact or past it, hence the edge is shown on the
#             netlist side.
#   gap       la_gs1's tail ring cut on its left edge (guard-ring rule)
#   empty     the slice with everything deleted: no DRC error, but no device
#   truncated la_slice.gds cut to half its bytes: the deck cannot read it
set la_faults {
    {short la_slice lvs mismatch
        {lassign [la::wire_of o2p 1] - x1 - x2; lassign [la::wire_of o2n 1] - u1; amt::rect m3 $x2 0.0 $u1 0.4} {}}
    {open la_slice lvs mismatch
        {lassign [la::wire_of o1p 1] - x1 - x2; amt::clear m3 $x1 0.0 $x2 0.5} {}}
    {pin la_slice lvs mismatch
        {lassign [la::wire_of o2p 1] - x1 y1 x2; box values [amt::um $x1] [amt::um $y1] [amt::um $x2] [amt::um [expr {$y1+1.0}]]; erase labels} {}}
    {space la_mid_ref drc M2.b
        {lassign [dict get $term la_mid_ref ib] - x1 y1 x2 y2; amt::rect m2 [expr {$x1+1.0}] [expr {$y2+0.205}] [expr {$x1+2.0}] [expr {$y2+0.505}]} {}}
    {space_min la_mid_ref drc pass
        {lassign [dict get $term la_mid_ref ib] - x1 y1 x2 y2; amt::rect m2 [expr {$x1+1.0}] [expr {$y2+0.21}] [expr {$x1+2.0}] [expr {$y2+0.51}]} {}}
    {size la_mid_ref lvs mismatch
        {box values -50um -50um 50um 50um; select area *; delete; set la::rdeg 11.275; set amt::bars {}; la::mid_ref} {}}
    {tol_in la_mid_ref lvs pass {} {flow::scale_param RRM l 1.0000009}}
    {tol_out la_mid_ref lvs mismatch {} {flow::scale_param RRM l 1.0000011}}
    {gap la_gs1 guard GR.a
        {lassign [dict get $term la_gs1 tailring] x1 y1 x2 y2; amt::clear psd,psc,m1 [expr {$x1-0.1}] [expr {($y1+$y2)/2-0.5}] [expr {$x1+0.6}] [expr {($y1+$y2)/2+0.5}]} {}}
    {empty la_slice drc devices {box values -200um -200um 300um 200um; select area; delete} {}}
    {truncated la_slice drc report {} {flow::truncate 0.5}}
}
