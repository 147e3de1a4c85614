# The netlist side of the RC extraction (sourced by pex.tcl): the
# capacitance set back to the extracted one, the ext2spice netlist made a
# subcircuit with the schematic's pins (npn13G2 Nx, rppd postsim=1 with the
# body capacitance on its terminals), the devices against the schematic's,
# and the wiring resistance at every npn13G2 terminal.

# Substrate capacitance of the nets that have a resistor network.  Magic's
# extresist gives each network node a capacitance that holds the net's
# substrate capacitance and its coupling capacitances moved to the
# substrate, and ext2spice writes those on top of the net's own lumped
# substrate and coupling capacitances, which it keeps: the net's capacitance
# is counted about twice.  Here each such net gets its .ext substrate
# capacitance, shared over its network nodes in proportion to extresist's
# node capacitances; its coupling capacitances stay as extracted.
# Returns {sub <substrate node> nodes {node F ...}}.
proc pex::ground_caps {resfile extfile ext tnet} {
    set canon [dict get $ext canon]
    set cg {}; set sub ""
    foreach l [split [pex::slurp $extfile] \n] {
        if {[regexp {^(node|substrate) "([^"]*)" \S+ (\S+) } $l -> kind n c]} {
            dict set cg $n $c
            if {$kind eq "substrate"} { set sub $n }
        }
    }
    if {$sub eq ""} { error "pex: $extfile names no substrate node" }
    set w {}
    foreach l [split [pex::slurp $resfile] \n] {
        if {![regexp {^rnode "([^"]*)" \S+ (\S+) } $l -> n c]} continue
        if {[dict exists $tnet $n]} { set net [dict get $tnet $n] } \
        elseif {[dict exists $canon $n]} { set net [dict get $canon $n] } \
        elseif {[regexp {^(.*)\.[nt]\d+$} $n -> base] && [dict exists $canon $base]} { set net [dict get $canon $base] } \
        else { error "pex: network node $n belongs to no extracted net" }
        dict set w $net $n [expr {([dict exists $w $net $n] ? [dict get $w $net $n] : 0.0) + $c}]
    }
    set out {}
    dict for {net nodes} $w {
        set tot 0.0; dict for {n c} $nodes { set tot [expr {$tot + max($c, 0.0)}] }
        set c0 [expr {[dict exists $cg $net] ? [dict get $cg $net] : 0.0}]
        dict for {n c} $nodes {
            set f [expr {$tot > 0 ? max($c, 0.0) / $tot : 1.0 / [dict size $nodes]}]
            dict set out $n [expr {$net eq $sub ? 0.0 : $c0 * $f * 1e-18}]
        }
    }
    dict create sub $sub nodes $out
}

# ------------------------------------------------------------ SPICE netlist
# in their order; npn13G2 get Nx (one device per base region, Nx = its
# emitter count: kit_workarounds K15) after a le/we check (K6); rppd get
# postsim=1 and the capacitance of each rppd body node (a node of its own
# in Magic, tied to nothing but capacitors: K16) is split half and half
# onto the resistor's two terminals, as the model splits its own.
# Returns {text ... stats ...}.
proc pex::spice_fix {raw cell pins devinfo term bodies ground} {
    set gsub [string tolower [dict get $ground sub]]
    set gnodes {}
    dict for {n v} [dict get $ground nodes] { dict set gnodes [string tolower $n] $v }
    set t [pex::slurp $raw]
    regsub -all {\n\+} $t { } t
    if {![regexp -line {^\.subckt (\S+) (.*)$} $t -> mcell mports]} { error "pex: $raw has no .subckt line" }
    set lports [lmap p $mports {string tolower $p}]
    foreach p $pins {
        if {[string tolower $p] ni $lports} { error "pex: pin $p is not a port of the extracted layout (ports: $mports)" }
    }
    set bykey {}
    dict for {g k} $term { dict set bykey [list [dict get $k c] [dict get $k b] [dict get $k e]] $g }
    set out {}; set seen {}; set moved 0.0; set nbody 0; set caps {}
    set nodes_dev {}
    foreach l [split $t \n] {
        if {[regexp {^\.subckt } $l]} { lappend out ".subckt $cell $pins"; continue }
        if {[regexp {^\.ends} $l]} continue
        if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\s+(.*)$} $l -> name c b e s prm]} {
            set key [list $c $b $e]
            if {![dict exists $bykey $key]} { error "pex: extracted npn13G2 '$l' is on no device's terminal nodes" }
            set g [dict get $bykey $key]
            if {$g in $seen} { error "pex: device zq[format %03d $g] written twice" }
            lappend seen $g
            if {![regexp {le=(\S+)} $prm -> le] || ![regexp {we=(\S+)} $prm -> we] ||
                abs([pex::num $le] - 0.9e-6) > 1e-9 || abs([pex::num $we] - 0.07e-6) > 1e-9} {
                error "pex: npn13G2 le/we wrong in '$l' (kit_workarounds K6)"
            }
            lappend out "$name $c $b $e $s npn13G2 le=$le we=$we Nx=[dict get $devinfo $g nx]"
            lappend nodes_dev $c $b $e $s
            continue
        }
        if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$} $l -> name a b s prm]} {
            lappend out "$name $a $b $s rppd [string trim $prm] postsim=1"
            lappend nodes_dev $a $b $s
            continue
        }
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
            # substrate capacitance of a network node: replaced below
            set la [string tolower $a]; set lb [string tolower $b]
            if {($la eq $gsub && [dict exists $gnodes $lb]) || ($lb eq $gsub && [dict exists $gnodes $la])} continue
            lappend caps $a $b [pex::num $v]
            continue
        }
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $l -> a b]} { lappend nodes_dev $a $b }
        lappend out $l
    }
    if {[llength $seen] != [dict size $term]} { error "pex: [dict size $term] npn13G2 expected, [llength $seen] written" }
    dict for {n v} [dict get $ground nodes] { if {$v > 0} { lappend caps $n [dict get $ground sub] $v } }
    # capacitors: a body end goes half to each terminal of its rppd; the
    # comparison netlist drops them instead and runs the model with its own
    # body capacitance (postsim=0)
    set cap {}; set capdrop {}
    foreach {a b v} $caps {
        set ea [expr {[dict exists $bodies $a] ? [dict get $bodies $a] : [list $a]}]
        set eb [expr {[dict exists $bodies $b] ? [dict get $bodies $b] : [list $b]}]
        if {[dict exists $bodies $a] || [dict exists $bodies $b]} { set moved [expr {$moved + $v}]; incr nbody } \
        else { lappend capdrop [list $a $b $v] }
        set w [expr {$v / [llength $ea] / [llength $eb]}]
        foreach x $ea { foreach y $eb {
            if {$x eq $y} continue
            set k [lsort [list $x $y]]
            dict set cap $k [expr {([dict exists $cap $k] ? [dict get $cap $k] : 0.0) + $w}]
        } }
    }
    set drop [lmap l $out {string map {" postsim=1" ""} $l}]
    set i 0
    dict for {k v} $cap {
        if {$v <= 0} continue
        lappend out [format "C%d %s %s %.6gf" [incr i] {*}$k [expr {$v * 1e15}]]
    }
    set i 0
    foreach c $capdrop { lassign $c a b v; lappend drop [format "C%d %s %s %.6gf" [incr i] $a $b [expr {$v * 1e15}]] }
    lappend out ".ends $cell"; lappend drop ".ends $cell"
    # every node must reach a device or a resistor (a capacitor-only node
    # makes the DC matrix singular)
    set known {}
    foreach n $nodes_dev { dict set known [string tolower $n] 1 }
    foreach p $pins { dict set known [string tolower $p] 1 }
    set floating {}
    dict for {k v} $cap { foreach n $k { if {![dict exists $known [string tolower $n]]} { lappend floating $n } } }
    if {[llength $floating]} { error "pex: nodes tied to capacitors only: [lsort -unique $floating]" }
    dict create text [join $out \n]\n text_drop [join $drop \n]\n body_cap $moved body_caps $nbody rppd_bodies [dict size $bodies]
}

