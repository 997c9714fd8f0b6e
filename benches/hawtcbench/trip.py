import numpy as np

from . import common

# the tank is an ideal 3.2 GHz source, so FB's period is exactly T_REF and each REF
# cycle can carry its own offset
T_REF = 10e-9
EDGE = 50e-12
T_RSTN = 3e-9
T_FIRST = 5e-9
T_PHASE = T_RSTN + 1.5 * T_REF   # the phase run ends after FB's first rise
TMAX = 5e-12
N_SETTLE = 2
SPAN = 20e-12
N_HALVE = 7
DISORDER_PS = 0.5


def _pwl(edges, vdd):
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e - EDGE / 2, 0.0), (e + EDGE / 2, vdd),
                (e + T_REF / 2 - EDGE / 2, vdd), (e + T_REF / 2 + EDGE / 2, 0.0)]
    return "\n+ ".join(f"{t:.9g} {v:.4g}" for t, v in pts)


def _run(tag, cells_path, edges, amp, vct, tstop, search="run"):
    vdd = common.vdd()
    wd = common.workdir("trip")
    out = wd / f"trip_{tag}.dat"
    if out.exists():
        out.unlink()
    deck = common.render(
        common.ROOT / "benches/bbpd_trip.sp", wd / f"trip_{tag}.sp",
        CELLS=str(cells_path), VCT=f"{vct:.5g}", AMP=f"{amp / 2:.5g}",
        T_RSTN=f"{T_RSTN:.6g}", T_RSTN1=f"{T_RSTN + EDGE:.6g}",
        REF_PWL=_pwl(edges, vdd), TMAX=f"{TMAX:.4g}", TSTOP=f"{tstop:.9g}",
        OUT=out.name, Q1=f"{vdd:.4g}", Q1B=f"{vdd - 0.4:.4g}", SEARCH=search)
    common.run(deck, expect=["trip_tstop"])
    t, (ref, fb, pd) = common.read_wrdata(out)
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"trip_{tag}: transient stopped at {t[-1]:.4g} s")
    return t, ref, fb, pd


def _cycles(t, ref, fb, pd, edges, first):
    """offset, PD and REF's crossing of each REF edge from index first on"""
    vdd = common.vdd()
    rc = common.crossings(t, ref, vdd / 2)
    fc = common.crossings(t, fb, vdd / 2)
    out = []
    for e in edges[first:]:
        r = rc[np.abs(rc - e) < 1e-9]
        if len(r) != 1:
            raise common.BenchError(f"trip: REF edge near {e:.6g} s not found")
        f = fc[np.abs(fc - r[0]) < T_REF / 2]
        if len(f) != 1:
            raise common.BenchError(f"trip: {len(f)} FB rises near REF at {r[0]:.6g} s")
        p = float(np.interp(r[0] + 0.75 * T_REF, t, pd))
        if 0.1 * vdd < p < 0.9 * vdd:
            raise common.BenchError(f"trip: PD at {p:.3f} V, not at a rail, after "
                                    f"REF at {r[0]:.6g} s")
        out.append((f[0] - r[0], int(p > vdd / 2), r[0]))
    return out


def bracket(points):
    """largest offset with PD = 1 and smallest with PD = 0

    decisions out of order within DISORDER_PS give the disordered span instead
    """
    common.finite("trip: offsets", [x for x, _ in points], n=0)
    if any(p not in (0, 1) for _, p in points):
        raise common.BenchError("trip: a decision that is not 0 or 1")
    ones = [x for x, p in points if p == 1]
    zeros = [x for x, p in points if p == 0]
    if not ones or not zeros:
        raise common.BenchError("trip: the sweep did not show both decisions")
    a, b = max(ones), min(zeros)
    if a > b:
        if (a - b) * 1e12 > DISORDER_PS:
            raise common.BenchError(f"trip: PD out of order over {(a - b) * 1e12:.3f} ps")
        a, b = b, a
    return a, b


