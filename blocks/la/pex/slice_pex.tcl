# Post-layout sign-off of the LA layout slice (make la-slice-pex,
# la-slice-pex-fault):
#   tclsh slice_pex.tcl extract ?-dir D -cell C -gds G?   Magic RC extraction
#   tclsh slice_pex.tcl sim       la_slice_ac on both netlists, ci corners
#   tclsh slice_pex.tcl report    budget check, blocks/la/doc/slice_signoff.md
#   tclsh slice_pex.tcl fault     output capacitance sized past the budget
# A slice figure under its budget prints "UNMET ..." and does not fail;
# anything else that goes wrong exits non-zero.
package require amtrell
source [file join $::amtrell::root blocks common layout pex.tcl]

namespace eval spx {
    variable root $::amtrell::root
    variable build [file join $root build la pex]
    variable layout [file join $root build la layout]
    variable block la:la_slice
    variable param la_slice_ac
    variable doc [file join $root blocks la doc slice_signoff.md]
    # the fault: bandwidth just past / just inside the budget, within this
    # fraction of it, found by a fixed number of secant steps
    variable fault {band 0.01 steps 4}
}

proc spx::pins {} {
    variable build
    set net [bench::dut_netlist la:la_slice [file join $build sch]]
    regexp -line {^\.subckt la_slice (.*)$} [pex::slurp $net] -> pins
    return [list $net $pins]
}

# ------------------------------------------------------------ extraction
# blocks/common/layout/pex.tcl's RC extraction of the slice (or, with -dir
# or -gds and -cell, of another layout), the summary in extract.txt.
proc spx::extract {args} {
    variable build; variable layout
    set o [dict merge [list -dir $layout -cell la_slice -gds ""] $args]
    set cell [dict get $o -cell]
    file delete -force [file join $build fault.txt]
    set schnet ""; set pins ""
    if {$cell eq "la_slice"} { lassign [spx::pins] schnet pins }
    pex::extract $cell [file join $build work] -in [dict get $o -dir] -gds [dict get $o -gds] -pins $pins \
        -schnet $schnet -net [file join $build ${cell}_rc.spice] -summary [file join $build extract.txt]
}

# ------------------------------------------------------------ budget
# The signal chain of a subcircuit: the instances from its input pins to its
# output pins, following each stage's inp/inn -> outp/outn.
proc spx::chain {netfile top from to} {
    set pinsof {}; set body {}
    dict for {name v} [pex::subckts $netfile] {
        dict set pinsof $name [dict get $v pins]
        dict set body $name [dict get $v body]
    }
    set insts {}
    foreach l [split [dict get $body $top] \n] {
        if {![regexp {^X} $l]} continue
        set sub [lindex $l end]
        if {![dict exists $pinsof $sub]} continue
        set map {}
        foreach p [dict get $pinsof $sub] n [lrange $l 1 end-1] { dict set map $p $n }
        if {[dict exists $map inp] && [dict exists $map outp]} {
            lappend insts [list [lindex $l 0] $sub [dict get $map inp] [dict get $map inn] [dict get $map outp] [dict get $map outn]]
        }
    }
    set cur $from; set out {}
    while {$cur ne $to} {
        set next ""
        foreach i $insts { if {[lrange $i 2 3] eq $cur} { set next $i } }
        if {$next eq "" || [llength $out] > 50} { error "budget: no stage continues the chain of $top at $cur" }
        lappend out "[lindex $next 0] ([lindex $next 1])"
        set cur [lrange $next 4 5]
    }
    return $out
}
proc spx::budget {} {
    variable build
    set core [bench::dut_netlist la:la_core [file join $build core]]
    set chain [spx::chain $core la_core {inp inn} {outp outn}]
    set slice [spx::chain [lindex [spx::pins] 0] la_slice {inp inn} {o2p o2n}]
    set n [llength $chain]; set m [llength $slice]
    set bw [spec::limit bw min]
    set bw1 [expr {$bw / sqrt(pow(2, 1.0/$n) - 1)}]
    set bws [expr {$bw1 * sqrt(pow(2, 1.0/$m) - 1)}]
    dict create bw $bw unit [dict get [spec::row bw] unit] chain $chain n $n slice $slice m $m bw1 $bw1 slice_bw $bws
}

