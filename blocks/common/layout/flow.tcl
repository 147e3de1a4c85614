# Layout checks of the shared layout library (and its test cells):
#   tclsh flow.tcl gen|drc|lvs|guard|pex|faults|report
# Each check writes build/layout/results/<check>.txt (one Tcl dict per cell)
# and exits non-zero when any cell fails; 'report' turns the results into
# blocks/common/doc/layout_report.md.  The shared procedures of the flow
# (parallel jobs, KLayout runs and their parsing, netlists) live here.
package require amtrell

namespace eval flow {
    variable here  [file dirname [file normalize [info script]]]
    variable root  $::amtrell::root
    variable build [file join $root build layout]
    variable cells [file join $build cells]
    variable tech  [file join $build tech]
    variable res   [file join $build results]
    variable kit   [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]
    variable py    [expr {[info exists ::env(KLAYOUT_PY)] ? $::env(KLAYOUT_PY) : "/opt/eda/bin/python"}]
    variable xschem_dir [file join $root blocks common xschem]
    source [file join $here cells.tcl]
    variable table $amt_cells
}

# ------------------------------------------------------------ utilities
proc flow::cellnames {} { variable table; set l {}; foreach {n k p} $table { lappend l $n }; return $l }
proc flow::param {cell key} {
    variable table
    foreach {n k p} $table { if {$n eq $cell} { return [dict get $p $key] } }
    error "flow: unknown cell $cell"
}
proc flow::kind {cell} { variable table; foreach {n k p} $table { if {$n eq $cell} { return $k } } }
proc flow::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc flow::spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
proc flow::store {check results} {
    variable res
    set t ""
    dict for {k v} $results { append t [list $k $v] \n }
    flow::spit [file join $res $check.txt] $t
}
proc flow::results {check} {
    variable res
    set f [file join $res $check.txt]
    if {![file exists $f]} { return {} }
    set d {}
    foreach line [split [flow::slurp $f] \n] { if {[llength $line] == 2} { dict set d {*}$line } }
    return $d
}

# Run shell commands in parallel ({name command logfile} ...), at most
# AMTRELL_JOBS or nproc at a time; returns {name exit-status ...}.
proc flow::parallel {jobs} {
    variable pstate
    set max [expr {[info exists ::env(AMTRELL_JOBS)] && $::env(AMTRELL_JOBS) > 0 ? $::env(AMTRELL_JOBS) : [exec nproc]}]
    set queue $jobs; set running 0; set status {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            lassign [lindex $queue 0] name cmd log
            set queue [lrange $queue 1 end]
            file mkdir [file dirname $log]
            set ch [open [list | sh -c "$cmd >'$log' 2>&1; echo \$?"] r]
            fileevent $ch readable [list flow::_done $ch $name]
            incr running
        }
        vwait flow::pstate
        lassign $flow::pstate ch name
        set rc [string trim [read $ch]]
        catch {close $ch}
        dict set status $name [expr {$rc eq "" ? 99 : $rc}]
        incr running -1
    }
    return $status
}
proc flow::_done {ch name} { fileevent $ch readable {}; set flow::pstate [list $ch $name] }

# Count the items of a KLayout report database per category.
proc flow::lyrdb_counts {file} {
    set t [flow::slurp $file]
    set counts {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $t] {
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        dict incr counts $cat
    }
    return $counts
}

# Magic batch run of one of our scripts with the patched tech; Magic exits 0
# even when the script fails, so its log is checked too.
proc flow::magic {script log args} {
    variable here; variable tech
    set env [list AMT_TECHDIR=$tech]
    foreach {k v} $args { lappend env $k=$v }
    if {[catch {exec env {*}$env magic -dnull -noconsole -rcfile [file join $here magicrc] $script >& $log}] ||
        [regexp -line {^Error|FAILED} [flow::slurp $log]]} {
        error "Magic [file tail $script] failed, see $log"
    }
}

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

