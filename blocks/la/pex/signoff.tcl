# Report and planted fault of the slice sign-off (sourced by slice_pex.tcl).

proc spx::fmt {v {d 3}} { format %.${d}g $v }
proc spx::load {f} { if {[file exists $f]} { pex::slurp $f } else { return "" } }

# ------------------------------------------------------------ fault
# A capacitor from o2p to vss in a copy of the extracted netlist, sized by
# secant steps on 1/bandwidth at the corner with the most margin so that the
# bandwidth lands just under the budget; a second copy just above it.  The
# budget check must flag the first at that corner and not the second.
proc spx::fault_net {c {src ""}} {
    variable build
    if {$src eq ""} { set src [file join $build la_slice_rc.spice] }
    set f [file join $build fault [format la_slice_c%.4gf.spice [expr {$c * 1e15}]]]
    set out {}; set in 0; set done 0
    foreach l [split [pex::slurp $src] \n] {
        if {[regexp -nocase {^\.subckt\s+la_slice\s} $l]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $l]} { lappend out "Cfault o2p vss [format %.6g $c]"; set in 0; set done 1 }
        lappend out $l
    }
    if {!$done} { error "fault: no subcircuit la_slice in $src" }
    pex::spit $f [join $out \n]
    return $f
}
# One copy, capacitance c on o2p, through the budget check at every ci
# corner: {bandwidth at corner best, flagged there, the corners flagged}.
proc spx::fault_case {c src best bud out tag must} {
    puts "fault: o2p + [spx::fmt [expr {$c*1e15}] 4] fF ($must be flagged at $best):"
    set r [spx::run $out [spec::corner_set ci] [spx::fault_net $c $src]]
    set u [spx::check $r $bud " ($tag)"]
    list [dict get $r $best slice_bw] [expr {$best in $u}] $u
}
proc spx::fault {} {
    variable build; variable fault
    set t0 [clock milliseconds]
    set bud [spx::budget]
    set b [dict get $bud slice_bw]
    # planted on the extracted netlist at its corner of most margin; while
    # no extracted corner meets the budget, on the schematic netlist at the
    # corner where it does, so that a capacitance can sit on either side
    set src [file join $build la_slice_rc.spice]
    set which extracted
    foreach {net out} [list $src la_slice_ac_rc [lindex [spx::pins] 0] la_slice_ac_sch] {
        set rc [spx::results $out]
        set best ""; set bm -1e99
        dict for {lab v} $rc {
            set m [expr {[dict get $v slice_bw] - $b}]
            if {$m > $bm} { set bm $m; set best $lab }
        }
        set src $net
        if {$bm > 0} break
        set which schematic
    }
    set corner ""
    foreach c [spec::corner_set ci] {
        set c [dict replace $c vdd [lindex [dict get [bench::datasheet la:la_slice] parameters la_slice_ac conditions vdd enumerate] 0]]
        if {[corners::label $c] eq $best} { set corner $c }
    }
    if {$corner eq ""} { error "fault: corner $best not in the ci set" }
    file delete -force [file join $build fault]
    set band [dict get $fault band]
    set res [dict create corner $best netlist $which budget $b bw0 [dict get $rc $best slice_bw] margin $bm]
    if {$bm <= 0} {
        # nothing can sit inside the budget: the check must still flag an
        # added capacitance (a small one), and the inside case is reported
        # as impossible
        set cout 1e-15; set cin ""; set steps {}
    } else {
        # secant on 1/bw(C) toward 1/budget, a fixed number of steps
        set pts [list [list 0.0 [dict get $rc $best slice_bw]]]
        set c 10e-15
        set steps {}
        for {set i 0} {$i < [dict get $fault steps]} {incr i} {
            set r [spx::run la_slice_fault_step [list $corner] [spx::fault_net $c $src]]
            set bw [dict get $r $best slice_bw]
            lappend pts [list $c $bw]; lappend steps [list $c $bw]
            if {abs($bw - $b) / $b < $band / 4} break
            lassign [lindex $pts end-1] c0 bw0; lassign [lindex $pts end] c1 bw1
            set s [expr {(1.0/$bw1 - 1.0/$bw0) / ($c1 - $c0)}]
            if {$s <= 0} { error "fault: the bandwidth does not fall with the output capacitance ($steps)" }
            set c [expr {max(0.0, $c1 + (1.0/$b - 1.0/$bw1) / $s)}]
        }
        # local slope of the bandwidth, then half the band either side
        lassign [lindex $pts end-1] c0 bw0; lassign [lindex $pts end] c1 bw1
        set dbw [expr {($bw1 - $bw0) / ($c1 - $c0)}]
        set cstar [expr {$c1 + ($b - $bw1) / $dbw}]
        set dc [expr {abs($band / 2 * $b / $dbw)}]
        set cout [expr {$cstar + $dc}]; set cin [expr {max(0.0, $cstar - $dc)}]
    }
    dict set res steps $steps
    # the budget check on both copies, every ci corner
    lassign [spx::fault_case $cout $src $best $bud la_slice_ac_fault fault must] bw f u
    set res [dict merge $res [dict create cout $cout bw_out $bw flagged $f unmet_out $u]]
    if {$cin ne ""} {
        lassign [spx::fault_case $cin $src $best $bud la_slice_ac_inside inside "must not"] bw f u
        set res [dict merge $res [dict create cin $cin bw_in $bw inside_flagged $f unmet_in $u]]
    }
    dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    pex::spit [file join $build fault.txt] $res
    spx::report
    if {![dict get $res flagged]} { error "fault: the budget check did not flag the o2p capacitance at $best" }
    if {$cin ne "" && [dict get $res inside_flagged]} { error "fault: the budget check flagged the capacitance inside the budget at $best" }
    puts [format "fault: caught at %s (%.3f GHz against %.3f GHz)%s, %.1f s" $best [dict get $res bw_out] $b \
        [expr {$cin ne "" ? [format "; %.4g fF inside not flagged (%.3f GHz)" [expr {$cin*1e15}] [dict get $res bw_in]] : "; vacuous: no corner meets the budget (best margin [format %.3f $bm] GHz), no capacitance can be inside it"}] [dict get $res seconds]]
}

