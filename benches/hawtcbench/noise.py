import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from hawtcbench import common, dco, detectors, divider  # noqa: E402
else:
    from . import common, dco, detectors, divider

BENCHES = Path(__file__).resolve().parents[1]
F_NOM = 3.2e9
T_REF = 10e-9
TSTEP = 5e-12
F_FLICKER = 1e6            # flicker read here, carried as 1/f from it

# kick size, 60 fC being about 4 % of q_max and 8 ps against a 312 ps cycle
KICK_EDGE = 2e-12
KICK_FLAT = 6e-12
KICK_Q = 60e-15
KICK_GAP = 3               # cycles between kicks
T_FIRST = 5e-9
T_QUIET = 2.5e-9           # after the last kick, for its tail and the bias points
START_I = 12e-3            # 1.2 pC in 100 ps, near the tank's charge at 0.9 V
N_KICKS = {"classc": 24, "classb": 20, "classc_matched": 20}
N_PHASES = 32
N_HARM = 5
DEG_DRIFT = 5

# fit masks around kicks and REF edges
MASK_KICK = 8e-12
MASK_REF = (-20e-12, 150e-12)

# quiet windows after the kicks: base, tail step, gate offset, base again. each starts
# a REF period after the one before, so the REF pattern adds one mean to all four
T_STEP = 10e-9
T_SETTLE = 4e-9
TAIL_STEP = 4              # codes
GATE_OFFSET = 0.04         # V in series with one pair side's gate


def classes(codes):
    """both classes at the coarse band and fine code of `codes` ({cc, cf})"""
    base = dict(dco.CENTRE, cc=codes["cc"], cf=codes["cf"])
    return {"classc": dict(base, tail=dco.TAIL_DEFAULT, classb=0),
            "classb": dict(base, tail=dco.TAIL_CLASSB, classb=1)}


# kick schedule
def kick_times(n, t_first=T_FIRST, gap=KICK_GAP, period=1 / F_NOM):
    """kick centroids (s), in golden-ratio phase steps so that phase does not follow
    kick order"""
    frac = (np.arange(n) * 0.6180339887) % 1.0
    return t_first + (np.arange(n) * gap + frac) * period


def kick_charges(n, q=KICK_Q):
    """alternate the sign, since a train of one sign ramps the phase like a frequency
    offset and the fit would lose the ISF's mean"""
    return q * (1.0 - 2.0 * (np.arange(n) % 2))


def kick_pwl(times, q, edge=KICK_EDGE, flat=KICK_FLAT):
    qs = np.broadcast_to(np.asarray(q, float), np.shape(times))
    pts = [(0.0, 0.0)]
    for t, qk in zip(times, qs):
        amp = qk / (edge + flat)
        t0 = t - edge - flat / 2
        pts += [(t0, 0.0), (t0 + edge, amp), (t0 + edge + flat, amp),
                (t0 + 2 * edge + flat, 0.0)]
    return " ".join(f"{t:.6e} {i:.6g}" for t, i in pts)


# impulse sensitivity from one transient
def high_time(c, rise, fall):
    """time (s) REF has spent high before each instant of c"""
    out = np.zeros_like(c)
    for r in rise:
        after = fall[fall > r]
        f = after[0] if len(after) else np.inf
        out += np.clip(np.minimum(c, f) - r, 0.0, None)
    return out


def _columns(n, c, kick_t, kick_x, kick_w, rise, fall, tau, deg):
    s = (n - n.mean()) / max(1.0, 0.5 * np.ptp(n))
    cols = [s ** k for k in range(deg + 1)]
    # alternating term, since the divide-by-2 loads alternate cycles differently
    cols.append(1.0 - 2.0 * (n % 2))
    cols += [(c > tj).astype(float) for tj in kick_t]
    tails = np.array([np.where(c > tj, 1 - np.exp(-(c - tj) / tau), 0.0)
                      for tj in kick_t])
    for w in _tail_basis(kick_x):
        cols.append((w * kick_w) @ tails)
    for edges in (rise, fall):
        cols.append(sum((c > e).astype(float) for e in edges) if len(edges) else 0 * c)
        cols.append(sum(np.where(c > e, 1 - np.exp(-(c - e) / tau), 0.0)
                        for e in edges) if len(edges) else 0 * c)
    cols.append(high_time(c, rise, fall) * 1e9)
    return np.array(cols).T


def _tail_basis(x):
    """phase functions of a kick's slow part"""
    return [np.ones_like(x), np.cos(x), np.sin(x), np.cos(2 * x), np.sin(2 * x)]


