# Layout checks shared by the layout flows (the common test cells in
# flow.tcl, a block's own such as blocks/la/layout/slice_flow.tcl): parallel
# jobs, Magic runs, the kit's KLayout DRC (full deck, antenna rules on
# request) with the device count of the GDS, the guard-ring rule, the kit's
# KLayout LVS with the device count per model and the MOS finger check,
# netlists from xschem, planted faults.  Every job's exit status is kept
# beside its log (<log>.rc); the *_result procedures read only files.
# A driver may set, in namespace flow:
#   xschem_dir      where <cell>.sch are
#   layout_dummies  {cell n}: npn13G2 dummies the layout draws beyond the
#                   schematic's (the schematic's own dummies are counted)
#   antenna         1: DRC runs the kit's antenna rules as well
package require amtrell

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable root $::amtrell::root
    variable build [file join $root build layout]
    variable tech [file join $build tech]
    variable kit  [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]
    variable py   [expr {[info exists ::env(KLAYOUT_PY)] ? $::env(KLAYOUT_PY) : "/opt/eda/bin/python"}]
    variable xschem_dir [file join $root blocks common xschem]
    variable layout_dummies {}
    variable antenna 0
    # Rule categories the kit's DRC reports (every rule, violated or not),
    # counted with ihp-sg13g2 0.3.0 as installed: main and extra rules with
    # density off, and the antenna rules.  A run that reports fewer did not
    # run the full deck; a kit update that changes the deck stops here
    # until the counts are checked again.
    variable drc_rules {main 862 antenna 31}
}

# ------------------------------------------------------------ utilities
proc flow::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc flow::spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
# Results of a check in <dir>/<check>.txt, one line a cell: {cell dict}.
proc flow::store {dir check results} {
    set t ""
    dict for {k v} $results { append t [list $k $v] \n }
    flow::spit [file join $dir $check.txt] $t
}
proc flow::results {dir check} {
    set f [file join $dir $check.txt]
    set d {}
    if {[file exists $f]} {
        foreach line [split [flow::slurp $f] \n] { if {[llength $line] == 2} { dict set d {*}$line } }
    }
    return $d
}
# A word for sh, single-quoted.
proc flow::shq {s} { return '[string map {' '\\''} $s]' }

# Run shell commands in parallel ({name command logfile} ...), at most
# AMTRELL_JOBS or nproc at a time; returns {name exit-status ...} and
# writes each exit status to <logfile>.rc.
proc flow::parallel {jobs} {
    variable pstate
    set max [expr {[info exists ::env(AMTRELL_JOBS)] && $::env(AMTRELL_JOBS) > 0 ? $::env(AMTRELL_JOBS) : [exec nproc]}]
    set queue $jobs; set running 0; set status {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            lassign [lindex $queue 0] name cmd log
            set queue [lrange $queue 1 end]
            file mkdir [file dirname $log]
            file delete -force $log.rc
            set ch [open [list | sh -c "$cmd >'$log' 2>&1; echo \$?"] r]
            fileevent $ch readable [list flow::_done $ch $name $log]
            incr running
        }
        vwait flow::pstate
        lassign $flow::pstate ch name log
        set rc [string trim [read $ch]]
        catch {close $ch}
        set rc [expr {$rc eq "" ? 99 : $rc}]
        flow::spit $log.rc $rc
        dict set status $name $rc
        incr running -1
    }
    return $status
}
proc flow::_done {ch name log} { fileevent $ch readable {}; set flow::pstate [list $ch $name $log] }
# A KLayout command run once more when it died on a signal (KLayout 0.30.8
# segfaults now and then on the kit's decks, after the deck completed:
# KLayout issue 1907); the log then holds both runs and the line below,
# which the results report as 'retried'.
proc flow::again {cmd log} {
    return "( $cmd; rc=\$?; if \[ \$rc -ne 0 \] && grep -q 'Signal number' '$log'; then echo 'flow: KLayout crashed, run again'; $cmd; rc=\$?; fi; exit \$rc )"
}
proc flow::retried {log} { expr {[file exists $log] && [regexp {flow: KLayout crashed, run again} [flow::slurp $log]]} }

