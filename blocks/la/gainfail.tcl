#!/usr/bin/env tclsh
# The supply at which the LA's passband gain falls below its limit, at the
# corners of the spec's ci set (the lowest-gain corner among them decides).
# The supply falls from 1.35 V to the bo_fall row's minimum (the falling
# trip's window starts there: a lower gain-fail supply would not move it).
# Two steps:
#  1. bench la_bo: a DC sweep of VDD down from the 1.35 V operating point in
#     20 mV steps (la.yaml; 40 mV steps lose the solution at -40 C); each
#     point starts from the one above, as the amplifier follows a falling
#     supply.
#  2. la_ac (its definitions: gain = min |H| over 100 MHz - 1 GHz) at every
#     third supply of the sweep (60 mV steps: 1.35 V to 1.11 V, a count that
#     keeps make la-ci short).  Below 0 C its operating point starts from the sweep's node
#     voltages (.nodeset): a fresh one is erratic there (kit notes) and
#     fails at most supplies under 1.3 V.  Elsewhere it is a fresh one; a
#     run whose fresh operating point fails, or lands on another solution
#     (supply current more than 0.5 % from the sweep's), is run again from
#     the sweep's node voltages.  Such runs are listed in gainfail.md.
# Writes build/la/vdd_gainfail.txt: the lowest swept VDD from which the gain
# meets the limit at every corner and every higher swept VDD (a grid point:
# conservative by up to one step), and build/la/gainfail.md (the table).
# The supervisor's falling trip must sit above it.
package require amtrell
set R $::amtrell::root
set B [file join $R build la]
set lim [spec::limit gain min]
source [file join $R blocks la retry.tcl]
set cs [lmap c [spec::corner_set ci] { dict replace $c vdd 1.35 }]
bench::run la la_bo $cs -out la_bo -resdir $B -retry $::retry_variants -conds [list vdd_stop [spec::limit bo_fall min]]
set root [file join $R build bench la la_bo]

