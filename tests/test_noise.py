import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common, noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 3.2e9
T = 1 / F0
Q_MAX = 1.5e-12
Q = 60e-15
TAU = 1.2e-9
QS = noise.kick_charges(24, Q)


def isf_true(x):
    return 0.05 + 0.95 * np.cos(x - 0.2) + 0.12 * np.cos(2 * x + 0.5) - 0.05 * np.sin(3 * x)


def isf_true_rms():
    return math.sqrt(0.05 ** 2 + 0.5 * (0.95 ** 2 + 0.12 ** 2 + 0.05 ** 2))


def record(n_kicks=24, sign=1.0, slow=0.06, ref=True, drift=2e-4):
    """Crossing times of an oscillator kicked at noise.kick_times with
    noise.kick_charges.

    Each kick moves the later crossings by its ISF share at once and by a slow part
    that settles with TAU. REF adds steps at its edges and a frequency offset while
    high."""
    kt = noise.kick_times(n_kicks)
    n = np.arange(int((kt[-1] + 3e-9) / T))
    u = n / len(n)
    c = n * T * (1 + drift * u ** 2) + 0.1e-12 * np.sin(2 * np.pi * u)
    rise = np.arange(2e-9, c[-1], 10e-9)
    fall = rise + 5e-9
    if ref:
        for r in rise:
            d = c - r
            c = c + np.where(d > 0, 0.010e-12 + 0.004e-12 * (1 - np.exp(-d / TAU)), 0)
        for f in fall:
            d = c - f
            c = c + np.where(d > 0, -0.006e-12, 0)
        c = c - 0.012e-12 * noise.high_time(c, rise, fall) * 1e9
    c = c + 0.02e-12 * (1 - 2 * (n % 2))
    for tj, q in zip(kt, noise.kick_charges(n_kicks, Q)):
        k = np.searchsorted(c, tj) - 1
        x = 2 * np.pi * (tj - c[k]) / (c[k] - c[k - 1])
        fast = -isf_true(x) * q / Q_MAX / (2 * np.pi * F0)
        late = -slow * np.sin(x) * q / Q_MAX / (2 * np.pi * F0)
        d = c - tj
        c = c + np.where(d > 0, sign * (fast + late * (1 - np.exp(-d / TAU))), 0)
    return c, kt, rise, fall


def test_isf_recovered():
    c, kt, rise, fall = record()
    fit = noise.isf_fit(c, kt, QS, rise, fall, F0, Q_MAX)
    want = isf_true(fit["x"]) + 0.06 * np.sin(fit["x"])
    assert np.max(np.abs(fit["gamma"] - want)) < 0.03
    coef = noise.fourier_fit(fit["x"], fit["gamma"])
    rms, dc = noise.gamma_stats(coef)
    rms_want = math.sqrt(isf_true_rms() ** 2 + 0.5 * 0.06 ** 2)
    assert rms == pytest.approx(rms_want, rel=0.03)
    assert dc == pytest.approx(0.05, abs=0.02)
    assert fit["tau_s"] == pytest.approx(TAU, rel=0.2, abs=0)


def test_isf_swapped_kick_sign_fails():
    c, kt, rise, fall = record()
    with pytest.raises(common.BenchError):
        noise.isf_fit(c, kt, -QS, rise, fall, F0, Q_MAX)
    c, kt, rise, fall = record(sign=-1.0)
    with pytest.raises(common.BenchError):
        noise.isf_fit(c, kt, QS, rise, fall, F0, Q_MAX)


