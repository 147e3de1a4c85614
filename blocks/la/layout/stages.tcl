# Gain stages of the amplifier slice (Magic Tcl, blocks/common/layout/lib.tcl
# loaded): la_gs1, la_gs2, la_gs3 as drawn by la::gs1 .. la::gs3 into the
# cell being edited.  Every stage has the same frame, so the slice abuts
# them on common rails:
#   y = 0        pair row (emitters), dummies at both ends, closed ring;
#                inputs leave on the left (metal2, base buses at y 1.7 and
#                3.5), outputs on the right (collector buses at -1.7, -3.5)
#   below        rppd loads hanging from the collector buses, the vdd strap
#                (metal1 to metal4) centred at y = yV
#   y = yT       tail row: the tail units and the mirror diode in their own
#                ring, te bus below them, ib bus above, emitters to a metal4
#                vss strap centred at y = yT
# Currents: stage tails 1-2 mA.  Metal is sized for at most 1 mA per um of
# width and 0.25 mA per via cut (a conservative figure of ours, not a kit
# rule); signal wiring stays narrow (0.3 um metal2) for the 20 GHz stages.
# Each proc returns a dict of terminals {name {layer x1 y1 x2 y2}} for the
# slice's routing; port labels carry the schematic's pin names.

namespace eval la {
    variable yT 11.465   ;# tail-row emitters: above stage 2's degeneration
    variable yV -10.5    ;# vdd strap centre: below stage 2's stacked loads
    variable te_w 2.0    ;# width of the metal3 tail take-offs
    # pair rows: the ring 1.135 um outside TRANS, so the two nets of each
    # pair run 1.5 um apart (at 0.45 um, as in the test pair, their
    # coupling was the largest parasitic of the extracted slice)
    variable ring 4.0
    variable tracks {{-1.85 -1.55} {-3.65 -3.35} {1.55 1.85} {3.35 3.65}}
}

# Tail bank: nqt tail units (Nx=2: collector te, base ib) and the mirror
# diode QM (Nx=1, collector and base ib) at the mside end (left|right),
# emitters on vss, the tail units centred on x = xm.  QM's collector is tied
# to its base by a metal1 bar on its outer side (no via in the current
# path).  The emitters are joined by a metal1 strap from the ring's other
# side and a metal2 strap, and by via stacks to a metal4 vss strap over the
# row.  The stage's tail take-off (metal3, down from the pair at x = xm)
# meets te there (la::te_via).  Returns te (metal2 bus), ib (metal2 bus,
# out on the left), vss (metal4 strap), ring.
proc la::tail_row {xm nqt {mside right}} {
    variable yT
    set wt [expr {$nqt*7.15 - 0.4}]
    set spec [lrepeat $nqt {T 2 vss}]
    if {$mside eq "right"} {
        lappend spec {M 1 vss}
        set x0 [expr {$xm - $wt/2.0}]
    } else {
        set spec [linsert $spec 0 {M 1 vss}]
        set x0 [expr {$xm - $wt/2.0 - 5.3}]
    }
    set row [amt::npn_row $x0 $yT $spec]
    lassign [amt::row_box $row] tx1 ty1 tx2 ty2
    lassign [amt::ring [expr {$tx1-0.2}] [expr {$ty1-0.2}] [expr {$tx2+0.2}] [expr {$ty2+0.2}]] rx1 ry1 rx2 ry2
    # te: 1.0 wide bus, stubs 1.8 wide with eight via1 cuts per unit
    set te [amt::bus [amt::units $row T] c [expr {$yT-2.75}] [expr {$yT-1.75}] {} {} 0.9]
    set ib [amt::bus $row b [expr {$yT+1.6}] [expr {$yT+1.9}] [expr {$rx1-1.0}]]
    # QM: collector strip and base strip joined by a bar on the outer side
    set m [lindex [amt::units $row M] 0]
    set xc [dict get $m xc]
    set s [expr {$mside eq "right" ? 1 : -1}]
    set xs [expr {$xc + $s*0.925}]; set xb [expr {$xc + $s*1.2}]; set xo [expr {$xc + $s*1.5}]
    amt::rect m1 $xs [expr {$yT-1.25}] $xo [expr {$yT-1.01}]
    amt::rect m1 [expr {$xs + $s*0.05}] [expr {$yT+1.02}] $xo [expr {$yT+1.26}]
    amt::rect m1 $xb [expr {$yT-1.25}] $xo [expr {$yT+1.26}]
    # vss: metal1 strap from the far ring edge to QM's emitter, metal2 strap
    # over the emitter plates, via stacks up to the metal4 between the
    # plates and at the ends (none on a plate: Magic would shrink the
    # plate's port, and with it the Metal2 pin the E text must sit on)
    set xf [expr {$mside eq "right" ? $rx1+0.3 : $rx2-0.3}]
    amt::rect m1 $xf [expr {$yT-0.6}] [expr {$xc - $s*0.35}] [expr {$yT+0.6}]
    amt::rect m2 [expr {$tx1+0.3}] [expr {$yT-0.6}] [expr {$tx2-0.3}] [expr {$yT+0.6}]
    set gaps [list [list [expr {$tx1+0.3}] [expr {[lindex [dict get [lindex $row 0] e] 0]-0.3}]]]
    foreach u [lrange $row 0 end-1] v [lrange $row 1 end] {
        lappend gaps [list [expr {[lindex [dict get $u e] 2]+0.7}] [expr {[lindex [dict get $v e] 0]-0.7}]]
    }
    lappend gaps [list [expr {[lindex [dict get [lindex $row end] e] 2]+0.3}] [expr {$tx2-0.3}]]
    foreach g $gaps {
        amt::stack 2 4 [expr {[lindex $g 0]+0.05}] [expr {$yT-0.45}] [expr {[lindex $g 1]-0.05}] [expr {$yT+0.45}]
    }
    set vss [list m4 $tx1 [expr {$yT-0.8}] $tx2 [expr {$yT+0.8}]]
    amt::rect {*}$vss
    la::te_via $xm $te
    dict create te $te ib $ib vss $vss ring [list $rx1 $ry1 $rx2 $ry2]
}

