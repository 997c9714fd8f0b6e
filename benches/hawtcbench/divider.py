import math
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from hawtcbench import common  # noqa: E402
else:
    from . import common

BENCHES = Path(__file__).resolve().parents[1]
FIN = 3.2e9
T_REF = 10e-9
T_D2 = 2 / FIN
AMP = 0.9                      # differential peak, the class-C amplitude at AT = 8
# release k comes k/n of a D2 period after its REF edge, since the dco phase at a
# release is arbitrary against REF. the first slot runs on for one FB period. the
# others end 11.5 ns after their release, over 1 ns after the latest first FB rise,
# and hold RSTN low for 3.5 ns before the next. slots of whole REF half periods keep
# each REF edge on a tank zero crossing and a D2 edge
N_PHASES = 4
SLOT = 15e-9


def releases(n=N_PHASES):
    """REF edge and offset of each release, when RSTN falls again after it, and the
    stop time"""
    rel = [(10e-9, 0.0)] + [(20e-9 + SLOT * k, T_D2 * k / n) for k in range(1, n)]
    again = [32e-9] + [t + d + 11.5e-9 for t, d in rel[1:-1]]
    return rel, again, rel[-1][0] + rel[-1][1] + 14e-9


EDGE = 50e-12
LEVELS_GHZ = [3.6, 4.4, 5.2, 6.0, 6.8, 7.6]   # SPAN covers below 3.6 GHz
# corners of the block's range in frequency, amplitude and IREF
SPAN = [(f, a, i) for i in (10e-6, 20e-6) for a in (0.5, 1.25) for f in (2.9, 3.6)]
T_FIRST, T_STEP, T_RAMP, T_SETTLE = 5e-9, 3e-9, 0.1e-9, 1e-9
STEPS_A_CYCLE = 50


def divcells():
    """include lines for the dividers, from signoff's netlist, every cell once they
    all exist, or the two leaf files"""
    if "SIGNOFF_NETLIST" in os.environ or all(
            (common.ROOT / "circuits" / f"{c}.sp").exists() for c in common.CELLS):
        return f".include {common.cells_path()}"
    return "\n".join(f".include {common.ROOT / 'circuits' / c}.sp"
                     for c in ("hawtc_div2_cml", "hawtc_div16"))


def _pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def rstn_pwl(rel, again):
    pts = [(0, 0)]
    for i, (t_ref, d) in enumerate(rel):
        t = t_ref + d
        pts += [(t - EDGE / 2, 0), (t + EDGE / 2, "{vdd}")]
        if i < len(again):
            pts += [(again[i] - EDGE / 2, "{vdd}"), (again[i] + EDGE / 2, 0)]
    return _pwl(pts)


def step_pwls(steps):
    """frequency, amplitude and IREF PWLs through steps (GHz, V, A), and each step's
    bounds"""
    pf, pa, pi, t, bounds = [], [], [], 0.0, []
    for k, (f, a, i) in enumerate(steps):
        t1 = t + (T_FIRST if k == 0 else T_STEP)
        for lst, v in ((pf, f * 1e9), (pa, a), (pi, i)):
            lst += [(t, v), (t1 - T_RAMP, v)]
        bounds.append((t, t1))
        t = t1
    return _pwl(pf), _pwl(pa), _pwl(pi), bounds


def latency(n=N_PHASES):
    """restart latency over n dco phases, ratio, power and FB/FBB skew"""
    rel_plan, again, tstop = releases(n)
    wd = common.workdir("divider")
    out = wd / "div_latency.txt"
    deck = common.render(BENCHES / "div_latency.sp", wd / "div_latency.sp",
                         DIVCELLS=divcells(), AMP=AMP, RSTN_PWL=rstn_pwl(rel_plan, again),
                         TSTOP=f"{tstop * 1e9:g}n", WRDATA=out.name)
    common.run(deck, expect=["sim_done"])
    t, (rstn, d2, fb, fbb, i2, i16, vtp, itp) = common.read_wrdata(out)
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"div_latency: transient stopped at {t[-1]:.4g} s")
    vdd = common.vdd()
    rel = common.crossings(t, rstn, vdd / 2, rising=True)
    if len(rel) != len(rel_plan):
        raise common.BenchError(f"div_latency: {len(rel)} RSTN releases seen, "
                                f"{len(rel_plan)} expected")
    fbr = common.crossings(t, fb, vdd / 2, rising=True)
    lats = []
    for tr in rel:
        after = fbr[fbr > tr]
        if len(after) == 0:
            raise common.BenchError(f"div_latency: no FB rise after the release at "
                                    f"{tr * 1e9:.3f} ns")
        t1 = after[0]
        # the slot's offset stands for the dco phase
        k = max(1, round((t1 - tr) / T_REF))
        lats.append((t1 - (tr + k * T_REF)) * 1e9)
    # ratio and power over the first FB period
    first = fbr[(fbr > rel[0]) & (fbr < again[0])]
    if len(first) < 2:
        raise common.BenchError(
            "div_latency: fewer than 2 FB rises after the first release")
    t0, t1 = first[0], first[1]
    ratio = (t1 - t0) * FIN
    m = (t >= t0) & (t <= t1)
    p2 = -np.trapezoid(i2[m], t[m]) / (t1 - t0) * vdd * 1e3
    p16 = -np.trapezoid(i16[m], t[m]) / (t1 - t0) * vdd * 1e3
    # tank load over whole input cycles
    tc0 = t0 + np.floor((t1 - t0) * FIN) / FIN
    mc = (t >= t0) & (t <= tc0)
    ph = np.exp(-2j * np.pi * FIN * t[mc])
    y = np.trapezoid(-itp[mc] * ph, t[mc]) / np.trapezoid(vtp[mc] * ph, t[mc])
    fbbf = common.crossings(t, fbb, vdd / 2, rising=False)
    skew = [fbbf[np.argmin(abs(fbbf - x))] - x for x in first[:2]]
    return {"restart_latency_ns": lats[0],
            "restart_latency_min_ns": min(lats),
            "restart_latency_max_ns": max(lats),
            "restart_latency_abs_max_ns": max(abs(x) for x in lats),
            "div_ratio": ratio,
            "div2_power_mw": p2, "div16_power_mw": p16, "div_power_mw": p2 + p16,
            "fb_skew_ps": float(np.mean(skew)) * 1e12,
            "div2_cin_ff": y.imag / (2 * np.pi * FIN) * 1e15,
            "div2_gin_us": y.real * 1e6}