def isf_fit(cross, kick_t, kick_q, rise, fall, f0, q_max, deg=DEG_DRIFT,
            tau_range=(0.1e-9, 5e-9)):
    """per-kick phase shift from the rising zero crossings of one transient

    the crossings fit a polynomial drift, a step and a slow part of time constant tau
    at each kick and each REF edge, and a frequency offset while REF is high. returns
    the kicks' phases x (rad from the rising crossing of TP - TN), the ISF samples
    gamma = phase advance x q_max / q, the REF terms and the residual (s)
    """
    c = np.asarray(cross, float)
    kick_t = np.asarray(kick_t, float)
    kick_q = np.broadcast_to(np.asarray(kick_q, float), kick_t.shape)
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(kick_t))):
        raise common.BenchError("ISF: crossings or kick times are not finite")
    common.finite("ISF: REF edges", rise, fall, n=0)
    common.finite("ISF: charges, frequency and charge swing", kick_q, f0, q_max)
    if not (f0 > 0 and q_max > 0):
        raise common.BenchError(f"ISF: frequency {f0} Hz, charge swing {q_max} C")
    if len(kick_t) < 20:
        raise common.BenchError(f"ISF: {len(kick_t)} kicks, at least 20 needed")
    if len(c) < 8 or c[0] > kick_t[0] - 1e-9 or c[-1] < kick_t[-1] + 1.5e-9:
        raise common.BenchError("ISF: the waveform does not cover the kicks and "
                                "1.5 ns after the last one")
    # check periods near the kicks only, since the start-up kick leaves crossings of its own
    per = np.diff(c[c > kick_t[0] - 2e-9])
    if np.any(np.abs(per / np.median(per) - 1) > 0.2):
        raise common.BenchError("ISF: a crossing is missing or doubled")
    # phase from the crossing and period before the kick, since the kick moves the next one
    x = np.empty(len(kick_t))
    for j, tj in enumerate(kick_t):
        k = np.searchsorted(c, tj) - 1
        x[j] = 2 * np.pi * (tj - c[k]) / (c[k] - c[k - 1])
    gaps = np.diff(np.sort(np.concatenate([x, [x.min() + 2 * np.pi]])))
    if gaps.max() > 2 * np.pi / 5:
        raise common.BenchError("ISF: the kicks leave a fifth of the cycle uncovered")

    # fit window and masks
    n_all = np.arange(len(c), dtype=float)
    keep = c > kick_t[0] - 1e-9
    for tj in kick_t:
        keep &= np.abs(c - tj) > MASK_KICK
    for e in np.concatenate([rise, fall]):
        keep &= ~((c > e + MASK_REF[0]) & (c < e + MASK_REF[1]))
    n, cc = n_all[keep], c[keep]
    y = (cc - cc[0]) * 1e12
    rise = rise[(rise > cc[0]) & (rise < cc[-1])]
    fall = fall[(fall > cc[0]) & (fall < cc[-1])]

    # a kick's slow part scales with its charge
    qn = kick_q / np.max(np.abs(kick_q))

    def solve(tau):
        a = _columns(n, cc, kick_t, x, qn, rise, fall, tau, deg)
        p, *_ = np.linalg.lstsq(a, y, rcond=None)
        r = y - a @ p
        return float(r @ r), p, r

    # golden search of tau
    lo, hi = math.log(tau_range[0]), math.log(tau_range[1])
    g = (math.sqrt(5) - 1) / 2
    a1, a2 = hi - g * (hi - lo), lo + g * (hi - lo)
    f1, f2 = solve(math.exp(a1))[0], solve(math.exp(a2))[0]
    for _ in range(30):
        if f1 < f2:
            hi, a2, f2 = a2, a1, f1
            a1 = hi - g * (hi - lo)
            f1 = solve(math.exp(a1))[0]
        else:
            lo, a1, f1 = a1, a2, f2
            a2 = lo + g * (hi - lo)
            f2 = solve(math.exp(a2))[0]
    tau = math.exp(0.5 * (lo + hi))
    ssr, p, r = solve(tau)
    nk = len(kick_t)
    i0 = deg + 2
    step = p[i0:i0 + nk]
    beta = p[i0 + nk:i0 + nk + 5]
    slow = (np.array(_tail_basis(x)).T @ beta) * qn
    rr, rs, fr, fs, dh = p[i0 + nk + 5:i0 + nk + 10]
    shift = (step + slow) * 1e-12                      # crossing delay, s
    gamma = -shift * 2 * np.pi * f0 * q_max / kick_q
    if np.corrcoef(gamma, np.cos(x))[0, 1] < 0.5:
        raise common.BenchError("ISF: the kicks' phase shifts do not follow the "
                                "waveform's slope (kick sign or phase swapped)")
    return dict(x=x, gamma=gamma, shift_s=shift, slow_s=slow * 1e-12, tau_s=tau,
                resid_s=float(np.sqrt(ssr / len(y))) * 1e-12,
                ref_rise_ps=(rr, rs), ref_fall_ps=(fr, fs), ref_high_ps_per_ns=dh,
                n_cross=int(len(y)))


def ref_pattern(fit, t_high, f0, t_ref=T_REF, f_ref=None):
    """peak-to-peak and fundamental (s), phase amplitude (rad), FM deviation (Hz) and
    spur (dBc) of the REF period's phase pattern"""
    f_ref = f_ref or 1 / t_ref
    common.finite("REF pattern", fit["tau_s"], fit["ref_rise_ps"], fit["ref_fall_ps"],
                  fit["ref_high_ps_per_ns"], t_high, f0, t_ref, f_ref)
    if not 0 < t_high < t_ref:
        raise common.BenchError(f"REF pattern: high for {t_high:.4g} s of {t_ref:.4g} s")
    tau = fit["tau_s"]
    rr, rs = fit["ref_rise_ps"]
    fr, fs = fit["ref_fall_ps"]
    dh = fit["ref_high_ps_per_ns"]
    t = np.linspace(0, t_ref, 2000, endpoint=False)
    p = rr + rs * (1 - np.exp(-t / tau)) + dh * np.minimum(t, t_high) * 1e9
    up = t > t_high
    p = p + np.where(up, fr + fs * (1 - np.exp(-(t - t_high) / tau)), 0.0)
    total = rr + rs + fr + fs + dh * t_high * 1e9
    p = (p - total * t / t_ref) * 1e-12
    amp = 2 * abs(np.mean(p * np.exp(-2j * np.pi * t / t_ref)))
    phi1 = 2 * np.pi * f0 * amp
    return dict(pp_s=float(np.ptp(p)), fund_s=float(amp), phi1_rad=float(phi1),
                dev_hz=float(phi1 * f_ref),
                spur_dbc=float(20 * math.log10(max(phi1, 1e-30) / 2)))


# ISF and noise arithmetic
def fourier_fit(x, y, nh=N_HARM):
    """least-squares coefficients a0, a1, b1, a2, b2 ... of y(x)"""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise common.BenchError(f"ISF: phases {x.shape} against samples {y.shape}")
    common.finite("ISF samples", x, y, n=0)
    if len(x) < 2 * nh + 1 + 4:
        raise common.BenchError(f"ISF: {len(x)} samples for {nh} harmonics")
    a = _fourier_rows(x, nh)
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return coef


def _fourier_rows(x, nh):
    cols = [np.ones_like(x)]
    for h in range(1, nh + 1):
        cols += [np.cos(h * x), np.sin(h * x)]
    return np.array(cols).T


def fourier_eval(coef, x):
    nh = (len(coef) - 1) // 2
    return _fourier_rows(np.asarray(x, float), nh) @ coef


def gamma_stats(coef):
    """rms and mean of the ISF over the cycle"""
    common.finite("ISF coefficients", coef, n=3)
    if len(coef) % 2 == 0:
        raise common.BenchError(f"ISF: {len(coef)} coefficients, not a0 and pairs")
    rms = math.sqrt(coef[0] ** 2 + 0.5 * float(np.sum(np.asarray(coef[1:]) ** 2)))
    return rms, float(coef[0])


def source_terms(q_max, g, s_white, s_flicker, baseband=False):
    """one source's share of L(df) = 10 log(white_c / df^2 + flicker_c / df^3)

    g is its ISF per unit current at equally spaced phases, s_white its one-sided white
    PSD (A^2/Hz) and s_flicker its flicker PSD at F_FLICKER. a baseband source (the tail)
    reaches the tank only through the mean of g
    """
    g = np.asarray(g, float)
    common.finite("noise source: charge swing", q_max)
    if not q_max > 0 or g.size == 0:
        raise common.BenchError(f"noise source: charge swing {q_max} C, {g.size} phases")
    sw = np.broadcast_to(np.asarray(s_white, float), g.shape)
    sf = np.broadcast_to(np.asarray(s_flicker, float), g.shape)
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(sw)) and
            np.all(np.isfinite(sf))):
        raise common.BenchError("noise source: ISF or PSD not finite")
    if np.any(sw < 0) or np.any(sf < 0):
        raise common.BenchError("noise source: negative PSD")
    k = 1 / (8 * math.pi ** 2 * q_max ** 2)
    if baseband:
        white = k * float(np.mean(g * np.sqrt(sw))) ** 2
    else:
        white = k * float(np.mean(g ** 2 * sw))
    flicker = k * float(np.mean(g * np.sqrt(sf * F_FLICKER))) ** 2
    smax = float(sw.max())
    geff = math.sqrt(float(np.mean(g ** 2 * sw)) / smax) if smax > 0 else 0.0
    return dict(white_c=white, flicker_c=flicker, gamma_eff_rms=geff)


