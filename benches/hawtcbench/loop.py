import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import common, trip

T_REF = 10e-9            # 100 MHz
EDGE = 50e-12            # REF edges (HAWTC block interfaces, Levels and polarities)
T_ARSTN = 3e-9           # ARSTN rises before REF's first edge
T_REL = 5e-9             # release, REF's first rising edge (mid-crossing)
N_LAST = 40              # last cycle of the step run
K_STEP = 12              # 20 ps step (REF later) from this edge on, 40-cycle run
K_STEP_RUN = 18          # the same in the transistor run, after the release, 4 cycles
N_HOLD = 4               # to settle and 12 judged; then held N_HOLD cycles in the band
N_LOCK_BEHAV = 17        # behavioural lock runs: release, 4 cycles to settle, 12 judged
STEP = 20e-12
N_LOCK = 12              # lock judged over the last 12 cycles
LOCK_MEAN_PS = 1.0
ALIGN_PS = 2.0
T_FREE = 20e-9           # free-running window before the loop closes
FREE_KHZ = 30.0
TMAX = 6.25e-12          # 50 steps a DCO cycle at 3.2 GHz
TSTEP = 6.25e-12
SPAN = 4                 # fine codes between the two points of the fine step
T_S0 = 30e-9             # stepped run, settling at the estimate
T_SEG = 10e-9            # then one REF period a code set
T_STEPPED = 93e-9        # ends 3 ns into a REF low phase
LAT_CYCLES = 2.6         # release plus 2.6 REF periods
LOGIC_POWER = common.ROOT / "flow" / "logic_power.toml"
F_TARGET = 3.2e9
GEAR_STEP = 2            # P_GEAR 0 high, 1 low, 2 step gear
KP = 1
AT = 8


def say(msg):
    print(f"loop: {msg}", file=sys.stderr, flush=True)


# leaf blocks

def parse_behav(arg):
    """--behav as none, all, or a list of blocks (with or without hawtc_). all may
    come first and -block takes a block out, as in "all,-bias,-div16"."""
    out = set()
    for w in (b.strip() for b in (arg or "none").split(",")):
        if w in ("", "none"):
            continue
        if w == "all":
            out |= set(common.CELLS)
            continue
        drop = w.startswith("-")
        n = w.lstrip("-")
        n = n if n.startswith("hawtc_") else f"hawtc_{n}"
        if n not in common.CELLS:
            raise common.BenchError(f"--behav: {n} is not a leaf block")
        if drop:
            out.discard(n)
        else:
            out.add(n)
    return out


def _drop_subckts(text, blocks):
    """the netlist without the .subckt definitions of `blocks` and their parts
    (hawtc_<block>_<part>)"""
    out, skip = [], False
    for line in text.splitlines():
        w = line.split()
        if not skip and w and w[0].lower() == ".subckt" and len(w) > 1:
            n = w[1].lower()
            if any(n == b or (n.startswith(b + "_") and n not in common.CELLS)
                   for b in blocks):
                skip = True
        if skip:
            if w and w[0].lower() == ".ends":
                skip = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def cells(behav, name="cells.spice"):
    """writes the loop's cells netlist; returns (path, blocks taken behavioural)"""
    wd = common.workdir("loop")
    beh = set(behav)
    if "SIGNOFF_NETLIST" in os.environ:
        src = Path(os.environ["SIGNOFF_NETLIST"])
        if not src.exists():
            raise common.BenchError(f"cells netlist {src} missing")
        text = src.read_text()
        for c in common.CELLS:
            if c not in beh and not re.search(rf"^\s*\.subckt\s+{c}\s", text,
                                              re.IGNORECASE | re.MULTILINE):
                raise common.BenchError(f"cell {c} not in {src}")
        parts = [f"* cells of the loop bench: {src}, behavioural views of "
                 f"{' '.join(sorted(beh)) or 'none'}", _drop_subckts(text, beh)]
    else:
        parts = []
        for c in common.CELLS:
            f = common.cell_file(c)
            if c in beh:
                continue
            if not f.exists():
                raise common.BenchError(f"{c}: no netlist {f}")
            parts.append(f.read_text())
    for c in common.CELLS:
        if c in beh:
            f = common.ROOT / "circuits" / "behavioural" / f"{c}.sp"
            if not f.exists():
                raise common.BenchError(f"no behavioural view {f}")
            parts.append(f.read_text())
    p = wd / name
    p.write_text("\n".join(parts))
    return p, beh


# logic

def cosim_library():
    """builds the logic's d_cosim library in the work folder (rtl/cosim.mk)"""
    mk = common.ROOT / "rtl" / "cosim.mk"
    top = common.ROOT / "rtl" / "hawtc_cosim.sv"
    if not mk.exists() or not top.exists():
        raise common.BenchError("rtl/cosim.mk or rtl/hawtc_cosim.sv missing")
    d = common.workdir("loop") / "cosim"        # make's recipe rebuilds it whole
    r = subprocess.run(["make", "-s", "-f", str(mk), "cosim", f"COSIM_DIR={d}"],
                       cwd=common.ROOT, capture_output=True, text=True)
    so = d / "hawtc_cosim.so"
    if r.returncode != 0 or not so.exists():
        raise common.BenchError(f"cosim build failed: {(r.stdout + r.stderr)[-600:]}")
    return so


