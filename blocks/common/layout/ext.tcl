# Magic steps of the layout extraction (blocks/common/layout/pex.tcl runs
# each in a fresh session: after 'gds write' in a session Magic no longer
# finds the rppd device, kit_workarounds K12).
#   AMT_STEP=flat   AMT_IN=<dir of .mag> | AMT_GDS=<file>, AMT_CELL=<top>, AMT_OUT=<dir>
#                   a copy of the top cell <top>.mag and the flattened cell
#                   without labels <top>_flat.mag
#   AMT_STEP=ext    AMT_CELL=<cells> AMT_OUT=<dir> ?AMT_IN=<dir of .mag>?
#                   extract, ext2sim, device netlist <cell>.spice of each
#   AMT_STEP=res    the same, then extresist (writes <cell>.res.ext)
#   AMT_STEP=spice  ext2spice with the (edited) .res.ext: <cell>_rc.spice
set out [file normalize $env(AMT_OUT)]
foreach k {AMT_IN AMT_GDS} { if {[info exists env($k)] && $env($k) ne ""} { set env($k) [file normalize $env($k)] } }
file mkdir $out
cd $out
set step $env(AMT_STEP)
foreach cell $env(AMT_CELL) {
    switch -- $step {
        flat {
            if {[info exists env(AMT_GDS)] && $env(AMT_GDS) ne ""} {
                gds read $env(AMT_GDS)
            } else {
                addpath $env(AMT_IN)
            }
            load $cell
            select top cell
            expand
            # a copy of the top cell (its own labels and ports), then the flat
            # cell without the subcells' labels: a subcell's label repeated on
            # several of its shapes would join their nodes in the RC netlist
            cellname filepath $cell $out
            save
            flatten -nolabels ${cell}_flat
            load ${cell}_flat
            save [file join $out ${cell}_flat]
        }
        ext - res {
            addpath $out
            if {[info exists env(AMT_IN)] && $env(AMT_IN) ne ""} { addpath $env(AMT_IN) }
            load $cell
            select top cell
            extract path $out
            extract all
            ext2spice lvs
            ext2spice -o [file join $out $cell.spice]
            if {$step eq "res"} {
                ext2sim labels on
                ext2sim -o [file join $out $cell.sim]
                extresist tolerance 10
                extresist all
            }
        }
        spice {
            addpath $out
            load $cell
            ext2spice default
            ext2spice format ngspice
            ext2spice scale off
            ext2spice subcircuit top on
            ext2spice cthresh 0
            ext2spice rthresh 0
            ext2spice extresist on
            ext2spice -o [file join $out ${cell}_rc.spice]
        }
        default { puts stderr "ext: unknown AMT_STEP $step"; exit 1 }
    }
    puts "ext: $step $cell"
}
puts "ext: $step done"
quit -noprompt
