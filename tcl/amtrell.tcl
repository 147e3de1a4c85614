# amtrell -- shared Tcl for benches, analysis scripts and the spec checker.
#   ngspice::*  run decks (one or many in parallel), parse RESULT lines
#   corners::*  model-library lines and corner labels
#   spec::*     read spec/amtrell_spec.yaml (the single source of every limit)
#   bench::*    run CACE bench templates (the Tcl fallback of CACE)
#   plot::*     SVG/PNG plots for the datasheets
package provide amtrell 1.0
namespace eval ::amtrell {}
set ::amtrell::root [file normalize [file join [file dirname [info script]] ..]]
foreach f {ngspice.tcl corners.tcl spec.tcl bench.tcl plot.tcl} {
    source [file join $::amtrell::root tcl $f]
}
