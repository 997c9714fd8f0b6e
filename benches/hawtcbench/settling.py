import math
import re
import sys

from . import common, loop

# behavioural in the settling run, fitted to this bench's transistor runs; the
# detector, peak detector, clock buffer and bias stay on transistors
OSCILLATOR = ["hawtc_dco_core", "hawtc_dco_coarse", "hawtc_dco_fine", "hawtc_dco_prop",
              "hawtc_coil", "hawtc_tankreg"]
DIVIDERS = ["hawtc_div2_cml", "hawtc_div16"]
T_S0 = 10e-9             # the behavioural tank settles within about 1 ns (Q = 10)
N_SETTLE = 4             # cycles between the slew's end and the judged window
START_PS = 20.0          # REF later than FB at the release, the step's size
FIT_RUNS = 3
FIT_TOL = dict(step_pct=5.0, prop_pct=5.0, f_khz=1000.0, amp_pct=5.0)


def _subckt(text, subckt):
    m = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise common.BenchError(f"settling: no subcircuit {subckt}")
    return m


def set_params(text, subckt, **values):
    """netlist text with the .param values of `subckt` replaced; a name the
    subcircuit does not define raises"""
    m = _subckt(text, subckt)
    body = m.group(0)
    for name, value in values.items():
        common.finite(f"settling: {subckt} {name}", value)
        body, n = re.subn(rf"^(\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value:.6g}",
                          body, flags=re.IGNORECASE | re.MULTILINE)
        if n != 1:
            raise common.BenchError(f"settling: {subckt} has no .param {name}")
    return text[:m.start()] + body + text[m.end():]


def get_param(text, subckt, name):
    p = re.search(rf"^\.param\b.*?\s{name}=(\S+)", _subckt(text, subckt).group(0),
                  re.IGNORECASE | re.MULTILINE)
    if not p:
        raise common.BenchError(f"settling: {subckt} has no .param {name}")
    return spice_number(p.group(1))


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", word.strip().lower())
    if not m:
        raise common.BenchError(f"settling: '{word}' is not a number")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def fit(now, measured, target, n_cf):
    """behavioural parameters that move the behavioural DCO of `measured` (its
    stepped run) onto `target` (the transistor stepped run and trim) at CF = n_cf,
    CP = 16. the banks are linear in their units, so each unit scales with its
    share of 1/f^2, and the fixed capacitor takes the rest of the frequency error through
    the fine unit's share of 1/f^2 (a capacitance, since 1/f^2 = 4 pi^2 L C)"""
    for k in ("step_hz", "prop16_hz", "f_hz", "amp_v"):
        if k not in measured or k not in target:
            raise common.BenchError(f"settling fit: no {k}")
        common.finite(f"settling fit: {k}", measured[k], target[k])
        if not measured[k] > 0 or not target[k] > 0:
            raise common.BenchError(f"settling fit: {k} not positive")

    def shares(x):
        f, s, p = x["f_hz"], x["step_hz"], x["prop16_hz"]
        return 1 / (f - s) ** 2 - 1 / f ** 2, (1 / (f - p) ** 2 - 1 / (f + p) ** 2) / 32

    fine_m, prop_m = shares(measured)
    fine_t, prop_t = shares(target)
    fine = now["fine"] * fine_t / fine_m
    prop = now["prop"] * prop_t / prop_m
    per_farad = fine_m / now["fine"]
    dc = (1 / target["f_hz"] ** 2 - 1 / measured["f_hz"] ** 2) / per_farad
    cfix = now["cfix"] + dc - n_cf * (fine - now["fine"]) - 16 * (prop - now["prop"])
    ilsb = now["ilsb"] * target["amp_v"] / measured["amp_v"]
    out = dict(fine=fine, prop=prop, cfix=cfix, ilsb=ilsb)
    if not all(v > 0 for v in out.values()):
        raise common.BenchError(f"settling fit: parameters {out} not all positive")
    return out


def fit_errors(measured, target):
    return dict(step_pct=100 * (measured["step_hz"] / target["step_hz"] - 1),
                prop_pct=100 * (measured["prop16_hz"] / target["prop16_hz"] - 1),
                f_khz=(measured["f_hz"] - target["f_hz"]) / 1e3,
                amp_pct=100 * (measured["amp_v"] / target["amp_v"] - 1))


def fitted(err):
    """within FIT_TOL. the frequency's tolerance is loose, since the trim that follows
    moves the fine code onto it"""
    common.finite("settling fit: errors", *err.values())
    return all(abs(err[k]) <= FIT_TOL[k] for k in FIT_TOL)


def apply(text, p):
    text = set_params(text, "hawtc_dco_core", CFIX=p["cfix"], ILSB=p["ilsb"])
    text = set_params(text, "hawtc_dco_fine", UNIT=p["fine"])
    return set_params(text, "hawtc_dco_prop", UNIT=p["prop"])


def cycles(band_ps, d_ps):
    """the release, the slew of the start's phase error and the latency, N_SETTLE
    cycles, then the lock window"""
    common.finite("settling: band and D", band_ps, d_ps)
    if not d_ps > 0 or not band_ps > 0:
        raise common.BenchError("settling: D or the band not positive")
    return 1 + math.ceil(max(START_PS - band_ps, 0) / d_ps) + 2 + N_SETTLE + loop.N_LOCK


def cells():
    path, beh = loop.cells(OSCILLATOR + DIVIDERS, name="cells_settling.spice")
    if beh != set(OSCILLATOR + DIVIDERS):
        raise common.BenchError(f"settling: behavioural views {sorted(beh)}")
    return path


def say(msg):
    print(f"loop: settling run: {msg}", file=sys.stderr, flush=True)


