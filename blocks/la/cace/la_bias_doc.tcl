# Writes blocks/la/doc/la_bias.md from build/results (sourced by
# la_bias_flow.tcl).  Every number in the report is read from the netlist,
# the datasheet or a simulation result; none is typed here.
package require yaml

set ds [yaml::yaml2dict -file [file join $::amtrell::root blocks la cace la_bias.yaml]]

# {var value label status} lines of one bench and mode ("" if not run)
proc results {param mode} {
    set f [file join $::resdir ${param}_$mode.internal]
    if {![file readable $f]} { return {} }
    set fh [open $f]; set l [split [string trim [read $fh]] \n]; close $fh
    return $l
}

proc limits {param var} {
    set sp [dict get $::ds parameters $param spec $var]
    set lo [expr {[dict exists $sp minimum value] ? [dict get $sp minimum value] : ""}]
    set hi [expr {[dict exists $sp maximum value] ? [dict get $sp maximum value] : ""}]
    return [list $lo $hi [dict get $sp unit]]
}

proc fmt {v unit} {
    switch -- $unit {
        A { return "[format %.1f [expr {$v*1e6}]] uA" }
        s { return "[format %.2f [expr {$v*1e6}]] us" }
        V { return "[format %.3f $v] V" }
        percent { return "[format %+.2f $v] %" }
        default { return $v }
    }
}
proc fmtlim {lo hi unit} {
    set p {}
    if {$lo ne ""} { lappend p ">= [fmt $lo $unit]" }
    if {$hi ne ""} { lappend p "<= [fmt $hi $unit]" }
    return [join $p ", "]
}

# One table row for a group of variables (glob pattern): the extremes over
# every output and run, where they occur, and whether all runs passed.
proc row {param mode pattern title {filter *}} {
    set lines [results $param $mode]
    set min ""; set max ""; set n 0; set fail 0
    foreach l $lines {
        lassign $l var v lab st
        if {![string match $pattern $var] || ![string match $filter $lab]} continue
        incr n
        if {$st ne "PASS"} { incr fail }
        if {$min eq "" || $v < [lindex $min 0]} { set min [list $v $var $lab] }
        if {$max eq "" || $v > [lindex $max 0]} { set max [list $v $var $lab] }
        set first $var
    }
    if {!$n} { return "" }
    lassign [limits $param $first] lo hi unit
    set s "| $title | [fmtlim $lo $hi $unit] | "
    if {$lo ne ""} { append s "[fmt [lindex $min 0] $unit] ([lindex $min 1], [lindex $min 2]) | " } else { append s "- | " }
    append s "[fmt [lindex $max 0] $unit] ([lindex $max 1], [lindex $max 2]) | $n | [expr {$fail ? "FAIL" : "PASS"}] |"
    return $s
}

proc section {mode title} {
    set rows {}
    foreach r [list \
        [row la_bias_dc $mode err* "Output current vs nominal x T/300.15, I*R_ref normalised"] \
        [row la_bias_dc $mode sens_* "VDD sensitivity 1.35-1.65 V"] \
        [row la_bias_dc $mode ovh "Overhead current at 27 C"] \
        [row la_bias_dc $mode vcemax "Highest HBT VCE"] \
        [row la_bias_dc $mode suoff "Start-up sense node below VDD (start-up off)"] \
        [row la_bias_mc $mode sig_ib_* "Output-to-output mismatch sigma"] \
        [row la_bias_mc $mode sig_abs "Common (absolute) sigma, reported only"] \
        [row la_bias_start $mode t_start "Start-up after a 10 ns ramp" *tramp=1.0e-8] \
        [row la_bias_start $mode t_start "Start-up after a 1 us ramp" *tramp=1.0e-6] \
        [row la_bias_start $mode t_start "Start-up after a 100 us ramp (negative: before the ramp ends)" *tramp=1.0e-4] \
        [row la_bias_zero $mode t_start "Start from the forced zero-current state"]] {
        if {$r ne ""} { lappend rows $r }
    }
    if {![llength $rows]} { return "" }
    set s "## $title\n\n"
    set tf [file join $::resdir la_bias_times_$mode.txt]
    if {[file readable $tf]} {
        set fh [open $tf]; set t [split [string trim [read $fh]] \n]; close $fh
        append s "Runs (bench: decks, wall time): [join [lmap l $t {lassign $l p n w; string cat "$p: $n, $w s"}] {; }].\n\n"
    }
    append s "| figure | target | lowest (where) | highest (where) | values | status |\n|---|---|---|---|---|---|\n"
    append s "[join $rows \n]\n\n"
    return $s
}

