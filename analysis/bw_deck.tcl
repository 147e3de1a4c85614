# Bandwidth analysis: deck builders shared by analysis/bw*.tcl.
#
# The amplifier decks use the la netlist as xschem writes it from
# blocks/la/xschem (bench::dut_netlist la), flattened one level: la_core's
# instances sit at the top of the deck, so every stage node (o0 .. o6, outp)
# can be probed by name.  One change, outside the circuit: bus instance and
# node names x[k] become x_k (ngspice's vector syntax reads brackets as an
# index).  la_term, la_bias, la_ta0, the stages, the banks, their code
# drivers (la_drv: replacing them by ideal sources at the rail levels moved
# the bandwidth by 2 %, so they stay) and the offset loop are the schematic's
# own.
package require amtrell

namespace eval bwd {
    variable dir [file join $::amtrell::root build analysis bw]
    variable lib ""       ;# prepared netlist library (path)
    variable core {}      ;# la_core instance lines, at top level
    variable subckts      ;# name -> body text of every subcircuit of the netlist
    array set subckts {}
    # passband: gain = min |H| over 100 MHz - 1 GHz; fmid: one passband
    # frequency (10^8.5 Hz, on every decade grid) for per-stage figures
    variable fmid 316.227766e6
    # zero codes of the banks (la_ac: coarse 2, middle 16, fine 4)
    variable code {c0 0 c1 1 m0 0 m1 0 m2 0 m3 0 m4 1 f0 0 f1 0 f2 1}
}

# Netlist the la block and prepare the library; returns its path.
proc bwd::prepare {} {
    variable dir
    variable lib
    variable core
    variable subckts
    set nd [file join $dir net]
    set f [bench::dut_netlist la $nd]
    set fh [open $f]; set text [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set out "* la netlist for the bandwidth analysis (analysis/bw_deck.tcl)\n"
    set cur ""
    set body {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set cur $name; set body [list $l]; continue }
        if {$cur eq ""} continue
        # X..[k] -> X.._k, n[k] -> n_k (ngspice's vector syntax reads brackets
        # as an index)
        regsub -all {(\S)\[(\d+)\]} $l {\1_\2} l
        lappend body $l
        if {[regexp -nocase {^\.ends} $l]} {
            set subckts($cur) [join $body \n]
            set cur ""
        }
    }
    foreach need {la la_core la_drv la_bias la_ta0 la_term la_loop} {
        if {![info exists subckts($need)]} { error "bwd::prepare: netlist has no subcircuit $need" }
    }
    foreach name [lsort [array names subckts]] {
        if {$name in {la la_core}} continue
        append out $subckts($name) \n\n
    }
    set lib [file join $nd bw_lib.spice]
    set fh [open $lib w]; puts $fh $out; close $fh
    # la_core's instances, ground named 0
    set core {}
    foreach l [lrange [split $subckts(la_core) \n] 1 end-1] {
        if {[string trim $l] eq "" || [string match {\**} $l]} continue
        lappend core [bwd::ground $l]
    }
    return $lib
}

proc bwd::ground {l} { regsub -all {(\s)vss(\s|$)} $l {\10\2} }

# The la top-level instances other than the core: the termination and the
# bias cell (la_bias, transistor level); unused bias outputs are tied to vdd.
proc bwd::periphery {{unused {}}} {
    variable subckts
    set t ""
    foreach l [split $subckts(la) \n] {
        if {[regexp {^XTERM|^XBIAS} $l]} {
            set l [bwd::ground $l]
            foreach u $unused { regsub -all "(\\s)${u}(\\s)" $l {\1vdd\2} l }
            append t $l \n
        }
    }
    return $t
}

# Deck header for a corner dict (corners::make).
proc bwd::header {title c} {
    variable lib
    set h "* $title  [corners::label $c]\n[corners::libs $c]\n.temp [dict get $c temp]\n"
    append h ".option klu reltol=1e-4 itl1=100 itl2=500 itl6=1000\n"
    append h ".include $lib\n"
    return $h
}

