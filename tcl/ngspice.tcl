# ngspice runner.  A deck reports figures by printing lines
#     RESULT <name> <value>
# from its .control block (echo "RESULT gain $&gdb").  Everything else in the
# log is checked for simulator errors; any error, a missing RESULT or a
# non-numeric value raises a Tcl error that names the deck and the log line.
namespace eval ngspice {
    variable jobs 0          ;# parallel decks; 0 = number of cores
    variable errpat {(?i)(^|\s)(error|fatal)[: ]|singular matrix|timestep too small|no convergence|simulation\(s\) aborted|could not find|unknown subckt|unable to find definition}
}

# Prepare a run folder: ngspice finds the kit's OSDI models through the
# .spiceinit beside the deck (the kit documents this; $PDK picks the kit).
# ngspice 45 runs two OpenMP threads whatever OMP_NUM_THREADS says (its
# init default); the copy sets one thread, so one deck a core fills the
# cores without oversubscribing them (measured: same wall time, half the CPU).
proc ngspice::rundir {dir} {
    file mkdir $dir
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    set fh [open $init]; set text [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts -nonewline $fh $text
    puts $fh "\n* one OpenMP thread per ngspice run (Amtrell)\nset num_threads=1"
    close $fh
    return $dir
}

# Write a deck (text, then .end) as <dir>/<name>.sp in a run folder made
# by ngspice::rundir; returns its path.
proc ngspice::write_deck {dir name text} {
    set f [file join [ngspice::rundir $dir] $name.sp]
    set fh [open $f w]; puts $fh $text; puts $fh ".end"; close $fh
    return $f
}

proc ngspice::cores {} {
    variable jobs
    if {$jobs > 0} { return $jobs }
    if {[info exists ::env(AMTRELL_JOBS)] && $::env(AMTRELL_JOBS) > 0} { return $::env(AMTRELL_JOBS) }
    # one single-threaded ngspice per core (rundir sets num_threads=1)
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n]} { set n 2 }
    return [expr {max(1, $n)}]
}

# Check a finished log; return the list of {name value} pairs it reported.
proc ngspice::check_log {deck log status} {
    variable errpat
    set lines [split $log \n]
    set res {}
    set ln 0
    foreach l $lines {
        incr ln
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $l -> k v]} {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "$deck: log line $ln: RESULT $k has non-numeric value '$v'"
            }
            lappend res $k $v
        } elseif {[regexp {^RESULT} $l]} {
            error "$deck: log line $ln: malformed RESULT line '$l'"
        } elseif {[regexp $errpat $l] && ![regexp {^\s*\*|warning|Warning} $l]} {
            error "$deck: log line $ln: simulator error: [string trim $l]"
        }
    }
    if {$status != 0} {
        error "$deck: ngspice exited with status $status"
    }
    return $res
}

# Run one deck in its folder; the log is written beside it as <deck>.log.
proc ngspice::run {deck} {
    lindex [ngspice::run_many [list $deck]] 0
}

# Run decks in parallel (ngspice::cores at a time); return a list of result
# dicts in the order of the decks.  Fails on the first bad deck, after all
# running ones have finished, with every failing deck named; with tolerant
# set, a deck that fails gives "" in its place and the others keep their
# results (a deck killed by a signal still fails the call).
proc ngspice::run_many {decks {tolerant 0}} {
    variable state
    array unset state
    set queue $decks
    set running 0
    set errors {}
    set out [dict create]
    set max [ngspice::cores]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set dir [file dirname $deck]
            # stdout carries the RESULT lines; stderr goes to its own file so
            # that its notes cannot split a RESULT line; both are checked
            set cmd [list | env OMP_NUM_THREADS=1 AMTRELL_ROOT=$::amtrell::root sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]' 2>'[file tail $deck].stderr'"]
            set ch [open $cmd r]
            fconfigure $ch -blocking 0
            set state($ch) [list $deck ""]
            fileevent $ch readable [list ngspice::_read $ch]
            incr running
        }
        vwait ngspice::done
        set ch $ngspice::done
        lassign $state($ch) deck log
        fconfigure $ch -blocking 1
        set status 0
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] }
            # a deck killed by a signal (another user's pkill, OOM) must not pass as status 0
            if {[lindex $ec 0] eq "CHILDKILLED"} { set status "killed by [lindex $ec 2]" }
        }
        incr running -1
        if {[file exists $deck.stderr]} {
            set eh [open $deck.stderr]; append log \n [read $eh]; close $eh
        }
        set fh [open $deck.log w]; puts -nonewline $fh $log; close $fh
        if {[catch {ngspice::check_log $deck $log $status} r]} {
            if {$tolerant && ![string match "killed*" $status]} { dict set out $deck "" } else { lappend errors $r }
        } else {
            dict set out $deck $r
        }
        unset state($ch)
    }
    if {[llength $errors]} { error [join $errors \n] }
    set res {}
    foreach d $decks { lappend res [dict get $out $d] }
    return $res
}

proc ngspice::_read {ch} {
    variable state
    append data [read $ch]
    lset state($ch) 1 "[lindex $state($ch) 1]$data"
    if {[eof $ch]} {
        fileevent $ch readable {}
        set ngspice::done $ch
    }
}

# Fetch one named result from a result dict, failing loudly when absent.
proc ngspice::get {res name {deck ?}} {
    if {![dict exists $res $name]} { error "$deck: no RESULT '$name' in the log" }
    return [dict get $res $name]
}
