import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common, loop, trip  # noqa: E402

PS = 1e-12


def sweep(trip_ps, offsets_ps):
    return [(x * PS, 1 if x < trip_ps else 0) for x in offsets_ps]


def test_bracket_finds_the_flip():
    pts = sweep(-2.8, [-6 + 0.5 * k for k in range(25)])
    a, b = trip.bracket(pts)
    assert a == pytest.approx(-3.0 * PS) and b == pytest.approx(-2.5 * PS)


def test_bracket_in_either_order():
    pts = sweep(1.3, [3.0, -1.0, 1.0, 2.0, 1.5, -3.0])
    assert trip.bracket(pts) == trip.bracket(list(reversed(pts)))
    assert trip.bracket(pts) == (pytest.approx(1.0 * PS), pytest.approx(1.5 * PS))


def test_bracket_with_a_swapped_sign_fails():
    pts = [(x * PS, 0 if x < 0 else 1) for x in (-4, -2, 2, 4)]
    with pytest.raises(common.BenchError):
        trip.bracket(pts)


def test_bracket_needs_both_decisions():
    with pytest.raises(common.BenchError):
        trip.bracket([(x * PS, 1) for x in (-1, 0, 1)])
    with pytest.raises(common.BenchError):
        trip.bracket([])


def test_bracket_takes_a_small_disorder():
    pts = [(-1.0 * PS, 1), (-0.1 * PS, 0), (0.1 * PS, 1), (1.0 * PS, 0)]
    a, b = trip.bracket(pts)
    assert a == pytest.approx(-0.1 * PS) and b == pytest.approx(0.1 * PS)


def rows_from(errors, pds, first=29):
    return [dict(cycle=first + i, err_ps=e, pd=p) for i, (e, p) in
            enumerate(zip(errors, pds))]


def orbit(trip_ps, d, n=12):
    """The step gear's period-6 orbit about the trip: e+D, e, e-D, e-2D, e-D, e."""
    e = 0.5 * d
    shape = [e + d, e, e - d, e - 2 * d, e - d, e]
    err = [trip_ps + shape[i % 6] for i in range(n)]
    pds = [1 if x < trip_ps else 0 for x in err]
    return err, pds


def test_lock_holds_an_orbit_off_the_trip():
    err, pds = orbit(-2.8, 1.15)
    ok, run_max, s, mean, peak = loop.judge_lock(rows_from(err, pds), -2.8, 3.8)
    assert ok and run_max <= 4 and abs(s) <= 4
    assert abs(mean) < 1 and peak == pytest.approx(1.725)
    # the same orbit judged against a trip 2 ps away is not locked
    assert not loop.judge_lock(rows_from(err, pds), -0.8, 3.8)[0]


def test_lock_fails_on_a_long_run_or_a_wide_peak():
    err, pds = orbit(0.0, 1.0)
    pds = [1, 1, 1, 1, 1] + pds[5:]
    assert not loop.judge_lock(rows_from(err, pds), 0.0, 3.5)[0]
    err, pds = orbit(0.0, 1.0)
    assert loop.judge_lock(rows_from(err, pds), 0.0, 3.5)[0]
    assert not loop.judge_lock(rows_from(err, pds), 0.0, 1.2)[0]


def test_step_slew_and_settling():
    trip_ps = -2.0
    err = [trip_ps + 0.3] + [trip_ps - 20 + 1.25 * k for k in range(16)] + \
        [trip_ps + 0.5 * (-1) ** k for k in range(12)]
    rows = [dict(cycle=11 + i, err_ps=e, pd=int(e < trip_ps)) for i, e in enumerate(err)]
    slew, settle, n = loop.step_figures(rows, trip_ps, 3.8)
    assert slew == pytest.approx(1.25) and n == 9
    # within 3.8 ps of the trip from -20 + 1.25 k >= -3.8, k = 13: cycle 25
    assert settle == 25 - loop.K_STEP
    # a step of the other sign never enters the slew window
    flipped = [dict(r, err_ps=2 * trip_ps - r["err_ps"]) for r in rows]
    assert loop.step_figures(flipped, trip_ps, 3.8)[0] is None


