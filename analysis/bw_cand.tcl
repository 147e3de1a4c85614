# Bandwidth analysis: candidate gain stages and chains built from them.
#
# A stage is a dict of options (defaults in cand::defaults):
#   n     devices per side (npn13G2 Nx=nx each, separate instances)
#   nx    emitter count of each pair device
#   rl    load per side (ohm); a two-element list {Ra Rb} is a split load
#         vdd-Rb-tap-Ra-collector with the tap as pins xp/xn (a bank sums there)
#   rw    rppd width of the load (um); {wa wb} for a split load
#   tail  tail units: npn13G2 Nx=2 at twice the master's current each (the
#         master is Nx=1 on the la_bias output, about 0.25 mA at 27 C typical)
#   re    emitter degeneration per side (ohm, rppd, to a common tail node)
#   ce    capacitor across the two emitters (fF; cap_cmim, square); with re
#         it places a zero near 1/(2 pi re 2ce)
#   cn    Cmu neutralisation: "hbt" puts one npn13G2 (Nx=nx) per pair device
#         from each input to the opposite output, emitter tied to its base
#         (its base-collector junction is a copy of the pair's Cmu); a number
#         is a cap_cmim of that many fF per pair device, cross-coupled the
#         same way
#   ef    1: an emitter follower per side after the load (npn13G2 Nx=1 with
#         its own tail of ef_tail Nx=2 units), the follower's emitter is the
#         output
namespace eval cand {
    variable defaults {n 1 nx 1 rl 150 rw 2.0 tail 2 re 0 ce 0 cn 0 ef 0 ef_tail 1 rew 10.0}
    variable rsh 260.0    ;# rppd sheet resistance at typical (cornerRES.lib res_typ)
    variable rz 35.0      ;# rppd end resistance x width (ohm um, resistors_mod.lib rzspec)
    variable cmim 1.5     ;# fF/um2 at typical (cornerCAP.lib cap_typ)
}

# rppd length (um) for R ohm at width w um, at the typical sheet resistance.
proc cand::rppd_l {R w} {
    variable rsh
    variable rz
    set l [expr {($R - 2.0*$rz/$w) * $w / $rsh}]
    if {$l < 0.5} { error "cand::rppd_l: $R ohm too small for w = $w um (l = $l um)" }
    return [format %.3f $l]
}

proc cand::rppd {name a b R w} {
    # widen (x2, x4, x8) where the length would fall under 0.5 um
    foreach k {1 2 4 8} {
        if {![catch {cand::rppd_l $R [expr {$w * $k}]} l]} { return "$name $a $b vss rppd w=[expr {$w * $k}]e-6 l=${l}e-6 m=1 b=0" }
    }
    error "cand::rppd: $R ohm too small for an rppd of width $w to [expr {8*$w}] um"
}

proc cand::cmim {name a b cf} {
    variable cmim
    set s [format %.3f [expr {sqrt($cf / $cmim)}]]
    return "$name $a $b cap_cmim w=${s}e-6 l=${s}e-6 m=1"
}

