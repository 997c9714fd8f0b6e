import os
import re
import time
from pathlib import Path

import numpy as np

from . import common, dco

# part 1, from EN with the tank held still
EDGE = dco.EDGE
# class-B from EN, then class-C at the same code, for the gate bias's settling.
# the gate bias settles within 0.4 us of the switch at every sign-off corner, so the
# record runs on for twice the sequencer's 2 us of CLASSC: a slower one still reads
# past that limit, and one slower than the record fails
BIAS_SWITCH = 8e-6
BIAS_TSTOP = 12e-6
BIAS_TMAX = 5e-9
BIAS_TSTEP = 20e-9     # the interpolated record's grid
# a bench resistor across the tank, far below the core's negative resistance, holds
# it still. it carries no current at the operating point, so the bias, the
# regulator, the replica and the tail carry their operating currents through the run
HOLD_OHM = 10
# the loop's loads on the tank: divide-by-2, clock buffer, peak detector at AT = 8
# behind its REF driver. REF stays low: the detector loads the tank the same, and
# its edges would only cost time steps
LOADS = """xdiv tp tn vdd 0 iref_div d2 d2b hawtc_div2_cml
xbuf tp tn vdd 0 iref_buf ck ckb hawtc_clkbuf
CCK ck 0 100f
CCKB ckb 0 100f
VREF refs 0 0
VDDR vddr 0 {vdd}
xref refs ref vddr 0 bench_ref_driver
VAT3 at3 0 {vdd}
VAT2 at2 0 0
VAT1 at1 0 0
VAT0 at0 0 0
xpd tp tn vdd 0 ref at3 at2 at1 at0 iref_pd ahi hawtc_peakdet"""
# with the tank still, the divider's latches and the buffer's chains sit at their
# thresholds and ring at gigahertz, which at a 2 ns step cost minutes and carried
# one run into a false solution. part 1 keeps only their bias diodes on the bias
# block's outputs, junctions from the kit's 0.29 um of diffusion beside the gate
LOAD_DIODES = """XDIVB iref_div iref_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBUFB iref_buf iref_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDB iref_pd iref_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58"""
DAC_TOL = 0.01
VGF_REST = 0.2e-3      # vgf's final value known to 0.2 mV

# part 2, oscillating windows at a normal step
OSC_TMAX = dco.SWEEP_TMAX
OSC_TSTEP = dco.SWEEP_TMAX
# a simulator has no noise: 1 fC across the tank starts it, about 0.6 mV on its
# 1.65 pF
KICK = "IKICK tp tn pulse(0 10u 0.1n 10p 10p 100p 1)"
# the class-B start reaches 90 % within 10 ns and holds within 1 % by 24 ns
# (ss_hot); the class-C window follows the amplitude's own response, since the
# gate bias moves for microseconds after it
CLASSB_WINDOW = 26e-9
CLASSC_WINDOW = 20e-9
CLASSB_LEVEL = 0.90
CLASSC_TOL = 0.05
# at ff, -40 C with high resistors the class-C amplitude still drifts 1.4 % a span
# at 20 ns, while the tail node follows the class change for tens of ns, and at ss,
# -40 C with high resistors class-B drifts 1.1 % a span at 26 ns. part 2 then runs
# again with the window that drifts this many times longer: 40 ns of class-C read
# its settling 16 % short of an 80 ns record, 60 ns 3 %
OSC_LONG = 3

TAIL_B = 32            # the sequencer's class-B and class-C codes
TAIL_C = 32
CODES = dict(cc=32, cf=32, cp=16)   # the sequencer's start codes
# the DAC's current is read as the pair's drain current: the held tank takes it
# at DC, so no probe loads the DAC's gate line
DAC_PROBES = dco.PAIR
VGF = "xdco.xcore.vgf"
VBG = "xdco.xcore.vbg"     # the pair's gate bias, the plant's class state


CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
                 re.MULTILINE)


def _run(deck):
    """run a deck and return its analysis's seconds from ngspice's own count, since
    the bench's other thread runs ngspice beside it. ngspice counts elapsed time, so
    the figure grows with the machine's load"""
    common.run(deck, expect=["startup_tstop"])
    m = CPU.search(deck.with_suffix(".log").read_text())
    if not m:
        raise common.BenchError(f"{deck.name}: no analysis time in its log")
    return float(m.group(1))


