# Section 2: where the gain spread comes from.  The amplifier of la_core
# over hbt {typ,bcs,wcs} x res {typ,bcs,wcs} x -40/27/125 C at 1.35 V (cap
# wcs, mos ss: the candidates' grid, so that this grid is also the present
# design's row in section 4).  Each stage's gain at 316 MHz is split, from
# its own operating point, into exact factors:
#   A = (Ic R / VT)  x  (gm VT / Ic)  x  (A / (gm R))
#       ideal gm R      self-heating     emitter and base resistance, loading
# and the first again into the bias current Ic, the load R and 1/VT (a PTAT
# current over an rppd holds Ic R / VT when the load and the reference are
# the same rppd).  Then the mechanisms are switched one at a time at the two
# extreme corners: self-heating off in the stage devices, the HBT corner's
# re and rb at their typical values, the bias currents held at their typical
# values by ideal sources.
namespace eval bws {
    variable kq 8.617333e-5   ;# k/q, V/K
}

proc bws::grid {} {
    set out {}
    foreach hbt {typ bcs wcs} { foreach r {typ bcs wcs} { foreach t {-40 27 125} {
        lappend out [corners::make hbt $hbt res $r cap wcs mos ss vdd 1.35 temp $t]
    } } }
    return $out
}

# Ammeters on the la_bias outputs: the periphery with XBIAS's outputs
# renamed <pin>_b and 0 V sources Vm_<pin> back to the pins.
proc bws::metered {ch} {
    set pins {ib_t0 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 ib_bc ib_bm ib_bf ib_l2}
    set t ""
    foreach l [split [bwd::periphery [dict get $ch unused]] \n] {
        if {[regexp {^XBIAS} $l]} {
            foreach p $pins { regsub -all "(\\s)${p}(\\s)" $l "\\1${p}_b\\2" l }
            append t $l \n
            foreach p $pins { append t "Vm_$p ${p}_b $p 0\n" }
        } elseif {$l ne ""} { append t $l \n }
    }
    return [list $t $pins]
}

# A library variant: the stage pair devices (XQA/XQB of la_ta0 and la_gs*)
# with self-heating scaled down (selft 1e-3: rth 1000 times smaller; 0 leaves
# the thermal node floating and the operating point fails).
proc bws::lib_noself {} {
    set f [file join $bwd::dir net bw_lib_noself.spice]
    set fh [open $bwd::lib]; set t [read $fh]; close $fh
    set out {}
    set cur ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} {}
        if {[regexp {^(la_ta0|la_gs)} $cur] && [regexp {^XQ[AB]} $l]} { append l " selft=1e-3" }
        lappend out $l
    }
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $f
}

# An HBT corner library with re and rb at their typical scale (sections
# hbt_<corner>_retyp), written from the kit's cornerHBT.lib.
proc bws::lib_retyp {} {
    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice models]
    set fh [open [file join $kit cornerHBT.lib]]; set t [read $fh]; close $fh
    array set typ {}
    foreach l [split $t \n] {
        if {[regexp {^\.LIB\s+(\S+)} $l -> cur]} continue
    }
    set sec ""
    set out "* HBT corners with re and rb at typical (analysis/bw_spread.tcl)\n"
    set body {}
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.LIB\s+(hbt_(typ|bcs|wcs))\s*$} $l -> sec]} { set body {}; continue }
        if {$sec eq ""} continue
        if {[regexp -nocase {^\.ENDL} $l]} {
            set secs($sec) $body
            set sec ""
            continue
        }
        lappend body $l
    }
    foreach l $secs(hbt_typ) { if {[regexp {^\.param\s+(vbic_re|vbic_rbx)\s*=\s*(\S+)} $l -> p v]} { set typ($p) $v } }
    foreach c {typ bcs wcs} {
        append out ".LIB hbt_${c}_retyp\n"
        foreach l $secs(hbt_$c) {
            if {[regexp {^\.param\s+(vbic_re|vbic_rbx)\s*=} $l -> p]} { set l ".param $p = $typ($p)" }
            if {[regexp -nocase {^\.include\s+(\S+)} $l -> inc]} { set l ".include [file join $kit $inc]" }
            append out $l \n
        }
        append out ".ENDL hbt_${c}_retyp\n"
    }
    set f [file join $bwd::dir net bw_hbt_retyp.lib]
    set fh [open $f w]; puts $fh $out; close $fh
    return $f
}

