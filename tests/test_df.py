import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common, df  # noqa: E402

V = np.linspace(-2.0, 2.0, 401)
AMPS = [0.1, 0.5, 1.0, 1.5, 1.9]
G = 10e-3
B = 2e-3
I0 = 2e-3
V0 = 0.15


def cubic(v):
    return -G * v + B * v ** 3


def tanh(v):
    return -I0 * np.tanh(v / V0)


def geff_tanh(amp):
    """(1/pi) * integral of i(A cos theta) cos theta dtheta over A, to 1e-12"""
    i1, _ = quad(lambda t: tanh(amp * math.cos(t)) * math.cos(t), 0, 2 * math.pi,
                 epsabs=1e-15, epsrel=1e-12, limit=200)
    return i1 / math.pi / amp


@pytest.mark.parametrize("amp", AMPS)
def test_cubic(amp):
    want = -G + 0.75 * B * amp ** 2
    assert df.geff(V, cubic(V), amp) == pytest.approx(want, rel=0.01)
    assert df.geff_gnr(V, cubic(V), amp) == pytest.approx(want, rel=0.01)


@pytest.mark.parametrize("amp", AMPS)
def test_tanh(amp):
    want = geff_tanh(amp)
    assert df.geff(V, tanh(V), amp) == pytest.approx(want, rel=0.01)
    assert df.geff_gnr(V, tanh(V), amp) == pytest.approx(want, rel=0.01)


def test_tanh_limits():
    assert df.geff(V, tanh(V), 0.01) == pytest.approx(-I0 / V0, rel=0.01)
    # a hard-switched pair gives 4 I0 / pi at large amplitude
    assert df.geff(V, tanh(V), 1.9) == pytest.approx(-4 * I0 / math.pi / 1.9, rel=0.03)


def test_steady_amplitude():
    rp = 300.0
    amps = np.arange(0.02, 1.9, 0.005)
    g = np.array([df.geff(V, tanh(V), a) for a in amps])
    want = 4 * I0 * rp / math.pi
    assert df.steady_amplitude(amps, g, rp) == pytest.approx(want, rel=0.02)


def test_positive_conductance():
    amps = np.arange(0.02, 1.9, 0.005)
    g = np.array([df.geff(V, -cubic(V), a) for a in amps])
    assert np.all(g > 0)
    assert df.geff(V, -cubic(V), 0.5) == pytest.approx(G - 0.75 * B * 0.25, rel=0.01)
    with pytest.raises(common.BenchError, match="no start-up"):
        df.steady_amplitude(amps, g, 300.0)


def test_no_crossing():
    amps = np.arange(0.02, 1.0, 0.005)
    g = np.array([df.geff(V, tanh(V), a) for a in amps])
    with pytest.raises(common.BenchError, match="does not reach"):
        df.steady_amplitude(amps, g, 1e4)


@pytest.mark.parametrize("fn", [df.geff, df.geff_gnr, df.cycle_mean])
def test_truncated(fn):
    v = np.linspace(-1.0, 1.0, 101)
    assert np.isfinite(fn(v, tanh(v), 1.0))
    with pytest.raises(common.BenchError, match="covers"):
        fn(v, tanh(v), 1.2)
    with pytest.raises(common.BenchError, match="covers"):
        fn(np.linspace(-0.5, 1.5, 101), tanh(v), 1.0)


def test_voltage_limit():
    codes = np.arange(1, 64)
    amps = 0.02 * codes
    assert df.voltage_limit(codes, amps) is None
    amps = np.minimum(0.02 * codes, 0.9 + 0.002 * codes)
    code, amp = df.voltage_limit(codes, amps)
    assert (1 - df.LIMIT_DROP) * 0.02 * code > amp
    assert (1 - df.LIMIT_DROP) * 0.02 * (code - 1) <= amps[code - 2]


def drains(v):
    """a pair whose M1 conducts as its drain rises: M2 carries the mirror image"""
    return 1e-3 * (1 + np.tanh(v / 0.3)), 1e-3 * (1 + np.tanh(-v / 0.3))


def test_the_half_sweep_mirrors_into_the_whole_grid():
    lo, hi, step = df.V_SPAN
    full = np.linspace(lo, hi, int(round((hi - lo) / step)) + 1)
    half = full[full >= -1e-12]
    half[0] = 0.0
    rows = np.array([1.0, 2.0])[:, None]
    h1, h2 = drains(half)
    v, i1, i2 = df.mirror(half, rows * h1, rows * h2)
    w1, w2 = drains(full)
    assert np.allclose(v, full, atol=1e-12)
    assert np.allclose(i1, rows * w1, rtol=1e-12) and np.allclose(i2, rows * w2, rtol=1e-12)
    # M1 carries more than M2 where its drain is above TN, not the other way round
    assert i1[0, -1] > 1.9e-3 and i1[0, 0] < 0.1e-3


def test_a_pair_that_is_not_symmetric_fails():
    v = np.linspace(0, 1.8, 91)
    i1, i2 = drains(v)
    with pytest.raises(common.BenchError):
        df.mirror(v, i1 * 1.01, i2)


@pytest.mark.parametrize("v", [np.linspace(0.02, 1.8, 90), np.linspace(-1.8, 1.8, 181),
                               np.linspace(1.8, 0, 91)])
def test_a_sweep_not_from_0_up_fails(v):
    i1, i2 = drains(v)
    with pytest.raises(common.BenchError):
        df.mirror(v, i1, i2)


def test_an_operating_point_past_the_sweep_names_the_tail():
    v = np.linspace(-0.5, 0.5, 101)
    vt = np.array([0.1, 0.2, 0.3])
    # a pair that carries 3 mA at every tail, over the dac's 2 mA
    i1 = np.full((3, 101), 1.5e-3)
    sw = df.Sweep(v, vt, i1, i1.copy(), np.full(3, 2e-3))
    with pytest.raises(df.TailPastSweep, match="past 0.3 V"):
        sw.operating(0.2)


def test_the_sweeps_run_again_up_to_the_wide_top_only_when_needed(monkeypatch):
    spans = []

    def figures(rp, f_peak, vt_span):
        spans.append(vt_span)
        if vt_span[1] < df.VT_TOP_WIDE:
            raise df.TailPastSweep("at 0.7 V the tail rises past 0.9 V")
        return {"df_rp_ohm": rp}

    monkeypatch.setattr(df, "tank_rp", lambda codes: (300.0, 3.2e9))
    monkeypatch.setattr(df, "_figures", figures)
    assert df.measure(dict(cc=25, cf=32)) == {"df_rp_ohm": 300.0}
    assert spans == [df.VT_SPAN, (df.VT_SPAN[0], df.VT_TOP_WIDE, df.VT_SPAN[2])]
    spans.clear()
    monkeypatch.setattr(df, "_figures", lambda rp, f, s: spans.append(s) or {"x": 1})
    df.measure(dict(cc=25, cf=32))
    assert spans == [df.VT_SPAN]