def test_isf_truncated_waveform_fails():
    c, kt, rise, fall = record()
    cut = c[c < kt[-1] + 0.5e-9]
    with pytest.raises(common.BenchError):
        noise.isf_fit(cut, kt, QS, rise, fall, F0, Q_MAX)
    gap = np.delete(c, len(c) // 2)
    with pytest.raises(common.BenchError):
        noise.isf_fit(gap, kt, QS, rise, fall, F0, Q_MAX)
    nan = c.copy()
    nan[10] = np.nan
    with pytest.raises(common.BenchError):
        noise.isf_fit(nan, kt, QS, rise, fall, F0, Q_MAX)


def test_isf_refuses_non_finite_edges_charges_or_swing():
    c, kt, rise, fall = record()
    bad_rise = rise.copy()
    bad_rise[1] = np.inf
    qs = QS.copy()
    qs[3] = np.nan
    for q, r, f0, q_max in ((QS, bad_rise, F0, Q_MAX), (qs, rise, F0, Q_MAX),
                            (QS, rise, np.nan, Q_MAX), (QS, rise, F0, np.inf),
                            (QS, rise, F0, 0.0)):
        with pytest.raises(common.BenchError):
            noise.isf_fit(c, kt, q, r, fall, f0, q_max)


def test_isf_ignores_the_start_up_crossings():
    c, kt, rise, fall = record()
    early = np.array([0.05e-9, 0.06e-9, 0.4e-9])
    fit = noise.isf_fit(np.concatenate([early, c[c > 1e-9]]), kt, QS, rise, fall, F0,
                        Q_MAX)
    want = isf_true(fit["x"]) + 0.06 * np.sin(fit["x"])
    assert np.max(np.abs(fit["gamma"] - want)) < 0.03


def test_isf_needs_twenty_kicks():
    c, kt, rise, fall = record(n_kicks=24)
    with pytest.raises(common.BenchError):
        noise.isf_fit(c, kt[:12], QS[:12], rise, fall, F0, Q_MAX)


def test_ref_pattern():
    c, kt, rise, fall = record()
    fit = noise.isf_fit(c, kt, QS, rise, fall, F0, Q_MAX)
    pat = noise.ref_pattern(fit, 5e-9, F0)
    # 0.014 ps up at the rise, 0.06 ps down while high and 0.006 ps down at the
    # fall, less the period's mean slope: 0.040 ps from the top corner to the
    # bottom one (the rise's slow part rounds the top)
    assert pat["pp_s"] * 1e12 == pytest.approx(0.040, rel=0.1)
    assert pat["dev_hz"] > 0


def test_ref_pattern_of_a_step_at_the_rise():
    # a 1 ps step at each REF rise, less the period's mean slope, is a sawtooth of
    # 1 ps whose fundamental has a peak of 1 / pi ps
    fit = dict(tau_s=1e-9, ref_rise_ps=(1.0, 0.0), ref_fall_ps=(0.0, 0.0),
               ref_high_ps_per_ns=0.0)
    pat = noise.ref_pattern(fit, 5e-9, F0)
    assert pat["pp_s"] == pytest.approx(1e-12, rel=1e-3)
    assert pat["fund_s"] == pytest.approx(1e-12 / math.pi, rel=1e-3)
    assert pat["spur_dbc"] == pytest.approx(
        20 * math.log10(2 * math.pi * F0 * 1e-12 / math.pi / 2), abs=0.01)
    # the sign of the step does not change the spur
    fit["ref_rise_ps"] = (-1.0, 0.0)
    assert noise.ref_pattern(fit, 5e-9, F0)["fund_s"] == pytest.approx(pat["fund_s"])
    for t_high in (0.0, 10e-9, np.nan):
        with pytest.raises(common.BenchError):
            noise.ref_pattern(fit, t_high, F0)
    with pytest.raises(common.BenchError):
        noise.ref_pattern(dict(fit, tau_s=np.nan), 5e-9, F0)


def test_fourier_fit_and_stats():
    x = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    coef = noise.fourier_fit(x, 0.3 + 0.8 * np.cos(x))
    rms, dc = noise.gamma_stats(coef)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.32))
    assert dc == pytest.approx(0.3)
    with pytest.raises(common.BenchError):
        noise.fourier_fit(x[:8], np.cos(x[:8]))


