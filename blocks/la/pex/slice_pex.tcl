# Post-layout sign-off of the LA layout slice (make la-slice-pex,
# la-slice-pex-fault):
#   tclsh slice_pex.tcl extract ?-dir D -cell C -gds G?   Magic RC extraction
#   tclsh slice_pex.tcl sim       la_slice_ac on both netlists, ci corners
#   tclsh slice_pex.tcl report    budget check, blocks/la/doc/slice_signoff.md
#   tclsh slice_pex.tcl fault     output capacitance sized past the budget
# A slice figure under its budget prints "UNMET ..." and does not fail;
# anything else that goes wrong exits non-zero.
package require amtrell
source [file join [file dirname [file normalize [info script]]] extract.tcl]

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

proc spx::rel {f} {
    variable root
    set f [file normalize $f]
    expr {[string first $root/ $f] == 0 ? [string range $f [string length $root/] end] : $f}
}

proc spx::pins {} {
    variable build
    set net [bench::dut_netlist la:la_slice [file join $build sch]]
    regexp -line {^\.subckt la_slice (.*)$} [pex::slurp $net] -> pins
    return [list $net $pins]
}

# ------------------------------------------------------------ extraction
proc spx::extract {args} {
    variable build; variable layout
    set o [dict merge [list -dir $layout -cell la_slice -gds ""] $args]
    set cell [dict get $o -cell]
    set work [file join $build work]
    # a failed extraction leaves no older result behind
    file delete -force $work [file join $build ${cell}_rc.spice] [file join $build ${cell}_rc_nobody.spice] \
        [file join $build extract.txt] [file join $build fault.txt]
    file mkdir $work
    set t0 [clock milliseconds]
    exec tclsh $pex::techpatch [file join $work tech]
    set src [list AMT_IN [dict get $o -dir]]
    if {[dict get $o -gds] ne ""} {
        set src [list AMT_GDS [dict get $o -gds]]
    } elseif {![file exists [file join [dict get $o -dir] $cell.mag]]} {
        set gds [file join [dict get $o -dir] $cell.gds]
        if {![file exists $gds]} { error "extract: no layout: neither $cell.mag nor $cell.gds in [dict get $o -dir]" }
        set src [list AMT_GDS $gds]
    }
    pex::magic $work flat $cell {*}$src
    # the flat cell has no labels: the top cell's own come back
    set top [pex::label_lines [pex::mag_read [file join $work $cell.mag]]]
    set flat [pex::insert_labels [pex::mag_read [file join $work ${cell}_flat.mag]] $top]
    lassign [pex::label_devices $flat] mag dev labels
    # the capacitance of the copy with the base corners as drawn, for the report
    pex::mag_write [file join $work ${cell}_drawn.mag] $flat
    pex::magic $work ext ${cell}_drawn
    set cap_drawn [pex::ext_cap_total [file join $work ${cell}_drawn.ext]]
    set lab ${cell}_lab
    pex::mag_write [file join $work $lab.mag] [pex::add_labels $mag $labels {}]
    pex::magic $work ext $lab
    set ports [pex::ports_needed [pex::ext_read [file join $work $lab.ext]] $labels]
    pex::mag_write [file join $work $lab.mag] [pex::add_labels $mag $labels $ports]
    set log [pex::magic $work res $lab]
    set ext [pex::ext_read [file join $work $lab.ext]]
    set devinfo [pex::match_devices $ext $dev]
    set re [pex::res_edit [file join $work $lab.res.ext] $ext $dev $devinfo]
    pex::magic $work spice $lab
    if {$cell eq "la_slice"} { lassign [spx::pins] schnet pins } else {
        set schnet ""
        regexp -line {^\.subckt \S+ (.*)$} [pex::slurp [file join $work ${lab}_rc.spice]] -> pins
    }
    set bodies [pex::rppd_bodies [file join $work $lab.res.ext] [file join $work $lab.ext]]
    # terminal nodes -> their nets, for the substrate capacitance of each net
    set tnet {}
    dict for {g k} [dict get $re term] {
        foreach t {c b e} { dict set tnet [dict get $k $t] [dict get $ext canon [dict get $devinfo $g nets $t]] }
    }
    set ground [pex::ground_caps [file join $work $lab.res.ext] [file join $work $lab.ext] $ext $tnet]
    set fix [pex::spice_fix [file join $work ${lab}_rc.spice] $cell $pins $devinfo [dict get $re term] $bodies $ground]
    # the capacitance written must be the extracted one
    set ctot 0.0
    foreach {- v} [regexp -all -inline -line {^C\S+\s+\S+\s+\S+\s+(\S+)} [dict get $fix text]] { set ctot [expr {$ctot + [pex::num $v]}] }
    set cext [pex::ext_cap_total [file join $work $lab.ext]]
    set craw 0.0
    foreach {- v} [regexp -all -inline -line {^C\S+\s+\S+\s+\S+\s+(\S+)} [pex::slurp [file join $work ${lab}_rc.spice]]] { set craw [expr {$craw + [pex::num $v]}] }
    if {abs($ctot - $cext) > 1e-3 * $cext} {
        error "extract: the RC netlist holds [format %.4g [expr {$ctot*1e15}]] fF, the extraction [format %.4g [expr {$cext*1e15}]] fF"
    }
    set net [file join $build ${cell}_rc.spice]
    set text "* $cell: Magic RC extraction (blocks/la/pex/slice_pex.tcl), flat, wiring R to every npn13G2 terminal\n"
    append text "* rppd: postsim=1, body capacitance split onto the terminals; npn13G2: Nx = emitters of the base region\n"
    pex::spit $net $text[dict get $fix text]
    # for the report: rppd body capacitors dropped, model at postsim=0
    pex::spit [file join $build ${cell}_rc_nobody.spice] "* $cell: as ${cell}_rc.spice, rppd body capacitors dropped, rppd at postsim=0\n[dict get $fix text_drop]"
    # resistance from every terminal node to its pin
    set canon [dict get $ext canon]
    set roots {}
    dict for {g d} $dev { foreach k {c b e} { dict set roots $g $k [dict get $canon [lindex [dict get $d $k] 0]] } }
    set tr [pex::terminal_r [dict get $fix text] [dict get $re term] $devinfo $canon $roots $pins]
    set bad {}
    foreach m [dict get $re missing] { lappend bad "$m: no network reaches it (left on its net's root)" }
    dict for {g d} $tr {
        dict for {k v} $d {
            lassign $v node ref r note
            if {$note ne "" || !($r > 0)} { lappend bad "zq[format %03d $g] $k ($node): [expr {$note ne "" ? $note : "zero resistance to $ref"}]" }
        }
    }
    set cmp [spx::compare_devices $schnet $devinfo [dict get $fix text]]
    set srcf [expr {[lindex $src 0] eq "AMT_GDS" ? [lindex $src 1] : [file join [lindex $src 1] $cell.mag]}]
    set sum [dict create cell $cell source [spx::rel $srcf] net [spx::rel $net] devices [dict size $devinfo] \
        cap_drawn $cap_drawn cap_cut $cext cap_raw $craw cap_net $ctot \
        dummies [llength [lmap {g d} $devinfo {expr {[dict get $d dummy] ? $g : [continue]}}]] \
        ports_added [llength $ports] labels [expr {[llength $labels] / 2}] \
        missing_term [llength [regexp -all -inline -line {^Missing terminal connection} $log]] \
        body_cap [dict get $fix body_cap] body_caps [dict get $fix body_caps] rppd_bodies [dict get $fix rppd_bodies] \
        nets [dict get $re term] devinfo $devinfo terminals $tr compare $cmp bad $bad \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    pex::spit [file join $build extract.txt] $sum
    puts [format "extract: %s: %d npn13G2 (%d dummies), %d contacts labelled, %d nets given a port, %.1f s -> %s" \
        $cell [dict size $devinfo] [dict get $sum dummies] [dict get $sum labels] [llength $ports] [dict get $sum seconds] $net]
    set rs {}
    dict for {g d} $tr { dict for {k v} $d { lappend rs [lindex $v 2] } }
    if {[llength $rs]} { puts [format "extract: terminal to pin resistance %.3g .. %.3g ohm over %d terminals" [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] [llength $rs]] }
    if {[dict get $cmp note] ne ""} { lappend bad [dict get $cmp note] }
    if {[llength $bad]} { error "extract: [join $bad "\nextract: "]" }
}

# Devices of the schematic (hierarchy expanded) against the extraction:
# npn13G2 by Nx (dummies apart), rppd by w and l.
proc spx::compare_devices {schnet devinfo text} {
    set got {}; set rgot {}
    dict for {g d} $devinfo { if {![dict get $d dummy]} { dict incr got "Nx=[dict get $d nx]" } }
    foreach line [regexp -all -inline -line {^X\S+\s.*\srppd\s.*$} $text] {
        regexp {\sw=(\S+)} $line -> w; regexp {\sl=(\S+)} $line -> l
        dict incr rgot [format "w=%.3gu l=%.4gu" [expr {[pex::num $w]*1e6}] [expr {[pex::num $l]*1e6}]]
    }
    if {$schnet eq ""} { return [dict create npn [lsort -stride 2 $got] rppd [lsort -stride 2 $rgot] note ""] }
    set subs {}
    dict for {name v} [spx::subckts $schnet] { dict set subs $name [dict get $v body] }
    set want {}; set rwant {}
    spx::expand $subs la_slice 1 want rwant
    set want [lsort -stride 2 $want]; set got [lsort -stride 2 $got]
    set rwant [lsort -stride 2 $rwant]; set rgot [lsort -stride 2 $rgot]
    set note ""
    if {$want ne $got} { set note "npn13G2: extracted {$got}, schematic {$want}" }
    dict create npn $got npn_sch $want rppd $rgot rppd_sch $rwant note $note rppd_same [expr {$rwant eq $rgot}]
}
proc spx::expand {subs name mult wantv rwantv} {
    upvar $wantv want $rwantv rwant
    foreach l [split [dict get $subs $name] \n] {
        if {![regexp {^X} $l]} continue
        set m [expr {[regexp {\sm=(\d+)} $l -> m] ? $m : 1}]
        if {[regexp -nocase {\snpn13G2\s.*Nx=(\d+)} $l -> nx]} { dict incr want "Nx=$nx" [expr {$mult*$m}]; continue }
        if {[regexp -nocase {\srppd\s} $l] && [regexp {\sw=(\S+)} $l -> w] && [regexp {\sl=(\S+)} $l -> l]} {
            dict incr rwant [format "w=%.3gu l=%.4gu" [expr {[pex::num $w]*1e6}] [expr {[pex::num $l]*1e6}]] [expr {$mult*$m}]
            continue
        }
        set sub [lindex $l end]
        if {[dict exists $subs $sub]} { spx::expand $subs $sub [expr {$mult*$m}] want rwant }
    }
}

# Subcircuits of a netlist: name -> {pins {..} body text}.
proc spx::subckts {file} {
    set t [pex::slurp $file]
    regsub -all {\n\+} $t { } t
    set out {}; set name ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name pins]} {
            set pins [lsearch -all -inline -not -regexp $pins {=}]
            set body {}
        } elseif {[regexp -nocase {^\.ends} $l] && $name ne ""} {
            dict set out $name [dict create pins $pins body [join $body \n]]
            set name ""
        } elseif {$name ne ""} { lappend body $l }
    }
    return $out
}

# ------------------------------------------------------------ budget
# The signal chain of a subcircuit: the instances from its input pins to its
# output pins, following each stage's inp/inn -> outp/outn.
proc spx::chain {netfile top from to} {
    set pinsof {}; set body {}
    dict for {name v} [spx::subckts $netfile] {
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