# Deck of the baseline at corner c with variant v: "" (as is), "noself",
# "retyp", "held" (bias from ideal sources at typical values: dict ibs), or a
# list of them.
proc bws::deck {ch c v ibs {name ""} {withop 0} {loop 0}} {
    set nodes [dict get $ch nodes]
    set st [bwd::stages [bwd::chain_flat $ch] $nodes]
    set ctl [bwd::ctl_ac $nodes 60 200e9][bwd::ctl_stage_op $st][bwd::ctl_vcei [bwc::pair_paths $ch] vpi]
    set t [bwd::header "spread $v" $c]
    if {"noself" in $v} { regsub {\.include \S+} $t ".include [file join $bwd::dir net bw_lib_noself.spice]" t }
    if {"retyp" in $v} {
        regsub {\.lib cornerHBT.lib hbt_(\S+)} $t ".lib [file join $bwd::dir net bw_hbt_retyp.lib] hbt_\\1_retyp" t
    }
    append t [dict get $ch sub] \n [join [dict get $ch lines] \n] \n
    if {"held" in $v} {
        foreach l [split [bwd::periphery [dict get $ch unused]] \n] { if {[regexp {^XTERM} $l]} { append t $l \n } }
        dict for {p i} $ibs { append t "I_$p vdd $p dc $i\n" }
    } else {
        lassign [bws::metered $ch] per pins
        append t $per
        if {$withop} {
            append ctl "op\n"
            foreach p $pins { append ctl "let x = i(vm_$p)\necho \"RESULT ib_$p \$&x\"\n" }
        }
    }
    append t [bwd::sources $c $loop]
    append t ".control\n$ctl\nquit\n.endc\n"
    if {$name eq ""} { set name [dict get $ch tag]_[corners::tag $c] }
    return [bwd::deck spread $name$v $t]
}

# Per-stage factors (dB) of a result dict at ambient temperature temp.
proc bws::factors {r stages temp} {
    variable kq
    set vt [expr {$kq * ($temp + 273.15)}]
    set out {}
    set k 0
    foreach s $stages {
        set n [dict get $s n]
        set A [expr {pow(10, [dict get $r sg$k]/20.0)}]
        set I [dict get $r s${k}_icsum]
        set R 0.0
        set j 0
        foreach l [dict get $s load] { set R [expr {$R + [dict get $r s${k}_r$j]}]; incr j }
        set gm [expr {$n * [dict get $r s${k}_gm]}]
        set tdev [expr {$temp + 273.15 + [dict get $r s${k}_p] * [dict get $r s${k}_mrth]}]
        set re [expr {[dict get $r s${k}_mre] * pow($tdev / 300.15, [dict get $r s${k}_mxre]) + [dict get $r s${k}_rdeg]}]
        set g1 [dict get $r s${k}_gm]
        set d [dict create A [expr {20*log10($A)}] I [expr {20*log10($I)}] R [expr {20*log10($R)}] vt [expr {-20*log10($vt)}]]
        dict set d self [expr {20*log10(($temp + 273.15) / $tdev)}]
        dict set d gmrest [expr {20*log10($gm * $vt / $I) - [dict get $d self]}]
        dict set d re [expr {-20*log10(1.0 + $g1 * $re)}]
        dict set d rest [expr {20*log10($A / ($gm * $R)) - [dict get $d re]}]
        dict set d dT [expr {$tdev - $temp - 273.15}]
        dict set d Iv $I
        dict set d Rv $R
        lappend out $d
        incr k
    }
    return $out
}