# Exit status of the job that wrote log (99: it did not finish).
proc flow::rc {log} {
    if {![file exists $log.rc]} { return 99 }
    string trim [flow::slurp $log.rc]
}

# Magic batch run of one of our scripts with the patched tech: the command
# (env vars as a dict) for flow::parallel, and the check of its log (Magic
# exits 0 even when the script fails).
proc flow::magic_cmd {script env} {
    variable here; variable tech
    set e [list AMT_TECHDIR=[flow::shq $tech]]
    dict for {k v} $env { lappend e $k=[flow::shq $v] }
    return "env [join $e] magic -dnull -noconsole -rcfile '[file join $here magicrc]' '$script'"
}
proc flow::magic_ok {log} {
    expr {[flow::rc $log] == 0 && [file exists $log] && ![regexp -line {^Error|FAILED} [flow::slurp $log]]}
}
proc flow::magic {script log args} {
    flow::parallel [list [list magic [flow::magic_cmd $script $args] $log]]
    if {![flow::magic_ok $log]} { error "Magic [file tail $script] failed, see $log" }
}

# KLayout report database: items per category, and the categories listed.
proc flow::lyrdb_counts {file} {
    set t [flow::slurp $file]
    set counts {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $t] {
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        dict incr counts $cat
    }
    return $counts
}
proc flow::lyrdb_categories {file} {
    set t [flow::slurp $file]
    set a [string first <categories> $t]; set b [string first <cells> $t]
    if {$a < 0 || $b < $a} { return 0 }
    regexp -all {<category>} [string range $t $a $b]
}

proc flow::num {s} {
    set s [string tolower $s]
    foreach {suf m} {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} {
        if {[regexp "^(\[-+0-9.e\]+)$suf\$" $s -> v]} { return [expr {$v * $m}] }
    }
    return [expr {double($s)}]
}

# ------------------------------------------------------------ netlists
# xschem netlist of a cell: lvs=1 uses the kit's lvs_format.  Run from the
# schematic's folder (its symbols are found there).
proc flow::xschem {cell lvs outdir} {
    variable xschem_dir; variable kit
    set outdir [file normalize $outdir]
    file mkdir $outdir
    # xschem exits without a netlist when HOME has no .xschem (an empty CI HOME)
    if {[info exists ::env(HOME)]} { catch {file mkdir [file join $::env(HOME) .xschem]} }
    set cwd [pwd]
    cd $xschem_dir
    try {
        exec xschem -n -s -q -x --rcfile $kit/xschem/xschemrc --tcl "set lvs_netlist $lvs; set undo_type memory" \
            -o $outdir [file join $xschem_dir $cell.sch] 2>@1
    } finally { cd $cwd }
    set f [file join $outdir $cell.spice]
    set t [flow::slurp $f]
    # the simulation netlist comments out the top .subckt: restore it
    regsub -all -line {^\*\*(\.subckt|\.ends)} $t {\1} t
    regsub -all -line {^\.end$} $t {} t
    flow::spit $f $t
    if {[regexp {IS MISSING} $t] || ![regexp -nocase "\n\\.subckt $cell " $t]} { error "xschem: bad netlist $f" }
    return $f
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
            set line [format "%s %s %s %s rppd w=%.12g l=%.12g ps=%.12g b=%d m=%d" $name $n1 $n2 $sub $w $l $ps [expr {int($b)}] [expr {int([dict get $p m])}]]
        }
        lappend out $line
    }
    set f [file join $outdir $cell.cir]
    flow::spit $f [join $out \n]
    flow::spit [file join $outdir $cell.dummies] $dummies
    return $f
}

