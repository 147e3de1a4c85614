# Patched copy of the kit's Magic tech files, made at run time under build/.
#   tclsh techpatch.tcl <outdir>
# The kit is never edited.  Each patch names the kit issue it solves (see
# blocks/common/doc/kit_workarounds.md) and must match the kit text exactly
# once in the section it edits; a kit update that moves the text fails here
# loudly instead of silently dropping a fix.
set out [lindex $argv 0]
set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech magic]
file delete -force $out
file mkdir $out
foreach f [glob -directory $kit *.tech] { file copy -force $f $out }

# {file  section-start-marker  old  new  issue}
set patches {
  {ihp-sg13g2-cifout.tech "style gdsii"
   "\tor dnwell,npn\n"
   "\tor dnwell\n"
   "K1: nBuLay written under every npn13G2 (NBL rules fire, KLayout LVS excludes the device)"}
  {ihp-sg13g2-cifout.tech "style gdsii"
   " templayer trans\n\tbloat-all (gec,nec,hvnec)/a (nemitter,hvnemitter,*ndiff,space)/a 3430\n\tshrink 200\n"
   " templayer transg2 gec\n\tgrow 2415\n\n templayer trans\n\tbloat-all (nec,hvnec)/a (nemitter,hvnemitter,*ndiff,space)/a 3430\n\tshrink 200\n\tor transg2\n"
   "K2: TRANS notched over the npn13G2 base contact (base left outside the device marker)"}
  {ihp-sg13g2-cifout.tech "style gdsii"
   " layer EXTBLOCK\n\tbloat-all pres,xres,nres (*poly)/a\n\tgrow 180\n"
   " layer EXTBLOCK pres,xres,nres\n\tgrow 430\n\tand pres,xres,nres,*poly\n\tgrow 180\n"
   "K3: rppd written without EXTBlock (KLayout LVS does not see the resistor)"}
  {ihp-sg13g2-cifout.tech "style gdsii"
   " layer MET1 \tallm1,sealv1\n"
   " layer TEXTDRW\n\tlabels comment\n\tcalma 63 0\n\n layer MET1 \tallm1,sealv1\n"
   "K4: no TEXT layer output; the DRC deck recognises npn13G2 by TEXT labels"}
  {ihp-sg13g2.tech "\nconnect\n"
   "  pbc,*m1\tpbc,*m1\n"
   "  pbc,*m1\tpbc,*m1\n  gec\t*m1\n"
   "K5: npn13G2 emitter (gec) not connected to metal1 in extraction"}
  {ihp-sg13g2-extract.tech "\n"
   " device msubcircuit npn13g2 npn gec *ndiff space/w error w1=we l1=le\n"
   " device msubcircuit npn13g2 npn gec *ndiff space/w error w1=le l1=we\n"
   "K6: extraction swaps le and we of npn13G2"}
  {ihp-sg13g2-extract.tech "\n"
   " device bjt npn13g2 npn gec *ndiff space/w error w1=we l1=le\n"
   " device bjt npn13g2 npn gec *ndiff space/w error w1=le l1=we\n"
   "K6: extraction swaps le and we of npn13G2"}
}

foreach p $patches {
    lassign $p file marker old new issue
    set fn [file join $out $file]
    set fh [open $fn r]; set text [read $fh]; close $fh
    set start [string first $marker $text]
    if {$start < 0} { error "techpatch: $file: section '$marker' not found ($issue)" }
    # the section ends at the next 'style' line (cifout) or at the end
    set end [string first "\nstyle " $text [expr {$start + 1}]]
    if {$end < 0} { set end [string length $text] }
    set sec [string range $text $start $end-1]
    set n 0
    for {set i [string first $old $sec]} {$i >= 0} {set i [string first $old $sec [expr {$i + 1}]]} { incr n }
    if {$n != 1} { error "techpatch: $file: expected the kit text once, found $n ($issue)" }
    set i [string first $old $sec]
    set sec [string replace $sec $i [expr {$i + [string length $old] - 1}] $new]
    set text [string replace $text $start $end-1 $sec]
    set fh [open $fn w]; puts -nonewline $fh $text; close $fh
}
puts "techpatch: [llength $patches] patches applied in $out"