# ------------------------------------------------------------ DRC
# KLayout SG13G2 deck, full (only density off: these are not finished tiles).
proc flow::drc_jobs {gdsdir outdir names} {
    variable py; variable kit
    set jobs {}
    foreach c $names {
        set d [file join $outdir drc $c]
        file delete -force $d
        lappend jobs [list $c "'$py' '$kit/klayout/tech/drc/run_drc.py' --path='$gdsdir/$c.gds' --topcell=$c --run_dir='$d' --no_density" $d.log]
    }
    return $jobs
}
proc flow::drc_result {outdir c rc} {
    set d [file join $outdir drc $c]
    set db [glob -nocomplain -directory $d *_full.lyrdb]
    if {[llength $db] != 1} { return [dict create status FAIL errors -1 rules {} note "no report (exit $rc)"] }
    set counts [flow::lyrdb_counts [lindex $db 0]]
    set n 0; dict for {k v} $counts { incr n $v }
    set ok [expr {$n == 0 && [regexp {No DRC violations} [flow::slurp $d.log]]}]
    dict create status [expr {$ok ? "PASS" : "FAIL"}] errors $n rules $counts
}
proc flow::drc {} {
    variable cells; variable build
    set st [flow::parallel [flow::drc_jobs $cells $build [flow::cellnames]]]
    set r {}
    foreach c [flow::cellnames] { dict set r $c [flow::drc_result $build $c [dict get $st $c]] }
    return $r
}

# ------------------------------------------------------------ guard ring
proc flow::guard_jobs {gdsdir outdir names} {
    variable here
    set jobs {}
    foreach c $names {
        set d [file join $outdir guard]
        file mkdir $d
        lappend jobs [list $c "klayout -b -r '$here/guard_ring.drc' -rd input='$gdsdir/$c.gds' -rd topcell=$c -rd report='$d/$c.lyrdb'" $d/$c.log]
    }
    return $jobs
}
proc flow::guard_result {outdir c rc} {
    set log [flow::slurp [file join $outdir guard $c.log]]
    set db [file join $outdir guard $c.lyrdb]
    if {$rc != 0 || ![regexp {GUARD npn=(\d+)} $log -> n] || ![file exists $db]} {
        return [dict create status FAIL npn -1 note "rule did not run (exit $rc)"]
    }
    set counts [flow::lyrdb_counts $db]
    set e 0; dict for {k v} $counts { incr e $v }
    # the rule must see every npn13G2 of the schematic, dummies included
    set want 0
    foreach d [flow::sim_devices [flow::xschem $c 0 [file join $outdir netlist sim]]] {
        if {[lindex $d 0] eq "npn13g2"} { incr want }
    }
    set ok [expr {$e == 0 && $n == $want}]
    set note [expr {$n != $want ? "rule saw $n npn13G2, schematic has $want" : ""}]
    dict create status [expr {$ok ? "PASS" : "FAIL"}] npn $n errors $e rules $counts note $note
}
proc flow::guard {} {
    variable cells; variable build
    set st [flow::parallel [flow::guard_jobs $cells $build [flow::cellnames]]]
    set r {}
    foreach c [flow::cellnames] { dict set r $c [flow::guard_result $build $c [dict get $st $c]] }
    return $r
}

# ------------------------------------------------------------ netlists
# xschem netlist of a test cell: lvs=1 uses the kit's lvs_format.
proc flow::xschem {cell lvs outdir} {
    variable xschem_dir; variable kit
    file mkdir $outdir
    set tcl [expr {$lvs ? "set lvs_netlist 1" : "set lvs_netlist 0"}]
    exec xschem -n -s -q -x --rcfile $kit/xschem/xschemrc --tcl $tcl -o $outdir \
        [file join $xschem_dir $cell.sch] 2>@1
    set f [file join $outdir $cell.spice]
    set t [flow::slurp $f]
    # the simulation netlist comments out the top .subckt: restore it
    regsub -all -line {^\*\*(\.subckt|\.ends)} $t {\1} t
    regsub -all -line {^\.end$} $t {} t
    flow::spit $f $t
    if {[regexp {IS MISSING} $t] || ![regexp -nocase "\n\\.subckt $cell " $t]} { error "xschem: bad netlist $f" }
    return $f
}