def run(cells_path, pre_t, found_t, so, vdd, ic_t, trip_s):
    """the settling run from the transistor presets and steps, its detector's trip
    `trip_s` measured on cells_path. returns its figures and its record"""
    text = cells_path.read_text()
    now = dict(cfix=get_param(text, "hawtc_dco_core", "CFIX"),
               ilsb=get_param(text, "hawtc_dco_core", "ILSB"),
               fine=get_param(text, "hawtc_dco_fine", "UNIT"),
               prop=get_param(text, "hawtc_dco_prop", "UNIT"))

    # behavioural DCO at the transistor codes from the transistor tank's state,
    # fitted until it makes the transistor run's steps
    pre = dict(cc=pre_t["cc"], cfi=pre_t["cfi"], cff=0, tail=pre_t["tail"],
               amp_v=pre_t["amp_v"], vct=pre_t["vct"])
    ic0 = loop.op_state(pre, so, cells_path, tag="settling")
    ic0.update({n: v for n, v in ic_t.items()
                if n in ("xpll.tp", "xpll.tn", "xpll.xdco.vct")})
    n0 = pre["cfi"]
    target = dict(step_hz=found_t["step_hz"], prop16_hz=found_t["prop16_hz"],
                  f_hz=loop.F_TARGET + pre_t["cff"] / 4096 * found_t["step_hz"],
                  amp_v=found_t["amp_v"])
    p = now
    for k in range(FIT_RUNS):
        found2, ic, il = loop.stepped_run(pre, so, cells_path, ic0,
                                          tag=f"settling_fit{k}", t_s0=T_S0)
        measured = dict(step_hz=found2["step_hz"], prop16_hz=found2["prop16_hz"],
                        f_hz=found2["f_end_hz"], amp_v=found2["amp_v"])
        err = fit_errors(measured, target)
        say(f"fit run {k + 1}: fine step {err['step_pct']:+.2f} %, CP span "
            f"{err['prop_pct']:+.2f} %, {err['f_khz']:+.1f} kHz, amplitude "
            f"{err['amp_pct']:+.2f} % off the transistor run's")
        if fitted(err):
            break
        if k == FIT_RUNS - 1:
            raise common.BenchError(f"settling run: the behavioural DCO is still off the "
                                    f"transistor run's after {FIT_RUNS} runs: {err}")
        p = fit(p, measured, target, n0)
        cells_path.write_text(apply(text, p))
        say(f"fit: fine unit {p['fine'] * 1e15:.4f} fF, prop unit {p['prop'] * 1e18:.3f} "
            f"aF, fixed {p['cfix'] * 1e12:.5f} pF, tail LSB {p['ilsb'] * 1e6:.2f} uA")
    pre.update(step_hz=found2["step_hz"], prop16_hz=found2["prop16_hz"])
    lat, delay, j, f_pre, f_free_err = loop.trim(pre, so, cells_path, ic, il, vdd,
                                                 tag="settling")

    d_ps, u_ps, band = loop.lock_band(found2["prop16_hz"], found2["step_hz"])
    n = cycles(band, d_ps)
    trip_ps = trip_s * 1e12
    e_run = loop.edges(n, delay - trip_s + START_PS * 1e-12, step=False)
    tstop = e_run[-1] + 0.8 * loop.T_REF
    deck, out = loop.render("settling", pre, so, cells_path, True, e_run, tstop, ic,
                            waves="v(tlu)", il=il)
    t, cols = loop.run(deck, out, tstop)
    rows = loop.record(t, cols, e_run, vdd)
    for r in rows:
        say(f"cycle {r['cycle']:2d}  err {r['err_ps']:8.2f} ps  PD {r['pd']}  "
            f"CF {r['cf']:2d}  CP {r['cp']:2d}")
    ok, run_max, s, mean, peak = loop.judge_lock(rows, trip_ps, band)
    slips = loop.count_slips(t, cols[0], cols[1], e_run[j], e_run[-1], vdd)
    slew, settle, _ = loop.step_figures(rows, trip_ps, band, k_step=2, step_ps=START_PS)
    start = next(r["err_ps"] for r in rows if r["cycle"] == j + 1) - trip_ps
    if abs(start + START_PS) > loop.ALIGN_PS:
        raise common.BenchError(f"settling run: REF met FB {start:.2f} ps off the trip "
                                f"at the aligned edge, against -{START_PS:.0f} ps "
                                f"(limit 2 ps)")
    if settle is None or settle > n - 1 - loop.N_LOCK:
        say(f"did not settle before its lock window (settle {settle})")
    figs = dict(
        settling_locked=1 if ok and slips == 0 and settle is not None else 0,
        settling_lock_pd_run_max=run_max, settling_lock_pd_sum=s,
        settling_lock_mean_ps=mean, settling_lock_peak_ps=peak,
        settling_lock_band_ps=band, settling_fb_count_err=slips, settling_cycles=n,
        settling_start_err_ps=start, settling_trip_ps=trip_ps,
        settling_step_gear_d_ps=d_ps, settling_fine_unit_u_ps=u_ps,
        settling_free_running_err_khz=f_free_err / 1e3,
        settling_fine_step_khz=found2["step_hz"] / 1e3,
        settling_fit_runs=k + 1, settling_fine_step_err_pct=err["step_pct"],
        settling_prop16_err_pct=err["prop_pct"], settling_fit_freq_err_khz=err["f_khz"],
        settling_amp_v=found2["amp_v"], settling_restart_latency_ns=lat * 1e9,
        settling_preset_cfi=pre["cfi"], settling_preset_cff=pre["cff"])
    if slew is not None:
        figs["settling_slew_ps"] = abs(slew)
    if settle is not None:
        figs["settling_settle_cycles"] = settle
    return figs, rows

