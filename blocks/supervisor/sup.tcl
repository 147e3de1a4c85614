#!/usr/bin/env tclsh
# Supervisor benches over the block's corner sets (the Tcl fallback of CACE).
#   tclsh blocks/supervisor/sup.tcl typ|ci|full|mc ?-mc N? ?-dut NETLIST? ?-tag T?
# typ : the four benches (sup_ramp, sup_power, sup_dip, sup_glitch) at typical.
# ci  : CI form: per bench, the spec's ci set (ramp, power) or typical (dips)
#       plus this block's measured extremes (below).
# mc  : only the slow ramp, N fixed-seed mismatch runs at typical (trips and
#       hysteresis), to build/results/sup_ramp_mc.res (the yield reads it).
#       -mc N with typ or ci adds the same run; N a number or a spec
#       param (-mc mc_ci: the spec's CI count, the LA's gain MC uses it too).
# full: sup_ramp over the spec's full_mos set; sup_power over full_mos with
#       hbt typ (the HBT corner moves only the trip, which sup_ramp covers);
#       sup_dip and sup_glitch over mos x temperature x vdd.
# Results: build/results/sup_<bench>_<tag>.res (tag = set name by default).
package require amtrell
set set [lindex $argv 0]
set opt [dict merge {-mc 0 -dut "" -tag ""} [lrange $argv 1 end]]
set tag [expr {[dict get $opt -tag] ne "" ? [dict get $opt -tag] : $set}]

# Extremes of this block, per bench, measured over the full set (make
# sup-corners; blocks/supervisor/doc/design.md, "Extreme corners"), in the
# order: sup_ramp highest bo_rise, lowest bo_fall, lowest bo_hyst, longest
# rst_delay, highest rst_low; sup_power highest sup_idd, longest and shortest
# rst_delay, highest rst_low; sup_dip shortest rst_pulse, highest rst_low
# (two); sup_glitch shortest full pulse, the two corners where the output
# keeps its charge longest when VDD collapses to 0 (slow MOS at 1.35 V).  CI
# (set ci) runs sup_ramp and sup_power over the spec's ci set plus their
# extremes, and sup_dip and sup_glitch at typical plus theirs (the dip
# benches are nine and six runs per corner, the CI budget is small).
set extremes {
    sup_ramp {
        {hbt wcs res bcs cap wcs mos ff temp 125}
        {hbt bcs res wcs mos ss temp 125}
        {hbt bcs res bcs cap bcs temp 27}
        {hbt bcs cap wcs mos ss temp -40}
        {hbt wcs cap wcs mos ff temp 125}
    }
    sup_power {
        {res bcs mos ff vdd 1.65 temp -40}
        {cap wcs mos ss vdd 1.35 temp 125}
        {cap bcs mos ff vdd 1.65 temp -40}
        {res wcs cap wcs mos ss vdd 1.65 temp -40}
    }
    sup_dip {
        {mos ff vdd 1.65 temp -40}
        {mos ss vdd 1.35 temp -40}
        {mos ss vdd 1.65 temp 125}
    }
    sup_glitch {
        {mos ff vdd 1.65 temp 125}
        {mos ss vdd 1.35 temp -40}
        {mos ss vdd 1.35 temp 125}
    }
}
source [file join [file dirname [info script]] retry.tcl]
# corners of one bench in a set
proc cs {name bench} {
    global extremes
    switch $name {
        typ  { return [spec::corner_set typ] }
        mc   { return {} }
        ci   {
            set l [expr {$bench in {sup_ramp sup_power} ? [spec::corner_set ci] : [spec::corner_set typ]}]
            foreach e [dict get $extremes $bench] { lappend l [corners::make {*}$e] }
            return $l
        }
        full { return [spec::corner_set full_mos] }
    }
}
set t0 [clock milliseconds]
set runs {}
switch $set {
    typ - ci { foreach b {sup_ramp sup_power sup_dip sup_glitch} { lappend runs [list $b [cs $set $b]] } }
    mc {}
    full {
        set all [cs full sup_ramp]
        set pw {}; set dp {}
        foreach c $all {
            if {[dict get $c hbt] eq "typ"} { lappend pw $c }
            if {[dict get $c hbt] eq "typ" && [dict get $c res] eq "typ" && [dict get $c cap] eq "typ"} { lappend dp $c }
        }
        lappend runs [list sup_ramp $all] [list sup_power $pw] [list sup_dip $dp] [list sup_glitch $dp]
    }
    default { puts stderr "usage: sup.tcl typ|ci|full|mc ?-mc N? ?-dut NETLIST? ?-tag T?"; exit 2 }
}
if {[corners::mc_count [dict get $opt -mc]] > 0} {
    lappend runs [list sup_ramp [corners::with_mc [spec::corner_set typ] [dict get $opt -mc]] mc]
}
foreach r $runs {
    lassign $r bench cl t
    if {$t eq ""} { set t $tag }
    set t1 [clock milliseconds]
    set rows [bench::run supervisor $bench $cl -dut [dict get $opt -dut] -out ${bench}_$t -retry $::sup_retry]
    set rf [file join $::amtrell::root build results ${bench}_$t.retries]
    if {[file exists $rf] && [file size $rf] > 1} {
        set fh [open $rf]; set n [llength [split [string trim [read $fh]] \n]]; close $fh
        puts "sup.tcl: $bench $t: $n deck(s) converged only on a retry (see $rf)"
    }
    puts [format "sup.tcl: %-9s %-5s %4d corner(s) %5d measurement(s) %6.1f s" $bench $t [llength $cl] [llength $rows] [expr {([clock milliseconds]-$t1)/1000.0}]]
}
puts [format "sup.tcl: %s done in %.1f s" $tag [expr {([clock milliseconds]-$t0)/1000.0}]]
