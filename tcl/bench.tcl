# Bench runner: the Tcl fallback of CACE, from the same sources.
#
# A block's benches are CACE bench templates (xschem .sch with CACE{...}
# placeholders) named in blocks/<block>/cace/<block>.yaml.  Like CACE, the
# runner netlists the DUT schematic as a subcircuit, netlists the template
# with the DUT symbol made primitive, substitutes the conditions, runs
# ngspice and reads CACE{simpath}/CACE{filename}_CACE{N}.data, whose columns
# are the parameter's `variables`.  A variable named like a spec row is a
# measurement of that row and goes to build/results/<parameter>.res.
#
# Conditions the templates use: vdd, temperature, corner_hbt, corner_res,
# corner_cap, corner_mos (a kit corner name, with _mismatch for mismatch MC),
# iterations (the MC seed), plus any the parameter lists itself.
package require yaml

namespace eval bench {
    variable xschemrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech xschem xschemrc]
}

# A block is named "dir" (the cell has the folder's name) or "dir:cell" for
# a sub-block with its own datasheet, e.g. la:la_bias.
proc bench::blockdir {block} { file join $::amtrell::root blocks [lindex [split $block :] 0] }
proc bench::cell {block} { lindex [split $block :] end }

proc bench::datasheet {block} {
    set f [file join [bench::blockdir $block] cace [bench::cell $block].yaml]
    if {![file readable $f]} { error "bench: no datasheet $f" }
    return [yaml::yaml2dict -file $f]
}

# xschem exits non-zero on ERC notes (a template's inputs are driven from
# its code block, so they look undriven); the netlist is judged by the file
# it writes (present, no missing symbol), the messages are kept in the log.
proc bench::xschem {args} {
    variable xschemrc
    set cmd [list xschem -n -s -r -x -q --rcfile $xschemrc {*}$args]
    catch {exec {*}$cmd 2>@1} out
    return $out
}

# DUT netlist (subcircuit) of a block's schematic, into dir; returns its path.
proc bench::dut_netlist {block dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    set cell [bench::cell $block]
    set sch [file join [bench::blockdir $block] xschem $cell.sch]
    set out [file join $dir $cell.spice]
    set cwd [pwd]
    cd [file dirname $sch]
    try {
        bench::xschem --tcl "set top_is_subckt 1" -o $dir -N $cell.spice $sch
    } finally { cd $cwd }
    if {![file exists $out]} { error "bench: xschem wrote no netlist for $sch" }
    bench::no_missing $out
    return $out
}

# Template netlist with the placeholders kept; the DUT symbol is made
# primitive so its netlist comes only from .include CACE{DUT_path}.
proc bench::template_netlist {block tpl dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    set bd [bench::blockdir $block]
    set symdir [file join $dir sym]
    file mkdir $symdir
    set cell [bench::cell $block]
    set fh [open [file join $bd xschem $cell.sym]]; set s [read $fh]; close $fh
    set fh [open [file join $symdir $cell.sym] w]
    puts -nonewline $fh [string map {type=subcircuit type=primitive} $s]
    close $fh
    set tdir [file join $bd cace templates]
    set name [file rootname $tpl]
    bench::xschem --tcl "set XSCHEM_LIBRARY_PATH \"$symdir:$tdir:\$XSCHEM_LIBRARY_PATH\"" \
        -o $dir -N $name.spice [file join $tdir $tpl]
    set f [file join $dir $name.spice]
    if {![file exists $f]} { error "bench: xschem wrote no netlist for $tpl" }
    bench::no_missing $f
    set fh [open $f]; set s [read $fh]; close $fh
    return $s
}

# xschem writes "IS MISSING" for a symbol it could not find (a wrong
# XSCHEM_LIBRARY_PATH, PDK unset): never simulate such a netlist.
proc bench::no_missing {f} {
    set fh [open $f]; set s [read $fh]; close $fh
    if {[regexp {[^\n]*IS MISSING[^\n]*} $s line]} { error "bench: $f: xschem could not resolve a symbol: $line" }
}

# Substitute CACE{name}, CACE{name=default} and CACE[expr] in text.
proc bench::substitute {text conds} {
    set out ""
    while {[regexp -indices {CACE\{([^\}]*)\}} $text m v]} {
        append out [string range $text 0 [expr {[lindex $m 0]-1}]]
        set key [string range $text {*}$v]
        set def ""
        regexp {^([^=]+)=(.*)$} $key -> key def
        if {[dict exists $conds $key]} {
            append out [dict get $conds $key]
        } elseif {$def ne ""} {
            append out $def
        } else {
            error "bench: no value for CACE{$key}"
        }
        set text [string range $text [expr {[lindex $m 1]+1}] end]
    }
    append out $text
    set text $out
    set out ""
    while {[regexp -indices {CACE\[([^\]]*)\]} $text m v]} {
        append out [string range $text 0 [expr {[lindex $m 0]-1}]]
        append out [expr [string range $text {*}$v]]
        set text [string range $text [expr {[lindex $m 1]+1}] end]
    }
    return $out$text
}

