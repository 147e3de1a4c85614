#!/usr/bin/env tclsh
# Cross-check of the band the gain row is defined over (la_ac: min |H| over
# 100 MHz - 1 GHz): the AC gain against a small-signal transient at 300 MHz
# (bench la_ac_tran; their difference xdiff must stay within la.yaml's
# limit, or bench::run fails), at typical and at the lowest-gain ci corner
# of build/results/la_ac_ci.res (run la_ac over the ci set first).
# Control: the same check at 10 MHz at typical, where the AC of the
# self-heating npn13G2 model is known to disagree with the transient, must
# fail its xdiff limit, or this script fails (the check would see nothing).
package require amtrell
set R $::amtrell::root
source [file join $R blocks la retry.tcl]
set f [file join $R build results la_ac_ci.res]
if {![file readable $f]} { error "xcheck: $f missing (run la_ac over the ci set first)" }
set worst ""
set fh [open $f]
foreach l [split [read $fh] \n] {
    if {[llength $l] == 3 && [lindex $l 0] eq "gain" && ($worst eq "" || [lindex $l 1] < [lindex $worst 0])} {
        set worst [lrange $l 1 2]
    }
}
close $fh
set cs [list [dict replace [corners::make] vdd 1.35]]
foreach c [spec::corner_set ci] {
    set c [dict replace $c vdd 1.35]
    if {[corners::label $c] eq [lindex $worst 1] && [corners::label $c] ne [corners::label [lindex $cs 0]]} { lappend cs $c }
}
if {[llength $cs] != 2} { error "xcheck: lowest-gain corner '[lindex $worst 1]' of $f is not a ci corner other than typical" }
proc show {f} {
    set fh [open $f]
    foreach l [split [string trim [read $fh]] \n] { puts "  $l" }
    close $fh
}
bench::run la la_ac_tran $cs -out la_ac_tran_ci -retry $::retry_variants
puts "xcheck: AC against transient at 300 MHz within limit:"
show [file join $R build results la_ac_tran_ci.internal]
set B [file join $R build la]
if {![catch {bench::run la la_ac_tran [lrange $cs 0 0] -out la_ac_tran_10M -resdir $B -conds {freq 10e6} -retry $::retry_variants} err]} {
    show [file join $B la_ac_tran_10M.internal]
    error "xcheck: the control at 10 MHz passed: the check did not see the AC's self-heating dip"
}
if {![regexp {internal target\(s\) out of limit:\s+xdiff} $err]} { error $err }
puts "xcheck: control at 10 MHz caught (AC and transient disagree there, as expected):"
show [file join $B la_ac_tran_10M.internal]
