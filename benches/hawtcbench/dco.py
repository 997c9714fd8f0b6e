import os
import re
import sys

import numpy as np

from . import common

TSTEP = 5e-12          # print step
TMAX = 5e-12           # 50 steps a cycle up to 4 GHz (trap)
EDGE = 50e-12          # code edges (HAWTC block interfaces, Levels and polarities)
T_START = 25e-9        # start-up from the kick, gate bias and tail
# settle 4 ns after a capacitor code change, since 2 ns left amplitude and tail-node
# transients that gave prop units of 20.6 and 27.2 kHz in two tt runs
T_CODE = 4e-9
T_BIAS = 20e-9         # after a tail code or class change (gate RC 16 ns)
T_MEAS = 5e-9          # about 16 cycles
# the band estimate's code points read 3 ns (8 cycles down to 2.67 GHz) after 4.5 ns.
# their steps of 12 MHz and more keep REF's pattern (about 75 kHz between its two
# phases) under 1 kHz of fine step
T_STEP = 4.5e-9
T_STEP_MEAS = 3e-9

TAIL_DEFAULT = 40      # class-C, 0.908 V at the centre (tt)
# run the top of the range at a lower tail code, standing in for the amplitude loop,
# since tail 40 gives 1.25 V at CC = 0 (tt). the bottom of the range stays at this
# code because every change of tail code costs 20 ns of settling.
TAIL_FMAX = 29
TAIL_CLASSB = 32       # the sequencer's fixed class-B code
CENTRE = dict(cc=31, cf=32, cp=16)
F_LOCK = 3.2e9         # the loop's output frequency

# cells of the DCO deck
DECK_CELLS = ["hawtc_coil", "hawtc_tankreg", "hawtc_dco_core", "hawtc_dco_coarse",
              "hawtc_dco_fine", "hawtc_dco_prop", "hawtc_peakdet", "hawtc_div2_cml",
              "hawtc_clkbuf", "hawtc_bias"]


def _includes():
    """include lines of the cells and whether hawtc_bias is among them. ideal 15 uA
    sources stand in for a missing hawtc_bias (HAWTC block interfaces, Bias)"""
    if "SIGNOFF_NETLIST" in os.environ:
        return f".include {os.environ['SIGNOFF_NETLIST']}", True
    lines, missing = [], []
    for c in DECK_CELLS:
        f = common.cell_file(c)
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
    """node -> logic value of one code set"""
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
    """segment start, measure start and end times of each point"""
    segs, t, prev = [], 0.0, None
    for p in points:
        if "settle" in p:
            settle = p["settle"]
        elif prev is None:
            settle = T_START
        elif p["tail"] != prev["tail"] or p["classb"] != prev["classb"]:
            settle = T_BIAS
        else:
            settle = T_CODE
        meas = p.get("meas", T_MEAS)
        segs.append((t, t + settle, t + settle + meas))
        t += settle + meas
        prev = p
    return segs, t


def _sources(points, segs, vdd):
    """one PWL source a code bit, 50 ps edges"""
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


def _run(points, name, probes=(), tstop_extra=0.0, saves=None, tmax=TMAX):
    """one transient of dco_tune.sp, one segment a code set; returns (t, vd, probe
    columns, segs, points). only tp, tn and `saves` (the probes unless given) are
    saved"""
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
        TSTOP=f"{tstop:.6g}", TMAX=f"{tmax:.4g}", OUT=out.name,
        Q1=f"{common.vdd():.4g}", Q1B=f"{common.vdd() - 0.4:.4g}", PROBES=" ".join(probes),
        SAVES="save " + " ".join(["v(tp)", "v(tn)", *(probes if saves is None
                                                        else saves)]))
    common.run(deck, expect=["dco_tstop"])
    t, cols = common.read_wrdata(out)
    out.unlink()
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"{name}: transient stopped at {t[-1]:.4g} s")
    return t, cols[0], cols[1:], segs, points


def _segment(t, vd, t0, t1):
    """mean frequency over whole cycles and differential peak amplitude in [t0, t1]"""
    common.finite("segment: window", t0, t1)
    c = common.crossings(t, vd, 0.0, rising=True)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 8:
        raise common.BenchError(f"no oscillation between {t0:.4g} and {t1:.4g} s "
                                f"({len(c)} crossings)")
    f = (len(c) - 1) / (c[-1] - c[0])
    m = (t >= c[0]) & (t <= c[-1])
    amp = 0.5 * (vd[m].max() - vd[m].min())
    return f, amp