def in_vec(pre, closed):
    """in_vec bit -> digital node (HAWTC block interfaces, Logic ports and registers)"""
    b = {0: "dref", 1: "darstn", 2: "dpd", 3: "dahi", 4: "dfb"}

    def field(lo, width, value):
        for i in range(width):
            b[lo + i] = "dhi" if (int(value) >> i) & 1 else "dlo"
    field(5, 6, pre["cc"])
    field(11, 6, pre["cfi"])
    field(17, 12, pre["cff"])
    field(29, 6, pre["tail"])
    field(35, 1, 0)                 # class-C
    field(36, 4, AT)
    field(40, 2, GEAR_STEP)
    field(42, 5, KP)
    field(47, 1, 1 if closed else 0)
    return [b[i] for i in range(48)]


def out_names():
    """out_vec bit -> analog node, without brackets since XSPICE reads them as
    vectors"""
    n = [f"cc{i}" for i in range(6)] + [f"cf{i}" for i in range(64)] + \
        [f"cp{i}" for i in range(32)] + [f"tail{i}" for i in range(6)] + \
        ["CLASSB"] + [f"at{i}" for i in range(4)] + ["RSTN", "EN", "LOCK", "FALLBACK"]
    assert len(n) == 117
    return n


def _wrap(words, first, width=88):
    lines, line = [], first
    for w in words:
        if len(line) + len(w) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return "\n".join(lines)


def _bus(name, w):
    return [f"{name}{i}" for i in range(w - 1, -1, -1)]


def pll_instance():
    ports = ["VDD", "0", "REF"] + _bus("cc", 6) + _bus("cf", 64) + _bus("cp", 32) + \
        _bus("tail", 6) + ["CLASSB"] + _bus("at", 4) + \
        ["RSTN", "EN", "PD", "AHI", "FB", "FBB", "FBL", "CK", "CKB", "hawtc_pll"]
    return _wrap(ports, "xpll")


def logic_instance(pre, closed):
    """the logic and its output bridges. each output whose preset is 1 is held high
    over the first 100 ps, since under uic a dac_bridge starts at 0 and gets the
    presets a step later, which would drop TAIL, EN and the codes for tens of ps and
    kick the tank for tens of ns."""
    ins = list(reversed(in_vec(pre, closed)))                 # MSB first
    outs = [f"dq{i}" for i in range(116, -1, -1)]
    a = _wrap(["["] + ins + ["]", "["] + outs + ["]", "hawtc_logic"], "Alogic")
    names = out_names()
    high = reset_levels(pre)
    held = [f"Bhold{i} {names[i]} 0 V = max(v(qa{i}), v(vinit))"
            for i in range(117) if high.get(names[i])]
    dac_out = [f"qa{i}" if high.get(names[i]) else names[i] for i in range(116, -1, -1)]
    d = _wrap(["["] + outs + ["]", "["] + dac_out + ["]", "dac_cmos"], "Adac")
    return a, d + "\n" + "\n".join(held)


def probes():
    cf = " + ".join(f"v(cf{i})" for i in range(64))
    cp = " + ".join(f"v(cp{i})" for i in range(32))
    tl = " + ".join(f"{1 << i} * v(tail{i})" for i in range(6))
    return (_wrap(f"({cf}) / v(VDD)".split(), "BCFU cfu 0 V =") + "\n" +
            _wrap(f"({cp}) / v(VDD)".split(), "BCPU cpu 0 V =") + "\n" +
            _wrap(f"({tl}) / v(VDD)".split(), "BTLU tlu 0 V ="))


def ref_pwl(edges, vdd):
    """REF from the mid-crossing times of its rising edges, high for half a period"""
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e - EDGE / 2, 0.0), (e + EDGE / 2, vdd),
                (e + T_REF / 2 - EDGE / 2, vdd), (e + T_REF / 2 + EDGE / 2, 0.0)]
    return _wrap([f"{t:.9g} {v:.4g}" for t, v in pts], "").lstrip("\n ")


def edges(n, delay=0.0, step=True, k_step=K_STEP):
    """rising-edge times for k = 1..n, those after the release shifted by delay and
    those from k_step on by the step"""
    e = []
    for k in range(1, n + 1):
        t = T_REL + (k - 1) * T_REF
        if k >= 2:
            t += delay
        if step and k >= k_step:
            t += STEP
        e.append(t)
    return e


# nets that only a source drives: their sources set them
NO_IC = {"arstn", "vinit", "cfu", "cpu", "tlu", "lock", "fallback"}


def ic_line(ic):
    items = [f"v({n})={v:.6g}" for n, v in sorted(ic.items())
             if n not in NO_IC and not re.match(r"qa\d", n)]
    return _wrap(items, "").lstrip("\n ") if items else ""


def reset_levels(pre, cp=16):
    """the logic's outputs in reset, node -> 0 or 1"""
    v = {}
    for i in range(6):
        v[f"cc{i}"] = (pre["cc"] >> i) & 1
        v[f"tail{i}"] = (pre["tail"] >> i) & 1
    for i in range(64):
        v[f"cf{i}"] = int(i < pre["cfi"])
    for i in range(32):
        v[f"cp{i}"] = int(i < cp)
    for i in range(4):
        v[f"at{i}"] = (AT >> i) & 1
    v.update(CLASSB=0, RSTN=0, EN=1, LOCK=0, FALLBACK=0)
    return v