def square(t, period, delay):
    return np.where(((t - delay) % period) < period / 2, 1.8, 0.0)


def test_count_slips():
    t = np.arange(0, 200e-9, 10e-12)
    ref = square(t, 10e-9, 5e-9)
    assert loop.count_slips(t, ref, square(t, 10e-9, 5.01e-9), 15e-9, 185e-9, 1.8) == 0
    # 18 REF rises in the window; FB at 9 ns gives 20, at 11 ns 16
    assert loop.count_slips(t, ref, square(t, 9e-9, 5e-9), 15e-9, 185e-9, 1.8) == 2
    assert loop.count_slips(t, ref, square(t, 11e-9, 5e-9), 15e-9, 185e-9, 1.8) == -2


def test_model_step_follows_the_measured_steps():
    pre = dict(cc=31, cfi=28, cff=243, step_hz=340e3, prop16_hz=16 * 24.3e3)
    fit = loop.DeckFit(pre)
    assert fit.frequency(31, 28 + 243 / 4096, 16) == pytest.approx(loop.F_TARGET)
    assert fit.frequency(31, 29, 16) < fit.frequency(31, 28, 16)
    slew, settle, n = loop.model_step(pre, -2.8 * PS, 4.0)
    # one step-gear unit a cycle: 16 proportional units against the 20 ps step
    d_ps = 16 * 24.3e3 / loop.F_TARGET * loop.T_REF * 1e12
    assert 0.8 * d_ps < slew < 1.5 * d_ps
    assert 20 / (1.5 * d_ps) < settle < 40
    # a proportional unit twice as large slews about twice as fast
    fast = loop.model_step(dict(pre, prop16_hz=2 * pre["prop16_hz"]), -2.8 * PS, 8.0)[0]
    assert fast == pytest.approx(2 * slew, rel=0.25)


def level_at(sources, node, t):
    """a PWL source's value at t, from the deck text"""
    line = next(s for s in sources.replace("\n+", " ").splitlines()
                if s.startswith(f"VR_{node} "))
    if "pwl(" not in line:
        return float(line.split()[-1])
    v = [float(w) for w in line.split("pwl(")[1].rstrip(" )").split()]
    return float(np.interp(t, v[0::2], v[1::2]))


def test_stepped_sources_follow_the_steps():
    pre = dict(cc=31, cfi=20, cff=0, tail=40)
    steps = [(0.0, pre, 16), (30e-9, dict(pre, cfi=16), 16), (40e-9, pre, 16),
             (50e-9, pre, 0), (60e-9, pre, 32)]
    src = loop.stepped_sources(steps, 1.8)
    on = [sum(level_at(src, f"cf{i}", t) for i in range(64)) / 1.8
          for t in (10e-9, 35e-9, 45e-9)]
    assert on == pytest.approx([20, 16, 20])
    cp = [sum(level_at(src, f"cp{i}", t) for i in range(32)) / 1.8
          for t in (45e-9, 55e-9, 65e-9)]
    assert cp == pytest.approx([16, 0, 32])
    assert level_at(src, "RSTN", 55e-9) == 0.0 and level_at(src, "EN", 55e-9) == 1.8


def test_logic_power_from_the_flow(tmp_path):
    path = tmp_path / "logic_power.toml"
    path.write_text("# written by a test\nlogic_power_mw = 1.75\nactivity = 0.1\n")
    assert loop.logic_power_mw(path) == pytest.approx(1.75)
    with pytest.raises(common.BenchError, match="cannot be read"):
        loop.logic_power_mw(tmp_path / "none.toml")
    path.write_text("logic_power = 1.75\n")
    with pytest.raises(common.BenchError, match="cannot be read"):
        loop.logic_power_mw(path)
    path.write_text("logic_power_mw = -1.75\n")
    with pytest.raises(common.BenchError):
        loop.logic_power_mw(path)
    assert loop.logic_power_mw() > 0