def tune(points, name="dco_tune", power=False):
    """points as dicts {cc, cf, cp, tail, classb}, returned with freq_hz and amp_v
    (differential peak) added, and with power the deck's supply power over each
    measuring window (power_mw: the DCO's own supply and the loads' with the bias
    block, REF's driver left out)"""
    probes = ["i(vddd)", "i(vdd)"] if power else []
    t, vd, cols, segs, pts = _run(points, name, probes=probes)
    res = []
    for p, (_, tm, te) in zip(pts, segs):
        f, a = _segment(t, vd, tm, te)
        r = dict(p, freq_hz=f, amp_v=a)
        if power:
            m = (t >= tm) & (t <= te)
            r["power_mw"] = -1e3 * common.vdd() * sum(_mean(t[m], c[m]) for c in cols)
        res.append(r)
    return res


# stress probes on the thin-oxide devices
STRESS_NODES = ["tp", "tn", "xdco.vct", "xdco.xcore.tail", "xdco.xcore.gp",
                "xdco.xcore.gn", "xdco.xcore.vbg", "vddd"]
CORE_PAIRS = [("tp", "xdco.xcore.gp"), ("tn", "xdco.xcore.gn"),
              ("tp", "xdco.xcore.tail"), ("tn", "xdco.xcore.tail"),
              ("xdco.xcore.gp", "xdco.xcore.tail"), ("xdco.xcore.gn", "xdco.xcore.tail"),
              ("tp", "0"), ("tn", "0"), ("xdco.xcore.gp", "0"), ("xdco.xcore.gn", "0"),
              ("vddd", "xdco.xcore.tail"), ("vddd", "xdco.xcore.vbg"),
              ("xdco.vct", "xdco.xcore.vbg"), ("vddd", "tp"), ("vddd", "tn")]


def _bank_probes():
    """plate and gate nodes of the coarse bank's switches (each bit's plates), as the
    simulated netlist names them: xu5.a in the schematic, xu5_a once extracted"""
    text = common.cells_path().read_text()
    if re.search(r"^\s*\.subckt\s+hawtc_dco_coarse_unit\s", text, re.I | re.M):
        sep = "."
    elif re.search(r"^\s*\.subckt\s+hawtc_dco_coarse\s", text, re.I | re.M):
        sep = "_"
        for i in range(6):
            for n in (f"xu{i}_a", f"xu{i}_b", f"g{i}"):
                if not re.search(rf"\s{n}\s", text):
                    raise common.BenchError(f"coarse bank netlist has no net {n}")
    else:
        return []
    out = []
    for i in range(6):
        out += [f"xdco.xcoarse.xu{i}{sep}a", f"xdco.xcoarse.xu{i}{sep}b",
                f"xdco.xcoarse.g{i}"]
    return out


def _pairs(names):
    """terminal pairs to check, the core's and each coarse unit's (plates a/b against
    their tank node, the gate g, VSS and VDD)"""
    pairs = list(CORE_PAIRS)
    for n in names:
        m = re.fullmatch(r"xdco\.xcoarse\.xu(\d)[._]([ab])", n)
        if m:
            i, side = m.groups()
            tank = "tp" if side == "a" else "tn"
            g = f"xdco.xcoarse.g{i}"
            pairs += [(n, tank), (n, g), (n, "0"), (n, "vddd"), (tank, g)]
    return pairs


def _stress(t, cols, names, t0, t1):
    """largest voltage between two terminals of a probed device over [t0, t1];
    returns (volts, pair)"""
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


def unit_hz(a, f=F_LOCK):
    """frequency step at f of a share a of 1/f^2, df = f^3 a / 2"""
    if not (np.isfinite(a) and np.isfinite(f) and f > 0):
        raise common.BenchError(f"unit: share {a} at {f} Hz")
    return 0.5 * f ** 3 * a