def delays(decisions):
    """REF delays of the search, edge by edge, after the given decisions

    a later REF lowers FB - REF, so PD = 1 keeps the lower half of the delays. the
    search ends one cell past each end of the last span, the far end first, so each
    end is tried again after a decision of the other sign.
    """
    if any(p not in (0, 1) for p in decisions):
        raise common.BenchError("trip: a decision that is not 0 or 1")
    lo, hi = -SPAN, SPAN
    out = []
    for k in range(N_HALVE):
        dt = 0.5 * (lo + hi)
        out.append(dt)
        if k >= len(decisions):
            return out
        lo, hi = (lo, dt) if decisions[k] else (dt, hi)
    w = hi - lo
    out += [lo - w, hi + w] if decisions[N_HALVE - 1] else [hi + w, lo - w]
    return out


def search_control(edges):
    """the deck's control lines: REF's delay set in each low phase from the decision
    PD holds, as delays() gives it"""
    vm = common.vdd() / 2
    lines = [f"let trip_lo = {-SPAN:.6g}", f"let trip_hi = {SPAN:.6g}",
             f"stop when time > {edges[N_SETTLE - 1] + 0.75 * T_REF:.9g}", "run"]

    def resume(k):
        lines.extend(["delete all", f"stop when time > {edges[k] + 0.75 * T_REF:.9g}",
                      "resume", "let trip_pd = v(pd)[length(time) - 1]"])

    for k in range(N_HALVE):
        if k:
            lines.extend([f"if trip_pd > {vm:.4g}", "let trip_hi = trip_dt", "else",
                          "let trip_lo = trip_dt", "end"])
        lines.extend(["let trip_dt = (trip_lo + trip_hi) / 2",
                      "alter @vrefs[td] = trip_dt"])
        resume(N_SETTLE + k)
    lines.extend([f"if trip_pd > {vm:.4g}", "let trip_hi = trip_dt",
                  "let trip_w = trip_hi - trip_lo", "let trip_dt = trip_lo - trip_w",
                  "let trip_next = trip_hi + trip_w", "else", "let trip_lo = trip_dt",
                  "let trip_w = trip_hi - trip_lo", "let trip_dt = trip_hi + trip_w",
                  "let trip_next = trip_lo - trip_w", "end", "alter @vrefs[td] = trip_dt"])
    resume(N_SETTLE + N_HALVE)
    lines.extend(["alter @vrefs[td] = trip_next", "delete all", "resume"])
    return "\n".join(lines)


def measure(cells_path, amp, vct):
    """trip and the width of its last bracket, in seconds"""
    t, ref, fb, pd = _run("phase", cells_path, [T_FIRST], amp, vct, T_PHASE)
    vdd = common.vdd()
    fc = common.crossings(t, fb, vdd / 2)
    fc = fc[fc > T_RSTN]
    rc = common.crossings(t, ref, vdd / 2)
    if len(fc) == 0 or len(rc) == 0:
        raise common.BenchError("trip: FB or REF never rose in the phase run")
    driver = rc[0] - T_FIRST
    phase = (fc[0] - driver) % T_REF
    n = N_SETTLE + N_HALVE + 2
    edges = [phase + k * T_REF for k in range(1, n + 1)]

    t, ref, fb, pd = _run("search", cells_path, edges, amp, vct,
                          edges[-1] + 0.8 * T_REF, search_control(edges))
    cyc = _cycles(t, ref, fb, pd, edges, N_SETTLE - 1)
    r0 = cyc[0][2] - edges[N_SETTLE - 1]
    pts = [(x, p) for x, p, _ in cyc[1:]]
    seen = [r - e - r0 for (_, _, r), e in zip(cyc[1:], edges[N_SETTLE:])]
    want = delays([p for _, p in pts])
    if len(want) != len(seen) or max(abs(a - b) for a, b in zip(seen, want)) > 0.05e-12:
        raise common.BenchError(
            "trip: REF delays " + " ".join(f"{d * 1e12:.3f}" for d in seen) +
            " ps are not the search's " + " ".join(f"{d * 1e12:.3f}" for d in want))
    a, b = bracket(pts)
    return 0.5 * (a + b), b - a