# Supply, bank codes, loop enable, output load and the la_ac input driver (a
# 50 ohm source per side with its EMF at vdd - 0.2 V, AC 1 V differential).
# loop 0: the offset loop's switches open (its sense switches off, its
# correction pair at the balanced point); see bwd::chain_deck.
proc bwd::sources {c {loop 1}} {
    variable code
    set v [dict get $c vdd]
    set t "Vvdd vdd 0 $v\nVloop loop_en 0 [expr {$loop ? $v : 0}]\n"
    foreach {b val} $code { append t "V$b $b 0 [expr {$val ? $v : 0}]\n" }
    append t "CLP outp 0 30f\nCLN outn 0 30f\n"
    append t "Vcm cm vdd -0.2\nVd d 0 dc 0 ac 1\nEp sp cm d 0 1\nEn sn cm d 0 -1\nRsp sp inp 50\nRsn sn inn 50\n"
    return $t
}

# Write a deck into build/analysis/bw/<sub>/<name>.sp; returns its path.
proc bwd::deck {sub name text} {
    variable dir
    ngspice::write_deck [file join $dir $sub] $name $text
}

# ---- control-block pieces -------------------------------------------------

# Differential voltage of node pair k: 0..n-1 are o0..o<n-1>, "out" outp/outn,
# "in" inp/inn.
proc bwd::vd {node} {
    switch -- $node {
        in  { return "(v(inp)-v(inn))" }
        out { return "(v(outp)-v(outn))" }
        default { return "(v(${node}p)-v(${node}n))" }
    }
}

# Passband gain and bandwidth of the whole chain plus, per stage, its gain at
# fmid and its own -3 dB frequency (v(out_k)/v(out_k-1) in place).  nodes: the
# list of stage output nodes in order (o0 o1 ... out).  points: per decade.
proc bwd::ctl_ac {nodes {points 30} {fstop 100e9} {perstage 1}} {
    variable fmid
    set t "ac dec $points 100e6 $fstop\n"
    append t "let g = db([bwd::vd out])\nmeas ac gmin min g from=100e6 to=1e9\nlet lim = gmin-3\nlet bw = 0\nlet gl = vecmin(g)\nif gl < lim\nmeas ac bw when g=lim fall=last\nend\n"
    append t "meas ac gmx max g from=1e9 to=$fstop\nlet pk = gmx-gmin\n"
    append t "echo \"RESULT gain \$&gmin\"\necho \"RESULT bw \$&bw\"\necho \"RESULT peak \$&pk\"\n"
    if {$perstage} {
        set prev in
        set k 0
        foreach n $nodes {
            append t "let h = db([bwd::vd $n]/[bwd::vd $prev])\n"
            append t "meas ac sg$k find h at=$fmid\nmeas ac sgm$k min h from=100e6 to=1e9\nlet sl = sgm$k-3\nlet sb$k = 0\nlet hl = vecmin(h)\nif hl < sl\nmeas ac sb$k when h=sl fall=last\nend\n"
            append t "echo \"RESULT sg$k \$&sg$k\"\necho \"RESULT sb$k \$&sb$k\"\n"
            set prev $n
            incr k
        }
    }
    return $t
}

# Supply current.
proc bwd::ctl_idd {} { return "let idd = -i(vvdd)\necho \"RESULT idd \$&idd\"\n" }

# Highest and lowest VCE over a list of {collector emitter} node pairs.
proc bwd::ctl_vce {pairs {tag vce}} {
    set t ""
    set i 0
    foreach p $pairs {
        lassign $p c e
        set ve [expr {$e eq "0" ? "0" : "v($e)"}]
        append t "let vc$i = v($c)-$ve\n"
        incr i
    }
    append t "let ${tag}mx = vc0\nlet ${tag}mn = vc0\n"
    for {set j 1} {$j < $i} {incr j} {
        append t "if vc$j > ${tag}mx\nlet ${tag}mx = vc$j\nend\nif vc$j < ${tag}mn\nlet ${tag}mn = vc$j\nend\n"
    }
    append t "echo \"RESULT ${tag}_max \$&${tag}mx\"\necho \"RESULT ${tag}_min \$&${tag}mn\"\n"
    return $t
}

