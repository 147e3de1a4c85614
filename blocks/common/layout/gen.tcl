# Magic: draw every test cell of cells.tcl and write <cell>.mag and <cell>.gds
# into $AMT_OUT (all of them, or those named in $AMT_CELLS).  $AMT_EDIT, when
# set, is Magic Tcl applied after drawing (the planted faults).  GDS is
# always written in the session that draws: Magic saves the MASKHINTS
# property (bar contacts) to .mag without its value (kit_workarounds K13).
#   AMT_OUT=build/layout AMT_TECHDIR=... magic -dnull -noconsole \
#       -rcfile blocks/common/layout/magicrc blocks/common/layout/gen.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here cells.tcl]

# -- test cells: a device (or the pair) with its taps and one pin per net
proc amt::cell_npn {nx} {
    set d [amt::npn 0 0 $nx]
    lassign [dict get $d trans] x1 y1 x2 y2
    lassign [amt::ring [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]] rx ry
    amt::pin C m1 {*}[dict get $d c]
    amt::pin B m1 {*}[dict get $d b]
    amt::pin E m2 {*}[dict get $d e]
    lassign [dict get $d e] a b c e
    amt::text E [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}]
    amt::pin SUB m1 [expr {$rx+0.07}] [expr {$ry+0.07}] [expr {$rx+0.43}] [expr {$ry+0.43}]
}

proc amt::cell_rppd {w l b} {
    set d [amt::rppd 0 0 $w $l $b]
    amt::pin P m1 {*}[dict get $d p]
    amt::pin M m1 {*}[dict get $d m]
    lassign [dict get $d box] x1 y1 x2 y2
    # substrate tap beside the resistor: the body (substrate) pin
    amt::ptap [expr {$x2+1.0}] $y1 [expr {$x2+1.5}] $y2
    amt::pin SUB m1 [expr {$x2+1.07}] [expr {$y1+0.07}] [expr {$x2+1.43}] [expr {$y1+0.43}]
}

proc amt::cell_hvmos {type w l nf} {
    set d [amt::hvmos $type 0 0 $w $l $nf]
    lassign [dict get $d box] x1 y1 x2 y2
    if {$type eq "n"} {
        set o [amt::ring [expr {$x1-0.8}] [expr {$y1-0.8}] [expr {$x2+0.8}] [expr {$y2+0.8}] 0.5 ptap]
    } else {
        set o [amt::ring [expr {$x1-0.9}] [expr {$y1-0.9}] [expr {$x2+0.9}] [expr {$y2+0.9}] 0.5 ntap]
        lassign $o a b c e
        amt::rect nwell [expr {$a-0.4}] [expr {$b-0.4}] [expr {$c+0.4}] [expr {$e+0.4}]
    }
    foreach t {d g s} pin {D G S} layer {m2 m1 m1} { amt::pin $pin $layer {*}[dict get $d $t] }
    lassign $o a b
    amt::pin B m1 [expr {$a+0.07}] [expr {$b+0.07}] [expr {$a+0.43}] [expr {$b+0.43}]
}

proc amt::cell_cmim {w l} {
    set d [amt::cmim 0 0 $w $l]
    amt::pin C1 m6 {*}[dict get $d top]
    lassign [dict get $d bot] a b
    amt::pin C2 m5 $a $b [expr {$a+0.5}] [expr {$b+0.5}]
}

proc amt::cell_pair {nx units rw rl} {
    dict for {p r} [dict get [amt::npn_pair $nx $units $rw $rl] pins] { amt::pin $p {*}$r }
}

# -- draw and write
set out [file normalize $env(AMT_OUT)]
file mkdir $out
cd $out
set only [expr {[info exists env(AMT_CELLS)] ? $env(AMT_CELLS) : ""}]
foreach {name kind params} $amt_cells {
    if {$only ne "" && $name ni $only} continue
    file delete -force $name.mag $name.gds
    load $name -silent
    set amt::bars {}
    set vals {}
    foreach k [info args amt::cell_$kind] { lappend vals [dict get $params $k] }
    amt::cell_$kind {*}$vals
    if {[info exists env(AMT_EDIT)]} { eval $env(AMT_EDIT) }
    select top cell
    save $name
    gds write $name.gds
    # Magic reports geometry it could not write (e.g. a via area too small
    # for a cut) only as feedback: treat any as an error.
    set nfb [feedback count]
    for {set i 1} {$i <= $nfb} {incr i} {
        feedback find $i
        puts stderr "gen: $name: GDS output problem at [box values] [feedback why]"
    }
    if {$nfb} { set failed 1 }
    feedback clear
    puts "gen: $name"
}
if {[info exists failed]} { puts stderr "gen: FAILED"; exit 1 }
quit -noprompt