# The CACE conditions of a corner dict (corners::make).
proc bench::corner_conds {c} {
    set mm [expr {[dict get $c mc] eq "mismatch" ? "_mismatch" : ""}]
    return [dict create vdd [dict get $c vdd] temperature [dict get $c temp] \
        corner_hbt [dict get $c hbt]$mm corner_res [dict get $c res]$mm \
        corner_cap [dict get $c cap]$mm corner_mos [dict get $c mos]$mm \
        iterations [dict get $c seed]]
}

# Values of a parameter's own conditions (enumerate or typical), as a list
# of dicts; corner conditions are skipped (the corner set gives them).
proc bench::param_conds {p} {
    set sets [list {}]
    if {![dict exists $p conditions]} { return $sets }
    # a parameter may pin vdd (gain "at 1.35 V"); the corners give the rest
    set skip {temperature corner_hbt corner_res corner_cap corner_mos iterations}
    dict for {k d} [dict get $p conditions] {
        if {$k in $skip} continue
        if {[dict exists $d enumerate]} { set vals [dict get $d enumerate] } \
        elseif {[dict exists $d typical]} { set vals [list [dict get $d typical]] } \
        else { error "bench: condition $k has neither enumerate nor typical" }
        set next {}
        foreach s $sets { foreach v $vals { lappend next [dict replace $s $k $v] } }
        set sets $next
    }
    return $sets
}

# Run one parameter of a block over a list of corners.  Options:
#   -dut FILE   use this DUT netlist (a fault copy) instead of the schematic
#   -out NAME   results file name (default: the parameter name)
#   -tag TAG    run folder tag
#   -conds D    parameter conditions (name value ...) set over the datasheet's
#               (they enter the label like the datasheet's own)
#   -partial 1  a run that fails (after its retries) does not stop the others:
#               it is written to the results file as an ERROR line with its
#               label (the checker fails on it; a Monte Carlo reader counts
#               that seed as failed)
# Returns the list of {row value label} it wrote.
proc bench::run {block param corners args} {
    set opt [dict merge [list -dut "" -out "" -tag "" -retry "" -conds {} -partial 0 -resdir [file join $::amtrell::root build results]] $args]
    set resdir [dict get $opt -resdir]
    set ds [bench::datasheet $block]
    if {![dict exists $ds parameters $param]} { error "bench: [bench::cell $block].yaml has no parameter $param" }
    set p [dict get $ds parameters $param]
    set tool [dict get $p tool ngspice]
    set tpl [dict get $tool template]
    set vars [dict get $tool variables]
    set out [expr {[dict get $opt -out] ne "" ? [dict get $opt -out] : $param}]
    set tag [expr {[dict get $opt -tag] ne "" ? [dict get $opt -tag] : $out}]
    # a failed run must not leave an older result behind for the checker
    file delete -force [file join $resdir $out.res] [file join $resdir $out.internal] [file join $resdir $out.retries]
    set root [file join $::amtrell::root build bench [bench::cell $block] $tag]
    file delete -force $root
    file mkdir $root
    set dut [dict get $opt -dut]
    if {$dut eq ""} { set dut [bench::dut_netlist $block [file join $root dut]] }
    set text [bench::template_netlist $block $tpl [file join $root tpl]]
    set name [file rootname $tpl]
    set decks {}; set labels {}; set datas {}
    set n 0
    set seen {}
    foreach c $corners {
        foreach pc [bench::param_conds $p] {
            set pc [dict merge $pc [dict get $opt -conds]]
            if {[dict exists $pc vdd]} { set c [dict replace $c vdd [dict get $pc vdd]] }
            set key [list $c $pc]
            if {$key in $seen} continue
            lappend seen $key
            set dir [ngspice::rundir [file join $root run_$n]]
            set conds [dict merge [bench::corner_conds $c] $pc \
                [dict create simpath $dir filename $name N $n DUT_path $dut DUT_name [bench::cell $block] \
                 PDK_ROOT $::env(PDK_ROOT) PDK $::env(PDK) netlist_source schematic]]
            set deck [file join $dir $name.spice]
            set fh [open $deck w]; puts -nonewline $fh [bench::substitute $text $conds]; close $fh
            set lab [corners::label $c]
            dict for {k v} $pc { if {$k ne "vdd"} { append lab /$k=$v } }
            lappend decks $deck; lappend labels $lab; lappend datas [file join $dir ${name}_$n.data]
            incr n
        }
    }
    set failed {}
    if {[catch {ngspice::run_many $decks} err]} {
        if {[dict get $opt -partial]} {
            set failed [bench::retry_each $err [dict get $opt -retry] [file join $resdir $out.retries]]
        } elseif {[dict get $opt -retry] eq ""} {
            error $err
        } else {
            bench::retry $err [dict get $opt -retry] [file join $resdir $out.retries]
        }
    }
    set rows {}
    set errs {}
    set spec_ids [spec::ids]
    foreach d $datas lab $labels deck $decks {
        if {[dict exists $failed $deck]} {
            lappend errs "ERROR $lab: [dict get $failed $deck]"
            set datas [lsearch -all -inline -not -exact $datas $d]
            set labels [lsearch -all -inline -not -exact $labels $lab]
            continue
        }
        if {![file exists $d]} { error "bench: $deck wrote no result file [file tail $d]" }
        set fh [open $d]; set lines [split [string trim [read $fh]] \n]; close $fh
        foreach line $lines {
            set i 0
            foreach v $line {
                set var [lindex $vars $i]; incr i
                if {$var eq "" || $var eq "null"} continue
                if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
                    error "bench: $d: $var = '$v' is not a number"
                }
                if {$var in $spec_ids} { lappend rows [list $var $v $lab] }
            }
        }
    }
    bench::check_internal $p $vars $datas $labels [file join $resdir $out.internal]
    set rf [file join $resdir $out.res]
    file mkdir [file dirname $rf]
    set fh [open $rf w]
    puts $fh "# $block $param ([llength $decks] runs)"
    foreach r $rows { puts $fh [join $r " "] }
    foreach e $errs { puts $fh $e }
    close $fh
    return $rows
}