# Lowest internal VCE (vbe - vbc of the VBIC device, the junctions' own
# voltages: the terminal VCE adds the drops in rc and re, so this bounds it
# from below) over a list of npn paths; read after an AC analysis.
proc bwd::ctl_vcei {paths tag} {
    set t "let $tag = 10\n"
    foreach p $paths {
        append t "let x = @q.${p}.qnpn13g2\[vbe\]-@q.${p}.qnpn13g2\[vbc\]\nif x < $tag\nlet $tag = x\nend\n"
    }
    append t "echo \"RESULT $tag \$&$tag\"\n"
    return $t
}

# Every primitive (npn13G2, rppd and the other kit subcircuits below a list
# of instance lines), flattened, with ngspice's
# hierarchical names (the VBIC device of path xs1.xqa is
# q.xs1.xqa.qnpn13g2, the r3_cmc device of rppd xs1.xrlp is n.xs1.xrlp.nr1),
# and {model path nodes params} where params are the instance's name=value.
# extra: more subcircuit text (candidate stages) to search as well.
proc bwd::flat {lines {extra ""}} {
    variable subckts
    array set sc [array get subckts]
    set cur ""
    foreach l [split $extra \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set cur $name; set body [list $l]; continue }
        if {$cur eq ""} continue
        lappend body $l
        if {[regexp -nocase {^\.ends} $l]} { set sc($cur) [join $body \n]; set cur "" }
    }
    set out {}
    bwd::_walk sc $lines "" {} out
    return $out
}

proc bwd::_walk {scvar lines prefix map outvar} {
    upvar $scvar sc
    upvar $outvar out
    foreach l $lines {
        if {![regexp -nocase {^x} $l]} continue
        set tok [regexp -all -inline {\S+} $l]
        set nodes {}
        set params {}
        foreach t [lrange $tok 1 end] {
            if {[string first = $t] >= 0} { lappend params $t; continue }
            if {[llength $params]} continue
            lappend nodes $t
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set inst [string tolower [lindex $tok 0]]
        set path [expr {$prefix eq "" ? $inst : "$prefix.$inst"}]
        set res {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend res [dict get $map $n] } \
            elseif {$n eq "0"} { lappend res 0 } \
            elseif {$prefix eq ""} { lappend res $n } \
            else { lappend res "$prefix.$n" }
        }
        if {![info exists sc($model)]} {
            lappend out [list $model $path $res $params]
            continue
        }
        set body [split $sc($model) \n]
        set head [regexp -all -inline {\S+} [lindex $body 0]]
        set pins {}
        foreach p [lrange $head 2 end] { if {[string first = $p] >= 0} break; lappend pins $p }
        set m {}
        foreach p $pins r $res { dict set m $p $r }
        bwd::_walk sc [lrange $body 1 end] $path $m out
    }
}

# The stages of a chain, from its flattened primitives: for each output node
# (nodes, o0 .. out) and its input node (inp for the first), the pair
# devices (npn with base on the input and collector on the output; the
# ones whose collector is the n side), their count per side, and the load
# rppds from the p-side output up to vdd (one, or Ra then Rb through a tap).
proc bwd::stages {flat nodes} {
    set out {}
    set prev in
    foreach n $nodes {
        set op [expr {$n eq "out" ? "outp" : "${n}p"}]
        set on [expr {$n eq "out" ? "outn" : "${n}n"}]
        set ip [expr {$prev eq "in" ? "inp" : "${prev}p"}]
        set in_ [expr {$prev eq "in" ? "inn" : "${prev}n"}]
        set pair {}
        set pairb {}
        foreach d $flat {
            lassign $d model path nodes_
            if {$model ne "npn13G2"} continue
            lassign $nodes_ c b e
            if {$c eq $on && $b eq $ip} { lappend pair $path }
            if {$c eq $op && $b eq $in_} { lappend pairb $path }
        }
        # load: rppd from op towards vdd
        set load {}
        set at $op
        for {set hop 0} {$hop < 3 && $at ne "vdd"} {incr hop} {
            set found ""
            foreach d $flat {
                lassign $d model path nodes_
                if {$model ne "rppd"} continue
                lassign $nodes_ a b
                if {$a eq $at && $b ne $at} { set found [list $path $b]; break }
                if {$b eq $at && $a ne $at} { set found [list $path $a]; break }
            }
            if {$found eq ""} break
            lappend load [lindex $found 0]
            set at [lindex $found 1]
        }
        # emitter degeneration of the first pair device: an rppd on its emitter
        set degen ""
        set e0 ""
        foreach d $flat {
            lassign $d model path nodes_
            if {$path eq [lindex $pair 0]} { set e0 [lindex $nodes_ 2] }
        }
        foreach d $flat {
            lassign $d model path nodes_
            if {$model eq "rppd" && $e0 in [lrange $nodes_ 0 1]} { set degen $path; break }
        }
        lappend out [dict create node $n pair $pair pairb $pairb n [llength $pair] load $load degen $degen]
        set prev $n
    }
    return $out
}

