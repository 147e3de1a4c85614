# Magic RC extraction of a flat copy of a layout, with the wiring resistance
# carried to every npn13G2 terminal (sourced by slice_pex.tcl).
#
# Magic 8.3.629's extresist finds no npn13G2 terminal (the base, emitter and
# collector contacts sit on other planes than the device's base layer), so
# it ties base, emitter and collector to the root node of their nets, with
# no resistance, or extracts no network at all where no port drives the net.
# The flow therefore works on a copy of the flattened layout:
#   1. the corner triangles of each npn13G2 base region are cut off (the
#      device is then found at its extracted location: "Bad Device Location"
#      otherwise);
#   2. a label is put on the metal1 of every emitter, base and collector
#      contact (zq<device><e|b|c><contact>): extresist makes a node of each
#      and carries the net's resistor network to it;
#   3. a net without a port gets one of those labels as a port, so that
#      extresist extracts its network too;
#   4. in the .res.ext, each device's contact nodes are renamed to one
#      terminal node (zq<device><e|b|c>) and the device's terminals are set
#      to them; ext2spice then writes the device on its own terminal nodes;
#   5. the netlist's capacitances are set back to the extracted ones
#      (pex::ground_caps) and the rppd body capacitance is split onto the
#      resistor terminals (pex::spice_fix).
namespace eval pex {
    variable here [file dirname [file normalize [info script]]]
    variable magicrc [file join $::amtrell::root blocks common layout magicrc]
    variable techpatch [file join $::amtrell::root blocks common layout techpatch.tcl]
    # terminal letter -> contact layer of the npn13G2 drawing
    variable contact {e gemitterc b pbasec c ndiffc}
}

proc pex::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc pex::spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }

