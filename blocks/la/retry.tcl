# Convergence retries of the LA benches (tcl/bench.tcl -retry, read by
# tcl/run_bench.tcl).  The templates solve the operating point with noopiter
# (straight to gmin stepping; not the bank and eye benches, whose many
# analyses it would slow); with mismatch the closed offset loop (a DC
# loop gain near 1e4) sometimes stops on "timestep too small".  Such a deck
# runs again with a 1e12 ohm shunt on every node (1 pA/V, nothing next to
# the 2 Mohm integrator loads), then with the direct Newton start and that
# shunt, then with a 1e10 ohm shunt; every retry is listed in
# build/results/<name>.retries, and a deck that no variant solves fails.
set ::retry_variants {
    {{^\.option (gmin=1e-13 reltol=1e-4 itl1=1000 itl6=1000)( noopiter)?$} {.option \1 noopiter rshunt=1e12}}
    {{^\.option (gmin=1e-13 reltol=1e-4 itl1=1000 itl6=1000)( noopiter)?$} {.option \1 rshunt=1e12}}
    {{^\.option (gmin=1e-13 reltol=1e-4 itl1=1000 itl6=1000)( noopiter)?$} {.option \1 noopiter rshunt=1e10}}
}