def test_phase_noise_of_a_resistor_tank():
    """A tank of R alone, ISF cos: L = kT / (R C^2 V^2 dw^2), Lee's (2kT/P)(w0/2Q dw)^2."""
    kt, r, cap, v = 1.380649e-23 * 300, 300.0, 1.6e-12, 0.9
    x = 2 * np.pi * np.arange(32) / 32
    t = noise.source_terms(cap * v, np.cos(x), 4 * kt / r, 0.0)
    df = 1e6
    want = kt / (r * cap ** 2 * v ** 2 * (2 * np.pi * df) ** 2)
    assert noise.l_dbc(t["white_c"], t["flicker_c"], df) == pytest.approx(
        10 * math.log10(want), abs=0.01)
    assert t["gamma_eff_rms"] == pytest.approx(math.sqrt(0.5))


def test_flicker_through_the_mean_only():
    x = 2 * np.pi * np.arange(32) / 32
    odd = noise.source_terms(1e-12, np.cos(x), 0.0, 1e-20)
    even = noise.source_terms(1e-12, 0.2 + 0 * x, 0.0, 1e-20)
    want = 0.04 * 1e-20 * noise.F_FLICKER / (8 * math.pi ** 2 * 1e-24)
    assert even["flicker_c"] == pytest.approx(want)
    assert odd["flicker_c"] < 1e-12 * want
    l1 = noise.l_dbc(0.0, even["flicker_c"], 1e5)
    l2 = noise.l_dbc(0.0, even["flicker_c"], 1e6)
    assert l1 - l2 == pytest.approx(30.0)


def test_baseband_source_uses_the_mean():
    x = 2 * np.pi * np.arange(32) / 32
    t = noise.source_terms(1e-12, np.cos(x), 1e-20, 0.0, baseband=True)
    full = noise.source_terms(1e-12, np.cos(x), 1e-20, 0.0)
    assert t["white_c"] < 1e-12 * full["white_c"]


def test_bad_psd_fails():
    x = np.zeros(8)
    with pytest.raises(common.BenchError):
        noise.source_terms(1e-12, x, -1e-20, 0.0)
    with pytest.raises(common.BenchError):
        noise.source_terms(1e-12, x, np.nan, 0.0)


def test_fom_on_a_known_l():
    # -120 dBc/Hz at 1 MHz from 3.2 GHz on 10 mW: 120 + 70.1 - 10
    assert noise.fom(-120.0, 3.2e9, 10e-3) == pytest.approx(180.103, abs=1e-3)
    with pytest.raises(common.BenchError):
        noise.fom(-120.0, 3.2e9, 0.0)


def test_kick_pwl_charge():
    pwl = np.array(noise.kick_pwl([1e-9, 2e-9], 60e-15).split(), float).reshape(-1, 2)
    q = np.trapezoid(pwl[:, 1], pwl[:, 0])
    assert q * 1e15 == pytest.approx(120.0, rel=1e-6)
    qs = noise.kick_charges(4, 60e-15)
    pwl = np.array(noise.kick_pwl([1e-9, 2e-9, 3e-9, 4e-9], qs).split(),
                   float).reshape(-1, 2)
    assert np.trapezoid(pwl[:, 1], pwl[:, 0]) == pytest.approx(0.0, abs=1e-20)
    assert list(np.sign(qs)) == [1, -1, 1, -1]


def test_read_raw_and_device_noise():
    v = noise.read_raw(CASES / "noise_tail.txt")
    dn = noise.device_noise(v)
    assert set(dn) == {"m.xa.msky130_fd_pr__nfet_01v8", "r1"}
    tot, fl = dn["m.xa.msky130_fd_pr__nfet_01v8"]
    assert tot[0] == pytest.approx(4e-20, rel=1e-6, abs=0)
    assert fl[0] == pytest.approx(1e-20, rel=1e-6, abs=0)


def test_read_raw_garbled_fails(tmp_path):
    with pytest.raises(common.BenchError):
        noise.read_raw(tmp_path / "missing.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "noise_tail.txt").read_text().replace("No. Points: 2",
                                                                   "No. Points: 3"))
    with pytest.raises(common.BenchError):
        noise.read_raw(bad)