def step_change(first, last, stepped, k, n=3):
    """change of a quantity in window k of n + 1 equally spaced windows, from the line
    through the unstepped first and last windows, which takes out a linear drift"""
    common.finite("step change", first, last, stepped)
    if not 0 < k < n:
        raise common.BenchError(f"step change: window {k} not between 0 and {n}")
    return float(stepped - (first + (last - first) * k / n))


def window_frequency(cross, t0, t1):
    """mean frequency (Hz) over the whole cycles of rising crossings in [t0, t1]"""
    c = np.asarray(cross, float)
    common.finite("window frequency", t0, t1)
    c = c[np.isfinite(c) & (c >= t0) & (c <= t1)]
    if len(c) < 8:
        raise common.BenchError(f"window frequency: {len(c)} crossings between "
                                f"{t0:.4g} and {t1:.4g} s")
    return (len(c) - 1) / (c[-1] - c[0]), c[0], c[-1]


def pushing(cross, t, i_pair, windows, d_gate=GATE_OFFSET):
    """tail pushing (Hz/A) and gate pushing (Hz/V) from four quiet windows: base, tail
    step, gate offset, base. the tail current is the pair's mean current over each
    window's whole cycles"""
    t, i_pair = np.asarray(t, float), np.asarray(i_pair, float)
    common.finite("pushing: pair current", t, i_pair, n=2)
    common.finite("pushing: gate offset", d_gate)
    if len(windows) != 4 or d_gate == 0:
        raise common.BenchError(f"pushing: {len(windows)} windows, offset {d_gate} V")
    f, i = [], []
    for t0, t1 in windows:
        fk, c0, c1 = window_frequency(cross, t0, t1)
        m = (t >= c0) & (t <= c1)
        if m.sum() < 2:
            raise common.BenchError(f"pushing: no current samples in {c0:.4g} to "
                                    f"{c1:.4g} s")
        f.append(fk)
        i.append(np.trapezoid(i_pair[m], t[m]) / (t[m][-1] - t[m][0]))
    di = step_change(i[0], i[3], i[1], 1)
    if not abs(di) > 1e-6:
        raise common.BenchError(f"pushing: the tail step moved the pair's current by "
                                f"{di:.3g} A")
    return dict(k_tail=step_change(f[0], f[3], f[1], 1) / di,
                k_gate=step_change(f[0], f[3], f[2], 2) / d_gate,
                d_tail_a=di, f_windows=f, i_windows=i)


def baseband_terms(k, s_white, s_flicker):
    """white_c and flicker_c of a baseband source of PSD s_white + s_flicker F_FLICKER / f
    that moves the frequency by k per unit, L(df) = k^2 S(df) / (2 df^2)"""
    common.finite("baseband source", k, s_white, s_flicker)
    if s_white < 0 or s_flicker < 0:
        raise common.BenchError("baseband source: negative PSD")
    return dict(white_c=0.5 * k ** 2 * s_white,
                flicker_c=0.5 * k ** 2 * s_flicker * F_FLICKER)


def gate_density(s_drain, gm):
    """a side's drain noise referred to its gate (V^2/Hz), sum S over sum gm^2 across
    the cycle's phases, which weights the phases where the side conducts"""
    s, g = np.asarray(s_drain, float), np.asarray(gm, float)
    if s.shape != g.shape or s.size == 0:
        raise common.BenchError(f"gate density: {s.shape} PSDs against {g.shape} gm")
    common.finite("gate density", s, g, n=0)
    if np.any(s < 0):
        raise common.BenchError("gate density: negative PSD")
    g2 = float(np.sum(g ** 2))
    if not g2 > 0:
        raise common.BenchError("gate density: the side never conducts")
    return float(np.sum(s)) / g2


def l_dbc(white_c, flicker_c, df):
    common.finite("phase noise", white_c, flicker_c, df)
    if not df > 0:
        raise common.BenchError(f"phase noise at {df} Hz")
    v = white_c / df ** 2 + flicker_c / df ** 3
    if not v > 0:
        raise common.BenchError("phase noise: no noise")
    return 10 * math.log10(v)


def fom(l_dbc_1m, f0, p_w, df=1e6):
    common.finite("FoM", l_dbc_1m, f0, p_w, df)
    if not (f0 > 0 and df > 0):
        raise common.BenchError(f"FoM: carrier {f0} Hz, offset {df} Hz")
    if not p_w > 0:
        raise common.BenchError("FoM: power not positive")
    return -l_dbc_1m + 20 * math.log10(f0 / df) - 10 * math.log10(p_w / 1e-3)


# netlist and noise files
def subckt_devices(text, name):
    """kit devices of one subcircuit as (instance, nodes, model, params)"""
    lines, out, inside = [], [], False
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    for s in lines:
        w = s.split()
        low = [t.lower() for t in w]
        if low[0] == ".subckt":
            inside = low[1] == name.lower()
        elif low[0] == ".ends":
            inside = False
        elif inside and low[0].startswith("x"):
            k = next((i for i, t in enumerate(low) if t.startswith("sky130_fd_pr__")), None)
            if k is not None:
                out.append((w[0], low[1:k], low[k], " ".join(w[k + 1:])))
    return out


def read_raw(path):
    """real vectors of an ascii raw file by name"""
    path = Path(path)
    if not path.exists():
        raise common.BenchError(f"noise file {path} was not written")
    lines = path.read_text().splitlines()
    try:
        nv = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npt = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        i = lines.index("Variables:")
        names = [lines[i + 1 + k].split()[1] for k in range(nv)]
        j = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as e:
        raise common.BenchError(f"{path}: not an ascii raw file") from e
    vals = " ".join(lines[j + 1:]).split()
    nums = []
    for k, t in enumerate(vals):
        if k % (nv + 1) == 0:
            continue
        nums.append(float(t.split(",")[0]))
    if len(nums) != nv * npt:
        raise common.BenchError(f"{path}: {len(nums)} values, {nv * npt} expected")
    a = np.array(nums).reshape(npt, nv)
    if not np.all(np.isfinite(a)):
        raise common.BenchError(f"{path}: values not finite")
    return {n.lower(): a[:, k] for k, n in enumerate(names)}


SUFFIX = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|"
                    r"rg|rs|shot|flicker)$")


def device_noise(vecs):
    """output noise per device as {device: (total^2, flicker^2)} per point"""
    out = {}
    for n, v in vecs.items():
        if not n.startswith("onoise") or n == "onoise_spectrum" or SUFFIX.search(n):
            continue
        dev = n[len("onoise") + 1:]
        fl = vecs.get(f"{n}.1overf", vecs.get(f"{n}_1overf", np.zeros_like(v)))
        out[dev] = (v ** 2, fl ** 2)
    if not out:
        raise common.BenchError("noise file holds no device contributions")
    return out


