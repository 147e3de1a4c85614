* la_threshold.ctl: the LA's DC decision threshold, shared by the LA benches.
* A template sets "let thr_nudge = 0" and includes this file between two
* .control sections:
*     .include $AMTRELL_ROOT/blocks/la/cace/templates/la_threshold.ctl
* In:  the input is Vdc + Vd in series (pin volts, differential), the loop
*      and the codes as the bench set them.
* Out: Vdc at the input where v(outp) = v(outn) (plus thr_nudge), Vd at 0,
*      and the string variable th_s holding that input (V).
* The chain's linear input range is about +-0.2 mV (60 dB into +-0.3 V): a
* coarse sweep from zero up to 25 mV (twice the loop-off offset limit) in
* 0.5 mV steps, on the side the output's sign points to, finds the crossing
* and a fine sweep of +-0.3 mV at 10 uV resolves it.  The coarse sweep starts
* at zero input, the easiest operating point (a fresh start deep in limiting
* failed at hbt bcs / 1.65 V / 125 C).  ngspice's meas misreports a crossing
* in a sweep's first interval (a value outside the sweep): that case is the
* middle of the first interval, which the fine sweep covers.
* Each sweep's first point is a fresh operating point, which the npn13G2
* self-heating models make chaotic at the hard corners (a few percent of
* points fail); a retry moves every such point by thr_nudge (a few uV,
* blocks/la/retry.tcl), which changes nothing measurable.
* (An included file loses an unquoted dollar sign to ngspice's comment
* rule: values move by vector name, alter V dc = vector, and quoted.)
.control
alter Vdc dc = thr_nudge
alter Vd dc = 0
alter Vdn dc = 0
op
let thr_v0 = v(outp)-v(outn)
if thr_v0 > 0
  dc Vdn 0 25e-3 0.5e-3
  meas dc thr_x when v(outp)=v(outn) cross=1
  let thr_s = -1
else
  dc Vd 0 25e-3 0.5e-3
  meas dc thr_x when v(outp)=v(outn) cross=1
  let thr_s = 1
end
if (thr_x < 0) | (thr_x > 25e-3)
  let thr_x = 0.25e-3
end
let thr_c = thr_nudge + thr_s*thr_x
alter Vd dc = 0
alter Vdn dc = 0
alter Vdc dc = thr_c
dc Vd -0.3e-3 0.3e-3 10e-6
meas dc thr_f when v(outp)=v(outn) cross=1
let thr = @vdc[dc] + thr_f - thr_nudge
let thr_at = thr + thr_nudge
alter Vdc dc = thr_at
set th_s = "$&thr"
.endc