# points of an ascii raw file: list of {vdd idd {node value ...}}, the nodes
# those of the amplifier (dotted names, signal pins), not device-internal
# (#) or source-driven ones
proc raw_points {f} {
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set names {}; set i 0
    while {![string match Values:* [lindex $lines $i]]} {
        if {[regexp {^\t\d+\t(\S+)\t} [lindex $lines $i] -> n]} { lappend names $n }
        incr i
    }
    set tok [join [lrange $lines [expr {$i+1}] end] " "]
    set nv [llength $names]; set pts {}
    for {set k 0} {$k + $nv < [llength $tok]} {incr k [expr {$nv+1}]} {
        set ns {}
        foreach n $names v [lrange $tok [expr {$k+1}] [expr {$k+$nv}]] {
            if {$n eq "v(vdd)"} { set vdd $v }
            if {$n eq "i(vvdd)"} { set idd [expr {-$v}] }
            if {![regexp {^v\((.*)\)$} $n -> node] || [string match *#* $node]} continue
            if {[string match *.* $node] || $node in {inp inn outp outn}} { lappend ns $node $v }
        }
        lappend pts [list $vdd $idd $ns]
    }
    return $pts
}

# la_ac at every swept supply; beside each deck the DUT with the nodesets
set dir [file join $B gainfail]
file delete -force $dir
set dut [bench::dut_netlist la [file join $dir dut]]
set text [bench::template_netlist la la_ac.sch [file join $dir tpl]]
set decks {}; set runs {}
set n 0
set every 3
foreach c $cs run [lsort -dictionary [glob -directory $root run_*]] {
    set i -1
    foreach p [raw_points [file join $run dc.raw]] {
        if {[incr i] % $every} continue
        lassign $p v idd ns
        set v [format %.2f $v]
        set d [ngspice::rundir [file join $dir run_$n]]
        set fh [open [file join $d dut_ns.spice] w]
        puts $fh ".include $dut"
        foreach {node x} $ns { puts $fh ".nodeset v($node)=$x" }
        close $fh
        set dp [expr {[dict get $c temp] < 0 ? [file join $d dut_ns.spice] : $dut}]
        set conds [dict merge [bench::corner_conds [dict replace $c vdd $v]] [dict create simpath $d \
            filename la_ac N $n DUT_path $dp DUT_name la PDK_ROOT $::env(PDK_ROOT) PDK $::env(PDK)]]
        set deck [file join $d la_ac.spice]
        set fh [open $deck w]; puts -nonewline $fh [bench::substitute $text $conds]; close $fh
        lappend decks $deck
        lappend runs [list [regsub {/1\.35V} [corners::label $c] ""] $v $idd [file join $d la_ac_$n.data] $deck]
        incr n
    }
}
# the nodeset variant first, then the LA's retry variants with it
set ns [list "^\\.include [string map {. \\.} $dut]\$" ".include dut_ns.spice"]
set variants [list $ns]
foreach v $::retry_variants { lappend variants [concat $ns $v] }
set log [file join $B gainfail.retries]
file delete -force $log
if {[catch {ngspice::run_many $decks} err]} { bench::retry $err $variants $log }
set note {}
if {[file exists $log]} { set fh [open $log]; set note [split [string trim [read $fh]] \n]; close $fh }

# a fresh operating point on another solution than the sweep's (supply
# current more than 0.5 % away): again from the sweep's node voltages
proc result {f} {
    set fh [open $f]; set l [string trim [read $fh]]; close $fh
    if {[llength $l] != 5} { error "gainfail: $f: '$l' (gain bw peak vout_dc idd expected)" }
    return $l
}
set redo {}
foreach r $runs {
    lassign $r lab v idd f deck
    if {abs([lindex [result $f] 4] - $idd) > 0.005*$idd} { lappend redo $deck }
}
foreach deck $redo {
    set fh [open $deck]; set t [read $fh]; close $fh
    set t [regsub -all -line -- [lindex $ns 0] $t [lindex $ns 1]]
    set rd [file rootname $deck]_ns.spice
    set fh [open $rd w]; puts -nonewline $fh $t; close $fh
    if {[catch {ngspice::run_many [list $rd]} err]} { bench::retry $err [lrange $variants 1 end] $log.redo }
    lappend note "$deck: a fresh operating point on another solution (supply current); run again from the sweep's node voltages"
}

# per corner, the highest supply whose gain is under the limit
array set fail {}
set md "| corner | VDD (V) | gain (dB) | bandwidth (GHz) | vout_dc (mV) | supply current (mA) |\n|---|---|---|---|---|---|\n"
foreach r $runs {
    lassign $r lab v idd f deck
    lassign [result $f] g bw pk vo ia
    if {abs($ia - $idd) > 0.005*$idd} { error "gainfail: $deck: supply current [expr {$ia*1e3}] mA, the sweep's [expr {$idd*1e3}] mA" }
    if {![info exists fail($lab)]} { set fail($lab) 0 }
    if {$g < $lim && $v > $fail($lab)} { set fail($lab) $v }
    append md [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f |\n" $lab $v $g $bw [expr {$vo*1e3}] [expr {$ia*1e3}]]
}
set step [expr {$every * [dict get [dict get [bench::datasheet la] parameters la_bo conditions vdd_step] typical]}]
set worst 0
foreach k [array names fail] { if {$fail($k) > $worst} { set worst $fail($k); set at $k } }
set low [tcl::mathfunc::min {*}[lmap r $runs {lindex $r 1}]]
if {$worst > 0} {
    set vgf [format %.2f [expr {$worst + $step}]]
    set why "last failing: $worst V at $at"
} else {
    set vgf [format %.2f $low]
    set why "met at every swept supply down to $low V, the sweep's end (bo_fall minimum [spec::limit bo_fall min] V)"
}
set fh [open [file join $B vdd_gainfail.txt] w]; puts $fh $vgf; close $fh
set fh [open [file join $B gainfail.md] w]
puts $fh "Passband gain (la_ac) against its limit ($lim dB) as VDD falls from 1.35 V (blocks/la/gainfail.tcl); below 0 C every run starts from the sweep's node voltages.\n\n$md"
puts $fh "Gain >= $lim dB from VDD = $vgf V up at every ci corner ($why)."
if {[llength $note]} { puts $fh "\nOther runs from the sweep's node voltages:\n\n- [join $note "\n- "]" }
close $fh
puts "gainfail: [llength $runs] la_ac runs; gain >= $lim dB from VDD = $vgf V up at every ci corner ($why)"