def test_subckt_devices():
    text = """.subckt top A B
X1 A g t VSS sky130_fd_pr__nfet_01v8 w=6
+ l=0.15 m=16
R1 A B 1k
.ends top
.subckt other A
X9 A A A A sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other"""
    devs = noise.subckt_devices(text, "top")
    assert devs == [("X1", ["a", "g", "t", "vss"], "sky130_fd_pr__nfet_01v8",
                     "w=6 l=0.15 m=16")]


def test_class_difference_at_one_amplitude():
    # class-C 2 dB worse at 0.9 V than class-B at 0.85 V: 20 log(0.9 / 0.85) more at
    # 0.85 V, and the figure is class-B's less class-C's
    got = noise.class_difference_db(-110.0, 0.9, -112.0, 0.85)
    assert abs(got + (2.0 + 20 * math.log10(0.9 / 0.85))) < 1e-9
    assert abs(noise.class_difference_db(-110.0, 0.85, -112.0, 0.9) +
               (2.0 - 20 * math.log10(0.9 / 0.85))) < 1e-9
    assert abs(noise.class_difference_db(-113.0, 0.72, -111.0, 0.72) - 2.0) < 1e-9


def test_class_difference_of_bad_input_fails():
    with pytest.raises(common.BenchError):
        noise.class_difference_db(float("nan"), 0.9, -112.0, 0.8)
    with pytest.raises(common.BenchError):
        noise.class_difference_db(-110.0, 0.0, -112.0, 0.8)


def test_class_difference_needs_one_amplitude():
    # class-C at its own code, 0.91 V against class-B's 0.72 V, is not a comparison
    with pytest.raises(common.BenchError):
        noise.class_difference_db(-107.0, 0.91, -107.3, 0.72)
    with pytest.raises(common.BenchError):
        noise.class_difference_db(-107.0, 0.72, -107.3, 0.91)


def test_matched_code():
    # 0.91 V at code 40 and class-B at 0.717 V: 40 x 0.717 / 0.91 = 31.5
    assert noise.matched_code(40, 0.91, 0.717) == 32
    assert noise.matched_code(40, 0.91, 0.70) == 31
    assert noise.matched_code(40, 0.70, 0.91) == 52
    assert noise.matched_code(40, 0.30, 0.91) == 63
    with pytest.raises(common.BenchError):
        noise.matched_code(40, float("nan"), 0.7)
    with pytest.raises(common.BenchError):
        noise.matched_code(40, 0.0, 0.7)


def test_baseband_terms_of_a_known_pushing():
    # 1 MHz/mA on 1e-20 A^2/Hz: L(1 MHz) = 1e18 1e-20 / 2e12 = 5e-15
    t = noise.baseband_terms(1e9, 1e-20, 0.0)
    assert noise.l_dbc(t["white_c"], t["flicker_c"], 1e6) == pytest.approx(-143.01, abs=0.01)
    t = noise.baseband_terms(-1e9, 0.0, 4e-20)
    assert t["flicker_c"] == pytest.approx(0.5 * 1e18 * 4e-20 * noise.F_FLICKER)
    assert t["white_c"] == 0.0
    for bad in ((math.nan, 1e-20, 0.0), (1e9, -1e-20, 0.0), (1e9, 0.0, -1.0)):
        with pytest.raises(common.BenchError):
            noise.baseband_terms(*bad)


def test_step_change_takes_out_a_linear_drift():
    # drift of 3 a window, a step of -5 in window 1 and +2 in window 2
    assert noise.step_change(10.0, 19.0, 8.0, 1) == pytest.approx(-5.0)
    assert noise.step_change(10.0, 19.0, 18.0, 2) == pytest.approx(2.0)
    assert noise.step_change(19.0, 10.0, 11.0, 1) == pytest.approx(-5.0)
    for bad in ((1.0, math.nan, 1.0, 1), (1.0, 1.0, 1.0, 0), (1.0, 1.0, 1.0, 3)):
        with pytest.raises(common.BenchError):
            noise.step_change(*bad)


