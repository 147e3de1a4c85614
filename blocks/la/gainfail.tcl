#!/usr/bin/env tclsh
# The supply at which the LA gain falls below its limit, at the corners of
# the spec's ci set (the lowest-gain corner among them decides): the gain
# bench at VDD from 1.00 to 1.34 V in 20 mV steps (the answer is rounded up
# to the step: conservative for the supervisor window).  Writes
# build/la/vdd_gainfail.txt: the lowest VDD from which the gain meets the
# limit at every corner and every higher VDD (the supervisor's falling trip
# must sit above it).
package require amtrell
set lim [spec::limit gain min]
set cs {}
foreach c [spec::corner_set ci] {
    for {set v 1.00} {$v <= 1.3501} {set v [expr {$v + 0.02}]} { lappend cs [dict replace $c vdd [format %.2f $v]] }
}
source [file join $::amtrell::root blocks la retry.tcl]
bench::run la la_bo $cs -out la_bo -resdir [file join $::amtrell::root build la] -retry $::retry_variants
set fh [open [file join $::amtrell::root build la la_bo.internal]]; set lines [split [read $fh] \n]; close $fh
# per corner (label without the VDD), the highest failing VDD
array set fail {}
foreach l $lines {
    lassign $l var val lab
    if {$var ne "gain_bo"} continue
    regexp {([0-9.]+)V} $lab -> v
    regsub {/[0-9.]+V} $lab "" key
    if {![info exists fail($key)]} { set fail($key) 0 }
    if {$val < $lim && $v > $fail($key)} { set fail($key) $v }
}
set worst 0; set at "none (gain met from 1.00 V)"
foreach k [array names fail] { if {$fail($k) > $worst} { set worst $fail($k); set at $k } }
set vgf [format %.2f [expr {$worst + 0.02}]]
file mkdir [file join $::amtrell::root build la]
set fh [open [file join $::amtrell::root build la vdd_gainfail.txt] w]; puts $fh $vgf; close $fh
puts "gainfail: gain >= $lim dB from VDD = $vgf V up at every ci corner (last failing: $worst V at $at)"
