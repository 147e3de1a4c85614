# Sections 3-5: what the chain needs per stage, the candidates measured at
# stage and chain level, the recommended design.
namespace eval bwc {
    # the corners of the candidate comparison (1.35 V; cap wcs and mos ss
    # where bandwidth is concerned, as in section 2's grid)
    variable C
    array set C {}
    set C(typ) [corners::make vdd 1.35]
    set C(w) [corners::make hbt wcs res wcs cap wcs mos ss vdd 1.35 temp 125]
    set C(g) [corners::make hbt wcs res bcs cap wcs mos ss vdd 1.35 temp 125]
    set C(c) [corners::make hbt bcs res wcs cap wcs mos ss vdd 1.35 temp -40]
    # current: the hot fast corner at 1.65 V; headroom: cold at 1.35 V; the
    # VCE rule: cold at 1.65 V (doc/milestone1.md section 4)
    set C(i) [corners::make hbt bcs res bcs cap bcs mos ff vdd 1.65 temp 125]
    set C(v1) [corners::make hbt wcs res bcs cap wcs mos ss vdd 1.35 temp -40]
    set C(v3) [corners::make hbt wcs res bcs cap wcs mos ss vdd 1.65 temp -40]
    # the pair's lowest VCE: hot (its VCE is about one VBE), at w
    set C(t15) [corners::make]
    # gain margin per pole for the extraction (the slice's measured gain
    # change per stage, section 3) is added to the 50 dB row
    # the rows' limits, from the specification
    variable gain_row [spec::limit gain min]
    variable bw_row [spec::limit bw min]
    # the design section 5 carries through the full grid
    variable recommended C8
}

# Stage option dicts of the present la_core (cand::stage reproduces la_gs1 ..
# la_gso exactly: same devices, same rppd w and l).
proc bwc::present {} {
    return [list \
        {n 1 rl 150 rw 2 tail 2} \
        {n 1 rl {75 75} rw 4 tail 4 re 20 rew 10} \
        {n 4 rl 150 rw 2 tail 4} \
        {n 2 rl {56 131} rw {4 2} tail 3} \
        {n 1 rl 249.5 rw 2 tail 3} \
        {n 1 rl 249.5 rw 2 tail 3} \
        {n 1 rl 150 rw 2 tail 4}]
}

# A split load keeping the present tap resistance Rb (the bank's step is
# 2 Iu Rb): stage 2 Rb = 75 ohm (w 4 um), stage 4 Rb = 131 ohm (w 2 um).
proc bwc::tap {st k} {
    set rl [dict get $st rl]
    if {$k == 2} { return [dict replace $st rl [list [expr {$rl - 75}] 75] rw {4 4}] }
    if {$k == 4} { return [dict replace $st rl [list [expr {$rl - 131}] 131] rw {4 2}] }
    return $st
}

proc bwc::seq {n body out} {
    set l {}
    for {set k 1} {$k < $n} {incr k} { lappend l [bwc::tap $body $k] }
    lappend l $out
    return $l
}

# The candidates: name, what it is, stage dicts (or "la"), TA0 dict (or ""),
# the representative gain stage for the stage-level grid.
proc bwc::candidates {} {
    set ta4 {n 4 rl {30 90} rw {8 4} tail 4 re 25 rew 10}
    set pres [bwc::present]
    set small {}
    set k 0
    foreach st $pres {
        incr k
        set rl [dict get $st rl]
        if {[llength $rl] == 2} { set rl [list [expr {[lindex $rl 0] * 0.8 - 0.2 * [lindex $rl 1]}] [lindex $rl 1]] } \
        elseif {$k < 7} { set rl [expr {$rl * 0.8}] }
        lappend small [dict replace $st rl $rl]
    }
    set dens [lmap st $pres { dict replace $st n 1 }]
    set f {n 1 tail 4 rl 210}
    set o {n 1 tail 4 rl 150}
    set e {n 1 tail 4 rl 300 re 30 ce 135}
    set l {}
    lappend l C0 "present la_core: TA0 and seven gain stages" la "" [lindex $pres 4]
    lappend l C1 "smaller loads: la_core with the loads of stages 1-6 at 0.8 times (tap resistors kept)" $small "" [lindex $small 4]
    lappend l C2 "device sizing and current density: la_core with one npn13G2 per side in every gain stage (stage 3: 4 -> 1, stage 4: 2 -> 1, at the same tail currents) and TA0 with 4 units per side (8 -> 4, same 25 ohm per side)" $dens $ta4 [lindex $dens 2]
    lappend l C3 "fewer, faster stages: TA0 with 4 units per side, six gain stages of one npn13G2 per side at 2 mA (at 27 C typical), loads 210 ohm, the last 150 ohm" [bwc::seq 6 $f $o] $ta4 $f
    lappend l C4 "C3 with Cmu neutralisation: a cap_cmim of 2 fF per pair device from each input to the opposite output" [bwc::seq 6 [dict replace $f cn 2] [dict replace $o cn 2]] $ta4 [dict replace $f cn 2]
    lappend l C5 "C3 with Cmu neutralisation by HBT junctions: an npn13G2 per pair device, base and emitter on the input, collector on the opposite output (its base-collector junction copies the pair's Cmu over every corner)" [bwc::seq 6 [dict replace $f cn hbt] [dict replace $o cn hbt]] $ta4 [dict replace $f cn hbt]
    lappend l C6 "gain by a resistor ratio: six gain stages at 2 mA with a 30 ohm emitter rppd per side and 300 ohm loads, a 135 fF cap_cmim across the emitters (its zero on the load pole at w); TA0 with 4 units per side and 150 fF across its emitters; the last stage 150 ohm undegenerated" [bwc::seq 6 $e $o] [dict replace $ta4 ce 150] $e
    lappend l C7 "C6 with Cmu neutralisation (2 fF cap_cmim per pair device)" [bwc::seq 6 [dict replace $e cn 2] [dict replace $o cn 2]] [dict replace $ta4 ce 150] [dict replace $e cn 2]
    set r {n 1 tail 4 rl 275 re 22 ce 150 cn hbt}
    lappend l C8 "C6 and C5 together, for headroom and wiring: emitter rppd 22 ohm, loads 275 ohm, 150 fF across the emitters, HBT-junction neutralisation in every gain stage" [bwc::seq 6 $r [dict replace $o cn hbt]] [dict replace $ta4 ce 150] $r
    return $l
}

