"""DCO benches: tuning points, the blocks bench's DCO figures and the loop's presets.

Every function renders benches/dco_tune.sp: hawtc_dco with the real divide-by-2,
clock buffer (100 fF on CK and CKB) and peak detector on its tank (design review
R11), hawtc_bias on the IREF_* ports, and its codes stepped by PWL inside ONE
transient, one segment a code set. Each segment settles, then its mean frequency is
taken from the rising crossings of v(tp) - v(tn) over a whole number of cycles and
its amplitude (differential peak) from the same window.

Figures never rest on a failed measurement: a segment with too few crossings, a
missing waveform or a failed run raises common.BenchError.
"""
import os

import numpy as np

from . import common

TSTEP = 5e-12          # print step
TMAX = 5e-12           # at most 5 ps a step: 50 steps a cycle up to 4 GHz (trap)
EDGE = 50e-12          # code edges (HAWTC block interfaces, Levels and polarities)
T_START = 25e-9        # first segment: start-up from the kick, gate bias and tail
T_CODE = 4e-9          # settling after a change of capacitor codes only (amplitude
                       # and tail-node transients: 2 ns gave prop units of 20.6 and
                       # 27.2 kHz in two tt runs)
T_BIAS = 20e-9         # settling after a change of tail code or class (gate RC 16 ns)
T_MEAS = 5e-9          # measuring window, about 16 cycles

TAIL_DEFAULT = 40      # class-C tail code for about 0.9 V at the centre, tt
                       # (dco.measure, tt: 0.908 V at CC 31, CF 32, CP 16)
# measure() stands in for the amplitude loop at the top of the range with a lower
# tail code: about 0.9 V there at tt (dco.measure at tail 40, tt: 1.25 V at CC = 0,
# 0.89 V at the centre, 0.69 V at CC = 63). The bottom of the range, where the
# amplitude is lowest, is measured at the same code, since every change of tail
# code costs a 20 ns settling. Class-B runs at its own tail code (the sequencer's
# fixed class-B code): class-B gives about 12 % more amplitude than class-C at one
# code (dco.measure, tt: 1.00 V against 0.89 V at tail 40).
TAIL_FMAX = 29
TAIL_CLASSB = 32
CENTRE = dict(cc=31, cf=32, cp=16)

# Cells the DCO deck needs besides hawtc_dco's own (its leaf blocks are among them).
DECK_CELLS = ["hawtc_coil", "hawtc_tankreg", "hawtc_dco_core", "hawtc_dco_coarse",
              "hawtc_dco_fine", "hawtc_dco_prop", "hawtc_peakdet", "hawtc_div2_cml",
              "hawtc_clkbuf", "hawtc_bias"]


def _includes():
    """The cells: signoff's netlist, or circuits/. hawtc_bias may be missing (ideal
    15 uA sources stand in, HAWTC block interfaces, Bias); any other missing cell
    fails."""
    if "SIGNOFF_NETLIST" in os.environ:
        return f".include {os.environ['SIGNOFF_NETLIST']}", True
    lines, missing = [], []
    for c in DECK_CELLS:
        f = common.ROOT / "circuits" / f"{c}.sp"
        if f.exists():
            lines.append(f".include {f}")
        else:
            missing.append(c)
    has_bias = "hawtc_bias" not in missing
    missing = [c for c in missing if c != "hawtc_bias"]
    if missing:
        raise common.BenchError(f"DCO deck: cells missing from circuits/: {missing}")
    return "\n".join(lines), has_bias


def _bias(has_bias):
    if has_bias:
        return ("xbias vdd 0 en iref_dco iref_bp iref_pd iref_div iref_buf iref_reg "
                "hawtc_bias")
    return "\n".join(f"I{n} vdd {n} 15u" for n in
                     ["iref_dco", "iref_bp", "iref_pd", "iref_div", "iref_buf",
                      "iref_reg"])


def _ports():
    cc = " ".join(f"cc[{i}]" for i in range(5, -1, -1))
    cf = " ".join(f"cf[{i}]" for i in range(63, -1, -1))
    cp = " ".join(f"cp[{i}]" for i in range(31, -1, -1))
    tl = " ".join(f"tail[{i}]" for i in range(5, -1, -1))
    return f"{cc} {cf} {cp} {tl}"


