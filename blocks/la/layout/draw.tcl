# Magic: draw the amplifier slice and its cells into $AMT_OUT, one cell per
# sub-circuit (<cell>.mag each), and write <top>.gds, top being $AMT_TOP
# (la_slice, or one sub-cell alone where a planted fault needs no more).
# Only the top is written: a second 'gds write' in the session drops the
# pSD around the rppd bodies (seen with Magic 8.3.629), and KLayout LVS
# then finds no rppd.
# $AMT_EDIT, when set, is Magic Tcl applied to the top cell after drawing
# (planted faults).  GDS is written in the session that draws (Magic saves
# the bar-contact hints without their values, kit_workarounds K13).
#   AMT_OUT=dir AMT_TECHDIR=... magic -dnull -noconsole \
#       -rcfile blocks/common/layout/magicrc blocks/la/layout/draw.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. common layout lib.tcl]
foreach f {stages bank slice} { source [file join $here $f.tcl] }

set cells {la_gs1 la::gs1 la_gs2 la::gs2 la_gs3 la::gs3 la_mid_unit la::mid_unit la_mid_ref la::mid_ref}
set top [expr {[info exists env(AMT_TOP)] ? $env(AMT_TOP) : "la_slice"}]
set edit [expr {[info exists env(AMT_EDIT)] ? $env(AMT_EDIT) : ""}]
set need [expr {$top eq "la_slice" ? [dict keys $cells] : [list $top]}]
set out [file normalize $env(AMT_OUT)]
file mkdir $out
cd $out
foreach c [list {*}$need la_slice] { file delete -force $c.mag $c.gds }
set term {}
foreach c $need {
    load $c -silent
    set amt::bars {}
    dict set term $c [[dict get $cells $c]]
    if {$c eq $top} { eval $edit }
    save $c
}
if {$top eq "la_slice"} {
    load la_slice -silent
    set amt::bars {}
    la::slice $term
    eval $edit
    save la_slice
}
select top cell
gds write $top.gds
# geometry Magic could not write (a via area too small for a cut) is only
# feedback: treat any as an error
set nfb [feedback count]
for {set i 1} {$i <= $nfb} {incr i} {
    feedback find $i
    puts stderr "draw: $top: GDS output problem at [box values] [feedback why]"
}
if {$nfb} { puts stderr "draw: FAILED"; exit 1 }
puts "draw: $top written to $out"
quit -noprompt
