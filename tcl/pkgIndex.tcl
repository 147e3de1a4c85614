# Amtrell shared Tcl: one place for the ngspice runner, corners, spec and checker.
package ifneeded amtrell 1.0 [list source [file join $dir amtrell.tcl]]