def reset_sources(pre, vdd):
    """the logic's outputs in reset as DC sources, for the operating point"""
    return stepped_sources([(0.0, pre, 16)], vdd)


def stepped_sources(steps, vdd):
    """the logic's outputs as PWL sources, steps being (time, preset dict, CP code)
    with 50 ps edges"""
    levels = [(t, reset_levels(p, cp)) for t, p, cp in steps]
    out = []
    for n, b0 in levels[0][1].items():
        pts = [(0.0, b0)]
        for (t, lv), (_, prev) in zip(levels[1:], levels):
            if lv[n] != prev[n]:
                pts += [(t, prev[n]), (t + EDGE, lv[n])]
        if len(pts) == 1:
            out.append(f"VR_{n} {n} 0 {vdd * b0:.4g}")
        else:
            out.append(_wrap([f"{t:.6g} {vdd * b:.4g}" for t, b in pts],
                             f"VR_{n} {n} 0 pwl(") + " )")
    return "\n".join(out)


def _save(waves):
    """only the recorded vectors, since the loop's rawfile in memory grows past a GB"""
    vecs = ["v(REF)", "v(FB)", "v(PD)", "v(cfu)", "v(cpu)", "i(VDD)"]
    for w in waves.split():
        m = re.fullmatch(r"v\(([^,()]+),([^,()]+)\)", w)
        vecs += [f"v({m.group(1)})", f"v({m.group(2)})"] if m else [w]
    return ".save " + " ".join(vecs)


def solver(cells_path):
    """klu for a deck of transistor blocks, the default solver where a behavioural
    view stands in"""
    text = Path(cells_path).read_text()
    return "" if re.search(r"^\*.*behavioural view", text, re.MULTILINE) else "klu pivrel=1"


def render(name, pre, so, cells_path, closed, ref_edges, tstop, ic, waves="",
           op=False, il=None, t_arstn=T_ARSTN, save=True, sources=None):
    wd = common.workdir("loop")
    out = wd / f"{name}.dat"
    if out.exists():
        out.unlink()
    vdd = common.vdd()
    logic, dac = logic_instance(pre, closed)
    if op:
        logic, dac = "* (no logic at the operating point)", reset_sources(pre, vdd)
    elif sources:
        logic, dac = "* (no logic: codes stepped in reset)", sources
    deck = common.render(
        common.ROOT / "benches" / "loop.sp", wd / f"{name}.sp", SOLVER=solver(cells_path),
        CELLS=str(cells_path), REF_PWL=ref_pwl(ref_edges, vdd),
        T_ARSTN=f"{t_arstn:.6g}", T_ARSTN1=f"{t_arstn + EDGE:.6g}",
        ALTER="\n".join(f"alter @{n}[ic] = {v:.6g}" for n, v in sorted((il or {}).items())),
        PLL=pll_instance(), LOGIC=logic, COSIM=str(so), DAC=dac, PROBES=probes(),
        IC=ic_line(ic), TSTEP=f"{TSTEP:.4g}", TSTOP=f"{tstop:.9g}",
        TMAX=f"{TMAX:.4g}", OUT=out.name, WAVES=waves,
        SAVE=_save(waves) if save else "")
    return deck, out


def op_state(pre, so, cells_path, tag="loop"):
    """node voltages at the loop deck's operating point (logic in reset, codes at the
    presets, tank at rest). they start every node the DCO's .ic does not name, since
    transistor blocks would otherwise start from 0 V under uic."""
    deck, _ = render(f"{tag}_op", pre, so, cells_path, False, edges(2, 0.0, False),
                     2 * T_REF, {}, op=True, save=False)
    text = deck.read_text()
    a = text.index("\n.ic ")
    b = text.index("\n.options method=trap")
    text = text[:a] + text[b:text.index("\n.tran ")] + "\n" + \
        f".control\nop\nprint all\necho \"{tag}_op_done = 1\"\n.endc\n.end\n"
    deck.write_text(text)
    common.run(deck, expect=[f"{tag}_op_done"])
    state = {}
    pat = re.compile(r"^\s*(?:v\()?([A-Za-z0-9_.\[\]]+)\)?\s*=\s*([-+0-9.eE]+)\s*$")
    for line in deck.with_suffix(".log").read_text().splitlines():
        m = pat.match(line)
        if m and "#" not in m.group(1) and m.group(1) != f"{tag}_op_done":
            state[m.group(1).lower()] = float(m.group(2))
    if not state:
        raise common.BenchError(f"{deck.name}: no node voltages printed")
    return state


def read_raw(path):
    """ngspice binary rawfile (one real plot) as names and an array [points, vars]"""
    data = Path(path).read_bytes()
    k = data.find(b"Binary:\n")
    if k < 0:
        raise common.BenchError(f"{path}: not a binary rawfile")
    head = data[:k].decode(errors="replace").splitlines()
    nv = int(next(h for h in head if h.startswith("No. Variables:")).split(":")[1])
    npts = int(next(h for h in head if h.startswith("No. Points:")).split(":")[1])
    i = head.index("Variables:")
    names = [h.split()[1] for h in head[i + 1:i + 1 + nv]]
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nv * npts], dtype=np.float64)
    if arr.size != nv * npts:
        raise common.BenchError(f"{path}: truncated")
    return names, arr.reshape(npts, nv)


