# The whole limiting-amplifier model: TA0, N gain stages, the three banks at
# mid code, the output load; gain, bandwidth, headroom, current at corners.
namespace eval chain {
    variable devs {}   ;# {instance collector emitter} of every npn, for VCE
}

# Netlist of the LA model; iu is a dict bank -> unit current (A at 27 C).
proc chain::netlist {n iu} {
    variable devs
    set devs {}
    set t [model::ptat_ref]\n
    append t "vdd vdd 0 'vdd'\n"
    append t "vcm cm 0 'vdd-[sizing::get vcm_drop]'\nvd d 0 dc 0 ac 1\n"
    # analysis-only DC servo: with 60 dB of DC gain any systematic offset
    # (mirror errors) would rail the output; an ideal integrator (pole at
    # 1e-7 Hz) nulls it, so the operating point and everything above 1 mHz
    # are those of a balanced amplifier.  Milestone 2 has the real loop.
    append t "ep o-1p cm d corrf 0.5\nen o-1n cm d corrf -0.5\n"
    append t "Ecorr corr 0 o${n}p o${n}n 1\nRcorr corr corrf 1e6\nCcorr corrf 0 1\n"
    set ta [sizing::get ta0]
    append t [model::stage t0 o-1p o-1n o0p o0n [dict get $ta I] [list [dict get $ta ra] [dict get $ta rb]] [dict get $ta re] [dict get $ta ninst]] \n
    for {set k 1} {$k <= $n} {incr k} {
        lassign [sizing::stage $k] I RL ni
        append t [model::stage s$k o[expr {$k-1}]p o[expr {$k-1}]n o${k}p o${k}n $I $RL 0 $ni] \n
    }
    foreach {b d} [sizing::get banks] {
        set k [dict get $d node]
        set st [expr {$k == 0 ? "t0" : "s$k"}]
        set mid [expr {1 << ([dict get $d bits] - 1)}]
        append t [model::bank $b ${st}xp ${st}xn [dict get $d bits] [dict get $iu $b] $mid] \n
    }
    append t "cloadp o${n}p 0 [sizing::get load_f]\ncloadn o${n}n 0 [sizing::get load_f]\n"
    foreach l [split $t \n] {
        if {[regexp {^x(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+npn13G2} $l -> inst c e]} {
            lappend devs [list x$inst $c $e]
        }
    }
    return $t
}

# AC and op of one corner: passband gain (min of |H| over 100 MHz - 1 GHz,
# the la_ac definition: below 100 MHz the AC of the self-heating npn13G2
# disagrees with DC and transient), bandwidth (the last fall through 3 dB
# under it), peaking (max |H| above 1 GHz over the passband gain),
# DC gains to the bank nodes, supply current, every VCE.
proc chain::deck {sub name c n iu} {
    variable devs
    set t [model::header "LA model N=$n" $c]
    append t [chain::netlist $n $iu]
    append t ".control\nop\nlet idd = -i(vdd)\necho \"RESULT idd \$&idd\"\n"
    foreach dv $devs {
        lassign $dv inst cn en
        set ve [expr {$en eq "0" ? "0" : "v($en)"}]
        append t "let vce = v($cn)-$ve\necho \"RESULT vce_$inst \$&vce\"\n"
    }
    append t "let vcmo = (v(o${n}p)+v(o${n}n))/2\necho \"RESULT vcm_out \$&vcmo\"\n"
    # tail headroom: the emitter node of each stage is what its tail device gets
    foreach st [concat t0 [lmap k [lrange {1 2 3 4 5 6 7 8 9} 0 [expr {$n-1}]] {set k s$k}]] {
        append t "let ve = v(${st}e)\necho \"RESULT ve_$st \$&ve\"\n"
    }
    append t "ac dec 20 1e3 200e9\n"
    append t "let g = db(v(o${n}p)-v(o${n}n))\n"
    append t "meas ac gmin min g from=1e8 to=1e9\nmeas ac gmax max g from=1e9 to=200e9\nlet lim = gmin-3\nmeas ac bw when g=lim fall=last\n"
    append t "let pk = gmax-gmin\necho \"RESULT gain \$&gmin\"\necho \"RESULT bw \$&bw\"\necho \"RESULT peak \$&pk\"\n"
    foreach {b d} [sizing::get banks] {
        set k [dict get $d node]
        append t "let a = abs(v(o${k}p)-v(o${k}n))\nmeas ac a_$b find a at=1e3\necho \"RESULT dcgain_$b \$&a_$b\"\n"
    }
    for {set k 0} {$k <= $n} {incr k} {
        append t "let a = abs(v(o${k}p)-v(o${k}n))\nmeas ac g_$k find a at=1e3\necho \"RESULT dcg_$k \$&g_$k\"\n"
    }
    append t "quit\n.endc\n"
    return [model::deck $sub $name $t]
}

# Unit current per bank from the DC gain up to the bank's node: the step at
# the node is 2 Iu Rb (one unit moved from one side to the other).
proc chain::unit_currents {r} {
    set iu {}
    foreach {b d} [sizing::get banks] {
        set k [dict get $d node]
        set st [expr {$k == 0 ? [dict get [sizing::get ta0] rb] : [lindex [sizing::stage $k] 1 1]}]
        dict set iu $b [expr {[dict get $d step] * [dict get $r dcgain_$b] / (2.0 * $st)}]
    }
    return $iu
}

proc chain::typ_units {n} {
    set guess {coarse 1e-4 middle 2e-5 fine 2e-5}
    set r [ngspice::run [chain::deck chain typ_$n [corners::make] $n $guess]]
    # one refinement: the bank currents move the common mode a little
    set iu [chain::unit_currents $r]
    set r [ngspice::run [chain::deck chain typ2_$n [corners::make] $n $iu]]
    return [chain::unit_currents $r]
}

# The corner grid of the analysis: HBT x RES x VDD x T.  cap and mos corners
# do not enter the model (it has no cmim and no MOS); milestone 2 adds them.
proc chain::grid {short} {
    if {$short} {
        return [corners::expand {{hbt {typ wcs} res {typ wcs} vdd {1.35 1.65} temp {-40 125}}}]
    }
    return [corners::expand {{hbt {typ bcs wcs} res {typ bcs wcs} vdd {1.35 1.5 1.65} temp {-40 27 125}}}]
}

# Worst (min or max) of key k over a list of result dicts; returns {value idx}.
proc chain::worst {out k dir} {
    set best ""; set bi -1; set i 0
    foreach r $out {
        set v [dict get $r $k]
        if {$best eq "" || ($dir eq "min" ? $v < $best : $v > $best)} { set best $v; set bi $i }
        incr i
    }
    return [list $best $bi]
}

# Min/max over all keys matching a pattern in one result dict.
proc chain::span {r pat} {
    set lo ""; set hi ""
    dict for {k v} $r {
        if {![string match $pat $k]} continue
        if {$lo eq "" || $v < $lo} { set lo $v; set klo $k }
        if {$hi eq "" || $v > $hi} { set hi $v; set khi $k }
    }
    return [list $lo $klo $hi $khi]
}

# Sections 3 (stage count), 4 (headroom) and 5 (current) from one corner sweep.
proc chain::run {short resvar} {
    upvar $resvar res
    set counts [expr {$short ? {7} : {6 7 8}}]
    set grid [chain::grid $short]
    set md "## 3. Stage count and chain sizing\n\n"
    append md "The whole chain (TA0, N gain stages, the three banks at zero code, 30 fF per output side: 20 fF slicer load plus 10 fF wiring) over the corner grid HBT x RES x VDD x T ([llength $grid] corners; cap and MOS corners do not enter this model). Stage currents and swings are those of section 10 (at 27 C; PTAT).\n\n"
    append md "| N | worst gain (dB) | at | worst BW (GHz) | at | max supply current (mA) |\n|---|---|---|---|---|---|\n"
    foreach n $counts {
        set iu [chain::typ_units $n]
        set decks {}
        foreach c $grid { lappend decks [chain::deck chain n${n}_[corners::tag $c] $c $n $iu] }
        set out [ngspice::run_many $decks]
        lassign [chain::worst $out gain min] g gi
        lassign [chain::worst $out bw min] b bi
        lassign [chain::worst $out idd max] id ii
        append md [format "| %d | %.1f | %s | %.2f | %s | %.1f |\n" $n $g [corners::label [lindex $grid $gi]] [expr {$b/1e9}] [corners::label [lindex $grid $bi]] [expr {$id*1e3}]]
        set res(chain,$n) [list $grid $out $iu]
    }
    set n [sizing::get nstages]
    lassign $res(chain,$n) grid out iu
    set res(iu) $iu
    lassign [chain::worst $out gain min] g gi
    lassign [chain::worst $out bw min] b bi
    lassign [chain::worst $out gain max] gx gxi
    lassign [chain::worst $out idd max] id ii
    set res(gain_worst) [list $g [lindex $grid $gi]]
    set res(bw_worst) [list $b [lindex $grid $bi]]
    set res(idd_max) [list $id [lindex $grid $ii]]
    set res(extremes) [list [lindex $grid $gi] [lindex $grid $bi] [lindex $grid $gxi]]
    set why {}
    foreach k $counts {
        lassign $res(chain,$k) g2 o2
        lassign [chain::worst $o2 gain min] gk
        lassign [chain::worst $o2 bw min] bk
        lappend why [format "N = %d: %+.1f dB, %+.0f %%" $k [expr {$gk-50}] [expr {100*($bk/7e9-1)}]]
    }
    append md "\nMargins at the worst corner (gain against 50 dB, bandwidth against 7 GHz): [join $why {; }]. N = $n is chosen, the seven stages of the seed paper: the smallest count with at least 6 dB of gain margin, which the real bias, the offset loop and layout parasitics will eat into.\n\n"
    append md "**Extreme corners (measured).** Lowest gain: [corners::label [lindex $grid $gi]] (HBT wcs has the highest emitter and base resistance; rppd bcs gives the highest PTAT-over-rppd current, where those ohmic losses cost most gain; cold). Lowest bandwidth: [corners::label [lindex $grid $bi]] (lowest fT, highest load resistance, hot). Highest gain, peaking and current: [corners::label [lindex $grid $gxi]]. The short CI benches run typical plus these corners (spec/amtrell_spec.yaml, corner set ci).\n\n"
    # 4. headroom
    append md "## 4. Headroom\n\nPer supply, over the grid: the highest HBT VCE (the specification's 1.5 V rule) and the lowest emitter-node voltage of any stage, which is what its tail device gets.\n\n"
    append md "| VDD (V) | max VCE (V) | device | at | min tail node (V) | stage | at |\n|---|---|---|---|---|---|---|\n"
    foreach vdd {1.35 1.5 1.65} {
        set vmax ""; set emin ""
        set i 0
        foreach c $grid r $out {
            if {[dict get $c vdd] != $vdd} continue
            lassign [chain::span $r vce_*] lo klo hi khi
            if {$vmax eq "" || $hi > $vmax} { set vmax $hi; set vdev $khi; set vc $c }
            lassign [chain::span $r ve_*] lo klo hi khi
            if {$emin eq "" || $lo < $emin} { set emin $lo; set edev $klo; set ec $c }
        }
        if {$vmax eq ""} continue
        set res(vce_max,$vdd) $vmax
        set res(ve_min,$vdd) $emin
        append md [format "| %.2f | %.3f | %s | %s | %.3f | %s | %s |\n" $vdd $vmax [string range $vdev 4 end] [corners::label $vc] $emin [string range $edev 3 end] [corners::label $ec]]
    }
    append md "\n"
    return $md
}
