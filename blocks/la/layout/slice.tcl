# The amplifier slice la_slice (Magic Tcl): places la_gs1, la_gs2, la_gs3
# in a row on the common frame of stages.tcl, the middle-bank unit under
# stage 2 and the bank reference beside it, and routes them:
#   stage to stage  collector buses (y -1.7 upper, -3.5 lower) leave on the
#                   right, climb on metal3 to the next stage's base buses
#                   (y 3.5, 1.7): upper to upper, lower to lower, the upper
#                   one climbing first so the two never cross; both nets of
#                   a pair are the same length on the same layers
#   bank unit       p and n climb straight up on metal3 to stage 2's taps,
#                   landing 0.75 apart in y so both lines are equally long
#   vss             metal4 rail over the tail rows; the bank reaches it by a
#                   metal5 line over stage 2's centre (tail nodes only)
#   vdd             metal4 rail under the stage loads, 4 um wide (about
#                   5.3 mA, pin in the middle)
# Every top-level wire is kept in la::route (net -> rectangles) so that
# planted faults can name what they cut or short.

namespace eval la {
    variable route {}
    # placement: stage origins (pair emitters at y = 0), bank unit origin
    variable X {la_gs1 0 la_gs2 26.2 la_gs3 52.4}
    variable yXU -17.8
    variable xREF 27.5   ;# reference leg centre, from the bank unit origin
}

proc la::wire {net layer x1 y1 x2 y2} {
    variable route
    amt::rect $layer $x1 $y1 $x2 $y2
    dict lappend route $net [list $layer $x1 $y1 $x2 $y2]
}
proc la::place {cell x y} {
    box values [amt::um $x] [amt::um $y] [amt::um $x] [amt::um $y]
    getcell $cell child 0 0
}
# A terminal {layer x1 y1 x2 y2} (or a box x1 y1 x2 y2) of a cell placed
# at (dx, dy).
proc la::at {t dx dy} {
    set l [lrange $t 0 end-4]
    lassign [lrange $t end-3 end] x1 y1 x2 y2
    list {*}$l [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]
}
proc la::mid {a b} { expr {($a + $b)/2.0} }

# Net from a source exit (metal2, right end) to a destination entry
# (metal2, left end) with its metal3 jog at x = xj; four via2 cuts at each
# end (a single cut is 9 ohm, in series with the next stage's input).
proc la::link {net src dst xj} {
    lassign $src - - sy1 sx2 sy2; lassign $dst - dx1 dy1 - dy2
    set ys [la::mid $sy1 $sy2]; set yd [la::mid $dy1 $dy2]
    la::wire $net m2 [expr {$sx2-0.5}] $sy1 [expr {$xj+0.2}] $sy2
    la::wire $net m3 [expr {$xj-0.2}] [expr {min($ys,$yd)-0.15}] [expr {$xj+0.2}] [expr {max($ys,$yd)+0.15}]
    la::wire $net m2 [expr {$xj-0.2}] $dy1 [expr {$dx1+0.5}] $dy2
    foreach y [list $ys $yd] { amt::vias via2 [expr {$xj-0.31}] [expr {$y-0.31}] [expr {$xj+0.31}] [expr {$y+0.31}] }
}

