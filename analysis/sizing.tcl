# The sizing that milestone 2 starts from (the analysis reports what it gives).
# Currents are at 27 C and scale PTAT; resistances are rppd values.
#   stage k: I (A), sw = I x RL (V), n = npn13G2 Nx=1 units per side,
#            split = Rb/(Ra+Rb) where a bank injects at the stage's tap.
namespace eval sizing {
    variable sz [dict create \
        vcm_drop 0.10 \
        ta0   {I 2.0e-3 re 0 ra 30 rb 90 ninst 8} \
        stages {
            1 {I 1.0e-3 sw 0.15 n 1}
            2 {I 2.0e-3 sw 0.30 n 1 split 0.5}
            3 {I 2.0e-3 sw 0.30 n 4}
            4 {I 1.5e-3 sw 0.28 n 2 split 0.7}
            5 {I 1.5e-3 sw 0.28 n 1}
            6 {I 1.5e-3 sw 0.28 n 1}
            7 {I 1.5e-3 sw 0.28 n 1}
            8 {I 1.5e-3 sw 0.28 n 1}
        } \
        sense_ninst 16 \
        nstages 7 \
        load_f 30e-15 \
        banks {coarse {bits 2 step 20e-3 node 0} middle {bits 5 step 1e-3 node 2} fine {bits 3 step 0.2e-3 node 4}} \
    ]
}
# Why the stages differ:
# - TA0 is undegenerated and built of 8 units per side, for noise and
#   matching; its gain (about 3.6) hides the next stage's noise.
# - A bank's half range at its node must stay under about 0.6 of the stage's
#   swing sw, or the stage cannot cancel the end codes (section 6).  The
#   middle bank's half range is 16 steps x the gain up to stage 2 (G2), so
#   G2 is held near 11 with sw = 0.3 V: stage 1 is a low-gain buffer, and
#   stage 2 runs at 2 mA so that its 150 ohm load drives stage 3's input.
# - Stage 3 is the first stage the offset loop cannot see (it senses stage
#   2's collector current): 4 units per side; stage 4, 2 units (the kit's
#   HBT mismatch is per instance, whatever Nx).
# - Stages 3..7 carry the gain and bandwidth.

proc sizing::get {args} {
    variable sz
    dict get $sz {*}$args
}

# Stage k (1..N): list {I RL ninst}; RL is {Ra Rb} when a bank injects at the
# stage's tap (vdd-Rb-tap-Ra-collector).
proc sizing::stage {k} {
    variable sz
    set d [dict get $sz stages $k]
    set I [dict get $d I]
    set RL [expr {[dict get $d sw] / $I}]
    if {[dict exists $d split]} {
        set f [dict get $d split]
        set RL [list [expr {$RL*(1-$f)}] [expr {$RL*$f}]]
    }
    return [list $I $RL [dict get $d n]]
}

# Rb fraction of stage k (1 when the stage has no tap).
proc sizing::split {k} {
    variable sz
    set d [dict get $sz stages $k]
    expr {[dict exists $d split] ? [dict get $d split] : 1.0}
}