# Total capacitance of the C elements of a netlist text, in F.
proc pex::cap_sum {text} {
    set c 0.0
    foreach {- v} [regexp -all -inline -line {^C\S+\s+\S+\s+\S+\s+(\S+)} $text] { set c [expr {$c + [pex::num $v]}] }
    return $c
}

# ------------------------------------------------------------ devices
# Devices of the schematic netlist schnet (subcircuit top, hierarchy
# expanded) against the extraction: npn13G2 by Nx (dummies, all terminals
# on one net, apart on both sides), rppd by w and l.  Without schnet, the
# extraction's alone.
proc pex::compare_devices {schnet top devinfo text} {
    set got {}; set rgot {}
    dict for {g d} $devinfo { if {![dict get $d dummy]} { dict incr got "Nx=[dict get $d nx]" } }
    foreach line [regexp -all -inline -line {^X\S+\s.*\srppd\s.*$} $text] {
        regexp {\sw=(\S+)} $line -> w; regexp {\sl=(\S+)} $line -> l
        dict incr rgot [format "w=%.3gu l=%.4gu" [expr {[pex::num $w]*1e6}] [expr {[pex::num $l]*1e6}]]
    }
    if {$schnet eq ""} { return [dict create npn [lsort -stride 2 $got] rppd [lsort -stride 2 $rgot] note ""] }
    set subs {}
    dict for {name v} [pex::subckts $schnet] { dict set subs $name [dict get $v body] }
    set want {}; set rwant {}
    pex::expand $subs $top 1 want rwant
    set want [lsort -stride 2 $want]; set got [lsort -stride 2 $got]
    set rwant [lsort -stride 2 $rwant]; set rgot [lsort -stride 2 $rgot]
    set note ""
    if {$want ne $got} { set note "npn13G2: extracted {$got}, schematic {$want}" }
    dict create npn $got npn_sch $want rppd $rgot rppd_sch $rwant note $note rppd_same [expr {$rwant eq $rgot}]
}
proc pex::expand {subs name mult wantv rwantv} {
    upvar $wantv want $rwantv rwant
    foreach l [split [dict get $subs $name] \n] {
        if {![regexp {^X} $l]} continue
        set m [expr {[regexp {\sm=(\d+)} $l -> m] ? $m : 1}]
        if {[regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\s.*Nx=(\d+)} $l -> c b e s nx]} {
            if {!($c eq $b && $b eq $e && $e eq $s)} { dict incr want "Nx=$nx" [expr {$mult*$m}] }
            continue
        }
        if {[regexp -nocase {\srppd\s} $l] && [regexp {\sw=(\S+)} $l -> w] && [regexp {\sl=(\S+)} $l -> l]} {
            dict incr rwant [format "w=%.3gu l=%.4gu" [expr {[pex::num $w]*1e6}] [expr {[pex::num $l]*1e6}]] [expr {$mult*$m}]
            continue
        }
        set sub [lindex $l end]
        if {[dict exists $subs $sub]} { pex::expand $subs $sub [expr {$mult*$m}] want rwant }
    }
}

