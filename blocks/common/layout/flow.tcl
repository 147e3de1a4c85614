# Layout checks of the shared layout library (and its test cells):
#   tclsh flow.tcl gen|drc|lvs|guard|pex|faults|report
# Each check writes build/layout/results/<check>.txt (one Tcl dict per cell)
# and exits non-zero when any cell fails; 'report' turns the results into
# blocks/common/doc/layout_report.md.  The checks themselves (parallel jobs,
# KLayout runs and their parsing, netlists, planted faults) are in
# checks.tcl, the extraction in pex.tcl, both shared with the blocks' own
# layout flows.
package require amtrell
source [file join [file dirname [file normalize [info script]]] checks.tcl]
source [file join $flow::here pex.tcl]

namespace eval flow {
    variable cells [file join $build cells]
    variable res   [file join $build results]
    source [file join $here cells.tcl]
    variable table $amt_cells
}

# ------------------------------------------------------------ utilities
proc flow::cellnames {} { variable table; set l {}; foreach {n k p} $table { lappend l $n }; return $l }
proc flow::kind {cell} { variable table; foreach {n k p} $table { if {$n eq $cell} { return $k } } }

# ------------------------------------------------------------ gen
proc flow::gen {} {
    variable here; variable tech; variable cells; variable build
    exec tclsh [file join $here techpatch.tcl] $tech >@ stdout
    flow::magic [file join $here gen.tcl] [file join $build gen.log] AMT_OUT $cells
    foreach c [flow::cellnames] {
        if {![file exists [file join $cells $c.gds]]} { error "gen: $c.gds not written" }
    }
    puts "gen: [llength [flow::cellnames]] cells written to $cells"
}

# ------------------------------------------------------------ checks of the test cells
# check: drc, guard or lvs (checks.tcl), every cell in parallel.
proc flow::cellcheck {check} {
    variable cells; variable build
    flow::parallel [flow::${check}_jobs $cells $build [flow::cellnames]]
    set r {}
    foreach c [flow::cellnames] { dict set r $c [flow::${check}_result $build $c] }
    return $r
}
proc flow::drc {} { flow::cellcheck drc }
proc flow::guard {} { flow::cellcheck guard }
proc flow::lvs {} { flow::cellcheck lvs }

# ------------------------------------------------------------ Magic extraction
# Device-level check of what Magic extracts (the netlist PEX starts from):
# every device terminal on a pin net (all nets of a test cell are pins, so
# an unnamed node is a floating terminal), npn13G2 le/we right, and the
# schematic's devices: count per model (MOS: total width, Magic extracts
# one device per finger; npn13G2: one device per Nx, Nx set by PEX).
proc flow::sim_devices {file} {
    set t [flow::slurp $file]
    regsub -all {\n\+} $t { } t
    set d {}
    foreach line [split $t \n] {
        if {![regexp {^[Xx]} $line]} continue
        foreach w [lrange $line 1 end] {
            if {![regexp -nocase {^(npn13g2|rppd|sg13_hv_nmos|sg13_hv_pmos|cap_cmim)$} $w]} continue
            set m [string tolower $w]
            set p {}
            foreach kv [lrange $line [expr {[lsearch $line $w] + 1}] end] {
                if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] $v }
            }
            lappend d [list $m [lrange $line 1 [expr {[lsearch $line $w] - 1}]] $p]
            break
        }
    }
    return $d
}
proc flow::ext_check {cell schnet magnet} {
    set t [flow::slurp $magnet]
    regexp -nocase -line "^\\.subckt $cell (.*)$" $t -> ports
    set note {}
    set got {}; set want {}
    foreach dev [flow::sim_devices $magnet] {
        lassign $dev m nodes p
        foreach n $nodes { if {$n ni $ports} { lappend note "$m terminal on unnamed node $n" } }
        if {$m eq "npn13g2" && ([flow::num [dict get $p le]] != 0.9e-6 || [flow::num [dict get $p we]] != 0.07e-6)} {
            lappend note "npn13G2 le/we [dict get $p le]/[dict get $p we]"
        }
        dict incr got $m [expr {[string match sg13_* $m] ? round([flow::num [dict get $p w]]*1e9) : 1}]
    }
    foreach dev [flow::sim_devices $schnet] {
        lassign $dev m nodes p
        set k [expr {[dict exists $p m] ? int([dict get $p m]) : 1}]
        dict incr want $m [expr {[string match sg13_* $m] ? round([flow::num [dict get $p w]]*1e9)*$k : $k}]
    }
    set got [lsort -stride 2 $got]; set want [lsort -stride 2 $want]
    if {$got ne $want} { lappend note "Magic {$got} schematic {$want}" }
    if {$got eq ""} { lappend note "no device extracted" }
    dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] note [join [lsort -unique $note] "; "]
}
# The check runs in the background (extract_start) while the PEX runs.
proc flow::extract_start {names} {
    variable cells; variable build; variable tech
    set out [file join $build ext]
    file delete -force $out
    file mkdir $out
    pex::magic_start $out ext $names AMT_IN $cells AMT_TECHDIR $tech
}
proc flow::extract {job names} {
    variable build
    pex::magic_wait $job
    set r {}
    foreach c $names {
        set sch [flow::xschem $c 0 [file join $build netlist sim]]
        dict set r $c [flow::ext_check $c $sch [file join $build ext $c.spice]]
    }
    return $r
}

