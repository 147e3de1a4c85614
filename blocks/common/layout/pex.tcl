# Magic RC extraction of a layout, the one path of the project: the test
# cells' flow (flow.tcl: device check, the pair's PEX bench) and the blocks'
# post-layout sign-off (blocks/la/pex/slice_pex.tcl) use it.  Magic steps
# in ext.tcl, each in a fresh session; the netlist side in pex_net.tcl.
#   pex::extract cell work ?-in dir? ?-gds file? ?-pins {..}? ?-schnet file?
#                -net file ?-summary file? ?-tech dir?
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
#      (pex::ground_caps: extresist and ext2spice count a net's substrate
#      capacitance about twice, Magic upstream issue 550) and the rppd body
#      capacitance is split onto the resistor terminals, rppd at postsim=1
#      (pex::spice_fix).
package require amtrell
if {[info commands flow::slurp] eq ""} { source [file join [file dirname [file normalize [info script]]] checks.tcl] }

namespace eval pex {
    variable here [file dirname [file normalize [info script]]]
    variable magicrc [file join $here magicrc]
    variable techpatch [file join $here techpatch.tcl]
    # terminal letter -> contact layer of the npn13G2 drawing
    variable contact {e gemitterc b pbasec c ndiffc}
}
# file and number procedures: checks.tcl's
interp alias {} pex::slurp {} flow::slurp
interp alias {} pex::spit {} flow::spit
interp alias {} pex::num {} flow::num
source [file join $pex::here pex_net.tcl]

# A path relative to the repository (for reports).
proc pex::rel {f} {
    set root $::amtrell::root
    set f [file normalize $f]
    expr {[string first $root/ $f] == 0 ? [string range $f [string length $root/] end] : $f}
}