# Tail take-off meets the te bus at x = xm: via2 array under the metal3.
proc la::te_via {xm te} {
    variable te_w
    lassign $te - y1 - y2
    set h [expr {$te_w/2.0 - 0.05}]
    amt::rect via2 [expr {$xm-$h}] [expr {$y1+0.05}] [expr {$xm+$h}] [expr {$y2-0.05}]
}

# vdd strap: metal1 from the loads' strap (top edge ytop) down to the
# common band yV +- 0.8, via stacks metal1..metal4 in it except over the
# x intervals in 'keep' (lines crossing the strap on metal3), metal4 strap.
proc la::vdd_strap {x1 x2 ytop {keep {}}} {
    variable yV
    set y1 [expr {$yV-0.8}]; set y2 [expr {$yV+0.8}]
    amt::rect m1 $x1 $y1 $x2 $ytop
    set xs $x1
    foreach k [lsort -real -index 0 $keep] {
        lassign $k a b
        if {$a - 0.3 - $xs > 0.5} { amt::stack 1 4 [expr {$xs+0.1}] [expr {$y1+0.1}] [expr {$a-0.3}] [expr {$y2-0.1}] }
        set xs [expr {$b + 0.3}]
    }
    if {$x2 - 0.1 - $xs > 0.5} { amt::stack 1 4 [expr {$xs+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}] }
    set s [list m4 $x1 $y1 $x2 $y2]
    amt::rect {*}$s
    return $s
}

# The pair ring and the tail ring (both vss) joined by two metal1 straps
# where their x spans overlap.
proc la::ring_straps {pr tr} {
    lassign $pr px1 - px2 py2; lassign $tr tx1 ty1 tx2
    set a [expr {max($px1, $tx1)}]; set b [expr {min($px2, $tx2)}]
    foreach x [list $a [expr {$b-0.5}]] {
        amt::rect m1 $x [expr {$py2-0.3}] [expr {$x+0.5}] [expr {$ty1+0.3}]
    }
}

# Output buses leave the ring on the right (metal2 over the ring's metal1).
proc la::out_right {bus xe} {
    lassign $bus x1 y1 x2 y2
    amt::rect m2 $x2 $y1 $xe $y2
    list m2 [expr {$xe-0.5}] $y1 $xe $y2
}

