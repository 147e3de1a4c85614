#!/usr/bin/env tclsh
# Run one CACE bench parameter with the Tcl fallback runner.
#   tclsh tcl/run_bench.tcl BLOCK PARAM ?-set typ|ci|full|full_mos? ?-mc N?
#                           ?-mcset typ|ci? ?-dut NETLIST? ?-out NAME?
#                           ?-partial 1?
# Corners come from the spec's corner sets; -mc adds N fixed-seed mismatch
# runs on each corner of -mcset (default typ); N a number or a spec param
# (-mc mc_ci: the spec's CI count).  Writes build/results/NAME.res.
# -partial 1: a run that fails is an ERROR line there, the others go on.
package require amtrell
lassign $argv block param
set opt [dict merge {-set typ -mc 0 -mcset typ -dut "" -out "" -partial 0} [lrange $argv 2 end]]
set cs {}
if {[dict get $opt -set] ne "none"} { set cs [spec::corner_set [dict get $opt -set]] }
if {[corners::mc_count [dict get $opt -mc]] > 0} {
    lappend cs {*}[corners::with_mc [spec::corner_set [dict get $opt -mcset]] [dict get $opt -mc]]
}
# a block may list convergence retry variants in blocks/<block>/retry.tcl
set retry {}
set rf [file join [bench::blockdir $block] retry.tcl]
if {[file readable $rf]} { source $rf; set retry $::retry_variants }
set t0 [clock milliseconds]
set rows [bench::run $block $param $cs -dut [dict get $opt -dut] -out [dict get $opt -out] -retry $retry -partial [dict get $opt -partial]]
puts "run_bench: $block $param: [llength $cs] corner(s), [llength $rows] measurement(s), [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