# Op figures of each stage's first pair device (the others of the stage are
# copies) and the r_dc of its load rppds; model parameters of the device at
# its instance (re, rbx, rbi at tnom, their temperature exponents, the fixed
# overlap capacitances, rth), its emitter rppd if any.  Read after the AC
# analysis (its operating point).  Results: s<k>_<param>, s<k>_m<param>,
# s<k>_r<j>, s<k>_rdeg, s<k>_icsum (collector current per side, the two
# sides' mean; ic and gm are the two sides' mean as well).
proc bwd::ctl_stage_op {stages} {
    set t ""
    set k 0
    foreach s $stages {
        set d [lindex [dict get $s pair] 0]
        set db [lindex [dict get $s pairb] 0]
        foreach p {ic gm gx cbe cbex cbc cbcx cbep cbcp p vbe vbc} {
            if {$p in {ic gm} && $db ne ""} {
                # the two sides' mean: without the offset loop a residual
                # imbalance of the late stages shifts current between them
                append t "let x = (@q.${d}.qnpn13g2\[$p\]+@q.${db}.qnpn13g2\[$p\])/2\necho \"RESULT s${k}_$p \$&x\"\n"
                continue
            }
            append t "let x = @q.${d}.qnpn13g2\[$p\]\necho \"RESULT s${k}_$p \$&x\"\n"
        }
        foreach p {re rbx rbi rth cbco cbeo xre xrb} {
            append t "let x = @${d}:npn13g2_nx_vbic\[$p\]\necho \"RESULT s${k}_m$p \$&x\"\n"
        }
        append t "let x = 0\n"
        foreach d2 [concat [dict get $s pair] [dict get $s pairb]] { append t "let x = x + @q.${d2}.qnpn13g2\[ic\]\n" }
        append t "let x = x/2\necho \"RESULT s${k}_icsum \$&x\"\n"
        set j 0
        foreach r [dict get $s load] {
            append t "let x = @n.${r}.nr1\[r_dc\]\necho \"RESULT s${k}_r$j \$&x\"\n"
            incr j
        }
        if {[dict get $s degen] ne ""} {
            append t "let x = @n.[dict get $s degen].nr1\[r_dc\]\necho \"RESULT s${k}_rdeg \$&x\"\n"
        } else {
            append t "echo \"RESULT s${k}_rdeg 0\"\n"
        }
        incr k
    }
    return $t
}

# Perturbation: a capacitor per side at every stage output (Cpert<k>p/n,
# 1e-21 F in the deck); ctl_perturb sets them to dc farads (one value, or
# one per node) and repeats the chain AC (per-stage bandwidths sb<k> become
# pb<k>).
proc bwd::perturbers {nodes} {
    set t ""
    set k 0
    foreach n $nodes {
        if {$n eq "out"} { set p outp; set m outn } else { set p ${n}p; set m ${n}n }
        append t "Cpert${k}p $p 0 1e-21\nCpert${k}n $m 0 1e-21\n"
        incr k
    }
    return $t
}

