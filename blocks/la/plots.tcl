#!/usr/bin/env tclsh
# LA datasheet plots (SVG, PNG when ImageMagick is there) from the last
# typical bench runs: Bode plot, PRBS-7 eye diagrams, bank transfer curves
# and the offset histogram of the Monte Carlo run.  Writes build/la/plots/.
#   tclsh plots.tcl   (after make la-sim, and la-mc or la-test for the histogram)
package require amtrell
set R $::amtrell::root
set B [file join $R build bench la]
set P [file join $R build la plots]
file delete -force $P
file mkdir $P

proc cols {f} {
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set x {}; set y {}
    foreach l $lines { lappend x [lindex $l 0]; lappend y [lindex $l 1] }
    return [list $x $y]
}

# Bode: |H| of the typical AC run at 1.35 V (wrdata bode.txt g, from
# 100 MHz: below it the AC of the self-heating model is not the amplifier's
# gain); dashed: the gain limit and 3 dB under the passband gain (min of
# |H| over 100 MHz - 1 GHz), where the bandwidth is read
set f [file join $B la_ac run_0 bode.txt]
if {[file exists $f]} {
    lassign [cols $f] x y
    set xs {}; set ys {}; set gp ""
    foreach a $x b $y {
        if {$a < 1e8} continue
        lappend xs $a; lappend ys $b
        if {$a <= 1.0001e9 && ($gp eq "" || $b < $gp)} { set gp $b }
    }
    plot::xy [file join $P bode_typ.svg] "Differential gain, typical, VDD 1.35 V, 30 fF per output; passband [format %.1f $gp] dB" \
        "frequency (Hz)" "gain (dB)" [list [list "|vout/vin|" $xs $ys]] -logx 1 -limits [list [spec::limit gain min] [expr {$gp - 3}]]
}

# Eyes: every UI of the analysed window folded onto two UI
foreach {p lab} {la_eye_sens "5 mVpp-diff" la_eye_ovl "500 mVpp-diff"} {
    set f [file join $B $p run_0 eye_wave.txt]
    if {![file exists $f]} continue
    lassign [cols $f] t v
    set ui [spec::param ui]
    set k 16
    set first 496
    set ser {}
    for {set i $first} {$i + 2*$k < [llength $v]} {incr i $k} {
        set xs {}; set ys {}
        for {set j 0} {$j <= 2*$k} {incr j} { lappend xs [expr {$j / double($k)}]; lappend ys [lindex $v [expr {$i + $j}]] }
        lappend ser [list "" $xs $ys]
    }
    plot::xy [file join $P eye_[string map {la_eye_ ""} $p].svg] "PRBS-7 eye at $lab input, 11.3 Gbps, typical" "time (UI)" "vout (mV diff)" $ser
}

# Bank transfer: input-referred threshold per code (the bank bench's curve)
set f [file join $B la_banks run_0 la_banks_0.data.curve]
if {[file exists $f]} {
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach b {coarse middle fine} {
        set xs {}; set ys {}
        foreach l $lines { if {[lindex $l 0] eq $b} { lappend xs [lindex $l 1]; lappend ys [lindex $l 2] } }
        if {[llength $xs]} {
            plot::xy [file join $P bank_$b.svg] "$b bank: input-referred threshold per code, typical" "code" "threshold (mV)" [list [list $b $xs $ys]]
        }
    }
}

# Offset histograms of the mismatch Monte Carlo
set f [file join $R build results la_offset_mc.res]
if {[file exists $f]} {
    set raw {}; set res {}
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[llength $l] != 3} continue
        switch [lindex $l 0] { offset_raw { lappend raw [lindex $l 1] } offset_resid { lappend res [lindex $l 1] } }
    }
    close $fh
    if {[llength $raw]} {
        plot::hist [file join $P offset_raw.svg] "|input offset|, loop off, [llength $raw] mismatch runs" "mV" $raw -limits [list [spec::limit offset_raw max]]
    }
    if {[llength $res]} {
        plot::hist [file join $P offset_resid.svg] "|residual offset|, loop on, [llength $res] mismatch runs" "mV" $res -limits [list [spec::limit offset_resid max]]
    }
}
puts "plots: [llength [glob -nocomplain [file join $P *.svg]]] plot(s) in $P"
