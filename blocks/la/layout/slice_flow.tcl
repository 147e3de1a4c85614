# Layout flow of the amplifier slice (blocks/la/xschem/la_slice.sch):
#   tclsh slice_flow.tcl layout|drc|lvs|guard|faults|signoff|all
# layout   Magic draws every cell (draw.tcl) into build/la/layout: one .mag
#          per cell and la_slice.gds
# drc      the kit's full KLayout deck with its antenna rules (density off:
#          the slice is not a finished tile), the GDS's device count
# lvs      the kit's KLayout deck (deep) against the xschem netlist, device
#          count per model, MOS finger check
# guard    blocks/common/layout/guard_ring.drc, npn13G2 count = schematic's
#          + the layout's dummies
# faults   tests/cases/la_slice/faults.tcl: each must be caught
# signoff  build/la/layout/results/signoff.txt from the results
# all      layout, then every KLayout job of drc/lvs/guard/faults in one
#          parallel batch (AMTRELL_JOBS at a time), then signoff
# Each check writes build/la/layout/results/<check>.txt and exits non-zero
# on a miss.  The checks are blocks/common/layout/checks.tcl's.
package require amtrell
source [file join $::amtrell::root blocks common layout checks.tcl]

namespace eval slice {
    variable here [file dirname [file normalize [info script]]]
    variable out  [file join $::amtrell::root build la layout]
    variable res  [file join $out results]
    variable top  la_slice
}
set flow::xschem_dir [file join $::amtrell::root blocks la xschem]
set flow::tech [file join $slice::out tech]
set flow::antenna 1
# the layout draws a dummy at each end of each pair (la_gs1, la_gs2,
# la_gs3, la_mid_unit); the schematic has none
set flow::layout_dummies {la_slice 8 la_gs1 2 la_gs2 2 la_gs3 2 la_mid_unit 2 la_mid_ref 0}

# Magic command drawing cell (la_slice or a sub-cell alone) with an edit.
proc slice::draw_cmd {cell edit dir} {
    variable here
    set log [file join $dir magic.log]
    list [flow::magic_cmd [file join $here draw.tcl] [dict create AMT_OUT $dir AMT_TOP $cell AMT_EDIT $edit]] \
        $log [file join $dir $cell.gds]
}

proc slice::layout {} {
    variable out; variable top; variable res
    file delete -force $res   ;# results of an older drawing
    exec tclsh [file join $::amtrell::root blocks common layout techpatch.tcl] $flow::tech >@ stdout
    lassign [slice::draw_cmd $top "" $out] cmd log gds
    flow::parallel [list [list draw $cmd $log]]
    if {![flow::magic_ok $log] || ![file exists $gds]} { error "layout: Magic failed, see $log" }
    foreach c {la_slice la_gs1 la_gs2 la_gs3 la_mid_unit la_mid_ref} {
        if {![file exists [file join $out $c.mag]]} { error "layout: $c.mag not written" }
    }
    puts "layout: $gds and the cells' .mag files"
}

proc slice::fault_rows {} {
    source [file join $::amtrell::root tests cases la_slice faults.tcl]
    return $la_faults
}

# The KLayout jobs of the checks, all in one batch, then their results.
proc slice::run {checks} {
    variable out; variable top
    if {![file exists [file join $out $top.gds]]} { error "no $top.gds: run the layout first" }
    set jobs {}
    foreach c $checks {
        if {$c ne "faults"} { lappend jobs {*}[flow::${c}_jobs $out $out [list $top]] }
    }
    if {"faults" in $checks} {
        # faults draw their own copies first (Magic, in parallel), then
        # their checks join the batch
        lappend jobs {*}[flow::fault_jobs [slice::fault_rows] [file join $out faults] $out slice::draw_cmd]
    }
    # longest first (DRC, LVS, then the short ones) to keep the cores busy
    flow::parallel [lsort -command slice::longest $jobs]
    set all {}
    foreach c $checks {
        if {$c eq "faults"} {
            dict set all faults [flow::fault_results [slice::fault_rows] [file join $out faults]]
        } else {
            dict set all $c [dict create $top [flow::${c}_result $out $top]]
        }
    }
    return $all
}
proc slice::longest {a b} {
    set w {drc 0 lvs 1 guard 2}
    set ka [lindex [split [lindex $a 2] /] end-1]; set kb [lindex [split [lindex $b 2] /] end-1]
    expr {([dict exists $w $ka] ? [dict get $w $ka] : 3) - ([dict exists $w $kb] ? [dict get $w $kb] : 3)}
}