# Devices of a SPICE netlist: {model count ...}, counting m= multiples
# (element lines Q M R C) and, from subcircuit top down, every instance of
# a subcircuit (without top, every element line once).  gates: MOS count
# their fingers (ng or nf, times m).
proc flow::devices {file {top ""} {gates 0}} {
    set t [flow::slurp $file]
    regsub -all {\n\+} $t { } t
    set cur ""; set own() {}; set inst() {}
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} {
            set cur [string tolower $n]; set own($cur) {}; set inst($cur) {}; continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {[regexp {^[Xx]} $line]} {
            set w [lmap x [lrange $line 1 end] { if {[string match *=* $x]} continue; set x }]
            lappend inst($cur) [string tolower [lindex $w end]]
            continue
        }
        if {![regexp {^[QMRCqmrc]} $line]} continue
        set m [expr {[regexp -nocase {\sm=(\d+)} $line -> m] ? $m : 1}]
        foreach w [lrange $line 3 end] {
            if {[regexp -nocase {^(npn13g2|rppd|sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|cap_cmim)$} $w]} {
                set k [string tolower $w]
                if {$gates && [string match sg13_* $k]} {
                    set k mos_gates
                    if {[regexp -nocase {\sn[gf]=(\d+)} $line -> nf]} { set m [expr {$m*$nf}] }
                }
                dict incr own($cur) $k $m
                break
            }
        }
    }
    set top [string tolower $top]
    if {$top eq "" || ![info exists own($top)]} {
        set d {}
        foreach c [array names own] { dict for {k v} $own($c) { dict incr d $k $v } }
        return [lsort -stride 2 $d]
    }
    lsort -stride 2 [flow::_expand own inst $top 0]
}
proc flow::_expand {ownv instv c depth} {
    upvar 1 $ownv own $instv inst
    if {$depth > 20} { error "flow::devices: subcircuits nested too deep at $c" }
    set d $own($c)
    foreach s $inst($c) {
        if {![info exists own($s)]} continue
        dict for {k v} [flow::_expand own inst $s [expr {$depth+1}]] { dict incr d $k $v }
    }
    return $d
}

# Devices the layout of cell must hold: the schematic's (LVS netlist under
# outdir/netlist, made when missing) with the dummies the netlist drops
# and those the layout adds; MOS as gate fingers.
proc flow::expected {c outdir} {
    variable layout_dummies
    set net [file join $outdir netlist $c.cir]
    if {![file exists $net]} { flow::lvs_netlist $c [file join $outdir netlist] }
    set d [dict create npn13g2 0 rppd 0 mos_gates 0 cap_cmim 0]
    dict for {k v} [flow::devices $net $c 1] { dict incr d $k $v }
    set add [flow::slurp [file join $outdir netlist $c.dummies]]
    if {[dict exists $layout_dummies $c]} { incr add [dict get $layout_dummies $c] }
    dict incr d npn13g2 $add
    return $d
}

