# Section 1: where one stage's bandwidth goes.  Each stage of la_core in its
# place (its real driver and next-stage load), at typical and at the
# bandwidth-worst corner: its own -3 dB frequency (v(out_k)/v(out_k-1)), a
# zero-value time-constant estimate from the devices' operating-point
# capacitances, the shares of the output-node capacitance, and the measured
# shift when the slice's wiring capacitance is added at every stage output.
namespace eval bwb {}

# Zero-value time constants of stage k of a measured chain (result dict r of
# a deck with bwd::ctl_ac and bwd::ctl_stage_op), stages from bwd::stages,
# body: rppd geometry -> body capacitance, temp: ambient (C).
# Returns a dict of the terms (farads, ohms, seconds).
proc bwb::zvtc {r stages body flat k temp} {
    set s [lindex $stages $k]
    set n [dict get $s n]
    set A [expr {pow(10, [dict get $r sg$k]/20.0)}]
    lassign [bwb::dev $r $k $temp] cpi cmu ccs
    set R 0.0
    set j 0
    foreach l [dict get $s load] { set R [expr {$R + [dict get $r s${k}_r$j]}]; incr j }
    # rppd at the output node: the first load resistor, half its body
    set first [lindex [dict get $s load] 0]
    set cb 0.0
    foreach e $flat { if {[lindex $e 1] eq $first} { set cb [expr {[dict get $body [bwd::geom $e]] / 2.0}] } }
    set t [dict create R $R A $A n $n]
    dict set t own_mu [expr {$n * $cmu * (1.0 + 1.0/$A)}]
    dict set t own_cs [expr {$n * $ccs}]
    dict set t body $cb
    if {$k + 1 < [llength $stages]} {
        set n2 [dict get [lindex $stages $k+1] n]
        set A2 [expr {pow(10, [dict get $r sg[expr {$k+1}]]/20.0)}]
        lassign [bwb::dev $r [expr {$k+1}] $temp] cpi2 cmu2 ccs2
        dict set t next_pi [expr {$n2 * $cpi2}]
        dict set t next_mu [expr {$n2 * $cmu2 * (1.0 + $A2)}]
        dict set t load 0.0
    } else {
        dict set t next_pi 0.0
        dict set t next_mu 0.0
        dict set t load 30e-15
    }
    set sum 0.0
    foreach x {own_mu own_cs body next_pi next_mu load} { set sum [expr {$sum + [dict get $t $x]}] }
    dict set t csum $sum
    dict set t tau_node [expr {$R * $sum}]
    # the stage's own base resistance against its input capacitance
    set tdev [expr {$temp + 273.15 + [dict get $r s${k}_p] * [dict get $r s${k}_mrth]}]
    set rbx [expr {[dict get $r s${k}_mrbx] * pow($tdev / 300.15, [dict get $r s${k}_mxrb])}]
    set rb [expr {$rbx + 1.0 / [dict get $r s${k}_gx]}]
    set re [expr {[dict get $r s${k}_mre] * pow($tdev / 300.15, [dict get $r s${k}_mxre])}]
    dict set t rb $rb
    dict set t re $re
    dict set t tdev $tdev
    dict set t cin [expr {$cpi + $cmu * (1.0 + $A)}]
    dict set t tau_rb [expr {$rb * [dict get $t cin]}]
    dict set t tau [expr {[dict get $t tau_node] + [dict get $t tau_rb]}]
    dict set t f_zvtc [expr {1.0 / (2*acos(-1) * [dict get $t tau])}]
    dict set t f_node [expr {1.0 / (2*acos(-1) * [dict get $t tau_node])}]
    return $t
}

# Cpi, Cmu, Ccs of one pair device of stage k (operating point plus the
# model's fixed overlap capacitances).  Cpi as the input sees it: divided by
# 1 + gm (re + RE), the emitter resistance (re at the device temperature,
# plus an emitter rppd) carrying the differential signal current.
proc bwb::dev {r k temp} {
    set tdev [expr {$temp + 273.15 + [dict get $r s${k}_p] * [dict get $r s${k}_mrth]}]
    set re [expr {[dict get $r s${k}_mre] * pow($tdev / 300.15, [dict get $r s${k}_mxre]) + [dict get $r s${k}_rdeg]}]
    set cpi [expr {([dict get $r s${k}_cbe] + [dict get $r s${k}_cbex] + [dict get $r s${k}_mcbeo]) / (1.0 + [dict get $r s${k}_gm] * $re)}]
    set cmu [expr {[dict get $r s${k}_cbc] + [dict get $r s${k}_cbcx] + [dict get $r s${k}_cbep] + [dict get $r s${k}_mcbco]}]
    return [list $cpi $cmu [dict get $r s${k}_cbcp]]
}