# ------------------------------------------------------------ report
proc spx::report {} {
    variable build; variable layout; variable doc
    set bud [spx::budget]
    set ex [spx::load [file join $build extract.txt]]
    if {$ex eq ""} { error "report: no extraction summary (run extract)" }
    set sch [spx::results la_slice_ac_sch]
    set rc [spx::results la_slice_ac_rc]
    set b [dict get $bud slice_bw]
    set unmet [spx::check $rc $bud]
    set md "# LA layout slice: post-layout sign-off\n\n"
    append md "Written by `make la-slice-pex` (blocks/la/pex/slice_pex.tcl) from the layout, the schematic, the specification and the results under build/la/pex; do not edit.  "
    append md "Slice: blocks/la/xschem/la_slice.sch (stages 1 and 2, one middle-bank unit on stage 2's taps with the bank reference, stage 3 as stage 2's load).  "
    append md "Layout: [dict get $ex source].\n\n"
    # layout checks
    append md "## Layout checks\n\n"
    set so [spx::load [file join $layout results signoff.txt]]
    if {$so eq ""} {
        append md "No build/la/layout/results/signoff.txt: DRC, LVS, guard-ring and finger results not available to this report.\n\n"
    } else {
        append md "From build/la/layout/results/signoff.txt:\n\n| check | verdict | details |\n|---|---|---|\n"
        foreach l [split [string trim $so] \n] {
            if {[string trim $l] eq ""} continue
            set words [lrange $l 1 end]
            set i [lsearch -regexp $words {^(PASS|FAIL|caught|MISSED)$}]
            set verdict [expr {$i < 0 ? "" : [lindex $words $i]}]
            if {$i >= 0} { set words [lreplace $words $i $i] }
            append md "| [lindex $l 0] | $verdict | [join $words { }] |\n"
        }
        append md \n
    }
    # budget
    append md "## Bandwidth budget of the slice\n\n"
    append md "The specification's bandwidth row `bw` asks [dict get $bud bw] [dict get $bud unit] of the whole amplifier at 1.35 V.  "
    append md "The amplifier's signal chain (la_core, from its inputs to its outputs) has n = [dict get $bud n] stages: [join [dict get $bud chain] {, }].  "
    append md "For n equal first-order stages BW_n = BW_1 sqrt(2^(1/n) - 1), so each stage needs BW_1 = [dict get $bud bw] / sqrt(2^(1/[dict get $bud n]) - 1) = [format %.2f [dict get $bud bw1]] GHz.  "
    append md "The slice's path from inp/inn to o2p/o2n has m = [dict get $bud m] of them ([join [dict get $bud slice] {, }]), so its budget is "
    append md "BW_1 sqrt(2^(1/[dict get $bud m]) - 1) = **[format %.2f $b] GHz**, to be reached after extraction at every ci corner.  "
    append md "The specification has no place for derived figures, so the flow computes this from the `bw` row and the netlist at every run.\n\n"
    # gain and bandwidth
    append md "## Gain and bandwidth, schematic versus extracted\n\n"
    append md "Bench blocks/la/cace/templates/la_slice_ac.sch, datasheet blocks/la/cace/la_slice.yaml (parameter la_slice_ac), the same bench on both netlists (runner option -dut).  "
    append md "VDD 1.35 V at every corner of the specification's ci set (the datasheet pins vdd to 1.35 V; the ci entries at 1.5 and 1.65 V run at 1.35 V with their process corners and temperature).  "
    append md "Gain: the minimum of |v(o2p) - v(o2n)| over 100 MHz - 1 GHz for a 1 V differential input at inp/inn; bandwidth: the highest frequency where |H| crosses 3 dB under that gain.\n\n"
    append md "| corner | gain sch (dB) | gain ext (dB) | change (dB) | BW sch (GHz) | BW ext (GHz) | change | budget (GHz) | extracted against budget |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {lab v} $rc {
        set s [dict get $sch $lab]
        set gs [dict get $s slice_gain]; set gr [dict get $v slice_gain]
        set bs [dict get $s slice_bw]; set br [dict get $v slice_bw]
        set verdict [expr {$br >= $b ? "met" : "**UNMET**"}]
        append md [format "| %s | %.2f | %.2f | %+.2f | %.2f | %.2f | %+.1f %% | %.2f | %s (%+.1f %%) |\n" $lab $gs $gr [expr {$gr-$gs}] $bs $br [expr {100*($br-$bs)/$bs}] $b $verdict [expr {100*($br-$b)/$b}]]
    }
    append md "\n"
    if {[llength $unmet]} {
        append md "The extracted slice misses its budget at [llength $unmet] of [dict size $rc] corners (the flow prints an `UNMET slice_bw` line for each).  "
        set ns [llength [lmap {lab v} $sch {expr {[dict get $v slice_bw] < $b ? $lab : [continue]}}]]
        append md "The schematic itself is under the budget at $ns of them: the budget assumes [dict get $bud n] equal stages, and stages 1-2 as loaded in the slice are slower than that average.\n\n"
    }
    append md "Operating point at each corner (schematic netlist; the extracted one in brackets): input common mode from the front-end replica, bias currents delivered by la_bias, stage 2 output common mode.\n\n"
    append md "| corner | inp/inn common mode (V) | ib_s1 (uA) | ib_s2 (uA) | ib_s3 (uA) | ib_bm (uA) | o2 common mode (V) |\n|---|---|---|---|---|---|---|\n"
    dict for {lab v} $sch {
        set r [dict get $rc $lab]
        append md [format "| %s | %.4f | %.1f | %.1f | %.1f | %.1f | %.4f (%.4f) |\n" $lab [dict get $v slice_vcm] [dict get $v slice_ib_s1] [dict get $v slice_ib_s2] [dict get $v slice_ib_s3] [dict get $v slice_ib_bm] [dict get $v slice_vo2] [dict get $r slice_vo2]]
    }
    append md "\nBench: the transistor-level la_bias cell (the amplifier's own) feeds ib_s1..ib_s3 and ib_bm and the load stage's ib_s4, its other outputs sit on sources at the ib_s1 diode voltage; a replica of the amplifier's front end (la_term, la_ta0, the coarse bank at its zero code, the offset loop at balance, biased by the same la_bias, fed from 50 ohm sources at VDD - 0.2 V) sets the input common mode to TA0's output common mode; the differential AC is ideal at inp/inn; the unit code steers the middle-bank unit to x2p; stage 3 drives a la_gs4 stage as inside the amplifier.\n\n"
    append md [spx::report_terminals $ex]
    append md [spx::report_extraction $ex]
    append md [spx::report_fault]
    pex::spit $doc $md
    puts "report: [file tail $doc] written ([llength $unmet] UNMET)"
}

