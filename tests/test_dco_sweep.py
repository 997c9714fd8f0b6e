import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import common, dco  # noqa: E402
from model import ModelError  # noqa: E402
from model.fit import read_sweep  # noqa: E402

F = 3.2e9
W = 2 * math.pi * F


def clipped_cosine(t, angle_deg, phase=0.0, peak=2e-3):
    """Drain current of a device conducting over angle_deg of each cycle."""
    c = math.cos(math.radians(angle_deg) / 2)
    return peak * np.maximum(0.0, np.cos(W * t + phase) - c) / (1 - c)


def over_threshold_deg(angle_deg):
    c = math.cos(math.radians(angle_deg) / 2)
    return 2 * math.degrees(math.acos(c + dco.CONDUCTING * (1 - c)))


def tank(cycles=40, steps=50, amp=0.9, angle_deg=140.0):
    t = np.arange(0, cycles * steps + 1) / (steps * F)
    vd = amp * np.sin(W * t)
    i1 = clipped_cosine(t, angle_deg, -math.pi / 2)
    i2 = clipped_cosine(t, angle_deg, math.pi / 2)
    vtail = 0.35 + 0.02 * np.sin(2 * W * t)
    return t, vd, vtail, [i1, i2]


# measuring window

@pytest.mark.parametrize("steps, within", [(500, 0.01), (50, 3.6)])
def test_conduction_angle_of_a_clipped_cosine(steps, within):
    # at 50 steps a cycle the kink where conduction starts costs up to half a step
    t = np.arange(0, 20 * steps + 1) / (steps * F)
    for angle in (120.0, 170.0, 250.0):
        got = dco._conduction_deg(t, clipped_cosine(t, angle))
        assert abs(got - over_threshold_deg(angle)) < within


def test_row_of_a_known_tank():
    t, vd, vtail, pair = tank(amp=0.9, angle_deg=140.0)
    r = dco._sweep_row(t, vd, vtail, pair, "C", 40, 0.0, t[-1])
    c = math.cos(math.radians(70.0))
    mean_one = 2e-3 * (math.sin(math.radians(70.0)) - math.radians(70.0) * c) / \
        (math.pi * (1 - c))
    assert abs(r["amp"] - 0.9) < 2e-3
    assert abs(r["freq"] / F - 1) < 1e-6
    assert abs(r["itail"] / (2 * mean_one) - 1) < 5e-3
    assert abs(r["vtail"] - 0.35) < 1e-3
    assert abs(r["cond"] - over_threshold_deg(140.0)) < 0.5


def test_window_without_oscillation_fails():
    t, _, vtail, pair = tank()
    flat = np.full_like(t, 1e-3)
    with pytest.raises(common.BenchError):
        dco._sweep_row(t, flat, vtail, pair, "C", 40, 0.0, t[-1])


def test_garbled_waveform_fails():
    t, vd, vtail, pair = tank()
    vd = vd.copy()
    vd[300] = np.nan
    with pytest.raises(common.BenchError):
        dco._sweep_row(t, vd, vtail, pair, "C", 40, 0.0, t[-1])
    t2 = t.copy()
    t2[[400, 401]] = t2[[401, 400]]
    with pytest.raises(common.BenchError):
        dco._sweep_row(t2, tank()[1], vtail, pair, "C", 40, 0.0, t[-1])


def test_pair_without_current_fails():
    t, vd, vtail, pair = tank()
    with pytest.raises(common.BenchError):
        dco._sweep_row(t, vd, vtail, [pair[0], np.zeros_like(t)], "B", 40, 0.0, t[-1])


# worst and lowest picks

def stress_columns(tp_peak, tn_peak):
    t = np.linspace(0, 1e-9, 201)
    v = {n: np.zeros_like(t) for n in dco.STRESS_NODES}
    v["tp"] = tp_peak * np.sin(W * t) ** 2
    v["tn"] = tn_peak * np.cos(W * t) ** 2
    return t, [v[n] for n in dco.STRESS_NODES]


@pytest.mark.parametrize("tp_peak, tn_peak, pair", [(1.9, 1.7, "tp"), (1.7, 1.9, "tn")])
def test_stress_picks_the_worst_in_either_order(tp_peak, tn_peak, pair):
    t, cols = stress_columns(tp_peak, tn_peak)
    worst, where = dco._stress(t, cols, dco.STRESS_NODES, 0.0, t[-1])
    assert abs(worst - 1.9) < 1e-3 and where[0] == pair


