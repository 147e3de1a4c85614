# Input-referred noise of the chain at typical, with the 50 ohm source and
# the on-chip 50 ohm terminations per side, referred by the mid-band gain.
namespace eval noise {}

proc noise::run {short resvar} {
    upvar $resvar res
    set n [sizing::get nstages]
    set c [corners::make]
    set t [model::header "LA model noise" $c]
    set net [chain::netlist $n $res(iu)]
    # replace the ideal differential drive by a 50 ohm source per side into
    # 50 ohm terminations to the input common-mode node
    regsub {ep o-1p cm d corrf 0.5\nen o-1n cm d corrf -0.5\n} $net "ep sp cm d corrf 0.5\nen sn cm d corrf -0.5\nrsp sp o-1p 50\nrsn sn o-1n 50\n[model::rppd tp o-1p vtt 50]\n[model::rppd tn o-1n vtt 50]\nvtt vtt 0 'vdd-0.1'\n" net
    append t $net
    # output noise (it band-limits itself) referred by the mid-band gain at
    # 1 GHz: the noise at the decision point, as the eye sees it
    append t ".control\nac lin 1 1e9 1e9\nlet gmb = abs(v(o${n}p)-v(o${n}n))\necho \"RESULT gmb \$&gmb\"\n"
    append t "noise v(o${n}p,o${n}n) vd dec 20 1e6 40e9\nsetplot noise2\nlet von = onoise_total\necho \"RESULT von \$&von\"\nquit\n.endc\n"
    set r [ngspice::run [model::deck noise noise_typ $t]]
    set v [expr {[dict get $r von] / [dict get $r gmb]}]
    set res(noise_in) $v
    set vpp 5e-3
    set q [expr {$vpp/2.0/$v}]
    set md "## 9. Input-referred noise\n\n.noise at typical, 27 C, 1.5 V, with a 50 ohm source and 50 ohm on-chip termination per side: output noise over 1 MHz - 40 GHz divided by the mid-band gain ([format %.1f [expr {20*log10([dict get $r gmb])}]] dB at 1 GHz): [format %.0f [expr {$v*1e6}]] uV rms. At the seed paper's 5 mVpp-diff sensitivity this is Q = [format %.1f $q] (BER 1e-12 needs Q = 7.03, i.e. at most [format %.0f [expr {$vpp/2/7.03*1e6}]] uV rms).\n\n"
    return $md
}
