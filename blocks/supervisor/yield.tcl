#!/usr/bin/env tclsh
# Joint yield at 1.35 V (spec row yield_135), per fixed mismatch seed 1..N
# (N = the spec's mc_ci, the count both Monte Carlo runs use): a seed passes
# when, with that seed, the LA's passband gain at 1.35 V (its own mismatch
# MC, build/results/la_ac_mc.res) meets the gain row's limit AND the
# supervisor's trips (build/results/sup_ramp_mc.res) meet their rows, the
# falling trip also above the supply where the LA gain fails
# (build/la/vdd_gainfail.txt).  An LA seed that did not converge (an ERROR
# line of la_ac_mc.res) or has no result fails that seed; every seed is
# printed.  No stand-in value is used for a missing input: it is a failure.
#   tclsh yield.tcl ?-la F? ?-gainfail F? ?-sup F? ?-out F?
# Writes the row "yield_135 <percent> <label>" to build/results/yield.res.
package require amtrell
set R $::amtrell::root
set opt [dict create -la $R/build/results/la_ac_mc.res \
    -gainfail $R/build/la/vdd_gainfail.txt -sup $R/build/results/sup_ramp_mc.res \
    -out $R/build/results/yield.res]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {![dict exists $opt $a]} { puts stderr "yield: unknown option $a"; exit 2 }
    dict set opt $a [lindex $argv [incr i]]
}
set out [dict get $opt -out]
file delete -force $out
proc fail {msg} { puts "yield: FAIL: $msg"; exit 1 }

# rows of a results file: id -> {seed value ...} for labels with mismatch#<seed>;
# ERROR lines with a seed in their label: ERROR -> {seed text ...}
proc read_mc {f ids {need ""}} {
    set d [dict create]
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {[regexp {^ERROR (\S*mismatch#(\d+)\S*):? (.*)$} $l -> lab s msg]} {
            if {$need eq "" || [string match $need $lab]} { dict set d ERROR $s $msg }
            continue
        }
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

set n [spec::param mc_ci]
set seeds {}
for {set s 1} {$s <= $n} {incr s} { lappend seeds $s }
foreach k {-la -gainfail -sup} {
    if {![file readable [dict get $opt $k]]} { fail "[dict get $opt $k] missing: run make la-feed (LA) and the supervisor's MC (sup.tcl ci -mc mc_ci) first" }
}
set fh [open [dict get $opt -gainfail]]; set vgf [string trim [read $fh]]; close $fh
if {![string is double -strict $vgf]} { fail "[dict get $opt -gainfail]: '$vgf' is not a supply value" }
set la [read_mc [dict get $opt -la] gain *1.35V*]
set sup [read_mc [dict get $opt -sup] {bo_fall bo_rise bo_hyst}]
set gmin [spec::limit gain min]
# the trip rows' limits (either side where the row has it)
set checks {}
foreach id {bo_fall bo_rise bo_hyst} {
    foreach side {min max} {
        set v [spec::limit $id $side]
        if {$v ne ""} { lappend checks $id [expr {$side eq "min" ? ">=" : "<="}] $v }
    }
}
puts "yield: seeds 1-$n (spec mc_ci); pass = LA gain >= $gmin dB at 1.35 V, bo_fall > $vgf V (LA gain-fail supply), [join [lmap {id op v} $checks {list $id $op $v}] {, }]"
puts "| seed | LA gain (dB) | bo_fall (V) | bo_rise (V) | bo_hyst (mV) | pass |\n|---|---|---|---|---|---|"
set npass 0
set bad {}
foreach s $seeds {
    set why {}
    if {[dict exists $la gain $s]} {
        set g [dict get $la gain $s]
        if {$g < $gmin} { lappend why "gain < $gmin dB" }
    } elseif {[dict exists $la ERROR $s]} {
        set g "no convergence"; lappend why "LA run did not converge: [dict get $la ERROR $s]"
    } else {
        set g "missing"; lappend why "no LA result for this seed"
    }
    set t {}
    foreach id {bo_fall bo_rise bo_hyst} {
        if {[dict exists $sup $id $s]} { dict set t $id [dict get $sup $id $s] } else { dict set t $id missing; lappend why "no $id result" }
    }
    foreach {id op v} $checks {
        set x [dict get $t $id]
        if {[string is double -strict $x] && !([expr "$x $op $v"])} { lappend why "$id $op $v not met" }
    }
    set f [dict get $t bo_fall]
    if {[string is double -strict $f] && $f <= $vgf} { lappend why "bo_fall not above the LA gain-fail supply" }
    set ok [expr {![llength $why]}]
    if {$ok} { incr npass } else { lappend bad "seed $s: [join $why {; }]" }
    puts "| $s | $g | $f | [dict get $t bo_rise] | [dict get $t bo_hyst] | [expr {$ok ? "yes" : "NO"}] |"
}
foreach b $bad { puts "yield: $b" }
set extra {}
if {[dict exists $sup bo_fall]} { set extra [lsort -integer [lsearch -all -inline -not -regexp [dict keys [dict get $sup bo_fall]] "^([join $seeds |])\$"]] }
if {[llength $extra]} { puts "yield: note: supervisor seeds beyond mc_ci ($extra) are not counted" }
set pct [format %.2f [expr {100.0*$npass/$n}]]
set row "yield_135 $pct typ/1.35V/27C/mismatch#1-$n"
file mkdir [file dirname $out]
set fh [open $out w]; puts $fh "# joint yield ($n seeds, LA gain MC and supervisor trip MC with the same seeds)\n$row"; close $fh
puts $row
