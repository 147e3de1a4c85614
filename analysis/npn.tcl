# npn13G2 (Nx=1): fT and beta versus Ic, Vbe, self-heating and BVceo at
# hbt typ/bcs/wcs and -40/27/125 C.  Returns a markdown section and fills
# the array res(...) the summary reads.
namespace eval npn {}

# Vbe points of the sweep (Ic from about 20 uA to 5 mA).
proc npn::vbes {short} {
    set l {}
    for {set v 0.64} {$v <= 1.041} {set v [expr {$v + 0.02}]} { lappend l [format %.2f $v] }
    return $l
}

proc npn::decks {short} {
    set decks {}
    foreach hbt {typ bcs wcs} {
        foreach t {-40 27 125} {
            set c [corners::make hbt $hbt temp $t]
            # fT = f*|h21| at 5 GHz (well above f_beta, below fT); VCE = 1.0 V
            set txt [model::header "npn13G2 fT/beta" $c]
            append txt "vcc c 0 1.0\nvbe b 0 dc 0.85 ac 1\nx1 c b 0 0 npn13G2 Nx=1\n"
            append txt ".control\nset noaskquit\nforeach vb [npn::vbes $short]\n"
            append txt "  alter vbe dc = \$vb\n  op\n"
            append txt "  let ic = -i(vcc)\n  let ib = -i(vbe)\n  let dt = v(x1.t)\n"
            append txt "  echo \"RESULT ic_\$vb \$&ic\"\n  echo \"RESULT ib_\$vb \$&ib\"\n  echo \"RESULT dt_\$vb \$&dt\"\n"
            append txt "  ac lin 1 5e9 5e9\n  let ft = abs(i(vcc)/i(vbe))*5e9\n  echo \"RESULT ft_\$vb \$&ft\"\nend\nquit\n"
            append txt ".endc\n"
            lappend decks [model::deck npn ft_${hbt}_$t $txt]
            # BVceo: the VCE at which the base current reverses at fixed Vbe
            # (avalanche current equals the forward base current, Ib = 0).
            set txt [model::header "npn13G2 BVceo" $c]
            append txt "vc c 0 1\nvb b 0 0.80\nx1 c b 0 0 npn13G2 Nx=1 selft=0\n"
            append txt ".control\ndc vc 0.5 2.6 0.01\nlet ib = -i(vb)\nmeas dc bv when ib=0 fall=1\necho \"RESULT bvceo \$&bv\"\nquit\n.endc\n"
            lappend decks [model::deck npn bv_${hbt}_$t $txt]
        }
    }
    return $decks
}

# Linear interpolation of y at x in two parallel lists (x ascending).
proc npn::interp {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i-1}]]; set x1 [lindex $xs $i]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys [expr {$i-1}]]; set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}]
        }
    }
    error "interp: $x outside [lindex $xs 0]..[lindex $xs end]"
}

proc npn::run {short resvar} {
    upvar $resvar res
    set decks [npn::decks $short]
    set out [ngspice::run_many $decks]
    set md "## 1. npn13G2 (Nx=1) device figures\n\n"
    append md "fT = 5 GHz x |h21| at VCE = 1.0 V; beta = Ic/Ib; self-heating from the model's thermal node (selft=1).\n\n"
    append md "| HBT corner | T (C) | peak fT (GHz) | Ic at peak (mA) | beta at 1 mA | Vbe at 0.5 mA (V) | Vbe at 1 mA (V) | dT at 1 mA, 1 V (K) | BVceo (V) |\n"
    append md "|---|---|---|---|---|---|---|---|---|\n"
    set i 0
    set bvmin 99
    foreach hbt {typ bcs wcs} {
        foreach t {-40 27 125} {
            set r [lindex $out $i]; set b [lindex $out [expr {$i+1}]]; incr i 2
            set ics {}; set fts {}; set bes {}; set vbs {}; set dts {}
            foreach vb [npn::vbes $short] {
                lappend ics [dict get $r ic_$vb]
                lappend fts [dict get $r ft_$vb]
                lappend bes [expr {[dict get $r ic_$vb] / [dict get $r ib_$vb]}]
                lappend vbs $vb
                lappend dts [dict get $r dt_$vb]
            }
            set k 0; set pk 0
            foreach f $fts { if {$f > [lindex $fts $pk]} { set pk $k }; incr k }
            set beta1 [npn::interp $ics $bes 1e-3]
            set vbe05 [npn::interp $ics $vbs 0.5e-3]
            set vbe1 [npn::interp $ics $vbs 1e-3]
            set dt1 [npn::interp $ics $dts 1e-3]
            set bv [dict get $b bvceo]
            set bvmin [expr {min($bvmin,$bv)}]
            set res(vbe1,$hbt,$t) $vbe1
            set res(ftpk,$hbt,$t) [lindex $fts $pk]
            append md [format "| %s | %d | %.0f | %.2f | %.0f | %.3f | %.3f | %.1f | %.2f |\n" \
                $hbt $t [expr {[lindex $fts $pk]/1e9}] [expr {[lindex $ics $pk]*1e3}] $beta1 $vbe05 $vbe1 $dt1 $bv]
        }
    }
    set res(bvceo_min) $bvmin
    append md "\nBVceo (open-base breakdown, self-heating off) falls to [format %.2f $bvmin] V at its lowest (high-beta corner, cold): the specification's rule, every HBT VCE <= 1.5 V up to VDD = 1.65 V, sits at a measured physical limit and is kept as is; the design aims at VCE <= 1.1 V so that the rule holds with margin at every corner. The model's own SOA flag is vce_max = 1.6 V. Self-heating is large (Rth = [format %.1f $dt1] K/mW for Nx=1): a stage device at 0.5 mA and VCE 0.8 V runs a few kelvin hot, so the AC gain of a stage sits about 0.5 dB under its mid-band gain below about 30 MHz (electrothermal feedback in the AC analysis). In a whole chain that AC dip disagrees with the DC transfer slope and with a small-signal transient, which both show the mid-band gain or more; above 100 MHz all three agree. Every gain figure is therefore the passband gain, the minimum of |H| over 100 MHz to 1 GHz, and every bandwidth the last fall through 3 dB under it (the LA bench la_ac_tran holds the AC against a transient at 300 MHz).\n\n"
    return $md
}