def measure(with_pair=False):
    """figures of the DCO at the current corner from one transient, the centre in
    both classes, then the range and the per-bit shares at TAIL_FMAX"""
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
    # bands from per-bit shares of 1/f^2, which is additive in capacitance
    # (1/f^2 = 4 pi^2 L C)
    u = 1.0 / f ** 2
    u0 = 0.5 * (u[2] + u[4])              # all off, before and after the prop step
    a_prop = (u[3] - u0) / 32.0
    a_bit = u[5:11] - u[4]
    a_fine = (u[11] - u[4]) / 64.0

    def fband(k, n, cp=16):
        bits = sum(a_bit[i] for i in range(6) if (k >> i) & 1)
        return 1.0 / np.sqrt(u[4] + bits + n * a_fine + cp * a_prop)

    # band model against the measured bottom of the range (same tail code)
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
    # band table
    with open(common.workdir("dco") / "bands.csv", "w") as fh:
        fh.write("band,f_cf0_ghz,f_cf64_ghz\n")
        for k in range(64):
            fh.write(f"{k},{fband(k, 0) / 1e9:.6f},{fband(k, 64) / 1e9:.6f}\n")
    # power at the centre, class-C
    _, tm, te = segs[0]
    m = (t >= tm) & (t <= te)
    p_dco = -common.vdd() * np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
    # proportional unit at 3.2 GHz, where the loop runs it. the centre codes sit 3.01
    # to 3.40 GHz over the corners, and f^3 there spread the unit 1.44:1
    prop_unit = unit_hz(a_prop)
    # stress over every measuring window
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


# amplitude sweep
# run class-C first, since back from class-B its gate bias recovers through the
# replica's 20 k in hundreds of ns. class-B's gates reach VCT in about 22 ns (tt), and
# after a tail step the amplitude per mA needs about 15 ns to hold.
# at ss_hot the class-C start from the kick overshoots for about 30 ns, and the step
# down from 56 to 32 undershoots: 16 and 14 ns read 0.939 and 0.571 V there against
# 0.851 and 0.648 V settled
SWEEP = (("C", 40, 36e-9, 3e-9),       # class, tail code, settle, measure
         ("C", 56, 12e-9, 3e-9),
         ("C", 32, 32e-9, 3e-9),
         ("B", 24, 34e-9, 3e-9),
         ("B", 32, 14e-9, 3e-9),
         ("B", 40, 14e-9, 3e-9))
SWEEP_TMAX = 6.25e-12  # 50 steps a cycle at 3.2 GHz
# top amplitude that the registers allow, with the amplitude row's whole window above
# its target (the loop stops up to a step past it, and the detector adds its offset)
AT_MAX = 8
AMP_WINDOW = 1.10
CONDUCTING = 0.05      # a device conducts above 5 % of its peak drain current
PAIR = ["@m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8[id]",
        "@m.xdco.xcore.xm2.msky130_fd_pr__nfet_01v8[id]"]
PAIR_VTH = ["@m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8[vth]",
            "@m.xdco.xcore.xm2.msky130_fd_pr__nfet_01v8[vth]"]
# gate and drain of each pair device
PAIR_NODES = [("xdco.xcore.gp", "tp"), ("xdco.xcore.gn", "tn")]


def amp_target(at):
    """differential peak target of AT code at"""
    return 0.50 + 0.05 * at


def amp_top(at_max=AT_MAX):
    return AMP_WINDOW * amp_target(at_max)


def _cycles(t, vd, t0, t1):
    """samples over the whole cycles of vd between t0 and t1"""
    common.finite("cycles: window", t0, t1)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vd))
            and np.all(np.diff(t) > 0)):
        raise common.BenchError("waveform with gaps or out-of-order times")
    c = common.crossings(t, vd, 0.0, rising=True)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 8:
        raise common.BenchError(f"no oscillation between {t0:.4g} and {t1:.4g} s "
                                f"({len(c)} crossings)")
    return (t >= c[0]) & (t <= c[-1])


def _mean(t, x):
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def _conduction_deg(t, i):
    """degrees of the cycle in which i is over CONDUCTING of its peak, over samples
    that span whole cycles"""
    common.finite("conduction", t, i, n=2)
    if not (t[-1] > t[0] and i.max() > 0):
        raise common.BenchError("conduction: no time span or no current")
    s = i - CONDUCTING * i.max()
    a, b = s[:-1], s[1:]
    part = np.where((a > 0) & (b > 0), 1.0, 0.0)
    cross = (a > 0) != (b > 0)
    part[cross] = np.maximum(a[cross], b[cross]) / np.abs(a[cross] - b[cross])
    return 360.0 * float(np.sum(part * np.diff(t)) / (t[-1] - t[0]))