# Stages 1 and 3: amt::npn_pair (units a side, loads w=2 l=0.885) with
# the tail bank above.  order and bswap as in amt::npn_pair / la::slice,
# mside: QM's end of the tail row.
proc la::pair_stage {units order nqt {bswap 0} {mside right}} {
    variable yT; variable te_w; variable ring; variable tracks
    set net {INP inp INN inn OUTP outp OUTN outn TAIL te VCC vdd SUB vss}
    set p [amt::npn_pair 1 $units 2 0.885 [dict create order $order bswap $bswap in left ring $ring tracks $tracks \
        tailh 0.6 tailw $te_w tailto [expr {$yT-1.75}] net $net]]
    lassign [dict get $p tail] xa - xb
    set xm [expr {($xa + $xb)/2.0}]
    set t [la::tail_row $xm $nqt $mside]
    lassign [dict get $p ring] rx1 ry1 rx2 ry2
    set pins [dict get $p pins]
    set b [dict get $p buses]
    set term [dict create]
    foreach k {A B} o {outn outp} i {inp inn} {
        dict set term $o [la::out_right [dict get $b $k,c] [expr {$rx2+1.0}]]
        dict set term $i [dict get $pins $i]
    }
    lassign [dict get $p vcc] x1 - x2 y2
    dict set term vdd [la::vdd_strap $x1 $x2 $y2]
    la::finish $term $t [list $rx1 $ry1 $rx2 $ry2]
}

# The end of every stage: vss and ib (out on the left) from the tail row
# t, the pair ring and the tail ring joined, the port labels.
proc la::finish {term t ring} {
    dict set term vss [dict get $t vss]
    lassign [dict get $t ib] ix1 iy1 - iy2
    dict set term ib [list m2 $ix1 $iy1 [expr {$ix1+0.5}] $iy2]
    dict set term ring $ring
    dict set term tailring [dict get $t ring]
    la::ring_straps $ring [dict get $t ring]
    la::ports $term
    return $term
}

# Port labels on the terminals named like the schematic's pins, each on
# the terminal's lower-left 0.5 um (a strap over a row holds the units'
# own labels, and a port takes one label only).
proc la::ports {term} {
    dict for {n r} $term {
        if {[string match *ring $n]} continue
        lassign $r l x1 y1 x2 y2
        amt::pin $n $l $x1 $y1 [expr {min($x2, $x1+0.5)}] [expr {min($y2, $y1+0.5)}]
    }
}

# la_gs1: one unit a side (A B, symmetric between the dummies: one unit a
# side cannot be common-centroid), two tail units, QM on the left (stage
# 2's wider tail row comes next on the right).
proc la::gs1 {} { la::pair_stage 1 AB 2 0 left }

# la_gs3: four units a side, common-centroid ABBAABBA; four tail units.
# Its base tracks are swapped (A upper) so that stage 2's outputs climb to
# them without crossing (see la::slice).
proc la::gs3 {} { la::pair_stage 4 AB 4 1 }