def stepped_run(pre, so, cells_path, ic, tag="loop", t_s0=T_S0):
    """the presets in the loop deck at its own step, in reset with REF running, from
    `ic`. t_s0 at the estimate, then one REF period each at SPAN fine units fewer, the
    estimate, CP = 0, CP = 32 and the estimate again. each code set is measured over
    its REF high phase, so the REF pattern drops out of the differences, and against
    the estimate's frequency interpolated over its three periods, so the drift does
    too. returns the presets found and the state the loop runs start from (node
    voltages and inductor currents at the last TP maximum while REF is low)."""
    n0 = pre["cfi"]
    if not SPAN <= n0 <= 63:
        raise common.BenchError(f"stepped run: CF {n0} leaves no room for the step")
    t_stepped = t_s0 + T_STEPPED - T_S0
    t1 = [t_s0 + k * T_SEG + 0.5e-9 for k in range(5)]
    steps = [(0.0, pre, 16), (t1[0], dict(pre, cfi=n0 - SPAN), 16), (t1[1], pre, 16),
             (t1[2], pre, 0), (t1[3], pre, 32), (t1[4], pre, 16)]
    # measuring windows in the REF high phases
    high = [t_s0 - T_REF / 2] + [t_s0 + k * T_SEG + T_REF / 2 for k in range(4)] + \
        [t_stepped - 3e-9 - T_REF / 2]
    tstop = t_stepped
    tstart = t_s0 - T_REF - 0.4e-9
    n = int(tstop / T_REF) + 1
    vdd = common.vdd()
    deck, _ = render(f"{tag}_stepped", pre, so, cells_path, False, edges(n, 0.0, step=False),
                     tstop, ic, t_arstn=tstop + T_REF, save=False,
                     sources=stepped_sources(steps, vdd))
    text = deck.read_text()
    a = text.index("\n.tran ")
    text = text[:a] + f"\n.tran {TSTEP:.4g} {tstop:.9g} {tstart:.9g} {TMAX:.4g} uic\n" \
        f".control\nrun\nwrite {tag}_stepped.raw\necho \"{tag}_stepped_done = 1\"\n.endc\n" \
        ".end\n"
    deck.write_text(text)
    raw = deck.parent / f"{tag}_stepped.raw"
    if raw.exists():
        raw.unlink()
    common.run(deck, expect=[f"{tag}_stepped_done"])
    names, d = read_raw(raw)
    raw.unlink()
    low = [nm.lower() for nm in names]
    it = low.index("time")
    itp = low.index("v(xpll.tp)") if "v(xpll.tp)" in low else low.index("xpll.tp")
    itn = low.index("v(xpll.tn)") if "v(xpll.tn)" in low else low.index("xpll.tn")
    t, vd = d[:, it], d[:, itp] - d[:, itn]

    f = np.array([common.freq(t, vd, w, w + T_REF / 2) for w in high])
    tmid = np.array(high) + T_REF / 4
    at_ref = [0, 2, 5]
    f_ref = np.interp(tmid, tmid[at_ref], f[at_ref])
    step = (f[1] - f_ref[1]) / SPAN
    if step <= 0:
        raise common.BenchError(f"stepped run: fine step {step:.4g} Hz not positive")
    prop16 = 0.5 * ((f[3] - f_ref[3]) - (f[4] - f_ref[4]))
    if prop16 <= 0:
        raise common.BenchError("stepped run: proportional span not positive")
    # estimate over the last REF period
    w_end = tstop - 3e-9 - T_REF
    f_end = common.freq(t, vd, w_end, w_end + T_REF)
    m_end = (t >= w_end) & (t <= w_end + T_REF)
    amp = 0.5 * (vd[m_end].max() - vd[m_end].min())
    x = n0 + (f_end - F_TARGET) / step

    # state in the last 0.4 ns, while REF is low
    last = np.nonzero(t >= tstop - 0.4e-9)[0]
    j = int(last[np.argmax(d[last, itp])])
    if j in (last[0], len(t) - 1):
        raise common.BenchError("stepped run: no TP maximum in its last 0.4 ns")
    state, il = {}, {}
    for nm, col in zip(low, d[j]):
        if nm == "time":
            continue
        if nm.startswith("i(l.") or (nm.startswith("i(l") and "." not in nm):
            il[nm[2:-1]] = float(col)            # i(l.path.name)
            continue
        if nm.startswith("i(") or "#" in nm:
            continue
        node = nm[2:-1] if nm.startswith("v(") and nm.endswith(")") else nm
        state[node] = float(col)
    found = dict(step_hz=float(step), prop16_hz=float(prop16), x=float(x),
                 f_end_hz=float(f_end), amp_v=float(amp),
                 drift_khz_per_ns=float((f[5] - f[0]) / (tmid[5] - tmid[0]) * 1e-12))
    say(f"stepped run {tstop * 1e9:.0f} ns in reset: fine step {step / 1e3:.1f} kHz, "
        f"CP span {prop16 / 1e3:.1f} kHz a side, DCO {f_end / 1e9:.6f} GHz and "
        f"{amp:.3f} V at CF {n0}; {len(state)} nodes, {len(il)} inductors, state at "
        f"{t[j] * 1e9:.4f} ns")
    return found, state, il


def run(deck, out, tstop):
    common.run(deck, expect=["loop_tstop"])
    t, cols = common.read_wrdata(out)
    if t[-1] < 0.999 * tstop:
        raise common.BenchError(f"{deck.name}: transient stopped at {t[-1]:.4g} s")
    return t, cols


