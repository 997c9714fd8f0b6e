import dataclasses
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import (clkbias, common, dco, detectors, df, loop, noise,  # noqa: E402
                        trip)
from model import ModelError, linear  # noqa: E402
from model.fit import F0, CornerFit, NoiseFit, read_sweep  # noqa: E402
from model.loop import lock_band_ps, step_measures, step_response  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_known"
PS = 1e-12
NAN, INF = float("nan"), float("inf")


@pytest.fixture(scope="module")
def fit():
    return CornerFit.from_run(CASE, json.loads((CASE / "figs.json").read_text()),
                              corner="tt")


def with_noise(fit, **kw):
    base = dict(dco_white_c=1.0, dco_flicker_c=0.0, p_dco_mw=1.0, div_jitter_s=0.3e-12,
                bbpd_noise_s=0.0, ref_spur_phase_s=1e-15)
    base.update(kw)
    return dataclasses.replace(fit, noise=NoiseFit(**base))


def spoilt(fit, **kw):
    """the fit with noise terms set past NoiseFit's own check"""
    noise = dataclasses.replace(with_noise(fit).noise)
    for k, v in kw.items():
        object.__setattr__(noise, k, v)
    return dataclasses.replace(fit, noise=noise)


# waveforms

def test_crossings_refuse_inf_time_and_nan_value():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    assert len(common.crossings(t, v)) == 10
    bad_t = t.copy()
    bad_t[500] = INF
    bad_v = v.copy()
    bad_v[500] = NAN
    for tt, vv in ((bad_t, v), (t, bad_v), (t[:1], v[:1]), (t, v[:-1])):
        with pytest.raises(common.BenchError):
            common.crossings(tt, vv)
    with pytest.raises(common.BenchError):
        common.crossings(t, v, NAN)
    with pytest.raises(common.BenchError):
        common.freq(t, v, 0.0, NAN)


@pytest.mark.parametrize("text", ["0 1\n1e-12 nan\n", "0 1\n1e-12 inf\n",
                                  "0 1 0\n1e-12 2 1e-12\n", "0 1\n1e-12 x\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 3\n1e-12 2 1e-12 4\n")
    t, (a, b) = common.read_wrdata(good)
    assert list(a) == [1, 2] and list(b) == [3, 4]
    bad = tmp_path / "bad.dat"
    bad.write_text(text)
    with pytest.raises(common.BenchError):
        common.read_wrdata(bad)


# the loop bench's record and lock test

def pulses(t, rises, vdd=1.8, edge=50e-12, high=5e-9):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - edge / 2, 0.0), (r + edge / 2, vdd), (r + high - edge / 2, vdd),
                (r + high + edge / 2, 0.0)]
    x, y = zip(*pts)
    return np.interp(t, x, y)


def loop_waves(n=17, err_ps=-2.0):
    e = loop.edges(n, 0.0, step=False)
    t = np.arange(0.0, e[-1] + 8e-9, 1e-12)
    ref = pulses(t, e)
    fb = pulses(t, [x + err_ps * PS for x in e])
    flat = np.ones_like(t)
    return t, [ref, fb, 0 * flat, 20 * flat, 16 * flat, -1e-3 * flat, 40 * flat], e


