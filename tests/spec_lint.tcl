#!/usr/bin/env tclsh
# The specification table loads, validates, and keeps every row of the
# requirements' starting table in its order, each with the requirement's figure.
package require amtrell
spec::load
set req_order {supply vce_max rate gain bw step_coarse step_middle step_fine
    mono_coarse mono_middle mono_fine offset_resid idd bo_fall bo_rise bo_hyst}
set ids {}
foreach r [spec::rows] { if {[dict get $r source] eq "requirement"} { lappend ids [dict get $r id] } }
set got [lrange $ids 0 [expr {[llength $req_order]-1}]]
if {[join $got] ne [join $req_order]} {
    puts "spec-lint: rows of the starting table out of order or missing:\n  want $req_order\n  got  $got"
    exit 1
}
foreach r [spec::rows] {
    if {[dict get $r requirement] eq ""} { puts "spec-lint: row [dict get $r id] has an empty requirement figure"; exit 1 }
}
puts "spec-lint: [llength [spec::rows]] rows, the starting table's rows in order"