# Subcircuits of a netlist: name -> {pins {..} body text}.
proc pex::subckts {file} {
    set t [pex::slurp $file]
    regsub -all {\n\+} $t { } t
    set out {}; set name ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name pins]} {
            set pins [lsearch -all -inline -not -regexp $pins {=}]
            set body {}
        } elseif {[regexp -nocase {^\.ends} $l] && $name ne ""} {
            dict set out $name [dict create pins $pins body [join $body \n]]
            set name ""
        } elseif {$name ne ""} { lappend body $l }
    }
    return $out
}

# ------------------------------------------------------------ terminal resistance
# Effective resistance from every npn13G2 terminal node to its net's pin
# (or, on a net without a pin, to the net's root node; the root itself to
# the nearest other terminal), from the R elements of the netlist.
proc pex::terminal_r {text term devinfo canon roots pins} {
    set adj {}; set res {}
    foreach l [split $text \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set a [string tolower $a]; set b [string tolower $b]
        if {$a eq $b} continue
        set g [expr {1.0 / max([pex::num $v], 1e-9)}]
        set k [lsort [list $a $b]]
        dict set res $k [expr {([dict exists $res $k] ? [dict get $res $k] : 0.0) + $g}]
        dict lappend adj $a $b; dict lappend adj $b $a
    }
    set lpins [lmap p $pins {string tolower $p}]
    # every device terminal node (npn13G2 and rppd): the references of a
    # root terminal on a net without a pin
    set devnodes {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\s} $l -> a b c]} { lappend devnodes $a $b $c }
        if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s} $l -> a b]} { lappend devnodes $a $b }
    }
    set devnodes [lsort -unique [string tolower $devnodes]]
    set out {}
    # group the terminal nodes by resistive component
    set comp {}; set compid {}; set nc 0
    dict for {g d} $devinfo {
        if {[dict get $d dummy]} continue
        foreach k {c b e} {
            set n [string tolower [dict get $term $g $k]]
            if {![dict exists $adj $n]} { dict set out $g $k [list $n "" 0.0 "no resistor reaches the node"]; continue }
            if {![dict exists $compid $n]} {
                set todo [list $n]; set memb [list $n]; dict set compid $n $nc
                while {[llength $todo]} {
                    set x [lindex $todo end]; set todo [lrange $todo 0 end-1]
                    foreach y [dict get $adj $x] {
                        if {![dict exists $compid $y]} { dict set compid $y $nc; lappend memb $y; lappend todo $y }
                    }
                }
                dict set comp $nc $memb
                incr nc
            }
            dict lappend want [dict get $compid $n] [list $g $k $n]
        }
    }
    if {![info exists want]} { return $out }
    dict for {c list} $want {
        set memb [dict get $comp $c]
        set ps [lmap m $memb {expr {$m in $lpins ? $m : [continue]}}]
        if {[llength $ps] > 1} { error "pex: pins [join $ps ,] joined by wiring" }
        set kind pin
        if {[llength $ps]} { set ref [lindex $ps 0] } else {
            set kind root
            lassign [lindex $list 0] g0 k0 n0
            set ref [string tolower [dict get $roots $g0 $k0]]
            if {$ref ni $memb} { set ref $n0 }
        }
        set tg [lsort -unique [lmap x $list {lindex $x 2}]]
        set od [lmap y $devnodes {expr {$y in $memb && $y ni $tg && $y ne $ref ? $y : [continue]}}]
        set r [pex::eff_r $memb $res $adj $ref [concat $tg $od]]
        foreach x $list {
            lassign $x g k n
            if {$n eq $ref} {
                # the root of a pin-less net: its distance to the nearest
                # other device terminal (npn13G2 or rppd) on the net
                set others [lmap y [concat $tg $od] {expr {$y ne $n ? [dict get $r $y] : [continue]}}]
                set v [expr {[llength $others] ? [tcl::mathfunc::min {*}$others] : 0.0}]
                dict set out $g $k [list $n "nearest device terminal" $v [expr {[llength $others] ? "" : "no other device terminal on the net"}]]
            } else {
                dict set out $g $k [list $n [expr {$kind eq "pin" ? $ref : "root $ref"}] [dict get $r $n] ""]
            }
        }
    }
    return $out
}

