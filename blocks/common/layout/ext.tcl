# Magic extraction of test cells, in a fresh session (Magic loses the rppd
# device when 'gds write' ran earlier in the same session: kit_workarounds K12).
#   AMT_CELLS="a b" AMT_IN=<dir with .mag> AMT_OUT=<dir> magic ... ext.tcl
# For each cell writes <cell>.spice (devices and connectivity) and
# <cell>_rc.spice (resistance and capacitance of the wiring, all nodes).
set in [file normalize $env(AMT_IN)]
set out [file normalize $env(AMT_OUT)]
file mkdir $out
cd $out
addpath $in
foreach cell $env(AMT_CELLS) {
    load $cell
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -o [file join $out $cell.spice]
    # RC: extresist on the extracted nets, every R and C kept
    ext2sim labels on
    ext2sim -o [file join $out $cell.sim]
    extresist tolerance 10
    extresist all
    ext2spice default
    ext2spice format ngspice
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o [file join $out ${cell}_rc.spice]
    ext2spice extresist off
    puts "ext: $cell"
}
quit -noprompt
