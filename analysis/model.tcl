# Milestone 1 hand-analysis model: real npn13G2 and rppd devices from the kit,
# with analysis-only ideal bias (a PTAT voltage over an rppd reference, mirrored
# by F-sources).  This is a sizing reference, not a signed-off block: the
# schematic of milestone 2 replaces the ideal bias by the PTAT cell.
package require amtrell

namespace eval model {
    variable dir [file join $::amtrell::root build analysis]
    # rppd: Rsh from cornerRES typ, end resistance rzspec/w (resistors_mod.lib)
    variable rsh 260.0
    variable rz_um 35.0
    # PTAT reference: VT*ln(8) over an rppd, 100 uA at 27 C typical
    variable vptat 0.05374
    variable rref_w 2.0
}

# Length (um) of an rppd of width w (um) for resistance R (ohm).
proc model::rppd_l {R {w 1.0}} {
    variable rsh
    variable rz_um
    set l [expr {($R - 2.0*$rz_um/$w) * $w / $rsh}]
    if {$l < 0.5} { error "rppd_l: R=$R too small for w=$w" }
    return [format %.3f $l]
}

# An rppd instance; width 1 um unless the length would fall under 1 um.
proc model::rppd {name a b R {w 0}} {
    if {$w == 0} {
        foreach w {1.0 2.0 4.0 8.0} {
            if {![catch {rppd_l $R $w} l] && $l >= 1.0} break
        }
    }
    return "x$name $a $b 0 rppd w=${w}u l=[rppd_l $R $w]u"
}

# The PTAT reference current at 27 C typical (from the rppd formula; the
# benches report the simulated value).
proc model::iref_nom {} {
    variable vptat
    return [expr {$vptat / 537.0}]
}

# Analysis PTAT reference: Iref = VT ln8 (T/300 K) / R_rppd.  Tail currents are
# F-source copies, so every tail tracks temperature and the rppd corner the
# way the milestone 2 PTAT-over-rppd cell will.
proc model::ptat_ref {} {
    variable vptat
    variable rref_w
    set l [rppd_l 537.0 $rref_w]
    return [join [list \
        "Bptat ptat 0 V='$vptat*(temper+273.15)/300.15'" \
        "xrref ptat ptatr 0 rppd w=${rref_w}u l=${l}u" \
        "Vref ptatr 0 0"] \n]
}

# A tail current of I (A at 27 C typical) from node n to ground.
proc model::tail {name n I} {
    return "F$name $n 0 Vref [format %.6g [expr {$I / [iref_nom]}]]"
}

# Deck header: title, corner libraries, temperature, supply parameter.
proc model::header {title c} {
    set h "* $title  [corners::label $c]\n"
    append h [corners::libs $c] \n
    append h ".temp [dict get $c temp]\n"
    append h ".param vdd=[dict get $c vdd]\n"
    append h ".option gmin=1e-13 reltol=1e-4\n"
    return $h
}

# Write a deck into build/analysis/<sub>/<name>.sp and return its path.
proc model::deck {sub name text} {
    variable dir
    set d [ngspice::rundir [file join $dir $sub]]
    set f [file join $d $name.sp]
    set fh [open $f w]
    puts $fh $text
    puts $fh ".end"
    close $fh
    return $f
}

# One CML gain stage: npn pair (nx per device, ninst parallel instances per
# side for matching), rppd loads to vdd, optional emitter degeneration re.
proc model::stage {name inp inn outp outn I RL {re 0} {ninst 1}} {
    set l {}
    lappend l [rppd ${name}lp vdd $outp $RL] [rppd ${name}ln vdd $outn $RL]
    for {set k 0} {$k < $ninst} {incr k} {
        if {$re > 0} {
            lappend l "x${name}qp$k $outn $inp ${name}ep 0 npn13G2 Nx=1"
            lappend l "x${name}qn$k $outp $inn ${name}en 0 npn13G2 Nx=1"
        } else {
            lappend l "x${name}qp$k $outn $inp ${name}e 0 npn13G2 Nx=1"
            lappend l "x${name}qn$k $outp $inn ${name}e 0 npn13G2 Nx=1"
        }
    }
    if {$re > 0} {
        lappend l [rppd ${name}rep ${name}ep ${name}e $re]
        lappend l [rppd ${name}ren ${name}en ${name}e $re]
    }
    lappend l [tail $name ${name}e $I]
    return [join $l \n]
}

# A threshold-adjust bank at nodes (p n): per bit one steering npn pair,
# fully switched (bases at vdd / 0 as the CMOS code drivers will set them),
# carrying 2^k unit currents, plus one fixed unit steered to n so that the
# mid code is zero shift.  Returns netlist; code is offset binary.
proc model::bank {name p n bits Iu code} {
    set l {}
    for {set k 0} {$k <= $bits} {incr k} {
        if {$k == $bits} {
            set I $Iu; set on n   ;# fixed unit
        } else {
            set I [expr {$Iu * (1 << $k)}]
            set on [expr {($code >> $k) & 1 ? "p" : "n"}]
        }
        set bp [expr {$on eq "p" ? "vdd" : "0"}]
        set bn [expr {$on eq "p" ? "0" : "vdd"}]
        # the device whose base is high pulls current from its collector node
        lappend l "x${name}a$k $p $bp ${name}e$k 0 npn13G2 Nx=1"
        lappend l "x${name}b$k $n $bn ${name}e$k 0 npn13G2 Nx=1"
        lappend l [tail ${name}$k ${name}e$k $I]
    }
    return [join $l \n]
}