def _bits(p):
    """Node -> logic value of one code set."""
    b = {}
    for i in range(6):
        b[f"cc[{i}]"] = (p["cc"] >> i) & 1
        b[f"tail[{i}]"] = (p["tail"] >> i) & 1
    for i in range(64):
        b[f"cf[{i}]"] = int(i < p["cf"])
    for i in range(32):
        b[f"cp[{i}]"] = int(i < p["cp"])
    b["classb"] = int(p["classb"])
    return b


def _schedule(points):
    """Segment start, measure start and end times for each point."""
    segs, t, prev = [], 0.0, None
    for p in points:
        if prev is None:
            settle = T_START
        elif p["tail"] != prev["tail"] or p["classb"] != prev["classb"]:
            settle = T_BIAS
        else:
            settle = T_CODE
        segs.append((t, t + settle, t + settle + T_MEAS))
        t += settle + T_MEAS
        prev = p
    return segs, t


def _sources(points, segs, vdd):
    """One PWL source a code bit: the level of each segment, 50 ps edges."""
    bits = [_bits(p) for p in points]
    out = []
    for n in bits[0]:
        pts = [(0.0, bits[0][n])]
        for k in range(1, len(points)):
            if bits[k][n] != bits[k - 1][n]:
                t0 = segs[k][0]
                pts += [(t0, bits[k - 1][n]), (t0 + EDGE, bits[k][n])]
        if len(pts) == 1:
            out.append(f"V_{n.replace('[', '_').replace(']', '')} {n} 0 "
                       f"{vdd if pts[0][1] else 0}")
        else:
            pw = " ".join(f"{t:.6g} {vdd * v:.4g}" for t, v in pts)
            out.append(f"V_{n.replace('[', '_').replace(']', '')} {n} 0 pwl({pw})")
    return "\n".join(out)


def _norm(p):
    q = dict(CENTRE, tail=TAIL_DEFAULT, classb=0)
    q.update(p)
    for k, lim in (("cc", 63), ("cf", 64), ("cp", 32), ("tail", 63)):
        if not 0 <= int(q[k]) <= lim:
            raise common.BenchError(f"code {k}={q[k]} out of range")
        q[k] = int(q[k])
    return q


def _run(points, name, probes=(), tstop_extra=0.0):
    """Render and run one deck over the points; return (t, vd, probe columns, segs)."""
    points = [_norm(p) for p in points]
    segs, tstop = _schedule(points)
    tstop += tstop_extra
    wd = common.workdir("dco")
    inc, has_bias = _includes()
    name = f"{name}_{os.getpid()}"        # concurrent benches share the folder
    out = wd / f"{name}.dat"
    if out.exists():
        out.unlink()
    deck = common.render(
        common.ROOT / "benches/dco_tune.sp", wd / f"{name}.sp",
        INCLUDES=inc, BIAS=_bias(has_bias), DCOPORTS=_ports(),
        SOURCES=_sources(points, segs, common.vdd()), TSTEP=f"{TSTEP:.4g}",
        TSTOP=f"{tstop:.6g}", TMAX=f"{TMAX:.4g}", OUT=out.name,
        PROBES=" ".join(probes))
    common.run(deck, expect=["dco_tstop"])
    t, cols = common.read_wrdata(out)
    out.unlink()                           # waveforms are not kept
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"{name}: transient stopped at {t[-1]:.4g} s")
    return t, cols[0], cols[1:], segs, points


def _segment(t, vd, t0, t1):
    """Mean frequency over whole cycles and differential peak amplitude in [t0, t1]."""
    c = common.crossings(t, vd, 0.0, rising=True)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 8:
        raise common.BenchError(f"no oscillation between {t0:.4g} and {t1:.4g} s "
                                f"({len(c)} crossings)")
    f = (len(c) - 1) / (c[-1] - c[0])
    m = (t >= c[0]) & (t <= c[-1])
    amp = 0.5 * (vd[m].max() - vd[m].min())
    return f, amp


def tune(points, name="dco_tune"):
    """points: dicts {cc, cf, cp, tail, classb}; returns a list of dicts with
    freq_hz and amp_v (differential peak) added, from one transient."""
    t, vd, _, segs, pts = _run(points, name)
    res = []
    for p, (_, tm, te) in zip(pts, segs):
        f, a = _segment(t, vd, tm, te)
        res.append(dict(p, freq_hz=f, amp_v=a))
    return res