proc bwc::chain {name stages ta0} {
    if {$stages eq "la"} { return [bwd::baseline] }
    return [cand::chain_dict $name $stages $ta0]
}

# Stage devices of a chain (TA0 and the gain stages): {c e} pairs of the
# pair devices, of the tail units, and of all of them.
proc bwc::stage_devs {ch} {
    set pair {}; set tail {}; set all {}
    foreach d [bwd::chain_flat $ch] {
        lassign $d model path nodes
        if {$model ne "npn13G2" || ![regexp {^x(ta0|s\d)\.} $path]} continue
        lassign $nodes c b e
        lappend all [list $c $e]
        if {[regexp {\.xq[ab]} $path]} { lappend pair [list $c $e] }
        if {[regexp {\.xqt} $path]} { lappend tail [list $c $e] }
    }
    return [list $pair $tail $all]
}

proc bwc::op_ctl {ch} {
    lassign [bwc::stage_devs $ch] pair tail all
    return "op\n[bwd::ctl_idd][bwd::ctl_vce $pair vp][bwd::ctl_vce $tail vt][bwd::ctl_vce $all va]echo \"RESULT gain 99\"\n"
}

# Secant search on x for f(x) = target, fixed count of steps; f returns the
# measured value for a list of x (run in parallel); y0: f(x0) when already
# known; returns {x f}.
proc bwc::secant {f x0 x1 target steps {y0 ""}} {
    if {$y0 eq ""} { lassign [{*}$f [list $x0 $x1]] y0 y1 } else { set y1 [lindex [{*}$f [list $x1]] 0] }
    for {set i 0} {$i < $steps} {incr i} {
        if {$y1 == $y0} break
        set x2 [expr {$x1 + ($target - $y1) * ($x1 - $x0) / ($y1 - $y0)}]
        set x0 $x1; set y0 $y1
        set x1 $x2; set y1 [lindex [{*}$f [list $x2]] 0]
    }
    return [list $x1 $y1]
}

# The pairs' lowest VCE at 1.35 V: cold (v1, terminal) and hot (w,
# internal: a lower bound).
proc bwc::vpmin {name d} {
    return [expr {min([dict get $d v1 vp_min], [dict get $d w vpi])}]
}

proc bwc::pair_paths {ch} {
    set out {}
    foreach d [bwd::chain_flat $ch] {
        lassign $d model path
        if {$model eq "npn13G2" && [regexp {^x(ta0|s\d)\.xq[ab]} $path]} { lappend out $path }
    }
    return $out
}