# Device summary from the schematic's netlist.
proc devices {} {
    set dir [file join $::amtrell::root build la la_bias_doc]
    set net [bench::dut_netlist $::block $dir]
    set fh [open $net]; set lines [split [read $fh] \n]; close $fh
    set groups {}
    foreach l $lines {
        if {![regexp -nocase {^X(\S+)\s+(.*)$} $l -> name rest]} continue
        set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
        set i [lsearch -regexp $words {^(npn13G2|rppd|sg13_hv_pmos|sg13_hv_nmos)$}]
        set model [lindex $words $i]
        set nodes [lrange $words 0 [expr {$i-1}]]
        set pars [lsearch -all -inline -not -regexp [lrange $words [expr {$i+1}] end] {^m=1$}]
        regsub {_[0-9]+$} $name "" g
        regsub {^MO_.*$} $g "MO" g
        if {$g eq "MO"} { set key "MO [join $pars]" } else { set key $g }
        dict lappend groups $key [list $name $model $nodes $pars]
    }
    set s "| device(s) | count | model | nodes (first) | parameters |\n|---|---|---|---|---|\n"
    dict for {k l} $groups {
        lassign [lindex $l 0] name model nodes pars
        set names [lmap d $l {lindex $d 0}]
        set shown [expr {[llength $names] > 3 ? "[lindex $names 0] .. [lindex $names end]" : [join $names ", "]}]
        append s "| $shown | [llength $l] | $model | [join $nodes " "] | [join $pars " "] |\n"
    }
    return $s
}

set md "# la_bias: PTAT bias cell of the limiting amplifier\n\n"
append md "Generated by `make la-bias-sim` / `make la-bias-corners` (blocks/la/cace/la_bias_flow.tcl, la_bias_doc.tcl) from the schematic netlist, blocks/la/cace/la_bias.yaml and the results in build/results; no number here is typed.\n\n"
append md "## Circuit\n\n"
append md "Self-biased delta-Vbe cell. Q1 (diode-connected units) and Q2 (eight times as many units, emitters on e2 over the rppd RE) share the base node b; MP1 feeds Q1, MP2 is the diode of Q2's collector node pg, so both branches carry the same current and RE carries VT ln 8: I = VT ln 8 / RE, PTAT over rppd. Q1's VCE is its own Vbe and Q2 sits at VCE = VDD - Vsg, so no PMOS is stacked on a diode Vbe. The outputs are PMOS mirrors of pg at the same length and current density as MP2 (saturated down to VSD = 0.25 V). Start-up: MS copies the cell current into x against the weak MPD; with the cell off, x is low, the inverter MIP/MIN drives y high and MNST pulls pg down (every PMOS on); once the current flows x rises and MNST turns off. No ideal element is inside the cell.\n\n"
append md [devices]\n
append md "Figures: `err` is I*R_ref/(I_nom*R0*T/300.15) - 1 with R_ref an rppd of RE's width at the run's corner and temperature and R0 the same rppd at res_typ, 27 C (I*R constant over the rppd corner); la_bias_dc sweeps -40/27/125 C, VDD 1.35/1.5/1.65 V and output voltage 0.70/1.10 V (ideal loads) inside each deck at the corner's HBT/MOS/rppd models. Start-up benches load every output with a diode-connected npn13G2 Nx=1 (bank masters with 0.15 V rppd degeneration) and count the time after the end of the supply ramp at which every output is above 90 % of nominal x T/300.15 x R0/R_ref. Mismatch: fixed seeds 1..mc_runs in one deck; the output-to-output sigma is that of each output over the mean of all outputs.\n\n"
append md [section sim "Typical corner (make la-bias-sim)"]
append md [section test "CI form (make la-bias-test): spec corner set ci, 30-seed MC"]
append md [section corners "Corners (make la-bias-corners): spec set full_mos, cap corner dropped (no capacitor in the cell); la_bias_dc per process corner"]
set ff [file join $::resdir la_bias_fault.txt]
append md "## Start-up proof\n\n"
append md "la_bias_zero starts every run from the zero-current state: the initial operating point is solved with pg held at VDD (every PMOS off) and b at 0 (every HBT off), then released at full supply; the rows above give the time to 90 % on every output. "
if {[file readable $ff]} {
    set fh [open $ff]; set msg [string trim [read $fh]]; close $fh
    append md "Negative control (make la-bias-test): the same bench on the netlist without MNST fails, the cell stays off: `$msg`.\n"
} else { append md "The negative control (make la-bias-test) has not been run.\n" }
set fh [open $docfile w]; puts -nonewline $fh $md; close $fh
puts "la_bias: wrote $docfile"