# DCO decks
def _wd():
    return common.workdir("noise")


def _run_deck(template, name, expect=(), **subs):
    deck = common.render(BENCHES / template, _wd() / f"{name}.sp", **subs)
    return common.run(deck, expect=expect)


def tank(codes):
    """tank with the tail off, its differential capacitance (F) near F_NOM and each
    device group's Norton noise PSD (A^2/Hz) across TP - TN"""
    inc, has_bias = dco._includes()
    p = dco._norm(dict(codes, tail=0, classb=0))
    out = _wd() / "dco_tank_noise.raw"
    if out.exists():
        out.unlink()
    figs = _run_deck("dco_tank_noise.sp", "dco_tank_noise", expect=["tank_c"],
                     INCLUDES=inc, BIAS=dco._bias(has_bias), DCOPORTS=dco._ports(),
                     SOURCES=dco._sources([p], [(0, 0, 1)], common.vdd()),
                     FLO=f"{0.99 * F_NOM:.6g}", FHI=f"{1.01 * F_NOM:.6g}",
                     F0=f"{F_NOM:.6g}", OUT=out.name)
    v = read_raw(out)
    z = float(v["onoise_spectrum"][0] / v["inoise_spectrum"][0])
    groups = {"coil": 0.0, "bias_resistors": 0.0, "tank_loads": 0.0}
    for dev, (tot, _) in device_noise(v).items():
        s = float(tot[0]) / z ** 2
        if "xcoil" in dev:
            groups["coil"] += s
        elif "xcore.xrg" in dev:
            groups["bias_resistors"] += s
        else:
            groups["tank_loads"] += s
    if not figs["tank_c"] > 0:
        raise common.BenchError(f"tank capacitance {figs['tank_c']}")
    return figs["tank_c"], groups, z


def tail_noise(p):
    """white and flicker PSD (A^2/Hz) of the tail current at F_FLICKER, the tank nodes
    held at the centre tap"""
    inc, has_bias = dco._includes()
    p = dco._norm(p)
    out = _wd() / f"dco_tail_noise_{p['tail']}_{p['classb']}.raw"
    if out.exists():
        out.unlink()
    tl = " ".join(f"tail[{i}]" for i in range(5, -1, -1))
    _run_deck("dco_tail_noise.sp", out.stem, INCLUDES=inc, BIAS=dco._bias(has_bias),
              VCT="1.3", TAILPORTS=tl,
              SOURCES=dco._sources([p], [(0, 0, 1)], common.vdd()), OUT=out.name)
    v = read_raw(out)
    k = int(np.argmin(np.abs(v["frequency"] - F_FLICKER)))
    total = float(v["onoise_spectrum"][k] ** 2)
    flick = sum(float(fl[k]) for _, fl in device_noise(v).values())
    return max(total - flick, 0.0), flick


def pair_devices():
    if "SIGNOFF_NETLIST" in os.environ:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = (common.ROOT / "circuits/hawtc_dco_core.sp").read_text()
    devs = subckt_devices(text, "hawtc_dco_core")
    pair = [d for d in devs if d[1][0] in ("tp", "tn") and d[1][1] in ("gp", "gn")
            and d[1][2] == "tail" and "nfet" in d[2]]
    sides = {d[1][0] for d in pair}
    if sides != {"tp", "tn"}:
        raise common.BenchError("hawtc_dco_core: no pair device found on TP and TN")
    for d in pair:
        if d[1][3] != "vss":
            raise common.BenchError(f"pair device {d[0]}: body on {d[1][3]}, not VSS")
    return pair


def offset_core(text, offset_pwl):
    """text with hawtc_dco_core's TP side gate behind a PWL source (V, gate above gp)
    and the pair's sources on tail through a zero-volt sense, VPAIR"""
    groups = []
    for raw in text.splitlines():
        if raw.startswith("+") and groups:
            groups[-1].append(raw)
        else:
            groups.append([raw])
    out, inside, found = [], False, set()
    for g in groups:
        w = " ".join([g[0].split("$")[0]] + [r[1:].split("$")[0] for r in g[1:]]).split()
        low = [t.lower() for t in w]
        if low and low[0] == ".subckt":
            inside = len(low) > 1 and low[1] == "hawtc_dco_core"
        elif low and low[0] == ".ends" and inside:
            out += [f"VOFFSET gp_offset gp pwl({offset_pwl})", "VPAIR tail_pair tail 0"]
            inside = False
        elif inside and low and low[0].startswith("x"):
            k = next((i for i, t in enumerate(low) if t.startswith("sky130_fd_pr__")),
                     None)
            if (k is not None and k >= 5 and "nfet" in low[k] and
                    low[1] in ("tp", "tn") and low[2] in ("gp", "gn") and
                    low[3] == "tail"):
                w[3] = "tail_pair"
                if low[1] == "tp":
                    w[2] = "gp_offset"
                found.add(low[1])
                out.append(" ".join(w))
                continue
        out += g
    if found != {"tp", "tn"}:
        raise common.BenchError("hawtc_dco_core: the pair was not found for the gate "
                                "offset")
    return "\n".join(out) + "\n"


def _offset_includes(offset_pwl, name):
    """include lines with the core's copy of offset_core in place of the core"""
    inc, has_bias = dco._includes()
    if "SIGNOFF_NETLIST" in os.environ:
        src = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        src = common.ROOT / "circuits/hawtc_dco_core.sp"
    copy = _wd() / f"{name}_core.sp"
    copy.write_text(offset_core(src.read_text(), offset_pwl))
    line = f".include {src}"
    if line not in inc.splitlines():
        raise common.BenchError(f"DCO deck: no include of {src}")
    return inc.replace(line, f".include {copy}"), has_bias


def forced_noise(copies, name):
    """noise of device copies with every terminal held

    copies are (tag, model, params, terminal volts, sensed terminal). returns per tag
    the white and flicker PSD (A^2/Hz) at F_FLICKER of the sensed current, the current
    into its node (A) and gm (S, 0 for resistors)
    """
    lines, prints, chain, prev = [], [], [], "0"
    for tag, model, params, volts, sense in copies:
        nodes = [f"n{k}_{tag}" for k in range(len(volts))]
        for k, v in enumerate(volts):
            lines.append(f"V{k}_{tag} {nodes[k]} 0 {v:.6f}")
        lines.append(f"x{tag} {' '.join(nodes)} {model} {params}")
        chain.append(f"H_{tag} o_{tag} {prev} V{sense}_{tag} 1")
        prev = f"o_{tag}"
        prints.append(f"let i_{tag} = i(v{sense}_{tag})\necho \"i_{tag} = $&i_{tag}\"")
        if "fet" in model:
            prints.append(f"let g_{tag} = @m.x{tag}.m{model}[gm]\n"
                          f"echo \"gm_{tag} = $&g_{tag}\"")
    chain.append(f"EOUT out 0 {prev} 0 1")
    out = _wd() / f"{name}.raw"
    if out.exists():
        out.unlink()
    figs = _run_deck("device_noise.sp", name, expect=[f"i_{c[0]}" for c in copies],
                     DEVICES="\n".join(lines + chain), PRINTS="\n".join(prints),
                     OUT=out.name)
    v = read_raw(out)
    dn = device_noise(v)
    kf = int(np.argmin(np.abs(v["frequency"] - F_FLICKER)))
    res = {}
    for tag, model, *_ in copies:
        keys = [k for k in dn if k.split(".")[:2] in (["m", f"x{tag}"], ["r", f"x{tag}"])]
        if not keys:
            raise common.BenchError(f"{name}: no noise of device copy {tag}")
        tot = sum(float(dn[k][0][kf]) for k in keys)
        fl = sum(float(dn[k][1][kf]) for k in keys)
        res[tag] = (max(tot - fl, 0.0), fl, figs[f"i_{tag}"], figs.get(f"gm_{tag}", 0.0))
    return res


