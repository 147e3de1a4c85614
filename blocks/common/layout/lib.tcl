# Amtrell shared layout library (Magic Tcl), sourced by every layout script.
# All coordinates are microns on the 5 nm grid; every proc paints into the
# cell being edited (test cells are flat), so what Magic extracts is what it
# writes to GDS.  Magic draws contacts and vias as areas and cuts them on
# GDS output; metal around them is painted here with the rule enclosures.
#
#   primitives  amt::rect amt::clear amt::poly amt::pin amt::text amt::via
#               amt::vias amt::stack (via arrays with their metal)
#   taps        amt::ptap amt::ntap amt::ring
#   devices     amt::npn amt::rppd amt::hvmos amt::cmim
#   rows        amt::npn_row amt::units amt::row_box amt::tie_dummy amt::bus
#   pair        amt::npn_pair (common-centroid, dummies, closed tap ring, loads)
#
# npn13G2 follows the kit's reference drawing (the KLayout SG13_dev PCell);
# the rest follows the SG13G2 layout rules.  It needs the patched tech copy
# (techpatch.tcl); blocks/common/doc/kit_workarounds.md says why.

namespace eval amt {
    variable bars {}        ;# bar contacts of the cell being drawn
}

proc amt::g {v} { expr {round($v * 200.0) / 200.0} }   ;# snap to 5 nm
proc amt::um {v} { return "[amt::g $v]um" }

# Paint a rectangle (any corner order).
proc amt::rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [amt::um $x1] [amt::um $y1] [amt::um $x2] [amt::um $y2]
    paint $type
}
proc amt::clear {type x1 y1 x2 y2} {
    box values [amt::um $x1] [amt::um $y1] [amt::um $x2] [amt::um $y2]
    erase $type
}

# Polygon from a flat list of x y pairs, shifted by dx dy.
proc amt::poly {type dx dy pts} {
    set p {}
    foreach {x y} $pts { lappend p [amt::um [expr {$x + $dx}]] [amt::um [expr {$y + $dy}]] }
    polygon $type {*}$p
}

# A port label over a rectangle on a conducting type (pin shapes in GDS).
proc amt::pin {name type x1 y1 x2 y2} {
    box values [amt::um $x1] [amt::um $y1] [amt::um $x2] [amt::um $y2]
    label $name c $type
    select area label
    port make
    select clear
}

# A text on the TEXT layer (63/0, via the 'comment' type): recognition
# labels the KLayout DRC deck needs (npn13G2, E), no electrical meaning.
proc amt::text {name x y} {
    box values [amt::um $x] [amt::um $y] [amt::um $x] [amt::um $y]
    label $name c comment
    select area label
    setlabel sticky 1
    setlabel layer comment
    select clear
}

# ---------------------------------------------------------------- vias
# One via (via1, via2, ...) centred at xc yc.  Magic cuts 0.19 squares out
# of a via area with a 5 nm border, so the area is 0.20 x 0.20.
proc amt::via {type xc yc} {
    amt::rect $type [expr {$xc-0.1}] [expr {$yc-0.1}] [expr {$xc+0.1}] [expr {$yc+0.1}]
}

# ---------------------------------------------------------------- taps
# Tap strips: p+ (substrate) or n+ (in an n-well) diffusion given by the
# rectangle, contact area 0.07 inside it, metal1 0.05 around the contacts.
proc amt::ptap {x1 y1 x2 y2} {
    amt::tapstrip psd psc $x1 $y1 $x2 $y2
}
proc amt::ntap {x1 y1 x2 y2} {
    amt::tapstrip nsd nsc $x1 $y1 $x2 $y2
}
proc amt::tapstrip {dtype ctype x1 y1 x2 y2} {
    amt::rect $dtype $x1 $y1 $x2 $y2
    amt::rect $ctype [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    amt::rect m1 [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y2-0.02}]
}

