import math

import numpy as np

from . import common, dco

TREF = 10e-9
T0 = 5.025e-9          # 50 % point of the REF source's first rising edge
EDGE = 50e-12          # FB / FBB 0-to-100 % edge
SETUP = 0.3e-9         # the flop's master must see the latch before REF falls


def ref_edges(t, ref, n):
    """REF's first n rising and all falling crossings at the detector's pin. take them
    from the waveform, not the source's schedule, since REF passes through its driver"""
    v = common.vdd()
    rise = common.crossings(t, ref, v / 2, rising=True)
    fall = common.crossings(t, ref, v / 2, rising=False)
    if len(rise) < n:
        raise common.BenchError(f"REF rose {len(rise)} times, {n} edges wanted")
    rise = rise[:n]
    if n > 1 and np.max(np.abs(np.diff(rise) - TREF)) > 0.01 * TREF:
        raise common.BenchError("REF's rising edges are not 10 ns apart")
    return rise, fall


def _fall_after(fall, tr):
    f = fall[(fall > tr) & (fall < tr + TREF)]
    if len(f) != 1:
        raise common.BenchError(f"REF: {len(f)} falling edges after {tr:.6g} s")
    return f[0]


# bbpd sweeps
def _fb_pwl(dts, lag, v):
    """FB and FBB PWLs, cycle i rising dts[i-1] after the REF source's edge plus lag"""
    fb = [(0.0, 0.0)]
    for i, dt in enumerate(dts, start=1):
        tr = T0 + i * TREF + lag + dt
        tf = tr + TREF / 2
        fb += [(tr - EDGE / 2, 0.0), (tr + EDGE / 2, v), (tf - EDGE / 2, v),
               (tf + EDGE / 2, 0.0)]
    def txt(pts, inv):
        return "\n+ ".join(f"{t * 1e12:.6f}p {(v - y) if inv else y:.4f}" for t, y in pts)
    return txt(fb, False), txt(fb, True)


def bbpd_run(dts, tag, lag=0.0, tmax=5e-12):
    """per REF cycle its offset, pd, clean, resolution time and REF's lag, and the
    deck's figures, from one transient with one FB edge per cycle

    an extra first cycle at dt = 0 is not counted, since FB's first edge after the
    operating point decides differently
    """
    v = common.vdd()
    wd = common.workdir("det")
    fbp, fbbp = _fb_pwl([0.0] + list(dts), lag, v)
    n = len(dts) + 1
    tstop = T0 + (n + 1.6) * TREF
    out = wd / f"bbpd_{tag}.txt"
    if out.exists():
        out.unlink()
    deck = common.render(common.ROOT / "benches/bbpd_sweep.sp", wd / f"bbpd_{tag}.sp",
                         FBPWL=fbp, FBBPWL=fbbp, TSTOP=f"{tstop * 1e9:.4f}n",
                         TMAX=f"{tmax * 1e12:g}p",
                         OUT=out.name, VDD=v)
    figs = common.run(deck, expect=["bbpd_power_mw"])
    t, (ref, fb, fbb, om, op, q, pd) = common.read_wrdata(out)
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"bbpd_{tag}: transient stopped at {t[-1]:.4g} s")
    rise, fall = ref_edges(t, ref, n + 2)
    fbc = common.crossings(t, fb, v / 2, rising=True)
    res = []
    for i in range(2, n + 1):
        tr = rise[i]
        tfall = _fall_after(fall, tr)
        tnext = rise[i + 1]
        f = fbc[np.abs(fbc - tr) < TREF / 2]
        if len(f) != 1:
            raise common.BenchError(f"BBPD: {len(f)} FB rises near REF at {tr:.6g} s")
        dt = f[0] - tr
        # comparator resolution, the first time after REF's rise the outputs are
        # VDD/2 apart, since both fall together first
        w = (t > tr - 0.1e-9) & (t < tfall)
        k = common.crossings(t[w], np.abs(om[w] - op[w]), v / 2, rising=True)
        tres = (k[0] - tr) if len(k) else math.inf
        # PD from 1 ns after REF's fall to the next rise
        w2 = (t > tfall + 1e-9) & (t < tnext - 0.02e-9)
        p = pd[w2]
        hi = bool(np.all(p > 0.9 * v))
        lo_ = bool(np.all(p < 0.1 * v))
        clean = (tres < tfall - tr - SETUP) and (hi or lo_)
        # clock to PD, when PD changed
        c = np.concatenate([common.crossings(t, pd, v / 2, True),
                            common.crossings(t, pd, v / 2, False)])
        c = c[(c > tfall) & (c < tnext)]
        res.append(dict(dt=dt, pd=1 if hi else (0 if lo_ else None), clean=clean,
                        tres=tres, clk_to_pd=(c.min() - tfall) if len(c) else None,
                        high=tfall - tr, lag=tr - (T0 + i * TREF)))
    return res, figs