proc bwd::ctl_perturb {nodes dc {points 60} {fstop 200e9}} {
    set t ""
    set k 0
    foreach n $nodes {
        set v [expr {[llength $dc] > 1 ? [lindex $dc $k] : $dc}]
        append t "alter cpert${k}p = $v\nalter cpert${k}n = $v\n"
        incr k
    }
    set a [bwd::ctl_ac $nodes $points $fstop]
    # rename the figures of the repeated run
    set a [string map {"RESULT gain" "RESULT pgain" "RESULT bw" "RESULT pbw" "RESULT peak" "RESULT ppeak" "RESULT sg" "RESULT pg" "RESULT sb" "RESULT pb"} $a]
    append t $a
    set k 0
    foreach n $nodes { append t "alter cpert${k}p = 1e-21\nalter cpert${k}n = 1e-21\n"; incr k }
    return $t
}

# ---- the layout slice (stages 1-2): extraction loss and wiring -------------

# Schematic and extracted slice bandwidth per ci corner, from the slice
# flow's results (build/la/pex/results, make la-slice-pex) or, where that has
# not run, from its committed report blocks/la/doc/slice_signoff.md.
# Returns {source {label {bw_sch bw_ext gain_sch gain_ext} ...}}.
proc bwd::slice_loss {} {
    set rd [file join $::amtrell::root build la pex results]
    set fs [file join $rd la_slice_ac_sch.internal]
    set fr [file join $rd la_slice_ac_rc.internal]
    set out {}
    if {[file readable $fs] && [file readable $fr]} {
        foreach f [list $fs $fr] i {0 1} {
            set fh [open $f]
            foreach l [split [read $fh] \n] {
                if {[regexp {^slice_bw\s+(\S+)\s+(\S+)} $l -> v lab]} { dict set tmp $lab $i $v }
                if {[regexp {^slice_gain\s+(\S+)\s+(\S+)} $l -> v lab]} { dict set tmp $lab g$i $v }
            }
            close $fh
        }
        dict for {lab d} $tmp {
            if {[dict exists $d 0] && [dict exists $d 1]} { dict set out $lab [list [dict get $d 0] [dict get $d 1] [dict get $d g0] [dict get $d g1]] }
        }
        if {[dict size $out]} { return [list "build/la/pex/results (make la-slice-pex)" $out] }
    }
    set md [file join $::amtrell::root blocks la doc slice_signoff.md]
    set fh [open $md]; set text [read $fh]; close $fh
    foreach l [split $text \n] {
        # | corner | gain sch | gain ext | change | BW sch | BW ext | ...
        set c [lmap x [split $l |] {string trim $x}]
        if {[llength $c] > 8 && [regexp {V/} [lindex $c 1]] && [string is double -strict [lindex $c 5]] && [string is double -strict [lindex $c 6]]} {
            dict set out [lindex $c 1] [list [lindex $c 5] [lindex $c 6] [lindex $c 2] [lindex $c 3]]
        }
    }
    if {![dict size $out]} { error "bwd::slice_loss: no slice bandwidth in $md" }
    return [list "blocks/la/doc/slice_signoff.md" $out]
}