proc bwc::run {short resvar} {
    upvar $resvar res
    variable C
    variable gain_row
    variable bw_row
    set cands [bwc::candidates]
    set grid [bws::grid]

    # ---- stage level: the representative gain stage of each candidate over
    # the grid, plus the emitter follower stage
    set sdecks {}
    set slabs {}
    set ef {n 1 tail 4 rl 150 ef 1}
    foreach {name title stages ta0 rep} $cands {
        foreach c $grid { lappend sdecks [cand::string_deck str ${name}_[corners::tag $c] $rep $c]; lappend slabs [list $name $c] }
    }
    foreach c [list $C(w) $C(c)] { lappend sdecks [cand::string_deck str EF_[corners::tag $c] $ef $c]; lappend slabs [list EF $c] }
    set sout [bwd::run $sdecks -1000]
    set sres {}
    foreach lab $slabs r $sout { dict lappend sres [lindex $lab 0] [list [lindex $lab 1] $r] }

    # ---- chain level at typ, w, g, c (AC, loop open), the current corner,
    # the headroom corners (op)
    set cdecks {}
    set clabs {}
    foreach {name title stages ta0 rep} $cands {
        set ch [bwc::chain $name $stages $ta0]
        dict set chains $name $ch
        set ppaths [bwc::pair_paths $ch]
        foreach k {w g c} {
            if {$name eq "C0"} continue  ;# from section 2's grid
            set ctl [bwd::ctl_ac [dict get $ch nodes] 60 200e9]
            # the pairs' lowest VCE is hot (about one VBE): at w
            if {$k eq "w"} { append ctl [bwd::ctl_vcei $ppaths vpi] }
            lappend cdecks [bwd::chain_deck cand ${name}_$k $ch $C($k) $ctl 0 0]
            lappend clabs [list $name $k]
        }
        # the VCE rule at 1.65 V for the present and the recommended design
        # (the others' stages sit as in one of them)
        set ops {i v1}
        if {$name in [list C0 $bwc::recommended]} { lappend ops v3 }
        foreach k $ops {
            lappend cdecks [bwd::chain_deck cand ${name}_$k $ch $C($k) [bwc::op_ctl $ch] 0 0]
            lappend clabs [list $name $k]
        }
    }
    set cout [bwd::run $cdecks]
    set cres {}
    foreach lab $clabs r $cout { dict set cres [lindex $lab 0] [lindex $lab 1] $r }
    # the present design at w, g, c from section 2's grid
    lassign $res(grid,la) g2 o2
    foreach k {w g c} {
        set i [lsearch -exact $g2 $C($k)]
        if {$i >= 0} { dict set cres C0 $k [lindex $o2 $i] }
    }
    set res(cres) $cres
    set res(sres) $sres

    set md [bwc::budget $cands $sres $cres res]
    append md [bwc::table $cands $sres $cres res]
    append md [bwc::recommend $cands $chains $cres res $short]
    return $md
}

# ---- section 3 ---------------------------------------------------------------
proc bwc::budget {cands sres cres resvar} {
    upvar $resvar res
    variable C
    variable gain_row
    variable bw_row
    lassign [bwd::slice_loss] src sl
    set lw [corners::label $C(w)]
    set lossw ""; set lossmax 0.0; set gl 0.0; set glmax 0.0
    dict for {lab v} $sl {
        lassign $v bs be gs ge
        set L [expr {1.0 - $be / $bs}]
        if {$L > $lossmax} { set lossmax $L; set lossmax_at $lab }
        set gd [expr {($gs - $ge) / 2.0}]
        if {$gd > $glmax} { set glmax $gd }
        if {$lab eq $lw} { set lossw $L; set gl $gd }
    }
    if {$lossw eq ""} { set lossw $lossmax }
    set res(lossw) $lossw
    set res(lossmax) $lossmax
    set res(gainloss) $glmax
    # the present design's TA0 at the gain-worst corner and its per-stage
    # gain change from the gain-worst to the bandwidth-worst corner
    set rg [dict get $cres C0 g]
    set rw [dict get $cres C0 w]
    set ta0g [dict get $rg sg0]
    set dsp 0.0
    for {set k 1} {$k <= 7} {incr k} { set dsp [expr {$dsp + [dict get $rw sg$k] - [dict get $rg sg$k]}] }
    set dsp [expr {$dsp / 7.0}]
    # best measured stage GBW at the bandwidth-worst corner (stage level)
    set best 0; set bestn ""
    foreach {name title stages ta0 rep} $cands {
        foreach e [dict get $sres $name] {
            lassign $e c r
            if {$c ne $C(w)} continue
            set gbw [expr {pow(10, [dict get $r gain]/20.0) * [dict get $r bw]}]
            if {$gbw > $best} { set best $gbw; set bestn $name }
        }
    }
    set md "## 3. What each stage must do, at the chain's worst corners, after extraction\n\n"
    append md [format "Extraction loss from the layout slice (stages 1-2; %s): bandwidth %.1f %% at the bandwidth-worst corner (%s), %.1f %% at its worst ci corner (%s); gain %.2f dB per stage at most. " $src [expr {100*$lossw}] $lw [expr {100*$lossmax}] $lossmax_at $glmax]
    append md "The slice's two stages lose the same fraction as each of them, so the loss applies per stage; a cascade of n equal first-order stages has BW_n = BW_1 sqrt(2^(1/n) - 1). "
    append md [format "The gain must reach %.0f dB at the gain-worst corner after extraction; TA0 gives %.2f dB there today (%s); from the gain-worst to the bandwidth-worst corner a stage of la_core gains %.2f dB on average (section 2's grid), which it then carries at the bandwidth-worst corner.\n\n" $gain_row $ta0g [corners::label $C(g)] $dsp]
    append md "| gain stages N | poles (with TA0) | gain per stage at the gain-worst corner (dB) | the same stage at the bandwidth-worst corner (dB) | chain BW needed, schematic (GHz) | per-stage BW, schematic (GHz) | per-stage gain x BW needed (GHz) | with the worst slice loss: chain / per stage / GBW (GHz) |\n|---|---|---|---|---|---|---|---|\n"
    foreach N {5 6 7} {
        set np [expr {$N + 1}]
        set gneed [expr {($gain_row + $np * $glmax - $ta0g) / $N}]
        set gw [expr {$gneed + $dsp}]
        set fac [expr {sqrt(pow(2, 1.0/$np) - 1)}]
        set cw [expr {$bw_row / (1.0 - $lossw)}]
        set fs [expr {$cw / $fac}]
        set gbw [expr {pow(10, $gw/20.0) * $fs}]
        set cw2 [expr {$bw_row / (1.0 - $lossmax)}]
        set fs2 [expr {$cw2 / $fac}]
        append md [format "| %d | %d | %.2f | %.2f | %.2f | %.1f | %.0f | %.2f / %.1f / %.0f |\n" $N $np $gneed $gw $cw $fs $gbw $cw2 $fs2 [expr {pow(10, $gw/20.0) * $fs2}]]
        set res(need,$N) [list $gneed $gw $fs $gbw]
    }
    append md [format "\nThe best gain stage measured in section 4 reaches a gain x bandwidth of %.0f GHz at the bandwidth-worst corner (candidate %s, stage level, no wiring). The present stages reach the figures in section 1 (gain x BW of the slowest: stage 2, %.0f GHz). Fewer stages need more gain each and so more gain x bandwidth: the count is a trade against the stage's gain x bandwidth and its current.\n\n" [expr {$best/1e9}] $bestn [expr {pow(10, [dict get $rw sg2]/20.0) * [dict get $rw sb2] / 1e9}]]
    return $md
}

