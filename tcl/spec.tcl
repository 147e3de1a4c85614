# Specification table reader.  spec/amtrell_spec.yaml is the single source of
# every limit; this file loads and validates it and nothing else types a limit.
package require yaml

namespace eval spec {
    variable file [file join $::amtrell::root spec amtrell_spec.yaml]
    variable data {}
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

proc spec::validate {} {
    variable data
    variable file
    set seen {}
    foreach k {rows benches params corner_sets} {
        if {![dict exists $data $k]} { error "spec: $file has no '$k' section" }
    }
    foreach r [dict get $data rows] {
        foreach k {id title brief unit conditions bench source} {
            if {![dict exists $r $k]} { error "spec: row [expr {[dict exists $r id] ? [dict get $r id] : "?"}] lacks '$k'" }
        }
        set id [dict get $r id]
        if {$id in $seen} { error "spec: row '$id' appears twice" }
        lappend seen $id
        if {[dict get $r source] ni {brief derived}} { error "spec: row '$id': source must be brief or derived" }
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