def _trip(res):
    """bracket of the flip from PD = 1 to PD = 0

    out-of-order clean decisions widen the bracket to the disordered probes, and a
    disorder wider than 0.05 ps fails
    """
    common.finite("BBPD: offsets", [r["dt"] for r in res])
    s = sorted(res, key=lambda r: r["dt"])
    ones = [r["dt"] for r in s if r["clean"] and r["pd"] == 1]
    zeros = [r["dt"] for r in s if r["clean"] and r["pd"] == 0]
    if not ones or not zeros:
        raise common.BenchError("BBPD: the sweep did not show both decisions")
    a, b = max(ones), min(zeros)
    if a >= b:
        if a - b > 0.05e-12:
            raise common.BenchError(f"BBPD: PD is not monotonic in dt over "
                                    f"{(a - b) * 1e12:.3f} ps")
        a, b = b, a
    return a, b


def _lag(res, near=None):
    """REF's mean lag behind its source, over the cycles at the offsets near"""
    sel = [r["lag"] for r in res if near is None or r["dt"] in near]
    return float(np.mean(sel))


def bbpd_measure():
    # REF's lag at the detector's pin, with FB's edges far off
    r0, _ = bbpd_run([TREF / 4], "lag")
    coarse = [x * 2.5e-12 for x in range(-8, 25)]
    r1, f1 = bbpd_run(coarse, "coarse", _lag(r0))
    a, b = _trip(r1)
    # widen by 0.4 ps, since REF's crossing at a 5 ps step sits up to 0.2 ps off the
    # one at 2 ps
    mid = list(np.linspace(a - 0.4e-12, b + 0.4e-12, 21))
    r2, _ = bbpd_run(mid, "mid", _lag(r1, (a, b)), tmax=2e-12)
    a, b = _trip(r2)
    fine = list(np.linspace(a - 0.005e-12, b + 0.005e-12, 21))
    r3, _ = bbpd_run(fine, "fine", _lag(r2, (a, b)), tmax=2e-12)
    a, b = _trip(r3)
    allr = r1 + r2 + r3
    off = 0.5 * (a + b)
    bad = [r["dt"] for r in allr if not r["clean"]]
    window = (max(bad) - min(bad) + (b - a)) if bad else (b - a)
    # resolution time against ln|dt - offset|, extrapolated to the flop's setup
    pts = [(math.log(abs(r["dt"] - off)), r["tres"]) for r in r2 + r3
           if r["clean"] and abs(r["dt"] - off) > 0.2 * (b - a)]
    x = np.array([p[0] for p in pts])
    y = np.array([p[1] for p in pts])
    if len(x) < 4 or np.ptp(x) < 1.0:
        raise common.BenchError("BBPD: too few probes near the trip to fit tau")
    slope, t0 = np.polyfit(x, y, 1)
    tau = -slope
    if tau <= 0:
        raise common.BenchError(f"BBPD: resolution time does not grow near the trip "
                                f"(tau = {tau})")
    tavail = float(np.mean([r["high"] for r in r2 + r3])) - SETUP
    meta = 2 * math.exp(-(tavail - t0) / tau)
    c2p = [r["clk_to_pd"] for r in allr if r["clk_to_pd"] is not None]
    if not c2p:
        raise common.BenchError("BBPD: PD never changed")
    return {"bbpd_offset_ps": off * 1e12, "bbpd_window_ps": window * 1e12,
            "bbpd_metastable_ps": meta * 1e12, "bbpd_tau_ps": tau * 1e12,
            "bbpd_tres_far_ps": min(r["tres"] for r in r1) * 1e12,
            "bbpd_clk_to_pd_ns": max(c2p) * 1e9, "bbpd_power_mw": f1["bbpd_power_mw"]}


# peak detector
F0 = 3.2e9