# Wiring capacitance per side assumed at each stage output: the slice's
# extracted stage-1 output for a node that drives one device per side, its
# stage-2 output (which drives stage 3's four) for more, stage 1's for the
# amplifier output.
proc bwb::wiring {stages wire} {
    set out {}
    set k 0
    foreach s $stages {
        if {$k + 1 < [llength $stages] && [dict get [lindex $stages $k+1] n] > 1} {
            lappend out [dict get $wire o2]
        } else {
            lappend out [dict get $wire o1]
        }
        incr k
    }
    return $out
}

proc bwb::decks {ch corners wirec} {
    set nodes [dict get $ch nodes]
    set st [bwd::stages [bwd::chain_flat $ch] $nodes]
    set decks {}
    foreach c $corners {
        set ctl [bwd::ctl_ac $nodes 60 200e9][bwd::ctl_stage_op $st][bwd::ctl_perturb $nodes $wirec 60 200e9]
        lappend decks [bwd::chain_deck breakdown [dict get $ch tag]_[corners::tag $c] $ch $c $ctl 1]
    }
    return $decks
}

proc bwb::run {short resvar} {
    upvar $resvar res
    set ch [bwd::baseline]
    set nodes [dict get $ch nodes]
    set flat [bwd::chain_flat $ch]
    set st [bwd::stages $flat $nodes]
    lassign [bwd::slice_wiring] wsrc wire
    if {$wsrc eq "none"} {
        # no extraction here: 0 (the table says so)
        set wire {o1 0 o2 0}
    }
    set wirec [bwb::wiring $st $wire]
    set res(wire) $wire
    set res(wiresrc) $wsrc
    set corners [list [corners::make vdd 1.35] $::bw::cw]
    set geoms {}
    foreach e $flat { if {[lindex $e 0] eq "rppd"} { lappend geoms [bwd::geom $e] } }
    set body [bwd::rppd_body breakdown [lsort -unique $geoms] [corners::make]]
    set out [bwd::run [bwb::decks $ch $corners $wirec]]
    set md "## 1. Where one stage's bandwidth goes\n\n"
    append md "Every stage of la_core in its place: the whole amplifier (la_term, la_bias, TA0, the seven gain stages, the three banks at their zero codes with their drivers, the offset loop, 30 fF per output side) at VDD 1.35 V, input as in the la_ac bench. A stage's own response is v(out_k)/v(out_k-1): it holds the pole of its output node (loaded by the next stage as in la_core) and the internal poles of its own devices (base resistance against their input capacitance), not the pole of its input node, which belongs to the stage before. Gain: min over 100 MHz - 1 GHz; BW: 3 dB under it.\n\n"
    append md "**Method.** Zero-value time constants from the operating point of each stage's pair device (ngspice VBIC op values after the AC analysis: cbe, cbc, cbep, cbcp, gx, power; the model's overlap capacitances cbeo/cbco, rbx, re, their temperature exponents and rth read at the instance): for the output node, R = the load rppd(s) (r_dc read from the r3_cmc device) times the sum of the own devices' Cmu (cbc + cbcx + cbep + cbco) times (1 + 1/A) (Miller, seen from the collector), their collector-substrate junction (cbcp), half the load rppd's body capacitance (measured in a separate AC deck), the next stage's Cpi (cbe + cbeo, divided by 1 + gm (re + RE): the emitter resistance re at the device temperature, plus an emitter rppd, bootstraps it) and its Cmu times (1 + A_next), or the 30 fF output load; for the input, rb = rbx(T) + 1/gx against that Cpi + Cmu (1 + A), with T the device temperature (ambient + power x rth). A is the stage's own measured gain at 316 MHz. The input pole column is the stage's input node: the previous stage's load (for TA0 the 50 ohm source against the 50 ohm termination, 25 ohm) against all its devices' input capacitance, plus rb against each device's own; that pole belongs to the previous stage's response. The estimate is checked against the measured stage bandwidth; 'other' is what the measured time constant holds beyond the listed terms (banks at the taps, the offset loop's devices on o0 and out, and the device's transit beyond cbe). Then the measured shift: the slice's extracted wiring capacitance per side added at every stage output in one run (a stage's own response sees only its output node's capacitor), which also gives the resistance that capacitance sees, R_eff = delta tau / delta C.\n\n"
    if {$wsrc eq "none"} {
        append md "Wiring: no slice extraction in build/la/pex (make la-slice-pex); the wiring columns are zero.\n\n"
    } else {
        append md [format "Wiring per side from the slice extraction (%s; every capacitor of the net, the one to its complementary net counted twice): stage-1 output %.1f fF, stage-2 output (it reaches stage 3's four devices per side) %.1f fF. Nodes outside the slice take stage 1's value when they drive one device per side, stage 2's when they drive more.\n\n" $wsrc [expr {[dict get $wire o1]*1e15}] [expr {[dict get $wire o2]*1e15}]]
    }
    foreach c $corners r $out {
        set lab [corners::label $c]
        set T [dict get $c temp]
        set res(s1,[corners::tag $c]) $r
        append md "### [expr {[dict get $c hbt] eq "typ" ? "Typical" : "Bandwidth-worst corner"}]: $lab\n\n"
        append md [format "Amplifier: gain %.2f dB, bandwidth %.2f GHz; with the wiring capacitance added %.2f GHz (%+.1f %%).\n\n" [dict get $r gain] [expr {[dict get $r bw]/1e9}] [expr {[dict get $r pbw]/1e9}] [expr {100.0*([dict get $r pbw]/[dict get $r bw]-1)}]]
        append md "| stage | cell | devices per side | Ic per side (mA) | R load (ohm) | gain (dB) | BW measured (GHz) | BW ZVTC (GHz) | output-node pole (GHz) | rb pole (GHz) | input pole (GHz) | R_eff measured (ohm) | BW with wiring (GHz) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        set rows2 ""
        set k 0
        set Rprev 25.0
        foreach s $st {
            set z [bwb::zvtc $r $st $body $flat $k $T]
            set res(zvtc,[corners::tag $c],$k) $z
            set sb [dict get $r sb$k]
            set pb [dict get $r pb$k]
            set dc [lindex $wirec $k]
            set reff [expr {$dc > 0 ? (1.0/$pb - 1.0/$sb) / (2*acos(-1)) / $dc : 0}]
            # the input node: the previous stage's load against all n devices'
            # input capacitance, plus each device's own rb against its own
            set fin [expr {1.0 / (2*acos(-1) * ($Rprev * [dict get $z n] + [dict get $z rb]) * [dict get $z cin])}]
            set frb [expr {1.0 / (2*acos(-1) * [dict get $z tau_rb])}]
            set name [expr {$k == 0 ? "TA0" : "S$k"}]
            append md [format "| %s | %s | %d | %.3f | %.0f | %.2f | %.1f | %.1f | %.1f | %.0f | %.1f | %s | %.1f |\n" $name [lindex [dict get $ch types] $k] [dict get $s n] [expr {[dict get $r s${k}_icsum]*1e3}] [dict get $z R] [dict get $r sg$k] [expr {$sb/1e9}] [expr {[dict get $z f_zvtc]/1e9}] [expr {[dict get $z f_node]/1e9}] [expr {$frb/1e9}] [expr {$fin/1e9}] [expr {$dc > 0 ? [format %.0f $reff] : "-"}] [expr {$pb/1e9}]]
            # output-node capacitance shares
            set meas [expr {(1.0/(2*acos(-1)*$sb) - [dict get $z tau_rb]) / [dict get $z R]}]
            set other [expr {$meas - [dict get $z csum]}]
            set tot [expr {$meas + $dc}]
            set cells {}
            foreach x {own_mu own_cs body next_pi next_mu load} {
                set v [dict get $z $x]
                lappend cells [format "%.1f (%.0f %%)" [expr {$v*1e15}] [expr {100*$v/$tot}]]
            }
            lappend cells [format "%.1f (%.0f %%)" [expr {$other*1e15}] [expr {100*$other/$tot}]]
            lappend cells [format "%.1f (%.0f %%)" [expr {$dc*1e15}] [expr {100*$dc/$tot}]]
            append rows2 "| $name | [join $cells { | }] | [format %.1f [expr {$tot*1e15}]] | [format %.0f [dict get $z R]] | [format %.2f [expr {[dict get $z tau_rb]*1e12}]] |\n"
            set Rprev [dict get $z R]
            incr k
        }
        append md "\nOutput-node capacitance per side (fF, share of the total with wiring): own Cmu x (1 + 1/A), own collector-substrate, half the load rppd's body, the next stage's Cpi and its Cmu x (1 + A_next), the output load; 'other' = measured time constant less the rb term, over R, less the listed terms (negative: the Miller estimate with the low-frequency gain overstates what the node sees at its pole).\n\n"
        append md "| stage | own Cmu (Miller) | own C_cs | rppd body | next Cpi | next Cmu (Miller) | output load | other | wiring (slice) | total (fF) | R (ohm) | rb x Cin (ps) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        append md $rows2 \n
    }
    return $md
}