def quiet_record(k_tail, k_gate, di=400e-6, drift=2e3):
    """crossings and pair current of four quiet windows of noise.quiet_windows"""
    _, wins = noise.quiet_windows([0.0])
    f0, i0 = 3.2e9, 3.8e-3
    cross, ts, cur = [], [], []
    t = 0.0
    for k, (a, b) in enumerate(wins):
        f = f0 + drift * k + (k_tail * di if k == 1 else 0) + \
            (k_gate * noise.GATE_OFFSET if k == 2 else 0)
        i = i0 + 1e-6 * k + (di if k == 1 else 0)
        t = a
        while t <= b:
            cross.append(t)
            t += 1 / f
        tk = np.linspace(a, b, 200)
        ts.append(tk)
        cur.append(np.full_like(tk, i))
    return np.array(cross), np.concatenate(ts), np.concatenate(cur), wins


def test_pushing_recovers_both_slopes():
    c, t, i, wins = quiet_record(7.8e8, -3.07e6)
    p = noise.pushing(c, t, i, wins)
    assert p["k_tail"] == pytest.approx(7.8e8, rel=0.02)
    assert p["k_gate"] == pytest.approx(-3.07e6, rel=0.02)
    assert p["d_tail_a"] == pytest.approx(400e-6, rel=1e-3)
    c, t, i, wins = quiet_record(-7.8e8, 3.07e6)
    p = noise.pushing(c, t, i, wins)
    assert p["k_tail"] == pytest.approx(-7.8e8, rel=0.02)
    assert p["k_gate"] == pytest.approx(3.07e6, rel=0.02)


def test_pushing_of_bad_records_fails():
    c, t, i, wins = quiet_record(7.8e8, 3e6)
    with pytest.raises(common.BenchError):
        noise.pushing(c, t, i, wins[:3])
    with pytest.raises(common.BenchError):
        noise.pushing(c[c < wins[1][0]], t, i, wins)
    bad = i.copy()
    bad[5] = math.nan
    with pytest.raises(common.BenchError):
        noise.pushing(c, t, bad, wins)
    c, t, i, wins = quiet_record(7.8e8, 3e6, di=0.0)
    with pytest.raises(common.BenchError):
        noise.pushing(c, t, i, wins)


def test_gate_density_weights_conduction():
    gm = np.array([0.0, 0.1, 0.2, 0.0])
    s = 1e-16 * gm ** 2
    assert noise.gate_density(s, gm) == pytest.approx(1e-16)
    assert noise.gate_density(np.array([0, 4e-18, 0, 0]), np.array([0, 0.1, 0.2, 0])) \
        == pytest.approx(4e-18 / 0.05)
    for s_, g_ in ((s, np.zeros(4)), (-s, gm), (s[:3], gm), (s * math.nan, gm)):
        with pytest.raises(common.BenchError):
            noise.gate_density(s_, g_)


def test_offset_core_moves_one_gate_and_senses_the_pair():
    core = (".subckt hawtc_dco_core TP TN VCT VDD VSS TAIL\n"
            "XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15\n"
            "+ ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16\n"
            "XM2 TN gn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16\n"
            "XCT tail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
            ".ends hawtc_dco_core\n"
            ".subckt other TP gp tail VSS\n"
            "XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            ".ends other\n")
    out = noise.offset_core(core, "0 0 1n 0.04").splitlines()
    assert "XM1 TP gp_offset tail_pair VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 " \
        "as=1.74 pd=12.58 ps=12.58 m=16" in out
    assert any(x.startswith("XM2 TN gn tail_pair VSS") for x in out)
    assert "XCT tail VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in out
    assert "VOFFSET gp_offset gp pwl(0 0 1n 0.04)" in out
    assert out.index("VPAIR tail_pair tail 0") < out.index(".ends hawtc_dco_core")
    assert "XM1 TP gp tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in out
    with pytest.raises(common.BenchError):
        noise.offset_core(core.replace("XM2 TN gn tail", "XM2 TN gn VSS"), "0 0")
    with pytest.raises(common.BenchError):
        noise.offset_core(core.replace("hawtc_dco_core", "nokit_core"), "0 0")
