#!/usr/bin/env tclsh
# Planted faults of the LA, applied to a copy of the DUT netlist under
# build/la/faults; each must make its check FAIL, or this script fails.
#  A: one fine-bank unit cell drawn at double width (npn Nx 2, rppd w x2)
#     in bit 1: the bit weighs 3 units, code 3 equals code 4 -> mono_fine
#  B: the tails of stages 5 and 6 undersized (one 0.5 mA unit instead of
#     three each): the passband gain at 1.35 V must fall under 50 dB at the
#     CI corners -> gain (stage 5 alone leaves 51.8 dB at the lowest-gain
#     corner)
package require amtrell
# arguments: which faults (fine, tail); default both
set which [expr {[llength $argv] ? $argv : {fine tail}}]
source [file join $::amtrell::root blocks la retry.tcl]
set dir [file join $::amtrell::root build la faults]
file mkdir $dir
set good [bench::dut_netlist la [file join $dir good]]
set fh [open $good]; set net [read $fh]; close $fh

proc subckt {net name} {
    if {![regexp -indices "\\n\\.subckt $name \[^\\n\]*\\n.*?\\n\\.ends" $net m]} { error "faults: no subckt $name" }
    return $m
}
proc write {dir name text} {
    set f [file join $dir $name.spice]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc expect_fail {what row files} {
    set rc [catch {exec tclsh [file join $::amtrell::root tcl check.tcl] --register none {*}$files 2>@1} out]
    set failed [regexp "\\| $row \\|\[^\\n\]*\\| FAIL \\|" $out]
    if {!$rc || !$failed} {
        puts $out
        error "faults: $what was NOT caught (row $row did not fail)"
    }
    puts "faults: $what caught: row $row FAIL"
}

if {"fine" in $which} {
# ---- A: fine-bank unit at double width ----
lassign [subckt $net la_bank_fine] a b
set sub [string range $net $a $b]
set n0 [regsub {(\nXQU1\[1\] [^\n]*npn13G2 Nx=)1} $sub {\12} sub]
set n1 [regsub {(\nXRU1\[1\] [^\n]* w=)1e-6} $sub {\12e-6} sub]
if {$n0 != 1 || $n1 != 1} { error "faults: fine-bank unit not found in the netlist" }
set fa [write $dir fault_fine_unit [string replace $net $a $b $sub]]
bench::run la la_banks [spec::corner_set typ] -dut $fa -out fault_fine_unit -resdir $dir -retry $::retry_variants
expect_fail "fine unit at double width" mono_fine [list [file join $dir fault_fine_unit.res]]

}
if {"tail" in $which} {
# ---- B: stage 5 and 6 tails undersized ----
lassign [subckt $net la_gsl] a b
set sub [string range $net $a $b]
set sub [string map {".subckt la_gsl " ".subckt la_gsl_fault "} $sub]
set n0 [regsub {\nXQT\[2\] [^\n]*} $sub "" sub]
set n1 [regsub {\nXQT\[1\] [^\n]*} $sub "" sub]
set n2 [regsub -all {(\nXS[56] [^\n]*) la_gsl(?=\n)} $net "\\1 la_gsl_fault" net2]
if {$n0 != 1 || $n1 != 1 || $n2 != 2} { error "faults: stage 5 and 6 tails not found in the netlist" }
set fb [write $dir fault_tail "$net2\n$sub\n"]
bench::run la la_ac [spec::corner_set ci] -dut $fb -out fault_tail -resdir $dir -retry $::retry_variants
expect_fail "stage 5 and 6 tails undersized" gain [list [file join $dir fault_tail.res]]
}
puts "faults: planted LA faults caught: $which"