# One Magic session of ext.tcl (AMT_TECHDIR: work/tech unless given);
# Magic exits 0 on most failures, so the log must show the step's end line
# and no error.  magic_start runs it in the background, magic_wait waits
# for it and returns its log.
proc pex::magic {work step cell args} { pex::magic_wait [pex::magic_start $work $step $cell {*}$args] }
proc pex::magic_start {work step cell args} {
    variable here; variable magicrc
    set log [file join $work $step.log]
    set env {}
    dict for {k v} [dict merge [list AMT_TECHDIR [file join $work tech]] $args [list AMT_STEP $step AMT_CELL $cell AMT_OUT $work]] {
        lappend env $k=[flow::shq $v]
    }
    set cmd "env [join $env] magic -dnull -noconsole -rcfile [flow::shq $magicrc] [flow::shq [file join $here ext.tcl]]"
    list [open |[list sh -c "$cmd >[flow::shq $log] 2>&1 </dev/null"] r] $step $log
}
proc pex::magic_wait {job} {
    lassign $job ch step log
    set rc [catch {close $ch}]
    set t [pex::slurp $log]
    if {$rc || ![regexp "ext: $step done" $t] ||
        [regexp -line {^(Error|.*FAILED|Bad Device Location|.*[Ss]egmentation|.*couldn't be read|Creating new cell|.*electrically shorted)} $t line]} {
        error "pex: Magic step $step failed ([expr {[info exists line] ? $line : "no end line"}]), see $log"
    }
    return $t
}

# ------------------------------------------------------------ extraction
# RC extraction of cell into the folder work (made afresh).  The layout:
# -gds file, or -in dir holding cell.mag (or cell.gds).  -pins: the
# subcircuit's pins in order (default Magic's ports); -schnet: the
# schematic netlist whose devices the extraction must hold; -net: the RC
# netlist written (and beside it <net>_nobody.spice: rppd body capacitors
# dropped, rppd at postsim=0); -summary: the returned summary also written
# there (as a Tcl dict); -tech: a patched tech folder (default: one made in
# work).  Fails, after writing the summary, on any terminal without wiring
# resistance or a device count unlike the schematic's.
proc pex::extract {cell work args} {
    variable techpatch
    set o [dict merge {-in "" -gds "" -pins "" -schnet "" -net "" -summary "" -tech ""} $args]
    set net [dict get $o -net]
    set nobody [file rootname $net]_nobody.spice
    # a failed extraction leaves no older result behind
    file delete -force $work $net $nobody [dict get $o -summary]
    file mkdir $work
    set t0 [clock milliseconds]
    set tech [dict get $o -tech]
    if {$tech eq ""} { set tech [file join $work tech]; exec tclsh $techpatch $tech }
    set m [list AMT_TECHDIR $tech]
    if {[dict get $o -gds] ne ""} {
        set src [list AMT_GDS [dict get $o -gds]]
    } elseif {[file exists [file join [dict get $o -in] $cell.mag]]} {
        set src [list AMT_IN [dict get $o -in]]
    } else {
        set gds [file join [dict get $o -in] $cell.gds]
        if {![file exists $gds]} { error "extract: no layout: neither $cell.mag nor $cell.gds in [dict get $o -in]" }
        set src [list AMT_GDS $gds]
    }
    pex::magic $work flat $cell {*}$src {*}$m
    # the flat cell has no labels: the top cell's own come back
    set top [pex::label_lines [pex::mag_read [file join $work $cell.mag]]]
    set flat [pex::insert_labels [pex::mag_read [file join $work ${cell}_flat.mag]] $top]
    lassign [pex::label_devices $flat] mag dev labels
    # the capacitance of the copy with the base corners as drawn, for the
    # report (in its own folder, beside the labelled copy's first run)
    set dw [file join $work drawn]
    pex::mag_write [file join $dw ${cell}_drawn.mag] $flat
    set drawn [pex::magic_start $dw ext ${cell}_drawn {*}$m]
    set lab ${cell}_lab
    pex::mag_write [file join $work $lab.mag] [pex::add_labels $mag $labels {}]
    pex::magic $work ext $lab {*}$m
    pex::magic_wait $drawn
    set cap_drawn [pex::ext_cap_total [file join $dw ${cell}_drawn.ext]]
    set ports [pex::ports_needed [pex::ext_read [file join $work $lab.ext]] $labels]
    pex::mag_write [file join $work $lab.mag] [pex::add_labels $mag $labels $ports]
    set log [pex::magic $work res $lab {*}$m]
    set ext [pex::ext_read [file join $work $lab.ext]]
    set devinfo [pex::match_devices $ext $dev]
    set re [pex::res_edit [file join $work $lab.res.ext] $ext $dev $devinfo]
    pex::magic $work spice $lab {*}$m
    set raw [file join $work ${lab}_rc.spice]
    set pins [dict get $o -pins]
    if {$pins eq ""} { regexp -line {^\.subckt \S+ (.*)$} [pex::slurp $raw] -> pins }
    set bodies [pex::rppd_bodies [file join $work $lab.res.ext] [file join $work $lab.ext]]
    # terminal nodes -> their nets, for the substrate capacitance of each net
    set tnet {}
    dict for {g k} [dict get $re term] {
        foreach t {c b e} { dict set tnet [dict get $k $t] [dict get $ext canon [dict get $devinfo $g nets $t]] }
    }
    set ground [pex::ground_caps [file join $work $lab.res.ext] [file join $work $lab.ext] $ext $tnet]
    set fix [pex::spice_fix $raw $cell $pins $devinfo [dict get $re term] $bodies $ground]
    # the capacitance written must be the extracted one
    set ctot [pex::cap_sum [dict get $fix text]]
    set craw [pex::cap_sum [pex::slurp $raw]]
    set cext [pex::ext_cap_total [file join $work $lab.ext]]
    if {abs($ctot - $cext) > 1e-3 * $cext} {
        error "extract: the RC netlist holds [format %.4g [expr {$ctot*1e15}]] fF, the extraction [format %.4g [expr {$cext*1e15}]] fF"
    }
    set text "* $cell: Magic RC extraction (blocks/common/layout/pex.tcl), flat, wiring R to every npn13G2 terminal\n"
    append text "* rppd: postsim=1, body capacitance split onto the terminals; npn13G2: Nx = emitters of the base region\n"
    pex::spit $net $text[dict get $fix text]
    # for comparison: rppd body capacitors dropped, model at postsim=0
    pex::spit $nobody "* $cell: as [file tail $net], rppd body capacitors dropped, rppd at postsim=0\n[dict get $fix text_drop]"
    # resistance from every terminal node to its pin
    set canon [dict get $ext canon]
    set roots {}
    dict for {g d} $dev { foreach k {c b e} { dict set roots $g $k [dict get $canon [lindex [dict get $d $k] 0]] } }
    set tr [pex::terminal_r [dict get $fix text] [dict get $re term] $devinfo $canon $roots $pins]
    set bad {}
    foreach x [dict get $re missing] { lappend bad "$x: no network reaches it (left on its net's root)" }
    dict for {g d} $tr {
        dict for {k v} $d {
            lassign $v node ref r note
            if {$note ne "" || !($r > 0)} { lappend bad "zq[format %03d $g] $k ($node): [expr {$note ne "" ? $note : "zero resistance to $ref"}]" }
        }
    }
    set cmp [pex::compare_devices [dict get $o -schnet] $cell $devinfo [dict get $fix text]]
    set srcf [expr {[lindex $src 0] eq "AMT_GDS" ? [lindex $src 1] : [file join [lindex $src 1] $cell.mag]}]
    set sum [dict create cell $cell source [pex::rel $srcf] net [pex::rel $net] devices [dict size $devinfo] \
        cap_drawn $cap_drawn cap_cut $cext cap_raw $craw cap_net $ctot \
        dummies [llength [lmap {g d} $devinfo {expr {[dict get $d dummy] ? $g : [continue]}}]] \
        ports_added [llength $ports] labels [expr {[llength $labels] / 2}] \
        missing_term [llength [regexp -all -inline -line {^Missing terminal connection} $log]] \
        body_cap [dict get $fix body_cap] body_caps [dict get $fix body_caps] rppd_bodies [dict get $fix rppd_bodies] \
        nets [dict get $re term] devinfo $devinfo terminals $tr compare $cmp bad $bad \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[dict get $o -summary] ne ""} { pex::spit [dict get $o -summary] $sum }
    puts [format "extract: %s: %d npn13G2 (%d dummies), %d contacts labelled, %d nets given a port, %.1f s -> %s" \
        $cell [dict size $devinfo] [dict get $sum dummies] [dict get $sum labels] [llength $ports] [dict get $sum seconds] $net]
    set rs {}
    dict for {g d} $tr { dict for {k v} $d { lappend rs [lindex $v 2] } }
    if {[llength $rs]} { puts [format "extract: terminal to pin resistance %.3g .. %.3g ohm over %d terminals" [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] [llength $rs]] }
    if {[dict get $cmp note] ne ""} { lappend bad [dict get $cmp note] }
    if {[llength $bad]} { error "extract: [join $bad "\nextract: "]" }
    return $sum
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