# presets and the DCO's state

def estimate(cells_path):
    """dco.band_estimate on the loop's own netlist, giving the band, the fine code
    and the DCO's state to start the stepped run from"""
    from . import dco
    old = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = str(cells_path)
    try:
        e = dco.band_estimate(F_TARGET, tmax=TMAX)
    finally:
        if old is None:
            del os.environ["SIGNOFF_NETLIST"]
        else:
            os.environ["SIGNOFF_NETLIST"] = old
    cfi = int(np.clip(round(e["cf"]), SPAN, 63))
    pre = dict(cc=int(e["cc"]), cfi=cfi, cff=0, tail=int(e["tail"]),
               amp_v=float(e["amp_v"]), vct=float(e["ic"]["xdco.vct"]))
    # the DCO bench's node names, here inside xpll
    ic = {f"xpll.{n}": float(v) for n, v in e["ic"].items()}
    return pre, ic, float(e["cf"])


def latency_run(pre, so, cells_path, ic, il, vdd, tag="loop"):
    """open-loop run giving FB's first rise after the release, the REF delay that
    meets it and the DCO's mean frequency at the preset codes"""
    e_lat = edges(int(LAT_CYCLES) + 2, 0.0, step=False)
    tstop = T_REL + LAT_CYCLES * T_REF
    deck, out = render(f"{tag}_latency", pre, so, cells_path, False, e_lat, tstop, ic,
                       waves="v(xpll.TP,xpll.TN)", il=il)
    t, cols = run(deck, out, tstop)
    rc = common.crossings(t, cols[0], vdd / 2)
    r1 = rc[np.abs(rc - T_REL) < 1e-9]
    if len(r1) != 1:
        raise common.BenchError("latency run: REF's release edge not found")
    fc = common.crossings(t, cols[1], vdd / 2)
    fc = fc[fc > r1[0]]
    if len(fc) == 0:
        raise common.BenchError("latency run: FB never rose after the release")
    lat = fc[0] - r1[0]
    # REF's edge j + 1 meets the first FB rise that comes at least half a period
    # after the release (REF's first high phase is not shortened)
    fa = fc[fc - r1[0] > 0.5 * T_REF + 2 * EDGE]
    if len(fa) == 0:
        raise common.BenchError("latency run: no FB rise half a period after the release")
    j = int(round((fa[0] - r1[0]) / T_REF))
    delay = fa[0] - r1[0] - j * T_REF
    f_pre = common.freq(t, cols[6], 2e-9, tstop)
    f_late = common.freq(t, cols[6], tstop - T_FREE, tstop)
    return lat, delay, j, f_pre, f_late


# record

def record(t, cols, ref_edges, vdd):
    if len(cols) < 7:
        raise common.BenchError(f"loop record: {len(cols)} waveforms, 7 needed")
    common.finite("loop record", t, *cols[:7], n=2)
    common.finite("loop record: REF edges", ref_edges, n=2)
    ref, fb, pd, cfu, cpu = cols[:5]
    tlu = cols[6]
    rc = common.crossings(t, ref, vdd / 2)
    fc = common.crossings(t, fb, vdd / 2)
    rows = []
    for k, e in enumerate(ref_edges, start=1):
        if k < 2:
            continue
        r = rc[np.abs(rc - e) < 1e-9]
        if len(r) != 1:
            raise common.BenchError(f"REF edge {k} not found near {e:.6g} s")
        f = fc[np.abs(fc - r[0]) < T_REF / 2]
        if len(f) != 1:
            raise common.BenchError(f"cycle {k}: {len(f)} FB rises within half a period "
                                    f"of REF at {r[0]:.6g} s")
        err = (f[0] - r[0]) * 1e12
        p = float(np.interp(r[0] + 0.75 * T_REF, t, pd)) > vdd / 2
        cf = float(np.interp(r[0] + 0.25 * T_REF, t, cfu))
        cp = float(np.interp(r[0] + 0.25 * T_REF, t, cpu))
        tl = float(np.interp(r[0] + 0.25 * T_REF, t, tlu))
        rows.append(dict(cycle=k, t_ref=r[0], err_ps=err, pd=int(p),
                         cf=int(round(cf)), cp=int(round(cp)), tail=int(round(tl))))
    return rows


def judge_lock(rows, trip, band, last=None, window=N_LOCK):
    """lock over the last `window` cycles (or over `last`), with no run of more than 4
    equal PD, abs(sum PD as +-1) <= 4, the mean of FB - REF - trip within 1 ps and its
    peak within `band` (2D + u + 0.5 ps). fewer cycles than `window` raise"""
    last = rows[-window:] if last is None else last
    if len(last) < window:
        raise common.BenchError(f"lock: {len(last)} cycles, {window} needed")
    common.finite("lock: phase errors", [r["err_ps"] for r in last])
    common.finite("lock: trip and band", trip, band)
    if any(r["pd"] not in (0, 1) for r in last) or not band > 0:
        raise common.BenchError("lock: PD not 0 or 1, or a lock band not positive")
    pdv = [r["pd"] for r in last]
    run_max, run_len = 1, 1
    for a, b in zip(pdv, pdv[1:]):
        run_len = run_len + 1 if a == b else 1
        run_max = max(run_max, run_len)
    s = sum(1 if p else -1 for p in pdv)
    x = np.array([r["err_ps"] - trip for r in last])
    mean, peak = float(x.mean()), float(np.abs(x).max())
    ok = run_max <= 4 and abs(s) <= 4 and abs(mean) <= LOCK_MEAN_PS and peak <= band
    return ok, run_max, s, mean, peak