proc spx::report_terminals {ex} {
    set tr [dict get $ex terminals]
    set md "## Wiring resistance at the npn13G2 terminals\n\n"
    append md "Every contact of every npn13G2 (emitter window, base and collector bar contacts) is a node of the extracted RC network, and each device sits on its own terminal nodes (blocks/common/layout/pex.tcl explains how; Magic's extresist alone ties all three terminals to the root node of their nets).  "
    append md "Below, the effective resistance of the wiring from each terminal node to the pin of its net, solved from the extracted resistors (substrate resistors included); on a net without a pin, to the net's root node, and for the root terminal itself to the nearest other terminal.  "
    append md "A terminal with several contacts (the two emitters of an Nx = 2 device, base or collector bars on both sides) is one node: its contacts are joined there, so the metal between them carries no resistance.  "
    append md "Dummies (all terminals on one net) are left out.  The flow fails if a terminal node has no resistor or zero resistance to its reference.\n\n"
    set rows ""
    foreach g [lsort -integer [dict keys $tr]] {
        set d [dict get $tr $g]
        set nets [dict get $ex devinfo $g nets]
        set row "| zq[format %03d $g] | [dict get $nets c] / [dict get $nets b] / [dict get $nets e] |"
        foreach k {c b e} {
            lassign [dict get $d $k] node ref r note
            append row " [format %.3g $r] ($ref) |"
        }
        append rows "$row\n"
    }
    append md "| terminal | devices | lowest (ohm) | highest (ohm) |\n|---|---|---|---|\n"
    set range [pex::terminal_range $tr]
    foreach {k name} {c collector b base e emitter} {
        if {[dict exists $range $k]} {
            lassign [dict get $range $k] lo hi n
            append md "| $name | $n | [format %.3g $lo] | [format %.3g $hi] |\n"
        }
    }
    append md "\n| device | nets c / b / e | collector R (ohm, to) | base R (ohm, to) | emitter R (ohm, to) |\n|---|---|---|---|---|\n$rows\n"
    return $md
}