def _sweep_row(t, vd, vtail, pair, cls, tail, t0, t1):
    """one sweep point from its measuring window. the tail current is the pair's
    mean drain current, the current the tank sees while the tail node still moves"""
    m = _cycles(t, vd, t0, t1)
    tw = t[m]
    c = common.crossings(tw, vd[m], 0.0, rising=True)
    i1, i2 = pair[0][m], pair[1][m]
    if min(i1.max(), i2.max()) <= 0:
        raise common.BenchError(f"class {cls} tail {tail}: a pair device carries no "
                                f"current")
    return dict(cls=cls, tail=tail, amp=0.5 * float(vd[m].max() - vd[m].min()),
                freq=(len(c) - 1) / (c[-1] - c[0]), itail=_mean(tw, i1 + i2),
                vtail=_mean(tw, vtail[m]),
                cond=0.5 * (_conduction_deg(tw, i1) + _conduction_deg(tw, i2)))


def crest_margin(t, gate, drain, vth):
    """pair threshold minus (gate - drain) at the worst sample, which is the gate
    crest against the drain trough, the worse of the devices. gate, drain and vth
    hold one column a device. a negative margin puts the device in triode at the
    crest"""
    worst = None
    for g, d, v in zip(gate, drain, vth):
        g, d, v = (np.asarray(x, float) for x in (g, d, v))
        if len(g) < 3 or not (len(g) == len(d) == len(v) == len(t)):
            raise common.BenchError("crest margin: columns of unequal or short length")
        if not (np.all(np.isfinite(g)) and np.all(np.isfinite(d))
                and np.all(np.isfinite(v))):
            raise common.BenchError("crest margin: values that are not finite")
        m = float(np.min(v - (g - d)))
        worst = m if worst is None else min(worst, m)
    if worst is None:
        raise common.BenchError("crest margin: no device")
    return worst


def _lowest_code(rows, level, keys=("stress",)):
    """lowest tail code (interpolated, rounded up) at which the amplitude reaches
    level, and each of keys interpolated there; None when no swept code reaches it"""
    common.finite("lowest code", [r["amp"] for r in rows], [r["tail"] for r in rows],
                  level)
    rows = sorted(rows, key=lambda r: r["tail"])
    if rows[0]["amp"] >= level:
        raise common.BenchError(f"amplitude {rows[0]['amp']:.3f} V at tail code "
                                f"{rows[0]['tail']}, the lowest swept, already "
                                f"reaches {level} V")
    for lo, hi in zip(rows[:-1], rows[1:]):
        if hi["amp"] >= level:
            x = lo["tail"] + (hi["tail"] - lo["tail"]) * (level - lo["amp"]) / \
                (hi["amp"] - lo["amp"])
            code = int(np.ceil(x - 1e-9))
            w = (code - lo["tail"]) / (hi["tail"] - lo["tail"])
            return (code, *[lo[k] + w * (hi[k] - lo[k]) for k in keys])
    return None


def write_sweep(path, rows):
    with open(path, "w") as fh:
        fh.write("class,tail,amp_v,freq_hz,itail_ma,vtail_v,conduction_deg,"
                 "stress_v\n")
        for r in rows:
            fh.write(f"{r['cls']},{r['tail']},{r['amp']:.5f},{r['freq']:.6e},"
                     f"{1e3 * r['itail']:.5f},{r['vtail']:.5f},{r['cond']:.2f},"
                     f"{r['stress']:.4f}\n")


