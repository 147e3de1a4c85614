# Tail compliance of an npn13G2 current-mirror tail (what milestone 2 uses),
# the saturation margin it leaves at 1.35 V, and the current budget.
namespace eval headroom {}

proc headroom::decks {} {
    set decks {}
    foreach hbt {typ wcs bcs} {
        foreach t {-40 27 125} {
            set c [corners::make hbt $hbt temp $t]
            set txt [model::header "npn tail compliance" $c]
            append txt "iref 0 b 0.25m\nxq0 b b 0 0 npn13G2 Nx=1\nxq1 c b 0 0 npn13G2 Nx=2\nvc c 0 0.6\n"
            append txt ".control\ndc vc 0.05 0.8 0.005\nlet ic = -i(vc)\nmeas dc i6 find ic at=0.6\nlet i95 = 0.95*i6\n"
            append txt "meas dc v95 when ic=i95 rise=1\necho \"RESULT v95 \$&v95\"\nquit\n.endc\n"
            lappend decks [model::deck headroom tail_${hbt}_$t $txt]
        }
    }
    return $decks
}

proc headroom::run {short resvar} {
    upvar $resvar res
    set out [ngspice::run_many [headroom::decks]]
    set vmax 0
    foreach r $out { set vmax [expr {max($vmax, [dict get $r v95])}] }
    set res(tail_v95) $vmax
    set md "### Tail saturation margin at 1.35 V\n\nAn npn13G2 tail unit (Nx=2 at 0.5 mA, mirrored from an Nx=1 master at 0.25 mA; tails are built of such units) keeps 95 % of its current down to VCE = [format %.3f $vmax] V at its worst (HBT typ/wcs/bcs, -40/27/125 C). "
    set m [expr {$res(ve_min,1.35) - $vmax}]
    append md "The lowest tail node at 1.35 V is [format %.3f $res(ve_min,1.35)] V, a margin of [format %.0f [expr {$m*1e3}]] mV. "
    append md "The highest VCE at 1.65 V is [format %.3f $res(vce_max,1.65)] V, [format %.0f [expr {(1.5-$res(vce_max,1.65))*1e3}]] mV under the 1.5 V rule; the bias cell and the supervisor must keep no HBT from VDD to ground.\n\n"
    set res(tail_margin) $m
    # 5. current budget
    lassign $res(idd_max) id c
    # the model counts the stage masters and bank masters; the PTAT core, its
    # PMOS mirror diodes and the offset loop are allowances at 27 C, scaled
    # PTAT to the corner of the highest current
    set kt [expr {([dict get $c temp] + 273.15) / 300.15}]
    set bias [expr {0.8e-3 * $kt}]
    set loop [expr {0.3e-3 * $kt}]
    set tot [expr {$id + $bias + $loop}]
    set res(idd_budget) $tot
    append md "## 5. Current budget\n\n| part | current (mA) |\n|---|---|\n"
    append md [format "| stages, banks and their master diodes, highest over the grid (%s) | %.1f |\n" [corners::label $c] [expr {$id*1e3}]]
    append md [format "| PTAT core, amplifier and PMOS mirror diodes (allowance) | %.1f |\n| offset loop (allowance) | %.1f |\n| **total** | **%.1f** |\n| limit (specification) | 30 |\n\n" [expr {$bias*1e3}] [expr {$loop*1e3}] [expr {$tot*1e3}]]
    return $md
}