proc spx::report_extraction {ex} {
    set cmp [dict get $ex compare]
    set md "## Extraction\n\n"
    append md "Magic [lindex [split [exec magic --version] \n] 0] with the kit's tech files patched at run time (blocks/common/layout/techpatch.tcl, kit_workarounds.md), flat copy of the layout, `extract all`, `extresist all` (tolerance 10), ext2spice with every R and C kept (no threshold); [dict get $ex seconds] s.  "
    append md "Result: [dict get $ex net], subcircuit [dict get $ex cell] with the schematic's pins in the schematic's order.\n\n"
    append md "- npn13G2: [dict get $ex devices] extracted, [dict get $ex dummies] of them dummies; active devices by Nx: extracted {[dict get $cmp npn]}"
    if {[dict exists $cmp npn_sch]} { append md ", schematic {[dict get $cmp npn_sch]}" }
    append md ".\n"
    append md "- rppd: extracted {[dict get $cmp rppd]}"
    if {[dict exists $cmp rppd_sch]} { append md ", schematic {[dict get $cmp rppd_sch]}[expr {[dict get $cmp rppd_same] ? "" : " (sizes differ: the simulation uses the extracted ones)"}]" }
    append md ".\n"
    append md "- Floating emitter (kit_workarounds K5): the patched tech connects the emitter window to metal1; every emitter contact is checked to be on the net Magic gives the device's emitter.\n"
    append md "- le/we (K6): patched device line; every extracted npn13G2 is checked for le = 0.9 um, we = 0.07 um.\n"
    append md "- Nx (K15): Magic writes one device per base region whatever its emitter count; the flow counts the emitter windows of each base region and writes Nx.\n"
    append md "- Collector/base labels (K7): the layout uses the project's own npn drawing (amt::npn), not the kit generator; each base and collector contact is checked to be on the net Magic gives the device's base or collector, so a swap fails the extraction.\n"
    append md "- Base region corners: the npn13G2 base drawing has 45-degree corners, at which extresist cannot find the device (\"Bad Device Location\"); the flat copy has them cut square inside the base; total extracted capacitance as drawn [format %.4g [expr {[dict get $ex cap_drawn]*1e15}]] fF, with the corners cut [format %.4g [expr {[dict get $ex cap_cut]*1e15}]] fF ([format %+.2f [expr {100*([dict get $ex cap_cut]/[dict get $ex cap_drawn]-1)}]] %).\n"
    append md "- Capacitance: extresist gives each node of a net's resistor network a share of the net's substrate capacitance plus its coupling capacitances moved to the substrate, and ext2spice writes those on top of the net's lumped substrate and coupling capacitances, which it keeps (a known behaviour of Magic 8.3, upstream issue 550): its RC netlist holds [format %.4g [expr {[dict get $ex cap_raw]*1e15}]] fF against [format %.4g [expr {[dict get $ex cap_cut]*1e15}]] fF extracted.  The flow gives each such net its extracted substrate capacitance, shared over the network's nodes in proportion to extresist's node capacitances, and keeps the coupling capacitances between the nets as extracted; the netlist then holds [format %.4g [expr {[dict get $ex cap_net]*1e15}]] fF (checked equal to the extraction within 0.1 %).\n"
    append md "- [dict get $ex labels] contacts labelled; [dict get $ex ports_added] nets without a pin were given one of those labels as a port so that extresist extracts their network; Magic's own \"Missing terminal connection\" notes ([dict get $ex missing_term]) are its failed search for the npn13G2 terminals, which the labels replace.\n"
    append md "- rppd body capacitance: Magic writes each rppd body as a node tied to nothing but capacitors ([dict get $ex rppd_bodies] bodies, [dict get $ex body_caps] capacitors, [format %.3g [expr {[dict get $ex body_cap]*1e15}]] fF in all).  "
    append md "They are kept: each is split half and half onto the two terminals of its resistor (as the model splits its own area and perimeter capacitance), and every rppd runs with postsim=1, which takes out of the model the body capacitance and the head resistance that the extraction brings (resistors_mod.lib).\n"
    set f [file join $spx::build results la_slice_ac_rc_nobody.internal]
    if {[file exists $f]} {
        set alt [spx::results la_slice_ac_rc_nobody]
        set rc [spx::results la_slice_ac_rc]
        dict for {lab v} $alt {
            if {![dict exists $rc $lab]} continue
            set r [dict get $rc $lab]
            append md [format "- The alternative (Magic's body capacitors dropped, rppd at postsim=0 with its own body capacitance and head resistance), same extraction, %s: gain %.2f dB, bandwidth %.2f GHz, against %.2f dB and %.2f GHz with the handling above." \
                $lab [dict get $v slice_gain] [dict get $v slice_bw] [dict get $r slice_gain] [dict get $r slice_bw]]
            set f2 [file join $spx::build results la_slice_ac_sch_postsim.internal]
            if {[file exists $f2]} {
                set ps [dict get [spx::results la_slice_ac_sch_postsim] $lab]
                set s [dict get [spx::results la_slice_ac_sch] $lab]
                append md [format "  The switch alone, on the schematic netlist: gain %.2f dB, bandwidth %.2f GHz (%.2f dB and %.2f GHz at postsim=0): the gain change in the table above is the head resistance that postsim=1 takes out of the model, not the layout." \
                    [dict get $ps slice_gain] [dict get $ps slice_bw] [dict get $s slice_gain] [dict get $s slice_bw]]
            }
            append md \n
        }
    }
    append md \n[spx::report_caps]
    return $md
}