# ------------------------------------------------------------ DRC
# The kit's KLayout deck, full (main and extra rules; density off: the
# cells are not finished tiles), antenna rules when flow::antenna is set,
# and the device count of the GDS (devices.py).
proc flow::drc_jobs {gdsdir outdir names} {
    variable py; variable kit; variable here; variable antenna
    set deck $kit/klayout/tech/drc/run_drc.py
    set jobs {}
    foreach c $names {
        set d [file join $outdir drc $c]
        set gds [file join $gdsdir $c.gds]
        file delete -force $d $d.ant $d.devices
        lappend jobs [list $c [flow::again "rm -rf '$d'; '$py' '$deck' --path='$gds' --topcell=$c --run_dir='$d' --no_density" $d.log] $d.log]
        lappend jobs [list $c.devices "'$py' '$here/devices.py' '$gds' $c" $d.devices]
        if {$antenna} {
            lappend jobs [list $c.ant [flow::again "rm -rf '$d.ant'; '$py' '$deck' --path='$gds' --topcell=$c --run_dir='$d.ant' --antenna_only" $d.ant.log] $d.ant.log]
        }
    }
    return $jobs
}
# PASS needs: every part run (exit 0, "No DRC violations"), no item, the
# full deck's rule categories reported, and the schematic's devices drawn.
proc flow::drc_result {outdir c} {
    variable antenna; variable drc_rules
    set d [file join $outdir drc $c]
    set parts [list main $d]
    if {$antenna} { lappend parts antenna $d.ant }
    set errors 0; set rules {}; set ran 0; set note {}
    foreach {part dir} $parts {
        set rc [flow::rc $dir.log]
        set db [glob -nocomplain -directory $dir *_full.lyrdb *_antenna.lyrdb]
        if {[llength $db] != 1} { lappend note "$part: no report (exit $rc)"; continue }
        set items 0
        dict for {k v} [flow::lyrdb_counts [lindex $db 0]] { dict incr rules $k $v; incr items $v }
        incr errors $items
        set n [flow::lyrdb_categories [lindex $db 0]]
        incr ran $n
        if {$n != [dict get $drc_rules $part]} { lappend note "$part: $n rule categories reported, the full deck has [dict get $drc_rules $part]" }
        # (a deck that finds violations exits 1)
        if {$items == 0 && ($rc != 0 || ![regexp {No DRC violations} [flow::slurp $dir.log]])} { lappend note "$part: exit $rc, no pass line" }
    }
    set want [flow::expected $c $outdir]
    set got {}
    if {[file exists $d.devices] && [regexp {DEVICES (.*)} [flow::slurp $d.devices] -> l]} {
        foreach kv $l { lassign [split $kv =] k v; dict set got $k $v }
    }
    if {[flow::rc $d.devices] != 0 || $got eq ""} {
        lappend note "device count did not run"
    } elseif {[lsort -stride 2 $got] ne [lsort -stride 2 $want]} {
        lappend note "layout holds {$got}, schematic asks {$want}"
    }
    set ok [expr {$errors == 0 && $note eq ""}]
    set again [expr {[flow::retried $d.log] || [flow::retried $d.ant.log]}]
    dict create status [expr {$ok ? "PASS" : "FAIL"}] errors $errors rules $rules rules_run $ran \
        devices $got retried $again note [join $note "; "]
}

# ------------------------------------------------------------ guard ring
proc flow::guard_jobs {gdsdir outdir names} {
    variable here
    set jobs {}
    foreach c $names {
        set d [file join $outdir guard]
        file mkdir $d
        lappend jobs [list $c [flow::again "klayout -b -r '$here/guard_ring.drc' -rd input='$gdsdir/$c.gds' -rd topcell=$c -rd report='$d/$c.lyrdb'" $d/$c.log] $d/$c.log]
    }
    return $jobs
}
# The rule must see every npn13G2 of the schematic, dummies included.
proc flow::guard_result {outdir c} {
    set log [file join $outdir guard $c.log]
    set rc [flow::rc $log]
    set db [file join $outdir guard $c.lyrdb]
    if {$rc != 0 || ![regexp {GUARD npn=(\d+)} [flow::slurp $log] -> n] || ![file exists $db]} {
        return [dict create status FAIL npn -1 note "rule did not run (exit $rc)"]
    }
    set counts [flow::lyrdb_counts $db]
    set e 0; dict for {k v} $counts { incr e $v }
    set want [dict get [flow::expected $c $outdir] npn13g2]
    set ok [expr {$e == 0 && $n == $want}]
    set note [expr {$n != $want ? "rule saw $n npn13G2, schematic and dummies $want" : ""}]
    dict create status [expr {$ok ? "PASS" : "FAIL"}] npn $n errors $e rules $counts retried [flow::retried $log] note $note
}

