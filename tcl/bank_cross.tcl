#!/usr/bin/env tclsh
# Thresholds of one threshold-adjust bank from a nested DC sweep (the input
# inner, the bank's code outer), called from the bank bench's .control:
#   dc Vd START STOP STEP Vcode_<bank> 0 N-1 1
#   wrdata sweep.txt v(obsp)-v(obsn) v(injp)+v(injn)
#   shell tclsh bank_cross.tcl sweep.txt BANK N TH0 thresholds.txt
# The observed node lies after the bank's injection node and is linear over
# several steps around each threshold, so the input at which it crosses zero
# (linear interpolation) is the code's threshold, up to a constant (the
# offset of the stages after it, the same for every code: steps, DNL and
# monotonicity are exact).  TH0 (V) is the input offset the sweep rides on.
# Appends "BANK CODE THRESHOLD_mV CM_mV" per code to thresholds.txt (CM: the injection node's
# common mode at the threshold); exits 2 on a code without one crossing.
lassign $argv in bank n th0 out
set fh [open $in]; set rows [split [string trim [read $fh]] \n]; close $fh
if {[llength $rows] % $n} { puts stderr "bank_cross: $in: [llength $rows] rows is not a multiple of $n codes"; exit 2 }
set m [expr {[llength $rows] / $n}]
set lines {}
for {set c 0} {$c < $n} {incr c} {
    set x {}; set y {}; set z {}
    foreach r [lrange $rows [expr {$c*$m}] [expr {($c+1)*$m - 1}]] {
        lappend x [lindex $r 0]; lappend y [lindex $r 1]; lappend z [lindex $r 3]
    }
    set found {}
    for {set i 1} {$i < $m} {incr i} {
        set y0 [lindex $y [expr {$i-1}]]; set y1 [lindex $y $i]
        if {($y0 < 0) != ($y1 < 0)} {
            set f [expr {$y0 / ($y0 - $y1)}]
            set x0 [lindex $x [expr {$i-1}]]; set x1 [lindex $x $i]
            set z0 [lindex $z [expr {$i-1}]]; set z1 [lindex $z $i]
            lappend found [expr {$x0 + $f*($x1-$x0)}] [expr {$z0 + $f*($z1-$z0)}]
        }
    }
    if {[llength $found] != 2} {
        puts stderr "bank_cross: $bank code $c: [expr {[llength $found]/2}] zero crossings in the sweep (want 1)"; exit 2
    }
    lassign $found xt zt
    lappend lines [format "%s %d %.6f %.4f" $bank $c [expr {($th0 + $xt)*1000}] [expr {$zt*500}]]
}
set fh [open $out a]; puts $fh [join $lines \n]; close $fh