# ------------------------------------------------------------ simulation
proc spx::retry {} {
    set rf [file join [bench::blockdir la] retry.tcl]
    if {![file readable $rf]} { return {} }
    source $rf
    return $::retry_variants
}
proc spx::run {out corners dut} {
    variable block; variable param; variable build
    set t0 [clock milliseconds]
    bench::run $block $param $corners -dut $dut -out $out -resdir [file join $build results] -retry [spx::retry]
    puts [format "sim: %s: %d corner(s), %.1f s" $out [llength $corners] [expr {([clock milliseconds]-$t0)/1000.0}]]
    spx::results $out
}
# {label {var value ...} ...} of a run
proc spx::results {out} {
    variable build
    set f [file join $build results $out.internal]
    if {![file exists $f]} { error "sim: no results $f" }
    set r {}
    foreach l [split [string trim [pex::slurp $f]] \n] { lassign $l var v lab; dict set r $lab $var $v }
    return $r
}
proc spx::sim {} {
    variable build
    set net [file join $build la_slice_rc.spice]
    if {![file exists $net]} { error "sim: no extracted netlist $net (run extract)" }
    set cs [spec::corner_set ci]
    spx::run la_slice_ac_sch $cs ""
    spx::run la_slice_ac_rc $cs $net
    # the rppd handling against the alternative (body capacitors dropped,
    # model capacitance and head resistance kept), typical corner
    spx::run la_slice_ac_rc_nobody [spec::corner_set typ] [file join $build la_slice_rc_nobody.spice]
    # and the switch alone: the schematic netlist with every rppd at postsim=1
    set ps [file join $build la_slice_sch_postsim.spice]
    set t [pex::slurp [lindex [spx::pins] 0]]
    regsub -all -line {^(X\S+\s.*\srppd\s.*)$} $t {\1 postsim=1} t
    pex::spit $ps $t
    spx::run la_slice_ac_sch_postsim [spec::corner_set typ] $ps
}

# Budget check of one run: an UNMET line for every corner under the budget
# (at the start of the line for the slice itself, which the list of unmet
# figures collects; indented and tagged for the planted-fault copies).
# The slice itself also writes build/results/la_slice_bw.figures, one line
# a corner (figure, value, limit, corner, verdict), for the list of unmet
# figures (tcl/unmet.tcl).
proc spx::check {res bud {tag ""}} {
    set unmet {}
    set fig {}
    dict for {lab v} $res {
        set bw [dict get $v slice_bw]
        set ok [expr {$bw >= [dict get $bud slice_bw]}]
        lappend fig [format "slice_bw %.3f %.3f %s %s" $bw [dict get $bud slice_bw] $lab [expr {$ok ? "PASS" : "UNMET"}]]
        if {!$ok} {
            lappend unmet $lab
            puts [format "%sUNMET slice_bw%s %.2fGHz %.2fGHz %s" [expr {$tag eq "" ? "" : "  planted: "}] $tag $bw [dict get $bud slice_bw] $lab]
        }
    }
    if {$tag eq ""} {
        set f [file join $::amtrell::root build results la_slice_bw.figures]
        file mkdir [file dirname $f]
        pex::spit $f "[join $fig \n]\n"
    }
    return $unmet
}

source [file join [file dirname [file normalize [info script]]] signoff.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            extract { spx::extract {*}[lrange $argv 1 end] }
            sim { spx::sim }
            report { spx::report }
            fault { spx::fault }
            default { error "usage: slice_pex.tcl extract|sim|report|fault" }
        }
    } err]} {
        puts stderr "slice_pex $cmd: FAILED: $err"
        if {[info exists ::env(AMT_DEBUG)]} { puts stderr $::errorInfo }
        exit 1
    }
}