# One Magic session of slice_ext.tcl; Magic exits 0 on most failures, so
# the log must show the step's end line and no error.
proc pex::magic {work step cell args} {
    variable here; variable magicrc
    set log [file join $work $step.log]
    set env [list AMT_TECHDIR=[file join $work tech] AMT_STEP=$step AMT_CELL=$cell AMT_OUT=$work]
    foreach {k v} $args { lappend env $k=$v }
    set rc [catch {exec env {*}$env magic -dnull -noconsole -rcfile $magicrc [file join $here slice_ext.tcl] >& $log}]
    set t [pex::slurp $log]
    if {$rc || ![regexp "slice_ext: $step \\S+ done" $t] ||
        [regexp -line {^(Error|.*FAILED|Bad Device Location|.*[Ss]egmentation|.*couldn't be read|Creating new cell|.*electrically shorted)} $t line]} {
        error "pex: Magic step $step failed ([expr {[info exists line] ? $line : "no end line"}]), see $log"
    }
    return $t
}

# ------------------------------------------------------------ .mag text
# A .mag file as {head {name lines} ...}: head is the text before the first
# "<< x >>" line, each section its lines.
proc pex::mag_read {f} {
    set head {}; set secs {}; set name ""; set lines {}
    foreach l [split [string trimright [pex::slurp $f] \n] \n] {
        if {[regexp {^<< (\S+) >>$} $l -> n]} {
            if {$name ne ""} { lappend secs $name $lines }
            set name $n; set lines {}
        } elseif {$name eq ""} { lappend head $l } else { lappend lines $l }
    }
    if {$name ne ""} { lappend secs $name $lines }
    return [list $head $secs]
}
proc pex::mag_write {f mag} {
    lassign $mag head secs
    set t [join $head \n]\n
    foreach {n lines} $secs { append t "<< $n >>\n"; foreach l $lines { append t $l\n } }
    pex::spit $f $t
}
proc pex::rects {mag layer} {
    set r {}
    foreach {n lines} [lindex $mag 1] {
        if {$n ne $layer} continue
        foreach l $lines { if {[lindex $l 0] eq "rect"} { lappend r [lrange $l 1 4] } }
    }
    return $r
}
proc pex::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc pex::dist {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    expr {hypot($dx, $dy)}
}

# Cut the npn13G2 base triangles, find the devices (connected base
# regions) and their contacts, label every contact.  Returns the edited
# .mag and the device table {g {rects {..} e {labels} b {..} c {..}} ...}.
proc pex::label_devices {mag} {
    variable contact
    lassign $mag head secs
    set new {}
    foreach {n lines} $secs {
        if {$n eq "pbase"} { set lines [lsearch -all -inline -not -regexp $lines {^tri }] }
        lappend new $n $lines
    }
    set mag [list $head $new]
    # union of touching base rectangles = one device
    set base [pex::rects $mag pbase]
    set n [llength $base]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {![pex::touch [lindex $base $i] [lindex $base $j]]} continue
            set a $i; while {$up($a) != $a} { set a $up($a) }
            set b $j; while {$up($b) != $b} { set b $up($b) }
            set up($b) $a
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        set a $i; while {$up($a) != $a} { set a $up($a) }
        dict lappend groups $a [lindex $base $i]
    }
    # number the devices from the lower left
    set order [lsort -command {apply {{a b} {
        lassign [lindex $a 1 0] ax ay; lassign [lindex $b 1 0] bx by
        expr {$ay != $by ? ($ay < $by ? -1 : 1) : ($ax < $bx ? -1 : $ax > $bx)}
    }}} [lmap {k v} $groups {list $k $v}]]
    set dev {}
    set g 0
    foreach kv $order { dict set dev $g [dict create rects [lindex $kv 1] e {} b {} c {}]; incr g }
    if {![dict size $dev]} { error "pex: no npn13G2 base region in the layout" }
    # each contact goes to the nearest device (inside it for e and b)
    set labels {}
    foreach {t layer} $contact {
        foreach r [pex::rects $mag $layer] {
            set best ""; set bd 1e99
            dict for {g d} $dev {
                foreach br [dict get $d rects] {
                    set x [pex::dist $r $br]
                    if {$x < $bd} { set bd $x; set best $g }
                }
            }
            if {$t ne "c" && $bd > 0} { error "pex: $layer contact at $r lies outside every npn13G2 base" }
            set k [llength [dict get $dev $best $t]]
            set name [format zq%03d%s%d $best $t $k]
            dict with dev $best { lappend $t $name }
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]; set y [expr {($y1 + $y2) / 2}]
            lappend labels $name [list $x $y]
        }
    }
    dict for {g d} $dev {
        foreach t {e b c} { if {![llength [dict get $d $t]]} { error "pex: device zq[format %03d $g] has no $t contact" } }
    }
    return [list $mag $dev $labels]
}

# The labels section of a .mag (the top cell's own labels and ports).
proc pex::label_lines {mag} {
    foreach {n lines} [lindex $mag 1] { if {$n eq "labels"} { return $lines } }
    return {}
}

# Add labels ({name {x y}} ...) on metal1; names in $ports get a port.
proc pex::add_labels {mag labels ports} {
    set maxport 0
    foreach l [pex::label_lines $mag] { if {[regexp {^port (\d+) } $l -> p]} { set maxport [expr {max($maxport, $p)}] } }
    set add {}
    foreach {name xy} $labels {
        lassign $xy x y
        lappend add "rlabel metal1 $x $y $x $y 0 $name"
        if {$name in $ports} { lappend add "port [incr maxport] nsew" }
    }
    pex::insert_labels $mag $add
}
proc pex::insert_labels {mag add} {
    lassign $mag head secs
    set new {}; set done 0
    foreach {n lines} $secs {
        if {$n eq "labels"} { lappend lines {*}$add; set done 1 }
        if {!$done && $n in {properties end}} { lappend new labels $add; set done 1 }
        lappend new $n $lines
    }
    return [list $head $new]
}

# ------------------------------------------------------------ .ext / .res.ext
proc pex::quoted {line} { lmap {- q} [regexp -all -inline {"([^"]*)"} $line] {set q} }

# Nets of an .ext file: canonical name of every name, the port names, and
# the devices {kind model x y terminals} (terminals: substrate, gate, the
# source/drain list, as Magic writes them).
proc pex::ext_read {f} {
    set canon {}; set ports {}; set devs {}; set pres {}
    foreach l [split [pex::slurp $f] \n] {
        switch -glob -- $l {
            "node *" - "substrate *" {
                set q [lindex [pex::quoted $l] 0]
                dict set canon $q $q
                if {[lindex $l 6] eq "pres"} { lappend pres $q }
            }
            "equiv *" { lassign [pex::quoted $l] a b; lappend eq $a $b }
            "port *" { lappend ports [lindex [pex::quoted $l] 0] }
            "device *" { lappend devs [list [lindex $l 1] [lindex $l 2] [lindex $l 3] [lindex $l 4] [pex::quoted $l]] }
        }
    }
    # equiv lines name the same node; resolve to the node line's name
    if {[info exists eq]} {
        for {set pass 0} {$pass < 4} {incr pass} {
            foreach {a b} $eq {
                if {[dict exists $canon $a]} { dict set canon $b [dict get $canon $a] } \
                elseif {[dict exists $canon $b]} { dict set canon $a [dict get $canon $b] }
            }
        }
    }
    set pnet {}
    foreach p $ports { if {[dict exists $canon $p]} { lappend pnet [dict get $canon $p] } }
    dict create canon $canon ports $ports portnets [lsort -unique $pnet] devs $devs pres $pres
}

# Total extracted capacitance of an .ext file (node and coupling), in F.
proc pex::ext_cap_total {f} {
    set c 0.0
    foreach l [split [pex::slurp $f] \n] {
        if {[regexp {^(node|substrate) "[^"]*" \S+ (\S+) } $l -> - v]} { set c [expr {$c + $v}] }
        if {[regexp {^cap "[^"]*" "[^"]*" (\S+)} $l -> v]} { set c [expr {$c + $v}] }
    }
    expr {$c * 1e-18}
}

# The device of the table at an extracted location.
proc pex::dev_at {dev x y} {
    dict for {g d} $dev {
        foreach r [dict get $d rects] {
            lassign $r x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return $g }
        }
    }
    return ""
}

# Labels of nets that no port drives: one label per such net becomes a port.
proc pex::ports_needed {ext labels} {
    set canon [dict get $ext canon]
    set need {}; set seen {}
    foreach {name -} $labels {
        if {![dict exists $canon $name]} { error "pex: label $name is on no extracted net" }
        set net [dict get $canon $name]
        if {$net in [dict get $ext portnets] || $net in $seen} continue
        lappend seen $net; lappend need $name
    }
    return $need
}

# Check each npn13G2's contacts against the nets Magic gives its terminals
# (a collector and base swapped, a contact given to the wrong device, a
# floating emitter would show here) and return the device records
# {g {dummy 0|1 nets {c .. b .. e ..} nx N}}.
proc pex::match_devices {ext dev} {
    set canon [dict get $ext canon]
    set out {}
    foreach d [dict get $ext devs] {
        lassign $d kind model x y q
        if {[string tolower $model] ne "npn13g2"} continue
        set g [pex::dev_at $dev $x $y]
        if {$g eq ""} { error "pex: extracted npn13G2 at $x $y matches no base region" }
        if {[dict exists $out $g]} { error "pex: two extracted npn13G2 on base region $g" }
        lassign $q sub b e c
        set nets [dict create c $c b $b e $e]
        foreach t {c b e} {
            foreach l [dict get $dev $g $t] {
                if {[dict get $canon $l] ne [dict get $canon [dict get $nets $t]]} {
                    error "pex: device zq[format %03d $g] $t contact $l is on [dict get $canon $l], Magic gives [dict get $nets $t]"
                }
            }
        }
        set dummy [expr {$c eq $b && $b eq $e && $e eq $sub}]
        dict set out $g [dict create dummy $dummy nets $nets sub $sub nx [llength [dict get $dev $g e]]]
    }
    if {[dict size $out] != [dict size $dev]} {
        error "pex: [dict size $dev] npn13G2 base regions, Magic extracted [dict size $out] npn13G2"
    }
    return $out
}

# Terminal node of each device terminal, and the .res.ext edited so that
# the contacts of a terminal are one node and the device sits on it.
# Returns {text {g {c node b node e node}} missing {...}}.
proc pex::res_edit {resfile ext dev devs} {
    set canon [dict get $ext canon]
    set t [pex::slurp $resfile]
    set rnodes {}
    foreach {- n} [regexp -all -inline -line {^rnode "([^"]*)"} $t] { dict set rnodes $n 1 }
    set map {}; set term {}; set missing {}
    dict for {g d} $dev {
        foreach k {c b e} {
            set ls [dict get $d $k]
            set node [format zq%03d%s $g $k]
            foreach l $ls { if {[dict get $canon $l] eq $l} { set node $l } }
            set have [lmap l $ls {expr {[dict exists $rnodes $l] ? $l : [continue]}}]
            if {![llength $have]} {
                # no network reached this terminal: it stays on its net's root
                dict set term $g $k [dict get $canon [lindex $ls 0]]
                lappend missing "zq[format %03d $g] $k"
                continue
            }
            foreach l $have { if {$l ne $node} { dict set map $l $node } }
            dict set term $g $k $node
        }
    }
    set out {}
    foreach l [split $t \n] {
        if {[regexp {^(rnode|resist) } $l]} {
            foreach q [pex::quoted $l] { if {[dict exists $map $q]} { set l [string map [list "\"$q\"" "\"[dict get $map $q]\""] $l] } }
        } elseif {[regexp {^device \S+ (\S+) (-?\d+) (-?\d+) } $l -> model x y] && [string tolower $model] eq "npn13g2"} {
            set g [pex::dev_at $dev $x $y]
            set q [pex::quoted $l]
            # substrate, base, emitter, collector
            set i 0; set new ""
            set rest $l
            foreach want [list [lindex $q 0] [dict get $term $g b] [dict get $term $g e] [dict get $term $g c]] {
                regexp -indices {"[^"]*"} $rest m
                append new [string range $rest 0 [expr {[lindex $m 0] - 1}]] "\"$want\""
                set rest [string range $rest [expr {[lindex $m 1] + 1}] end]
            }
            set l $new$rest
        }
        lappend out $l
    }
    pex::spit $resfile [join $out \n]
    return [dict create term $term missing $missing]
}

# rppd bodies from the (edited) .res.ext or the .ext: body -> {t1 t2}.
proc pex::rppd_bodies {resfile extfile} {
    set b {}
    foreach f [list $resfile $extfile] {
        foreach l [split [pex::slurp $f] \n] {
            if {![regexp {^device rsubckt rppd } $l]} continue
            lassign [pex::quoted $l] sub body t1 t2
            if {![dict exists $b $body]} { dict set b $body [list $t1 $t2] }
        }
    }
    return $b
}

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
proc pex::num {s} {
    set s [string tolower $s]
    foreach {suf m} {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} {
        if {[regexp "^(\[-+0-9.e\]+)$suf\$" $s -> v]} { return [expr {$v * $m}] }
    }
    return [expr {double($s)}]
}

# The ext2spice netlist made a subcircuit $cell with the schematic's pins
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
