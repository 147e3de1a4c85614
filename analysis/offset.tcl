# Offset: fixed-seed mismatch Monte Carlo of each stage type (HBT and rppd
# mismatch libraries), then the input-referred offset of the chain with the
# loop off and the residual with the loop on, from the stage sigmas and the
# DC gains.  The kit's HBT mismatch varies the emitter area by 10 % per
# instance whatever Nx or m: a device built of k separate instances averages
# k draws, one instance with m=k does not.  Bank bits are therefore unit cells.
namespace eval offset {}

# One stage type in a DC bench; the zero crossing of the output is the
# input-referred offset.  seeds runs with setseed/reset.
proc offset::deck {name I RL re ninst seeds} {
    set c [corners::make mc mismatch]
    set t [model::header "offset MC $name" $c]
    append t [model::ptat_ref] \n
    append t "vdd vdd 0 'vdd'\nvcm cm 0 'vdd-0.15'\nvd d 0 0\nep ip cm d 0 0.5\nen in cm d 0 -0.5\n"
    append t [model::stage s ip in op on $I $RL $re $ninst] \n
    append t ".control\nsetseed 1\nreset\nlet run = 0\ndowhile run < $seeds\n"
    append t "  dc vd -0.04 0.04 0.0002\n  let vo = v(op)-v(on)\n  meas dc vos when vo=0\n"
    append t "  echo \"RESULT vos_\$&run \$&vos\"\n  reset\n  let run = run + 1\nend\nquit\n.endc\n"
    return [model::deck offset $name $t]
}

proc offset::sigma {r} {
    set s 0; set s2 0; set n 0
    dict for {k v} $r { if {[string match vos_* $k]} { set s [expr {$s+$v}]; set s2 [expr {$s2+$v*$v}]; incr n } }
    set m [expr {$s/$n}]
    return [list [expr {sqrt(max(0,$s2/$n-$m*$m))}] $m $n]
}

proc offset::run {short resvar} {
    upvar $resvar res
    set seeds [expr {$short ? 20 : 60}]
    set ta [sizing::get ta0]
    lassign [sizing::stage 1] Ie RLe
    lassign [sizing::stage 4] Il RLl
    lassign [sizing::stage 5] Il5 RL5
    set types [list \
        ta0   [list [dict get $ta I] [expr {[dict get $ta ra]+[dict get $ta rb]}] [dict get $ta re] [dict get $ta ninst]] \
        early [list $Ie $RLe 0 1] \
        late1 [list $Il5 $RL5 0 1] \
        late2 [list $Il5 $RL5 0 2] \
        late4 [list $Il5 $RL5 0 4] \
        sense [list 40e-6 5000 0 [sizing::get sense_ninst]]]
    set decks {}
    foreach {ty p} $types { lappend decks [offset::deck $ty {*}$p $seeds] }
    set out [ngspice::run_many $decks]
    set md "## 7. Offset\n\nFixed-seed mismatch Monte Carlo ($seeds runs, setseed 1, HBT and rppd mismatch), input-referred offset of one stage of each type from its DC zero crossing:\n\n"
    append md "| stage type | units per side | sigma (mV) | mean (mV) |\n|---|---|---|---|\n"
    foreach {ty p} $types r $out {
        lassign [offset::sigma $r] sg m nn
        set sig($ty) $sg
        append md [format "| %s | %d | %.2f | %.2f |\n" $ty [lindex $p 3] [expr {$sg*1e3}] [expr {$m*1e3}]]
    }
    set res(sigma_pair) $sig(late1)
    # chain gains at typical, to refer each stage's offset to the input
    set n [sizing::get nstages]
    lassign $res(chain,$n) grid out2 iu
    set typ [ngspice::run [chain::deck chain off_typ [corners::make] $n $iu]]
    set raw [expr {pow($sig(ta0),2)}]
    set terms {}
    for {set k 1} {$k <= $n} {incr k} {
        lassign [sizing::stage $k] I RL ni
        set sk [expr {$k <= 2 ? $sig(early) : $sig([lindex {- late1 late2 - late4} $ni])}]
        set g [dict get $typ dcg_[expr {$k-1}]]
        set raw [expr {$raw + pow($sk/$g,2)}]
        if {$k >= 3} { lappend terms "stage $k ($ni per side)" [expr {$sk/$g}] }
    }
    # the loop's sense pair sees stage 2's collector current through Ra: its
    # offset is divided by the gain to stage 2's output times Ra/(Ra+Rb)
    set f [expr {1.0 - [sizing::split 2]}]
    lappend terms "loop sense pair ([sizing::get sense_ninst] per side)" [expr {$sig(sense)/([dict get $typ dcg_2]*$f)}]
    set resid 0
    foreach {nm v} $terms { set resid [expr {$resid + $v*$v}] }
    set raw [expr {sqrt($raw)}]
    set resid [expr {sqrt($resid)}]
    set res(offset_raw) $raw
    set res(offset_resid) $resid
    set top [lindex [lsort -stride 2 -index 1 -real -decreasing $terms] 0]
    append md "\nReferred to the input with the typical DC gains: loop off, sigma = [format %.2f [expr {$raw*1e3}]] mV; loop on (the loop senses stage 2's collector current across Ra, ahead of the middle bank, and nulls everything before it), the residual is what lies behind the sense point: sigma = [format %.3f [expr {$resid*1e3}]] mV, so the worst of 60 runs (about 2.5 sigma) is near [format %.2f [expr {2.5*$resid*1e3}]] mV against the 1 mV limit. The largest term is $top; the terms, input-referred:\n\n| term | sigma (mV) |\n|---|---|\n"
    foreach {nm v} $terms { append md [format "| %s | %.3f |\n" $nm [expr {$v*1e3}]] }
    append md "\n"
    set cov [expr {((1 << ([dict get [sizing::get banks] coarse bits]-1)) - 1) * [dict get [sizing::get banks] coarse step]}]
    append md "**Coarse range.** With the loop off (the coarse bank active) the banks alone must cover the offset: the coarse bank reaches [format %.0f [expr {$cov*1e3}]] mV on its short side, [format %.1f [expr {$cov/$raw}]] sigma of the loop-off offset.\n\n"
    set res(coarse_cover_sigma) [expr {$cov/$raw}]
    return $md
}
