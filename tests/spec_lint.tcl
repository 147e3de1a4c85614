#!/usr/bin/env tclsh
# The specification table loads, validates, and keeps every row of the
# brief's starting table in the brief's order, each with its brief figure.
package require amtrell
spec::load
set brief_order {supply vce_max rate gain bw step_coarse step_middle step_fine
    mono_coarse mono_middle mono_fine offset_resid idd bo_fall bo_rise bo_hyst}
set ids {}
foreach r [spec::rows] { if {[dict get $r source] eq "brief"} { lappend ids [dict get $r id] } }
set got [lrange $ids 0 [expr {[llength $brief_order]-1}]]
if {[join $got] ne [join $brief_order]} {
    puts "spec-lint: brief rows out of order or missing:\n  want $brief_order\n  got  $got"
    exit 1
}
foreach r [spec::rows] {
    if {[dict get $r brief] eq ""} { puts "spec-lint: row [dict get $r id] has an empty brief figure"; exit 1 }
}
puts "spec-lint: [llength [spec::rows]] rows, brief rows in order"