# ------------------------------------------------------------ LVS
# The kit's deck in deep mode, then the finger check on its cross-reference.
proc flow::lvs_jobs {gdsdir outdir names} {
    variable py; variable kit; variable here
    set jobs {}
    foreach c $names {
        set d [file join $outdir lvs $c]
        file delete -force $d $d.fingers
        set net [flow::lvs_netlist $c [file join $outdir netlist]]
        set lvs [flow::again "rm -rf '$d'; '$py' '$kit/klayout/tech/lvs/run_lvs.py' --layout='$gdsdir/$c.gds' --netlist='$net' --topcell=$c --run_mode=deep --run_dir='$d'" $d.log]
        lappend jobs [list $c "( $lvs; rc=\$?; '$py' '$here/fingers.py' '$d'/*.lvsdb > '$d.fingers' 2>&1; exit \$rc )" $d.log]
    }
    return $jobs
}
# PASS needs: exit 0, the deck's "Netlists match" and PASS with no warning,
# an extracted netlist with devices, the same device count per model as
# the schematic (through the hierarchy), and every MOS's finger count.
proc flow::lvs_result {outdir c} {
    set d [file join $outdir lvs $c]
    set log [flow::slurp $d.log]
    set rc [flow::rc $d.log]
    set ext [glob -nocomplain -directory $d *_extracted.cir]
    set lay [expr {[llength $ext] ? [flow::devices [lindex $ext 0] $c] : {}}]
    set schnet [file join $outdir netlist $c.cir]
    set sch [flow::devices $schnet $c]
    set nlay 0; dict for {k v} $lay { incr nlay $v }
    set warn [expr {[regexp {Warnings\s+\|\s+(\d+)} $log -> w] ? $w : -1}]
    set note {}
    if {![regexp {Netlists match} $log] || [regexp {Netlists don't match} $log] || ![regexp {Status\s+\|\s+PASS} $log]} {
        lappend note "deck: netlists do not match"
    }
    if {$rc != 0} { lappend note "deck exit $rc" }
    if {$warn != 0} { lappend note "$warn warning(s)" }
    if {$nlay == 0} { lappend note "no device extracted" }
    if {$lay ne $sch} { lappend note "device count layout {$lay} schematic {$sch}" }
    set f [flow::fingers $d.fingers $schnet]
    if {[dict get $f status] ne "PASS"} { lappend note "fingers: [dict get $f note]" }
    set dum [flow::slurp [file join $outdir netlist $c.dummies]]
    dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] devices $lay dummies $dum \
        fingers [dict remove $f note] retried [flow::retried $d.log] note [join $note "; "]
}

# MOS finger check: the deck compares W and L only (the fingers of a device
# are combined into one).  fingers.py lists, for every MOS device pair of the
# cross-reference, the layout device's fingers; the schematic's are its
# ng (or nf) times m.
proc flow::fingers {out schnet} {
    if {![file exists $out] || ![regexp {FINGERS mos=(\d+)} [flow::slurp $out] -> n]} {
        return [dict create status FAIL mos -1 note "finger check did not run"]
    }
    set want {}; set cur ""
    set t [flow::slurp $schnet]
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} continue
        if {![regexp -nocase {^M(\S+)\s} $line -> name]} continue
        set nf [expr {[regexp -nocase {\sn[gf]=(\d+)} $line -> v] ? $v : 1}]
        set m [expr {[regexp -nocase {\sm=(\d+)} $line -> v] ? $v : 1}]
        dict set want [string tolower "$cur $name"] [expr {$nf * $m}]
    }
    set note {}
    foreach {- circ dev cls lf} [regexp -all -inline -line {^MOS (\S+) (\S+) (\S+) (\d+)$} [flow::slurp $out]] {
        set k [string tolower "$circ $dev"]
        if {![dict exists $want $k]} {
            lappend note "$cls $dev in $circ: no schematic device"
        } elseif {[dict get $want $k] != $lf} {
            lappend note "$cls $dev in $circ: layout $lf fingers, schematic [dict get $want $k]"
        }
    }
    dict create status [expr {$note eq "" ? "PASS" : "FAIL"}] mos $n note [join $note "; "]
}

