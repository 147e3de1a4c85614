#!/usr/bin/env tclsh
# Spec checker: holds measured figures against spec/amtrell_spec.yaml.
#   tclsh tcl/check.tcl ?--spec F? ?--register F? ?--built b1,b2? ?--block B?
#                       ?--rows r1,..? ?--md OUT? ?--tsv OUT? results.res ...
# --block B holds only the rows whose bench belongs to block B (a block's own
# CI check); --rows r1,r2 only the named rows (each must be measured: a
# partial check of a block that is not signed off); without them every row
# of the table is held.
# A results file has one measurement a line:  <row-id> <value> <corner-label>
# ('#' at the start of a line or after a blank starts a comment, so a label
# keeps its seed, as in mismatch#7; a line "ERROR <text>" records a
# simulator failure).
# Status of a row: PASS; FAIL (a value out of limit); UNMET (out of limit and
# registered in spec/unmet.yaml: printed, not a failure); STALE (registered
# but every value now inside: the register is out of date, a failure);
# MISSING (no value, or fewer corners or seeds than the bench's CI set in the
# spec); NOT IN CI / NOT BUILT (the bench is not run by CI or not built);
# COND (a condition, no limit).
# Prints one row per spec row: name | requirement | limit | worst (where) | margin | status
# Exit 0 when every row passes or is UNMET, 1 on FAIL, STALE or MISSING, 2 on bad input.
package require amtrell

proc usage {} {
    puts stderr "usage: check.tcl ?--spec FILE? ?--register FILE? ?--built BENCH,..? ?--block B? ?--rows ID,..? ?--md OUT? ?--tsv OUT? RESULTS..."
    exit 2
}
proc bad {msg} { puts stderr "check: ERROR: $msg"; exit 2 }

set files {}
set built_override {}
set block ""
set only {}
set mdout ""
set tsvout ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --spec  { spec::load [lindex $argv [incr i]] }
        --register { spec::load_register [lindex $argv [incr i]] }
        --tsv   { set tsvout [lindex $argv [incr i]] }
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
        set line [string trim [regsub {(^|\s)#.*$} $line ""]]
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

# A row of this bench without a measurement is MISSING (a failure): the
# bench is built and CI runs it (or --built names it).
proc counts {bench} {
    upvar #0 built_override bo
    if {[llength $bo]} { return [expr {$bench in $bo}] }
    return [expr {[spec::bench_built $bench] && [spec::bench_ci $bench]}]
}

# Margin of one value against a row's limits (positive = inside).
proc margin {lo hi v} {
    set m ""
    if {$lo ne ""} { set m [expr {$v - $lo}] }
    if {$hi ne ""} { set mh [expr {$hi - $v}]; if {$m eq "" || $mh < $m} { set m $mh } }
    return $m
}

# Corners and seeds a row was measured at, against its bench's CI set:
# returns "" or what is short.
proc coverage {bench ms} {
    set d [dict get [spec::data] benches $bench]
    set short {}
    set corners {}; set seeds {}
    foreach m $ms {
        set c [lindex $m 1]
        if {[regexp {mismatch#(\d+)(/|$)} $c -> n]} { lappend seeds $n } else { lappend corners $c }
    }
    set corners [lsort -unique $corners]; set seeds [lsort -unique $seeds]
    if {[dict exists $d corners]} {
        set want [llength [spec::corner_set [dict get $d corners]]]
        if {[llength $corners] < $want} { lappend short "[llength $corners] of $want corners ([dict get $d corners])" }
    }
    if {[dict exists $d mc]} {
        set want [spec::param [dict get $d mc]]
        if {[llength $seeds] < $want} { lappend short "[llength $seeds] of $want seeds" }
    }
    join $short ", "
}

set rows {}
set tsv {}
set fails 0
foreach r [spec::rows] {
    set id [dict get $r id]
    set bench [dict get $r bench]
    set req [dict get $r requirement]
    set unit [dict get $r unit]
    if {$block ne "" && ($bench eq "none" || [dict get [spec::data] benches $bench block] ne $block)} continue
    if {[llength $only] && $id ni $only} continue
    if {$bench eq "none"} {
        lappend rows [list $id $req "-" "condition" "-" COND]
        continue
    }
    set lo [spec::limit $id min]; set hi [spec::limit $id max]
    set lim [expr {$lo ne "" && $hi ne "" ? "$lo .. $hi $unit" : ($lo ne "" ? ">= $lo $unit" : "<= $hi $unit")}]
    set reg [spec::registered $id]
    if {![info exists meas($id)]} {
        if {$id in $only || [counts $bench]} {
            lappend rows [list $id $req $lim "no measurement ($bench)" "-" MISSING]; incr fails
            lappend tsv [list $id MISSING - - - $bench]
        } elseif {![built $bench]} {
            lappend rows [list $id $req $lim "bench $bench not built yet" "-" "NOT BUILT"]
            lappend tsv [list $id "NOT BUILT" - - - $bench]
        } else {
            lappend rows [list $id $req $lim "bench $bench not run by CI yet" "-" "NOT IN CI"]
            lappend tsv [list $id "NOT IN CI" - - - $bench]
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
    # a value out of limit is a failure whatever else; inside, the row must
    # also cover its bench's CI corners and seeds
    set short [coverage $bench $meas($id)]
    if {$mg < 0} {
        set st [expr {$reg ? "UNMET" : "FAIL"}]
    } elseif {$short ne ""} {
        set st MISSING
    } else {
        set st [expr {$reg ? "STALE" : "PASS"}]
    }
    if {$st in {FAIL MISSING STALE}} { incr fails }
    set where [format "%.4g %s at %s (%d pts)" $v $unit $c $n]
    if {$short ne ""} { append where "; short: $short" }
    if {$st eq "STALE"} { append where "; registered as unmet in spec/unmet.yaml but inside its limit: remove the entry" }
    lappend rows [list $id $req $lim $where [format "%+.3g %s" $mg $unit] $st]
    lappend tsv [list $id $st $v $c $mg $bench [expr {$short ne "" ? "short: $short" : ""}]]
}

if {![llength $rows]} { bad "no row of the table belongs to block '$block'" }
set hdr {row requirement limit "worst measured" margin status}
set out "| [join $hdr { | }] |\n|[string repeat ---| [llength $hdr]]\n"
foreach r $rows { append out "| [join $r { | }] |\n" }
puts -nonewline $out
if {$mdout ne ""} { file mkdir [file dirname $mdout]; set fh [open $mdout w]; puts -nonewline $fh $out; close $fh }
if {$tsvout ne ""} { file mkdir [file dirname $tsvout]; set fh [open $tsvout w]; foreach t $tsv { puts $fh [join $t \t] }; close $fh }
foreach e $simerr { puts stderr "check: simulator error recorded: $e"; incr fails }
if {$fails} {
    puts "check: FAIL ($fails row(s) failed, missing or with simulator errors)"
    exit 1
}
puts "check: PASS"
exit 0
