# Corners.  A corner is a dict:
#   hbt typ|bcs|wcs  res typ|bcs|wcs  cap typ|bcs|wcs  mos tt|ss|ff|sf|fs
#   vdd <volts>  temp <celsius>  mc none|mismatch|stat  seed <n>
# Corner sets named in the spec (corners: section) are expanded here, so a
# bench never types its own list.
namespace eval corners {
    variable typical {hbt typ res typ cap typ mos tt vdd 1.5 temp 27 mc none seed 1}
}

proc corners::make {args} {
    variable typical
    set c $typical
    foreach {k v} $args {
        if {![dict exists $typical $k]} { error "corners::make: unknown key '$k'" }
        dict set c $k $v
    }
    return $c
}

# The .lib lines for a corner.  mc=mismatch uses the *_mismatch sections,
# mc=stat the *_stat sections (process MC); never both.
proc corners::libs {c} {
    set suf ""
    switch -- [dict get $c mc] {
        none {}
        mismatch { set suf _mismatch }
        stat { set suf _stat }
        default { error "corners::libs: mc must be none, mismatch or stat" }
    }
    set l {}
    lappend l ".lib cornerHBT.lib hbt_[dict get $c hbt]$suf"
    lappend l ".lib cornerRES.lib res_[dict get $c res]$suf"
    lappend l ".lib cornerCAP.lib cap_[dict get $c cap]$suf"
    lappend l ".lib cornerMOShv.lib mos_[dict get $c mos]$suf"
    return [join $l \n]
}

# A short readable label: typ corners are left out.
proc corners::label {c} {
    set p {}
    foreach k {hbt res cap} {
        if {[dict get $c $k] ne "typ"} { lappend p ${k}_[dict get $c $k] }
    }
    if {[dict get $c mos] ne "tt"} { lappend p mos_[dict get $c mos] }
    if {$p eq ""} { set p [list typ] }
    lappend p [format %.2fV [dict get $c vdd]] [format %gC [dict get $c temp]]
    if {[dict get $c mc] ne "none"} { lappend p [dict get $c mc]#[dict get $c seed] }
    return [join $p /]
}

# Folder-safe version of the label.
proc corners::tag {c} {
    string map {/ _ # - . p} [corners::label $c]
}

# Expand a named set from the spec into a list of corner dicts.  A set is a
# list of partial corners, each key may hold a list (cross product).
proc corners::expand {partials} {
    set out {}
    foreach p $partials {
        set acc [list [corners::make]]
        foreach {k vals} $p {
            set next {}
            foreach c $acc { foreach v $vals { lappend next [dict replace $c $k $v] } }
            set acc $next
        }
        lappend out {*}$acc
    }
    return $out
}

# A Monte Carlo run count: a number, or the name of a spec param that holds
# it (mc_ci, mc_full), so that a count is typed once, in the spec.
proc corners::mc_count {n} {
    if {[string is integer -strict $n]} { return $n }
    return [spec::param $n]
}

# The corners of a list with mismatch Monte Carlo, seeds 1..n (fixed seeds:
# the template does setseed CACE{iterations}; reset); n as in mc_count.
proc corners::with_mc {cs n} {
    set n [corners::mc_count $n]
    set out {}
    foreach c $cs {
        for {set s 1} {$s <= $n} {incr s} { lappend out [dict replace $c mc mismatch seed $s] }
    }
    return $out
}