# ------------------------------------------------------------ PEX
# The pair with its loads, from the schematic and from the RC extraction
# (pex.tcl: wiring resistance to every npn13G2 terminal, the extracted
# capacitance, rppd at postsim=1 with its body capacitance), in the same
# bench at the typical corner and at the operating point of an LA gain
# stage (analysis/stage.tcl: 1 mA tail, output common mode = input common
# mode, loaded by the next identical stage, here the schematic pair):
# operating point, differential gain at 1 MHz and the -3 dB bandwidth at
# the DUT outputs.
namespace eval flow {
    variable bench {itail 1e-3 vcm_drop 0.125}
    # layout within these of the schematic
    variable tol {v 0.005 i 0.01 gain_db 0.3 bw 0.20}
}
proc flow::pex_deck {dir name net cell schnet} {
    variable bench
    set c [corners::make]
    set vdd [dict get $c vdd]
    set vcm [expr {$vdd - [dict get $bench vcm_drop]}]
    set t [flow::slurp $net]
    # the next stage: the schematic pair under another name
    set load [flow::slurp $schnet]
    regsub -all -nocase "(\\.subckt\\s+)$cell\\s" $load {\1next_stage } load
    flow::spit [file join $dir $name.net] "$t\n$load\n"
    set nodes {}; set lnodes {}
    regexp -nocase -line "^\\.subckt $cell (.*)$" $t -> ports
    foreach p $ports { lappend nodes [expr {$p eq "SUB" ? 0 : $p}] }
    regexp -nocase -line "^\\.subckt next_stage (.*)$" $load -> lports
    set map {INP OUTP INN OUTN OUTP NP OUTN NN TAIL NTAIL VCC VCCN SUB 0}
    foreach p $lports { lappend lnodes [dict get $map $p] }
    ngspice::rundir $dir
    set deck [file join $dir $name.spice]
    flow::spit $deck [subst {* $cell: $name
[corners::libs $c]
.temp [dict get $c temp]
.include $name.net
XDUT $nodes $cell
XNEXT $lnodes next_stage
VVCC VCC 0 $vdd
VVCCN VCCN 0 $vdd
VINP INP 0 dc $vcm ac 0.5
VINN INN 0 dc $vcm ac 0.5 180
ITAIL TAIL 0 [dict get $bench itail]
ITAILN NTAIL 0 [dict get $bench itail]
.control
op
let voutp = v(outp)
let voutn = v(outn)
let vtail = v(tail)
let ivcc = -i(vvcc)
echo "RESULT voutp \$&voutp"
echo "RESULT voutn \$&voutn"
echo "RESULT vtail \$&vtail"
echo "RESULT ivcc \$&ivcc"
ac dec 50 1e6 1e12
let gd = db(v(outp) - v(outn))
meas ac gain_db find gd at=1e6
let g3 = gain_db - 3
meas ac bw when gd=\$&g3 fall=1
echo "RESULT gain_db \$&gain_db"
echo "RESULT bw \$&bw"
.endc
.end
}]
    return $deck
}
proc flow::pex {} {
    variable build; variable tol; variable cells; variable tech
    set job [flow::extract_start [flow::cellnames]]
    set p {}
    foreach c [flow::cellnames] {
        if {[flow::kind $c] ne "pair"} continue
        set dir [file join $build pex $c]
        file delete -force $dir
        set sch [flow::xschem $c 0 [file join $build netlist sim]]
        regexp -nocase -line "^\\.subckt $c (.*)$" [flow::slurp $sch] -> pins
        set net [file join $dir ${c}_rc.spice]
        if {[catch {pex::extract $c [file join $dir ext] -in $cells -tech $tech -pins $pins -schnet $sch -net $net} ex]} {
            dict set p $c [dict create status FAIL figures {} note [lindex [split $ex \n] 0]]
            continue
        }
        lassign [ngspice::run_many [list [flow::pex_deck $dir sch $sch $c $sch] [flow::pex_deck $dir rc $net $c $sch]]] s l
        set note {}
        set fig {}
        foreach k {voutp voutn vtail ivcc gain_db bw} {
            set a [ngspice::get $s $k sch]; set b [ngspice::get $l $k rc]
            switch -glob $k {
                v* { set d [expr {$b - $a}]; set lim [dict get $tol v] }
                ivcc - bw { set d [expr {($b - $a) / $a}]; set lim [dict get $tol [expr {$k eq "bw" ? "bw" : "i"}]] }
                gain_db { set d [expr {$b - $a}]; set lim [dict get $tol gain_db] }
            }
            if {abs($d) > $lim} { lappend note "$k off by $d (limit $lim)" }
            dict set fig $k [list $a $b $d $lim]
        }
        dict set p $c [dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] figures $fig note [join $note "; "] \
            ext [flow::ext_figures $ex]]
    }
    set r [flow::extract $job [flow::cellnames]]
    dict for {c x} $p {
        dict set r $c pex $x
        if {[dict get $x status] ne "PASS"} { dict set r $c status FAIL }
    }
    return $r
}
# What the report tells of an extraction: capacitances (F), labels, and the
# lowest and highest wiring resistance at each npn13G2 terminal.
proc flow::ext_figures {ex} {
    set f [dict filter $ex key cap_* body_cap labels ports_added dummies devices]
    dict set f r [pex::terminal_range [dict get $ex terminals]]
    return $f
}