# term: {cell -> terminal dict} as the cell procs returned them.
proc la::slice {term} {
    variable X; variable yXU; variable xREF; variable yT; variable yV; variable yU
    foreach c {la_gs1 la_gs2 la_gs3} { la::place $c [dict get $X $c] 0 }
    set x2 [dict get $X la_gs2]
    la::place la_mid_unit $x2 $yXU
    la::place la_mid_ref [expr {$x2 + $xREF}] [expr {$yXU + $yU}]
    foreach c {la_gs1 la_gs2 la_gs3} {
        foreach {k v} [dict get $term $c] { set T($c,$k) [la::at $v [dict get $X $c] 0] }
    }
    foreach {k v} [dict get $term la_mid_unit] { set T(u,$k) [la::at $v $x2 $yXU] }
    foreach {k v} [dict get $term la_mid_ref] { set T(r,$k) [la::at $v [expr {$x2+$xREF}] [expr {$yXU+$yU}]] }
    # stage to stage: stage 1 (AB) outn upper, outp lower -> stage 2 (BA)
    # inn upper, inp lower; stage 2 outp upper, outn lower -> stage 3
    # (base tracks swapped) inp upper, inn lower
    foreach {s d up lo} {la_gs1 la_gs2 o1n o1p la_gs2 la_gs3 o2p o2n} {
        lassign $T($s,[expr {$up eq "o1n" ? "outn" : "outp"}]) - - - xe
        set m [dict get {o1n outn o1p outp o2p outp o2n outn} $up]
        set n [dict get {o1n outn o1p outp o2p outp o2n outn} $lo]
        set mi [dict get {o1n inn o1p inp o2p inp o2n inn} $up]
        set ni [dict get {o1n inn o1p inp o2p inp o2n inn} $lo]
        la::link $up $T($s,$m) $T($d,$mi) [expr {$xe + 0.6}]
        la::link $lo $T($s,$n) $T($d,$ni) [expr {$xe + 2.1}]
    }
    # inputs and stage 3 outputs out to the slice's edges
    foreach n {inp inn} {
        lassign $T(la_gs1,$n) l x1 y1 x2_ y2
        la::wire $n m2 [expr {$x1-1.5}] $y1 [expr {$x1+0.5}] $y2
        amt::pin $n m2 [expr {$x1-1.5}] $y1 [expr {$x1-1.0}] $y2
    }
    foreach n {outp outn} p {o3p o3n} {
        lassign $T(la_gs3,$n) l x1 y1 xe y2
        la::wire $p m2 $x1 $y1 [expr {$xe+1.0}] $y2
        amt::pin $p m2 [expr {$xe+0.5}] $y1 [expr {$xe+1.0}] $y2
    }
    # stage 2 outputs are the slice's o2p/o2n: pins on their jogs
    foreach n {o2p o2n} {
        lassign [lindex [dict get $la::route $n] 1] l x1 y1 x2_ y2
        amt::pin $n m3 $x1 [expr {$y1+0.2}] $x2_ [expr {$y1+0.6}]
    }
    # bias inputs: ib buses up past the vss rail to the top edge
    set ytop [expr {$yT + 6.0}]
    foreach c {la_gs1 la_gs2 la_gs3} p {ib_s1 ib_s2 ib_s3} {
        lassign $T($c,ib) l x1 y1 xx y2
        la::wire $p m2 $x1 $y1 $xx $ytop
        amt::pin $p m2 $x1 [expr {$ytop-0.5}] $xx $ytop
    }
    # bank unit: p, n up to stage 2's taps (x2p, x2n)
    foreach k {p n} tap {xp xn} net {x2p x2n} dy {0 -0.75} {
        lassign $T(u,$k) l x1 - xx y2
        lassign $T(la_gs2,$tap) - - ty1 - ty2
        set y [expr {$ty2 - 0.6 + $dy}]
        la::wire $net m3 $x1 $y2 $xx [expr {$y+0.25}]
        amt::stack 1 3 [expr {$x1+0.05}] [expr {$y-0.2}] [expr {$xx-0.05}] [expr {$y+0.2}]
    }
    # bank bias: the unit's tail base bus to the reference's
    lassign $T(u,ib) - - y1 x1 y2
    lassign $T(r,ib) - x2_
    la::wire ib_bm m2 [expr {$x1-0.5}] $y1 [expr {$x2_+0.5}] $y2
    amt::pin ib_bm m2 [la::mid $x1 $x2_] $y1 [expr {[la::mid $x1 $x2_]+0.5}] $y2
    foreach n {bp bn} {
        lassign $T(u,$n) l x1 y1 - y2
        la::wire $n m2 [expr {$x1-1.5}] $y1 [expr {$x1+0.5}] $y2
        amt::pin $n m2 [expr {$x1-1.5}] $y1 [expr {$x1-1.0}] $y2
    }
    # bank rings: the reference ring's top edge to the unit's pair ring's
    # bottom edge (the same y) on metal1
    lassign $T(u,ring) - uyb ux2
    lassign $T(r,ring) rx1
    la::wire vss m1 [expr {$ux2-0.3}] [expr {$uyb+0.02}] [expr {$rx1+0.3}] [expr {$uyb+0.48}]
    # rails
    set xl [lindex $T(la_gs1,tailring) 0]; set xr [lindex $T(la_gs3,tailring) 2]
    la::wire vss m4 $xl [expr {$yT-1.0}] $xr [expr {$yT+4.0}]
    lassign $T(la_gs1,vdd) - vx1; lassign $T(la_gs3,vdd) - - - vx2
    la::wire vdd m4 $vx1 [expr {$yV-3.2}] $vx2 [expr {$yV+0.8}]
    set xm [la::mid $vx1 $vx2]
    amt::pin vdd m4 [expr {$xm-1.0}] [expr {$yV-3.0}] [expr {$xm+1.0}] [expr {$yV+0.6}]
    amt::pin vss m4 [expr {$xm-1.0}] [expr {$yT+1.0}] [expr {$xm+1.0}] [expr {$yT+3.8}]
    # bank vss: metal5 from the unit's stack to the vss rail
    lassign $T(u,vss5) - sx1 sy1 sx2 sy2
    la::wire vss m5 $sx1 $sy1 $sx2 [expr {$yT+3.0}]
    amt::vias via4 [expr {$sx1+0.05}] [expr {$yT+0.5}] [expr {$sx2-0.05}] [expr {$yT+2.95}]
}

# Top-level wire k (0: first) of a net: {layer x1 y1 x2 y2}.
proc la::wire_of {net k} { lindex [dict get $la::route $net] $k }