def _steps_ok(t, ph, v, level, ratio, tol, t0, a, t1):
    """every rising edge in [t0, t1] comes ratio input cycles after the one before,
    and [a, t1] holds as many edges as its input cycles call for, less one"""
    c = common.crossings(t, v, level, rising=True)
    c = c[(c >= t0) & (c <= t1)]
    need = np.floor((np.interp(t1, t, ph) - np.interp(a, t, ph)) / ratio) - 1
    if np.count_nonzero(c >= a) < need:
        return False
    dph = np.diff(np.interp(c, t, ph))
    return bool(np.all(np.abs(dph - ratio) <= tol))


def time_step(steps):
    """the transient's step, STEPS_A_CYCLE a cycle at the highest frequency of steps,
    rounded down to 0.5 ps"""
    f = max(s[0] for s in steps) * 1e9
    common.finite("divider steps", f)
    if not f > 0:
        raise common.BenchError(f"divider steps up to {f:.4g} Hz")
    return math.floor(2e12 / (STEPS_A_CYCLE * f)) / 2e12


def stepped(steps, name):
    """per step, true when every stage divides"""
    wd = common.workdir("divider")
    out = wd / f"{name}.txt"
    fp, ap, ip, bounds = step_pwls(steps)
    deck = common.render(BENCHES / "div_steps.sp", wd / f"{name}.sp",
                         TSTEP=f"{time_step(steps) * 1e12:g}p",
                         DIVCELLS=divcells(), FREQ_PWL=fp, AMP_PWL=ap, IREF_PWL=ip,
                         STEPS="; ".join(f"{f:g} GHz {a:g} V {i * 1e6:g} uA"
                                         for f, a, i in steps),
                         TSTOP=f"{bounds[-1][1] * 1e9:g}n", WRDATA=out.name)
    common.run(deck, expect=["sim_done"])
    t, (ph, d2, c0, q1, fb) = common.read_wrdata(out)
    if t[-1] < 0.999 * bounds[-1][1]:
        raise common.BenchError(f"{name}: transient stopped at {t[-1]:.4g} s")
    lv = common.vdd() / 2
    oks = []
    for k, (start, end) in enumerate(bounds):
        a = start + (T_SETTLE if k else 2e-9)
        # check Q1 and FB from the release on, since their edges are sparse, and FB
        # for 2 ns more for the divider's latency
        oks.append(_steps_ok(t, ph, d2, lv, 2, 0.5, a, a, end)
                   and _steps_ok(t, ph, c0, lv, 4, 1.0, a, a, end)
                   and _steps_ok(t, ph, q1, lv, 8, 1.0, 2e-9, a, end)
                   and _steps_ok(t, ph, fb, lv, 32, 1.5, 2e-9, a, end + 2e-9))
    return oks


def fmax():
    """highest of LEVELS_GHZ divided correctly with all lower ones"""
    oks = stepped([(f, AMP, 15e-6) for f in LEVELS_GHZ], "div_fmax")
    best = 0.0
    for f, ok in zip(LEVELS_GHZ, oks):
        if not ok:
            break
        best = f
    return {"div_fmax_ghz": best}


def span():
    oks = stepped(SPAN, "div_span")
    return {"div_span_ok": float(all(oks)), "div_span_fails": float(oks.count(False))}


def measure():
    r = latency()
    r.update(fmax())
    r.update(span())
    return r


def main():
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    try:
        for k, v in measure().items():
            common.say(k, v)
    except common.BenchError as e:
        common.fail(str(e))


if __name__ == "__main__":
    main()