proc flow::num {s} {
    set s [string tolower $s]
    foreach {suf m} {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} {
        if {[regexp "^(\[-+0-9.e\]+)$suf\$" $s -> v]} { return [expr {$v * $m}] }
    }
    return [expr {double($s)}]
}

# Schematic netlist for the KLayout deck.  The kit's symbols and deck do not
# agree on some points (kit_workarounds.md, K9 to K11):
#   npn13G2  lvs_format writes m=@Nx; the deck extracts Nx (and m=1)
#   rppd     value is an unevaluated expr_eng(...); with bends the deck
#            measures l as leg + w and reports the bend gap ps
#   dummies  the deck purges devices with all terminals on one net from the
#            layout netlist only; the same devices are dropped here (and
#            counted: the guard-ring rule checks they are drawn)
proc flow::lvs_netlist {cell outdir} {
    set raw [flow::slurp [flow::xschem $cell 1 [file join $outdir raw]]]
    regsub -all {\n\+} $raw { } raw
    set out {}
    set dummies 0
    foreach line [split $raw \n] {
        if {[regexp -nocase {^Q\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> c b e s] && $c eq $b && $b eq $e && $e eq $s} {
            incr dummies
            lappend out "* dummy, all terminals on $c: $line"
            continue
        }
        if {[regexp -nocase {^(Q\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+npn13G2\s.*)\sm=(\S+)\s*$} $line -> head nx]} {
            set line "$head Nx=$nx"
        } elseif {[regexp -nocase {^(R\S+)\s+(\S+)\s+(\S+)\s.*\$SUB=(\S+)\s+\$\[rppd\]\s+(.*)$} $line -> name n1 n2 sub prm]} {
            set p [dict create b 0 m 1]
            foreach kv $prm { lassign [split $kv =] k v; dict set p [string tolower $k] [flow::num $v] }
            set w [dict get $p w]; set l [dict get $p l]; set b [dict get $p b]
            set ps 0
            if {$b > 0} { set l [expr {$l + $w}]; set ps 0.18e-6 }
            set line [format "%s %s %s %s rppd w=%.4g l=%.4g ps=%.4g b=%d m=%d" $name $n1 $n2 $sub $w $l $ps [expr {int($b)}] [expr {int([dict get $p m])}]]
        }
        lappend out $line
    }
    set f [file join $outdir $cell.cir]
    flow::spit $f [join $out \n]
    flow::spit [file join $outdir $cell.dummies] $dummies
    return $f
}

# Devices of a SPICE netlist: {model count ...}, counting m= multiples
# (element lines Q M R C).
proc flow::devices {file} {
    set t [flow::slurp $file]
    regsub -all {\n\+} $t { } t
    set d {}
    foreach line [split $t \n] {
        if {![regexp {^[QMRCqmrc]} $line]} continue
        set m [expr {[regexp -nocase {\sm=(\d+)} $line -> m] ? $m : 1}]
        foreach w [lrange $line 3 end] {
            if {[regexp -nocase {^(npn13g2|rppd|sg13_hv_nmos|sg13_hv_pmos|cap_cmim)$} $w]} {
                dict incr d [string tolower $w] $m
                break
            }
        }
    }
    return [lsort -stride 2 $d]
}

# ------------------------------------------------------------ LVS
proc flow::lvs_jobs {gdsdir outdir names} {
    variable py; variable kit
    set jobs {}
    foreach c $names {
        set d [file join $outdir lvs $c]
        file delete -force $d
        set net [flow::lvs_netlist $c [file join $outdir netlist]]
        lappend jobs [list $c "'$py' '$kit/klayout/tech/lvs/run_lvs.py' --layout='$gdsdir/$c.gds' --netlist='$net' --topcell=$c --run_mode=deep --run_dir='$d'" $d.log]
    }
    return $jobs
}
# PASS needs: the deck's PASS, no warning, an extracted netlist with devices,
# and the same device count per model as the schematic.
proc flow::lvs_result {outdir c rc} {
    set d [file join $outdir lvs $c]
    set log [flow::slurp $d.log]
    set ext [glob -nocomplain -directory $d *_extracted.cir]
    set lay [expr {[llength $ext] ? [flow::devices [lindex $ext 0]] : {}}]
    set sch [flow::devices [file join $outdir netlist $c.cir]]
    set nlay 0; dict for {k v} $lay { incr nlay $v }
    set pass [regexp {Status\s+\|\s+PASS} $log]
    set warn [expr {[regexp {Warnings\s+\|\s+(\d+)} $log -> w] ? $w : -1}]
    set note {}
    if {!$pass} { lappend note "deck: netlists do not match" }
    if {$warn != 0} { lappend note "$warn warning(s)" }
    if {$nlay == 0} { lappend note "no device extracted" }
    if {$lay ne $sch} { lappend note "device count layout {$lay} schematic {$sch}" }
    set dum [flow::slurp [file join $outdir netlist $c.dummies]]
    dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] devices $lay dummies $dum note [join $note "; "]
}
proc flow::lvs {} {
    variable cells; variable build
    set st [flow::parallel [flow::lvs_jobs $cells $build [flow::cellnames]]]
    set r {}
    foreach c [flow::cellnames] { dict set r $c [flow::lvs_result $build $c [dict get $st $c]] }
    return $r
}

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
proc flow::extract {names} {
    variable here; variable cells; variable build
    set out [file join $build ext]
    file delete -force $out
    flow::magic [file join $here ext.tcl] [file join $build ext.log] AMT_IN $cells AMT_OUT $out AMT_CELLS $names
    set r {}
    foreach c $names {
        set sch [flow::xschem $c 0 [file join $build netlist sim]]
        dict set r $c [flow::ext_check $c $sch [file join $out $c.spice]]
    }
    return $r
}

