import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawtcbench import common  # noqa: E402

F0 = 3.2e9
T0 = 1.0 / F0
# amplitude steps of the duty deck, differential peak and window
STEPS = [(0.90, 35.0e-9, 39.9e-9), (0.50, 75.0e-9, 79.9e-9), (1.25, 115.0e-9, 119.99e-9)]
OUTS = ["IREF_DCO", "IREF_BP", "IREF_PD", "IREF_DIV", "IREF_BUF", "IREF_REG"]


def _netlist(cell):
    """signoff's leaf netlist, or the block's own file"""
    if "SIGNOFF_NETLIST" in os.environ:
        return os.environ["SIGNOFF_NETLIST"]
    f = common.ROOT / "circuits" / f"{cell}.sp"
    if not f.exists():
        raise common.BenchError(f"cell {cell} has no schematic {f}")
    return str(f)


def _duty(t, v, level, t0, t1):
    """mean duty in percent over whole periods"""
    r = common.crossings(t, v, level, rising=True)
    f = common.crossings(t, v, level, rising=False)
    r = r[(r >= t0) & (r <= t1)]
    if len(r) < 4:
        raise common.BenchError(
            f"duty: fewer than 4 rising edges in {t0:.3g}..{t1:.3g} s")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        ff = f[(f > a) & (f < b)]
        if len(ff) != 1:
            raise common.BenchError(
                f"duty: {len(ff)} falling edges in one period at {a:.4g} s")
        highs.append((ff[0] - a) / (b - a))
    per = np.diff(r)
    if np.max(np.abs(per - T0)) > 0.05 * T0:
        raise common.BenchError("duty: output period is not the tank's")
    return 100.0 * float(np.mean(highs))


def _window(t, t0, t1):
    """window over whole tank periods from t0"""
    n = int((t1 - t0) / T0)
    return (t >= t0) & (t <= t0 + n * T0), t0 + n * T0


def _mean(t, y, m):
    tt, yy = t[m], y[m]
    common.finite("mean", tt, yy, n=2)
    return float(np.trapezoid(yy, tt) / (tt[-1] - tt[0]))


def _edges(t, v, vdd, t0, t1):
    """mean 20-80 % rise and fall times"""
    out = []
    for rising in (True, False):
        lo = common.crossings(t, v, 0.2 * vdd, rising)
        hi = common.crossings(t, v, 0.8 * vdd, rising)
        a, b = (lo, hi) if rising else (hi, lo)
        a = a[(a >= t0) & (a <= t1)]
        d = []
        for x in a:
            y = b[b > x]
            if len(y) == 0 or y[0] - x > T0 / 2:
                continue
            d.append(y[0] - x)
        if len(d) < 3:
            raise common.BenchError("edges: fewer than 3 complete edges")
        out.append(float(np.mean(d)))
    return out


def run_clkbuf(vdd, ibuf_ua):
    wd = common.workdir("clkbias")
    tag = f"i{int(round(ibuf_ua))}"
    deck = common.render(Path(__file__).resolve().parents[1] / "clkbuf_duty.sp",
                         wd / f"clkbuf_duty_{tag}.sp", IBUF=f"{ibuf_ua}u",
                         NETLIST=_netlist("hawtc_clkbuf"))
    text = deck.read_text().replace("wrdata clkbuf_duty.dat",
                                    f"wrdata clkbuf_duty_{tag}.dat")
    deck.write_text(text)
    common.run(deck, expect=["sim_ok"])
    t, (ck, ckb, vd, idd, itp, vb) = common.read_wrdata(wd / f"clkbuf_duty_{tag}.dat")
    out = {}
    worst = 0.0
    for amp, t0, t1 in STEPS:
        for name, v in (("ck", ck), ("ckb", ckb)):
            d = _duty(t, v, vdd / 2, t0, t1)
            out[f"duty_{name}_{int(round(amp * 100)):03d}_pct"] = d
            worst = max(worst, abs(d - 50.0))
        # require VB within 2 mV over the window, else the duty loop has not settled
        m = (t >= t0) & (t <= t1)
        drift = float(np.max(vb[m]) - np.min(vb[m]))
        out[f"vb_drift_{int(round(amp * 100)):03d}_mv"] = drift * 1e3
        if drift > 2e-3:
            raise common.BenchError(f"clkbuf: duty loop not settled at {amp} V "
                                    f"(VB moves {drift * 1e3:.1f} mV in the window)")
    out["duty_err_pct"] = worst
    # figures at the class-C amplitude
    amp, t0, t1 = STEPS[0]
    m, tend = _window(t, t0, t1)
    out["clkbuf_power_mw"] = -vdd * _mean(t, idd, m) * 1e3
    zc = common.crossings(t, vd, 0.0, rising=True)
    zc = zc[(zc >= t0) & (zc <= tend - T0)]
    cr = common.crossings(t, ck, vdd / 2, rising=True)
    dl = []
    for z in zc:
        nxt = cr[cr > z]
        if len(nxt) == 0:
            raise common.BenchError("delay: no CK edge after a tank crossing")
        dl.append(nxt[0] - z)
    out["clkbuf_delay_ps"] = float(np.mean(dl)) * 1e12
    tr, tf = _edges(t, ck, vdd, t0, tend - T0)
    out["clkbuf_rise_ps"] = tr * 1e12
    out["clkbuf_fall_ps"] = tf * 1e12
    # input admittance at the fundamental, i(VTP) flowing into the cell
    tt = t[m]
    w = 2 * np.pi * F0
    e = np.exp(-1j * w * tt)
    y = np.trapezoid(itp[m] * e, tt) / np.trapezoid((vd[m] / 2) * e, tt)
    out["clkbuf_cin_ff"] = float(np.imag(y) / w * 1e15)
    out["clkbuf_rin_kohm"] = float(1.0 / np.real(y) / 1e3)
    return out


