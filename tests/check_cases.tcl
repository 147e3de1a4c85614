#!/usr/bin/env tclsh
# The checker must be able to fail: run it on every case of
# tests/cases/check/cases.txt and require the expected exit status.
set dir [file join [file dirname [file normalize [info script]]] cases check]
set bad 0
set fh [open [file join $dir cases.txt]]
while {[gets $fh l] >= 0} {
    if {[regexp {^\s*(#|$)} $l]} continue
    lassign $l f built reg want
    set rc [catch {exec tclsh [file join $::env(TCLLIBPATH) check.tcl] --built $built --register [file join $dir $reg] [file join $dir $f] 2>@1} out opts]
    set got [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$got eq ""} { set got 99 }
    set ok [expr {$got == $want}]
    puts [format "%-18s %-20s expect %d got %s  %s" $f $reg $want $got [expr {$ok ? "ok" : "WRONG"}]]
    if {!$ok} { puts $out; incr bad }
}
close $fh
if {$bad} { puts "check-cases: $bad case(s) wrong"; exit 1 }
puts "check-cases: all cases behave"