# ------------------------------------------------------------ PEX
# The pair with its loads, from the schematic and from Magic's RC
# extraction, in the same bench at the typical corner and at the operating
# point of an LA gain stage (analysis/stage.tcl: 1 mA tail, output common
# mode = input common mode, loaded by the next identical stage, here the
# schematic pair): operating point, differential gain at 1 MHz and the
# -3 dB bandwidth at the DUT outputs.
namespace eval flow {
    variable bench {itail 1e-3 vcm_drop 0.125}
    # layout within these of the schematic
    variable tol {v 0.005 i 0.01 gain_db 0.3 bw 0.20}
}
proc flow::pex_deck {dir name net cell nx schnet} {
    variable bench
    set c [corners::make]
    set vdd [dict get $c vdd]
    set vcm [expr {$vdd - [dict get $bench vcm_drop]}]
    set t [flow::slurp $net]
    # Magic writes each rppd body as a node of its own, tied to nothing but
    # capacitors (flagged FLOATING); the rppd model carries that capacitance
    # already, and the dangling node makes the DC matrix singular: drop it
    set float {}
    foreach {- a b} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s.*FLOATING} $t] {
        foreach n [list $a $b] { if {[string match a_* $n]} { lappend float $n } }
    }
    set keep {}
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> a b] && ($a in $float || $b in $float)} continue
        lappend keep $line
    }
    set t [join $keep \n]
    # Magic writes one npn13G2 per multi-emitter device: give it the Nx
    if {$nx > 1} { regsub -all -nocase -line {(\snpn13g2\s.*)$} $t "\\1 Nx=$nx" t }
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
    variable build; variable tol
    set r [flow::extract [flow::cellnames]]
    foreach c [flow::cellnames] {
        if {[flow::kind $c] ne "pair"} continue
        set dir [file join $build pex $c]
        file delete -force $dir
        set sch [flow::xschem $c 0 [file join $build netlist sim]]
        set nx [flow::param $c nx]
        set decks [list [flow::pex_deck $dir sch $sch $c 1 $sch] \
                        [flow::pex_deck $dir rc [file join $build ext ${c}_rc.spice] $c $nx $sch]]
        lassign [ngspice::run_many $decks] s l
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
        dict set r $c pex [dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] figures $fig note [join $note "; "]]
        if {$note ne ""} { dict set r $c status FAIL }
    }
    return $r
}

