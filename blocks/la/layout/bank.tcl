# Middle-bank cells of the amplifier slice (Magic Tcl, lib.tcl loaded):
# la_mid_unit (steering pair QA/QB on a degenerated tail QU) and
# la_mid_ref (the bank's reference diode QM with RM), drawn by la::mid_unit
# and la::mid_ref into the cell being edited.  Both tails are the same
# drawing (la::leg) so that QU and RU copy QM and RM.  Currents: 78 uA a
# unit, so the wiring is minimum width.

namespace eval la {
    variable yU -6.63    ;# leg emitters: the leg ring's top edge is the pair ring's bottom edge
    variable rdeg 11.27  ;# RU = RM length (w=1)
}

# One npn13G2 (Nx=1) at emitter (xc, y) in its own ring, the emitter
# resistor (rppd w=1, length l) hanging on the left of the ring: upper head
# on the emitter (metal2 strip enet), lower head tied to the ring (vss) by a
# metal1 bar.  tie: 1 ties the collector to the base by a metal1 bar on the
# right (diode); 0 brings the collector to a metal2 pad below the unit with
# a via2 for a metal3 line (returned as c).  The base bus leaves the ring on
# side bside (left|right).  Returns b (bus end), c, ring.
proc la::leg {xc y enet l tie bside} {
    set row [amt::npn_row [expr {$xc-2.45}] $y [list [list U 1 $enet]]]
    set u [lindex $row 0]
    lassign [dict get $u trans] tx1 ty1 tx2 ty2
    lassign [amt::ring [expr {$tx1-0.2}] [expr {$ty1-0.2}] [expr {$tx2+0.2}] [expr {$ty2+0.2}]] rx1 ry1 rx2 ry2
    set t [dict create ring [list $rx1 $ry1 $rx2 $ry2]]
    if {$bside eq "left"} {
        set b [amt::bus $row b [expr {$y+1.6}] [expr {$y+1.9}] [expr {$rx1-2.5}]]
        dict set t b [list m2 [expr {$rx1-2.5}] [expr {$y+1.6}] [expr {$rx1-2.0}] [expr {$y+1.9}]]
    } else {
        set b [amt::bus $row b [expr {$y+1.6}] [expr {$y+1.9}] {} [expr {$rx2+1.0}]]
        dict set t b [list m2 [expr {$rx2+0.5}] [expr {$y+1.6}] [expr {$rx2+1.0}] [expr {$y+1.9}]]
    }
    if {$tie} {
        amt::rect m1 [lindex [dict get $u c] 2] [expr {$y-1.25}] [expr {$xc+1.5}] [expr {$y-1.01}]
        amt::rect m1 [lindex [dict get $u b] 2] [expr {$y+1.02}] [expr {$xc+1.5}] [expr {$y+1.26}]
        amt::rect m1 [expr {$xc+1.2}] [expr {$y-1.25}] [expr {$xc+1.5}] [expr {$y+1.26}]
    } else {
        amt::bus $row c [expr {$y-1.9}] [expr {$y-1.6}]
        amt::via via2 $xc [expr {$y-1.75}]
        dict set t c [list m2 [expr {$xc-0.36}] [expr {$y-1.9}] [expr {$xc+0.36}] [expr {$y-1.6}]]
    }
    # resistor left of the ring, its upper head's metal centred on y
    set x1 [expr {$rx1 - 1.8}]
    set r [amt::rppd $x1 [expr {$y-0.28-$l}] 1.0 $l]
    amt::rect m2 [expr {$x1+0.02}] [expr {$y-0.15}] [lindex [dict get $u e] 0] [expr {$y+0.15}]
    amt::rect via1 [expr {$x1+0.07}] [expr {$y-0.1}] [expr {$x1+0.93}] [expr {$y+0.1}]
    lassign [dict get $r p] px1 py1 px2 py2
    amt::rect m1 $px1 $py1 [expr {$rx1-0.2}] $py2
    amt::rect m1 [expr {$rx1-0.6}] $py1 [expr {$rx1-0.2}] [expr {$ry1+0.46}]
    amt::rect m1 [expr {$rx1-0.6}] $ry1 [expr {$rx1+0.3}] [expr {$ry1+0.46}]
    return $t
}

