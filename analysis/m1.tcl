#!/usr/bin/env tclsh
# Milestone 1 hand analysis: Tcl drives ngspice op/ac/dc/noise sweeps and
# writes doc/milestone1.md (full) or build/analysis/milestone1_short.md (-short).
#   tclsh analysis/m1.tcl ?-short? ?-only section?
package require amtrell
set here [file dirname [file normalize [info script]]]
foreach f {model npn stage} { source [file join $here $f.tcl] }

set short [expr {"-short" in $argv}]
set only ""
if {[set i [lsearch $argv -only]] >= 0} { set only [lindex $argv [expr {$i+1}]] }
array set res {}
set md ""
foreach sec {npn stage} {
    if {$only ne "" && $only ne $sec} continue
    set t0 [clock milliseconds]
    append md [${sec}::run $short res]
    puts stderr "m1: $sec done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
}
puts $md