# Wiring capacitance per side of the slice's two stage outputs (stage 1:
# the nets on the collectors of the devices whose base is inp/inn; stage 2:
# o2p/o2n), from the extraction without rppd body capacitors
# (build/la/pex/la_slice_rc_nobody.spice).  Per side: every capacitor from
# the net to any other net, the one to its complementary net counted twice
# (it sees the full differential swing).  Returns {source {o1 fF o2 fF}} or
# {none {}} when the extraction has not run.
proc bwd::slice_wiring {} {
    set f [file join $::amtrell::root build la pex la_slice_rc_nobody.spice]
    if {![file readable $f]} { return [list none {}] }
    set fh [open $f]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    set caps {}
    set devs {}
    # nodes joined by wiring resistors are one net (union by name)
    array set up {}
    foreach l [split $text \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^R} [lindex $t 0]] && [llength $t] >= 4} {
            set a [bwd::_root up [lindex $t 1]]; set b [bwd::_root up [lindex $t 2]]
            if {$a ne $b} {
                # the shorter name (the pin or the net's own name) is the root
                if {[string length $a] <= [string length $b]} { set up($b) $a } else { set up($a) $b }
            }
        } elseif {[regexp -nocase {^C} [lindex $t 0]] && [llength $t] >= 4} {
            set v [lindex $t 3]
            if {[regexp {^([0-9.eE+-]+)f$} $v -> m]} { set v [expr {$m*1e-15}] }
            lappend caps [list [lindex $t 1] [lindex $t 2] $v]
        } elseif {[regexp -nocase {^X} [lindex $t 0]] && [lsearch -exact $t npn13G2] == 5} {
            lappend devs [list [lindex $t 1] [lindex $t 2]]
        }
    }
    set o1 {}
    foreach d $devs {
        lassign $d c b
        set b [bwd::_root up $b]
        if {$b eq "inp"} { dict set o1 p [bwd::_root up $c] }
        if {$b eq "inn"} { dict set o1 n [bwd::_root up $c] }
    }
    set caps [lmap c $caps { lassign $c a b v; list [bwd::_root up $a] [bwd::_root up $b] $v }]
    set caps [lmap c $caps { if {[lindex $c 0] eq [lindex $c 1]} continue; set c }]
    if {![dict exists $o1 p] || ![dict exists $o1 n]} { return [list none {}] }
    set out {}
    foreach {node p n} [list o1 [dict get $o1 p] [dict get $o1 n] o2 o2p o2n] {
        set sum 0.0
        foreach side [list $p $n] other [list $n $p] {
            foreach c $caps {
                lassign $c a b v
                if {$a ne $side && $b ne $side} continue
                set x [expr {$a eq $side ? $b : $a}]
                set sum [expr {$sum + ($x eq $other ? 2.0 : 1.0) * $v}]
            }
        }
        dict set out $node [expr {$sum / 2.0}]
    }
    return [list "build/la/pex/la_slice_rc_nobody.spice" $out]
}

proc bwd::_root {var n} {
    upvar $var up
    # terminal and network nodes carry a suffix (.t0, .n0) on their net's name
    while {[info exists up($n)]} { set n $up($n) }
    return $n
}

# Body capacitance of rppd geometries (both terminals on one node, the
# substrate terminal at ground): {w l} -> farads.  One small deck.
proc bwd::rppd_body {sub geoms c} {
    set t "* rppd body capacitance\n[corners::libs $c]\n.temp [dict get $c temp]\n"
    set i 0
    foreach g $geoms {
        lassign $g w l
        append t "XR$i a$i a$i 0 rppd w=$w l=$l m=1 b=0\nV$i a$i 0 dc 0 ac 1\n"
        incr i
    }
    append t ".control\nac lin 1 1e9 1e9\n"
    for {set j 0} {$j < $i} {incr j} { append t "let c = imag(-i(v$j))/(2*pi*1e9)\necho \"RESULT c$j \$&c\"\n" }
    append t "quit\n.endc\n"
    set r [ngspice::run [bwd::deck $sub rppd_body $t]]
    set out {}
    set j 0
    foreach g $geoms { dict set out $g [dict get $r c$j]; incr j }
    return $out
}

# {w l} of an rppd from its flattened entry.
proc bwd::geom {entry} {
    set w ""; set l ""
    foreach p [lindex $entry 3] {
        regexp -nocase {^w=(\S+)} $p -> w
        regexp -nocase {^l=(\S+)} $p -> l
    }
    return [list $w $l]
}

# ---- chains ------------------------------------------------------------------
# A chain is a dict: tag, lines (core instance lines at top level), sub
# (extra subcircuit text), unused (la_bias outputs tied off), nodes (stage
# outputs o0 .. out), types (the subcircuit of each stage, TA0 first).

proc bwd::baseline {} {
    variable core
    set types {}
    foreach k {TA0 S1 S2 S3 S4 S5 S6 S7} {
        foreach l $core {
            if {[regexp "^X$k\\s" $l]} { lappend types [lindex [regexp -all -inline {\S+} $l] end] }
        }
    }
    return [dict create tag la lines $core sub "" unused {} nodes {o0 o1 o2 o3 o4 o5 o6 out} types $types]
}