def pair_noise(points):
    """drain noise and gm of the pair at each bias point, as
    {cls: {side: (s_white[k], s_flicker[k], gm[k])}} with a side's fingers summed"""
    pair = pair_devices()
    copies, where = [], []
    for j, (cls, pt) in enumerate(points.items()):
        for k in range(len(pt["tp"])):
            for i, (inst, nodes, model, params) in enumerate(pair):
                tag = f"{j}_{k}_{i}"
                volts = [pt[nodes[0]][k], pt[nodes[1]][k], pt["tail"][k], 0.0]
                copies.append((tag, model, params, volts, 0))
                where.append((cls, nodes[0], k, tag))
    got = forced_noise(copies, "dco_pair_noise")
    res = {}
    for cls, pt in points.items():
        n = len(pt["tp"])
        res[cls] = {s: [np.zeros(n), np.zeros(n), np.zeros(n)] for s in ("tp", "tn")}
    for cls, side, k, tag in where:
        sw, sf, _, gm = got[tag]
        r = res[cls][side]
        r[0][k] += sw
        r[1][k] += sf
        r[2][k] += gm
    return res


# dividers and detector
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        t = raw.split("$")[0].rstrip()
        if t.startswith("+") and lines:
            lines[-1] += " " + t[1:]
        elif t.strip() and not t.lstrip().startswith("*"):
            lines.append(t.strip())
    return lines


def subckts(text):
    """subcircuits by name as (ports, element lines)"""
    out, cur = {}, None
    for s in _logical_lines(text):
        w = s.split()
        low = w[0].lower()
        if low == ".subckt":
            cur = (w[1].lower(), [t.lower() for t in w[2:] if "=" not in t], [])
            out[cur[0]] = (cur[1], cur[2])
        elif low == ".ends":
            cur = None
        elif cur is not None:
            cur[2].append(w)
    return out


def flatten(text, top_line):
    """kit devices under one instance line as (path, nodes, model, params), with nodes
    named as ngspice names them (net n inside xa.xb is xa.xb.n)"""
    subs = subckts(text)
    out = []

    def walk(words, prefix, netmap):
        name = words[0].lower()
        k = next((i for i, t in enumerate(words) if "=" in t), len(words))
        cell = words[k - 1].lower()
        nodes = [netmap(t.lower()) for t in words[1:k - 1]]
        if cell.startswith("sky130_fd_pr__"):
            out.append((prefix + name, nodes, cell, " ".join(words[k:])))
            return
        if cell not in subs:
            return
        ports, body = subs[cell]
        if len(ports) != len(nodes):
            raise common.BenchError(f"{name}: {len(nodes)} nodes for {cell}'s "
                                    f"{len(ports)} ports")
        inner = dict(zip(ports, nodes))
        path = prefix + name + "."

        def m(n, inner=inner, path=path):
            if n in ("0", "gnd"):
                return "0"
            return inner.get(n, path + n)
        for w in body:
            if w[0].lower().startswith("x"):
                walk(w, path, m)

    walk(top_line.split(), "", lambda n: n.lower())
    return out


def _attached(devs, node):
    """noisy devices with a channel or body terminal on node, and which terminal"""
    out = []
    for path, nodes, model, params in devs:
        if "cap" in model:
            continue
        ends = (0, 2) if "fet" in model else (0, 1)
        for e in ends:
            if nodes[e] == node:
                out.append((path, nodes, model, params, e))
                break
    return out


def edge_jitter(devs, t, wave, node, t_cross, name):
    """noise-charge edge jitter (s) of one switching node, with t_int (s) and I (A)

    sigma^2 = S t_int / (2 I^2), S being the white noise of the node's devices held at
    the crossing, t_int the time the node has been moving and I the current driving it
    """
    on = _attached(devs, node)
    if not on:
        raise common.BenchError(f"{name}: no device drives {node}")
    v = wave[node]
    common.finite(f"{name}: {node}", t, v, n=3)
    common.finite(f"{name}: crossing", t_cross)
    if not t[0] < t_cross < t[-1]:
        raise common.BenchError(f"{name}: crossing {t_cross:.4g} s outside the record")
    lo, hi = float(np.min(v)), float(np.max(v))
    k = np.searchsorted(t, t_cross)
    rising = v[min(k + 1, len(v) - 1)] > v[max(k - 1, 0)]
    start = lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo)
    c = common.crossings(t, v, start, rising=rising)
    c = c[c < t_cross]
    if not len(c):
        raise common.BenchError(f"{name}: {node} has no edge start before {t_cross:.4g}")
    t_int = t_cross - c[-1]
    copies = []
    for j, (path, nodes, model, params, e) in enumerate(on):
        volts = [float(np.interp(t_cross, t, wave[n])) if n != "0" else 0.0
                 for n in nodes]
        copies.append((f"e{j}", model, params, volts, e))
    got = forced_noise(copies, name)
    s = sum(g[0] for g in got.values())
    # count only current that drives the edge, since a pass gate to the next node is a load
    sign = 1.0 if rising else -1.0
    i = sum(max(sign * g[2], 0.0) for g in got.values())
    if not i > 0:
        raise common.BenchError(f"{name}: no current moves {node} at its crossing")
    return math.sqrt(s * t_int / 2) / i, t_int, i


DIV_PATHS = {1: ["xd2.q2", "xd2.xo1.a", "xd2.xo1.b", "d2", "xd16.o2n", "xd16.ma",
                 "fb"],
             0: ["xd2.q2b", "xd2.xo2.a", "xd2.xo2.b", "d2b", "xd16.oa", "xd16.ma",
                 "fb"]}


