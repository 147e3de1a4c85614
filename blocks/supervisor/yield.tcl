#!/usr/bin/env tclsh
# Joint yield at 1.35 V (spec row yield_135): a Monte Carlo sample passes
# when, with the same seed, the LA gain at 1.35 V meets the gain limit AND
# the supervisor's falling trip lies above the supply where the LA gain
# fails (build/la/vdd_gainfail.txt) and below the bo_fall maximum, its
# rising trip meets bo_rise and its hysteresis meets bo_hyst.
#   tclsh yield.tcl ?-standalone? ?-la F? ?-gainfail F? ?-sup F? ?-out F?
# -standalone: no LA results yet: the gain is not checked and bo_fall's
# spec minimum stands in for vdd_gainfail (said in the output and label).
# Writes the row "yield_135 <percent> <label>" to build/results/yield.res.
package require amtrell
set R $::amtrell::root
set opt [dict create -standalone 0 -la $R/build/results/la_ac_mc.res \
    -gainfail $R/build/la/vdd_gainfail.txt -sup $R/build/results/sup_ramp_mc.res \
    -out $R/build/results/yield.res]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-standalone"} { dict set opt -standalone 1; continue }
    if {![dict exists $opt $a]} { puts stderr "yield: unknown option $a"; exit 2 }
    dict set opt $a [lindex $argv [incr i]]
}
set out [dict get $opt -out]
file delete -force $out
proc fail {msg} { puts "yield: FAIL: $msg"; exit 1 }

# rows of a results file: id -> {seed value ...} for labels with mismatch#<seed>
proc read_mc {f ids {need ""}} {
    set d [dict create]
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        set l [string trim [regsub {#[^\d].*$|^#.*$} $l ""]]
        if {[llength $l] != 3} continue
        lassign $l id v lab
        if {$id ni $ids || ![regexp {mismatch#(\d+)} $lab -> s]} continue
        if {$need ne "" && ![string match $need $lab]} continue
        if {[dict exists $d $id $s]} { fail "$f: seed $s of $id appears twice" }
        dict set d $id $s $v
    }
    return $d
}

set standalone [dict get $opt -standalone]
set gmin [spec::limit gain min]
set fmax [spec::limit bo_fall max]
set rmax [spec::limit bo_rise max]
set hmin [spec::limit bo_hyst min]
if {$standalone} {
    set vgf [spec::limit bo_fall min]
    puts "yield: STANDALONE: LA gain not checked, bo_fall minimum $vgf V stands in for vdd_gainfail"
} else {
    foreach k {-la -gainfail} {
        if {![file readable [dict get $opt $k]]} {
            fail "LA MC results missing ([dict get $opt -la], [dict get $opt -gainfail]); run the LA benches first, or use -standalone"
        }
    }
    set fh [open [dict get $opt -gainfail]]; set vgf [string trim [read $fh]]; close $fh
    if {![string is double -strict $vgf]} { fail "[dict get $opt -gainfail]: '$vgf' is not a supply value" }
    set la [read_mc [dict get $opt -la] gain *1.35V*]
    if {![dict exists $la gain]} { fail "[dict get $opt -la]: no gain rows at 1.35 V with mismatch seeds" }
}
if {![file readable [dict get $opt -sup]]} { fail "supervisor MC results missing ([dict get $opt -sup])" }
set sup [read_mc [dict get $opt -sup] {bo_fall bo_rise bo_hyst}]
foreach id {bo_fall bo_rise bo_hyst} { if {![dict exists $sup $id]} { fail "[dict get $opt -sup]: no $id MC rows" } }
set seeds [lsort -integer [dict keys [dict get $sup bo_fall]]]
foreach id {bo_rise bo_hyst} {
    if {[lsort -integer [dict keys [dict get $sup $id]]] ne $seeds} { fail "supervisor $id seeds differ from bo_fall seeds" }
}
if {!$standalone && [lsort -integer [dict keys [dict get $la gain]]] ne $seeds} {
    fail "seed sets differ: LA [llength [dict keys [dict get $la gain]]] seed(s), supervisor [llength $seeds]; run both with the same -mc"
}
puts [format "yield: %d seeds; pass = gain >= %s dB and %s V < bo_fall <= %s V and bo_rise <= %s V and bo_hyst >= %s mV" \
    [llength $seeds] [expr {$standalone ? "(skipped)" : $gmin}] $vgf $fmax $rmax $hmin]
puts "| seed | LA gain (dB) | bo_fall (V) | bo_rise (V) | bo_hyst (mV) | pass |\n|---|---|---|---|---|---|"
set npass 0
foreach s $seeds {
    set f [dict get $sup bo_fall $s]; set r [dict get $sup bo_rise $s]; set h [dict get $sup bo_hyst $s]
    set g [expr {$standalone ? "-" : [dict get $la gain $s]}]
    set ok [expr {$f > $vgf && $f <= $fmax && $r <= $rmax && $h >= $hmin}]
    if {!$standalone && $g < $gmin} { set ok 0 }
    if {$ok} { incr npass }
    puts "| $s | $g | $f | $r | $h | [expr {$ok ? "yes" : "NO"}] |"
}
set pct [format %.2f [expr {100.0*$npass/[llength $seeds]}]]
set lab "typ/1.35V/27C/mismatch#[lindex $seeds 0]-[lindex $seeds end][expr {$standalone ? "/standalone" : ""}]"
set row "yield_135 $pct $lab"
file mkdir [file dirname $out]
set fh [open $out w]; puts $fh "# joint yield ([llength $seeds] seeds[expr {$standalone ? ", standalone: LA gain not checked" : ""}])\n$row"; close $fh
puts $row