def rows_c(amps, stresses, tails=(32, 40, 56)):
    return [dict(cls="C", tail=k, amp=a, stress=s)
            for k, a, s in zip(tails, amps, stresses)]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_code_for_a_level_in_either_order(order):
    rows = rows_c([0.72, 0.90, 1.26], [1.70, 1.78, 1.94])[::order]
    code, stress = dco._lowest_code(rows, 1.0)
    # 0.90 V at 40, 1.26 V at 56: 1.0 V at 44.4, rounded up to 45
    assert code == 45
    assert abs(stress - (1.78 + 5 / 16 * (1.94 - 1.78))) < 1e-9


def test_lowest_code_below_the_sweep_fails_and_above_is_none():
    with pytest.raises(common.BenchError):
        dco._lowest_code(rows_c([1.02, 1.2, 1.5], [1.8, 1.9, 2.0]), 1.0)
    assert dco._lowest_code(rows_c([0.5, 0.6, 0.8], [1.6, 1.7, 1.8]), 1.0) is None


def test_extension_below_the_schedule_when_its_lowest_code_reaches_the_level():
    # 1.086 V at code 32 against 0.99 V: one more class-C run 8 codes lower
    rows = rows_c([1.086, 1.354, 1.706], [1.78, 1.92, 2.11]) + \
        [dict(cls="B", tail=24, amp=0.81, stress=1.73)]
    assert dco.extension_code(rows, 0.99) == 24
    rows += rows_c([0.82], [1.70], tails=(24,))
    assert dco.extension_code(rows, 0.99) is None
    code, _ = dco._lowest_code([r for r in rows if r["cls"] == "C"], 0.99)
    assert code == 30
    # the schedule's own range at a sign-off corner runs nothing more
    assert dco.extension_code(rows_c([0.72, 0.90, 1.26], [1.7, 1.8, 1.9]), 0.99) is None
    # no code left below 0: nothing more to run, and the lowest code still fails
    low = rows_c([1.02, 1.2], [1.8, 1.9], tails=(0, 8))
    assert dco.extension_code(low, 0.99) is None
    with pytest.raises(common.BenchError):
        dco._lowest_code(low, 0.99)


def test_extension_to_the_top_code_when_the_highest_falls_short():
    # 0.83 V at code 56 against 0.99 V: class-C once more at 63, then nothing more
    rows = rows_c([0.43, 0.55, 0.83], [1.900, 1.904, 1.913])
    assert dco.extension_code(rows, 0.99) == dco.TAIL_TOP
    rows += rows_c([0.95], [1.915], tails=(dco.TAIL_TOP,))
    assert dco.extension_code(rows, 0.99) is None


def test_figures_at_the_top_code_where_the_loop_rails():
    rows = [dict(r, amp=0.6 * r["amp"]) for r in sweep_rows()]
    rows.append(dict(rows[2], tail=dco.TAIL_TOP, amp=0.86, stress=1.93, crest=0.12))
    figs = dco.sweep_figures(rows)
    assert figs["tail_top_classc"] == dco.TAIL_TOP
    assert figs["stress_top_classc_v"] == 1.93 and figs["classc_crest_margin_v"] == 0.12
    assert figs["amp_top_rail_v"] == 0.86 and abs(figs["amp_top_v"] - 0.99) < 1e-12
    # reaching the level at the top code interpolates as before, with no rail figure:
    # 0.756 V at 56, 1.10 V at 63, 0.99 V at 60.8
    rows[-1] = dict(rows[-1], amp=1.10)
    figs = dco.sweep_figures(rows)
    assert figs["tail_top_classc"] == 61 and "amp_top_rail_v" not in figs


@pytest.mark.parametrize("rows", [rows_c([float("nan"), 1.2, 1.5], [1.8, 1.9, 2.0]),
                                  [dict(cls="B", tail=32, amp=1.0, stress=1.8)]])
def test_extension_of_a_garbled_sweep_fails(rows):
    with pytest.raises(common.BenchError):
        dco.extension_code(rows, 0.99)


