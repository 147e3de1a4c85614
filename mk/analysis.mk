# Milestone 1 hand analysis (Tcl driving ngspice).