# The largest extracted capacitances (to the substrate, and between nets).
proc spx::report_caps {} {
    variable build
    set f [glob -nocomplain [file join $build work *_lab.ext]]
    if {[llength $f] != 1} { return "" }
    set gnd {}; set cpl {}
    foreach l [split [pex::slurp [lindex $f 0]] \n] {
        if {[regexp {^(node|substrate) "([^"]*)" \S+ (\S+) } $l -> - n v]} { lappend gnd [list $n $v] }
        if {[regexp {^cap "([^"]*)" "([^"]*)" (\S+)} $l -> a b v]} { lappend cpl [list "$a - $b" $v] }
    }
    set md "Largest extracted capacitances (nets named zq<device><e|b|c>0 are internal nets, named after a device terminal on them):\n\n| to substrate | fF | between nets | fF |\n|---|---|---|---|\n"
    set gnd [lrange [lsort -real -decreasing -index 1 $gnd] 0 7]
    set cpl [lrange [lsort -real -decreasing -index 1 $cpl] 0 7]
    foreach a $gnd b $cpl {
        append md [format "| %s | %s | %s | %s |\n" [lindex $a 0] [expr {$a eq "" ? "" : [format %.2f [expr {[lindex $a 1]/1000.0}]]}] \
            [lindex $b 0] [expr {$b eq "" ? "" : [format %.2f [expr {[lindex $b 1]/1000.0}]]}]]
    }
    return $md\n
}

proc spx::report_fault {} {
    variable build
    set f [spx::load [file join $build fault.txt]]
    if {$f eq "" || [file mtime [file join $build fault.txt]] < [file mtime [file join $build extract.txt]]} {
        return "## Planted fault\n\nNot run on this extraction (make la-slice-pex-fault).\n"
    }
    set md "## Planted fault (make la-slice-pex-fault)\n\n"
    set b [dict get $f budget]
    if {[dict get $f netlist] eq "extracted"} {
        append md "A capacitor from o2p to vss in a copy of the extracted netlist, at the corner with the most margin ([dict get $f corner]: [format %.3f [dict get $f bw0]] GHz against [format %.3f $b] GHz).  "
    } else {
        append md "The extracted slice misses the budget at every ci corner, so no capacitance on it can land just past or just inside the budget; the fault is planted on a copy of the schematic netlist (the same bench and the same budget check), at the corner where that one has the most margin ([dict get $f corner]: [format %.3f [dict get $f bw0]] GHz against [format %.3f $b] GHz).  It moves to the extracted netlist by itself once an extracted corner meets the budget.  "
    }
    if {[dict exists $f cin]} {
        append md "Its size comes from [llength [dict get $f steps]] secant steps on 1/bandwidth (fixed at most [dict get $spx::fault steps]): "
        append md [join [lmap s [dict get $f steps] {format "%.3g fF -> %.3f GHz" [expr {[lindex $s 0]*1e15}] [lindex $s 1]}] ", "]
        append md ", then half of a [format %g [expr {100*[dict get $spx::fault band]}]] % band either side of the budget.\n\n"
        append md "| copy | o2p capacitor (fF) | bandwidth at [dict get $f corner] (GHz) | budget check there | must |\n|---|---|---|---|---|\n"
        append md [format "| fault | %.4g | %.3f | %s | be flagged |\n" [expr {[dict get $f cout]*1e15}] [dict get $f bw_out] [expr {[dict get $f flagged] ? "flagged (UNMET)" : "NOT flagged"}]]
        append md [format "| inside | %.4g | %.3f | %s | not be flagged |\n" [expr {[dict get $f cin]*1e15}] [dict get $f bw_in] [expr {[dict get $f inside_flagged] ? "FLAGGED" : "not flagged"}]]
    } else {
        append md "Neither netlist meets the budget at any ci corner (best margin [format %.3f [dict get $f margin]] GHz), so no capacitance can be sized to land just past it, and none can be inside it.  The check flags the copy with [format %.3g [expr {[dict get $f cout]*1e15}]] fF ([format %.3f [dict get $f bw_out]] GHz): [expr {[dict get $f flagged] ? "flagged" : "NOT flagged"}].\n"
    }
    append md [format "\nFault run: %.1f s.\n" [dict get $f seconds]]
    return $md
}