def div_jitter():
    """rms jitter (s) of an FB rise from the dividers and its share per switching node
    on the path from the tank"""
    text = common.cells_path().read_text()
    d2 = flatten(text, "xd2 tp tn vdd2 0 iref d2 d2b hawtc_div2_cml")
    d16 = flatten(text, "xd16 d2 d2b vdd16 0 rstn fb fbb fbl hawtc_div16")
    devs = d2 + d16
    nodes = sorted({n for d in devs for n in d[1]} - {"0"})
    wd = _wd()
    out = wd / "div_noise.txt"
    if out.exists():
        out.unlink()
    _run_deck("div_noise.sp", "div_noise", expect=["div_noise_done"],
              DIVCELLS=divider.divcells(), AMP=divider.AMP, TSTOP="11.5n",
              OUT=out.name, PROBES=" ".join(f"v({n})" for n in nodes))
    t, cols = common.read_wrdata(out)
    wave = dict(zip(nodes, cols))
    for p in DIV_PATHS.values():
        for n in p:
            if n not in wave:
                raise common.BenchError(f"div_jitter: node {n} is not in the dividers")
    vdd = common.vdd()
    f = int(np.interp(t[-1], t, wave["xd16.f"]) > vdd / 2)
    path = DIV_PATHS[f]
    fb = common.crossings(t, wave["fb"], vdd / 2, rising=True)
    fb = fb[fb > 8e-9]
    if not len(fb):
        raise common.BenchError("div_jitter: no FB rise after 8 ns")
    t_next, parts = fb[0], []
    for n in reversed(path):
        v = wave[n]
        level = 0.5 * (float(np.min(v[t > 5e-9])) + float(np.max(v[t > 5e-9])))
        c = np.concatenate([common.crossings(t, v, level, True),
                            common.crossings(t, v, level, False)])
        c = np.sort(c[c <= t_next])
        if not len(c):
            raise common.BenchError(f"div_jitter: {n} does not switch before "
                                    f"{t_next:.4g} s")
        sig, t_int, i = edge_jitter(devs, t, wave, n, c[-1],
                                    f"div_noise_{n.replace('.', '_')}")
        parts.append(dict(node=n, sigma_s=sig, t_int_s=t_int, current_a=i))
        t_next = c[-1]
    total = math.sqrt(sum(p["sigma_s"] ** 2 for p in parts))
    return total, parts[::-1]


def _bbpd_run(nodes, lag, tag, ncyc):
    """waveforms, REF's last rise at the pin and its lag, with each FB edge `lag` after
    the REF source's edge"""
    v = common.vdd()
    fbp, fbbp = detectors._fb_pwl([0.0] * ncyc, lag, v)
    tstop = detectors.T0 + (ncyc + 0.55) * T_REF
    out = _wd() / f"{tag}.txt"
    if out.exists():
        out.unlink()
    _run_deck("bbpd_noise.sp", tag, expect=["bbpd_noise_done"],
              FBPWL=fbp.replace("\n+ ", " "), FBBPWL=fbbp.replace("\n+ ", " "),
              TSTOP=f"{tstop * 1e9:.2f}n", OUT=out.name,
              PROBES=" ".join(f"v({n})" for n in nodes))
    t, cols = common.read_wrdata(out)
    edge = detectors.T0 + ncyc * T_REF
    rise = common.crossings(t, cols[0], v / 2, rising=True)
    rise = rise[np.abs(rise - edge) < 1e-9]
    if len(rise) != 1:
        raise common.BenchError(f"{tag}: no REF edge near {edge:.4g} s")
    return t, dict(zip(nodes, cols[1:])), rise[0], rise[0] - edge


def bbpd_noise():
    """input-referred rms noise (s) of the BBPD with FB on REF, and its parts

    the parts are the StrongARM pair's white noise over its integration time and the
    two input inverters' edges, over the slope of fbd - fbbd at its zero crossing
    """
    text = (common.ROOT / "circuits/hawtc_bbpd.sp").read_text()
    devs = flatten(text, "xbbpd ref fb fbb vdd 0 pd hawtc_bbpd")
    nodes = sorted({n for d in devs for n in d[1]} - {"0"})
    v = common.vdd()
    # REF's driver delay, then FB on REF
    _, _, _, lag = _bbpd_run(nodes, T_REF / 4, "bbpd_noise_lag", 1)
    t, wave, tr, _ = _bbpd_run(nodes, lag, "bbpd_noise", 2)
    pair = [d for d in devs if d[1][1] in ("xbbpd.fbd", "xbbpd.fbbd")
            and d[1][0] in ("xbbpd.x", "xbbpd.y")]
    if len(pair) != 2:
        raise common.BenchError("bbpd_noise: the StrongARM pair was not found")
    om, op = wave["xbbpd.om"], wave["xbbpd.op"]
    k = np.nonzero((t > tr) & (np.minimum(om, op) < 0.9 * v))[0]
    if not len(k):
        raise common.BenchError("bbpd_noise: the latch never left its precharge")
    t_int = t[k[0]] - tr
    # the slope at fbd - fbbd's own zero crossing: with FB at the trip the pair
    # decides there, and a shift of FB moves the difference rigidly in time
    diff = wave["xbbpd.fbd"] - wave["xbbpd.fbbd"]
    z = np.concatenate([common.crossings(t, diff, 0.0, True),
                        common.crossings(t, diff, 0.0, False)])
    z = z[np.abs(z - tr) < 0.3e-9]
    if len(z) != 1:
        raise common.BenchError(f"bbpd_noise: fbd - fbbd crosses zero {len(z)} times "
                                "near REF's edge")
    tz = float(z[0])
    slope = abs(float(np.interp(tz + 1e-12, t, diff) -
                      np.interp(tz - 1e-12, t, diff)) / 2e-12)
    if not slope > 0:
        raise common.BenchError("bbpd_noise: fbd - fbbd is flat at its crossing")
    tm = tr + 0.5 * t_int
    copies = []
    for j, (path, nodes_, model, params) in enumerate(pair):
        volts = [float(np.interp(tm, t, wave[n])) for n in nodes_[:3]] + [0.0]
        copies.append((f"p{j}", model, params, volts, 0))
    got = forced_noise(copies, "bbpd_pair_noise")
    s = sum(g[0] for g in got.values())
    gm = float(np.mean([g[3] for g in got.values()]))
    if not gm > 1e-6:
        raise common.BenchError(f"bbpd_noise: the pair's gm is {gm:.3g} S "
                                "at mid-integration")
    sig_v = math.sqrt(s / (2 * t_int)) / gm
    parts = [dict(node="pair", sigma_s=sig_v / slope, t_int_s=t_int, gm_s=gm,
                  slope_v_per_s=slope, crossing_after_ref_s=tz - tr)]
    for n in ("xbbpd.fbd", "xbbpd.fbbd"):
        c = np.concatenate([common.crossings(t, wave[n], v / 2, True),
                            common.crossings(t, wave[n], v / 2, False)])
        c = c[np.abs(c - tr) < 0.3e-9]
        if len(c) != 1:
            raise common.BenchError(f"bbpd_noise: {n} does not cross once near REF")
        sig, ti, i = edge_jitter(devs, t, wave, n, c[0], f"bbpd_noise_{n[6:]}")
        # halve each edge, since fbd - fbbd crosses at the mean of the two edges
        parts.append(dict(node=n, sigma_s=0.5 * sig, t_int_s=ti, current_a=i))
    return math.sqrt(sum(p["sigma_s"] ** 2 for p in parts)), parts