def read_table(path):
    """columns by name of a wrdata file written with wr_vecnames and
    wr_singlescale"""
    path = str(path)
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise common.BenchError(f"waveform {path} was not written")
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise common.BenchError(f"{path}: {data.shape[1]} columns under "
                                f"{len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def _sources(points, times):
    segs = [(t, t, t) for t in times]
    return dco._sources([dco._norm(p) for p in points], segs, common.vdd())


def _deck(name, points, times, tstop, tmax, tstep, hold, ic, saves, write,
          loads=LOADS, options="", en_step=True):
    wd = common.workdir("startup")
    inc, has_bias = dco._includes()
    name = f"{name}_{os.getpid()}"
    vdd = common.vdd()
    en = f"0 0 {EDGE:.4g} {vdd:.4g}" if en_step else f"0 {vdd:.4g}"
    deck = common.render(
        common.ROOT / "benches/dco_startup.sp", wd / f"{name}.sp",
        INCLUDES=inc, BIAS=dco._bias(has_bias), DCOPORTS=dco._ports(),
        SOURCES=_sources(points, times), EN=en, HOLD=hold, LOADS=loads, IC=ic,
        OPTIONS=options, TSTEP=f"{tstep:.4g}", TSTOP=f"{tstop:.6g}",
        TMAX=f"{tmax:.4g}", SAVES=saves, WRITE=write.replace("@NAME@", name))
    return wd, name, deck


def run_bias(t_switch=BIAS_SWITCH, tstop=BIAS_TSTOP):
    """part 1: EN from 0 at t = 0, tail code TAIL_B in class-B from EN on, as the
    sequencer sets it on leaving RESET, then CLASSB 1 -> 0 at t_switch at TAIL_C,
    the tank held by HOLD_OHM throughout. returns the record of every node and the
    pair's currents, and the CPU seconds"""
    pts = [dict(CODES, tail=TAIL_B, classb=1), dict(CODES, tail=TAIL_C, classb=0)]
    saves = "save all " + " ".join(DAC_PROBES)
    write = "wrdata @NAME@.dat all " + " ".join(DAC_PROBES) + "\nrusage all"
    wd, name, deck = _deck("startup_bias", pts, [0.0, t_switch], tstop, BIAS_TMAX,
                           BIAS_TSTEP, f"RHOLD tp tn {HOLD_OHM}", "", saves, write,
                           loads=LOAD_DIODES, options="interp")
    cpu = _run(deck)
    tab = read_table(wd / f"{name}.dat")
    (wd / f"{name}.dat").unlink()
    return tab, cpu


# the nodes that part 1 hands to part 2: the DCO's, the bias block's and the
# tank's. the sources' nodes and the EN driver stay with their sources
IC_TOP = ("xdco", "xbias", "tp", "tn")
# the coil's inner nodes sit across its inductors, which are shorts in the
# operating point under .ic: held there too, the small differences between them
# drove kiloamperes into the coil
IC_SKIP = ("xdco.xcoil.",)


def state(table, at=-1):
    """.ic lines of every node voltage of a part 1 record at row `at`"""
    out = []
    for n, col in table.items():
        top = n.split(".")[0]
        if "#" in n or n.startswith(IC_SKIP) or not (top in IC_TOP or
                                                      top.startswith("iref_")):
            continue
        v = float(col[at])
        if not np.isfinite(v):
            raise common.BenchError(f"node {n} is {v} in part 1's record")
        out.append(f"+ v({n})={v:.9g}")
    if not out:
        raise common.BenchError("part 1 gave no node voltages")
    return "\n".join([".ic"] + out)


def run_osc(ic, tb=CLASSB_WINDOW, tc=CLASSC_WINDOW):
    """part 2: from ic, the class-B start at TAIL_B from the kick, then CLASSB 1 -> 0
    at tb at TAIL_C, until tb + tc. returns time, the tank's differential voltage
    and the CPU seconds"""
    pts = [dict(CODES, tail=TAIL_B, classb=1), dict(CODES, tail=TAIL_C, classb=0)]
    # the divider's master latch decided at the start, as in the tuning deck
    vdd = common.vdd()
    ic = ic + f"\n.ic v(xdiv.q1)={vdd:.4g} v(xdiv.q1b)={vdd - 0.4:.4g}"
    saves = "save v(tp) v(tn)"
    write = "let vd = v(tp) - v(tn)\nwrdata @NAME@.dat vd\nrusage all"
    wd, name, deck = _deck("startup_osc", pts, [0.0, tb], tb + tc, OSC_TMAX, OSC_TSTEP,
                           KICK, ic, saves, write, en_step=False)
    cpu = _run(deck)
    tab = read_table(wd / f"{name}.dat")
    (wd / f"{name}.dat").unlink()
    if "vd" not in tab:
        raise common.BenchError(f"{name}: no vd in its record")
    return tab["time"], tab["vd"], cpu


# measures
def _record(t, x, n_min, what):
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.ndim != 1 or t.shape != x.shape:
        raise common.BenchError(f"{what}: time {t.shape} against values {x.shape}")
    if len(t) < n_min:
        raise common.BenchError(f"{what}: {len(t)} samples, at least {n_min} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise common.BenchError(f"{what}: values that are not finite")
    if not np.all(np.diff(t) > 0):
        raise common.BenchError(f"{what}: times out of order")
    return t, x


def final_value(t, x, tol, what="record"):
    """the value x settles to, from its last 20 % taken as an exponential tail
    (three points a tenth of the record apart). raises when that tail's remainder
    is over a quarter of tol of the final value, or when the tail is not
    exponential and still moves by that much"""
    t, x = _record(t, x, 21, what)
    span = t[-1] - t[0]
    x1, x2, x3 = (float(np.interp(t[-1] - k * 0.1 * span, t, x)) for k in (2, 1, 0))
    d1, d2 = x2 - x1, x3 - x2
    final, rest = x3, abs(d2)
    if d1 != 0 and 0 < d2 / d1 < 1:
        r = d2 / d1
        final = x3 + d2 * r / (1 - r)
        rest = abs(final - x3)
    if final == 0 or rest > 0.25 * tol * abs(final):
        raise common.BenchError(f"{what} has not settled by {t[-1]:.4g} s: "
                                f"{x1:.6g}, {x2:.6g}, {x3:.6g} over its last 20 %")
    return final


def settle_time(t, x, tol, what="record", final=None):
    """first time from which x stays within tol (a fraction) of its final value,
    interpolated, and the final value (from the record's tail unless given)"""
    t, x = _record(t, x, 21, what)
    if final is None:
        final = final_value(t, x, tol, what)
    err = np.abs(x - final) - tol * abs(final)
    out = np.nonzero(err > 0)[0]
    if len(out) == 0:
        return float(t[0]), final
    i = out[-1]
    if i == len(t) - 1:
        raise common.BenchError(f"{what} ends outside {tol:.3g} of its final value")
    a, b = err[i], err[i + 1]
    return float(t[i] + (t[i + 1] - t[i]) * a / (a - b)), final


def step_time(t, x, before, final, tol, what="record"):
    """first time from which x stays within tol of its step from `before` to
    `final`, interpolated, and the step"""
    t, x = _record(t, x, 21, what)
    step = final - before
    if step == 0 or not np.isfinite(step):
        raise common.BenchError(f"{what} makes no step")
    t1, _ = settle_time(t, (x - before) / step, tol, what, final=1.0)
    return t1, step


def envelope(t, vd):
    """times and sizes of the peaks of |vd|, one between each two zero crossings"""
    t, vd = _record(t, vd, 16, "tank voltage")
    s = np.signbit(vd)
    z = np.nonzero(s[1:] != s[:-1])[0] + 1
    if len(z) < 8:
        raise common.BenchError(f"tank voltage crosses zero {len(z)} times: the "
                                f"tank does not oscillate")
    tp, ap = [], []
    for a, b in zip(z[:-1], z[1:]):
        k = a + int(np.argmax(np.abs(vd[a:b])))
        tp.append(t[k])
        ap.append(abs(vd[k]))
    return np.array(tp), np.array(ap)


FINAL_SPAN = 3e-9      # the envelope's final value, about ten cycles
STEADY = 0.01          # and its drift from the span before


def _spans(te, ae, t1, what):
    """means of the envelope over the FINAL_SPAN before t1 and the span before it"""
    last = (te > t1 - FINAL_SPAN) & (te <= t1)
    before = (te > t1 - 2 * FINAL_SPAN) & (te <= t1 - FINAL_SPAN)
    if last.sum() < 8 or before.sum() < 8:
        raise common.BenchError(f"{what}: too few peaks before {t1:.4g} s")
    return float(ae[last].mean()), float(ae[before].mean())


def steady(te, ae, t1, what="amplitude"):
    """whether the envelope's last FINAL_SPAN before t1 agrees with the span before
    it within STEADY"""
    te, ae = _record(te, ae, 16, what)
    final, prev = _spans(te, ae, t1, what)
    return final > 0 and abs(final - prev) <= STEADY * final


def envelope_final(te, ae, t1, what):
    """mean of the envelope over the FINAL_SPAN before t1, and a check that the span
    before it agrees within STEADY"""
    final, prev = _spans(te, ae, t1, what)
    if not final > 0 or abs(final - prev) > STEADY * final:
        raise common.BenchError(f"{what}: amplitude {prev:.4g} then {final:.4g} V "
                                f"before {t1:.4g} s, not settled")
    return final


def rise_time(te, ae, t0, t1, level, what="amplitude"):
    """time from t0 at which the envelope first reaches level times its final value
    before t1, and that value"""
    te, ae = _record(te, ae, 16, what)
    final = envelope_final(te, ae, t1, what)
    m = (te >= t0) & (te <= t1)
    tw, aw = te[m], ae[m]
    up = np.nonzero(aw >= level * final)[0]
    if len(up) == 0:
        raise common.BenchError(f"{what} never reaches {level:.2f} of {final:.4g} V")
    i = up[0]
    if i == 0:
        return 0.0, final
    a, b = aw[i - 1] - level * final, aw[i] - level * final
    return float(tw[i - 1] + (tw[i] - tw[i - 1]) * a / (a - b) - t0), final


def settle_envelope(te, ae, t0, t1, tol, what="amplitude"):
    """time from t0 after which the envelope stays within tol of its final value
    before t1, and that value"""
    te, ae = _record(te, ae, 16, what)
    final = envelope_final(te, ae, t1, what)
    m = (te >= t0) & (te <= t1)
    tw, aw = te[m], ae[m]
    out = np.nonzero(np.abs(aw - final) > tol * final)[0]
    if len(out) == 0:
        return 0.0, final
    i = out[-1]
    if i == len(tw) - 1:
        raise common.BenchError(f"{what} ends outside {tol:.3g} of its final value")
    return float(tw[i + 1] - t0), final


# the sequencer's phase times, in REF cycles of 10 ns
T_REF = 10e-9
SEQ = common.ROOT / "rtl/hawtc_seq.sv"
# the core's precharge hold, high from EN until the precharge of vgf is released
RELEASE_NODE = "xdco.xcore.hold"


def seq_time(name, path=SEQ):
    """a phase time of the sequencer in seconds, from its parameter"""
    text = Path(path).read_text() if Path(path).exists() else ""
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not m:
        raise common.BenchError(f"{path}: no parameter {name}")
    return int(m.group(1)) * T_REF


def core_has_en():
    """whether the core's port list carries EN, i.e. it has the precharge"""
    f = common.cells_path()
    m = re.search(r"^\.subckt\s+hawtc_dco_core\b(.*?)^[^+]", f.read_text(),
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise common.BenchError(f"{f}: no hawtc_dco_core")
    ports = m.group(1).replace("+", " ").split()
    return "EN" in [p.upper() for p in ports]


def release_time(t, hold, vdd):
    """the last fall of the hold through half VDD"""
    c = common.crossings(np.asarray(t), np.asarray(hold), 0.5 * vdd, rising=False)
    if len(c) == 0:
        raise common.BenchError(f"{RELEASE_NODE} never falls")
    return float(c[-1])


def bias_figures(tab, has_en=None, t_switch=BIAS_SWITCH):
    """part 1's figures from its record. vgf's error is taken at the release of the
    core's precharge where the core has EN (has_en, read from the netlist unless
    given), else at the end of BIAS"""
    if any(n not in tab for n in ("time", VGF, VBG, "iref_bp", *DAC_PROBES)):
        raise common.BenchError("part 1 record lacks the time, vgf, vbg or the "
                                "pair's currents")
    t_all = tab["time"]
    b = t_all <= t_switch
    if b.sum() < 21 or (~b).sum() < 21:
        raise common.BenchError(f"part 1 record of {len(t_all)} rows does not span "
                                f"both classes around {t_switch:.4g} s")
    t = t_all[b]
    i_dac = tab[DAC_PROBES[0]][b] + tab[DAC_PROBES[1]][b]
    t_dac, i_final = settle_time(t, i_dac, DAC_TOL, "DAC current")
    vgf = tab[VGF][b]
    vgf_final = final_value(t, vgf, 4 * VGF_REST / abs(vgf[-1]), "vgf")
    # the class switch on the gate bias, into CLASSC_TOL of its step. no DC current
    # flows into the gate bias, so in class-C it ends at the replica's IREF_BP,
    # which the switch moves by a few millivolts only; the gate bias's own tail
    # runs for tens of microseconds at ss_hot
    tc, vbg = t_all[~b], tab[VBG][~b]
    vbg0 = float(np.interp(t_switch, t, tab[VBG][b]))
    vbc = final_value(tc, tab["iref_bp"][~b], 2e-3, "IREF_BP")
    t_c, step = step_time(tc, vbg, vbg0, vbc, CLASSC_TOL, "class-C gate bias")
    t_bias = seq_time("T_BIAS")
    if core_has_en() if has_en is None else has_en:
        if RELEASE_NODE not in tab:
            raise common.BenchError(f"the core has EN but no node {RELEASE_NODE}")
        t_rel = release_time(t, tab[RELEASE_NODE][b], common.vdd())
    else:
        t_rel = t_bias
    err = abs(float(np.interp(t_rel, t, vgf)) - vgf_final)
    return dict(startup_dac_us=t_dac * 1e6, startup_dac_final_ma=i_final * 1e3,
                startup_vgf_err_mv=err * 1e3, startup_vgf_final_v=vgf_final,
                startup_release_us=t_rel * 1e6, startup_bias_end_us=t_bias * 1e6,
                startup_classc_bias_us=(t_c - t_switch) * 1e6,
                startup_classc_bias_step_mv=step * 1e3)


def osc_figures(t, vd, tb=CLASSB_WINDOW, tc=CLASSC_WINDOW):
    """part 2's figures: the class-B rise to CLASSB_LEVEL from the start, and the
    class-C amplitude's settling into CLASSC_TOL of its final value from the switch
    at tb"""
    t = np.asarray(t, float)
    if not len(t) or t[-1] < tb + tc - 1e-12:
        raise common.BenchError(f"part 2 ends before {tb + tc:.4g} s")
    te, ae = envelope(t, vd)
    t_b, a_b = rise_time(te, ae, 0.0, tb, CLASSB_LEVEL, "class-B amplitude")
    t_c, a_c = settle_envelope(te, ae, tb, tb + tc, CLASSC_TOL, "class-C amplitude")
    return dict(startup_classb_window_us=t_b * 1e6, startup_amp_classb_v=a_b,
                startup_classc_window_us=t_c * 1e6, startup_amp_classc_v=a_c)


def osc_window(t, vd, tb=CLASSB_WINDOW, tc=CLASSC_WINDOW):
    """the class-B and class-C windows that part 2 needs: each as given where the
    envelope is steady at its end, else OSC_LONG times it"""
    t = np.asarray(t, float)
    if not len(t) or t[-1] < tb + tc - 1e-12:
        raise common.BenchError(f"part 2 ends before {tb + tc:.4g} s")
    te, ae = envelope(t, vd)
    if not steady(te, ae, tb, "class-B amplitude"):
        tb = OSC_LONG * tb
    elif not steady(te, ae, tb + tc, "class-C amplitude"):
        tc = OSC_LONG * tc
    return tb, tc


def measure():
    """the start-up run: part 1 from EN with the tank still, part 2 oscillating from
    part 1's state at its class switch"""
    w0 = time.monotonic()
    tab, cpu = run_bias()
    figs = bias_figures(tab)
    figs["time_startup_bias_s"] = cpu
    figs["wall_startup_bias_s"] = time.monotonic() - w0
    ic = state(tab, at=int(np.nonzero(tab["time"] <= BIAS_SWITCH)[0][-1]))
    del tab
    w0 = time.monotonic()
    tb, tc = CLASSB_WINDOW, CLASSC_WINDOW
    t, vd, cpu = run_osc(ic)
    # each window grows once at most; a window still drifting then fails below
    while (w := osc_window(t, vd, tb, tc)) != (tb, tc) and \
            w[0] <= OSC_LONG * CLASSB_WINDOW and w[1] <= OSC_LONG * CLASSC_WINDOW:
        tb, tc = w
        del t, vd
        t, vd, cpu2 = run_osc(ic, tb=tb, tc=tc)
        cpu += cpu2
    figs.update(osc_figures(t, vd, tb=tb, tc=tc))
    figs["time_startup_osc_s"] = cpu
    figs["wall_startup_osc_s"] = time.monotonic() - w0
    figs["startup_classc_us"] = classc_time(figs["startup_classc_window_us"],
                                            figs["startup_classc_bias_us"])
    figs["startup_classb_us"] = classb_time(figs["startup_bias_end_us"],
                                            figs["startup_dac_us"],
                                            figs["startup_classb_window_us"])
    return figs


def classc_time(window, bias):
    """the class switch to the class-C amplitude within 5 %: the amplitude follows
    the gate bias within nanoseconds, so where the gate bias outlasts the window its
    time stands for the amplitude's"""
    return max(window, bias)


def classb_time(bias_end, dac, window):
    """EN to the class-B amplitude at 90 %: the window's own time from the later of
    the BIAS end and the DAC's 1 % time, since part 2 starts from a settled DAC"""
    return max(bias_end, dac) + window
