#!/usr/bin/env tclsh
# VCE of every HBT from an ngspice operating point:
#   show q : p ic ib vbe vbc > show_q.txt     (in the bench's .control)
#   tclsh vce_scan.tcl show_q.txt OUT.data
# Every VBIC instance in the listing is taken (none is hand-picked).  The
# terminal VCE of a conducting device is (P - Ib Vbe)/Ic (P is the model's
# terminal power); an off or nearly off device (Ic < 1 uA) has no IR drop, so Vbe - Vbc.
# Writes "vce_max vce_min_on" to OUT.data and the device list, worst first,
# to OUT.data.vce.
lassign $argv in out
if {![file readable $in]} { puts stderr "vce_scan: no $in"; exit 2 }
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
array set val {}
set names {}
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    if {![llength $w]} continue
    set key [lindex $w 0]
    # show truncates bus instance names (xq[3] prints as xq): number every
    # column so that no device hides behind another of the same name
    if {$key eq "device"} {
        set cur {}
        foreach n [lrange $w 1 end] { set n $n#[llength $names]; lappend cur $n; lappend names $n }
        continue
    }
    if {$key eq "model"} { foreach n $cur m [lrange $w 1 end] { set val($n,model) $m }; continue }
    if {$key in {p ic ib vbe vbc}} {
        foreach n $cur v [lrange $w 1 end] { set val($n,$key) $v }
    }
}
if {![llength $names]} { puts stderr "vce_scan: no HBT found in $in"; exit 2 }
set rows {}
foreach n $names {
    foreach k {p ic ib vbe vbc} {
        if {![info exists val($n,$k)]} { puts stderr "vce_scan: $n lacks $k"; exit 2 }
    }
    set ic $val($n,ic)
    if {$ic > 1e-6} {
        set vce [expr {($val($n,p) - $val($n,ib)*$val($n,vbe)) / $ic}]
        set on 1
    } else {
        set vce [expr {$val($n,vbe) - $val($n,vbc)}]
        set on 0
    }
    if {[info exists val($n,model)]} { set n $val($n,model)#[lindex [split $n #] end] }
    lappend rows [list $n $vce $on $ic]
}
set rows [lsort -real -decreasing -index 1 $rows]
set vmax [lindex $rows 0 1]
set vmin ""
foreach r $rows { if {[lindex $r 2] && ($vmin eq "" || [lindex $r 1] < $vmin)} { set vmin [lindex $r 1] } }
set fh [open $out w]; puts $fh "$vmax $vmin"; close $fh
set fh [open $out.vce w]
puts $fh "# [llength $rows] HBTs: device VCE(V) conducting Ic(A), highest VCE first"
foreach r $rows { puts $fh [join $r " "] }
close $fh