def quiet_windows(kt):
    """step times and the four quiet windows after the kicks"""
    t_q = kt[-1] + T_QUIET
    steps = [t_q + (k + 1) * T_STEP - T_SETTLE for k in range(3)]
    wins = [(t_q, steps[0])] + [(s + T_SETTLE, s + T_STEP) for s in steps]
    return steps, wins


def isf_run(cls, codes, t_first=T_FIRST):
    """kick times, quiet windows and waveforms of one kicked transient, followed by a
    tail step and a gate offset step"""
    p = dco._norm(codes)
    kt = kick_times(N_KICKS[cls], t_first)
    steps, wins = quiet_windows(kt)
    tstop = wins[-1][1]
    # the offset's edge as the code's, 50 ps
    v = GATE_OFFSET
    pwl = " ".join(f"{a:.6g} {b:.4g}" for a, b in
                   [(0, 0), (steps[1], 0), (steps[1] + dco.EDGE, v), (steps[2], v),
                    (steps[2] + dco.EDGE, 0)])
    inc, has_bias = _offset_includes(pwl, f"dco_isf_{cls}")
    up = dict(p, tail=p["tail"] + TAIL_STEP)
    src = dco._sources([p, up, p], [(0, 0, 0), (steps[0], 0, 0), (steps[1], 0, 0)],
                       common.vdd())
    out = _wd() / f"dco_isf_{cls}.dat"
    if out.exists():
        out.unlink()
    probes = ["v(tp)", "v(tn)", "v(xdco.xcore.gp)", "v(xdco.xcore.gn)",
              "v(xdco.xcore.tail)", "i(vddd)", "i(v.xdco.xcore.vpair)"]
    _run_deck("dco_isf.sp", f"dco_isf_{cls}", expect=["isf_tstop"],
              INCLUDES=inc, BIAS=dco._bias(has_bias), DCOPORTS=dco._ports(),
              SOURCES=src, START=f"{START_I:.4g}",
              KICKS=kick_pwl(kt, kick_charges(len(kt))),
              TSTEP=f"{TSTEP:.4g}", TMAX=f"{TSTEP:.4g}", TSTOP=f"{tstop:.6g}",
              OUT=out.name, PROBES=" ".join(probes))
    t, cols = common.read_wrdata(out)
    out.unlink()
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"dco_isf_{cls}: transient stopped at {t[-1]:.4g} s")
    names = ["vd", "ref", "tp", "tn", "gp", "gn", "tail", "idd", "ipair"]
    w = dict(zip(["t"] + names, [t] + list(cols)))
    w["windows"] = wins
    return kt, w


def bias_points(w, kt, n=N_PHASES):
    """node voltages at n phases (rad) of the last whole cycle, supply current (A),
    amplitude (V) and frequency (Hz)"""
    t = w["t"]
    common.finite("bias points", *(w[k] for k in ("t", "vd", "tp", "tn", "gp", "gn",
                                                 "tail", "idd")), n=2)
    c = common.crossings(t, w["vd"])
    # the first quiet window, before the steps
    t_end = w["windows"][0][1] if "windows" in w else np.inf
    c = c[(c > kt[-1] + 1.5e-9) & (c <= t_end)]
    if len(c) < 3:
        raise common.BenchError("bias points: fewer than 3 crossings after the kicks")
    t0, t1 = c[-2], c[-1]
    ts = t0 + (t1 - t0) * np.arange(n) / n
    pts = {k: np.interp(ts, t, w[k]) for k in ("tp", "tn", "gp", "gn", "tail")}
    m = (t >= c[0]) & (t <= c[-1])
    idd = -np.trapezoid(w["idd"][m], t[m]) / (t[m][-1] - t[m][0])
    amp = 0.5 * float(np.ptp(w["vd"][m]))
    f0 = (len(c) - 1) / (c[-1] - c[0])
    return pts, 2 * np.pi * np.arange(n) / n, idd, amp, f0


def dco_figures(cls, w, kt, bias, c_tank, groups, pair, tail_psd):
    """figures, ISF fit and REF edges of one class, bias as bias_points gave it"""
    pts, xk, idd, amp, f0 = bias
    q_max = c_tank * amp
    v = common.vdd()
    c = common.crossings(w["t"], w["vd"])
    push = pushing(c, w["t"], w["ipair"], w["windows"])
    rise = common.crossings(w["t"], w["ref"], v / 2, rising=True)
    fall = common.crossings(w["t"], w["ref"], v / 2, rising=False)
    fit = isf_fit(c[c <= kt[-1] + T_QUIET], kt, kick_charges(len(kt)), rise, fall, f0,
                  q_max)
    coef = fourier_fit(fit["x"], fit["gamma"])
    g_rms, g_dc = gamma_stats(coef)
    gd = fourier_eval(coef, xk)
    sw1, sf1, gm1 = pair["tp"]
    sw2, sf2, gm2 = pair["tn"]
    gsum = float(np.mean(gm1 + gm2))
    if not gsum > 0:
        raise common.BenchError(f"{cls}: the pair's gm is zero over the cycle")
    # white terms through the ISF: the pair's white noise, the coil, the tank's loads
    # and the bias resistors. baseband terms from pushing: the tail DAC's noise and
    # the pair's flicker, since they reach the tank through the ISF's mean, which the
    # kick fit resolves only to its own error
    terms = {}
    p1 = source_terms(q_max, -0.5 * gd, sw1, 0.0)
    p2 = source_terms(q_max, 0.5 * gd, sw2, 0.0)
    s_gate = gate_density(sf1, gm1) + gate_density(sf2, gm2)
    terms["pair"] = dict(white_c=p1["white_c"] + p2["white_c"],
                         flicker_c=baseband_terms(push["k_gate"], 0.0, s_gate)["flicker_c"],
                         gamma_eff_rms=math.sqrt(0.5 * (p1["gamma_eff_rms"] ** 2 +
                                                        p2["gamma_eff_rms"] ** 2)))
    g_tail = -0.5 * gd * (gm1 - gm2) / gsum
    terms["tail_dac"] = dict(source_terms(q_max, g_tail, tail_psd[0], tail_psd[1],
                                          baseband=True),
                             **baseband_terms(push["k_tail"], *tail_psd))
    for name, s in groups.items():
        terms[name] = source_terms(q_max, gd, s, 0.0)
    white = sum(t["white_c"] for t in terms.values())
    flicker = sum(t["flicker_c"] for t in terms.values())
    l1m = l_dbc(white, flicker, 1e6)
    p_w = idd * v
    contrib = [dict(source=k, white_c=t["white_c"], flicker_c=t["flicker_c"],
                    gamma_eff_rms=t["gamma_eff_rms"],
                    l1mhz_dbc=l_dbc(t["white_c"], t["flicker_c"], 1e6))
               for k, t in terms.items()]
    return dict(dco_white_c=white, dco_flicker_c=flicker, dco_l1mhz_dbc=l1m,
                p_dco_mw=p_w * 1e3, fom_dbc=fom(l1m, f0, p_w), gamma_rms=g_rms,
                gamma_dc=g_dc, q_max=q_max, c_tank=c_tank, v_amp=amp, f0_hz=f0,
                isf_tau_s=fit["tau_s"], isf_resid_s=fit["resid_s"],
                k_tail_khz_per_ma=push["k_tail"] * 1e-6,
                k_gate_khz_per_v=push["k_gate"] * 1e-3,
                gate_flicker_v2_per_hz=s_gate,
                isf_coef=[float(a) for a in coef],
                isf_kicks=[dict(x=float(a), gamma=float(b)) for a, b in
                           zip(fit["x"], fit["gamma"])],
                contributions=contrib), fit, rise, fall