proc bws::run {short resvar} {
    upvar $resvar res
    set ch [bwd::baseline]
    set st [bwd::stages [bwd::chain_flat $ch] [dict get $ch nodes]]
    set grid [bws::grid]
    if {$short} { set grid [lmap c $grid { if {[dict get $c hbt] ne "wcs" && [dict get $c hbt] ne "bcs"} continue; if {[dict get $c res] eq "typ"} continue; set c }] }
    set typc [corners::make hbt typ res typ cap wcs mos ss vdd 1.35 temp 27]
    if {$typc ni $grid} { lappend grid $typc }
    set decks [lmap c $grid { bws::deck $ch $c "" {} "" [expr {$c eq $typc}] }]
    set out [bwd::run $decks]
    set res(grid,la) [list $grid $out]
    # typical reference
    set i [lsearch -exact $grid $typc]
    set rt [lindex $out $i]
    set ft [bws::factors $rt $st 27]
    set ibs {}
    foreach p {ib_t0 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 ib_s7 ib_bc ib_bm ib_bf ib_l2} { dict set ibs $p [dict get $rt ib_$p] }
    # extremes of the passband gain
    set gmin 1e9; set gmax -1e9
    foreach c $grid r $out {
        if {[dict get $r gain] < $gmin} { set gmin [dict get $r gain]; set cmin $c }
        if {[dict get $r gain] > $gmax} { set gmax [dict get $r gain]; set cmax $c }
    }
    set res(gain_spread_la) [list $gmin $cmin $gmax $cmax]
    # the same extremes at cap typ / mos tt and cap bcs / mos ff
    set side {}
    foreach c [list $cmin $cmax] {
        foreach cm {{typ tt}} {
            lassign $cm cc mm
            lappend side [dict replace $c cap $cc mos $mm]
        }
    }
    # switched mechanisms at the two extremes
    bws::lib_noself
    bws::lib_retyp
    set vars {noself retyp held}
    set sw {}
    set swd {}
    foreach c [list $cmin $cmax] {
        foreach v $vars {
            lappend sw [list $c $v]
            lappend swd [bws::deck $ch $c $v $ibs [dict get $ch tag]_[corners::tag $c]_[join $v _]]
        }
    }
    set sided [lmap c $side { bws::deck $ch $c "" {} }]
    set out2 [bwd::run [concat $swd $sided]]
    set swr [lrange $out2 0 [llength $swd]-1]
    set sider [lrange $out2 [llength $swd] end]

    set md "## 2. Where the gain spread comes from\n\n"
    append md [format "The amplifier as in section 1, with the offset loop open (its sense switches then leave the outputs; the candidates of section 4 run the same way, and section 5 compares open and closed loop on the recommended design), over hbt {typ, bcs, wcs} x res {typ, bcs, wcs} x {-40, 27, 125} C at 1.35 V, cap wcs, mos ss (%d corners). Passband gain (min over 100 MHz - 1 GHz) from %.2f dB (%s) to %.2f dB (%s): a spread of %.1f dB. " [llength $grid] $gmin [corners::label $cmin] $gmax [corners::label $cmax] [expr {$gmax-$gmin}]]
    append md "The same two corners at cap typ, mos tt (the MOS corner moves la_bias's PMOS mirrors, the cap corner only the loop's cmim): "
    set parts {}
    foreach c $side r $sider { lappend parts [format "%s %.2f dB" [corners::label $c] [dict get $r gain]] }
    append md [join $parts "; "] ".\n\n"
    append md "**Method.** Each stage's gain A at 316 MHz (inside the 100 MHz - 1 GHz band, above the self-heating dip of the AC analysis, doc/milestone1.md section 1) is the product of three factors read from its own operating point: the ideal gm R = Ic R / VT (Ic the pair's collector current per side, R the load rppds' r_dc, VT = kT/q at the ambient temperature), the self-heating factor gm VT / Ic (gm of the model at the junction temperature; split into the junction's temperature rise, T/(T + power x rth), and the rest: ideality and high injection), and A / (gm R), the loss in the emitter resistance (re at the device temperature, plus the emitter rppd of la_gs2 and la_ta0; shown as 1/(1 + gm re)) and the rest (base resistance against the source, output loading). Each column below is the sum over the eight stages (TA0 and the seven gain stages) of that factor's change from typical (typ/1.35V/27C at cap wcs, mos ss), in dB; they add up to the change of the gain at 316 MHz (the last column checks the sum).\n\n"
    append md "| corner | gain (dB) | change at 316 MHz (dB) | bias current Ic | load R | 1/VT | Ic R / VT (PTAT over rppd) | self-heating | rest of gm VT/Ic | emitter resistance | base resistance, loading | sum of the columns |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set g316t 0.0
    foreach d $ft { set g316t [expr {$g316t + [dict get $d A]}] }
    set rows {}
    foreach c $grid r $out {
        if {$c eq $typc && [llength $grid] > 27} continue
        set f [bws::factors $r $st [dict get $c temp]]
        set sums {}
        foreach x {A I R vt self gmrest re rest} {
            set s 0.0
            foreach d $f d0 $ft { set s [expr {$s + [dict get $d $x] - [dict get $d0 $x]}] }
            dict set sums $x $s
        }
        set ptat [expr {[dict get $sums I] + [dict get $sums R] + [dict get $sums vt]}]
        set tot [expr {$ptat + [dict get $sums self] + [dict get $sums gmrest] + [dict get $sums re] + [dict get $sums rest]}]
        lappend rows [list [dict get $r gain] [format "| %s | %.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f | %+.2f |\n" [corners::label $c] [dict get $r gain] [dict get $sums A] [dict get $sums I] [dict get $sums R] [dict get $sums vt] $ptat [dict get $sums self] [dict get $sums gmrest] [dict get $sums re] [dict get $sums rest] $tot]]
        set res(spread,[corners::tag $c]) $sums
    }
    foreach row [lsort -real -index 0 $rows] { append md [lindex $row 1] }
    # per-stage view at the two extremes
    append md "\nPer stage at the two extremes (dB at 316 MHz; Ic per side in mA, device temperature rise dT in K):\n\n"
    append md "| stage | [corners::label $cmin]: gain / Ic / dT / 1/(1+gm re) | [corners::label $cmax]: gain / Ic / dT / 1/(1+gm re) | typ: gain / Ic / dT / 1/(1+gm re) |\n|---|---|---|---|\n"
    set fmin [bws::factors [lindex $out [lsearch -exact $grid $cmin]] $st [dict get $cmin temp]]
    set fmax [bws::factors [lindex $out [lsearch -exact $grid $cmax]] $st [dict get $cmax temp]]
    set k 0
    foreach a $fmin b $fmax t $ft {
        set name [expr {$k == 0 ? "TA0" : "S$k"}]
        append md "| $name ([lindex [dict get $ch types] $k]) |"
        foreach d [list $a $b $t] {
            append md [format " %.2f / %.3f / %.1f / %.2f |" [dict get $d A] [expr {[dict get $d Iv]*1e3}] [dict get $d dT] [dict get $d re]]
        }
        append md \n
        incr k
    }
    # switched mechanisms
    append md "\n**Switched one at a time** at the two extremes (passband gain, dB; the change against the corner as it is): self-heating off in the stage pair devices (selft = 1e-3), the HBT corner's re and rb at their typical scale (the other HBT corner parameters kept), the bias currents held at their typical values (ideal sources in place of la_bias, at the currents la_bias gives at typ/1.35V/27C).\n\n"
    append md "| corner | as is | self-heating off | re, rb typical | bias held at typical |\n|---|---|---|---|---|\n"
    set i 0
    foreach c [list $cmin $cmax] {
        set g0 [dict get [lindex $out [lsearch -exact $grid $c]] gain]
        set cells [list [format %.2f $g0]]
        foreach v $vars {
            set g [dict get [lindex $swr $i] gain]
            lappend cells [format "%.2f (%+.2f)" $g [expr {$g - $g0}]]
            incr i
        }
        append md "| [corners::label $c] | [join $cells { | }] |\n"
    }
    set res(switch) [list $cmin $cmax $swr]
    set res(ibs_typ) $ibs
    return $md
}