# ------------------------------------------------------------ planted faults
proc flow::faults {} {
    variable here; variable root; variable build; variable cells
    source [file join $root tests cases layout faults.tcl]
    set jobs {}
    foreach {name cell check expect edit} $amt_faults {
        set dir [file join $build faults $name]
        file delete -force $dir
        file mkdir $dir
        flow::magic [file join $here gen.tcl] [file join $dir magic.log] AMT_OUT $dir AMT_CELLS $cell AMT_EDIT $edit
        if {![file exists [file join $dir $cell.gds]]} { error "faults: $name: no GDS written" }
        lassign [lindex [flow::${check}_jobs $dir $dir [list $cell]] 0] - cmd log
        lappend jobs [list $name $cmd $log]
        set info($name) [list $cell $check $expect $edit]
    }
    set st [flow::parallel $jobs]
    set r {}
    foreach {name - - - -} $amt_faults {
        set rc [dict get $st $name]
        lassign $info($name) cell check expect edit
        set dir [file join $build faults $name]
        set res [flow::${check}_result $dir $cell $rc]
        set failed [expr {[dict get $res status] eq "FAIL"}]
        if {$check eq "lvs"} {
            set shown [regexp {do not match} [dict get $res note]]
        } else {
            set shown [dict exists $res rules $expect]
        }
        set caught [expr {$failed && $shown}]
        dict set r $name [dict create status [expr {$caught ? "PASS" : "FAIL"}] cell $cell \
            check $check expect $expect edit $edit found $res]
    }
    return $r
}

# ------------------------------------------------------------ report
proc flow::fmt {v} { format %.4g $v }
proc flow::report {} {
    variable root; variable tol; variable bench
    set drc [flow::results drc]; set lvs [flow::results lvs]; set grd [flow::results guard]
    set pex [flow::results pex]; set flt [flow::results faults]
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
    append md "\nDevice counts are as the LVS deck extracts them (parallel devices combined, `m`).  Dummies are the npn13G2 with all terminals on one net, which the deck purges on the layout side only (kit_workarounds K11); the guard-ring rule counts every npn13G2 drawn against the schematic, dummies included.  Magic extraction: every device terminal on a pin net, npn13G2 le/we right, the schematic's devices (MOS by total width: Magic writes one device per finger; a multi-emitter npn13G2 comes out as one device without Nx, which the PEX step adds, K15).  Taps are proven in the cells that use them: substrate rings (npn, hvnmos, pair), n-well ring (hvpmos), substrate strip (rppd).\n"
    dict for {c v} $pex {
        if {![dict exists $v pex]} continue
        set x [dict get $v pex]
        append md "\n## PEX of $c: Magic RC extraction versus schematic\n\n"
        append md "Typical corner, VDD and temperature from corners::make, tail [flow::fmt [expr {[dict get $bench itail]*1e3}]] mA, input common mode VDD - [dict get $bench vcm_drop] V, each output loaded by the next identical stage (the schematic pair); gain at 1 MHz, bandwidth at -3 dB.  Result: [dict get $x status].\n\n"
        append md "| quantity | schematic | layout (RC) | difference | tolerance |\n|---|---|---|---|---|\n"
        foreach {k label unit scale rel} {voutp "V(OUTP)" V 1 0 voutn "V(OUTN)" V 1 0 vtail "V(TAIL)" V 1 0 ivcc "I(VCC)" mA 1e3 1 gain_db "differential gain" dB 1 0 bw "-3 dB bandwidth" GHz 1e-9 1} {
            lassign [dict get $x figures $k] a b d lim
            set dd [expr {$rel ? "[format %+.1f [expr {$d*100}]] %" : "[format %+.4g [expr {$d*$scale*($unit eq "V" ? 1e3 : 1)}]] [expr {$unit eq "V" ? "mV" : $unit}]"}]
            set tl [expr {$rel ? "+-[format %g [expr {$lim*100}]] %" : "+-[format %g [expr {$lim*($unit eq "V" ? 1e3 : 1)}]] [expr {$unit eq "V" ? "mV" : $unit}]"}]
            append md "| $label ($unit) | [flow::fmt [expr {$a*$scale}]] | [flow::fmt [expr {$b*$scale}]] | $dd | $tl |\n"
        }
    }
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
    flow::store $check $r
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