# Subcircuit text of a stage; pins inp inn ib outp outn [xp xn] vdd vss.
proc cand::stage {name opts} {
    variable defaults
    set o [dict merge $defaults $opts]
    dict with o {}
    set split [expr {[llength $rl] == 2}]
    set pins "inp inn ib outp outn"
    if {$split} { append pins " xp xn" }
    set l [list ".subckt $name $pins vdd vss"]
    # collector nodes: the outputs, or the follower bases
    if {$ef} { set cp cp; set cn_ cn } else { set cp outp; set cn_ outn }
    if {$split} {
        lassign $rl ra rb
        lassign $rw wa wb
        if {$wb eq ""} { set wb $wa }
        lappend l [cand::rppd XRBP vdd xp $rb $wb] [cand::rppd XRBN vdd xn $rb $wb]
        lappend l [cand::rppd XRAP xp $cp $ra $wa] [cand::rppd XRAN xn $cn_ $ra $wa]
    } else {
        lappend l [cand::rppd XRLP vdd $cp $rl $rw] [cand::rppd XRLN vdd $cn_ $rl $rw]
    }
    if {$re > 0} { set ep tep; set en ten } else { set ep te; set en te }
    for {set k 0} {$k < $n} {incr k} {
        lappend l "XQA_$k $cn_ inp $ep vss npn13G2 Nx=$nx" "XQB_$k $cp inn $en vss npn13G2 Nx=$nx"
        if {$cn eq "hbt"} {
            # neutralising junctions: input p to output p (the opposite of QA's collector)
            lappend l "XNA_$k $cp inp inp vss npn13G2 Nx=$nx" "XNB_$k $cn_ inn inn vss npn13G2 Nx=$nx"
        }
    }
    if {$cn ne "hbt" && $cn > 0} {
        lappend l [cand::cmim XCNA inp $cp [expr {$cn * $n}]] [cand::cmim XCNB inn $cn_ [expr {$cn * $n}]]
    }
    if {$re > 0} {
        lappend l [cand::rppd XREP tep te $re $rew] [cand::rppd XREN ten te $re $rew]
        if {$ce > 0} { lappend l [cand::cmim XCE tep ten $ce] }
    }
    lappend l "XQM ib ib vss vss npn13G2 Nx=1"
    for {set k 0} {$k < $tail} {incr k} { lappend l "XQT_$k te ib vss vss npn13G2 Nx=2" }
    if {$ef} {
        lappend l "XFP vdd cp outp vss npn13G2 Nx=1" "XFN vdd cn outn vss npn13G2 Nx=1"
        for {set k 0} {$k < $ef_tail} {incr k} {
            lappend l "XFTP_$k outp ib vss vss npn13G2 Nx=2" "XFTN_$k outn ib vss vss npn13G2 Nx=2"
        }
    }
    lappend l ".ends"
    return [join $l \n]
}

# A chain: the la_core instances with the gain stages replaced.  stages: a
# list of option dicts, stage 1 first (2 to 7 of them; stage 2 and stage 4
# need split loads: the middle and fine banks sum at their taps); ta0: an
# option dict for the input stage in place of la_ta0 (split load, its tap
# carries the coarse bank).  Returns {core-lines subckt-text
# unused-bias-outputs}.
proc cand::chain {tag stages {ta0 {}}} {
    set n [llength $stages]
    if {$n < 4 || $n > 7} { error "cand::chain: 4 to 7 stages" }
    set sub ""
    set lines {}
    foreach l $bwd::core {
        if {[regexp {^XS[0-9]} $l]} continue
        if {$ta0 ne "" && [regexp {^XTA0} $l]} {
            append sub [cand::stage bw_${tag}_ta0 $ta0] \n
            lappend lines "XTA0 inp inn ib_t0 o0p o0n x0p x0n vdd 0 bw_${tag}_ta0"
            continue
        }
        lappend lines $l
    }
    set k 0
    foreach st $stages {
        incr k
        set name bw_${tag}_s$k
        append sub [cand::stage $name $st] \n
        set in [expr {$k == 1 ? "o0" : "o[expr {$k-1}]"}]
        set out [expr {$k == $n ? "out" : "o$k"}]
        set ip ${in}p; set in_ ${in}n
        if {$out eq "out"} { set op outp; set on outn } else { set op ${out}p; set on ${out}n }
        set taps ""
        if {[llength [dict get [dict merge $cand::defaults $st] rl]] == 2} { set taps " x${k}p x${k}n" }
        if {$k in {2 4} && $taps eq ""} { error "cand::chain: stage $k needs a split load (bank tap)" }
        lappend lines "XS$k $ip $in_ ib_s$k $op $on$taps vdd 0 $name"
    }
    set unused {}
    for {set j [expr {$n+1}]} {$j <= 7} {incr j} { lappend unused ib_s$j }
    return [list $lines $sub $unused]
}

