# Brown-out: gain and bandwidth versus VDD at the extreme corners; the supply
# at which gain falls below its limit sets the window of the falling trip.
namespace eval brownout {}

proc brownout::run {short resvar} {
    upvar $resvar res
    set n [sizing::get nstages]
    set iu $res(iu)
    set step [expr {$short ? 0.05 : 0.025}]
    set vdds {}
    for {set v 1.00} {$v <= 1.4001} {set v [expr {$v+$step}]} { lappend vdds [format %.3f $v] }
    set cs [list [corners::make] {*}[lrange $res(extremes) 0 1]]
    set decks {}
    foreach c $cs { foreach v $vdds { lappend decks [chain::deck brownout bo_[corners::tag $c]_$v [dict replace $c vdd $v] $n $iu] } }
    set out [ngspice::run_many $decks]
    set gl 50.0
    set md "## 8. Brown-out window\n\nPassband gain (min of |H| over 100 MHz - 1 GHz) and bandwidth (3 dB under it) versus VDD at typical and at the two extreme corners of section 3:\n\n| VDD (V) |"
    foreach c $cs { append md " [join [lrange [split [corners::label $c] /] 0 end-2] /] [dict get $c temp] C: gain / BW |" }
    append md "\n|---|[string repeat ---| [llength $cs]]\n"
    set vfail 0
    set i 0
    foreach v $vdds {
        append md "| $v |"
        set j 0
        foreach c $cs {
            set r [lindex $out [expr {$j*[llength $vdds] + $i}]]
            append md [format " %.1f dB / %.1f GHz |" [dict get $r gain] [expr {[dict get $r bw]/1e9}]]
            if {[dict get $r gain] < $gl && $v > $vfail} { set vfail $v; set vc $c }
            incr j
        }
        append md "\n"
        incr i
    }
    # the highest supply (on the grid) with gain under the limit, rounded up a step
    set vok [expr {$vfail + $step}]
    set res(vdd_gainfail) $vok
    append md "\nThe gain is at or above 50 dB at every listed corner from VDD = [format %.3f $vok] V up (the last failing point is [format %.3f $vfail] V at [corners::label $vc]). The falling trip must therefore sit above [format %.3f $vok] V with the supervisor's own spread, and below 1.35 V; the rising trip (falling + hysteresis >= 30 mV) must also stay below 1.35 V. Target: falling trip 1.26 V +- 25 mV, hysteresis 40 mV (rising 1.30 V).\n\n"
    return $md
}