# Nodes probed for device stress (thin-oxide devices of the DCO, between any two
# of their terminals): the core pair (drains TP/TN, gates gp/gn, source tail, body
# VSS), the class switch (vbg, VCT, well at VDD), the tail capacitor pfet (gate at
# the tail, well at VDD), the tail DAC switches (drain at the tail, gate up to VDD),
# the fine and proportional MOS capacitors (gate on the tank, channel at VSS or
# VDD, body VSS) and the coarse bank's switches and plate nodes.
STRESS_NODES = ["tp", "tn", "xdco.vct", "xdco.xcore.tail", "xdco.xcore.gp",
                "xdco.xcore.gn", "xdco.xcore.vbg", "vddd"]
CORE_PAIRS = [("tp", "xdco.xcore.gp"), ("tn", "xdco.xcore.gn"),
              ("tp", "xdco.xcore.tail"), ("tn", "xdco.xcore.tail"),
              ("xdco.xcore.gp", "xdco.xcore.tail"), ("xdco.xcore.gn", "xdco.xcore.tail"),
              ("tp", "0"), ("tn", "0"), ("xdco.xcore.gp", "0"), ("xdco.xcore.gn", "0"),
              ("vddd", "xdco.xcore.tail"), ("vddd", "xdco.xcore.vbg"),
              ("xdco.vct", "xdco.xcore.vbg"), ("vddd", "tp"), ("vddd", "tn")]


def _bank_probes():
    """Plate and gate nodes of the coarse bank's switches (first unit of each bit),
    where the bank's file names them so."""
    out = []
    f = common.ROOT / "circuits/hawtc_dco_coarse.sp"
    if f.exists() and "hawtc_dco_coarse_unit" in f.read_text():
        for i in range(6):
            out += [f"xdco.xcoarse.xu{i}.a", f"xdco.xcoarse.xu{i}.b",
                    f"xdco.xcoarse.g{i}"]
    return out


def _pairs(names):
    """Terminal pairs to check: the core's, and each coarse unit's switch and
    pull-up devices (plates a/b against their tank node, the gate g, VSS, VDD)."""
    pairs = list(CORE_PAIRS)
    for n in names:
        if n.startswith("xdco.xcoarse.xu") and n[-2:] in (".a", ".b"):
            i = n.split(".")[2][2:]
            tank = "tp" if n.endswith(".a") else "tn"
            g = f"xdco.xcoarse.g{i}"
            pairs += [(n, tank), (n, g), (n, "0"), (n, "vddd"), (tank, g)]
    return pairs


def _stress(t, cols, names, t0, t1):
    """Largest voltage between two terminals of a probed thin-oxide device over
    [t0, t1]; returns (volts, pair)."""
    m = (t >= t0) & (t <= t1)
    v = {n: c[m] for n, c in zip(names, cols)}
    v["0"] = np.zeros(m.sum())
    worst, pair = 0.0, None
    for a, b in _pairs(names):
        if a not in v or b not in v:
            raise common.BenchError(f"stress probe {a} or {b} not recorded")
        d = np.abs(v[a] - v[b]).max()
        if d > worst:
            worst, pair = d, (a, b)
    return worst, pair