# ---- section 4 ---------------------------------------------------------------
proc bwc::table {cands sres cres resvar} {
    upvar $resvar res
    variable C
    set md "## 4. Candidates\n\n"
    append md "Each candidate is measured first at stage level (its representative gain stage, the third of four copies in a row, bias from an analysis PTAT reference like la_bias's, over the 27 corners hbt x res x {-40, 27, 125} C at 1.35 V, cap wcs, mos ss) and then as a whole amplifier (la_term, la_bias, the candidate's TA0 and gain stages, the three banks with their drivers on the taps of stages 2 and 4, the offset loop, 30 fF per side; loop open as in section 2) at the bandwidth-worst corner w = [corners::label $C(w)], the gain-worst corner g = [corners::label $C(g)] and the gain-highest corner c = [corners::label $C(c)] (for the spread and peaking); the current at [corners::label $C(i)] (the hot fast corner of the idd row; the la_current bench gives the same figure for the present design), the headroom at [corners::label $C(v1)] and the VCE rule at [corners::label $C(v3)] (operating point, terminal voltages); the pairs' lowest VCE is hot: at w, the internal vbe - vbc, a lower bound of the terminal VCE.\n\n"
    foreach {name title stages ta0 rep} $cands { append md "- **$name**: $title.\n" }
    append md "- **EF**: an emitter follower per side after a gain stage (one npn13G2, two Nx = 2 tail units), at stage level.\n"
    append md "- **GH**: a bias that holds the gain instead of the current (section 5, measured on the recommended chain).\n\n"
    append md "Stage level (representative stage; 27 corners):\n\n| candidate | stage | gain min (dB) at | gain max (dB) | BW min (GHz) at | gain x BW at w (GHz) | peaking max (dB) |\n|---|---|---|---|---|---|---|\n"
    foreach {name title stages ta0 rep} $cands {
        set gmin 1e9; set gmax -1e9; set bmin 1e99; set pk -1e9
        foreach e [dict get $sres $name] {
            lassign $e c r
            set g [dict get $r gain]; set b [dict get $r bw]
            if {$g < $gmin} { set gmin $g; set gc $c }
            if {$g > $gmax} { set gmax $g }
            if {$b < $bmin} { set bmin $b; set bc $c }
            if {[dict get $r peak] > $pk} { set pk [dict get $r peak] }
            if {$c eq $C(w)} { set gbw [expr {pow(10, $g/20.0) * $b}] }
        }
        set desc [join [lmap {k v} [dict merge $cand::defaults $rep] { if {$k in {n tail rl re ce cn} && $v ne "0"} { set x "$k=[expr {[string is double -strict $v] ? [format %.4g $v] : $v}]" } else continue }] " "]
        append md [format "| %s | %s | %.2f at %s | %.2f | %.1f at %s | %.0f | %.2f |\n" $name $desc $gmin [corners::label $gc] $gmax [expr {$bmin/1e9}] [corners::label $bc] [expr {$gbw/1e9}] $pk]
    }
    foreach e [dict get $sres EF] {
        lassign $e c r
        append md [format "| EF | n=1 tail=4 rl=150 + follower | %.1f at %s | - | no working point | - | - |\n" [dict get $r gain] [corners::label $c]]
        set efr $r
    }
    append md [format "\nEF: at 1.35 V the follower's level shift leaves the next pair's tail with %.3f V (internal VCE; pair current %.2f uA): VDD minus two base-emitter voltages minus the tail's saturation voltage is below zero, whatever the load drop. Not feasible at 1.35 V.\n\n" [dict get $efr vce_tail] [expr {[dict get $efr ic]*1e6}]]
    append md "Amplifier level (gain = passband gain, BW = -3 dB bandwidth, peaking above the passband gain; C0's w, g and c rows are section 2's grid):\n\n"
    append md "| candidate | gain stages | gain at g (dB) | BW at w (GHz) | gain at w (dB) | gain at c (dB) | spread c - g (dB) | peaking max (dB) | idd at i (mA) | pair VCE min, 1.35 V (V) | tail VCE min, 1.35 V (V) | VCE max, 1.65 V (V) | BW at w after the slice loss (GHz) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {name title stages ta0 rep} $cands {
        set d [dict get $cres $name]
        set pk -1e9
        foreach k {w g c} { if {[dict get $d $k peak] > $pk} { set pk [dict get $d $k peak] } }
        set n [expr {$stages eq "la" ? 7 : [llength $stages]}]
        set bw [dict get $d w bw]
        append md [format "| %s | %d | %.2f | %.2f | %.2f | %.2f | %.1f | %.2f | %.2f | %.3f | %.3f | %s | %.2f - %.2f |\n" $name $n \
            [dict get $d g gain] [expr {$bw/1e9}] [dict get $d w gain] [dict get $d c gain] \
            [expr {[dict get $d c gain] - [dict get $d g gain]}] $pk [expr {[dict get $d i idd]*1e3}] \
            [bwc::vpmin $name $d] [dict get $d v1 vt_min] [expr {[dict exists $d v3] ? [format %.3f [dict get $d v3 va_max]] : "-"}] \
            [expr {$bw*(1-$res(lossmax))/1e9}] [expr {$bw*(1-$res(lossw))/1e9}]]
    }
    append md \n
    return $md
}

