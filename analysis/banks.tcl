# Threshold banks: unit current from the DC gain before each injection point,
# the input-referred step over the corner grid, and the overlap rule: each
# bank's range must cover one step of the next coarser bank at every corner.
namespace eval banks {}

proc banks::run {short resvar} {
    upvar $resvar res
    set n [sizing::get nstages]
    lassign $res(chain,$n) grid out iu
    set typ [ngspice::run [chain::deck chain banks_typ [corners::make] $n $iu]]
    set md "## 6. Threshold-adjust banks\n\n"
    append md "A bank of B bits has 2^B unit cells in binary groups plus one fixed unit, every unit always on and steered to one side, so the bank's total current is constant. Offset binary: code c gives a shift of (c - 2^(B-1)) steps, the mid code is zero. A unit moved across changes the node by 2 Iu Rb; the bank is biased from the PTAT-over-rppd reference like the stages, so Iu Rb does not move with the rppd corner but grows with absolute temperature, while the gain up to the node stays flat (the stages are PTAT-biased): the input-referred step, 2 Iu Rb over that gain, follows T.\n\n"
    append md "| bank | node | bits | Iu at 27 C (uA) | units | bank current (mA) | half range at node / stage swing | step min (mV) | step max (mV) | worst coverage of the coarser step | at |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    set prev ""
    foreach {b d} [sizing::get banks] {
        set nom [dict get $d step]
        set g0 [dict get $typ dcgain_$b]
        set bits [dict get $d bits]
        set smin ""; set smax ""; set cmin ""; set cat "-"
        foreach r $out c $grid {
            # PTAT over rppd: Iu Rb scales with absolute temperature only
            set s [expr {$nom * ([dict get $c temp] + 273.15) / 300.15 * $g0 / [dict get $r dcgain_$b]}]
            set stp($b,$c) $s
            if {$smin eq "" || $s < $smin} { set smin $s }
            if {$smax eq "" || $s > $smax} { set smax $s }
            # coverage at this corner: full range of this bank over one step of
            # the coarser bank at the same corner (same die, same temperature)
            if {$prev ne ""} {
                set cv [expr {((1 << $bits) - 1) * $s / $stp($prev,$c)}]
                if {$cmin eq "" || $cv < $cmin} { set cmin $cv; set cat [corners::label $c] }
            }
        }
        set res(step,$b) [list $smin $smax]
        set res(cover,$b) $cmin
        set k [dict get $d node]
        set units [expr {(1 << $bits) + 1}]
        # the stage at the node must be able to cancel the end codes: the
        # bank's half range there over the stage's full swing I (Ra + Rb)
        if {$k == 0} {
            set ta [sizing::get ta0]
            set swg [expr {[dict get $ta I] * ([dict get $ta ra] + [dict get $ta rb])}]
        } else {
            set swg [dict get [sizing::get stages] $k sw]
        }
        set hr [expr {(1 << ($bits-1)) * $nom * $g0 / $swg}]
        set res(halfrange,$b) $hr
        set cov [expr {$cmin eq "" ? "-" : [format "%.0f %%" [expr {100.0*$cmin}]]}]
        append md [format "| %s | %s | %d | %.1f | %d | %.2f | %.2f | %.3f | %.3f | %s | %s |\n" $b [expr {$k==0 ? "TA0 output" : "stage $k output"}] $bits [expr {[dict get $iu $b]*1e6}] $units [expr {[dict get $iu $b]*$units*1e3}] $hr [expr {$smin*1e3}] [expr {$smax*1e3}] $cov $cat]
        set prev $b
    }
    append md "\n**Range against swing.** A code moves the zero crossing to where the stage at the node cancels the bank's current with its own: the stage's differential current can reach only its tail current, so the bank's half range at the node must stay under about 0.6 of the stage's swing I (Ra + Rb) for the end codes to be reached near-linearly. The middle bank's half range is 16 steps x G2 x 1 mV, which caps the gain up to stage 2 (G2) near 11 for a 0.3 V swing; that is why stage 1 is a low-gain buffer and the gain sits in stages 3-7.\n\nThe step moves with temperature (PTAT) and with the HBT corner, because the gain to the node does (the fine bank sits behind five gain stages). The ratio between two banks' steps moves much less, because it is the gain of the stages between their nodes at one corner; the bits are chosen so that at every corner a bank's full range spans one step of the next coarser bank (coverage above 100 %): the nested search then never has a gap.\n\n"
    append md "**Common-mode cost.** A bank's constant DC current N Iu flows in Rb and lowers the node by N x (node step)/4 whatever Rb is; that is why the middle and fine banks sit on split loads (vdd-Rb-tap-Ra-collector): the bank's collectors load the tap, not the signal node, and stage 3 and stage 5 are the tightest tail nodes in section 4.\n\n"
    return $md
}