# la_mid_unit: D A B D (one unit a side: A B symmetric between the
# dummies, not common-centroid), the tail leg QU/RU below sharing the pair
# ring's bottom edge.  QA's collector (p) and QB's (n) leave upwards on
# metal3 above their own units, to the stage-2 taps straight above in the
# slice; the common emitter e goes down on metal3 to QU's collector.
proc la::mid_unit {} {
    variable yU; variable rdeg
    set row [amt::npn_row 0 0 {{D 1 vss} {A 1 e} {B 1 e} {D 1 vss}}]
    lassign [amt::row_box $row] tx1 - tx2
    lassign [amt::ring [expr {$tx1-0.2}] -3.065 [expr {$tx2+0.2}] 3.065] rx1 ry1 rx2 ry2
    amt::tie_dummy [lindex $row 0] [expr {$tx1-0.3}]
    amt::tie_dummy [lindex $row end] [expr {$tx2+0.3}]
    foreach k {A B} { set x($k) [dict get [lindex [amt::units $row $k] 0] xc] }
    set xm [expr {($x(A) + $x(B))/2.0}]
    set term [dict create]
    amt::bus [amt::units $row A] b 1.60 1.90 [expr {$rx1-1.0}]
    amt::bus [amt::units $row B] b 2.35 2.65 [expr {$rx1-1.0}]
    dict set term bp [list m2 [expr {$rx1-1.0}] 1.60 [expr {$rx1-0.5}] 1.90]
    dict set term bn [list m2 [expr {$rx1-1.0}] 2.35 [expr {$rx1-0.5}] 2.65]
    set top [expr {$ry2 + 1.0}]
    foreach k {A B} lo {-1.90 -2.65} hi {-1.60 -2.35} out {p n} {
        amt::bus [amt::units $row $k] c $lo $hi
        set yv [expr {($lo+$hi)/2.0}]
        amt::via via2 $x($k) $yv
        amt::rect m3 [expr {$x($k)-0.25}] [expr {$yv-0.15}] [expr {$x($k)+0.25}] $top
        dict set term $out [list m3 [expr {$x($k)-0.25}] [expr {$top-0.5}] [expr {$x($k)+0.25}] $top]
    }
    # e: emitter strap, metal3 down to QU's collector
    amt::rect m2 $x(A) -0.2 $x(B) 0.2
    amt::via via2 $xm 0.0
    set leg [la::leg $xm $yU ue $rdeg 0 right]
    amt::rect m3 [expr {$xm-0.25}] [expr {$yU-1.9}] [expr {$xm+0.25}] 0.15
    dict set term ib [dict get $leg b]
    # vss: a stack on the ring's top edge for the slice's metal5 line
    amt::stack 1 4 [expr {$xm-0.8}] [expr {$ry2-0.45}] [expr {$xm+0.8}] [expr {$ry2-0.05}]
    amt::vias via4 [expr {$xm-0.8}] [expr {$ry2-0.45}] [expr {$xm+0.8}] [expr {$ry2-0.05}]
    dict set term vss [list m1 [expr {$rx1+0.07}] [expr {$ry1+0.07}] [expr {$rx1+0.43}] [expr {$ry1+0.43}]]
    dict set term vss5 [list m5 [expr {$xm-0.85}] [expr {$ry2-0.5}] [expr {$xm+0.85}] $ry2]
    # (e's port labels are the emitter plates' own, see amt::npn_row)
    foreach n {bp bn p n ib vss} { amt::pin $n {*}[dict get $term $n] }
    dict set term ring [list $rx1 $ry1 $rx2 $ry2]
    dict set term legring [dict get $leg ring]
    return $term
}

# la_mid_ref: the bank's reference diode QM with RM, the same leg as QU.
proc la::mid_ref {} {
    variable rdeg
    set leg [la::leg 0 0 me $rdeg 1 left]
    lassign [dict get $leg ring] rx1 ry1 rx2 ry2
    set term [dict create ib [dict get $leg b] \
        vss [list m1 [expr {$rx2-0.43}] [expr {$ry2-0.43}] [expr {$rx2-0.07}] [expr {$ry2-0.07}]]]
    foreach n {ib vss} { amt::pin $n {*}[dict get $term $n] }
    dict set term ring [dict get $leg ring]
    return $term
}
