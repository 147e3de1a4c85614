# Sizing summary that milestone 2 starts from, and the figures the
# specification table's revisions and derived limits refer to.
namespace eval summary {}

proc summary::run {short resvar} {
    upvar $resvar res
    set n [sizing::get nstages]
    set ta [sizing::get ta0]
    set md "## 10. Sizing summary (the starting point of milestone 2)\n\n| block | sizing |\n|---|---|\n"
    append md "| input | 50 ohm rppd per side to an internal VTT; DC-coupled, input common mode VDD - [sizing::get vcm_drop] V (+-50 mV) |\n"
    append md [format "| TA0 | npn13G2 Nx=1 pair, RE = %g ohm per side, load Ra + Rb = %g + %g ohm (coarse bank at the tap), tail %.1f mA PTAT |\n" [dict get $ta re] [dict get $ta ra] [dict get $ta rb] [expr {[dict get $ta I]*1e3}]]
    for {set k 1} {$k <= $n} {incr k} {
        lassign [sizing::stage $k] I RL ni
        set load [expr {[llength $RL]==2 ? [format "Ra + Rb = %.0f + %.0f ohm" {*}$RL] : [format "RL = %.0f ohm" $RL]}]
        set note [expr {$k==2 ? "; middle bank at the tap; offset loop senses across Ra" : ($k==4 ? "; fine bank at the tap" : ($k==$n ? "; drives 20 fF + 10 fF per side" : ""))}]
        append md [format "| stage %d | %d x npn13G2 Nx=1 per side, %s, tail %.2f mA PTAT%s |\n" $k $ni $load [expr {$I*1e3}] $note]
    }
    foreach {b d} [sizing::get banks] {
        append md [format "| %s bank | %d bits offset binary + 1 fixed unit, Iu = %.1f uA (PTAT over rppd), %d unit cells |\n" $b [dict get $d bits] [expr {[dict get $res(iu) $b]*1e6}] [expr {(1<<[dict get $d bits])+1}]]
    }
    append md "| bias | PTAT (VT ln 8 over rppd) for stages and banks; npn13G2 mirror tails of 0.5 mA units; bank units emitter-degenerated (0.15 V) for noise and matching |\n"
    append md "| offset loop | senses stage 2 collector current across Ra (ahead of the middle bank), low-pass rppd + cmim, corrects at the TA0 tap; MOS switch opens it while the coarse bank is active; cutoff <= 1 MHz |\n\n"
    append md "### Figures the specification table uses\n\n| figure | value | where |\n|---|---|---|\n"
    lassign $res(gain_worst) g c
    append md [format "| worst gain | %.1f dB | %s |\n" $g [corners::label $c]]
    lassign $res(bw_worst) b c
    append md [format "| worst bandwidth | %.2f GHz | %s |\n" [expr {$b/1e9}] [corners::label $c]]
    append md [format "| max VCE at 1.65 V | %.3f V | section 4 |\n| min BVceo | %.2f V | section 1 |\n" $res(vce_max,1.65) $res(bvceo_min)]
    append md [format "| current budget | %.1f mA | section 5 |\n" [expr {$res(idd_budget)*1e3}]]
    append md [format "| pair offset sigma (Nx=1) | %.2f mV | section 7 |\n| loop-off offset sigma | %.2f mV | section 7 |\n| loop-on residual sigma | %.3f mV | section 7 |\n" [expr {$res(sigma_pair)*1e3}] [expr {$res(offset_raw)*1e3}] [expr {$res(offset_resid)*1e3}]]
    append md [format "| supply where gain reaches 50 dB | %.3f V | section 8 |\n| input noise | %.0f uV rms | section 9 |\n" $res(vdd_gainfail) [expr {$res(noise_in)*1e6}]]
    foreach b {coarse middle fine} {
        lassign $res(step,$b) lo hi
        append md [format "| %s step over the grid | %.3f .. %.3f mV | section 6 |\n" $b [expr {$lo*1e3}] [expr {$hi*1e3}]]
    }
    # machine-readable figures for the spec check of the analysis itself
    set res(summary_lines) {}
    return $md
}