# Full amplifier deck of a chain at corner c with control text ctl;
# pert: add the perturbation capacitors; loop: 1 closed (as la_ac), 0 open.
# The corner grids run with the loop open (one design against another; the
# loop's sense switches then leave the outputs); the recommended design runs
# closed as well, at four corners, and the two are compared there.
proc bwd::chain_deck {sub name ch c ctl {pert 0} {loop 1}} {
    set t [bwd::header [dict get $ch tag] $c]
    append t [dict get $ch sub] \n [join [dict get $ch lines] \n] \n [bwd::periphery [dict get $ch unused]] [bwd::sources $c $loop]
    if {$pert} { append t [bwd::perturbers [dict get $ch nodes]] }
    append t ".control\n$ctl\nquit\n.endc\n"
    return [bwd::deck $sub $name $t]
}

proc bwd::chain_flat {ch} {
    return [bwd::flat [concat [dict get $ch lines] [split [bwd::periphery [dict get $ch unused]] \n]] [dict get $ch sub]]
}

# ---- running ---------------------------------------------------------------
# The npn13G2 self-heating models make a fresh operating point chaotic at
# the cold corners (blocks/la/retry.tcl, doc/milestone1.md): the first Newton
# step meets a NaN and every homotopy fails, while the same circuit follows
# a temperature sweep from 27 C down to -40 C point by point.  So a deck
# below 0 C gets its operating point by continuation first: a sweep copy
# sweeps the temperature from 27 C to the deck's (dc temp, ten steps), and
# the last point's node voltages go into the deck as .nodeset (nodes a
# source drives excepted).  A deck that fails, reports no number or an
# amplifier gain under 30 dB (a latched chain) runs again with its
# temperature moved by 0.07 or 0.13 K (0.03-0.06 % of kT) and its input DC by
# a few uV, or by continuation if it has not had that.  Every retry is
# listed in bwd::retries.
namespace eval bwd {
    variable retries {}
    variable nudges {{0.07 2.7e-6} {-0.07 -4.1e-6} {0.13 6.3e-6} {-0.13 -8.9e-6}}
}

proc bwd::variant {text v} {
    lassign $v dt dv
    if {[regexp -line {^\.temp (\S+)$} $text -> t]} {
        regsub -line {^\.temp \S+$} $text ".temp [format %.2f [expr {$t + $dt}]]" text
    }
    regsub -line {^Vd d 0 dc 0 } $text "Vd d 0 dc $dv " text
    return $text
}

proc bwd::temp_of {text} {
    if {[regexp -line {^\.temp (\S+)$} $text -> t]} { return $t }
    return 27
}

# The continuation sweep of a deck: same circuit, its control block a
# temperature sweep from 27 C written as an ASCII raw file.
proc bwd::sweep {deck} {
    set fh [open $deck]; set t [read $fh]; close $fh
    set T [bwd::temp_of $t]
    set raw [file rootname $deck]_cont.raw
    set step [expr {($T - 27.0) / 10.0}]
    set ctl [expr {abs($step) < 1e-9 ? "op" : "dc temp 27 $T $step"}]
    regsub {(?s)\.control.*\.endc} $t ".control\nset filetype=ascii\n$ctl\nwrite [file tail $raw]\necho \"RESULT ok 1\"\nquit\n.endc" t
    set h [file rootname $deck]_cont.sp
    set fh [open $h w]; puts -nonewline $fh $t; close $fh
    return [list $h $raw]
}

# The deck with the sweep's last point as .nodeset.
proc bwd::with_nodeset {deck raw} {
    set fh [open $raw]; set lines [split [read $fh] \n]; close $fh
    set nv 0
    foreach l $lines { if {[regexp {^No\. Variables:\s*(\d+)} $l -> nv]} break }
    set vi [lsearch -exact $lines Variables:]
    set di [lsearch -exact $lines Values:]
    set names {}
    for {set i 1} {$i <= $nv} {incr i} { lappend names [lindex [split [lindex $lines $vi+$i] \t] 2] }
    set vals {}
    foreach l [lrange $lines $di+1 end] {
        set x [string trim $l]
        if {$x eq ""} continue
        lappend vals [lindex [split $x \t] end]
    }
    set last [lrange $vals end-[expr {$nv-1}] end]
    set fh [open $deck]; set t [read $fh]; close $fh
    # nodes a source drives are left free
    set driven {}
    foreach l [split $t \n] {
        if {[regexp -nocase {^[VE]\S*\s+(\S+)\s+(\S+)} $l -> a b]} { lappend driven [string tolower $a] [string tolower $b] }
    }
    set ns ""
    foreach n $names v $last {
        if {![regexp {^v\((.*)\)$} $n -> node]} continue
        if {$node in $driven} continue
        append ns ".nodeset v($node)=$v\n"
    }
    regsub {\n\.control} $t "\n$ns.control" t
    set d [file rootname $deck]_ns.sp
    set fh [open $d w]; puts -nonewline $fh $t; close $fh
    return $d
}