def sweep_rows():
    out = []
    for cls, k, amp, ima, vt, cond in (
            ("C", 32, 0.72, 3.17, 0.350, 164.0), ("C", 40, 0.90, 3.90, 0.357, 165.0),
            ("C", 56, 1.26, 5.40, 0.380, 160.0), ("B", 24, 0.54, 2.45, 0.560, 175.0),
            ("B", 32, 0.73, 3.29, 0.555, 174.0), ("B", 40, 0.92, 4.08, 0.580, 172.0)):
        out.append(dict(cls=cls, tail=k, amp=amp, freq=3.197e9, itail=ima * 1e-3,
                        vtail=vt, cond=cond, stress=1.6 + 0.2 * amp,
                        crest=0.3 - 0.4 * amp))
    return out


def test_figures_at_the_default_code():
    figs = dco.sweep_figures(sweep_rows())
    assert abs(figs["amp_per_ma_classc_v"] - 0.90 / 3.90) < 1e-12
    assert abs(figs["amp_per_ma_ratio"] - (0.90 / 3.90) / (0.92 / 4.08)) < 1e-12
    # top amplitude 1.10 x 0.90 V: 0.99 V at code 44, a quarter of the way from 40
    # to 56
    assert abs(figs["amp_top_v"] - 0.99) < 1e-12
    assert figs["tail_top_classc"] == 44
    assert abs(figs["stress_top_classc_v"] - (1.6 + 0.2 * (0.90 + 0.25 * 0.36))) < 1e-9
    assert abs(figs["classc_crest_margin_v"] - (0.3 - 0.4 * (0.90 + 0.25 * 0.36))) < 1e-9
    assert abs(figs["stress_classb_v"] - (1.6 + 0.2 * 0.73)) < 1e-12
    assert figs["vtail_classb_v"] == 0.580 and figs["conduction_classc_deg"] == 165.0


def test_top_amplitude_beyond_the_sweep_fails():
    with pytest.raises(common.BenchError):
        dco.sweep_figures(sweep_rows(), level=1.5)


def test_figures_without_class_b_at_the_default_code_fail():
    rows = [r for r in sweep_rows() if not (r["cls"] == "B" and r["tail"] == 40)]
    with pytest.raises(common.BenchError):
        dco.sweep_figures(rows)


# crest margin

def pair_waves(vbg=0.9, vct=1.3, gate_pk=0.36, drain_pk=0.5, vth=0.6, steps=200):
    t = np.arange(0, 4 * steps + 1) / (steps * F)
    c = np.cos(W * t)
    gates = [vbg + gate_pk * c, vbg - gate_pk * c]
    drains = [vct - drain_pk * c, vct + drain_pk * c]
    return t, gates, drains, [np.full_like(t, vth), np.full_like(t, vth)]


def test_crest_margin_of_known_waves():
    t, g, d, v = pair_waves()
    # 0.6 - ((0.9 + 0.36) - (1.3 - 0.5)) = 0.14
    assert abs(dco.crest_margin(t, g, d, v) - 0.14) < 1e-6
    # the gate against its own device's drain, not the other's
    assert abs(dco.crest_margin(t, g, d[::-1], v) - 0.14) > 0.5


def test_crest_margin_threshold_read_at_the_crest():
    t, g, d, _ = pair_waves()
    vth = [0.6 + 0.05 * np.cos(W * t), 0.6 - 0.05 * np.cos(W * t)]
    assert abs(dco.crest_margin(t, g, d, vth) - 0.19) < 1e-6


@pytest.mark.parametrize("order", [1, -1])
def test_crest_margin_picks_the_worse_device_in_either_order(order):
    t, g, d, v = pair_waves()
    v = [np.full_like(t, 0.6), np.full_like(t, 0.5)][::order]
    assert abs(dco.crest_margin(t, g, d, v) - 0.04) < 1e-6


def test_crest_margin_of_garbled_or_short_input_fails():
    t, g, d, v = pair_waves()
    g[0] = g[0].copy()
    g[0][10] = np.nan
    with pytest.raises(common.BenchError):
        dco.crest_margin(t, g, d, v)
    t, g, d, v = pair_waves()
    with pytest.raises(common.BenchError):
        dco.crest_margin(t, [x[:-5] for x in g], d, v)
    with pytest.raises(common.BenchError):
        dco.crest_margin(t, [], [], [])


def test_top_amplitude_follows_the_target():
    assert abs(dco.amp_top(8) - 0.99) < 1e-12
    assert abs(dco.amp_top(10) - 1.10) < 1e-12


# the table the model reads

