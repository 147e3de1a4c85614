#!/usr/bin/env tclsh
# Bandwidth analysis of the limiting amplifier: Tcl drives ngspice and writes
# doc/bandwidth.md (or build/analysis/bandwidth_short.md with -short).
#   tclsh analysis/bw.tcl ?-short? ?-only section?
# Every figure in the document is read from the simulator (or from the
# slice flow's results); none is typed.
package require amtrell
set here [file dirname [file normalize [info script]]]
foreach f {bw_deck bw_cand bw_breakdown bw_spread bw_cands} { source [file join $here $f.tcl] }

namespace eval bw {
    # the corners the brief names: bandwidth-worst and the grid
    variable cw [corners::make hbt wcs res wcs cap wcs mos ss vdd 1.35 temp 125]
}

set short [expr {"-short" in $argv}]
set only ""
if {[set i [lsearch $argv -only]] >= 0} { set only [lindex $argv [expr {$i+1}]] }
array set res {}
set t00 [clock milliseconds]
bwd::prepare
# each section's figures are kept in build/ so that one section can be rerun
# alone (-only) on the others' last results
set cache [file join $bwd::dir results[expr {$short ? "_short" : ""}].tcl]
if {$only ne "" && [file readable $cache]} {
    set fh [open $cache]; array set res [read $fh]; close $fh
}
set md ""
foreach sec {bwb bws bwc} {
    if {$only ne "" && $only ne $sec} continue
    set t0 [clock milliseconds]
    append md [${sec}::run $short res]
    puts stderr "bw: $sec done in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    set fh [open $cache w]; puts $fh [array get res]; close $fh
}
set out [expr {$short ? [file join $::amtrell::root build analysis bandwidth_short.md] : [file join $::amtrell::root doc bandwidth.md]}]
if {$only ne ""} { set out [file join $::amtrell::root build analysis bandwidth_$only.md] }
file mkdir [file dirname $out]
set fh [open $out w]
puts -nonewline $fh $md
close $fh
puts stderr "bw: wrote $out in [expr {([clock milliseconds]-$t00)/1000.0}] s"