# Closed contacted tap ring (ptap: substrate, ntap: n-well) around the inner
# edge box x1 y1 x2 y2, width w.  Returns the outer box.
proc amt::ring {x1 y1 x2 y2 {w 0.5} {kind ptap}} {
    set X1 [expr {$x1-$w}]; set Y1 [expr {$y1-$w}]
    set X2 [expr {$x2+$w}]; set Y2 [expr {$y2+$w}]
    amt::$kind $X1 $Y1 $X2 $y1
    amt::$kind $X1 $y2 $X2 $Y2
    amt::$kind $X1 $Y1 $x1 $Y2
    amt::$kind $x2 $Y1 $X2 $Y2
    list $X1 $Y1 $X2 $Y2
}

# ---------------------------------------------------------------- npn13G2
# One npn13G2 with nx emitters (pitch 1.85), first emitter centre at x0 y0.
# Collector below, base above the emitter (the kit Magic orientation).
# Returns a dict of terminal rectangles:
#   c  metal1 collector strip,  b  metal1 base strip,
#   e  metal2 emitter plate,    trans  the TRANS box written to GDS.
proc amt::npn {x0 y0 {nx 1}} {
    set s 1.85
    set dx [expr {$s * ($nx - 1)}]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$x0 + $i*$s}]
        amt::npn_emitter $x $y0
    }
    set xl [expr {$x0 - 0.925}]; set xr [expr {$x0 + $dx + 0.925}]
    # collector metal1, base metal1 and emitter metal2 span all emitters
    amt::rect m1 $xl [expr {$y0-1.25}] $xr [expr {$y0-1.01}]
    amt::rect m1 [expr {$xl-0.05}] [expr {$y0+1.02}] [expr {$xr+0.05}] [expr {$y0+1.26}]
    amt::rect m2 $xl [expr {$y0-0.77}] $xr [expr {$y0+0.785}]
    # recognition texts for the DRC deck (inside TRANS, E over the M2 pin)
    amt::text npn13G2 [expr {$x0 + $dx/2}] [expr {$y0+2.3}]
    dict create \
        c [list $xl [expr {$y0-1.25}] $xr [expr {$y0-1.01}]] \
        b [list [expr {$xl-0.05}] [expr {$y0+1.02}] [expr {$xr+0.05}] [expr {$y0+1.26}]] \
        e [list $xl [expr {$y0-0.77}] $xr [expr {$y0+0.785}]] \
        trans [list [expr {$x0-2.45}] [expr {$y0-2.865}] [expr {$x0+$dx+2.45}] [expr {$y0+2.865}]]
}

# One emitter finger of npn13G2 (fixed geometry: emitter 0.07 x 0.90).
proc amt::npn_emitter {x y} {
    amt::rect m1 [expr {$x-0.35}] [expr {$y-0.77}] [expr {$x+0.35}] [expr {$y+0.785}]
    amt::rect via1 [expr {$x-0.305}] [expr {$y-0.705}] [expr {$x+0.305}] [expr {$y+0.725}]
    amt::rect pwell [expr {$x-1.055}] [expr {$y-1.41}] [expr {$x+1.055}] [expr {$y-0.85}]
    amt::rect ndiff [expr {$x-0.925}] [expr {$y-1.28}] [expr {$x+0.925}] [expr {$y-0.98}]
    amt::rect ndc [expr {$x-0.825}] [expr {$y-1.21}] [expr {$x+0.825}] [expr {$y-1.05}]
    amt::rect pbc [expr {$x-0.76}] [expr {$y+1.06}] [expr {$x+0.76}] [expr {$y+1.22}]
    amt::poly nemitter $x $y {-0.925 -0.98 0.925 -0.98 0.925 0.62 0.445 0.62 \
        0.235 0.83 -0.235 0.83 -0.445 0.62 -0.925 0.62}
    amt::poly pbase $x $y {-1.015 2.47 -1.015 0.86 -0.595 0.44 -0.595 -0.73 \
        -0.345 -0.98 0.345 -0.98 0.595 -0.73 0.595 0.44 1.015 0.86 1.015 2.47}
    amt::rect gec [expr {$x-0.035}] [expr {$y-0.45}] [expr {$x+0.035}] [expr {$y+0.45}]
}