# build/la/layout/results/signoff.txt: one line a check, one a fault, each
# a Tcl list of words (key=value) for the report writers.
proc slice::signoff {} {
    variable res; variable top
    set drc [flow::results $res drc]; set lvs [flow::results $res lvs]; set grd [flow::results $res guard]
    set flt [flow::results $res faults]
    set t ""
    if {[dict exists $drc $top]} {
        set d [dict get $drc $top]
        set n 0; dict for {k v} [dict get $d devices] { incr n $v }
        append t [slice::line drc [dict get $d status] errors=[dict get $d errors] rules_run=[dict get $d rules_run] \
            devices=$n {*}[lmap {k v} [dict get $d devices] {list $k=$v}] [dict get $d note]]
    }
    if {[dict exists $lvs $top]} {
        set d [dict get $lvs $top]
        set n 0; dict for {k v} [dict get $d devices] { incr n $v }
        append t [slice::line lvs [dict get $d status] devices=$n {*}[lmap {k v} [dict get $d devices] {list $k=$v}] \
            deck=[expr {[regexp {do not match} [dict get $d note]] ? "mismatch" : "match"}] [dict get $d note]]
        append t [slice::line fingers [dict get $d fingers status] mos=[dict get $d fingers mos] ""]
    }
    if {[dict exists $grd $top]} {
        set d [dict get $grd $top]
        append t [slice::line guard [dict get $d status] npn=[dict get $d npn] errors=[dict get $d errors] [dict get $d note]]
    }
    dict for {n v} $flt {
        set f [dict get $v found]
        set what [expr {[dict exists $f rules] && [dict get $f rules] ne "" ? [dict keys [dict get $f rules]] : [dict get $f note]}]
        # caught: the check failed as it must (or, expect=pass, passed)
        set verdict [expr {[dict get $v status] eq "PASS" ? "caught" : "MISSED"}]
        append t [list fault $n $verdict cell=[dict get $v cell] check=[dict get $v check] expect=[dict get $v expect] \
            result=[dict get $f status] [slice::clean $what]] \n
    }
    flow::spit [file join $res signoff.txt] $t
    puts -nonewline $t
}
proc slice::clean {s} { string map {\{ ( \} ) \" '} $s }
proc slice::line {check status args} {
    set note [lindex $args end]
    set w [list $check $status {*}[lrange $args 0 end-1]]
    upvar 1 d d
    # a KLayout run that crashed and was run again (checks.tcl, flow::again)
    if {[info exists d] && [dict exists $d retried] && [dict get $d retried]} { lappend w retried=1 }
    if {$note ne ""} { lappend w "note: [slice::clean $note]" }
    return "$w\n"
}

proc slice::main {what} {
    set t0 [clock milliseconds]
    switch -- $what {
        layout { slice::layout; return }
        signoff { slice::signoff; return }
        all { slice::layout; set checks {drc lvs guard faults} }
        drc - lvs - guard - faults { set checks [list $what] }
        default { puts stderr "usage: slice_flow.tcl layout|drc|lvs|guard|faults|signoff|all"; exit 2 }
    }
    set bad 0
    dict for {c r} [slice::run $checks] {
        flow::store $slice::res $c $r
        dict for {n v} $r {
            if {[dict get $v status] ne "PASS"} { incr bad }
            puts [format "%-6s %-10s %-5s %s" $c $n [dict get $v status] [dict remove $v status]]
        }
        if {[dict size $r] == 0} { incr bad }
    }
    if {$what eq "all"} { slice::signoff }
    puts [format "%s: %d failed, %.1f s" $what $bad [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$bad} { exit 1 }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    slice::main [lindex $argv 0]
}