def measure(with_pair=False):
    """Figures of the DCO for the blocks bench at the current corner, from one
    transient: the centre at TAIL_DEFAULT (class-C) and TAIL_CLASSB (class-B),
    then the range and the per-bit shares at TAIL_FMAX."""
    tail = TAIL_DEFAULT
    base = dict(cc=0, cf=0, cp=0, tail=TAIL_FMAX, classb=0)
    pts = [dict(base, tail=tail, **CENTRE),                # 0: centre, class-C
           dict(base, classb=1, tail=TAIL_CLASSB, **CENTRE),  # 1: centre, class-B
           dict(base),                                     # 2: all off (fmax)
           dict(base, cp=32),                              # 3: prop bank all on
           dict(base)]                                     # 4: all off again
    pts += [dict(base, cc=1 << i) for i in range(6)]       # 5..10: one coarse bit
    pts.append(dict(base, cf=64))                          # 11: fine bank all on
    pts.append(dict(base, cc=63, cf=64, cp=32))            # 12: all on (fmin)
    probes = STRESS_NODES + _bank_probes()
    t, vd, cols, segs, pts = _run(pts, "dco_measure",
                                  probes=[f"v({p})" for p in probes] + ["i(vddd)"])
    idd = cols[-1]
    fa = np.array([_segment(t, vd, tm, te) for (_, tm, te) in segs])
    f, amp = fa[:, 0], fa[:, 1]
    # The bands are derived from per-bit capacitances measured in this one
    # transient: 1/f^2 = 4 pi^2 L C is additive in capacitance, so each bit's
    # share of 1/f^2 over the all-off point is its capacitance times 4 pi^2 L.
    u = 1.0 / f ** 2
    u0 = 0.5 * (u[2] + u[4])              # all off, before and after the prop step
    a_prop = (u[3] - u0) / 32.0
    a_bit = u[5:11] - u[4]
    a_fine = (u[11] - u[4]) / 64.0

    def fband(k, n, cp=16):
        bits = sum(a_bit[i] for i in range(6) if (k >> i) & 1)
        return 1.0 / np.sqrt(u[4] + bits + n * a_fine + cp * a_prop)

    # check of the derivation against the directly measured bottom of the range
    # (same tail code; the centre runs at another tail code and amplitude)
    err = abs(fband(63, 64, 32) - f[12]) / f[12]
    overlaps, steps = [], []
    for k in range(64):
        hi, lo = fband(k, 0), fband(k, 64)
        if k < 63:
            overlaps.append(100.0 * (fband(k + 1, 0) - lo) / (hi - lo))
        if hi >= 3.12e9 and lo <= 3.28e9:
            steps.append((hi - lo) / 64.0)
    if not steps:
        raise common.BenchError("no band's fine range reaches into 3.12..3.28 GHz")
    # every band with its fine range, for the tuning-curve plot (doc/plots)
    with open(common.workdir("dco") / "bands.csv", "w") as fh:
        fh.write("band,f_cf0_ghz,f_cf64_ghz\n")
        for k in range(64):
            fh.write(f"{k},{fband(k, 0) / 1e9:.6f},{fband(k, 64) / 1e9:.6f}\n")
    # the DCO's power (core, regulator, bias terminations) at the centre, class-C
    _, tm, te = segs[0]
    m = (t >= tm) & (t <= te)
    p_dco = -common.vdd() * np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
    # proportional unit at the centre code set: df = f^3 a_prop / 2 a unit
    prop_unit = 0.5 * f[0] ** 3 * a_prop
    # stress over every segment's measuring window: the centre in class-C and
    # class-B, both ends of the range in class-C
    stress, pair = 0.0, None
    for (_, tm, te) in segs:
        sv, pr = _stress(t, cols, probes, tm, te)
        if sv > stress:
            stress, pair = sv, pr
    figs = dict(
        fmin_ghz=f[12] / 1e9, fmax_ghz=f[2] / 1e9,
        band_overlap_min_pct=min(overlaps),
        fine_step_min_khz=min(steps) / 1e3, fine_step_max_khz=max(steps) / 1e3,
        prop_unit_khz=prop_unit / 1e3,
        classb_shift_mhz=(f[1] - f[0]) / 1e6,
        stress_v=stress, amp_classc_v=amp[0], amp_classb_v=amp[1],
        amp_fmax_v=amp[2], amp_fmin_v=amp[12], fcentre_ghz=f[0] / 1e9,
        band_model_err_ppm=1e6 * err, dco_tail_code=tail,
        centre_model_offset_mhz=(fband(31, 32, 16) - f[0]) / 1e6,
        dco_power_mw=1e3 * p_dco)
    return (figs, pair) if with_pair else figs