# ---------------------------------------------------------------- rppd
# Bar contacts: Magic writes a contact area as square cuts unless the cell
# carries the MASKHINTS_CONTBAR property over it; collect those rectangles.
# (Magic does not read the property back, so the list is kept here; gen.tcl
# clears it for each new cell.)
proc amt::contbar {x1 y1 x2 y2} {
    variable bars
    lappend bars [amt::g $x1] [amt::g $y1] [amt::g $x2] [amt::g $y2]
    property MASKHINTS_CONTBAR $bars
}

# Unsalicided p+ poly resistor, body width w, leg length l, b = 0 or 1
# bends (two legs 0.18 apart joined at the top by a w-wide bend, as in the
# kit's drawing; the model's l is the leg length).  Lower-left corner of the
# first leg's body at x y.  Returns a dict with the metal1 rectangles of the
# two terminals (p: first leg, m: other end) and the outline.
proc amt::rppd {x y w l {b 0}} {
    # two or more bends put a bottom bend beside the first head: the kit's
    # drawing then reshapes the legs (not done here, see the report)
    if {$b ni {0 1}} { error "amt::rppd: bends b=$b not supported (0 or 1)" }
    set x2 [expr {$x + $b*($w + 0.18)}]          ;# second leg (or the same)
    amt::rect pres $x $y [expr {$x+$w}] [expr {$y+$l}]
    if {$b} {
        amt::rect pres $x2 $y [expr {$x2+$w}] [expr {$y+$l}]
        amt::rect pres $x [expr {$y+$l}] [expr {$x2+$w}] [expr {$y+$l+$w}]
    }
    set p [amt::rppd_head $x [expr {$x+$w}] $y 0]
    set m [amt::rppd_head $x2 [expr {$x2+$w}] [expr {$b ? $y : $y+$l}] [expr {!$b}]]
    set top [expr {$y + $l + ($b ? max($w, 0.43) : 0.43)}]
    dict create p $p m $m box [list $x [expr {$y-0.43}] [expr {$x2+$w}] $top]
}

# Contact head at the end of a leg (edge y0, pointing down or up).
proc amt::rppd_head {xl xr y0 up} {
    set s [expr {$up ? 1 : -1}]
    amt::rect poly $xl $y0 $xr [expr {$y0 + $s*0.43}]
    set c1 [expr {$y0 + $s*0.20}]; set c2 [expr {$y0 + $s*0.36}]
    amt::rect m1 [expr {$xl+0.02}] [expr {$y0+$s*0.13}] [expr {$xr-0.02}] [expr {$y0+$s*0.43}]
    amt::rect pc [expr {$xl+0.07}] $c1 [expr {$xr-0.07}] $c2
    amt::contbar [expr {$xl+0.07}] [expr {min($c1,$c2)}] [expr {$xr-0.07}] [expr {max($c1,$c2)}]
    list [expr {$xl+0.02}] [expr {min($y0+$s*0.13, $y0+$s*0.43)}] \
         [expr {$xr-0.02}] [expr {max($y0+$s*0.13, $y0+$s*0.43)}]
}

