#!/usr/bin/env python3
"""Reference for the amtrell_ctrl nested search (python3 standard library only).

Reads a transfer curve (`bank code threshold_mV` lines, '#' comments; each
threshold measured with the other banks at their zero code) and a key=value
pattern-statistics file, computes the expected ones count per code from
Gaussian tails and runs the same nested search as the RTL.  Prints key=value
lines: coarse, middle, fine, done, fail, thr_mV (the landing threshold).

Stats keys: offset_mV ones_mV zeros_mV sigma_ones_mV sigma_zeros_mV window_bits;
optional ctrl.max_csteps (the RTL parameter MAX_CSTEPS) and offset_loop_mV: the
offset the search sees while the coarse bank is at its zero code and the LA's
analog offset loop is on (the co-simulation measures it on the transistor-level
LA, blocks/ctrl/cosim/); without it offset_mV applies at every coarse code.
Keys starting with 'expect.' or 'tb.' belong to the Icarus bench and are ignored.
With --vh FILE it also writes a Verilog include for blocks/ctrl/tb/tb_ctrl.v.
"""
import argparse, math, sys

STATS = ("offset_mV", "ones_mV", "zeros_mV", "sigma_ones_mV", "sigma_zeros_mV", "window_bits")
BANKS = ("coarse", "middle", "fine")


def read_curve(path):
    curve = {b: {} for b in BANKS}
    for n, line in enumerate(open(path), 1):
        f = line.split("#", 1)[0].split()
        if not f:
            continue
        if len(f) != 3 or f[0] not in curve:
            sys.exit(f"{path}:{n}: expected 'bank code threshold_mV'")
        curve[f[0]][int(f[1])] = float(f[2])
    for b, t in curve.items():   # codes must be 0..2^B-1, all present
        if not t or sorted(t) != list(range(len(t))) or len(t) & (len(t) - 1):
            sys.exit(f"{path}: bank {b} must list codes 0..2^B-1")
    return curve


