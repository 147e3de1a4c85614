# One gain stage: gain and bandwidth versus tail current and load (rppd),
# loaded by an identical next stage; and the input threshold-adjust stage
# (TA0) versus emitter degeneration: gain and linear range.
namespace eval stage {
    variable currents {0.5e-3 1e-3 1.5e-3 2e-3 3e-3}
    variable swings {0.15 0.20 0.25 0.30}
    variable degens {0 25 50 100}
}

# Four identical stages in a row; the third is measured, so it sees the
# real input and load of its neighbours.  sw = I*RL is the DC drop on the
# loaded side (the differential output swing is +-sw).
proc stage::chain_deck {name c I sw} {
    set RL [expr {$sw / $I}]
    set txt [model::header "stage I=$I sw=$sw" $c]
    append txt [model::ptat_ref] \n
    append txt "vdd vdd 0 'vdd'\n"
    append txt "vip i0p 0 dc 'vdd-$sw/2' ac 0.5\nvin i0n 0 dc 'vdd-$sw/2' ac -0.5\n"
    for {set k 1} {$k <= 4} {incr k} {
        set a [expr {$k-1}]
        append txt [model::stage s$k i${a}p i${a}n i${k}p i${k}n $I $RL] \n
    }
    append txt ".control\nac dec 20 1e6 200e9\n"
    append txt "let g = db((v(i3p)-v(i3n))/(v(i2p)-v(i2n)))\n"
    append txt "meas ac gmin min g from=1e8 to=1e9\nlet lim = gmin-3\nmeas ac bw when g=lim fall=last\n"
    append txt "echo \"RESULT gain \$&gmin\"\necho \"RESULT bw \$&bw\"\n"
    append txt "op\nlet vce = v(i3n)-v(s3e)\nlet ve = v(s3e)\necho \"RESULT vce \$&vce\"\necho \"RESULT ve \$&ve\"\nquit\n.endc\n"
    return [model::deck stage $name $txt]
}

# TA0: degenerated pair, I = 2 mA.  DC sweep of the differential input gives
# the small-signal gain and the input at which the gain has fallen by 10 %
# (linear range); AC gives the bandwidth into a gain-stage load.
proc stage::ta0_deck {name c re} {
    set I 2e-3
    set RL 100
    set txt [model::header "TA0 re=$re" $c]
    append txt [model::ptat_ref] \n
    append txt "vdd vdd 0 'vdd'\n"
    append txt "vcm cm 0 'vdd-0.1'\nvd d 0 dc 0 ac 1\n"
    append txt "ep i0p cm d 0 0.5\nen i0n cm d 0 -0.5\n"
    append txt [model::stage t0 i0p i0n i1p i1n $I $RL $re] \n
    append txt [model::stage s1 i1p i1n i2p i2n 1e-3 200] \n
    append txt ".control\ndc vd -0.3 0.3 0.002\nlet vo = v(i1p)-v(i1n)\nlet g = deriv(vo)\n"
    append txt "meas dc g0 find g at=0\nlet g90 = 0.9*g0\nmeas dc vlin when g=g90 cross=last\n"
    append txt "echo \"RESULT g0 \$&g0\"\necho \"RESULT vlin \$&vlin\"\n"
    append txt "ac dec 20 1e6 200e9\nlet ga = db((v(i1p)-v(i1n)))\nmeas ac gm find ga at=1e8\nlet lim = gm-3\nmeas ac bw when ga=lim fall=last\necho \"RESULT bw \$&bw\"\nquit\n.endc\n"
    return [model::deck stage $name $txt]
}

proc stage::run {short resvar} {
    upvar $resvar res
    variable currents
    variable swings
    variable degens
    set c [corners::make]
    set decks {}
    foreach I $currents { foreach sw $swings { lappend decks [stage::chain_deck st_${I}_$sw $c $I $sw] } }
    foreach re $degens { lappend decks [stage::ta0_deck ta0_$re $c $re] }
    set out [ngspice::run_many $decks]
    set md "## 2. One gain stage\n\n"
    append md "Typical corner, 27 C, VDD = 1.5 V, npn13G2 Nx=1 pair, rppd loads (w = 1 um), ideal PTAT-over-rppd tail for the analysis. The stage is the third of four identical stages, so its load is the next stage's input and its own collector parasitics. sw = I x RL is the DC drop on the conducting side (the differential output swing is +-sw). Gain is the minimum over 100 MHz to 1 GHz (the passband: below 100 MHz the AC analysis of the self-heating model disagrees with DC and transient), bandwidth the last fall through 3 dB under it.\n\n"
    append md "| I tail (mA) | sw (V) | RL (ohm) | gain (dB) | BW (GHz) | gain x BW (GHz) | VCE (V) |\n|---|---|---|---|---|---|---|\n"
    set i 0
    foreach I $currents {
        foreach sw $swings {
            set r [lindex $out $i]; incr i
            set g [dict get $r gain]; set bw [dict get $r bw]
            set res(stage,$I,$sw) [list $g $bw]
            append md [format "| %.1f | %.2f | %.0f | %.2f | %.1f | %.0f | %.2f |\n" [expr {$I*1e3}] $sw [expr {$sw/$I}] $g [expr {$bw/1e9}] [expr {pow(10,$g/20.0)*$bw/1e9}] [dict get $r vce]]
        }
    }
    lassign $res(stage,1e-3,0.20) ga ba
    lassign $res(stage,1.5e-3,0.30) gb bb
    append md [format "\nGain follows sw/(2 VT) less the loss in the intrinsic emitter and base resistance, which grows with current density; bandwidth falls as RL grows. The chain uses two kinds: low-gain early stages (1 mA, sw 0.2 V: %.1f dB, %.0f GHz) and late stages near 1.5 mA, sw about 0.3 V (%.1f dB, %.0f GHz), where the device runs at 60 %% of its peak-fT current.\n\n" $ga [expr {$ba/1e9}] $gb [expr {$bb/1e9}]]
    append md "### Input threshold-adjust stage (TA0) versus emitter degeneration\n\nI = 2 mA, RL = 100 ohm, input common mode VDD - 0.1 V, loaded by a 1 mA gain stage. The coarse bank sums at this stage's output, so its threshold range (up to 80 mV input-referred) must sit inside the stage's linear range.\n\n"
    append md "| RE per side (ohm) | gain (V/V) | linear range, gain -10 % (mV) | BW (GHz) |\n|---|---|---|---|\n"
    foreach re $degens {
        set r [lindex $out $i]; incr i
        set res(ta0,$re) [list [dict get $r g0] [dict get $r vlin] [dict get $r bw]]
        append md [format "| %d | %.2f | %.0f | %.1f |\n" $re [dict get $r g0] [expr {[dict get $r vlin]*1e3}] [expr {[dict get $r bw]/1e9}]]
    }
    append md "\nThe chain's TA0 is left undegenerated (RE = 0) and built of 8 units per side: degeneration adds its own thermal noise and lowers the gain that hides the next stage's noise (section 9), and 8 instances average the kit's per-instance mismatch (section 7). Its linear range of about +-50 mV then bounds the coarse bank to 2 bits, -40..+20 mV.\n\n"
    return $md
}
