# Shared by sup.tcl and fault.tcl.
# Convergence retries (tcl/bench.tcl -retry): a deck that stops on
# "timestep too small" at the hysteresis snap (rare, about 1 in 200 slow-ramp
# runs, at 125 C) is run again with a tighter tolerance, then with the
# trapezoidal rule; every retry is listed in build/results/<bench>_<tag>.retries.
set ::sup_retry {
    {{^\.option method=gear rshunt=1e12$} {.option method=gear rshunt=1e12 reltol=1e-4}}
    {{^\.option method=gear rshunt=1e12$} {.option method=trap rshunt=1e12}}
}