# Run decks; returns their result dicts in order.  mingain: the least
# believable amplifier gain (dB); a negative value accepts any converged deck
# (a stage bench without a working point reports it).
proc bwd::run {decks {mingain 30}} {
    variable retries
    variable nudges
    set res [dict create]
    set plan [dict create]
    foreach d $decks {
        set fh [open $d]; set t [read $fh]; close $fh
        # cold amplifier decks start from the continuation, the others try
        # as they are first
        # (at 27 C and above the nodesets slow the operating point down, so
        # there the continuation comes after two nudges)
        set nl [lmap n $nudges { list nudge $n }]
        set steps [list plain {*}[lrange $nl 0 1] cont {*}[lrange $nl 2 end]]
        if {[bwd::temp_of $t] < 0 && $mingain > 0} { set steps [list cont plain {*}$nl] }
        dict set plan $d $steps
    }
    while {[dict size $plan]} {
        set run {}
        set sweeps {}
        dict for {d steps} $plan {
            set s [lindex $steps 0]
            switch -- [lindex $s 0] {
                plain { dict set run $d $d }
                cont { dict set sweeps $d [bwd::sweep $d] }
                nudge {
                    set fh [open $d]; set t [read $fh]; close $fh
                    set rd [file rootname $d]_n[lsearch -exact $nudges [lindex $s 1]].sp
                    set fh [open $rd w]; puts -nonewline $fh [bwd::variant $t [lindex $s 1]]; close $fh
                    dict set run $d $rd
                }
            }
        }
        if {[dict size $sweeps]} {
            set hd [dict keys $sweeps]
            set hout [bwd::_many [lmap d $hd { lindex [dict get $sweeps $d] 0 }]]
            foreach d $hd r $hout {
                if {$r ne ""} { dict set run $d [bwd::with_nodeset $d [lindex [dict get $sweeps $d] 1]] }
            }
        }
        set rd [dict keys $run]
        set outs [bwd::_many [lmap d $rd { dict get $run $d }]]
        foreach d $rd r $outs {
            set bad [expr {$r eq "" || ([dict exists $r gain] && [dict get $r gain] < $mingain) || ($mingain > 0 && [dict exists $r bw] && [dict get $r bw] <= 0)}]
            if {!$bad} {
                dict set res $d $r
                set s [lindex [dict get $plan $d] 0]
                if {[lindex $s 0] ne "plain"} { lappend retries [list [file tail $d] [lindex $s 0] {*}[lindex $s 1]] }
                dict unset plan $d
            }
        }
        # whatever is left moves to its next step
        dict for {d steps} $plan {
            set steps [lrange $steps 1 end]
            if {![llength $steps]} { error "bwd::run: no operating point for $d after continuation and every nudge" }
            dict set plan $d $steps
        }
    }
    return [lmap d $decks { dict get $res $d }]
}

# ngspice::run_many in its tolerant form: a failed deck gives "" in its
# place and the others keep their results.
proc bwd::_many {decks} { ngspice::run_many $decks 1 }

# The highest wiring resistance at each npn13G2 terminal in the slice, from
# its report (blocks/la/doc/slice_signoff.md): "collector 35.2 ohm, ...".
proc bwd::slice_termr {} {
    set md [file join $::amtrell::root blocks la doc slice_signoff.md]
    set fh [open $md]; set text [read $fh]; close $fh
    set out {}
    foreach l [split $text \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[llength $c] == 6 && [lindex $c 1] in {collector base emitter} && [string is double -strict [lindex $c 4]]} {
            lappend out "[lindex $c 1] [lindex $c 4] ohm"
        }
    }
    return [join $out ", "]
}
