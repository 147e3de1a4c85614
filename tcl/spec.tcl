# Specification table reader.  spec/amtrell_spec.yaml is the single source of
# every limit; this file loads and validates it and nothing else types a limit.
package require yaml

namespace eval spec {
    variable file [file join $::amtrell::root spec amtrell_spec.yaml]
    variable data {}
    # the register of unmet figures and the list of deliverables, beside it
    variable regfile [file join $::amtrell::root spec unmet.yaml]
    variable register ""
    variable delfile [file join $::amtrell::root spec deliverables.yaml]
}

proc spec::load {{f ""}} {
    variable file
    variable data
    if {$f ne ""} { set file $f }
    if {![file readable $file]} { error "spec: cannot read $file" }
    set data [yaml::yaml2dict -file $file]
    spec::validate
    return $data
}

proc spec::data {} {
    variable data
    if {$data eq {}} { spec::load }
    return $data
}

proc spec::rows {} { dict get [spec::data] rows }

proc spec::row {id} {
    foreach r [spec::rows] {
        if {[dict get $r id] eq $id} { return $r }
    }
    error "spec: unknown row '$id'"
}

proc spec::ids {} {
    set l {}
    foreach r [spec::rows] { lappend l [dict get $r id] }
    return $l
}

# min / max of a row ("" when that side is open)
proc spec::limit {id side} {
    set r [spec::row $id]
    if {![dict exists $r limit $side]} { return "" }
    return [dict get $r limit $side]
}

# A named value that is not a limit but a design condition from the table
# (for example the UI or the test VDD); the benches read them from here.
proc spec::param {name} {
    set d [spec::data]
    if {![dict exists $d params $name]} { error "spec: unknown param '$name'" }
    return [dict get $d params $name value]
}

# Corner set by name -> list of corner dicts.
proc spec::corner_set {name} {
    set d [spec::data]
    if {![dict exists $d corner_sets $name]} { error "spec: unknown corner set '$name'" }
    return [corners::expand [dict get $d corner_sets $name sets]]
}

proc spec::bench_built {bench} {
    set d [spec::data]
    if {![dict exists $d benches $bench]} { error "spec: row names unknown bench '$bench'" }
    return [expr {[dict get $d benches $bench built] in {yes true 1}}]
}

proc spec::bench_ci {bench} {
    set d [dict get [spec::data] benches $bench]
    return [expr {[dict exists $d ci] && [dict get $d ci] in {yes true 1}}]
}

# Register of unmet figures: {id entry ...}.  An entry needs a best figure
# with its corner and at least one attempt (date, commit, tried, figure);
# out_of_reach: yes needs three attempts and the analysis that shows it.
proc spec::load_register {{f ""}} {
    variable regfile; variable register
    if {$f ne ""} { set regfile $f }
    # "none": no register (a planted fault must FAIL its row, not be UNMET)
    if {$regfile eq "none"} { set register {}; return {} }
    if {![file readable $regfile]} { error "spec: cannot read the register $regfile" }
    set y [yaml::yaml2dict -file $regfile]
    set register {}
    set l [expr {[dict exists $y unmet] ? [dict get $y unmet] : {}}]
    foreach e $l {
        if {![dict exists $e id]} { error "spec: $regfile: an entry has no id" }
        set id [dict get $e id]
        if {[dict exists $register $id]} { error "spec: $regfile: $id registered twice" }
        foreach k {best attempts} { if {![dict exists $e $k]} { error "spec: $regfile: $id lacks '$k'" } }
        foreach k {figure corner} { if {![dict exists $e best $k]} { error "spec: $regfile: $id: best lacks '$k'" } }
        if {![llength [dict get $e attempts]]} { error "spec: $regfile: $id has no attempt" }
        foreach a [dict get $e attempts] {
            foreach k {date commit tried figure} { if {![dict exists $a $k]} { error "spec: $regfile: $id: an attempt lacks '$k'" } }
        }
        if {[dict exists $e out_of_reach] && [dict get $e out_of_reach] in {yes true 1}} {
            if {[llength [dict get $e attempts]] < 3 || ![dict exists $e analysis]} {
                error "spec: $regfile: $id is out of reach only with three attempts and an analysis"
            }
        }
        dict set register $id $e
    }
    return $register
}
proc spec::register {} {
    variable register
    if {$register eq ""} { spec::load_register }
    return $register
}
proc spec::registered {id} { dict exists [spec::register] $id }

# Deliverables: list of dicts {id kind what built check note}.
proc spec::deliverables {{f ""}} {
    variable delfile
    if {$f eq ""} { set f $delfile }
    set y [yaml::yaml2dict -file $f]
    set out {}
    foreach d [dict get $y deliverables] {
        foreach k {id kind what built} { if {![dict exists $d $k]} { error "spec: $f: a deliverable lacks '$k'" } }
        set b [expr {[dict get $d built] in {yes true 1}}]
        dict set d built $b
        if {$b && (![dict exists $d check] || ![llength [dict get $d check]])} {
            error "spec: $f: [dict get $d id] is built but names no check"
        }
        lappend out $d
    }
    return $out
}

proc spec::validate {} {
    variable data
    variable file
    set seen {}
    foreach k {rows benches params corner_sets} {
        if {![dict exists $data $k]} { error "spec: $file has no '$k' section" }
    }
    foreach r [dict get $data rows] {
        foreach k {id title requirement unit conditions bench source} {
            if {![dict exists $r $k]} { error "spec: row [expr {[dict exists $r id] ? [dict get $r id] : "?"}] lacks '$k'" }
        }
        set id [dict get $r id]
        if {$id in $seen} { error "spec: row '$id' appears twice" }
        lappend seen $id
        if {[dict get $r source] ni {requirement derived}} { error "spec: row '$id': source must be requirement or derived" }
        if {[dict get $r bench] ne "none"} {
            if {![dict exists $r limit]} { error "spec: row '$id' has a bench but no limit" }
            set lim [dict get $r limit]
            if {![dict exists $lim min] && ![dict exists $lim max]} { error "spec: row '$id': limit needs min and/or max" }
            foreach s {min max} {
                if {[dict exists $lim $s] && ![string is double -strict [dict get $lim $s]]} {
                    error "spec: row '$id': limit $s is not a number"
                }
            }
            spec::bench_built [dict get $r bench]
        }
        # A revised row must say why, and point at the analysis that shows it.
        if {[dict exists $r revised] && [dict get $r revised] in {yes true}} {
            foreach k {reason evidence} {
                if {![dict exists $r $k]} { error "spec: revised row '$id' lacks '$k'" }
            }
        }
    }
}