# -retry VARIANTS: decks that failed only on convergence (timestep too
# small, no convergence) are run again, each variant in turn, as
# <deck>_retry<i>.spice beside the original (same data file); a variant is a
# list of {regexp substitution} pairs applied to the deck text.  Any other
# error, or a deck that fails every variant, is raised as before.  Every
# retry is recorded in RETRYLOG (the original error and the variant that
# converged).  Without -retry nothing changes.
proc bench::retry {err variants retrylog} {
    set failed {}
    foreach line [split $err \n] {
        if {![regexp {^(\S+\.spice): (.*)$} $line -> deck msg]} { error $err }
        if {![regexp -nocase {timestep too small|no convergence} $msg]} { error $err }
        dict set failed $deck $msg
    }
    set log {}
    set i 0
    foreach v $variants {
        incr i
        if {![dict size $failed]} break
        set retry {}
        dict for {deck msg} $failed {
            set fh [open $deck]; set text [read $fh]; close $fh
            foreach {re sub} $v { set text [regsub -all -line -- $re $text $sub] }
            set rd [file rootname $deck]_retry$i.spice
            set fh [open $rd w]; puts -nonewline $fh $text; close $fh
            lappend retry $rd $deck
        }
        set still {}
        foreach {rd deck} $retry {
            if {[catch {ngspice::run $rd} e]} {
                dict set still $deck [dict get $failed $deck]
            } else {
                lappend log "$deck: [dict get $failed $deck]; converged with variant $i: $v"
            }
        }
        set failed $still
    }
    file mkdir [file dirname $retrylog]
    set fh [open $retrylog w]; puts $fh [join $log \n]; close $fh
    if {[dict size $failed]} { error "bench: no retry variant converged:\n[join [dict keys $failed] \n]\n$err" }
}

# -partial: each failed deck of ERR on its own through the retry variants;
# returns a dict deck -> error line of those that no variant solved (and
# those that failed on anything but convergence).
proc bench::retry_each {err variants retrylog} {
    set failed {}
    set log {}
    foreach line [split $err \n] {
        if {![regexp {^(\S+\.spice): (.*)$} $line -> deck msg] || [dict exists $failed $deck]} continue
        if {[llength $variants] && ![catch {bench::retry $line $variants $retrylog.one}]} {
            set fh [open $retrylog.one]; lappend log [string trim [read $fh]]; close $fh
            continue
        }
        dict set failed $deck [string trim $msg]
    }
    file delete -force $retrylog.one
    foreach deck [dict keys $failed] { lappend log "$deck: [dict get $failed $deck]; no variant converged: recorded as ERROR" }
    file mkdir [file dirname $retrylog]
    set fh [open $retrylog w]; puts $fh [join $log \n]; close $fh
    return $failed
}

# Variables that are not rows of the specification table are a sub-block's
# own design targets: their limits live in the datasheet's spec entries
# (minimum/maximum value), are checked here and reported in OUT; a value out
# of limit is an error.
proc bench::check_internal {p vars datas labels out} {
    set spec_ids [spec::ids]
    set lines {}
    set bad {}
    foreach d $datas lab $labels {
        set fh [open $d]; set rows [split [string trim [read $fh]] \n]; close $fh
        foreach line $rows {
            set i 0
            foreach v $line {
                set var [lindex $vars $i]; incr i
                if {$var eq "" || $var eq "null" || $var in $spec_ids} continue
                if {![dict exists $p spec $var]} continue
                set sp [dict get $p spec $var]
                set st PASS
                foreach {side cmp} {minimum < maximum >} {
                    if {![dict exists $sp $side value]} continue
                    set lim [dict get $sp $side value]
                    if {$lim eq "any"} continue
                    if {[expr "$v $cmp $lim"]} { set st FAIL; lappend bad "$var = $v ($side $lim) at $lab" }
                }
                lappend lines [list $var $v $lab $st]
            }
        }
    }
    if {[llength $lines]} {
        file mkdir [file dirname $out]
        set fh [open $out w]; foreach l $lines { puts $fh [join $l " "] }; close $fh
    }
    if {[llength $bad]} { error "bench: internal target(s) out of limit:\n  [join $bad "\n  "]" }
}