# ------------------------------------------------------------ planted faults
# rows: {name cell check expect edit post} each.  The cell is drawn with
# the Magic edit into outdir/<name>/ (copied unchanged from gdsdir when the
# edit is empty and gdsdir has it), post (a command prefix, called with
# that folder and the cell once the check's inputs are there: e.g. an edit
# of the schematic netlist or of the GDS file) applied, and the check (drc,
# lvs, guard) run.  expect: the rule the failure must show, "mismatch"
# (LVS), "fingers" (the finger check), "devices" (DRC: the GDS does not
# hold the schematic's devices), "report" (DRC: the deck wrote no report),
# or "pass": a must-pass case, the check must pass.
# draw: command prefix called with cell, edit and dir, returning
# {shell-command log gds}.  fault_jobs draws the cells (Magic, in
# parallel) and returns the checks' jobs; fault_results reads them:
# {name {status PASS|FAIL ...}}, PASS when the fault was caught (or the
# must-pass case passed).
proc flow::run_faults {rows outdir gdsdir draw} {
    flow::parallel [flow::fault_jobs $rows $outdir $gdsdir $draw]
    flow::fault_results $rows $outdir
}
proc flow::fault_jobs {rows outdir gdsdir draw} {
    set jobs {}
    foreach r $rows {
        lassign $r name cell check expect edit
        set dir [file join $outdir $name]
        file delete -force $dir
        file mkdir $dir
        if {$edit ne "" || ![file exists [file join $gdsdir $cell.gds]]} {
            lassign [{*}$draw $cell $edit $dir] cmd log gds
            lappend jobs [list $name $cmd $log]
            set mlog($name) $log
        } else {
            file copy [file join $gdsdir $cell.gds] $dir
        }
    }
    flow::parallel $jobs
    set jobs {}
    foreach r $rows {
        lassign $r name cell check expect edit post
        set dir [file join $outdir $name]
        if {[info exists mlog($name)] && (![flow::magic_ok $mlog($name)] || ![file exists [file join $dir $cell.gds]])} {
            error "faults: $name: no GDS drawn, see $mlog($name)"
        }
        foreach j [flow::${check}_jobs $dir $dir [list $cell]] {
            lassign $j jn cmd log
            lappend jobs [list $name[string range $jn [string length $cell] end] $cmd $log]
        }
        if {$post ne ""} { {*}$post $dir $cell }
    }
    return $jobs
}
proc flow::fault_results {rows outdir} {
    set res {}
    foreach r $rows {
        lassign $r name cell check expect edit post
        set found [flow::${check}_result [file join $outdir $name] $cell]
        set failed [expr {[dict get $found status] eq "FAIL"}]
        switch -- $expect {
            pass     { set ok [expr {!$failed}] }
            mismatch { set ok [expr {$failed && [regexp {do not match} [dict get $found note]]}] }
            fingers  { set ok [expr {$failed && [regexp {fingers:} [dict get $found note]]}] }
            devices  { set ok [expr {$failed && [regexp {layout holds} [dict get $found note]]}] }
            report   { set ok [expr {$failed && [regexp {no report} [dict get $found note]]}] }
            default  { set ok [expr {$failed && [dict exists $found rules $expect]}] }
        }
        dict set res $name [dict create status [expr {$ok ? "PASS" : "FAIL"}] cell $cell \
            check $check expect $expect edit $edit post $post found $found]
    }
    return $res
}

# Fault edits after drawing: scale parameter key of device dev in the
# schematic netlist by factor; cut the GDS file to a fraction of its bytes.
proc flow::scale_param {dev key factor dir cell} {
    set file [file join $dir netlist $cell.cir]
    set out {}
    set n 0
    foreach line [split [flow::slurp $file] \n] {
        if {[string equal -nocase [lindex $line 0] $dev] &&
            [regexp -nocase "^(.*\\s$key=)(\\S+)(.*)\$" $line -> a v b]} {
            set line "$a[format %.12g [expr {[flow::num $v] * $factor}]]$b"
            incr n
        }
        lappend out $line
    }
    if {$n != 1} { error "scale_param: $dev $key found $n times in $file" }
    flow::spit $file [join $out \n]
}
proc flow::truncate {frac dir cell} {
    set f [file join $dir $cell.gds]
    set h [open $f r+]
    chan truncate $h [expr {int([file size $f] * $frac)}]
    close $h
}