def measure_clkbuf(vdd):
    """figures at 15 uA, with the worst duty error over the bias range"""
    out = run_clkbuf(vdd, 15.0)
    out["duty_err_nom_pct"] = out["duty_err_pct"]
    for i in (10.0, 20.0):
        o = run_clkbuf(vdd, i)
        out[f"duty_err_i{int(i)}_pct"] = o["duty_err_pct"]
        out["duty_err_pct"] = max(out["duty_err_pct"], o["duty_err_pct"])
    return out


def measure_bias(vdd):
    wd = common.workdir("clkbias")
    deck = common.render(Path(__file__).resolve().parents[1] / "bias_op.sp",
                         wd / "bias_op.sp", NETLIST=_netlist("hawtc_bias"))
    names = [o.lower() for o in OUTS]
    figs = common.run(deck, expect=[f"op_{o}_ua" for o in names] +
                      [f"op06_{o}_ua" for o in names] +
                      [f"tr_{o}_ua" for o in names] + [f"tr4_{o}_ua" for o in names] +
                      ["op_power_mw", "off_max_ua", "tr_min_ua", "tr_max_ua"])
    op = [figs[f"op_{o}_ua"] for o in names]
    op06 = [figs[f"op06_{o}_ua"] for o in names]
    out = {"iref_ua": float(np.mean(op)), "iref_min_ua": float(min(op)),
           "iref_06v_ua": float(np.mean(op06)),
           "iref_max_ua": float(max(op)), "bias_power_mw": figs["op_power_mw"],
           "bias_off_max_ua": figs["off_max_ua"],
           "bias_tran_min_ua": figs["tr_min_ua"], "bias_tran_max_ua": figs["tr_max_ua"]}
    # both starts must land on the operating point, not the zero-current state
    for k in ("tr_min_ua", "tr_max_ua"):
        if abs(figs[k] - float(np.mean(op))) > 0.01 * float(np.mean(op)):
            raise common.BenchError(f"bias: transient start ends at {figs[k]:.4g} uA, "
                                    f"the operating point is {np.mean(op):.4g} uA")
    # start-up time from EN to IREF_DCO's last 10 ns mean outside 1 %
    t, (i3,) = common.read_wrdata(wd / "bias_start.dat")
    fin = figs["tr_iref_dco_ua"] * 1e-6
    grid = np.arange(300e-9, t[-1] - 10e-9, 5e-9)
    common.finite("bias start", t, i3, grid, fin, n=1)
    mean = np.array([np.mean(i3[(t >= g) & (t < g + 10e-9)]) for g in grid])
    common.finite("bias start: 10 ns means", mean)
    off = np.nonzero(np.abs(mean - fin) > 0.01 * abs(fin))[0]
    if len(off) == 0 or grid[off[-1]] > t[-1] - 200e-9:
        raise common.BenchError("bias: IREF_DCO shows no settled start after EN rose")
    out["bias_start_ns"] = (grid[off[-1]] + 10e-9 - 300e-9) * 1e9
    return out


def measure():
    vdd = common.vdd()
    out = {}
    out.update(measure_clkbuf(vdd))
    out.update(measure_bias(vdd))
    return out


def main():
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--only", choices=["clkbuf", "bias"], default=None)
    a = ap.parse_args()
    if a.corner:
        os.environ["SIGNOFF_CORNER"] = a.corner
    try:
        vdd = common.vdd()
        if a.only == "clkbuf":
            figs = measure_clkbuf(vdd)
        elif a.only == "bias":
            figs = measure_bias(vdd)
        else:
            figs = measure()
    except common.BenchError as e:
        common.fail(str(e))
    for k, v in figs.items():
        common.say(k, v)


if __name__ == "__main__":
    main()
