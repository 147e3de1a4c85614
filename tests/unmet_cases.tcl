#!/usr/bin/env tclsh
# The list of unmet figures must fail where its rules say: run tcl/unmet.tcl
# on every case of tests/cases/unmet/cases.txt (a small table, results,
# register and deliverables) and require the expected exit status.
set dir [file join [file dirname [file normalize [info script]]] cases unmet]
set bad 0
set fh [open [file join $dir cases.txt]]
while {[gets $fh l] >= 0} {
    if {[regexp {^\s*(#|$)} $l]} continue
    lassign $l name res reg del want
    set cmd [list tclsh [file join $::env(TCLLIBPATH) unmet.tcl] --spec [file join $dir spec.yaml] \
        --register [file join $dir $reg] --deliverables [file join $dir $del] \
        --results [file join $dir $res] --targets "t-one t-two" --readme none]
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    set got [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$got eq ""} { set got 99 }
    set ok [expr {$got == $want}]
    puts [format "%-20s expect %d got %s  %s" $name $want $got [expr {$ok ? "ok" : "WRONG"}]]
    if {!$ok} { puts $out; incr bad }
}
close $fh
if {$bad} { puts "unmet-cases: $bad case(s) wrong"; exit 1 }
puts "unmet-cases: all cases behave"
