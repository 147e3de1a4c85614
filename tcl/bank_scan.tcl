#!/usr/bin/env tclsh
# Threshold-bank figures from the bank bench's operating points:
#   thresholds.txt: lines "<bank> <code> <threshold mV> <node common mode mV>"
#   tclsh bank_scan.tcl thresholds.txt OUT.data
# Writes two lines (smallest steps, then largest steps) of
#   step_coarse step_middle step_fine mono_coarse mono_middle mono_fine
#   cover_middle cover_fine range_coarse cm_shift
# and OUT.data.curve: every bank's threshold per code (for the datasheet).
lassign $argv in out
set fh [open $in]; set lines [split [string trim [read $fh]] \n]; close $fh
array set t {}; array set cm {}; array set n {}
foreach l $lines {
    if {[llength $l] != 4} { puts stderr "bank_scan: bad line '$l'"; exit 2 }
    lassign $l b c v m
    set t($b,$c) $v; set cm($b,$c) $m
    if {![info exists n($b)] || $c + 1 > $n($b)} { set n($b) [expr {$c + 1}] }
}
foreach b {coarse middle fine} {
    if {![info exists n($b)]} { puts stderr "bank_scan: no $b codes"; exit 2 }
    set smin($b) 1e9; set smax($b) -1e9; set cmin 1e9; set cmax -1e9
    for {set c 0} {$c < $n($b)} {incr c} {
        if {![info exists t($b,$c)]} { puts stderr "bank_scan: $b code $c missing"; exit 2 }
        set cmin [expr {min($cmin, $cm($b,$c))}]; set cmax [expr {max($cmax, $cm($b,$c))}]
        if {$c == 0} continue
        set s [expr {$t($b,$c) - $t($b,[expr {$c-1}])}]
        set smin($b) [expr {min($smin($b), $s)}]; set smax($b) [expr {max($smax($b), $s)}]
    }
    set mono($b) [expr {$smin($b) > 0 ? 1 : 0}]
    set cms($b) [expr {$cmax - $cmin}]
    set rng($b) [expr {$t($b,[expr {$n($b)-1}]) - $t($b,0)}]
}
# a bank's full range over one step of the next coarser bank (its largest)
set covm [expr {100.0 * $rng(middle) / $smax(coarse)}]
set covf [expr {100.0 * $rng(fine) / $smax(middle)}]
set cmsw [expr {max($cms(coarse), $cms(middle), $cms(fine))}]
set fh [open $out w]
foreach w {smin smax} {
    upvar 0 $w sx
    puts $fh [join [list $sx(coarse) $sx(middle) $sx(fine) $mono(coarse) $mono(middle) $mono(fine) $covm $covf $rng(coarse) $cmsw]]
}
close $fh
set fh [open $out.curve w]
puts $fh "# bank code threshold_mV"
foreach b {coarse middle fine} { for {set c 0} {$c < $n($b)} {incr c} { puts $fh "$b $c $t($b,$c)" } }
close $fh