def target(k):
    """target differential peak (V) of AT code k"""
    return 0.50 + 0.05 * k


def _pwl(pts):
    return "\n+ ".join(f"{t * 1e9:.6f}n {y:.6f}" for t, y in pts)


def _at_pwls(segs, v):
    """PWLs of the four AT bits through segs of (start, code)"""
    out = []
    for bit in (3, 2, 1, 0):
        pts = []
        for j, (ts, k) in enumerate(segs):
            y = v if (k >> bit) & 1 else 0.0
            if j == 0:
                pts.append((0.0, y))
            else:
                pts += [(ts, pts[-1][1]), (ts + 50e-12, y)]
        out.append(_pwl(pts))
    return out


def pd_run(amp_pts, segs, ncyc, tag):
    v = common.vdd()
    wd = common.workdir("det")
    out = wd / f"peakdet_{tag}.txt"
    if out.exists():
        out.unlink()
    a3, a2, a1, a0 = _at_pwls(segs, v)
    tstop = T0 + (ncyc + 0.7) * TREF
    deck = common.render(common.ROOT / "benches/peakdet_trip.sp", wd / f"peakdet_{tag}.sp",
                         AMPPWL=_pwl(amp_pts), AT3PWL=a3, AT2PWL=a2, AT1PWL=a1,
                         AT0PWL=a0, TSTOP=f"{tstop * 1e9:.4f}n", OUT=out.name, VDD=v)
    figs = common.run(deck, expect=["pd_power_mw"])
    t, cols = common.read_wrdata(out)
    return t, cols, figs


def _ahi_at(t, ahi, tr, v):
    """AHI as the logic reads it at a REF edge, which must be at a rail"""
    x = float(np.interp(tr - 0.02e-9, t, ahi))
    if x > 0.9 * v:
        return 1
    if x < 0.1 * v:
        return 0
    raise common.BenchError(f"AHI at {x:.3f} V at the REF edge at {tr * 1e9:.3f} ns")


TRIP_CODES = (0, 8, 15)
# amplitude over target, one REF cycle each, rising
LEVELS = (0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20)


def trip_run(codes=TRIP_CODES, tag="trip"):
    """trip amplitude (V) per AT code, tank load and power

    the trip is where the mean of S - R over the last 1 ns before each REF edge
    crosses zero. AHI should agree with its sign wherever it is over 2 mV, the
    comparator's own share: wrong[k] counts the levels where it does not
    """
    ncod = 1 + len(LEVELS)
    pts, segs, lv = [(0.0, 0.75 * target(codes[0]))], [], []
    for j, k in enumerate(codes):
        n0 = j * ncod
        segs.append((T0 + n0 * TREF + 1e-9 if j else 0.0, k))
        a = target(k)
        ts = T0 + n0 * TREF + 1e-9
        if j:
            pts += [(ts, pts[-1][1]), (ts + 0.1e-9, 0.75 * a)]
        for m, f in enumerate(LEVELS):
            ts = T0 + (n0 + 1 + m) * TREF + 1e-9
            pts += [(ts, pts[-1][1]), (ts + 0.1e-9, f * a)]
            lv.append((k, f, n0 + 2 + m))        # decided at REF edge n0 + 2 + m
    ncyc = len(codes) * ncod + 2
    t, cols, figs = pd_run(pts, segs, ncyc, tag)
    ref, ahi, amp, s, r, itp, tp, gr = cols
    v = common.vdd()
    rise, _ = ref_edges(t, ref, ncyc + 1)
    trips, wrong = {}, {}
    for k in codes:
        x, y = [], []
        wrong[k] = 0
        for kk, f, n in lv:
            if kk != k:
                continue
            tr = rise[n]
            w = (t > tr - 1e-9) & (t <= tr)
            common.finite(f"AT={k}: S-R before REF at {tr:.4g} s", s[w] - r[w], n=2)
            d = float(np.mean(s[w] - r[w]))
            got = _ahi_at(t, ahi, rise[n + 1], v)
            if abs(d) > 2e-3 and got != (d > 0):
                wrong[k] += 1
                common.note(f"AT={k}: AHI={got} with S-R = {d * 1e3:.1f} mV "
                            f"at {f:.2f} of the target")
            x.append(f * target(k))
            y.append(d)
        x, y = np.array(x), np.array(y)
        up = np.nonzero((y[:-1] <= 0) & (y[1:] > 0))[0]
        if len(up) != 1:
            raise common.BenchError(f"AT={k}: S-R does not cross zero once within "
                                    f"{LEVELS[0]} to {LEVELS[-1]} of the target: {y}")
        i = up[0]
        trips[k] = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    # tank load at TP over 16 periods, at the second code's target
    k1 = codes[1] if len(codes) > 1 else codes[0]
    n = [n for kk, f, n in lv if kk == k1 and abs(f - 1.0) < 1e-9][0]
    t0 = rise[n - 1] + 3e-9
    tt = t0 + np.arange(0, 16 * 64) / (64 * F0)
    i_ = np.interp(tt, t, itp)
    vp = 0.5 * target(k1)
    w = 2 * np.pi * F0
    i_s = 2 * np.mean(i_ * np.sin(w * tt))
    i_c = 2 * np.mean(i_ * np.cos(w * tt))
    load = {"pd_tank_cap_ff": i_c / (w * vp) * 1e15,
            "pd_tank_rpar_kohm": (vp / i_s / 1e3) if i_s > 0 else math.inf}
    return trips, load, figs, wrong


