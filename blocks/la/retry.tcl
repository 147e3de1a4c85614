# Convergence retries of the LA benches (tcl/bench.tcl -retry, read by
# tcl/run_bench.tcl).
#
# The templates run with
#   .option klu reltol=1e-4 itl1=1000 itl2=500 itl6=1000     (eye: method=gear)
# KLU: twice as fast as Sparse here and it converged 15 in 16 fresh operating
#   points a few uV apart at hbt wcs / res bcs / 1.35 V / -40 C, Sparse 7 in 16
#   (rshunt=1e10 made it 1 in 16 and is not used).
# itl2=500: near the balanced point the npn13G2 self-heating models need far
#   more than the default 50 Newton iterations per DC sweep point.
# method=gear: trapezoidal tran stopped on "timestep too small" at 125 C.
# (noise analysis does not run under KLU: la_noise uses Sparse.)
#
# A fresh operating point (the first point of a sweep, the operating point of
# an ac, noise or tran) is still chaotic at the hard corners: the self-heating
# models meet a NaN on the first Newton step for a few percent of inputs.  A
# deck that stops on "timestep too small" or "no convergence" runs again with
# every fresh point moved by a few uV (the threshold search's thr_nudge, the
# input's DC, the eye pattern's first value), alternately with reltol 1e-3,
# noopiter and trtol=1 (tran: a tighter step control, which carried the
# sensitivity eye at hbt bcs / 1.65 V / 125 C through where gear alone
# stopped).  Every retry is listed in build/results/<name>.retries; a
# deck that no variant solves fails.
proc la_retry_variant {uv pat opt} {
    list {^\.option (klu )?(method=gear )?reltol=1e-4 } ".option \\1\\2$opt " \
         {^let thr_nudge = 0$} "let thr_nudge = ${uv}e-6" \
         {^(Vpat pat 0 PWL\(0) 0 } "\\1 $pat " \
         {^(Vd d1 d0 dc) 0 } "\\1 ${uv}e-6 "
}
set ::retry_variants [list \
    [la_retry_variant 2.7 0.003 "reltol=1e-4 trtol=1"] \
    [la_retry_variant -4.1 -0.004 "reltol=1e-3"] \
    [la_retry_variant 6.3 0.006 "reltol=1e-4 noopiter trtol=1"] \
    [la_retry_variant -8.9 -0.007 "reltol=1e-3 noopiter"]]
