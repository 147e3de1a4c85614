#!/usr/bin/env tclsh
# la_bias flow (blocks/la/bias.mk): runs the la_bias benches of
# la_bias.yaml with the Tcl bench runner and writes blocks/la/doc/la_bias.md.
#   tclsh la_bias_flow.tcl sim       typical corner, every bench
#   tclsh la_bias_flow.tcl test      CI form: spec set "ci", 30-seed MC, and
#                                    the start-up negative control
#   tclsh la_bias_flow.tcl corners ?bench ...?
#                                    spec set "full_mos" (see corner_list);
#                                    all benches, or only those named
#   tclsh la_bias_flow.tcl doc       rewrite the report from build/results
# Each bench run fails (Tcl error, non-zero exit) when a target of
# la_bias.yaml is out of limit; its figures go to
# build/results/la_bias_<bench>_<mode>.internal.
package require amtrell

set block la:la_bias
set params {la_bias_dc la_bias_mc la_bias_start la_bias_zero}
set resdir [file join $::amtrell::root build results]
set docfile [file join $::amtrell::root blocks la doc la_bias.md]

# A spec corner set reduced to what the cell can see.  The cell has no
# capacitor, so the cap corner is dropped (set to typ, duplicates removed);
# la_bias_dc sweeps temperature and VDD inside its deck, so for it only the
# process corner (hbt, res, mos) is kept.
proc corner_list {set {process_only 0}} {
    set out {}; set seen {}
    foreach c [spec::corner_set $set] {
        dict set c cap typ
        if {$process_only} { dict set c vdd 1.5; dict set c temp 27 }
        if {$c in $seen} continue
        lappend seen $c; lappend out $c
    }
    return $out
}

# Run one bench; record its wall time for the report.
proc run {param cs mode} {
    global block resdir
    set t0 [clock milliseconds]
    bench::run $block $param $cs -out ${param}_$mode
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set nd [expr {[llength $cs]*[llength [bench::param_conds [dict get [bench::datasheet $block] parameters $param]]]}]
    set tf [file join $resdir la_bias_times_$mode.txt]
    set keep {}
    if {[file readable $tf]} {
        set fh [open $tf]
        foreach l [split [string trim [read $fh]] \n] { if {$l ne "" && [lindex $l 0] ne $param} { lappend keep $l } }
        close $fh
    }
    lappend keep "$param $nd [format %.1f $dt]"
    set fh [open $tf w]; puts $fh [join $keep \n]; close $fh
    puts "la_bias: $param ($mode): $nd deck(s), [format %.1f $dt] s"
}

# Negative control of the start-up proof: the same bench on a copy of the
# netlist without the start-up pull-down (MNST) must fail, i.e. the cell
# then stays in its zero-current state.
proc fault_nostart {} {
    global block
    set dir [file join $::amtrell::root build la la_bias_fault]
    set net [bench::dut_netlist $block $dir]
    set fh [open $net]; set s [read $fh]; close $fh
    set kept {}; set cut 0
    foreach l [split $s \n] {
        if {[string match -nocase "XMNST *" $l]} { incr cut; continue }
        lappend kept $l
    }
    if {$cut != 1} { error "la_bias: fault copy: start-up device XMNST not found once in $net" }
    set f [file join $dir la_bias_nostart.spice]
    set fh [open $f w]; puts -nonewline $fh [join $kept \n]; close $fh
    if {![catch {bench::run $block la_bias_zero [corner_list typ] -dut $f -out la_bias_zero_fault} msg]} {
        error "la_bias: the cell without its start-up circuit passed la_bias_zero: the start-up proof is not sensitive"
    }
    if {![regexp {t_start} $msg]} { error "la_bias: fault run failed for another reason: $msg" }
    set fh [open [file join $::amtrell::root build results la_bias_fault.txt] w]
    puts $fh [lindex [split [string trim $msg] \n] end]
    close $fh
    puts "la_bias: negative control passed (no start-up -> stays off: [lindex [split [string trim $msg] \n] end])"
}

proc clear {mode} {
    global resdir
    file mkdir $resdir
    file delete -force [file join $resdir la_bias_times_$mode.txt]
}

lassign $argv cmd
switch -- $cmd {
    sim {
        clear sim
        foreach p $params { run $p [corner_list typ] sim }
        source [file join [file dirname [info script]] la_bias_doc.tcl]
    }
    test {
        clear test
        run la_bias_dc    [corner_list ci 1] test
        run la_bias_mc    [corner_list ci] test
        run la_bias_start [corner_list ci] test
        run la_bias_zero  [corner_list ci] test
        fault_nostart
    }
    corners {
        set only [lrange $argv 1 end]
        if {![llength $only]} { clear corners; set only $params }
        foreach p $only {
            switch -- $p {
                la_bias_dc { run la_bias_dc [corner_list full_mos 1] corners }
                la_bias_mc { run la_bias_mc [corner_list ci] corners }
                la_bias_start - la_bias_zero { run $p [corner_list full_mos] corners }
                default { error "la_bias: no bench $p" }
            }
        }
        source [file join [file dirname [info script]] la_bias_doc.tcl]
    }
    doc {
        source [file join [file dirname [info script]] la_bias_doc.tcl]
    }
    default { puts stderr "usage: la_bias_flow.tcl sim|test|corners|doc"; exit 2 }
}