# ---------------------------------------------------------------- HV MOS
# sg13_hv_nmos / sg13_hv_pmos, total width w over nf fingers, length l.
# Lower-left of the diffusion at x y.  Sources on even strips (tied by a
# metal1 strap below), drains on odd strips (tied by a metal2 strap across
# the middle), gates tied by a poly bar with contacts above.  Returns a dict
# of terminal rectangles d g s (metal2, metal1, metal1) and the diffusion box.
proc amt::hvmos {kind x y w l nf} {
    set diff hv${kind}diff; set gate hv${kind}mos; set dc hv${kind}dc
    set wf [amt::g [expr {double($w) / $nf}]]
    set p [expr {0.34 + $l + 0.04}]
    set xe [expr {$x + $nf*$p + 0.30}]
    amt::rect $diff $x $y $xe [expr {$y + $wf}]
    set yb [expr {$y + $wf + 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + $i*$p}]
        # contact strip and its metal1
        amt::rect $dc [expr {$xs+0.07}] [expr {$y+0.07}] [expr {$xs+0.23}] [expr {$y+$wf-0.07}]
        if {$i % 2 == 0} {
            amt::rect m1 [expr {$xs+0.02}] [expr {$y-0.55}] [expr {$xs+0.28}] [expr {$y+$wf-0.02}]
        } else {
            amt::rect m1 [expr {$xs+0.02}] [expr {$y+0.02}] [expr {$xs+0.28}] [expr {$y+$wf-0.02}]
            set ym [expr {$y + $wf/2.0}]
            amt::via via1 [expr {$xs+0.15}] $ym
        }
        if {$i < $nf} {
            set xg [expr {$xs + 0.34}]
            amt::rect poly $xg [expr {$y-0.18}] [expr {$xg+$l}] [expr {$yb+0.3}]
            amt::rect $gate $xg $y [expr {$xg+$l}] [expr {$y+$wf}]
        }
    }
    # gate bar with contacts, source strap, drain strap
    set gx1 [expr {$x+0.34}]; set gx2 [expr {$xe-0.34}]
    amt::rect poly $gx1 $yb $gx2 [expr {$yb+0.3}]
    amt::rect pc [expr {$gx1+0.07}] [expr {$yb+0.07}] [expr {$gx2-0.07}] [expr {$yb+0.23}]
    amt::rect m1 [expr {$gx1+0.02}] [expr {$yb+0.02}] [expr {$gx2-0.02}] [expr {$yb+0.28}]
    amt::rect m1 [expr {$x+0.02}] [expr {$y-0.55}] [expr {$xe-0.02}] [expr {$y-0.29}]
    # drain strap on metal2 (at least 0.5 long: M2.d minimum area)
    set ym [expr {$y + $wf/2.0}]
    set d [list [expr {$x+$p-0.1}] [expr {$ym-0.15}] [expr {$x+($nf-($nf%2==0))*$p+0.40}] [expr {$ym+0.15}]]
    amt::rect m2 {*}$d
    dict create \
        s [list [expr {$x+0.02}] [expr {$y-0.55}] [expr {$xe-0.02}] [expr {$y-0.29}]] \
        g [list [expr {$gx1+0.02}] [expr {$yb+0.02}] [expr {$gx2-0.02}] [expr {$yb+0.28}]] \
        d $d \
        box [list $x [expr {$y-0.55}] $xe [expr {$yb+0.3}]]
}

# ---------------------------------------------------------------- cmim
# MIM capacitor w x l (um), lower-left of the MIM at x y: Metal5 bottom
# plate 0.6 around, Vmim field and TopMetal1 top plate inset 0.2.
proc amt::cmim {x y w l} {
    set X [expr {$x+$w}]; set Y [expr {$y+$l}]
    amt::rect m5 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$X+0.6}] [expr {$Y+0.6}]
    amt::rect mimcap $x $y $X $Y
    amt::rect mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$X-0.2}] [expr {$Y-0.2}]
    amt::rect m6 [expr {$x+0.2}] [expr {$y+0.2}] [expr {$X-0.2}] [expr {$Y-0.2}]
    dict create top [list [expr {$x+0.2}] [expr {$y+0.2}] [expr {$X-0.2}] [expr {$Y-0.2}]] \
        bot [list [expr {$x-0.6}] [expr {$y-0.6}] [expr {$X+0.6}] [expr {$Y+0.6}]]
}