def matched_code(tail_c, amp_c, amp_b):
    """class-C tail code that gives class-B's amplitude, taking class-C's amplitude as
    proportional to its tail current, as the amplitude loop would set it"""
    common.finite("matched code", tail_c, amp_c, amp_b)
    if not (amp_c > 0 and amp_b > 0 and tail_c > 0):
        raise common.BenchError(f"matched code from tail {tail_c}, amplitudes {amp_c}, "
                                f"{amp_b}")
    return int(min(max(round(tail_c * amp_b / amp_c), 1), 63))


def measure_dco(codes, t_first=T_FIRST):
    """DCO noise figures at the band and fine code ({cc, cf}) where the loop locks.
    class-C runs at its default tail code and again at the code that matches class-B's
    amplitude, for the comparison of the classes"""
    # with parts side by side, as in the blocks bench, this counts their runs too
    t0 = common.cpu_s()
    cls_codes = classes(codes)
    c_tank, groups, _ = tank(cls_codes["classc"])
    runs = {cls: isf_run(cls, p, t_first) for cls, p in cls_codes.items()}
    bias = {cls: bias_points(w, kt) for cls, (kt, w) in runs.items()}
    cm = dict(cls_codes["classc"], tail=matched_code(cls_codes["classc"]["tail"],
                                                     bias["classc"][3],
                                                     bias["classb"][3]))
    cls_codes["classc_matched"] = cm
    runs["classc_matched"] = isf_run("classc_matched", cm, t_first)
    kt_m, w_m = runs["classc_matched"]
    bias["classc_matched"] = bias_points(w_m, kt_m)
    pts = {cls: b[0] for cls, b in bias.items()}
    pair = pair_noise(pts)
    out, spur = {}, None
    for cls, (kt, w) in runs.items():
        figs, fit, rise, fall = dco_figures(cls, w, kt, bias[cls], c_tank, groups,
                                            pair[cls], tail_noise(cls_codes[cls]))
        if cls == "classc_matched":
            out.update(dco_l1mhz_dbc_classc_matched=figs["dco_l1mhz_dbc"],
                       v_amp_classc_matched=figs["v_amp"],
                       contributions_classc_matched=figs["contributions"],
                       tail_code_classc_matched=cm["tail"],
                       k_tail_khz_per_ma_classc_matched=figs["k_tail_khz_per_ma"],
                       k_gate_khz_per_v_classc_matched=figs["k_gate_khz_per_v"])
            continue
        sfx = "" if cls == "classc" else "_classb"
        out.update({k + sfx: v for k, v in figs.items()})
        if cls == "classc":
            n = min(len(rise), len(fall))
            t_high = (float(np.mean(fall[fall > rise[0]][:n] - rise[:n])) if n
                      else 0.5 * T_REF)
            spur = ref_pattern(fit, t_high, figs["f0_hz"])
    # fundamental for the model, peak-to-peak printed
    out.update(ref_spur_phase_s=spur["fund_s"], ref_pattern_pp_fs=spur["pp_s"] * 1e15,
               ref_spur_dev_hz=spur["dev_hz"], ref_pattern_spur_dbc=spur["spur_dbc"])
    out["noise_cc"], out["noise_cf"] = int(codes["cc"]), int(codes["cf"])
    out["time_dco_cpu_s"] = common.cpu_s() - t0
    return out


def measure_paths():
    """divider and BBPD jitter, which need no DCO codes"""
    res = {}
    res["div_jitter_s"], res["div_jitter_parts"] = div_jitter()
    res["bbpd_noise_s"], res["bbpd_noise_parts"] = bbpd_noise()
    return res


MATCH_TOLERANCE = 0.1       # amplitudes of the compared runs, relative


def class_difference_db(l_c, amp_c, l_b, amp_b, tolerance=MATCH_TOLERANCE):
    """class-B's phase noise minus class-C's (dB) at class-B's amplitude, positive
    where class-C is the quieter. class-C runs at the tail code that matches class-B's
    amplitude, and the rest of the difference, within tolerance, is moved by the
    20 log(A) law of a tank's thermal phase noise"""
    vals = np.array([l_c, amp_c, l_b, amp_b], float)
    if not np.all(np.isfinite(vals)):
        raise common.BenchError(f"class difference from values that are not finite: "
                                f"{vals}")
    if amp_c <= 0 or amp_b <= 0:
        raise common.BenchError(f"class difference at amplitudes {amp_c}, {amp_b}")
    if abs(amp_c / amp_b - 1) > tolerance:
        raise common.BenchError(f"class difference: class-C at {amp_c:.4g} V and "
                                f"class-B at {amp_b:.4g} V are not one amplitude")
    return float(l_b - (l_c + 20.0 * np.log10(amp_c / amp_b)))


def figures(res):
    """printed figures of measure_dco and measure_paths. writes noise/noise.json for
    the model"""
    res = dict(res)
    res["classb_minus_classc_l1mhz_db"] = class_difference_db(
        res["dco_l1mhz_dbc_classc_matched"], res["v_amp_classc_matched"],
        res["dco_l1mhz_dbc_classb"], res["v_amp_classb"])
    res["div_jitter_fs"] = res["div_jitter_s"] * 1e15
    res["bbpd_noise_fs"] = res["bbpd_noise_s"] * 1e15
    res["ref_spur_phase_fs"] = res["ref_spur_phase_s"] * 1e15
    (_wd() / "noise.json").write_text(json.dumps(res, indent=1))
    figs = {k: v for k, v in res.items() if isinstance(v, (int, float))}
    for sfx in ("", "_classb", "_classc_matched"):
        for c in res["contributions" + sfx]:
            figs[f"l1mhz_{c['source']}{sfx}_dbc"] = c["l1mhz_dbc"]
    for part in ("div_jitter", "bbpd_noise"):
        for c in res[part + "_parts"]:
            node = c["node"].replace("xbbpd.", "").replace(".", "_")
            figs[f"{part}_{node}_fs"] = c["sigma_s"] * 1e15
    return figs


def measure(codes):
    t0 = time.time()
    res = measure_dco(codes)
    res.update(measure_paths())
    res["time_noise_s"] = time.time() - t0
    return figures(res)