def sweep_figures(rows, tail=TAIL_DEFAULT, level=None):
    """class figures at one tail code; class-C's lowest code for the top amplitude
    `level` (amp_top() unless given), or the DAC's top code where no code reaches it,
    with its stress and crest margin there, and class-B's stress at its own code"""
    def at_code(cls, code):
        r = [x for x in rows if x["cls"] == cls and x["tail"] == code]
        if len(r) != 1:
            raise common.BenchError(f"sweep has {len(r)} class-{cls} points at "
                                    f"tail code {code}")
        return r[0]

    c, b = at_code("C", tail), at_code("B", tail)
    per_c = c["amp"] / (1e3 * c["itail"])
    per_b = b["amp"] / (1e3 * b["itail"])
    figs = dict(sweep_amp_classc_v=c["amp"], sweep_amp_classb_v=b["amp"],
                sweep_tail_code=tail,
                amp_per_ma_classc_v=per_c, amp_per_ma_classb_v=per_b,
                amp_per_ma_ratio=per_c / per_b,
                vtail_classc_v=c["vtail"], vtail_classb_v=b["vtail"],
                conduction_classc_deg=c["cond"], conduction_classb_deg=b["cond"])
    level = amp_top() if level is None else level
    found = _lowest_code([x for x in rows if x["cls"] == "C"], level,
                         keys=("stress", "crest"))
    if found is None:
        # short of the top amplitude at the DAC's top code the loop rails there, and
        # that is the largest class-C amplitude it can hold
        top = [x for x in rows if x["cls"] == "C" and x["tail"] == TAIL_TOP]
        if len(top) != 1:
            raise common.BenchError(f"no swept class-C tail code reaches the top "
                                    f"amplitude {level:.3f} V")
        found = (TAIL_TOP, top[0]["stress"], top[0]["crest"])
        figs["amp_top_rail_v"] = top[0]["amp"]
    figs["amp_top_v"] = level
    (figs["tail_top_classc"], figs["stress_top_classc_v"],
     figs["classc_crest_margin_v"]) = found
    figs["stress_classb_v"] = at_code("B", TAIL_CLASSB)["stress"]
    return figs


def lock_band_codes(f_target=3.2e9):
    """coarse band and fine code nearest f_target from this run's dco/bands.csv,
    where the tank has the impedance that the locked loop sees"""
    sys.path.insert(0, str(common.ROOT))
    from model import ModelError
    from model.fit import read_bands
    try:
        hi, lo = read_bands(common.workdir("dco") / "bands.csv")
    except ModelError as e:
        raise common.BenchError(f"band table: {e}") from None
    u0, u64, ut = 1.0 / hi ** 2, 1.0 / lo ** 2, 1.0 / f_target ** 2
    x = 64.0 * (ut - u0) / (u64 - u0)
    cc = int(np.argmin(np.abs(x - 32.0)))
    if not 0 <= x[cc] <= 64:
        raise common.BenchError(f"no band reaches {f_target / 1e9:.4f} GHz")
    return dict(cc=cc, cf=int(round(x[cc])))


def _sweep_rows(schedule, base, name="dco_amp_sweep"):
    """rows of one sweep transient at the code set base"""
    pts = [dict(base, tail=k, classb=int(cls == "B"), settle=ts, meas=tm)
           for cls, k, ts, tm in schedule]
    probes = STRESS_NODES + _bank_probes()
    names = [f"v({p})" for p in probes]
    t, vd, cols, segs, pts = _run(pts, name, probes=names + PAIR + PAIR_VTH,
                                  tmax=SWEEP_TMAX)
    volts = cols[:len(probes)]
    pair = cols[len(probes):len(probes) + 2]
    vth = cols[len(probes) + 2:]
    gates = [volts[probes.index(g)] for g, _ in PAIR_NODES]
    drains = [volts[probes.index(d)] for _, d in PAIR_NODES]
    vtail = volts[probes.index("xdco.xcore.tail")]
    gate = 0.5 * (volts[probes.index("xdco.xcore.gp")] +
                  volts[probes.index("xdco.xcore.gn")]) - volts[probes.index("xdco.vct")]
    rows = []
    for (cls, k, _, _), (_, tm, te) in zip(schedule, segs):
        r = _sweep_row(t, vd, vtail, pair, cls, k, tm, te)
        r["stress"], _ = _stress(t, volts, probes, tm, te)
        m = _cycles(t, vd, tm, te)
        r["crest"] = crest_margin(t[m], [g[m] for g in gates], [d[m] for d in drains],
                                  [v[m] for v in vth])
        m = (t >= tm) & (t <= te)
        r["gate"] = _mean(t[m], gate[m])
        rows.append(r)
    return rows


# where the schedule's lowest class-C code already reaches the top amplitude (fast
# and hot, low resistors), class-C runs again from the start, a step of codes lower
# each time, with the schedule's first settling. where its highest code falls short
# of it (fast and cold, high resistors), class-C runs once more at the DAC's top code,
# where the amplitude loop rails
EXTEND_STEP = 8
TAIL_TOP = 63


