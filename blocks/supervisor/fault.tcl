#!/usr/bin/env tclsh
# Planted fault: the divider's bottom leg (RB1-RB4, tap to the hysteresis
# node) shortened to a fraction of its length, in a copy of the DUT netlist
# under build/supervisor/fault/.  The tap ratio rises, so the trip points
# move up; the slow-ramp bench at typical is run on the copy and the spec
# checker must FAIL a trip row (bo_rise or bo_fall).  Exit 0 only if it does.
#   tclsh fault.tcl ?-frac 0.5?
package require amtrell
source [file join [file dirname [info script]] retry.tcl]
set opt [dict merge {-frac 0.5} $argv]
set frac [dict get $opt -frac]
set R $::amtrell::root
set dir [file join $R build supervisor fault]
file delete -force $dir
set good [bench::dut_netlist supervisor [file join $dir good]]
set fh [open $good]; set net [read $fh]; close $fh
set n 0
set out {}
foreach line [split $net \n] {
    if {[regexp {^XRB[1-4] } $line] && [regexp {\ml=([0-9.eE+-]+)} $line -> l]} {
        set line [regsub {\ml=[0-9.eE+-]+} $line "l=[expr {$l*$frac}]"]
        incr n
    }
    lappend out $line
}
if {$n != 4} { puts "fault: expected 4 bottom-leg segments XRB1-4, found $n"; exit 2 }
set bad [file join $dir supervisor_fault.spice]
set fh [open $bad w]; puts -nonewline $fh [join $out \n]; close $fh
puts "fault: RB1-RB4 at [expr {100*$frac}] % of their length in $bad"
bench::run supervisor sup_ramp [spec::corner_set typ] -dut $bad -out sup_ramp_fault -tag sup_ramp_fault -retry $::sup_retry
# the real checker and limits, on the trip rows the fault must move (a
# row measured at typical alone is short of its CI corners: MISSING when
# inside its limit, FAIL when out of it, which is what is looked for)
set rc [catch {exec tclsh [file join $R tcl check.tcl] --register none --rows bo_rise,bo_fall [file join $R build results sup_ramp_fault.res] 2>@1} msg]
puts $msg
set trips {}
foreach l [split $msg \n] { if {[regexp {^\| (bo_rise|bo_fall) \|.*\| FAIL \|$} $l -> id]} { lappend trips $id } }
# the faulty results must not be mistaken for the block's own
file rename -force [file join $R build results sup_ramp_fault.res] [file join $dir sup_ramp_fault.res]
if {$rc && [llength $trips]} { puts "fault: PASS: the checker failed [join $trips {, }] on the shortened divider"; exit 0 }
puts "fault: FAIL: the shortened divider was not caught"
exit 1