def setup_run(acen=0.9):
    """AHI setup figures at the corner's trip, and ahi_wrong, the edges whose AHI
    disagrees with the amplitude"""
    wd = common.workdir("det")
    out = wd / "peakdet_setup.txt"
    if out.exists():
        out.unlink()
    text = (common.ROOT / "benches/peakdet_setup.sp").read_text()
    if ".param acen=0.9\n" not in text:
        raise common.BenchError("peakdet_setup.sp: no '.param acen=0.9' line to set")
    tmpl = wd / "peakdet_setup.tmpl"
    tmpl.write_text(text.replace(".param acen=0.9\n", f".param acen={acen:.5f}\n"))
    deck = common.render(tmpl, wd / "peakdet_setup.sp")
    figs = common.run(deck, expect=["ahi_setup_ns", "ahi_flips", "ahi_bad"])
    if figs["ahi_bad"] != 0 or figs["ahi_flips"] < 4:
        raise common.BenchError(f"AHI setup deck: AHI off a rail at {figs['ahi_bad']:.0f} "
                                f"edges, {figs['ahi_flips']:.0f} changes")
    t, (ref, ahi, amp, s, r) = common.read_wrdata(out)
    v = common.vdd()
    rise, _ = ref_edges(t, ref, 15)
    wrong = 0
    for n in range(3, 15):
        want = 1 if float(np.interp(rise[n - 1], t, amp)) > acen else 0
        wrong += _ahi_at(t, ahi, rise[n], v) != want
    return {"ahi_setup_ns": figs["ahi_setup_ns"], "ahi_flips": figs["ahi_flips"],
            "ahi_wrong": wrong}


def supply_run():
    """target tap offset at the corner's supply and its move from 1.80 V"""
    wd = common.workdir("det")
    deck = common.render(common.ROOT / "benches/peakdet_supply.sp",
                         wd / "peakdet_supply.sp")
    return common.run(deck, expect=["pd_supply_term_pct", "pd_tap8_offset_v"])


def dac_half_step_pct(code):
    # the amplitude is current-limited there, so one step moves it by 1/code
    if code < 1:
        raise common.BenchError(f"tail code {code}: no current-limited amplitude")
    return 50.0 / code


def peakdet_measure():
    trips, load, figs, wrong = trip_run()
    err = {k: (a / target(k) - 1) * 100 for k, a in trips.items()}
    f = {"pd_trip_wrong": sum(wrong.values()),
         "pd_trip_err_pct": err[8],
         "pd_trip_err_max_pct": max(err.values(), key=abs),
         "pd_trip_err_at0_pct": err[0], "pd_trip_err_at15_pct": err[15],
         "pd_trip_v_at8": trips[8], "pd_power_mw": figs["pd_power_mw"]}
    f.update(load)
    f["pd_target_err_pct"] = err[8]
    f.update(supply_run())
    f["dac_half_step_pct"] = dac_half_step_pct(dco.TAIL_DEFAULT)
    f.update(setup_run(trips[8]))
    return f


def measure():
    figs = bbpd_measure()
    figs.update(peakdet_measure())
    return figs


def main():
    for k, v in measure().items():
        common.say(k, v)
