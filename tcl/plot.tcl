# Small SVG plotter for datasheets (no plotting package needed); PNG via
# ImageMagick when it is installed.
#   plot::xy file.svg title xlabel ylabel series ?opts?
#     series: list of {name xs ys}; opts: -logx 1, -limits {y ...}
#   plot::hist file.svg title xlabel values ?opts?  (opts: -bins n -limits {x ...})
namespace eval plot {
    variable colors {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #17becf #7f7f7f}
}

proc plot::_nice {lo hi} {
    if {$hi == $lo} { set hi [expr {$lo + 1.0}] }
    set pad [expr {0.05*($hi-$lo)}]
    return [list [expr {$lo-$pad}] [expr {$hi+$pad}]]
}

proc plot::_frame {title xl yl x0 x1 y0 y1 logx} {
    set s "<svg xmlns='http://www.w3.org/2000/svg' width='640' height='400' font-family='sans-serif' font-size='12'>\n"
    append s "<rect width='640' height='400' fill='white'/>\n"
    append s "<text x='320' y='20' text-anchor='middle' font-size='14'>[plot::_esc $title]</text>\n"
    append s "<rect x='70' y='40' width='540' height='300' fill='none' stroke='black'/>\n"
    append s "<text x='340' y='390' text-anchor='middle'>[plot::_esc $xl]</text>\n"
    append s "<text x='15' y='190' text-anchor='middle' transform='rotate(-90 15 190)'>[plot::_esc $yl]</text>\n"
    for {set i 0} {$i <= 5} {incr i} {
        set xv [expr {$x0 + ($x1-$x0)*$i/5.0}]
        set yv [expr {$y0 + ($y1-$y0)*$i/5.0}]
        set px [expr {70 + 540*$i/5.0}]
        set py [expr {340 - 300*$i/5.0}]
        set xt [expr {$logx ? pow(10,$xv) : $xv}]
        append s "<text x='$px' y='355' text-anchor='middle'>[format %.3g $xt]</text>\n"
        append s "<text x='65' y='[expr {$py+4}]' text-anchor='end'>[format %.3g $yv]</text>\n"
        append s "<line x1='$px' y1='40' x2='$px' y2='340' stroke='#ddd'/><line x1='70' y1='$py' x2='610' y2='$py' stroke='#ddd'/>\n"
    }
    return $s
}

proc plot::_esc {t} { string map {& &amp; < &lt; > &gt;} $t }

proc plot::_write {file svg} {
    set fh [open $file w]; puts -nonewline $fh $svg; close $fh
    set png [file rootname $file].png
    # ImageMagick's own SVG reader draws no polylines and needs a named
    # font; the plot is drawn from an MVG translation instead (same picture)
    set mvg [file rootname $file].mvg
    set fh [open $mvg w]; puts -nonewline $fh [plot::_mvg $svg]; close $fh
    file delete -force $png
    if {[auto_execok magick] ne ""} { catch {exec magick mvg:$mvg $png} } \
    elseif {[auto_execok convert] ne ""} { catch {exec convert mvg:$mvg $png} }
    file delete -force $mvg
}

# MVG (ImageMagick draw language) of the SVG subset written here: svg, rect,
# line, polyline, text (with rotate(a cx cy)).
proc plot::_mvg {svg} {
    set font DejaVu-Sans
    set out ""
    foreach l [split $svg \n] {
        if {![regexp {^<(\w+)\s+([^>]*?)/?>(.*?)(</\w+>)?$} $l -> el attrs body]} continue
        set a [dict create fill black stroke none stroke-width 1 font-size 12 text-anchor start]
        foreach {- k v} [regexp -all -inline {([\w-]+)='([^']*)'} $attrs] { dict set a $k $v }
        set col {}
        foreach k {fill stroke} {
            set c [dict get $a $k]
            if {[regexp {^#([0-9a-fA-F])([0-9a-fA-F])([0-9a-fA-F])$} $c -> r g b]} { set c "#$r$r$g$g$b$b" }
            lappend col $c
        }
        lassign $col fill stroke
        set gc "push graphic-context\nfill '$fill'\nstroke '$stroke'\nstroke-width [dict get $a stroke-width]\n"
        if {[dict exists $a stroke-dasharray]} { append gc "stroke-dasharray [string map {, { }} [dict get $a stroke-dasharray]]\n" }
        switch $el {
            svg { append out "viewbox 0 0 [dict get $a width] [dict get $a height]\n"; continue }
            rect {
                set x [expr {[dict exists $a x] ? [dict get $a x] : 0}]
                set y [expr {[dict exists $a y] ? [dict get $a y] : 0}]
                append out $gc "rectangle $x,$y [expr {$x+[dict get $a width]}],[expr {$y+[dict get $a height]}]\n"
            }
            line { append out $gc "line [dict get $a x1],[dict get $a y1] [dict get $a x2],[dict get $a y2]\n" }
            polyline {
                if {[llength [dict get $a points]] < 2} continue
                append out $gc "polyline [dict get $a points]\n"
            }
            text {
                set t [string map {&lt; < &gt; > &amp; & ' \\' \\ \\\\} $body]
                append out $gc "font '$font'\nfont-size [dict get $a font-size]\ntext-anchor [dict get $a text-anchor]\n"
                if {[dict exists $a transform] && [regexp {rotate\(([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\)} [dict get $a transform] -> ang cx cy]} {
                    append out "translate $cx,$cy\nrotate $ang\ntext [expr {[dict get $a x]-$cx}],[expr {[dict get $a y]-$cy}] '$t'\n"
                } else {
                    append out "text [dict get $a x],[dict get $a y] '$t'\n"
                }
            }
            default continue
        }
        append out "pop graphic-context\n"
    }
    return $out
}

proc plot::xy {file title xl yl series args} {
    variable colors
    set o [dict merge {-logx 0 -limits {}} $args]
    set logx [dict get $o -logx]
    set xs {}; set ys {}
    foreach s $series {
        lassign $s n x y
        foreach v $x { lappend xs [expr {$logx ? log10($v) : $v}] }
        lappend ys {*}$y
    }
    lappend ys {*}[dict get $o -limits]
    lassign [plot::_nice [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x0 x1
    lassign [plot::_nice [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] y0 y1
    set svg [plot::_frame $title $xl $yl $x0 $x1 $y0 $y1 $logx]
    set i 0
    foreach s $series {
        lassign $s n x y
        set pts {}
        foreach xv $x yv $y {
            set xv [expr {$logx ? log10($xv) : $xv}]
            lappend pts [format %.1f,%.1f [expr {70 + 540*($xv-$x0)/($x1-$x0)}] [expr {340 - 300*($yv-$y0)/($y1-$y0)}]]
        }
        set c [lindex $colors [expr {$i % [llength $colors]}]]
        append svg "<polyline fill='none' stroke='$c' stroke-width='1.5' points='[join $pts]'/>\n"
        append svg "<text x='80' y='[expr {56+14*$i}]' fill='$c'>[plot::_esc $n]</text>\n"
        incr i
    }
    foreach l [dict get $o -limits] {
        set py [expr {340 - 300*($l-$y0)/($y1-$y0)}]
        append svg "<line x1='70' y1='$py' x2='610' y2='$py' stroke='red' stroke-dasharray='6,4'/>\n"
    }
    plot::_write $file "$svg</svg>\n"
}

proc plot::hist {file title xl values args} {
    set o [dict merge {-bins 20 -limits {}} $args]
    set nb [dict get $o -bins]
    set all [concat $values [dict get $o -limits]]
    lassign [plot::_nice [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]] x0 x1
    set cnt [lrepeat $nb 0]
    foreach v $values {
        set b [expr {min($nb-1, int(($v-$x0)/($x1-$x0)*$nb))}]
        lset cnt $b [expr {[lindex $cnt $b]+1}]
    }
    set ymax [tcl::mathfunc::max {*}$cnt]
    set svg [plot::_frame $title $xl count $x0 $x1 0 $ymax 0]
    for {set b 0} {$b < $nb} {incr b} {
        set h [expr {300.0*[lindex $cnt $b]/max($ymax,1)}]
        append svg [format "<rect x='%.1f' y='%.1f' width='%.1f' height='%.1f' fill='#1f77b4'/>\n" [expr {70+540.0*$b/$nb}] [expr {340-$h}] [expr {540.0/$nb-1}] $h]
    }
    foreach l [dict get $o -limits] {
        set px [expr {70 + 540*($l-$x0)/($x1-$x0)}]
        append svg "<line x1='$px' y1='40' x2='$px' y2='340' stroke='red' stroke-dasharray='6,4'/>\n"
    }
    plot::_write $file "$svg</svg>\n"
}