# la_gs2: one unit a side, B A between the dummies (mirrored: its inputs
# come from stage 1's AB), separate emitters with degeneration REN (ten,
# B) and REP (tep, A) w=10 l=0.5 to te between the pair ring and the tail
# row, split loads RA (out to tap, w=4) over RB (tap to vdd, w=4); the taps
# xp/xn are pins (the middle-bank unit joins there).
proc la::gs2 {} {
    variable yT; variable te_w; variable ring; variable tracks
    set row [amt::npn_row 0 0 {{D 1 vss} {B 1 ten} {A 1 tep} {D 1 vss}}]
    lassign [amt::row_box $row] tx1 - tx2
    set gap [expr {$ring - 2.865}]
    lassign [amt::ring [expr {$tx1-$gap}] -$ring [expr {$tx2+$gap}] $ring] rx1 ry1 rx2 ry2
    lassign $tracks cu cl bl bu
    amt::tie_dummy [lindex $row 0] [expr {$tx1-$gap-0.1}]
    amt::tie_dummy [lindex $row end] [expr {$tx2+$gap+0.1}]
    foreach k {A B} { set x($k) [dict get [lindex [amt::units $row $k] 0] xc] }
    set xm [expr {($x(A) + $x(B))/2.0}]
    set term [dict create]
    # inputs: A base on the lower track, B on the upper, out on the left
    foreach k {A B} n {inp inn} span [list $bl $bu] {
        lassign $span lo hi
        amt::bus [amt::units $row $k] b $lo $hi [expr {$rx1-1.0}]
        dict set term $n [list m2 [expr {$rx1-1.0}] $lo [expr {$rx1-0.5}] $hi]
    }
    # loads: B (left) on the upper collector track drops left of centre,
    # A on the lower track right of it (as amt::npn_pair for BA)
    set rw 4.0; set rl 0.885; set hw [expr {$rw/2.0 - 0.02}]
    set d [expr {0.36 + 0.3 + $rw/2.0}]
    set yrA [expr {$ry1 - 1.2 - 0.43 - $rl}]
    set yrB [expr {$yrA - 0.43 - 1.0 - 0.43 - $rl}]
    foreach k {B A} xd [list [expr {$xm-$d}] [expr {$xm+$d}]] span [list $cu $cl] \
            out {outp outn} tap {xp xn} {
        lassign $span lo hi
        set ra [amt::rppd [expr {$xd-$rw/2.0}] $yrA $rw $rl]
        set rb [amt::rppd [expr {$xd-$rw/2.0}] $yrB $rw $rl]
        set bus [amt::bus [amt::units $row $k] c $lo $hi [expr {$xd-$hw}] [expr {$xd+$hw}]]
        lassign [dict get $ra m] mx1 my1 mx2 my2
        amt::rect m2 [expr {$xd-$hw}] $my1 [expr {$xd+$hw}] $hi
        amt::rect via1 [expr {$mx1+0.05}] [expr {$my1+0.05}] [expr {$mx2-0.05}] [expr {$my2-0.05}]
        dict set term $out [la::out_right $bus [expr {$rx2+1.0}]]
        # tap: RA's lower head joined to RB's upper head
        lassign [dict get $ra p] - - - py2
        lassign [dict get $rb m] - my1
        dict set term $tap [list m1 [expr {$xd-$hw}] $my1 [expr {$xd+$hw}] $py2]
        amt::rect {*}[dict get $term $tap]
        set bot($k) [dict get $rb p]
        set xl($k) $xd
    }
    lassign $bot(B) x1 y1; lassign $bot(A) - - x2 y2
    amt::rect m1 $x1 [expr {$y1-0.6}] $x2 $y2
    # the middle-bank unit's lines climb to the taps on metal3 across the strap
    set keep [list [list [expr {$x(B)-0.5}] [expr {$x(B)+0.5}]] [list [expr {$x(A)-0.5}] [expr {$x(A)+0.5}]]]
    dict set term vdd [la::vdd_strap $x1 $x2 $y2 $keep]
    # emitters: each plate continued on metal2 towards the centre, via2
    # there (none on the plate: see la::tail_row), metal3 up to the
    # degeneration resistor's lower head (B's on the left, A's on the right)
    set yr [expr {$ry2 + 1.0 + 0.43}]
    foreach k {B A} s {1 -1} xr [list [expr {$xm-0.3-10.0}] [expr {$xm+0.3}]] {
        set r [amt::rppd $xr $yr 10.0 0.5]
        set xc $x($k)
        set xp [expr {$xc + $s*0.925}]            ;# plate edge facing the centre
        set xi [expr {$xm - $s*0.3}]               ;# 0.6 apart at the centre
        amt::rect m2 $xp -0.6 $xi 0.6
        amt::rect via2 [expr {min($xm-$s*0.4, $xm-$s*1.4)}] -0.55 [expr {max($xm-$s*0.4, $xm-$s*1.4)}] 0.55
        lassign [dict get $r p] - hy1 - hy2
        set xo [expr {$xc - $s*0.75}]
        amt::rect m3 [expr {min($xi,$xo)}] -0.6 [expr {max($xi,$xo)}] $hy2
        amt::stack 1 3 [expr {min($xi,$xo)+0.1}] [expr {$hy1+0.05}] [expr {max($xi,$xo)-0.1}] [expr {$hy2-0.05}]
        set top($k) [dict get $r m]
    }
    # upper heads (te) joined, te up to the tail row on metal3
    lassign $top(B) x1 hy1 - hy2; lassign $top(A) - - x2
    amt::rect m1 $x1 $hy1 $x2 $hy2
    set h [expr {$te_w/2.0}]
    amt::stack 1 2 [expr {$xm-$h+0.05}] [expr {$hy1+0.05}] [expr {$xm+$h-0.05}] [expr {$hy2-0.05}]
    amt::rect via2 [expr {$xm-$h+0.05}] [expr {$hy1+0.05}] [expr {$xm+$h-0.05}] [expr {$hy2-0.05}]
    amt::rect m3 [expr {$xm-$h}] $hy1 [expr {$xm+$h}] [expr {$yT-1.75}]
    set t [la::tail_row $xm 4]
    la::finish $term $t [list $rx1 $ry1 $rx2 $ry2]
}