# Lowest and highest resistance of each terminal (c, b, e) over the
# devices of a terminal_r result: {c {lo hi count} ...}.
proc pex::terminal_range {tr} {
    set out {}
    dict for {g d} $tr {
        dict for {k v} $d {
            set r [lindex $v 2]
            if {![dict exists $out $k]} { dict set out $k [list $r $r 0] }
            lassign [dict get $out $k] lo hi n
            dict set out $k [list [expr {min($lo, $r)}] [expr {max($hi, $r)}] [incr n]]
        }
    }
    return $out
}

# Resistance from each node of $targets to $ref in the network $memb
# (conductances $res keyed by sorted node pairs): dangling and series nodes
# are reduced first, then a dense Cholesky solve with $ref grounded.
proc pex::eff_r {memb res adj ref targets} {
    set keep [concat [list $ref] $targets]
    set ms {}; foreach m $memb { dict set ms $m 1 }
    set g {}
    dict for {k v} $res { lassign $k a b; if {[dict exists $ms $a]} { dict set g $a $b $v; dict set g $b $a $v } }
    set changed 1
    while {$changed} {
        set changed 0
        foreach n [dict keys $g] {
            if {$n in $keep || ![dict exists $g $n]} continue
            set nb [dict get $g $n]
            if {[dict size $nb] == 1} {
                set o [lindex [dict keys $nb] 0]
                dict unset g $o $n; dict unset g $n; set changed 1
            } elseif {[dict size $nb] == 2} {
                lassign [dict keys $nb] a b
                set ga [dict get $nb $a]; set gb [dict get $nb $b]
                set gs [expr {$ga * $gb / ($ga + $gb)}]
                dict unset g $a $n; dict unset g $b $n; dict unset g $n
                set old [expr {[dict exists $g $a $b] ? [dict get $g $a $b] : 0.0}]
                dict set g $a $b [expr {$old + $gs}]; dict set g $b $a [expr {$old + $gs}]
                set changed 1
            }
        }
    }
    set idx {}; set i 0
    foreach n [dict keys $g] { if {$n ne $ref} { dict set idx $n $i; incr i } }
    set m $i
    for {set i 0} {$i < $m} {incr i} { for {set j 0} {$j < $m} {incr j} { set A($i,$j) 0.0 } }
    dict for {a nb} $g {
        dict for {b v} $nb {
            if {$a ne $ref} { set i [dict get $idx $a]; set A($i,$i) [expr {$A($i,$i) + $v}]
                if {$b ne $ref} { set j [dict get $idx $b]; set A($i,$j) [expr {$A($i,$j) - $v}] } }
        }
    }
    # Cholesky A = L L^T (in place, lower part)
    for {set j 0} {$j < $m} {incr j} {
        set s $A($j,$j)
        for {set k 0} {$k < $j} {incr k} { set s [expr {$s - $A($j,$k) * $A($j,$k)}] }
        if {$s <= 0} { error "pex: resistor network around $ref is singular" }
        set A($j,$j) [expr {sqrt($s)}]
        for {set i [expr {$j + 1}]} {$i < $m} {incr i} {
            set s $A($i,$j)
            for {set k 0} {$k < $j} {incr k} { set s [expr {$s - $A($i,$k) * $A($j,$k)}] }
            set A($i,$j) [expr {$s / $A($j,$j)}]
        }
    }
    set r {}
    foreach t $targets {
        if {$t eq $ref} { dict set r $t 0.0; continue }
        set p [dict get $idx $t]
        # forward: L y = e_p ; R = y.y (since x_p = e_p^T A^-1 e_p = |L^-1 e_p|^2)
        set sum 0.0
        for {set i 0} {$i < $m} {incr i} { set y($i) 0.0 }
        for {set i $p} {$i < $m} {incr i} {
            set s [expr {$i == $p ? 1.0 : 0.0}]
            for {set k $p} {$k < $i} {incr k} { set s [expr {$s - $A($i,$k) * $y($k)}] }
            set y($i) [expr {$s / $A($i,$i)}]
            set sum [expr {$sum + $y($i) * $y($i)}]
        }
        dict set r $t $sum
    }
    return $r
}