def find_presets(f_target=3.2e9, tail=TAIL_DEFAULT):
    """Codes nearest f_target in class-C at `tail` (CP = 16): cc, cf, the 12-bit
    fraction between the two CF codes bracketing f_target, the measured frequency,
    and `ic`, the DCO's state at a TP maximum late in the run, named from a top
    level that instantiates hawtc_dco as xdco (design review R1)."""
    # 1: the band model around the centre code set: each coarse bit toggled from
    # CC = 31, and the fine bank's span, as 1/f^2 shares (additive in capacitance)
    c0 = dict(cc=31, cf=32, cp=16, tail=tail, classb=0)
    pts = [dict(c0)] + [dict(c0, cc=31 ^ (1 << i)) for i in range(6)] + \
        [dict(c0, cf=0), dict(c0, cf=64)]
    r = tune(pts, "dco_presets_bits")
    u = 1.0 / np.array([x["freq_hz"] for x in r]) ** 2
    sign = [(-1.0 if (31 >> i) & 1 else 1.0) for i in range(6)]
    a_bit = [sign[i] * (u[1 + i] - u[0]) for i in range(6)]
    a_fine = (u[8] - u[7]) / 64.0
    ut = 1.0 / f_target ** 2

    def n_at(k):
        d = sum(a_bit[i] * (((k >> i) & 1) - ((31 >> i) & 1)) for i in range(6))
        return 32 + (ut - u[0] - d) / a_fine

    cc = min(range(64), key=lambda k: abs(n_at(k) - 32))
    n0 = int(np.clip(round(n_at(cc)), HALF, 64 - HALF))
    # 2: CF codes n0 - HALF .. n0 + HALF measured directly at cc, between two
    # segments at n0 that give the drift since the start (removed linearly); the
    # DCO's state is probed in the last segment
    codes = list(range(n0 - HALF, n0 + HALF + 1))
    pts = [dict(c0, cc=cc, cf=n0)] + [dict(c0, cc=cc, cf=n) for n in codes] + \
        [dict(c0, cc=cc, cf=n0, cp=0), dict(c0, cc=cc, cf=n0, cp=32),
         dict(c0, cc=cc, cf=n0)]
    t, vd, cols, segs, _ = _run(pts, "dco_presets",
                                probes=[f"v({p})" for p in IC_NODES])
    fs = [_segment(t, vd, tm, te) for (_, tm, te) in segs]
    tmid = np.array([0.5 * (tm + te) for (_, tm, te) in segs])
    drift = (fs[-1][0] - fs[0][0]) / (tmid[-1] - tmid[0])
    fc = np.array([fs[1 + j][0] - drift * (tmid[1 + j] - tmid[-1])
                   for j in range(len(codes))])      # referred to the last segment
    # the step gear's 16 proportional units each way
    f_cp0, f_cp32 = (fs[-3 + j][0] - drift * (tmid[-3 + j] - tmid[-1]) for j in (0, 1))
    # the two adjacent codes that bracket f_target (frequency falls with CF)
    j = [k for k in range(len(codes) - 1) if fc[k] >= f_target > fc[k + 1]]
    if not j:
        raise common.BenchError(
            f"presets: CF {codes[0]}..{codes[-1]} at CC {cc} do not bracket "
            f"{f_target:.6g} Hz ({fc[0]:.6g} .. {fc[-1]:.6g})")
    k = j[0]
    cf = codes[k]
    frac12 = int(np.clip(round(4096 * (fc[k] - f_target) / (fc[k] - fc[k + 1])),
                         0, 4095))
    # state at the last TP maximum of the run (latest 40 % of the last segment)
    tp = cols[IC_NODES.index("tp")]
    win = np.nonzero((t >= segs[-1][1]) & (t <= segs[-1][2]))[0]
    late = win[-max(2, int(0.4 * len(win))):]
    idx = int(late[np.argmax(tp[late])])
    ic = {p: float(c[idx]) for p, c in zip(IC_NODES, cols)}
    return dict(cc=cc, cf=cf, frac12=frac12, tail=tail, freq_hz=float(fc[k]),
                freq_cf_hz=float(fc[k]), freq_cf1_hz=float(fc[k + 1]),
                prop16_hz=float(0.5 * (f_cp0 - f_cp32)),
                drift_hz_per_s=float(drift), amp_v=float(fs[-1][1]),
                ic_cf=n0, t_ic=float(t[idx]), ic=ic)


HALF = 3               # CF codes measured each side of the model's estimate


# Nodes of the DCO's state for .ic, as seen from a top level that instantiates
# hawtc_dco as xdco; "tp" and "tn" are the nets on its TP and TN ports.
IC_NODES = ["tp", "tn", "xdco.vct", "xdco.xcore.tail", "xdco.xcore.gp",
            "xdco.xcore.gn", "xdco.xcore.vbg", "xdco.xcore.vbc", "xdco.xcore.vgt",
            "xdco.xreg.ng", "xdco.xreg.vref", "xdco.xreg.am", "xdco.xreg.tl"]