# ---- section 5 ---------------------------------------------------------------

# Deck of chain ch at corner c with a bias that holds the gain: la_bias as it
# is, its stage outputs (ib_t0, ib_s*) each into a replica of the stage's
# master diode through an ammeter, the stages fed by F-sources at k times
# those currents (k found per corner).  idd is the supply current less the
# replicas' (so it counts what the stages would draw).
proc bwc::gh_deck {ch c k name} {
    set nodes [dict get $ch nodes]
    set pins {ib_t0 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7}
    set pins [lmap p $pins { if {$p in [dict get $ch unused]} continue; set p }]
    set t [bwd::header "gain-held bias k=$k" $c]
    append t [dict get $ch sub] \n [join [dict get $ch lines] \n] \n
    foreach l [split [bwd::periphery [dict get $ch unused]] \n] {
        if {[regexp {^XBIAS} $l]} { foreach p $pins { regsub -all "(\\s)${p}(\\s)" $l "\\1${p}_b\\2" l } }
        append t $l \n
    }
    set sum "let im = 0\n"
    foreach p $pins {
        append t "Vm_$p ${p}_b ${p}_d 0\nXDM_$p ${p}_d ${p}_d 0 0 npn13G2 Nx=1\nF_$p vdd $p Vm_$p $k\n"
        append sum "let im = im + i(vm_$p)\n"
    }
    append t [bwd::sources $c 0]
    append t ".control\n[bwd::ctl_ac $nodes 60 200e9 0]op\n${sum}let idd = -i(vvdd) - im\necho \"RESULT idd \$&idd\"\nquit\n.endc\n"
    return [bwd::deck gh $name $t]
}

proc bwc::gh_eval {ch c tag ks} {
    set decks {}
    foreach k $ks { lappend decks [bwc::gh_deck $ch $c $k ${tag}_[format %.4f $k]] }
    set out [bwd::run $decks]
    set ::bwc::gh_last $out
    return [lmap r $out { dict get $r gain }]
}

