#!/usr/bin/env tclsh
# Spec checker: holds measured figures against spec/amtrell_spec.yaml.
#   tclsh tcl/check.tcl ?--spec F? ?--built b1,b2? ?--block B? ?--rows r1,..? ?--md OUT? results.res ...
# --block B holds only the rows whose bench belongs to block B (a block's own
# CI check); --rows r1,r2 only the named rows (each must be measured: a
# partial check of a block that is not signed off); without them every row
# of the table is held.
# A results file has one measurement a line:  <row-id> <value> <corner-label>
# ('#' starts a comment; a line "ERROR <text>" records a simulator failure).
# Prints one row per spec row: name | brief | limit | worst (where) | margin | status
# Exit 0 when every row passes, 1 on any FAIL or MISSING, 2 on bad input.
package require amtrell

proc usage {} {
    puts stderr "usage: check.tcl ?--spec FILE? ?--built BENCH,..? ?--block B? ?--rows ID,..? ?--md OUT? RESULTS..."
    exit 2
}
proc bad {msg} { puts stderr "check: ERROR: $msg"; exit 2 }

set files {}
set built_override {}
set block ""
set only {}
set mdout ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --spec  { spec::load [lindex $argv [incr i]] }
        --built { set built_override [split [lindex $argv [incr i]] ,] }
        --md    { set mdout [lindex $argv [incr i]] }
        --block { set block [lindex $argv [incr i]] }
        --rows  { set only [split [lindex $argv [incr i]] ,] }
        default { if {[string match -* $a]} usage; lappend files $a }
    }
}
if {[catch {spec::data} e]} { bad $e }
if {![llength $files]} { bad "no results files given" }
foreach id $only { if {[catch {spec::row $id}]} { bad "--rows: unknown row '$id'" } }

# ---- read every results file; any defect is fatal, with file and line ----
array set meas {}
set simerr {}
foreach f $files {
    if {![file readable $f]} { bad "$f: results file missing or unreadable" }
    set fh [open $f r]
    set ln 0
    while {[gets $fh line] >= 0} {
        incr ln
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match ERROR* $line]} { lappend simerr "$f:$ln: $line"; continue }
        if {[llength $line] != 3} { bad "$f:$ln: malformed line (want: row value corner): '$line'" }
        lassign $line id v c
        if {[catch {spec::row $id}]} { bad "$f:$ln: unknown row '$id'" }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            bad "$f:$ln: row '$id': value '$v' is not a finite number"
        }
        lappend meas($id) [list $v $c "$f:$ln"]
    }
    close $fh
}

# --built B1,B2: exactly these benches count as built (the checker's own
# test cases stay independent of which benches the table marks built)
proc built {bench} {
    upvar #0 built_override bo
    if {[llength $bo]} { return [expr {$bench in $bo}] }
    return [spec::bench_built $bench]
}

# Margin of one value against a row's limits (positive = inside).
proc margin {lo hi v} {
    set m ""
    if {$lo ne ""} { set m [expr {$v - $lo}] }
    if {$hi ne ""} { set mh [expr {$hi - $v}]; if {$m eq "" || $mh < $m} { set m $mh } }
    return $m
}

set rows {}
set fails 0
foreach r [spec::rows] {
    set id [dict get $r id]
    set bench [dict get $r bench]
    set brief [dict get $r brief]
    set unit [dict get $r unit]
    if {$block ne "" && ($bench eq "none" || [dict get [spec::data] benches $bench block] ne $block)} continue
    if {[llength $only] && $id ni $only} continue
    if {$bench eq "none"} {
        lappend rows [list $id $brief "-" "condition" "-" COND]
        continue
    }
    set lo [spec::limit $id min]; set hi [spec::limit $id max]
    set lim [expr {$lo ne "" && $hi ne "" ? "$lo .. $hi $unit" : ($lo ne "" ? ">= $lo $unit" : "<= $hi $unit")}]
    if {![info exists meas($id)]} {
        if {[built $bench] || $id in $only} {
            lappend rows [list $id $brief $lim "no measurement ($bench)" "-" MISSING]; incr fails
        } else {
            lappend rows [list $id $brief $lim "bench $bench not built yet" "-" "NOT BUILT"]
        }
        continue
    }
    set worst ""
    foreach m $meas($id) {
        lassign $m v c where
        set mg [margin $lo $hi $v]
        if {$worst eq "" || $mg < [lindex $worst 0]} { set worst [list $mg $v $c] }
    }
    lassign $worst mg v c
    set n [llength $meas($id)]
    set st [expr {$mg >= 0 ? "PASS" : "FAIL"}]
    if {$st eq "FAIL"} { incr fails }
    lappend rows [list $id $brief $lim [format "%.4g %s at %s (%d pts)" $v $unit $c $n] [format "%+.3g %s" $mg $unit] $st]
}

if {![llength $rows]} { bad "no row of the table belongs to block '$block'" }
set hdr {row "brief" "limit" "worst measured" margin status}
set out "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
foreach r $rows { append out "| [join $r { | }] |\n" }
puts -nonewline $out
if {$mdout ne ""} { file mkdir [file dirname $mdout]; set fh [open $mdout w]; puts -nonewline $fh $out; close $fh }
foreach e $simerr { puts stderr "check: simulator error recorded: $e"; incr fails }
if {$fails} {
    puts "check: FAIL ($fails row(s) failed, missing or with simulator errors)"
    exit 1
}
puts "check: PASS"
exit 0