def extension_code(rows, level):
    """the next class-C code to run, or None when the class-C rows bracket level or
    no code is left beyond them"""
    c = [r for r in rows if r["cls"] == "C"]
    if not c:
        raise common.BenchError("sweep has no class-C row")
    common.finite("sweep extension", [r["amp"] for r in c], [r["tail"] for r in c],
                  level)
    low = min(c, key=lambda r: r["tail"])
    high = max(c, key=lambda r: r["tail"])
    if low["amp"] >= level:
        return int(low["tail"]) - EXTEND_STEP if low["tail"] >= EXTEND_STEP else None
    if high["amp"] < level and high["tail"] < TAIL_TOP:
        return TAIL_TOP
    return None


def amp_sweep(schedule=SWEEP, codes=None):
    """amplitude against tail code in both classes at the centre or at `codes`
    ({cc, cf}); writes dco/amp_sweep.csv and returns the figures at TAIL_DEFAULT"""
    base = dict(CENTRE, **(codes or {}))
    rows = _sweep_rows(schedule, base)
    first = next(x for x in schedule if x[0] == "C")
    while (code := extension_code(rows, amp_top())) is not None:
        rows += _sweep_rows((("C", code, first[2], first[3]),), base,
                            f"dco_amp_sweep_c{code}")
    write_sweep(common.workdir("dco") / "amp_sweep.csv", rows)
    figs = sweep_figures(rows)
    # class-B's gates sit below VCT at the default code, and its amplitude per mA
    # reads high by about 0.04 % a mV there (tt)
    last = [r for r in rows if r["cls"] == "B" and r["tail"] == TAIL_DEFAULT]
    figs["gate_below_vct_classb_mv"] = -1e3 * last[0]["gate"]
    return figs


def band_estimate(f_target=3.2e9, tail=TAIL_DEFAULT, tmax=TMAX):
    """coarse band nearest f_target in class-C at `tail` (CP = 16) and its fine code,
    from a band model around the centre. returns cc, cf (a float), amp_v and
    `ic`, the DCO's state at the centre codes after start-up. `tmax` is the caller's
    time step, since the trapezoidal rule's frequency error follows it."""
    # coarse bits toggled from CC = 31, and the fine span
    c0 = dict(cc=31, cf=32, cp=16, tail=tail, classb=0)
    step = dict(settle=T_STEP, meas=T_STEP_MEAS)
    pts = [dict(c0)] + [dict(c0, cc=31 ^ (1 << i), **step) for i in range(6)] + \
        [dict(c0, cf=0, **step), dict(c0, cf=64, **step)]
    t, vd, cols, segs, _ = _run(pts, "dco_presets_bits", tmax=tmax,
                                probes=[f"v({p})" for p in IC_NODES])
    fs = [_segment(t, vd, tm, te) for (_, tm, te) in segs]
    u = 1.0 / np.array([x[0] for x in fs]) ** 2
    sign = [(-1.0 if (31 >> i) & 1 else 1.0) for i in range(6)]
    a_bit = [sign[i] * (u[1 + i] - u[0]) for i in range(6)]
    a_fine = (u[8] - u[7]) / 64.0
    ut = 1.0 / f_target ** 2

    def n_at(k):
        d = sum(a_bit[i] * (((k >> i) & 1) - ((31 >> i) & 1)) for i in range(6))
        return 32 + (ut - u[0] - d) / a_fine

    cc = min(range(64), key=lambda k: abs(n_at(k) - 32))

    # state at the last TP maximum of the centre's window
    tp = cols[IC_NODES.index("tp")]
    win = np.nonzero((t >= segs[0][1]) & (t <= segs[0][2]))[0]
    late = win[-max(2, int(0.4 * len(win))):]
    idx = int(late[np.argmax(tp[late])])
    ic = {p: float(c[idx]) for p, c in zip(IC_NODES, cols)}
    return dict(cc=cc, cf=float(n_at(cc)), tail=tail, amp_v=float(fs[0][1]), ic=ic)


# DCO state for .ic, named for a top level with hawtc_dco as xdco
IC_NODES = ["tp", "tn", "xdco.vct", "xdco.xcore.tail", "xdco.xcore.gp",
            "xdco.xcore.gn", "xdco.xcore.vbg", "xdco.xcore.vbc", "xdco.xcore.vgt",
            "xdco.xcore.vgf", "xdco.xcore.vgd", "xdco.xcore.vcas",
            "xdco.xreg.ng", "xdco.xreg.vref", "xdco.xreg.am", "xdco.xreg.tl"]
