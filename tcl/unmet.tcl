#!/usr/bin/env tclsh
# The list of unmet figures and items not built: the last step of make test.
#   tclsh tcl/unmet.tcl ?--targets "T1 T2 .."? ?--results DIR? ?--spec F?
#                       ?--register F? ?--deliverables F? ?--readme F|none?
#                       ?--write-readme?
# Collects
#   rows        every row of the table, held by tcl/check.tcl against all
#               results DIR/*.res with the register spec/unmet.yaml: each row
#               that is not PASS (or a condition) is listed with its figure;
#   figures     flow figures outside the table (DIR/*.figures, one line a
#               corner: id value limit corner PASS|UNMET), e.g. the layout
#               slice's bandwidth budget;
#   items       every deliverable of spec/deliverables.yaml not built yet.
# Prints the list and its count.  Fails (exit 1) when a row fails and is not
# registered, a registered row or figure now passes (stale register), a row
# is MISSING (no value, or short of its bench's corners or seeds), a
# registered id is neither a row nor a figure measured in this run, a
# deliverable marked built names a check that make test does not run, or
# the README's list of unmet items (between the unmet markers) names other
# items than this list (--write-readme rewrites it).
package require amtrell

set opt [dict create --targets "" --results [file join $::amtrell::root build results] \
    --spec "" --register "" --deliverables "" --readme [file join $::amtrell::root README.md] --write-readme 0]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--write-readme"} { dict set opt $a 1; continue }
    if {![dict exists $opt $a]} { puts stderr "unmet: unknown option $a"; exit 2 }
    dict set opt $a [lindex $argv [incr i]]
}
if {[dict get $opt --spec] ne ""} { spec::load [dict get $opt --spec] }
if {[dict get $opt --register] ne ""} { spec::load_register [dict get $opt --register] }
set problems {}
set items {}   ;# {kind id status figure where}

# ---- rows: the checker over every results file
set dir [dict get $opt --results]
set res [lsort [glob -nocomplain -directory $dir *.res]]
set tsv [file join $::amtrell::root build unmet rows.tsv]
file delete -force $tsv
set cmd [list tclsh [file join $::amtrell::root tcl check.tcl] --tsv $tsv]
if {[dict get $opt --spec] ne ""} { lappend cmd --spec [dict get $opt --spec] }
if {[dict get $opt --register] ne ""} { lappend cmd --register [dict get $opt --register] }
set rc [catch {exec {*}$cmd {*}[expr {[llength $res] ? $res : [list [file join $dir none.res]]}] 2>@1} out]
if {![file exists $tsv]} {
    if {![llength $res]} {
        # no results at all: every row of a CI bench is missing
        foreach r [spec::rows] {
            if {[dict get $r bench] ne "none"} { lappend items [list row [dict get $r id] MISSING - "no results in $dir"] }
        }
        lappend problems "no results file in $dir"
    } else {
        puts $out; puts "unmet: the checker did not run"; exit 2
    }
} else {
    set fh [open $tsv]
    while {[gets $fh l] >= 0} {
        lassign [split $l \t] id st v c mg bench note
        if {$st eq "PASS"} continue
        set unit [dict get [spec::row $id] unit]
        set fig [expr {$v eq "-" ? "-" : "$v $unit"}]
        set where [expr {$c eq "-" ? "bench $bench" : $c}]
        if {$note ne ""} { append where " ($note)" }
        if {[spec::registered $id]} {
            set b [dict get [spec::register] $id best]
            append where "; best so far [dict get $b figure] at [dict get $b corner]"
        }
        lappend items [list row $id $st $fig $where]
        switch -- $st {
            FAIL    { lappend problems "row $id fails ($fig at $c) and is not registered in spec/unmet.yaml" }
            STALE   { lappend problems "row $id is registered as unmet but passes ($fig at $c): remove its entry" }
            MISSING { lappend problems "row $id is missing measurements (bench $bench)" }
        }
    }
    close $fh
}

# ---- flow figures
set seen {}
foreach f [lsort [glob -nocomplain -directory $dir *.figures]] {
    set fh [open $f]
    while {[gets $fh l] >= 0} {
        if {[llength $l] != 5} continue
        lassign $l id v lim c verdict
        dict lappend seen $id [list $v $lim $c $verdict]
    }
    close $fh
}
dict for {id pts} $seen {
    set bad [lmap p $pts { if {[lindex $p 3] eq "PASS"} continue; set p }]
    if {[llength $bad]} {
        set w [lindex [lsort -real -index 0 $bad] 0]
        lassign $w v lim c
        set where "$c (limit $lim, [llength $bad] of [llength $pts] corners)"
        if {[spec::registered $id]} {
            set b [dict get [spec::register] $id best]
            append where "; best so far [dict get $b figure] at [dict get $b corner]"
            lappend items [list figure $id UNMET $v $where]
        } else {
            lappend items [list figure $id FAIL $v $where]
            lappend problems "figure $id misses its limit ($v at $c) and is not registered in spec/unmet.yaml"
        }
    } elseif {[spec::registered $id]} {
        lappend problems "figure $id is registered as unmet but meets its limit at every corner: remove its entry"
    }
}
foreach id [dict keys [spec::register]] {
    if {[catch {spec::row $id}] && ![dict exists $seen $id]} {
        lappend problems "register entry $id is neither a row of the table nor a figure measured in this run"
    }
}

# ---- deliverables
set targets [dict get $opt --targets]
if {[catch {spec::deliverables [dict get $opt --deliverables]} dl]} { puts "unmet: $dl"; exit 1 }
foreach d $dl {
    if {[dict get $d built]} {
        foreach t [dict get $d check] {
            if {$t ni $targets} { lappend problems "deliverable [dict get $d id] is marked built, but its check '$t' is not run by make test" }
        }
        continue
    }
    set note [expr {[dict exists $d note] ? " ([dict get $d note])" : ""}]
    lappend items [list [dict get $d kind] [dict get $d id] "NOT BUILT" - "[dict get $d what]$note"]
}

# ---- print
set md "| kind | item | status | figure | where / what |\n|---|---|---|---|---|\n"
foreach it $items { append md "| [join $it { | }] |\n" }
puts "Unmet figures and items not built ([llength $items]):"
puts -nonewline $md
set mdf [file join $::amtrell::root build unmet unmet.md]
file mkdir [file dirname $mdf]
set fh [open $mdf w]; puts -nonewline $fh $md; close $fh

# ---- the README shows the same list (item and status)
set readme [dict get $opt --readme]
if {$readme ne "none"} {
    set fh [open $readme]; set text [read $fh]; close $fh
    set b "<!-- unmet:begin -->"; set e "<!-- unmet:end -->"
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} {
        lappend problems "$readme has no unmet list between $b and $e"
    } else {
        set short "| item | status |\n|---|---|\n"
        foreach it $items { append short "| [lindex $it 1] | [lindex $it 2] |\n" }
        set now [string range $text [expr {$i + [string length $b]}] [expr {$j - 1}]]
        if {[dict get $opt --write-readme]} {
            set text "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n$short[string range $text $j end]"
            set fh [open $readme w]; puts -nonewline $fh $text; close $fh
            puts "unmet: README list rewritten ([llength $items] items)"
        } elseif {[string trim $now] ne [string trim $short]} {
            lappend problems "the README's unmet list differs from this one (make unmet-readme rewrites it)"
        }
    }
}

if {[llength $problems]} {
    puts "unmet: FAIL"
    foreach p $problems { puts "  $p" }
    exit 1
}
puts "unmet: [llength $items] item(s) on the list; every failing figure is registered and every built item is checked"
exit 0