def step_figures(rows, trip, band, k_step=K_STEP, step_ps=STEP * 1e12):
    """slew (ps a cycle, fit from 80 % to 20 % of the step) and settling (cycles
    until FB - REF - trip stays within the lock band), as the model measures its own"""
    common.finite("step: phase errors", [r["err_ps"] for r in rows], n=2)
    common.finite("step: trip and band", trip, band)
    if sum(r["cycle"] >= k_step for r in rows) < 2:
        raise common.BenchError(f"step: the record ends before cycle {k_step + 1}")
    sys.path.insert(0, str(common.ROOT))
    from model.loop import step_measures
    return step_measures(rows, trip, band, k_step=k_step, step_ps=step_ps)


class DeckFit:
    """the DCO as this bench measured it around the presets, linear in the fine and
    proportional units"""

    def __init__(self, pre):
        self.pre = pre
        self.prop_unit_hz = pre["prop16_hz"] / 16

    def presets(self):
        return self.pre["cc"], self.pre["cfi"], self.pre["cff"]

    def frequency(self, cc, cf, cp, classb=False, amp=None):
        x = self.pre["cfi"] + self.pre["cff"] / 4096
        return F_TARGET - self.pre["step_hz"] * (cf - x) - self.prop_unit_hz * (cp - 16)


def model_step(pre, trip_s, band, cycles=N_LAST, k_step=K_STEP):
    """the model's noiseless 20 ps step in the step gear from the same presets, with
    the fine and proportional steps and the trip that this bench measured"""
    sys.path.insert(0, str(common.ROOT))
    from model.loop import GEAR_STEP as MODEL_GEAR_STEP, simulate
    rows = simulate(DeckFit(pre), cycles, gear=MODEL_GEAR_STEP, trip_s=trip_s,
                    k_step=k_step, step_s=STEP)
    return step_figures(rows, trip_s * 1e12, band, k_step=k_step)


def lock_band(prop16_hz, step_hz):
    """the step gear's and the fine unit's phase moves a cycle, D and u, and the lock
    band 2D + u + 0.5 ps"""
    d_ps = T_REF * prop16_hz / F_TARGET * 1e12
    u_ps = T_REF * step_hz / F_TARGET * 1e12
    return d_ps, u_ps, 2 * d_ps + u_ps + 0.5


def step_cycles(band_ps, d_ps):
    """the transistor run's length: the judged window before the step, the step's
    slew into the band and the latency, then N_HOLD cycles held in the band"""
    common.finite("step run: band and D", band_ps, d_ps)
    if not d_ps > 0 or not band_ps > 0:
        raise common.BenchError("step run: D or the band not positive")
    return K_STEP_RUN + math.ceil(max(STEP * 1e12 - band_ps, 0) / d_ps) + 2 + N_HOLD


def count_slips(t, ref, fb, t0, t1, vdd):
    """FB rises less REF rises from the REF edge that meets FB's first rise to the
    last one, 0 when the loop neither gains nor loses a cycle"""
    common.finite("slips: window", t0, t1)
    common.finite("slips", t, n=2)
    if not t[0] <= t0 - T_REF / 2 < t1 + T_REF / 2 <= t[-1]:
        raise common.BenchError(f"slips: the record {t[0]:.4g}..{t[-1]:.4g} s does not "
                                f"cover {t0:.4g}..{t1:.4g} s and half a period")
    rc = common.crossings(t, ref, vdd / 2)
    fc = common.crossings(t, fb, vdd / 2)
    lo, hi = t0 - T_REF / 2, t1 + T_REF / 2
    return int(((fc > lo) & (fc < hi)).sum()) - int(((rc > lo) & (rc < hi)).sum())


