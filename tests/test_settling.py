import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common, loop, settling  # noqa: E402

L = 1.5e-9
ROOT = Path(__file__).resolve().parents[1]


def tank(c):
    return 1 / (2 * math.pi * math.sqrt(L * c))


def dco(p, n_cf, cp=16, c_load=80e-15):
    """frequency of a tank whose capacitance is the behavioural views' sum"""
    return tank(p["cfix"] + n_cf * p["fine"] + cp * p["prop"] + c_load)


def measure(p, n_cf, amp):
    f = dco(p, n_cf)
    return dict(f_hz=f, step_hz=f - dco(p, n_cf + 1),
                prop16_hz=0.5 * (dco(p, n_cf, 0) - dco(p, n_cf, 32)), amp_v=amp)


def test_fit_lands_on_a_known_tank():
    now = dict(cfix=1.26e-12, fine=0.33e-15, prop=0.021e-15, ilsb=100e-6)
    true = dict(cfix=1.31e-12, fine=0.36e-15, prop=0.025e-15, ilsb=100e-6)
    target = measure(true, 40, 0.90)
    got = settling.fit(now, measure(now, 40, 0.75), target, 40)
    after = measure(dict(got), 40, 0.90)
    assert after["f_hz"] == pytest.approx(target["f_hz"], abs=2e3)
    assert after["step_hz"] == pytest.approx(target["step_hz"], rel=2e-3)
    assert after["prop16_hz"] == pytest.approx(target["prop16_hz"], rel=2e-3)
    assert got["ilsb"] == pytest.approx(100e-6 * 0.90 / 0.75, rel=1e-9)


def test_fit_direction_both_ways():
    now = dict(cfix=1.26e-12, fine=0.33e-15, prop=0.021e-15, ilsb=100e-6)
    for shift in (+30e-15, -30e-15):
        true = dict(now, cfix=now["cfix"] + shift)
        got = settling.fit(now, measure(now, 32, 0.9), measure(true, 32, 0.9), 32)
        assert got["cfix"] - now["cfix"] == pytest.approx(shift, rel=2e-3)


def test_fit_refuses_bad_input():
    now = dict(cfix=1.26e-12, fine=0.33e-15, prop=0.021e-15, ilsb=100e-6)
    good = measure(now, 32, 0.9)
    with pytest.raises(common.BenchError):
        settling.fit(now, dict(good, step_hz=0.0), good, 32)
    with pytest.raises(common.BenchError):
        settling.fit(now, dict(good, amp_v=float("nan")), good, 32)
    with pytest.raises(common.BenchError):
        settling.fit(now, good, {k: v for k, v in good.items() if k != "f_hz"}, 32)


def test_params_set_in_the_views():
    text = "\n".join((ROOT / "circuits/behavioural" / f"{c}.sp").read_text()
                     for c in ("hawtc_dco_core", "hawtc_dco_fine", "hawtc_dco_prop"))
    assert settling.get_param(text, "hawtc_dco_core", "CFIX") == pytest.approx(1.2608e-12)
    p = dict(cfix=1.3e-12, ilsb=90e-6, fine=0.35e-15, prop=0.02e-15)
    out = settling.apply(text, p)
    assert settling.get_param(out, "hawtc_dco_core", "CFIX") == pytest.approx(1.3e-12)
    assert settling.get_param(out, "hawtc_dco_core", "ILSB") == pytest.approx(90e-6)
    assert settling.get_param(out, "hawtc_dco_core", "VK") == pytest.approx(0.15)
    assert settling.get_param(out, "hawtc_dco_fine", "UNIT") == pytest.approx(0.35e-15)
    assert settling.get_param(out, "hawtc_dco_prop", "UNIT") == pytest.approx(0.02e-15)
    assert settling.get_param(out, "hawtc_dco_fine", "CREF") == pytest.approx(100e-15)


def test_params_missing_fail():
    text = (ROOT / "circuits/behavioural/hawtc_dco_fine.sp").read_text()
    with pytest.raises(common.BenchError, match="no .param"):
        settling.set_params(text, "hawtc_dco_fine", CFIX=1e-12)
    with pytest.raises(common.BenchError, match="no subcircuit"):
        settling.set_params(text, "hawtc_dco_core", CFIX=1e-12)
    with pytest.raises(common.BenchError):
        settling.spice_number("1.2x")


def test_cycles_cover_the_slew_and_window():
    # 20 ps at 1.2 ps a cycle into a 3.5 ps band: 14 cycles, 2 of latency
    assert settling.cycles(3.5, 1.2) == 1 + 14 + 2 + settling.N_SETTLE + loop.N_LOCK
    assert settling.cycles(3.5, 0.6) > settling.cycles(3.5, 1.2)
    with pytest.raises(common.BenchError):
        settling.cycles(3.5, 0.0)
    assert loop.step_cycles(3.5, 1.2) == loop.K_STEP_RUN + 14 + 2 + loop.N_HOLD
    with pytest.raises(common.BenchError):
        loop.step_cycles(float("nan"), 1.2)


def test_fit_tolerance():
    good = dict(step_hz=330e3, prop16_hz=390e3, f_hz=3.2e9, amp_v=0.9)
    assert settling.fitted(settling.fit_errors(good, good))
    for k, factor in (("step_hz", 1.055), ("prop16_hz", 0.94), ("amp_v", 1.06)):
        assert not settling.fitted(settling.fit_errors(dict(good, **{k: good[k] * factor}),
                                                       good))
    assert not settling.fitted(settling.fit_errors(dict(good, f_hz=3.2015e9), good))
    assert settling.fitted(settling.fit_errors(dict(good, f_hz=3.2005e9), good))
    with pytest.raises(common.BenchError):
        settling.fitted(settling.fit_errors(dict(good, step_hz=float("nan")), good))


def test_solver_follows_the_views(tmp_path):
    beh = tmp_path / "beh.spice"
    beh.write_text("* hawtc_div16 behavioural view, ripple\n.subckt hawtc_div16 A\n.ends\n")
    tr = tmp_path / "tr.spice"
    tr.write_text("* hawtc_div16\n.subckt hawtc_div16 A\n.ends\n")
    assert loop.solver(beh) == ""
    assert "klu" in loop.solver(tr)
    with pytest.raises(FileNotFoundError):
        loop.solver(tmp_path / "none.spice")


def test_lock_band_from_the_steps():
    # 16 units of 30 kHz and a 320 kHz fine unit at 3.2 GHz, one 10 ns cycle
    d, u, band = loop.lock_band(480e3, 320e3)
    assert d == pytest.approx(1.5) and u == pytest.approx(1.0)
    assert band == pytest.approx(4.5)