# Stage output nodes of a chain of n gain stages (TA0 first).
proc cand::nodes {n} {
    set l {o0}
    for {set k 1} {$k < $n} {incr k} { lappend l o$k }
    lappend l out
    return $l
}

# Stage-level bench: four copies of one stage in a row, the third measured
# (its input driven by the second, its load the fourth, as in
# doc/milestone1.md section 2).  Bias: an analysis PTAT reference like
# la_bias's (VT ln 8 over its rppd, w = 1 um, l = 4.02 um), times 5 into each
# stage's ib pin by F-sources, feeding the stage's own npn13G2 master and
# tail units.  Input: ideal, at the stage's own output common mode (first
# stage).  Split-load taps are left without a bank.
proc cand::string_deck {sub name st c} {
    set o [dict merge $cand::defaults $st]
    set text [bwd::header "stage string" $c]
    append text [cand::stage bw_str $st] \n
    set split [expr {[llength [dict get $o rl]] == 2}]
    append text "Bptat ptat 0 V='0.0258520*(temper+273.15)/300.15*log(8)'\n"
    append text "xrref ptat ptatr 0 rppd w=1e-6 l=4.02e-6 m=1 b=0\nVref ptatr 0 0\n"
    append text "Vvdd vdd 0 [dict get $c vdd]\n"
    # first input at the stage's own output common mode: a replica half
    set rl [dict get $o rl]
    set rt [expr {$split ? [lindex $rl 0] + [lindex $rl 1] : $rl}]
    set i0 [expr {[dict get $o tail] * 0.5e-3 / 2.0}]
    append text "Vcmi cmi vdd [format %.4f [expr {-$i0 * $rt}]]\nVd d 0 dc 0 ac 1\nEp i0p cmi d 0 0.5\nEn i0n cmi d 0 -0.5\n"
    for {set k 1} {$k <= 4} {incr k} {
        set a [expr {$k-1}]
        set taps [expr {$split ? " x${k}p x${k}n" : ""}]
        append text "F$k vdd ib$k Vref 5\nXS$k i${a}p i${a}n ib$k i${k}p i${k}n$taps vdd 0 bw_str\n"
    }
    append text ".control\nac dec 60 100e6 200e9\n"
    append text "let h = db((v(i3p)-v(i3n))/(v(i2p)-v(i2n)))\nmeas ac g min h from=100e6 to=1e9\nlet l = g-3\nlet bw = 0\nlet hl = vecmin(h)\nif hl < l\nmeas ac bw when h=l fall=last\nend\n"
    append text "meas ac gx max h from=1e9 to=200e9\nlet pk = gx-g\n"
    append text "echo \"RESULT gain \$&g\"\necho \"RESULT bw \$&bw\"\necho \"RESULT peak \$&pk\"\n"
    # op figures of the measured stage: one pair device, the tail node
    append text "let x = @q.xs3.xqa_0.qnpn13g2\[ic\]\necho \"RESULT ic \$&x\"\n"
    append text "let x = @q.xs3.xqa_0.qnpn13g2\[vbe\]-@q.xs3.xqa_0.qnpn13g2\[vbc\]\necho \"RESULT vce \$&x\"\n"
    append text "let x = @q.xs3.xqt_0.qnpn13g2\[vbe\]-@q.xs3.xqt_0.qnpn13g2\[vbc\]\necho \"RESULT vce_tail \$&x\"\n"
    append text "quit\n.endc\n"
    return [bwd::deck $sub $name $text]
}

# A chain dict (bwd::baseline's form) of a candidate.
proc cand::chain_dict {tag stages {ta0 {}}} {
    lassign [cand::chain $tag $stages $ta0] lines sub unused
    set n [llength $stages]
    set types [list [expr {$ta0 eq "" ? "la_ta0" : "bw_${tag}_ta0"}]]
    for {set k 1} {$k <= $n} {incr k} { lappend types bw_${tag}_s$k }
    return [dict create tag $tag lines $lines sub $sub unused $unused nodes [cand::nodes $n] types $types]
}
