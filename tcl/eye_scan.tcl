#!/usr/bin/env tclsh
# Eye of a PRBS transient, called from the eye bench's .control:
#   wrdata wave.txt vo          (vo in mV, on a uniform grid of UI/K)
#   shell tclsh eye_scan.tcl wave.txt OUT.data FIRST NBITS K
# FIRST is the first sample of the analysed window (a whole UI after the
# lead-in), NBITS the number of bits in it.  Writes one line to OUT.data:
#   eye_height(mV) eye_width(UI) jitter_pp(UI) swing(mVpp)
# Eye height: over the K sampling phases, the best (lowest sample above zero
# minus highest sample below zero).  Jitter: peak-peak spread of the
# zero-crossing phases; eye width = 1 UI - jitter.  Swing: max - min.
lassign $argv in out first nbits k
if {$k eq ""} { set k 32 }
set fh [open $in]; set lines [split [string trim [read $fh]] \n]; close $fh
set vo {}
foreach l $lines { lappend vo [lindex $l 1] }
set last [expr {$first + $k*$nbits - 1}]
if {[llength $vo] <= $last} { puts stderr "eye_scan: $in has [llength $vo] samples, need [expr {$last+1}]"; exit 2 }
set w [lrange $vo $first $last]
set best -1e9
for {set ph 0} {$ph < $k} {incr ph} {
    set pmin 1e9; set nmax -1e9
    for {set i $ph} {$i < [llength $w]} {incr i $k} {
        set x [lindex $w $i]
        if {$x > 0} { if {$x < $pmin} { set pmin $x } } elseif {$x > $nmax} { set nmax $x }
    }
    set h [expr {($pmin > 1e8 || $nmax < -1e8) ? 0 : $pmin - $nmax}]
    if {$h > $best} { set best $h }
}
set ref ""; set jmin 0; set jmax 0
for {set i 0} {$i < [llength $w]-1} {incr i} {
    set a [lindex $w $i]; set b [lindex $w [expr {$i+1}]]
    if {$a*$b < 0} {
        set t [expr {$i + $a/($a-$b)}]
        set p [expr {fmod($t, double($k))}]
        if {$ref eq ""} { set ref $p }
        set d [expr {$p - $ref}]
        if {$d > $k/2.0} { set d [expr {$d-$k}] } elseif {$d < -$k/2.0} { set d [expr {$d+$k}] }
        set jmin [expr {min($jmin,$d)}]; set jmax [expr {max($jmax,$d)}]
    }
}
set jit [expr {$ref eq "" ? 1.0 : ($jmax-$jmin)/double($k)}]
set sw [expr {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w]}]
set fh [open $out w]
puts $fh [format "%.6g %.6g %.6g %.6g" [expr {max($best,0)}] [expr {1.0-$jit}] $jit $sw]
close $fh