# ------------------------------------------------------------ planted faults
proc flow::faults {} {
    variable root; variable build; variable cells
    source [file join $root tests cases layout faults.tcl]
    set rows {}
    foreach {name cell check expect edit} $amt_faults { lappend rows [list $name $cell $check $expect $edit {}] }
    flow::run_faults $rows [file join $build faults] $cells flow::gen_cmd
}
# Magic command drawing one test cell with an edit into dir (run_faults).
proc flow::gen_cmd {cell edit dir} {
    variable here
    set log [file join $dir magic.log]
    list [flow::magic_cmd [file join $here gen.tcl] [dict create AMT_OUT $dir AMT_CELLS $cell AMT_EDIT $edit]] $log [file join $dir $cell.gds]
}

# ------------------------------------------------------------ report
proc flow::fmt {v} { format %.4g $v }
proc flow::report {} {
    variable root; variable res
    set drc [flow::results $res drc]; set lvs [flow::results $res lvs]; set grd [flow::results $res guard]
    set pex [flow::results $res pex]; set flt [flow::results $res faults]
    set md "# Layout groundwork: test cells\n\n"
    append md "Written by `make layout-test` (blocks/common/layout/flow.tcl report) from the results of the checks; do not edit.\n"
    append md "Kit $::env(PDK); KLayout DRC full deck (density off: the cells are not finished tiles), KLayout LVS deep mode, Magic extraction with the patched tech copy (see kit_workarounds.md).\n\n"
    append md "| cell | parameters | DRC errors | LVS | devices (layout) | guard ring (npn checked) | Magic extraction |\n|---|---|---|---|---|---|---|\n"
    foreach c [flow::cellnames] {
        set p [flow::param_text $c]
        set d [expr {[dict exists $drc $c] ? [dict get $drc $c errors] : "not run"}]
        if {[dict exists $drc $c] && [dict get $drc $c errors] > 0} { append d " ([dict get $drc $c rules])" }
        set l [expr {[dict exists $lvs $c] ? [dict get $lvs $c status] : "not run"}]
        if {[dict exists $lvs $c] && [dict get $lvs $c note] ne ""} { append l " ([dict get $lvs $c note])" }
        if {[dict exists $lvs $c fingers mos] && [dict get $lvs $c fingers mos] > 0} {
            append l ", fingers [dict get $lvs $c fingers status] ([dict get $lvs $c fingers mos] MOS)"
        }
        set dev ""
        if {[dict exists $lvs $c]} {
            set dev [join [lmap {k v} [dict get $lvs $c devices] {list $v $k}] ", "]
            if {[dict get $lvs $c dummies] > 0} { append dev " + [dict get $lvs $c dummies] dummies" }
        }
        set g [expr {[dict exists $grd $c] ? "[dict get $grd $c status] ([dict get $grd $c npn])" : "not run"}]
        set e [expr {[dict exists $pex $c] ? [dict get $pex $c status] : "not run"}]
        if {[dict exists $pex $c] && [dict get $pex $c note] ne ""} { append e " ([dict get $pex $c note])" }
        append md "| $c | $p | $d | $l | $dev | $g | $e |\n"
    }
    append md "\nDevice counts are as the LVS deck extracts them (parallel devices combined, `m`).  Dummies are the npn13G2 with all terminals on one net, which the deck purges on the layout side only (kit_workarounds K11); the guard-ring rule counts every npn13G2 drawn against the schematic, dummies included.  DRC also counts the devices in the GDS (devices.py: npn13G2, rppd, MOS gate fingers, MIM) against the schematic and the rule categories the deck reported against the full deck's, so an empty or truncated layout cannot pass.  LVS: the deck compares MOS W and L but not the finger count; fingers.py reads the fingers of each layout MOS from the deck's cross-reference and the check holds them against the schematic's ng.  Magic extraction: every device terminal on a pin net, npn13G2 le/we right, the schematic's devices (MOS by total width: Magic writes one device per finger; a multi-emitter npn13G2 comes out as one device without Nx, which the PEX step adds, K15).  Taps are proven in the cells that use them: substrate rings (npn, hvnmos, pair), n-well ring (hvpmos), substrate strip (rppd).\n"
    dict for {c v} $pex { if {[dict exists $v pex]} { append md [flow::report_pex $c [dict get $v pex]] } }
    append md "\n## Planted faults (each must fail its check)\n\n| fault | cell | check | must show | result |\n|---|---|---|---|---|\n"
    dict for {n v} $flt {
        set f [dict get $v found]
        set what [expr {[dict exists $f rules] && [dict get $f rules] ne "" ? [dict keys [dict get $f rules]] : [dict get $f note]}]
        append md "| $n | [dict get $v cell] | [dict get $v check] | [dict get $v expect] | [expr {[dict get $v status] eq "PASS" ? "caught" : "NOT caught"}]: [dict get $f status] ($what) |\n"
    }
    append md "\n## Limits\n\n- amt::rppd draws 0 or 1 bend; more bends need the kit's reshaped legs (not done).\n- Magic extracts a bent rppd as one straight length (b = 0), about 8 % above the model's bent length: use straight loads where PEX matters.\n- Sizes are proven for the cells above; the generators take other sizes (npn Nx, pair units per side, MOS w/l/fingers, rppd w/l, MIM w/l) that are DRC-checked only when a cell of that size is added to cells.tcl.\n"
    flow::spit [file join $root blocks common doc layout_report.md] $md
    puts "report: blocks/common/doc/layout_report.md"
}
proc flow::report_pex {c x} {
    variable bench
    set md "\n## PEX of $c: RC extraction versus schematic\n\n"
    if {[dict exists $x ext]} {
        set e [dict get $x ext]
        set ff {apply {{v} {format %.3g [expr {$v*1e15}]}}}
        set r [join [lmap {k n} {c collector b base e emitter} {
            if {![dict exists $e r $k]} continue
            lassign [lmap v [lrange [dict get $e r $k] 0 1] {format %.3g $v}] lo hi
            expr {$lo eq $hi ? "$n $lo" : "$n $lo-$hi"}
        }] ", "]
        append md "Extraction by blocks/common/layout/pex.tcl, the path of the blocks' post-layout sign-off: a flat copy of the cell with a node on every npn13G2 contact ([dict get $e labels] contacts labelled), each device on its own terminal nodes, so the wiring resistance reaches it (ohm from the terminals to their pins: $r); "
        append md "the substrate capacitance set back to the extracted value (Magic's extresist and ext2spice write [{*}$ff [dict get $e cap_raw]] fF, counting it about twice: Magic 8.3, upstream issue 550; the extraction holds [{*}$ff [dict get $e cap_cut]] fF, the netlist [{*}$ff [dict get $e cap_net]] fF); "
        append md "rppd at postsim=1 with the body capacitance Magic extracts ([{*}$ff [dict get $e body_cap]] fF) split onto the resistor terminals (the schematic runs the model's own, postsim=0).\n\n"
    }
    append md "Typical corner, VDD and temperature from corners::make, tail [flow::fmt [expr {[dict get $bench itail]*1e3}]] mA, input common mode VDD - [dict get $bench vcm_drop] V, each output loaded by the next identical stage (the schematic pair); gain at 1 MHz, bandwidth at -3 dB.  Result: [dict get $x status][expr {[dict get $x note] eq "" ? "" : " ([dict get $x note])"}].\n\n"
    if {![dict size [dict get $x figures]]} { return $md }
    append md "| quantity | schematic | layout (RC) | difference | tolerance |\n|---|---|---|---|---|\n"
    foreach {k label unit scale rel} {voutp "V(OUTP)" V 1 0 voutn "V(OUTN)" V 1 0 vtail "V(TAIL)" V 1 0 ivcc "I(VCC)" mA 1e3 1 gain_db "differential gain" dB 1 0 bw "-3 dB bandwidth" GHz 1e-9 1} {
        lassign [dict get $x figures $k] a b d lim
        set dd [expr {$rel ? "[format %+.1f [expr {$d*100}]] %" : "[format %+.4g [expr {$d*$scale*($unit eq "V" ? 1e3 : 1)}]] [expr {$unit eq "V" ? "mV" : $unit}]"}]
        set tl [expr {$rel ? "+-[format %g [expr {$lim*100}]] %" : "+-[format %g [expr {$lim*($unit eq "V" ? 1e3 : 1)}]] [expr {$unit eq "V" ? "mV" : $unit}]"}]
        append md "| $label ($unit) | [flow::fmt [expr {$a*$scale}]] | [flow::fmt [expr {$b*$scale}]] | $dd | $tl |\n"
    }
    return $md
}
proc flow::param_text {c} {
    variable table
    foreach {n k p} $table { if {$n eq $c} { return "$k [join [lmap {a b} $p {list $a=$b}] { }]" } }
}

# ------------------------------------------------------------ main
proc flow::main {check} {
    set t0 [clock milliseconds]
    switch -- $check {
        gen { flow::gen; return }
        report { flow::report; return }
        drc - lvs - guard - pex - faults {}
        default { puts stderr "usage: flow.tcl gen|drc|lvs|guard|pex|faults|report"; exit 2 }
    }
    set r [flow::$check]
    flow::store $flow::res $check $r
    set bad 0
    dict for {c v} $r {
        set s [dict get $v status]
        if {$s ne "PASS"} { incr bad }
        set more [dict remove $v status]
        puts [format "%-6s %-14s %-5s %s" $check $c $s $more]
    }
    puts [format "%s: %d checked, %d failed, %.1f s" $check [dict size $r] $bad [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$bad || [dict size $r] == 0} { exit 1 }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main [lindex $argv 0]
}