def test_table_reads_back_in_the_model(tmp_path):
    path = tmp_path / "amp_sweep.csv"
    dco.write_sweep(path, sweep_rows())
    sweep = read_sweep(path)
    assert list(sweep["C"].tail) == [32, 40, 56]
    assert abs(sweep["B"].itail_ma[-1] - 4.08) < 1e-9
    assert abs(sweep["C"].amplitude(40) - 0.90) < 1e-9


def test_garbled_table_fails_in_the_model(tmp_path):
    path = tmp_path / "amp_sweep.csv"
    dco.write_sweep(path, sweep_rows())
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("0.90000", "0.9O000")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        read_sweep(path)


# the proportional unit in hertz

def test_unit_of_a_known_capacitance_step():
    # 0.0296 fF on a 1.649 pF tank at 3.2 GHz, df = f dC / (2 C)
    c, dc = 1.649e-12, 0.0296e-15
    ind = 1 / ((2 * math.pi * F) ** 2 * c)
    a = 4 * math.pi ** 2 * ind * dc
    assert abs(dco.unit_hz(a) / (F * dc / (2 * c)) - 1) < 1e-9
    assert abs(dco.unit_hz(a) - 28.72e3) < 0.05e3


def test_unit_follows_f_cubed():
    assert abs(dco.unit_hz(1e-24, 3.39e9) / dco.unit_hz(1e-24) - (3.39 / 3.2) ** 3) < 1e-12


@pytest.mark.parametrize("a, f", [(float("nan"), 3.2e9), (1e-24, float("nan")),
                                  (1e-24, 0.0), (float("inf"), 3.2e9)])
def test_unit_of_a_garbled_share_fails(a, f):
    with pytest.raises(common.BenchError):
        dco.unit_hz(a, f)


# tuning run schedule

def test_schedule_keeps_each_points_own_settling_and_window():
    pts = [dco._norm(p) for p in (dict(), dict(cc=1, settle=dco.T_STEP, meas=dco.T_STEP_MEAS),
                                  dict(cc=2), dict(cc=2, tail=29))]
    segs, tstop = dco._schedule(pts)
    t = dco.T_START + dco.T_MEAS
    assert segs[1] == pytest.approx((t, t + dco.T_STEP, t + dco.T_STEP + dco.T_STEP_MEAS))
    t = segs[1][2]
    assert segs[2] == pytest.approx((t, t + dco.T_CODE, t + dco.T_CODE + dco.T_MEAS))
    assert segs[3][1] - segs[3][0] == pytest.approx(dco.T_BIAS)
    assert tstop == pytest.approx(segs[3][2])


@pytest.mark.parametrize("f, ok", [(2.72e9, True), (2.3e9, False)])
def test_short_window_reads_the_bottom_of_the_range(f, ok):
    # 3 ns holds 8 rising crossings down to 2.67 GHz, and at most 7 at 2.3 GHz
    t = np.arange(0, 20e-9, 5e-12)
    vd = 0.6 * np.sin(2 * math.pi * f * t + 0.3)
    t0 = 6e-9
    if ok:
        got, amp = dco._segment(t, vd, t0, t0 + dco.T_STEP_MEAS)
        assert abs(got / f - 1) < 1e-4 and abs(amp - 0.6) < 2e-3
    else:
        with pytest.raises(common.BenchError):
            dco._segment(t, vd, t0, t0 + dco.T_STEP_MEAS)


def test_tune_gives_the_supply_power_of_each_window(monkeypatch):
    import numpy as np
    t = np.linspace(0.0, 20e-9, 20001)
    vd = 0.9 * np.sin(2 * np.pi * 3.2e9 * t)
    # the DCO's supply draws 4 mA in the first window and 5 mA in the second, the
    # loads 1 mA throughout; a source's current is negative into the circuit
    idd = np.where(t < 10e-9, -4e-3, -5e-3)
    iload = np.full_like(t, -1e-3)
    segs = [(0.0, 2e-9, 9e-9), (10e-9, 12e-9, 19e-9)]

    def fake_run(points, name, probes=(), **kw):
        assert list(probes) == ["i(vddd)", "i(vdd)"]
        return t, vd, [idd, iload], segs, [dco._norm(p) for p in points]

    monkeypatch.setattr(dco, "_run", fake_run)
    monkeypatch.setattr(dco.common, "vdd", lambda: 1.8)
    got = dco.tune([dict(tail=40), dict(tail=42)], "power_test", power=True)
    assert [round(g["power_mw"], 6) for g in got] == [9.0, 10.8]
    assert got[0]["amp_v"] == pytest.approx(0.9, rel=1e-3)