def read_stats(path):
    kv = {}
    for n, line in enumerate(open(path), 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        k, sep, v = (x.strip() for x in s.partition("="))
        if not sep:
            sys.exit(f"{path}:{n}: expected key=value")
        kv[k] = v
    unknown = [k for k in kv if k not in STATS and k not in ("ctrl.max_csteps", "offset_loop_mV")
               and not k.startswith(("expect.", "tb.", "ctrl."))]
    missing = [k for k in STATS if k not in kv]
    if unknown or missing:
        sys.exit(f"{path}: unknown keys {unknown}, missing keys {missing}")
    return kv


def p_above(mu, sigma, th):
    """Probability that a level mu with Gaussian noise sigma slices as a one."""
    if sigma <= 0:
        return 1.0 if mu > th else 0.5 if mu == th else 0.0
    return 0.5 * (1.0 - math.erf((th - mu) / (sigma * math.sqrt(2.0))))


def search(curve, st, max_csteps, curve_loop=None):
    """Nested linear search on expected counts; mirrors amtrell_ctrl.v.

    curve_loop: middle and fine banks measured with the offset loop on and held
    (shifts from the held threshold); used while coarse sits at its zero code
    and offset_loop_mV is given, where the LA's banks need not add up with the
    loop-off curve."""
    n = int(st["window_bits"])
    s1, s0 = float(st["sigma_ones_mV"]), float(st["sigma_zeros_mV"])
    C, M0, F0 = (curve[b] for b in BANKS)
    mid = {b: len(curve[b]) // 2 for b in BANKS}

    def banks(c):
        if curve_loop is not None and c == mid["coarse"] and "offset_loop_mV" in st:
            return curve_loop["middle"], curve_loop["fine"]
        return M0, F0

    def offset(c):   # the offset loop is on only while coarse sits at its zero code
        if c == mid["coarse"] and "offset_loop_mV" in st:
            return float(st["offset_loop_mV"])
        return float(st["offset_mV"])

    def diff(th, c):   # ones - zeros expected in a DC-balanced window of n bits
        mu1, mu0 = offset(c) + float(st["ones_mV"]), offset(c) + float(st["zeros_mV"])
        return n * (p_above(mu1, s1, th) + p_above(mu0, s0, th)) - n

    def sweep(table, base, c):   # smallest |ones - zeros|; tie rule as in the RTL header
        best, bm = 0, None
        for code in sorted(table):
            d = diff(base + table[code], c)
            if bm is None or abs(d) < bm or (abs(d) == bm and d > 0):
                best, bm = code, abs(d)
        return best

    c, steps = mid["coarse"], 0
    while True:
        M, F = banks(c)
        m = sweep(M, C[c] + F[mid["fine"]], c)
        top, bot = m == len(M) - 1, m == 0
        if not (top or bot):
            break
        end = c == (len(C) - 1 if top else 0)
        if end or steps >= max_csteps:   # RTL holds middle at its last swept code
            return dict(coarse=c, middle=len(M) - 1, fine=mid["fine"], done=0, fail=1,
                        thr_mV=C[c] + M[len(M) - 1] + F[mid["fine"]])
        c, steps = c + (1 if top else -1), steps + 1
    f = sweep(F, C[c] + M[m], c)
    return dict(coarse=c, middle=m, fine=f, done=1, fail=0, thr_mV=C[c] + M[m] + F[f])


def write_vh(path, curve, st, ref):
    """Tables, stimulus and expectations as Verilog localparams for tb_ctrl.v."""
    def uv(x):
        return int(round(float(x) * 1000))
    L = ["// generated by blocks/ctrl/ref/ctrl_ref.py -- do not edit"]
    for b in BANKS:
        t = curve[b]
        L.append(f"localparam integer {b[0].upper()}B = {len(t).bit_length() - 1};")
        L.append(f"localparam integer {b[0].upper()}N = {len(t)};")
        L.append(f"integer thr_{b}[0:{len(t) - 1}];")
        L.append("initial begin " + " ".join(f"thr_{b}[{c}]={uv(v)};" for c, v in sorted(t.items())) + " end")
    n = int(st["window_bits"])
    if n & (n - 1):
        sys.exit("window_bits must be a power of two (the RTL counts 2^win_sel bits)")
    g = lambda k, d: int(st.get(k, d))
    F = curve["fine"]   # "one fine step": the largest step of the fine curve
    fstep = max(abs(F[c + 1] - F[c]) for c in range(len(F) - 1))
    for name, val in (("OFF_UV", uv(st["offset_mV"])), ("ONES_UV", uv(st["ones_mV"])),
                      ("ZEROS_UV", uv(st["zeros_mV"])), ("SIG1_UV", uv(st["sigma_ones_mV"])),
                      ("SIG0_UV", uv(st["sigma_zeros_mV"])), ("WIN_SEL", n.bit_length() - 1),
                      ("MAX_CSTEPS", g("ctrl.max_csteps", 16)), ("TW", g("ctrl.tw", 24)),
                      ("SEED", g("tb.seed", 1)), ("RESET_AT", g("tb.reset_at", 0)),
                      ("REF_CHECK", 0 if "ctrl.tw" in st else 1),   # time bound is outside the model
                      ("REF_C", ref["coarse"]), ("REF_M", ref["middle"]), ("REF_F", ref["fine"]),
                      ("REF_DONE", ref["done"]), ("REF_FAIL", ref["fail"]),
                      ("REF_THR_UV", uv(ref["thr_mV"])), ("TOL_UV", uv(st.get("tb.tol_mV", fstep)) + 1)):
        L.append(f"localparam integer {name} = {val};")
    for k in ("coarse", "middle", "fine", "done", "fail"):
        if "expect." + k not in st:
            sys.exit(f"missing expect.{k}")
        L.append(f"localparam integer EXP_{k.upper()} = {int(st['expect.' + k])};")
    open(path, "w").write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("curve")
    ap.add_argument("stats")
    ap.add_argument("--vh", help="also write a Verilog include for the Icarus bench")
    ap.add_argument("--curve-loop", help="curve (same format) of the middle and fine banks with the "
                    "offset loop on and held, used at the zero coarse code with offset_loop_mV")
    a = ap.parse_args()
    curve, st = read_curve(a.curve), read_stats(a.stats)
    cl = read_curve(a.curve_loop) if a.curve_loop else None
    ref = search(curve, st, int(st.get("ctrl.max_csteps", 16)), cl)
    for k, v in ref.items():
        print(f"{k}={v:.4f}" if isinstance(v, float) else f"{k}={v}")
    if a.vh:
        write_vh(a.vh, curve, st, ref)


if __name__ == "__main__":
    main()