# ---------------------------------------------------------------- via areas
# A via area x1 y1 x2 y2 (Magic cuts it into an array on GDS output) with
# the metal below and above 0.05 around it (V1.c1..V4.c1 end-cap enclosure).
proc amt::vias {type x1 y1 x2 y2} {
    set m [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    foreach layer $m {
        amt::rect $layer [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    }
    amt::rect $type $x1 $y1 $x2 $y2
}
# Via stack from metal i to metal j (i < j) over one area.
proc amt::stack {i j x1 y1 x2 y2} {
    for {set k $i} {$k < $j} {incr k} { amt::vias via$k $x1 $y1 $x2 $y2 }
}

# ---------------------------------------------------------------- rows
# A row of npn13G2 units left to right, TRANS boxes 0.4 apart, the first
# TRANS left edge at x, emitters at y.  units: list of {tag nx enet}; each
# emitter plate gets a Metal2 port named enet and the TEXT "E" (the DRC
# deck recognises npn13G2 by it, K4).  Returns the units as dicts: those of
# amt::npn plus tag, nx, y and xc (the centre of the emitter span).
proc amt::npn_row {x y units} {
    set out {}
    foreach u $units {
        lassign $u tag nx enet
        set x0 [expr {$x + 2.45}]
        set d [amt::npn $x0 $y $nx]
        set xc [expr {$x0 + 0.925*($nx-1)}]
        amt::pin $enet m2 {*}[dict get $d e]
        amt::text E $xc $y
        lappend out [dict merge $d [dict create tag $tag nx $nx y $y xc $xc]]
        set x [expr {$x + 4.9 + 1.85*($nx-1) + 0.4}]
    }
    return $out
}
proc amt::units {row tags} {
    lmap u $row { if {[dict get $u tag] in $tags} { set u } else continue }
}
# Span of a row's TRANS boxes: x1 x2 (y is that of one unit).
proc amt::row_box {row} {
    lassign [dict get [lindex $row 0] trans] x1 y1
    lassign [dict get [lindex $row end] trans] - - x2 y2
    list $x1 $y1 $x2 $y2
}

# Dummy unit: collector, emitter and base metal1 run out to x = xo (the
# ring), so all four terminals sit on the ring's net.
proc amt::tie_dummy {u xo} {
    set xc [dict get $u xc]; set y [dict get $u y]
    amt::rect m1 $xc [expr {$y-1.25}] $xo [expr {$y-1.01}]
    amt::rect m1 $xc [expr {$y-0.15}] $xo [expr {$y+0.15}]
    amt::rect m1 $xc [expr {$y+1.02}] $xo [expr {$y+1.26}]
}

# Metal2 bus ylo..yhi joining terminal t (c: collector, below the unit;
# b: base, above) of the given units: per unit a metal1 stub 2 hs wide
# (0.72: two via1 cuts on a 0.3 bus; via1 is 9 ohm a cut).  The bus
# reaches at least to xl and xr when given.  Returns the bus rectangle.
proc amt::bus {units t ylo yhi {xl {}} {xr {}} {hs 0.36}} {
    set x1 1e9; set x2 -1e9
    foreach u $units {
        set xc [dict get $u xc]
        if {$t eq "c"} {
            amt::rect m1 [expr {$xc-$hs}] $ylo [expr {$xc+$hs}] [lindex [dict get $u c] 1]
        } else {
            amt::rect m1 [expr {$xc-$hs}] [lindex [dict get $u b] 3] [expr {$xc+$hs}] $yhi
        }
        amt::rect via1 [expr {$xc-$hs+0.05}] [expr {$ylo+0.05}] [expr {$xc+$hs-0.05}] [expr {$yhi-0.05}]
        set x1 [expr {min($x1, $xc-$hs)}]; set x2 [expr {max($x2, $xc+$hs)}]
    }
    if {$xl ne ""} { set x1 [expr {min($x1, $xl)}] }
    if {$xr ne ""} { set x2 [expr {max($x2, $xr)}] }
    amt::rect m2 $x1 $ylo $x2 $yhi
    list $x1 $ylo $x2 $yhi
}

# ---------------------------------------------------------------- pair
# Differential npn13G2 pair: 'units' devices per side, each with nx
# emitters, one dummy at each end, all inside one closed contacted
# substrate-tap ring; rppd loads (w x l) below the ring.  Two or more units
# a side are common-centroid (ABBA repeated); one unit a side cannot be, and
# is drawn A B, symmetric about the centre between the two dummies.
# Side A: base INP, collector OUTN; side B: base INN, collector OUTP; common
# emitters TAIL (metal3 out of the top); loads to VCC; dummies and ring on
# SUB.  Returns a dict: pins {pin {layer x1 y1 x2 y2} ...}, ring (outer
# box), tail (the metal2 emitter strap), vcc (the strap), row (the units)
# and buses {A,c rect B,c rect A,b rect B,b rect}.
# (Loads below the ring, centred, to keep the output wiring short: the PEX
# bench showed the first drawing, loads at the side, losing 45 % of the
# bandwidth to bus capacitance.)
# opt (all optional):
#   order  AB|BA: BA mirrors the pattern (B A for one unit a side; the
#          stage after an AB stage uses it so that the longer collector bus
#          of one stage feeds the shorter base bus of the next)
#   bswap  1: A's base bus on the upper track, B's on the lower (0)
#   in     right|left: the side the INP/INN buses leave the ring (right)
#   ring   inner half height of the ring (3.065: 0.2 outside TRANS, as
#          at its ends; a taller ring keeps the same margin all round, or
#          Magic's pSD of ring and device meet in notches: pSD.b, npnG2.c)
#   tracks y spans of the buses: upper and lower collector, lower and
#          upper base ({-1.90 -1.60} {-2.65 -2.35} {1.60 1.90} {2.35 2.65});
#          a taller ring leaves room to part the two nets of a pair
#   tailh  half height of the metal2 emitter strap (0.2; at most 0.6)
#   tailw  width of the metal3 tail take-off (0.4)
#   tailto y the take-off reaches (1.0 above the ring)
#   net    net names for INP INN OUTP OUTN TAIL VCC SUB (the same names)
proc amt::pair_pattern {units} {
    if {$units == 1} { return AB }
    if {$units < 2 || $units % 2} { error "amt::npn_pair: units per side must be 1 or even (ABBA), got $units" }
    string repeat ABBA [expr {$units / 2}]
}

proc amt::npn_pair {nx units rw rl {opt {}}} {
    set opt [dict merge {order AB bswap 0 in right ring 3.065
        tracks {{-1.90 -1.60} {-2.65 -2.35} {1.60 1.90} {2.35 2.65}} tailh 0.2 tailw 0.4 tailto {} net {}} $opt]
    set net [dict create]
    foreach p {INP INN OUTP OUTN TAIL VCC SUB} { dict set net $p [expr {[dict exists $opt net $p] ? [dict get $opt net $p] : $p}] }
    set seq D[amt::pair_pattern $units]D
    if {[dict get $opt order] eq "BA"} { set seq [string map {A B B A} $seq] }
    set hs 0.36                          ;# half width of the bus stubs
    # units: emitters at y = 0
    set spec {}
    foreach k [split $seq ""] { lappend spec [list $k $nx [dict get $net [expr {$k eq "D" ? "SUB" : "TAIL"}]]] }
    set row [amt::npn_row 0 0 $spec]
    set xs [lmap u $row { dict get $u xc }]
    # ring: 0.2 outside the TRANS boxes (pSD then meets TRANS, rule npnG2.c)
    lassign [amt::row_box $row] tx1 - tx2
    set iy2 [dict get $opt ring]; set iy1 [expr {-$iy2}]
    set gap [expr {$iy2 - 2.865}]
    set ix1 [expr {$tx1-$gap}]; set ix2 [expr {$tx2+$gap}]
    lassign [amt::ring $ix1 $iy1 $ix2 $iy2] rx1 ry1 rx2 ry2
    amt::tie_dummy [lindex $row 0] [expr {$ix1 - 0.1}]
    amt::tie_dummy [lindex $row end] [expr {$ix2 + 0.1}]
    foreach k {A B} {
        set xk [lmap u [amt::units $row $k] { dict get $u xc }]
        set xmin($k) [tcl::mathfunc::min {*}$xk]; set xmax($k) [tcl::mathfunc::max {*}$xk]
    }
    # the side whose units start further left (kl; A for ABBA) drops its
    # load left of centre, the other (kr) right of it (see the loads)
    lassign [expr {$xmin(A) < $xmin(B) ? {A B} : {B A}}] kl kr
    # buses: collectors below (kl upper, kr lower: kl's drop then crosses
    # no bus), bases above (A lower, B upper; swapped by bswap)
    lassign [dict get $opt tracks] cu cl bl bu
    set yb [list $kl,c $cu $kr,c $cl]
    lappend yb {*}[expr {[dict get $opt bswap] ? [list A,b $bu B,b $bl] : [list A,b $bl B,b $bu]}]
    foreach {k span} $yb { set lo($k) [lindex $span 0]; set hi($k) [lindex $span 1] }
    # tail: metal2 across the active emitters, via2 + metal3 out of the top
    set th [dict get $opt tailh]; set tw [expr {[dict get $opt tailw]/2.0}]
    set xa [lindex $xs 1]; set xb [lindex $xs end-1]
    amt::rect m2 $xa -$th $xb $th
    set xm [expr {($xa + $xb) / 2.0}]
    set top [expr {[dict get $opt tailto] eq "" ? $ry2+1.0 : [dict get $opt tailto]}]
    if {$tw <= 0.2} {
        amt::via via2 $xm 0.0
    } else {
        amt::rect via2 [expr {$xm-$tw+0.05}] [expr {-$th+0.05}] [expr {$xm+$tw-0.05}] [expr {$th-0.05}]
    }
    amt::rect m3 [expr {$xm-$tw}] -$th [expr {$xm+$tw}] $top
    set pins [dict create [dict get $net TAIL] [list m3 [expr {$xm-$tw}] [expr {$top-0.5}] [expr {$xm+$tw}] $top]]
    # base buses out of the ring on the chosen side
    foreach k {A B} p {INP INN} {
        set u [amt::units $row $k]
        if {[dict get $opt in] eq "right"} {
            set bus($k,b) [amt::bus $u b $lo($k,b) $hi($k,b) {} [expr {$rx2+1.0}]]
            dict set pins [dict get $net $p] [list m2 [expr {$rx2+0.5}] $lo($k,b) [expr {$rx2+1.0}] $hi($k,b)]
        } else {
            set bus($k,b) [amt::bus $u b $lo($k,b) $hi($k,b) [expr {$rx1-1.0}]]
            dict set pins [dict get $net $p] [list m2 [expr {$rx1-1.0}] $lo($k,b) [expr {$rx1-0.5}] $hi($k,b)]
        }
    }
    # loads below the ring, hanging down, symmetric about the array centre:
    # kr's bus drops on the right of its span, kl's just left of it (for
    # ABBA: B right, A left; mirrored for BA), so no two outputs cross or
    # run far side by side; the top ends of the loads joined by the VCC strap
    set d [expr {($xmax($kr) - $xmin($kr))/2.0 + $hs + 0.3 + $rw/2.0}]
    set hw [expr {$rw/2.0 - 0.02}]       ;# half width of the drops (= head metal)
    set xd($kl) [expr {$xm - $d}]; set xd($kr) [expr {$xm + $d}]
    set yr [expr {$ry1 - 1.2 - 0.43 - $rl}]
    foreach k {A B} out {OUTN OUTP} {
        set r [amt::rppd [expr {$xd($k) - $rw/2.0}] $yr $rw $rl]
        set bus($k,c) [amt::bus [amt::units $row $k] c $lo($k,c) $hi($k,c) [expr {$xd($k)-$hw}] [expr {$xd($k)+$hw}]]
        lassign [dict get $r m] mx1 my1 mx2 my2
        amt::rect m2 [expr {$xd($k)-$hw}] $my1 [expr {$xd($k)+$hw}] $hi($k,c)
        set yv [expr {($my1+$my2)/2.0}]
        amt::rect via1 [expr {$mx1+0.05}] [expr {$yv-0.1}] [expr {$mx2-0.05}] [expr {$yv+0.1}]
        dict set pins [dict get $net $out] [list m2 [expr {$xd($k)-$hw}] [expr {$my2+0.2}] [expr {$xd($k)+$hw}] [expr {$my2+0.5}]]
        set bot($k) [dict get $r p]
    }
    # VCC strap: wide metal1 under both bottom heads, pin in the middle
    lassign $bot($kl) x1 y1; lassign $bot($kr) - - x2 y2
    amt::rect m1 $x1 [expr {$y1-0.6}] $x2 $y2
    dict set pins [dict get $net VCC] [list m1 [expr {$xm-0.3}] [expr {$y1-0.6}] [expr {$xm+0.3}] [expr {$y1-0.1}]]
    dict set pins [dict get $net SUB] [list m1 [expr {$rx1+0.07}] [expr {$ry1+0.07}] [expr {$rx1+0.43}] [expr {$ry1+0.43}]]
    list pins $pins ring [list $rx1 $ry1 $rx2 $ry2] tail [list $xa -$th $xb $th] \
        vcc [list $x1 [expr {$y1-0.6}] $x2 $y2] row $row buses [array get bus]
}