def logic_power_mw(path=LOGIC_POWER):
    """The routed logic's power from the flow's committed estimate."""
    try:
        mw = float(tomllib.loads(Path(path).read_text())["logic_power_mw"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise common.BenchError(f"logic power: {path} cannot be read ({e}); "
                                "python3 flow/run.py --write-power writes it") from None
    if not math.isfinite(mw) or mw <= 0:
        raise common.BenchError(f"logic power: {path} gives {mw} mW")
    return mw


def power(t, ivdd, t0, t1, vdd):
    common.finite("power", t, ivdd, n=10)
    common.finite("power: window and supply", t0, t1, vdd)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise common.BenchError(f"power: the record does not cover {t0:.4g}..{t1:.4g} s")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise common.BenchError("too few points for the supply power")
    i_mean = np.trapezoid(ivdd[m], t[m]) / (t[m][-1] - t[m][0])
    return -vdd * i_mean * 1e3


def main(behav_arg="none", full=False, skew=0.0, ref_offset_d=0.0):
    t_start = time.monotonic()
    logic_mw = logic_power_mw()
    vdd = common.vdd()
    corner = common.corner_name()
    wd = common.workdir("loop")
    cells_path, beh = cells(parse_behav(behav_arg))
    if skew:
        head = ".subckt hawtc_bbpd REF FB FBB VDD VSS PD params: skew=0\n"
        if head not in cells_path.read_text():
            raise common.BenchError("skew: the detector's view has no skew parameter")
        cells_path.write_text(
            cells_path.read_text().replace(head, f"{head[:-2]}{skew:.6g}\n"))
    say(f"corner {corner}; behavioural views: {' '.join(sorted(beh)) or 'none'}")
    so = cosim_library()

    pre, ic_dco, cf_est = estimate(cells_path)
    t_pre = time.monotonic()
    say(f"band estimate cc {pre['cc']} cf {cf_est:.2f} tail {pre['tail']} "
        f"({t_pre - t_start:.0f} s)")

    # detector trips in one thread beside the transistor runs, the settling run's
    # after the transistor run's, then the settling run itself
    settle_cells = None
    if not full and not beh:
        from . import settling
        settle_cells = settling.cells()
    with ThreadPoolExecutor(max_workers=1) as pool:
        trip_job = pool.submit(trip.measure, cells_path, pre["amp_v"], pre["vct"])
        if settle_cells:
            settle_trip_job = pool.submit(trip.measure, settle_cells, pre["amp_v"],
                                          pre["vct"])
        ic0 = op_state(pre, so, cells_path)
        ic0.update(ic_dco)
        # divider's master latch decided, as in its own bench
        ic0["xpll.xdiv2.q1"], ic0["xpll.xdiv2.q1b"] = vdd, vdd - 0.4
        found, ic, il = stepped_run(pre, so, cells_path, ic0)
        t_settle = time.monotonic()
        pre.update(step_hz=found["step_hz"], prop16_hz=found["prop16_hz"])
        cfi = int(np.clip(np.floor(found["x"]), 0, 63))
        say(f"presets cc {pre['cc']} cf {found['x']:.3f} tail {pre['tail']}: CF {cfi} "
            f"taken for the latency run ({t_settle - t_pre:.0f} s)")
        pre["cfi"] = cfi
        lat, delay, j, f_pre, f_free_err = trim(pre, so, cells_path, ic, il, vdd)
        t_lat = time.monotonic()
        if settle_cells:
            settle_job = pool.submit(
                lambda: settling.run(settle_cells, dict(pre), found, so, vdd, ic,
                                     settle_trip_job.result()[0]))
        trip_s, trip_w = trip_job.result()
        t_trip = time.monotonic()
        trip_ps = trip_s * 1e12
        d_ps, u_ps, band = lock_band(pre["prop16_hz"], pre["step_hz"])
        say(f"trip {trip_ps:.3f} ps (bracket {trip_w * 1e12:.3f} ps), D {d_ps:.3f} ps, "
            f"u {u_ps:.3f} ps, lock band {band:.3f} ps")

        # REF meeting FB at the trip. the transistor run judges lock before its step;
        # the 40-cycle run after it; a behavioural lock run (no step) over its last 12
        stepped = full or not beh
        k_step = K_STEP if full else K_STEP_RUN
        n_run = N_LAST if full else step_cycles(band, d_ps) if stepped else N_LOCK_BEHAV
        off_ps = ref_offset_d * d_ps
        e_run = edges(n_run, delay - trip_s + off_ps * 1e-12, step=stepped, k_step=k_step)
        tstop = e_run[-1] + 0.8 * T_REF
        deck, out = render("loop", pre, so, cells_path, True, e_run, tstop, ic,
                           waves="v(tlu)", il=il)
        t, cols = run(deck, out, tstop)
        t_run = time.monotonic()
        settle_figs = settle_job.result()[0] if settle_cells else {}
    t_settling = time.monotonic()
    rows = record(t, cols, e_run, vdd)
    with open(wd / "loop_record.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cycle", "phase_err_ps", "pd", "cf_units", "cp_units", "tail",
                    "trip_ps", "lock_band_ps"])
        for r in rows:
            w.writerow([r["cycle"], f"{r['err_ps']:.3f}", r["pd"], r["cf"], r["cp"],
                        r["tail"], f"{trip_ps:.3f}", f"{band:.3f}"])
    for r in rows:
        say(f"cycle {r['cycle']:2d}  err {r['err_ps']:8.2f} ps  PD {r['pd']}  "
            f"CF {r['cf']:2d}  CP {r['cp']:2d}  TAIL {r['tail']:2d}")

    judged = rows[-N_LOCK:] if full or not stepped else \
        [r for r in rows if k_step - N_LOCK <= r["cycle"] < k_step]
    ok, run_max, s, mean, peak = judge_lock(rows, trip_ps, band, judged)
    slips = count_slips(t, cols[0], cols[1], e_run[j], e_run[-1], vdd)
    emax = max(abs(r["err_ps"]) for r in judged)
    p_an = power(t, cols[5], judged[0]["t_ref"], judged[-1]["t_ref"], vdd)
    slew = settle = m_slew = m_settle = None
    if stepped:
        slew, settle, npts = step_figures(rows, trip_ps, band, k_step=k_step)
        m_slew, m_settle, _ = model_step(pre, trip_s, band, n_run, k_step)
    if full:
        ok_pre = judge_lock(rows, trip_ps, band,
                            [r for r in rows if r["cycle"] < K_STEP], K_STEP - 2)[0]
    align = next(r["err_ps"] for r in rows if r["cycle"] == j + 1)
    ok_run = ok and slips == 0
    ok_settle = settle_figs.get("settling_locked", 1) == 1

    common.say("locked", 1 if ok_run and ok_settle else 0)
    common.say("transistor_locked", 1 if ok_run else 0)
    common.say("lock_pd_run_max", run_max)
    common.say("lock_pd_sum", s)
    common.say("lock_mean_ps", mean)
    common.say("lock_peak_ps", peak)
    common.say("lock_band_ps", band)
    common.say("lock_phase_err_max_ps", emax)
    common.say("fb_count_err", slips)
    common.say("lock_run_cycles", len(rows) + 1)
    common.say("trip_ps", trip_ps)
    common.say("trip_bracket_ps", trip_w * 1e12)
    common.say("step_gear_d_ps", d_ps)
    common.say("fine_unit_u_ps", u_ps)
    common.say("power_mw", p_an + logic_mw)
    common.say("analog_power_mw", p_an)
    common.say("logic_power_mw", logic_mw)
    common.say("restart_latency_ns", lat * 1e9)
    common.say("ref_delay_ps", (delay - trip_s) * 1e12)
    common.say("ref_align_err_ps", align - trip_ps)
    common.say("free_running_err_khz", f_free_err / 1e3)
    common.say("preset_cc", pre["cc"])
    common.say("preset_cfi", pre["cfi"])
    common.say("preset_cff", pre["cff"])
    common.say("preset_tail", pre["tail"])
    common.say("f_preset_ghz", f_pre / 1e9)
    common.say("preset_fine_step_khz", pre["step_hz"] / 1e3)
    common.say("preset_prop16_khz", pre["prop16_hz"] / 1e3)
    common.say("stepped_drift_khz_per_ns", found["drift_khz_per_ns"])
    for k, v in settle_figs.items():
        common.say(k, v)
    if full:
        common.say("locked_before_step", 1 if ok_pre else 0)
    if stepped:
        common.say("step_run_k_step", k_step)
        if slew is not None:
            common.say("step_slew_ps", abs(slew))
        if settle is not None:
            common.say("step_settle_cycles", settle)
        if m_slew is not None:
            common.say("model_step_slew_ps", abs(m_slew))
        if m_settle is not None:
            common.say("model_step_settle_cycles", m_settle)
        if None not in (slew, m_slew):
            common.say("step_slew_err_pct", abs(abs(m_slew) / abs(slew) - 1) * 100)
        if None not in (settle, m_settle) and settle > 0:
            common.say("step_settle_err_pct", abs(m_settle / settle - 1) * 100)
    times = dict(estimate=t_pre - t_start, stepped=t_settle - t_pre,
                 latency=t_lat - t_settle, trip_wait=t_trip - t_lat, loop=t_run - t_trip,
                 settling_wait=t_settling - t_run, total=time.monotonic() - t_start)
    for k, v in times.items():
        common.say(f"time_{k}_s", v)
    common.say("cpu_total_min", common.cpu_s() / 60)
    say(f"record {wd / 'loop_record.csv'}")
    missing = []
    if stepped and slew is None:
        missing.append(f"step_slew_ps ({npts} cycles between 80 and 20 % of the step)")
    if stepped and settle is None:
        missing.append("step_settle_cycles (FB - REF - trip never stayed in the lock band)")
    if abs(align - trip_ps + off_ps) > ALIGN_PS:
        missing.append(
            f"REF met FB {align - trip_ps + off_ps:.2f} ps off the trip and offset "
            f"at the aligned edge (limit 2 ps)")
    if missing:
        raise common.BenchError("; ".join(missing))


def trim(pre, so, cells_path, ic, il, vdd, tag="loop"):
    """the fine code trimmed to the frequency in this deck, since the trapezoidal
    rule's frequency error follows the deck's steps. when the integer part moves the
    latency run is repeated, as the first FB rise moves with the frequency. returns
    the restart latency, REF's delay and edge that meet FB's first rise, the DCO's
    frequency at the presets and its free-running error before the loop closes"""
    for it in range(2):
        lat, delay, j, f_pre, f_late = latency_run(pre, so, cells_path, ic, il, vdd, tag)
        x = pre["cfi"] + (f_pre - F_TARGET) / pre["step_hz"]
        cfi = int(np.clip(np.floor(x), 0, 63)) if it == 0 else pre["cfi"]
        cff = int(np.clip(round((x - cfi) * 4096), 0, 4095))
        say(f"{tag} run {it + 1}: restart latency {lat * 1e9:.4f} ns, REF edge {j + 1} "
            f"meets FB's first rise with REF delayed {delay * 1e12:.2f} ps; DCO "
            f"{f_pre / 1e9:.6f} GHz at CF {pre['cfi']}: trimmed to CF {cfi} + "
            f"{cff}/4096")
        if abs(x - cfi - cff / 4096) > 0.25:
            raise common.BenchError(f"{tag}: fine code trim: {x:.3f} units out of reach "
                                    f"of CF {cfi}")
        moved = cfi != pre["cfi"]
        pre["cfi"], pre["cff"] = cfi, cff
        if not moved:
            break
    f_free_err = f_late - cff / 4096 * pre["step_hz"] - F_TARGET
    say(f"{tag}: free-running error over the last 20 ns before the loop closes: "
        f"{f_free_err / 1e3:.2f} kHz")
    if abs(f_free_err) > FREE_KHZ * 1e3:
        raise common.BenchError(f"{tag}: free-running error {f_free_err / 1e3:.1f} kHz "
                                f"before the loop closes (limit 30 kHz)")
    return lat, delay, j, f_pre, f_free_err