def test_loop_record_of_known_waves():
    t, cols, e = loop_waves()
    rows = loop.record(t, cols, e, 1.8)
    assert len(rows) == 16 and rows[0]["cycle"] == 2
    assert [r["err_ps"] for r in rows] == pytest.approx([-2.0] * 16, abs=0.01)
    assert {(r["pd"], r["cf"], r["cp"], r["tail"]) for r in rows} == {(0, 20, 16, 40)}
    t2 = t.copy()
    t2[len(t) // 2] = INF
    with pytest.raises(common.BenchError):
        loop.record(t2, cols, e, 1.8)
    cols[2] = cols[2].copy()
    cols[2][1000] = NAN
    with pytest.raises(common.BenchError):
        loop.record(t, cols, e, 1.8)
    with pytest.raises(common.BenchError):
        loop.record(t, cols[:6], e, 1.8)


def orbit_rows(trip_ps=-2.8, d=1.15, n=12):
    e = 0.5 * d
    shape = [e + d, e, e - d, e - 2 * d, e - d, e]
    err = [trip_ps + shape[i % 6] for i in range(n)]
    return [dict(cycle=29 + i, err_ps=x, pd=int(x < trip_ps)) for i, x in enumerate(err)]


def test_a_truncated_lock_record_fails():
    rows = orbit_rows()
    assert loop.judge_lock(rows, -2.8, 3.8)[0]
    for n in (1, 3, 11):
        with pytest.raises(common.BenchError):
            loop.judge_lock(rows[:n], -2.8, 3.8)
        with pytest.raises(common.BenchError):
            loop.judge_lock(orbit_rows(n=20), -2.8, 3.8, last=rows[:n])
    # the 10 cycles before the step, judged as a window of 10
    before = orbit_rows(n=10)
    assert loop.judge_lock(before, -2.8, 3.8, last=before, window=10)[0]
    with pytest.raises(common.BenchError):
        loop.judge_lock(before, -2.8, 3.8, last=before[:9], window=10)


def test_a_lock_record_with_nan_fails():
    rows = orbit_rows()
    rows[5] = dict(rows[5], err_ps=NAN)
    with pytest.raises(common.BenchError):
        loop.judge_lock(rows, -2.8, 3.8)
    for trip_ps, band in ((NAN, 3.8), (-2.8, NAN), (-2.8, INF), (-2.8, -3.8)):
        with pytest.raises(common.BenchError):
            loop.judge_lock(orbit_rows(), trip_ps, band)
    bad_pd = orbit_rows()
    bad_pd[3] = dict(bad_pd[3], pd=None)
    with pytest.raises(common.BenchError):
        loop.judge_lock(bad_pd, -2.8, 3.8)


def test_step_record_ending_at_the_step_fails(fit):
    rows = step_response(fit, -2.83 * PS)
    band = lock_band_ps(fit)
    slew, settle, _ = step_measures(rows, -2.83, band)
    assert slew is not None and settle is not None
    short = [r for r in rows if r["cycle"] <= 12]
    with pytest.raises(ModelError):
        step_measures(short, -2.83, band)
    with pytest.raises(common.BenchError):
        loop.step_figures(short, -2.83, band)
    with pytest.raises(common.BenchError):
        loop.step_figures([dict(r, err_ps=NAN) if r["cycle"] == 20 else r for r in rows],
                          -2.83, band)
    with pytest.raises(ModelError):
        step_measures(rows, NAN, band)


def test_slips_and_power_need_the_whole_window():
    t = np.arange(0, 200e-9, 10e-12)
    ref = pulses(t, np.arange(5e-9, 200e-9, 10e-9))
    assert loop.count_slips(t, ref, ref, 15e-9, 185e-9, 1.8) == 0
    with pytest.raises(common.BenchError):
        loop.count_slips(t, ref, ref, 15e-9, 196e-9, 1.8)
    with pytest.raises(common.BenchError):
        loop.count_slips(t, ref, ref, NAN, 185e-9, 1.8)
    i = np.full_like(t, -1e-3)
    assert loop.power(t, i, 10e-9, 190e-9, 1.8) == pytest.approx(1.8)
    with pytest.raises(common.BenchError):
        loop.power(t, i, 10e-9, 250e-9, 1.8)
    i[5000] = INF
    with pytest.raises(common.BenchError):
        loop.power(t, i, 10e-9, 190e-9, 1.8)


# spectra and the model's noise figures

def test_a_nan_spectrum_fails():
    f = np.logspace(4, math.log10(5e7), 101)
    s = 1.0 / f ** 2
    want = math.sqrt(2 * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * F0)
    assert linear.jitter_from(f, s) == pytest.approx(want, rel=1e-3)
    nan_s, inf_f = s.copy(), f.copy()
    nan_s[50] = NAN
    inf_f[-1] = INF
    for ff, ss in ((f, nan_s), (inf_f, s)):
        with pytest.raises(ModelError):
            linear.jitter_from(ff, ss)
        with pytest.raises(ModelError):
            linear.integrate(ff, ss, 1e4, 1e7)
    for f_lo, f_hi in ((NAN, 1e7), (1e4, NAN)):
        with pytest.raises(ModelError):
            linear.integrate(f, s, f_lo, f_hi)
    for f0 in (NAN, INF, 0.0):
        with pytest.raises(ModelError):
            linear.jitter_from(f, s, f0)


@pytest.mark.parametrize("field", ["dco_white_c", "dco_flicker_c", "p_dco_mw"])
def test_model_dco_figures_refuse_a_nan_fit(fit, field):
    good = with_noise(fit)
    assert linear.dco_dbc(good, 1e6) == pytest.approx(-120.0)
    assert linear.fom(good) == pytest.approx(120 + 20 * math.log10(3200), abs=0.01)
    for bad in (NAN, INF):
        with pytest.raises(ModelError):
            with_noise(fit, **{field: bad})
        nan_fit = spoilt(fit, **{field: bad})
        with pytest.raises(ModelError):
            linear.dco_dbc(nan_fit, 1e6)
        with pytest.raises(ModelError):
            linear.fom(nan_fit)
        with pytest.raises(ModelError):
            linear.bandwidth(nan_fit)


def test_model_figures_refuse_a_nan_offset_or_jitter(fit):
    good = with_noise(fit)
    for f in (NAN, INF, 0.0):
        with pytest.raises(ModelError):
            linear.dco_dbc(good, np.array([1e5, f]))
        with pytest.raises(ModelError):
            linear.fom(good, df=f)
    assert linear.bandwidth(good) > 0
    for field in ("div_jitter_s", "bbpd_noise_s"):
        with pytest.raises(ModelError):
            with_noise(fit, **{field: NAN})
        with pytest.raises(ModelError):
            linear.bandwidth(spoilt(fit, **{field: NAN}))
    with pytest.raises(ModelError):
        linear.bandwidth(good, kp=NAN)
    with pytest.raises(ModelError):
        linear.spur_dbc(INF)


def test_a_running_sweep_point_with_nan_fails(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(CASE, dst)
    p = dst / "dco" / "amp_sweep.csv"
    assert read_sweep(p)["C"].amp_v.size > 3
    lines = p.read_text().splitlines()
    # the stopped tank's row keeps its nan; a running row may not
    k = next(i for i, x in enumerate(lines) if x.startswith("C,40,"))
    cells = lines[k].split(",")
    cells[-1] = "nan"
    lines[k] = ",".join(cells)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        read_sweep(p)


# the noise bench's arithmetic

def test_noise_figures_refuse_non_finite_input():
    assert noise.l_dbc(1e4, 0.0, 1e6) == pytest.approx(-80.0)
    assert noise.fom(-120.0, 3.2e9, 1e-3) == pytest.approx(120 + 20 * math.log10(3200))
    for args in ((NAN, 0.0, 1e6), (INF, 0.0, 1e6), (1e4, NAN, 1e6), (1e4, 0.0, NAN),
                 (1e4, 0.0, 0.0)):
        with pytest.raises(common.BenchError):
            noise.l_dbc(*args)
    for args in ((NAN, 3.2e9, 1e-3), (-120.0, INF, 1e-3), (-120.0, 3.2e9, NAN),
                 (-120.0, 0.0, 1e-3)):
        with pytest.raises(common.BenchError):
            noise.fom(*args)
    x = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    coef = noise.fourier_fit(x, np.cos(x))
    assert noise.gamma_stats(coef)[0] == pytest.approx(math.sqrt(0.5))
    y = np.cos(x)
    y[4] = NAN
    with pytest.raises(common.BenchError):
        noise.fourier_fit(x, y)
    with pytest.raises(common.BenchError):
        noise.fourier_fit(x, np.cos(x[:-1]))
    with pytest.raises(common.BenchError):
        noise.gamma_stats(np.array([0.0, NAN, 1.0]))
    g = np.cos(x)
    with pytest.raises(common.BenchError):
        noise.source_terms(NAN, g, 1e-24, 0.0)
    with pytest.raises(common.BenchError):
        noise.source_terms(1e-12, g[:0], 1e-24, 0.0)


# the describing function

I0, V0 = 2e-3, 0.01


def sharp(v):
    """a pair switching within about 10 mV"""
    return -I0 * np.tanh(v / V0)


def geff_sharp(amp):
    """I1 / A of the sharp pair by quadrature, split where it switches"""
    i1, _ = quad(lambda t: -I0 * math.tanh(amp * math.cos(t) / V0) * math.cos(t), 0,
                 2 * math.pi, points=[math.pi / 2, 3 * math.pi / 2], epsabs=1e-15,
                 epsrel=1e-12, limit=400)
    return i1 / math.pi / amp


def bench_grid():
    lo, hi, step = df.V_SPAN
    return np.linspace(lo, hi, int(round((hi - lo) / step)) + 1)


def test_gnr_form_within_1pct_at_1v5():
    v = bench_grid()
    want = geff_sharp(1.5)
    # the hard-switched limit, 4 I0 / (pi A)
    assert want == pytest.approx(-4 * I0 / (math.pi * 1.5), rel=1e-4)
    assert df.geff(v, sharp(v), 1.5) == pytest.approx(want, rel=0.01)
    assert df.geff_gnr(v, sharp(v), 1.5) == pytest.approx(want, rel=0.01)


def test_gnr_form_within_1pct_from_1v3_to_1v7():
    v = bench_grid()
    amps = np.arange(1.30, 1.705, 0.01)
    err = [abs(df.geff_gnr(v, sharp(v), a) / geff_sharp(a) - 1) for a in amps]
    assert max(err) < 0.01
    # the same form on 512 angles misses by more than 1 % in this span
    old = []
    for a in amps:
        theta, g = df.i_of_theta(v, df.gnr(v, sharp(v)), a, n=512)
        old.append(abs((np.mean(g) - np.mean(g * np.cos(2 * theta))) / geff_sharp(a) - 1))
    assert max(old) > 0.01


def test_describing_function_refuses_non_finite_input():
    v = bench_grid()
    i = sharp(v)
    i[40] = NAN
    for fn in (df.geff, df.geff_gnr, df.cycle_mean):
        with pytest.raises(common.BenchError):
            fn(v, i, 1.0)
    amps = np.arange(0.02, 1.7, 0.01)
    g = np.array([df.geff(v, sharp(v), a) for a in amps])
    assert df.steady_amplitude(amps, g, 300.0) == pytest.approx(
        4 * I0 * 300 / math.pi, rel=0.01)
    bad = amps.copy()
    bad[10] = NAN
    with pytest.raises(common.BenchError):
        df.steady_amplitude(bad, g, 300.0)
    with pytest.raises(common.BenchError):
        df.steady_amplitude(amps[:-1], g, 300.0)
    with pytest.raises(common.BenchError):
        df.steady_amplitude(amps, g, NAN)
    codes = np.arange(1, 64)
    with pytest.raises(common.BenchError):
        df.voltage_limit(codes, np.where(codes == 30, NAN, 0.02 * codes))
    with pytest.raises(common.BenchError):
        df.voltage_limit(codes, 0.02 * codes[:-1])


# the other benches' picks

def test_dco_picks_refuse_non_finite_input():
    t = np.linspace(0, 3 / 3.2e9, 601)
    i = np.maximum(np.cos(2 * np.pi * 3.2e9 * t), 0)
    # over 5 % of its peak for 2 acos(0.05) a cycle
    assert dco._conduction_deg(t, i) == pytest.approx(2 * math.degrees(math.acos(0.05)),
                                                      abs=0.5)
    bad = i.copy()
    bad[7] = NAN
    with pytest.raises(common.BenchError):
        dco._conduction_deg(t, bad)
    with pytest.raises(common.BenchError):
        dco._conduction_deg(t, np.zeros_like(t))
    rows = [dict(cls="C", tail=k, amp=a, stress=1.5) for k, a in
            ((32, 0.8), (40, 0.95), (56, 1.2))]
    assert dco._lowest_code(rows, 1.0)[0] == 44
    with pytest.raises(common.BenchError):
        dco._lowest_code([dict(r, amp=NAN) if r["tail"] == 40 else r for r in rows], 1.0)
    with pytest.raises(common.BenchError):
        dco._lowest_code(rows, NAN)


def test_trip_brackets_refuse_non_finite_offsets():
    pts = [(x * PS, 1 if x < 1.3 else 0) for x in (-3, -1, 1, 1.5, 2, 3)]
    assert trip.bracket(pts) == (pytest.approx(1.0 * PS), pytest.approx(1.5 * PS))
    with pytest.raises(common.BenchError):
        trip.bracket(pts + [(NAN, 1)])
    with pytest.raises(common.BenchError):
        trip.bracket(pts + [(0.0, 2)])
    res = [dict(dt=x * PS, clean=True, pd=1 if x < 0.5 else 0) for x in (-1, 0, 1, 2)]
    assert detectors._trip(res) == (pytest.approx(0.0), pytest.approx(1.0 * PS))
    with pytest.raises(common.BenchError):
        detectors._trip(res + [dict(dt=INF, clean=True, pd=0)])


def test_edge_and_bias_points_refuse_non_finite_waves():
    t = np.linspace(0, 1e-9, 201)
    wave = {"n1": 1.8 * np.clip((t - 0.4e-9) / 0.2e-9, 0, 1)}
    wave["n1"][150] = NAN
    devs = [("xm1", ["n1", "g", "0", "0"], "sky130_fd_pr__nfet_01v8", "w=1 l=0.15")]
    with pytest.raises(common.BenchError):
        noise.edge_jitter(devs, t, wave, "n1", 0.5e-9, "edge")
    wave["n1"][150] = 1.8
    with pytest.raises(common.BenchError):
        noise.edge_jitter(devs, t, wave, "n1", 2e-9, "edge")
    w = {k: np.sin(2 * np.pi * 3.2e9 * np.linspace(0, 5e-9, 2001)) for k in
         ("vd", "ref", "tp", "tn", "gp", "gn", "tail")}
    w["t"] = np.linspace(0, 5e-9, 2001)
    w["idd"] = np.full(2001, -1e-3)
    _, _, idd, amp, f0 = noise.bias_points(w, [1e-9])
    assert (idd, amp, f0) == (pytest.approx(1e-3), pytest.approx(1.0, abs=1e-3),
                              pytest.approx(3.2e9, rel=1e-6))
    w["idd"] = w["idd"].copy()
    w["idd"][100] = INF
    with pytest.raises(common.BenchError):
        noise.bias_points(w, [1e-9])


def test_clock_buffer_means_refuse_empty_or_nan_windows():
    t = np.linspace(0, 10e-9, 1001)
    y = np.full_like(t, 2.0)
    assert clkbias._mean(t, y, t > 5e-9) == pytest.approx(2.0)
    with pytest.raises(common.BenchError):
        clkbias._mean(t, y, t > 20e-9)
    y[700] = NAN
    with pytest.raises(common.BenchError):
        clkbias._mean(t, y, t > 5e-9)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 3.2e9 * t)
    assert clkbias._duty(t, v, 0.9, 0, 10e-9) == pytest.approx(50.0, abs=0.1)
    v[500] = NAN
    with pytest.raises(common.BenchError):
        clkbias._duty(t, v, 0.9, 0, 10e-9)


def test_dco_segment_refuses_a_nan_window():
    t = np.linspace(0, 5e-9, 5001)
    vd = 0.9 * np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    f, amp = dco._segment(t, vd, 0, 5e-9)
    assert f == pytest.approx(3.2e9, rel=1e-5) and amp == pytest.approx(0.9, rel=1e-3)
    with pytest.raises(common.BenchError):
        dco._segment(t, vd, 0, NAN)
    vd[2000] = INF
    with pytest.raises(common.BenchError):
        dco._segment(t, vd, 0, 5e-9)
