#!/usr/bin/env tclsh
# Supervisor datasheet: plots (SVG, PNG when ImageMagick is there) of the
# typical ramps, power-on, dips and the Monte Carlo trip histograms, then
# blocks/supervisor/doc/datasheet.md from tcl/datasheet.tcl plus the Monte
# Carlo statistics, the joint yield and the full-corner summary.
#   tclsh doc.tcl   (after sup.tcl typ, sup.tcl ci -mc N and yield.tcl)
package require amtrell
set R $::amtrell::root
set B [file join $R build bench supervisor]
set P [file join $R build supervisor plots]
set D [file join $R blocks supervisor doc]
file mkdir $P $D

# columns of an ngspice wrdata file (x y x y ...), thinned to <= n points
proc wave {f {n 1500}} {
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set step [expr {max(1, [llength $lines] / $n)}]
    set t {}; set a {}; set b {}
    for {set i 0} {$i < [llength $lines]} {incr i $step} {
        set l [lindex $lines $i]
        lappend t [lindex $l 0]; lappend a [lindex $l 1]; lappend b [lindex $l 3]
    }
    return [list $t $a $b]
}
proc scale {l k} { set o {}; foreach v $l { lappend o [expr {$v*$k}] }; return $o }
set pngs {}
proc plotted {name} {
    global P D pngs
    set png [file join $P $name.png]
    if {[file exists $png]} { file copy -force $png [file join $D $name.png]; lappend pngs $name.png } \
    else { lappend pngs [file join $P $name.svg] }
}
# slow ramp at typical: time and transfer (rst_n against VDD)
set f [file join $B sup_ramp_typ run_0 wave.txt]
if {[file exists $f]} {
    lassign [wave $f] t v r
    plot::xy [file join $P ramp_typ.svg] "Slow ramp 0-1.65-0 V (10 ms each way), typical" "time (ms)" "V" \
        [list [list VDD [scale $t 1e3] $v] [list rst_n [scale $t 1e3] $r]]
    plotted ramp_typ
    set i0 [lsearch -real -bisect $v 1.0]
    plot::xy [file join $P transfer_typ.svg] "rst_n against VDD on the slow ramp (up and down), typical" "VDD (V)" "rst_n (V)" \
        [list [list "rst_n (the loop is the hysteresis)" $v $r]] -limits [list [spec::limit rst_low max]]
    plotted transfer_typ
}
# power-on: 10 ns and 1 us ramps
set ser {}
foreach {run lab} {0 "10 ns ramp" 1 "1 us ramp"} {
    set f [file join $B sup_power_typ run_$run wave.txt]
    if {![file exists $f]} continue
    lassign [wave $f] t v r
    lappend ser [list "rst_n, $lab" [scale $t 1e6] $r]
    if {$run == 1} { lappend ser [list "VDD, $lab" [scale $t 1e6] $v] }
}
if {[llength $ser]} {
    plot::xy [file join $P poweron_typ.svg] "Power-on ramps to 1.5 V, typical" "time (us)" "V" $ser
    plotted poweron_typ
}
# dips: to 1.05 V for 1 us and to 0 V for 0.1 us (run order: depth x width)
set ser {}
foreach {run lab} {1 "dip to 1.05 V, 1 us" 6 "dip to 0 V, 0.1 us"} {
    set f [file join $B sup_dip_typ run_$run wave.txt]
    if {![file exists $f]} continue
    lassign [wave $f 3000] t v r
    set tt {}; set vv {}; set rr {}
    foreach a $t b $v c $r { if {$a > 55e-6 && $a < 90e-6} { lappend tt [expr {$a*1e6}]; lappend vv $b; lappend rr $c } }
    lappend ser [list "VDD, $lab" $tt $vv] [list "rst_n, $lab" $tt $rr]
}
if {[llength $ser]} {
    plot::xy [file join $P dip_typ.svg] "Brown-out dips from 1.5 V (20 ns edges), typical" "time (us)" "V" $ser
    plotted dip_typ
}
# Monte Carlo trips
set mcf [file join $R build results sup_ramp_mc.res]
array set mc {}
if {[file exists $mcf]} {
    set fh [open $mcf]
    foreach l [split [read $fh] \n] {
        if {[llength $l] == 3 && [lindex $l 0] in {bo_fall bo_rise bo_hyst}} { lappend mc([lindex $l 0]) [lindex $l 1] }
    }
    close $fh
    set gf [file join $R build la vdd_gainfail.txt]
    set lims [list [spec::limit bo_fall min] [spec::limit bo_fall max]]
    if {[file exists $gf]} { set fh [open $gf]; lappend lims [string trim [read $fh]]; close $fh }
    if {[info exists mc(bo_fall)]} {
        plot::hist [file join $P trips_mc.svg] "Trip points over [llength $mc(bo_fall)] mismatch seeds (falling and rising), typical" "VDD (V)" \
            [concat $mc(bo_fall) $mc(bo_rise)] -bins 30 -limits $lims
        plotted trips_mc
        plot::hist [file join $P hyst_mc.svg] "Hysteresis over [llength $mc(bo_hyst)] mismatch seeds" "mV" $mc(bo_hyst) -limits [list [spec::limit bo_hyst min]]
        plotted hyst_mc
    }
}
# the table: every figure at every corner beside its limit and the requirement's figure
set res {}
foreach n {sup_ramp_typ sup_power_typ sup_dip_typ sup_ramp_ci sup_power_ci sup_dip_ci sup_ramp_mc yield} {
    set f [file join $R build results $n.res]
    if {[file exists $f]} { lappend res $f }
}
set out [file join $D datasheet.md]
exec tclsh [file join $R tcl datasheet.tcl] supervisor $out -plots $pngs {*}$res >@stdout 2>@stderr
set md ""
if {[array size mc]} {
    append md "\n## Monte Carlo (mismatch, fixed seeds, typical corner, slow ramp)\n\n| figure | n | mean | sigma | min | max | limit |\n|---|---|---|---|---|---|---|\n"
    foreach id {bo_fall bo_rise bo_hyst} {
        set l $mc($id); set n [llength $l]
        set m [expr {[tcl::mathop::+ {*}$l]/double($n)}]
        set s 0.0; foreach v $l { set s [expr {$s + ($v-$m)**2}] }; set s [expr {sqrt($s/max(1,$n-1))}]
        set lo [spec::limit $id min]; set hi [spec::limit $id max]
        set u [dict get [spec::row $id] unit]
        append md [format "| %s (%s) | %d | %.4g | %.3g | %.4g | %.4g | %s |\n" $id $u $n $m $s \
            [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] [expr {$lo ne "" ? ($hi ne "" ? "$lo..$hi" : ">= $lo") : "<= $hi"}]]
    }
}
set yf [file join $R build results yield.res]
if {[file exists $yf]} {
    set fh [open $yf]; set y [string trim [read $fh]]; close $fh
    append md "\n## Joint yield at 1.35 V\n\n```\n$y\n```\n"
}
# full corner sweep (make sup-corners), if it was run: range per row
# results older than the schematic or their bench template are not shown
proc fresh {f bench} {
    global R
    set src [list [file join $R blocks supervisor xschem supervisor.sch] [file join $R blocks supervisor cace templates $bench.sch]]
    foreach s $src { if {[file mtime $s] > [file mtime $f]} { return 0 } }
    return 1
}
set full {}
set stale {}
foreach n {sup_ramp_full sup_power_full sup_dip_full} {
    set f [file join $R build results $n.res]
    if {![file exists $f]} continue
    if {[fresh $f [string range $n 0 end-5]]} { lappend full $f } else { lappend stale $n }
}
if {[llength $stale]} { append md "\nFull-sweep results older than the schematic or bench, not shown: [join $stale {, }] (rerun make sup-corners).\n" }
if {[llength $full]} {
    append md "\n## Full corner sweep (make sup-corners)\n\n| bench | row | n | min (corner) | max (corner) | limit |\n|---|---|---|---|---|---|\n"
    foreach f $full {
        array unset fmin; array unset fmax; array unset cnt
        set fh [open $f]
        foreach l [split [read $fh] \n] {
            if {[llength $l] != 3 || [string match #* $l]} continue
            lassign $l id v c
            incr cnt($id)
            if {![info exists fmin($id)] || $v < [lindex $fmin($id) 0]} { set fmin($id) [list $v $c] }
            if {![info exists fmax($id)] || $v > [lindex $fmax($id) 0]} { set fmax($id) [list $v $c] }
        }
        close $fh
        foreach id [lsort [array names cnt]] {
            set a [spec::limit $id min]; set b [spec::limit $id max]
            append md "| [file rootname [file tail $f]] | $id | $cnt($id) | [format %.4g [lindex $fmin($id) 0]] ([lindex $fmin($id) 1]) | [format %.4g [lindex $fmax($id) 0]] ([lindex $fmax($id) 1]) | [expr {$a ne "" ? ($b ne "" ? "$a..$b" : ">= $a") : "<= $b"}] |\n"
        }
    }
}
# short dips (sup_glitch): ignored or one full pulse, never a runt
set ghead 0
foreach t {typ ci full} {
    set f [file join $R build results sup_glitch_$t.internal]
    if {![file exists $f] || ![fresh $f sup_glitch]} continue
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set n 0; set ign 0; set bad 0; set pmin ""; set pat ""
    foreach l $lines {
        lassign $l var v c st
        if {$var eq "gok"} { incr n; if {$v != 1} { incr bad } }
        if {$var eq "gpulse"} {
            if {$v == 0} { incr ign } elseif {$pmin eq "" || $v < $pmin} { set pmin $v; set pat $c }
        }
    }
    if {!$ghead} { set ghead 1; append md "\n## Short dips, 5-50 ns (sup_glitch; ignored or one full reset pulse, never shorter than 1 us)\n\n| set | runs | ignored | full pulse | shortest pulse (us) | at | runts |\n|---|---|---|---|---|---|---|\n" }
    append md "| $t | $n | $ign | [expr {$n-$ign}] | [expr {$pmin eq "" ? "-" : [format %.3g $pmin]}] | [expr {$pat eq "" ? "-" : $pat}] | $bad |\n"
}
# convergence retries (tcl/bench.tcl -retry), listed so they are seen
set rl {}
foreach f [lsort [glob -nocomplain [file join $R build results sup_*.retries]]] {
    if {![regexp {^(sup_[a-z]+)_} [file tail $f] -> bn] || ![fresh $f $bn]} continue
    set fh [open $f]; set t [string trim [read $fh]]; close $fh
    if {$t ne ""} { lappend rl "[file tail $f]: [llength [split $t \n]] deck(s)" }
}
append md "\n## Convergence retries\n\n[expr {[llength $rl] ? "Decks that converged only on a retry (reltol 1e-4, then trapezoidal; see design.md): [join $rl {; }]." : "None in these results."}]\n"
append md "\nDesign notes, extreme corners and the planted fault: \[design.md\](design.md).\n"
set fh [open $out a]; puts -nonewline $fh $md; close $fh
puts "doc: appended Monte Carlo, yield and corner summary to $out"