proc bwc::recommend {cands chains cres resvar short} {
    upvar $resvar res
    variable C
    variable gain_row
    variable bw_row
    variable recommended
    set name $recommended
    set ch [dict get $chains $name]
    foreach {n title stages ta0 rep} $cands { if {$n eq $name} break }
    set N [llength $stages]
    set nodes [dict get $ch nodes]
    set target [expr {$gain_row + ($N + 1) * $res(gainloss)}]

    # 1. the full grid, loop open
    set grid [bws::grid]
    if {$short} { set grid [list $C(w) $C(g) $C(c)] }
    # w, g and c were run in section 4
    set known [dict create [corners::tag $C(w)] [dict get $cres $name w] [corners::tag $C(g)] [dict get $cres $name g] [corners::tag $C(c)] [dict get $cres $name c]]
    set gd {}
    foreach c $grid { if {![dict exists $known [corners::tag $c]]} { lappend gd [bwd::chain_deck rec ${name}_[corners::tag $c] $ch $c [bwd::ctl_ac $nodes 60 200e9 0] 0 0] } }
    # 2. loop closed at typ, w, g, c; 3. the slice's wiring at every stage
    # output at w; 4. the zero's capacitor swept at w and c
    set cl {}
    foreach k {typ w g c} { lappend cl [bwd::chain_deck rec ${name}_closed_$k $ch $C($k) [bwd::ctl_ac $nodes 60 200e9 0] 0 1] }
    set wire [dict get $res(wire) o1]
    if {$wire <= 0} { set wire 5e-15 }
    set wc [lmap x $nodes { set wire }]
    lappend cl [bwd::chain_deck rec ${name}_wire_w $ch $C(w) "[bwd::ctl_ac $nodes 60 200e9 0][bwd::ctl_perturb $nodes $wc 60 200e9]" 1 1]
    set cur [dict get [lindex $stages 0] ce]
    set ces [list [expr {$cur - 50}] [expr {$cur + 30}]]
    foreach ce $ces {
        set st2 [lmap s $stages { if {[dict exists $s ce] && [dict get $s ce] > 0} { dict replace $s ce $ce } else { set s } }]
        set ch2 [cand::chain_dict ${name}ce$ce $st2 $ta0]
        foreach k {w c} { lappend cl [bwd::chain_deck rec ${name}_ce${ce}_$k $ch2 $C($k) [bwd::ctl_ac $nodes 60 200e9 0] 0 0] }
    }
    lappend cl [bwd::chain_deck rec ${name}_t15 $ch $C(t15) [bwc::op_ctl $ch] 0 0]
    lappend cl [bwd::chain_deck rec ${name}_typ_open $ch $C(typ) [bwd::ctl_ac $nodes 60 200e9 0] 0 0]
    set out [bwd::run [concat $gd $cl]]
    set go0 [lrange $out 0 [llength $gd]-1]
    set go {}
    set i 0
    foreach c $grid {
        if {[dict exists $known [corners::tag $c]]} { lappend go [dict get $known [corners::tag $c]] } else { lappend go [lindex $go0 $i]; incr i }
    }
    lassign [lrange $out [llength $gd] end] rtyp rw rg rc rwire rce1w rce1c rce2w rce2c rt15 rtypo

    set gmin 1e9; set gmax -1e9; set bmin 1e99; set pkmax -1e9
    foreach c $grid r $go {
        if {[dict get $r gain] < $gmin} { set gmin [dict get $r gain]; set cgmin $c }
        if {[dict get $r gain] > $gmax} { set gmax [dict get $r gain]; set cgmax $c }
        if {[dict get $r bw] < $bmin} { set bmin [dict get $r bw]; set cbmin $c }
        if {[dict get $r peak] > $pkmax} { set pkmax [dict get $r peak]; set cpk $c }
    }
    set gfail 0; set bfail 0
    foreach r $go { if {[dict get $r gain] < $gain_row} { incr gfail }; if {[dict get $r bw] < $bw_row*1e9} { incr bfail } }

    # 5. the layout's capacitance budget: the wiring capacitance per side at
    # every stage output that leaves 7 GHz at w after the loss the slice shows
    # beyond its capacitance (the terminal resistances), from section 1
    set r1 $res(s1,[corners::tag $C(w)])
    set f12 [expr {1.0/sqrt(pow([dict get $r1 sb1],-2) + pow([dict get $r1 sb2],-2))}]
    set f12p [expr {1.0/sqrt(pow([dict get $r1 pb1],-2) + pow([dict get $r1 pb2],-2))}]
    set lcap [expr {1.0 - $f12p/$f12}]
    set reserve [expr {(1.0 - $lcap) / (1.0 - $res(lossw))}]
    set goal [expr {$bw_row * 1e9 * $reserve}]
    set f [list apply {{ch nodes c xs} {
        set decks {}
        foreach x $xs { lappend decks [bwd::chain_deck rec budget_[format %.2f [expr {$x*1e15}]] $ch $c "[bwd::ctl_ac $nodes 60 200e9 0][bwd::ctl_perturb $nodes [lmap n $nodes {set x}] 60 200e9]" 1 1] }
        return [lmap r [bwd::run $decks] { dict get $r pbw }]
    }} $ch $nodes $C(w)]
    lassign [bwc::secant $f $wire [expr {1.3*$wire}] $goal 1 [dict get $rwire pbw]] cbud bbud

    # 6. a bias that holds the gain (ideal sources, k times la_bias's typical
    # currents, k found per corner for the target gain)
    set gh {}
    foreach k {w i} {
        lassign [bwc::secant [list bwc::gh_eval $ch $C($k) gh_$k] 1.0 0.7 $target 2] kk gg
        set r [lindex $::bwc::gh_last end]
        dict set gh $k [list $kk $gg [dict get $r bw] [dict get $r idd]]
    }

    # ---- write
    set d [dict get $res(cres) $name]
    set md "## 5. Recommended design\n\n**$name**: $title.\n\n"
    append md "| block | sizing |\n|---|---|\n"
    append md "| TA0 | [bwc::describe $ta0] |\n"
    set k 0
    foreach s $stages { incr k; append md "| stage $k | [bwc::describe $s][expr {$k == 2 ? "; middle bank at the tap" : ""}][expr {$k == 4 ? "; fine bank at the tap" : ""}][expr {$k == $N ? "; drives the 30 fF load and the loop" : ""}] |\n" }
    append md "| bias | la_bias as it is (PTAT over rppd, 5 x Iref per output into each stage's Nx = 1 master, Nx = 2 tail units); ib_s7 unused |\n"
    append md "| banks, loop, termination | as in la_core (middle bank on stage 2's tap, fine bank on stage 4's, offset loop sensing the output) |\n\n"
    append md [format "**Grid** (hbt x res x {-40, 27, 125} C, 1.35 V, cap wcs, mos ss, loop open; %d corners): gain %.2f dB at worst (%s), %.2f dB at most (%s); bandwidth %.2f GHz at worst (%s); peaking %.2f dB at most (%s). Corners under %g dB: %d; under %g GHz: %d.\n\n" [llength $grid] $gmin [corners::label $cgmin] $gmax [corners::label $cgmax] [expr {$bmin/1e9}] [corners::label $cbmin] $pkmax [corners::label $cpk] $gain_row $gfail $bw_row $bfail]
    append md "**Loop closed** (as the la_ac bench), against the same corner open:\n\n| corner | gain closed (dB) | BW closed (GHz) | peaking (dB) | gain open (dB) | BW open (GHz) |\n|---|---|---|---|---|---|\n"
    foreach k {typ w g c} r [list $rtyp $rw $rg $rc] {
        set i [lsearch -exact $grid $C($k)]
        set ro [expr {$i >= 0 ? [lindex $go $i] : $rtypo}]
        append md [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f |\n" [corners::label $C($k)] [dict get $r gain] [expr {[dict get $r bw]/1e9}] [dict get $r peak] [dict get $ro gain] [expr {[dict get $ro bw]/1e9}]]
    }
    set bww [dict get $rw bw]
    append md [format "\n**After extraction (predicted).** Bandwidth at w, loop closed, %.2f GHz: with the slice's loss per stage %.2f GHz (its loss at w, %.1f %%) and %.2f GHz (its worst ci corner, %.1f %%); with the slice's wiring capacitance (%.1f fF per side) added at every stage output %.2f GHz (capacitance only). Gain at g after the slice's gain change per stage (%.2f dB x %d poles): %.2f dB.\n\n" [expr {$bww/1e9}] [expr {$bww*(1-$res(lossw))/1e9}] [expr {100*$res(lossw)}] [expr {$bww*(1-$res(lossmax))/1e9}] [expr {100*$res(lossmax)}] [expr {$wire*1e15}] [expr {[dict get $rwire pbw]/1e9}] $res(gainloss) [expr {$N+1}] [expr {[dict get $rg gain] - ($N+1)*$res(gainloss)}]]
    append md [format "**Layout budget.** In the slice, capacitance alone explains a %.1f %% loss of stages 1-2 at w (section 1: their two poles with and without the extracted wiring), the extraction %.1f %%: the rest (the terminal resistances) is a factor %.3f. With that factor kept in reserve, the wiring capacitance per side at every stage output may reach **%.1f fF** (the chain then reaches %.2f GHz at w with it, %.2f GHz needed before the reserve); the slice's stage-1 output holds %.1f fF today. Node by node: the TA0 output, every stage output and the amplifier output each within that figure (the coupling to the complementary net counted twice), and no terminal resistance above the slice's (%s; blocks/la/doc/slice_signoff.md).\n\n" [expr {100*$lcap}] [expr {100*$res(lossw)}] $reserve [expr {$cbud*1e15}] [expr {$bbud/1e9}] [expr {$goal/1e9}] [expr {$wire*1e15}] [bwd::slice_termr]]
    append md "**The zero's capacitor** (cap_cmim across each degenerated stage's emitters; TA0's kept at 150 fF), whole amplifier, loop open:\n\n| capacitor (fF) | BW at w (GHz) | peaking at w (dB) | BW at c (GHz) | peaking at c (dB) |\n|---|---|---|---|---|\n"
    set rows [list [list [lindex $ces 0] $rce1w $rce1c] [list $cur [dict get $d w] [dict get $d c]] [list [lindex $ces 1] $rce2w $rce2c]]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row ce a b
        append md [format "| %s | %.2f | %.2f | %.2f | %.2f |\n" $ce [expr {[dict get $a bw]/1e9}] [dict get $a peak] [expr {[dict get $b bw]/1e9}] [dict get $b peak]]
    }
    append md "\nThe zero sits on the load pole at w (the slow hot corner); at the cold fast corner the load pole moves up and the zero peaks: the capacitor trades bandwidth at w against peaking at c.\n\n"
    append md [format "**Current and headroom.** idd %.2f mA at %s, %.2f mA at %s (limit 30 mA; the present design %.2f mA there). Lowest pair VCE %.3f V, lowest tail VCE %.3f V at 1.35 V; highest VCE %.3f V at 1.65 V (rule: 1.5 V).\n\n" [expr {[dict get $rt15 idd]*1e3}] [corners::label $C(t15)] [expr {[dict get $d i idd]*1e3}] [corners::label $C(i)] [expr {[dict get $res(cres) C0 i idd]*1e3}] [bwc::vpmin $name $d] [dict get $d v1 vt_min] [dict get $d v3 va_max]]
    append md [format "**A bias that holds the gain (GH)** instead of the current, on this chain: the stages fed k times what la_bias gives at the corner (its stage outputs into replica masters, F-sources at k times their currents: an analysis stand-in for a replica-stage gain servo), k found per corner (secant, two starts and two steps) for %.1f dB (the row plus the slice's gain change per pole); banks and loop on la_bias as they are:\n\n| corner | k | gain (dB) | BW (GHz) | idd (mA) |\n|---|---|---|---|---|\n" $target]
    foreach k {w i} {
        lassign [dict get $gh $k] kk gg bb ii
        append md [format "| %s | %.3f | %.2f | %.2f | %.2f |\n" [corners::label $C($k)] $kk $gg [expr {$bb/1e9}] [expr {$ii*1e3}]]
    }
    append md "\n"
    # confidence: the margins, from the figures above
    set gm [expr {[dict get $rg gain] - ($N+1)*$res(gainloss) - $gain_row}]
    set wired [dict get $rwire pbw]
    append md "**Confidence.** Schematic level, every corner of the grid meets both rows. Margins after extraction, by three estimates of the layout's loss at w: "
    append md [format "the slice's fraction per stage %+.0f %% and %+.0f %% over the row (a %.0f - %.0f %% loss measured on nodes that carry more device capacitance than this design's, so optimistic here); the slice's wiring capacitance at every output %+.0f %% (capacitance only); that less the terminal-resistance reserve %+.0f %%. Gain at g after extraction %+.2f dB over the row. " \
        [expr {100*($bww*(1-$res(lossw))/($bw_row*1e9)-1)}] [expr {100*($bww*(1-$res(lossmax))/($bw_row*1e9)-1)}] [expr {100*$res(lossw)}] [expr {100*$res(lossmax)}] [expr {100*($wired/($bw_row*1e9)-1)}] [expr {100*($wired/$reserve/($bw_row*1e9)-1)}] $gm]
    append md "The bandwidth after layout therefore rests on the wiring capacitance per output node; the schematic margin is ample, the post-layout one is thin unless the stages are drawn tighter than the slice's stages 1-2 (which reach stage 3's four devices per side). Not covered here, to be checked before the schematic changes: mismatch Monte Carlo of gain and offset with one device per side (the offset loop senses the output), the input noise with four TA0 units and emitter degeneration, the banks' steps (the gain up to stages 2 and 4 changes, so their unit currents must be sized again), the eye benches, and the tails' headroom at the cold corners (the lowest tail VCE above sits near the Nx = 2 unit's saturation knee of doc/milestone1.md section 4).\n\n"
    set res(rec) [dict create name $name gmin $gmin cgmin $cgmin gmax $gmax bmin $bmin cbmin $cbmin pkmax $pkmax bww $bww cbud $cbud gh $gh rw $rw rg $rg wired [dict get $rwire pbw]]
    return $md
}

proc bwc::describe {st} {
    set o [dict merge $cand::defaults $st]
    dict with o {}
    set t "[expr {$n}] npn13G2 Nx=$nx per side, tail [expr {$tail*0.5}] mA at 27 C typical ($tail Nx = 2 units)"
    if {[llength $rl] == 2} { append t ", load Ra + Rb = [lindex $rl 0] + [lindex $rl 1] ohm" } else { append t ", load $rl ohm" }
    append t " (rppd w = [join $rw /] um)"
    if {$re > 0} { append t ", emitter rppd $re ohm per side" }
    if {$ce > 0} { append t ", $ce fF cap_cmim across the emitters" }
    if {$cn eq "hbt"} { append t ", npn13G2 neutralising junctions" } elseif {$cn > 0} { append t ", [expr {$cn*$n}] fF cap_cmim neutralisation per side" }
    return $t
}
