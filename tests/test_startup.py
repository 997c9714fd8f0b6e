import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from hawtcbench import startup  # noqa: E402
from hawtcbench.common import BenchError  # noqa: E402
from model import ModelError  # noqa: E402
from model.fit import STARTUP_KEYS, startup_taus  # noqa: E402

TAU = 4e-6
F = 3.2e9


def exponential(final=3e-3, tau=TAU, span=40e-6, n=2001, rising=True):
    t = np.linspace(0, span, n)
    s = -1.0 if rising else 1.0
    return t, final * (1 + s * np.exp(-t / tau))


# settling from EN
@pytest.mark.parametrize("rising", [True, False])
def test_an_exponential_settles_at_tau_ln_100(rising):
    t, x = exponential(rising=rising)
    t1, final = startup.settle_time(t, x, 0.01)
    assert t1 == pytest.approx(TAU * math.log(100), rel=0.005)
    assert final == pytest.approx(3e-3, rel=1e-4)


def test_twice_the_time_constant_gives_twice_the_time():
    t, x = exponential(tau=2 * TAU, span=80e-6)
    t1, _ = startup.settle_time(t, x, 0.01)
    assert t1 == pytest.approx(2 * TAU * math.log(100), rel=0.005)


def test_the_final_value_comes_from_the_tail():
    # 6 tau: the last sample is 0.25 % short, the tail gives the rest
    t, x = exponential(span=6 * TAU)
    assert startup.final_value(t, x, 0.02) == pytest.approx(3e-3, rel=2e-4)


def test_an_unsettled_record_fails():
    t, x = exponential(span=2 * TAU)
    with pytest.raises(BenchError):
        startup.settle_time(t, x, 0.01)


def test_a_ramp_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        startup.final_value(t, 1 + t / 1e-6, 0.01)


@pytest.mark.parametrize("spoil", ["short", "nan", "order", "shape"])
def test_a_spoilt_record_fails(spoil):
    t, x = exponential()
    if spoil == "short":
        t, x = t[:10], x[:10]
    elif spoil == "nan":
        x[500] = np.nan
    elif spoil == "order":
        t[700], t[701] = t[701], t[700]
    else:
        x = x[:-1]
    with pytest.raises(BenchError):
        startup.settle_time(t, x, 0.01)


# oscillating windows
def tank(amp, t0=0.0, t1=60e-9, step=1.0 / (F * 100)):
    t = np.arange(t0, t1, step)
    return t, amp(t) * np.sin(2 * np.pi * F * t)


def test_the_class_b_rise_is_tau_ln_10():
    tau = 2e-9
    t, vd = tank(lambda t: 0.8 * (1 - np.exp(-t / tau)))
    te, ae = startup.envelope(t, vd)
    t90, final = startup.rise_time(te, ae, 0.0, 60e-9, 0.9)
    assert final == pytest.approx(0.8, rel=1e-3)
    assert t90 == pytest.approx(tau * math.log(10), abs=0.5 / F)


@pytest.mark.parametrize("a0, a1", [(1.0, 0.8), (0.8, 1.0)])
def test_the_class_c_settling_either_way(a0, a1):
    tau, ts = 4e-9, 20e-9
    t, vd = tank(lambda t: np.where(t < ts, a0, a1 + (a0 - a1) *
                                    np.exp(-(t - ts) / tau)))
    te, ae = startup.envelope(t, vd)
    t5, final = startup.settle_envelope(te, ae, ts, 60e-9, 0.05)
    assert final == pytest.approx(a1, rel=1e-3)
    # within 5 % of a1 once |a0 - a1| exp(-t / tau) = 0.05 a1
    assert t5 == pytest.approx(tau * math.log(0.2 / (0.05 * a1)), abs=0.5 / F)


@pytest.mark.parametrize("tau, window", [(4e-9, startup.CLASSC_WINDOW),
                                         (15e-9, startup.OSC_LONG *
                                          startup.CLASSC_WINDOW)])
def test_the_class_c_window_grows_while_the_amplitude_drifts(tau, window):
    # a step from 0.30 to 0.40 V at 26 ns: at tau = 15 ns the last two spans before
    # 46 ns differ by 1.8 %, at 4 ns by 0.3 %
    tb, tc = startup.CLASSB_WINDOW, startup.CLASSC_WINDOW
    t, vd = tank(lambda t: np.where(t < tb, 0.30, 0.40 - 0.10 *
                                    np.exp(-(t - tb) / tau)), t1=tb + tc + 1e-11)
    assert startup.osc_window(t, vd) == (tb, window)


def test_the_class_b_window_grows_while_its_amplitude_drifts():
    # class-B falling 1.5 % a span into 26 ns (tau 60 ns from 0.45 V to 0.30 V),
    # then a steady class-C: class-B's window grows, class-C's is left
    tb, tc = startup.CLASSB_WINDOW, startup.CLASSC_WINDOW
    t, vd = tank(lambda t: np.where(t < tb, 0.30 + 0.15 * np.exp(-t / 60e-9), 0.40),
                 t1=tb + tc + 1e-11)
    assert startup.osc_window(t, vd) == (startup.OSC_LONG * tb, tc)


@pytest.mark.parametrize("spoil", ["short", "nan"])
def test_the_class_c_window_of_a_spoilt_record_fails(spoil):
    tb, tc = startup.CLASSB_WINDOW, startup.CLASSC_WINDOW
    t, vd = tank(lambda t: 0.4 + 0 * t, t1=tb + tc + 1e-11)
    if spoil == "short":
        t, vd = t[t < tb + tc - 1e-9], vd[t < tb + tc - 1e-9]
    else:
        vd[len(vd) // 2] = np.nan
    with pytest.raises(BenchError):
        startup.osc_window(t, vd)


def test_a_tank_that_still_moves_fails():
    t, vd = tank(lambda t: 0.2 + 0.8 * t / 60e-9)
    te, ae = startup.envelope(t, vd)
    with pytest.raises(BenchError):
        startup.rise_time(te, ae, 0.0, 60e-9, 0.9)


def test_a_still_tank_fails():
    t = np.linspace(0, 60e-9, 6001)
    with pytest.raises(BenchError):
        startup.envelope(t, 1e-4 * np.ones_like(t))


@pytest.mark.parametrize("before, after", [(1.3, 1.0), (1.0, 1.3)])
def test_the_gate_bias_step_either_way(before, after):
    tau = 0.5e-6
    t = np.linspace(0, 8e-6, 401)
    x = after + (before - after) * np.exp(-t / tau)
    t5, step = startup.step_time(t, x, before, after, 0.05)
    assert step == pytest.approx(after - before, rel=1e-9)
    assert t5 == pytest.approx(tau * math.log(20), rel=0.01)


def test_a_gate_bias_short_of_its_final_value_fails():
    t = np.linspace(0, 8e-6, 401)
    with pytest.raises(BenchError):
        startup.step_time(t, 1.3 - 0.25 * t / 8e-6, 1.3, 1.0, 0.05)


def test_a_gate_bias_without_a_step_fails():
    t = np.linspace(0, 8e-6, 401)
    with pytest.raises(BenchError):
        startup.step_time(t, np.full_like(t, 1.3), 1.3, 1.3, 0.05)


@pytest.mark.parametrize("bias_end, dac", [(1.0, 31.0), (31.0, 1.0)])
def test_the_class_b_start_waits_for_the_later_of_bias_and_dac(bias_end, dac):
    assert startup.classb_time(bias_end, dac, 0.02) == pytest.approx(31.02)


@pytest.mark.parametrize("window, bias", [(0.004, 2.5), (2.5, 0.004)])
def test_the_class_c_time_is_the_later_of_amplitude_and_gate_bias(window, bias):
    assert startup.classc_time(window, bias) == pytest.approx(2.5)


# part 1 figures
SWITCH = 40e-6
TAU_CLASS = 0.4e-6


def bias_record(hold=None):
    t, i = exponential(final=3e-3, span=48e-6, n=2401)
    vgf = 1.35 - 0.35 * np.exp(-t / 1e-6)
    after = np.clip(t - SWITCH, 0, None)
    vbg = np.where(t <= SWITCH, 1.3, 1.0 + 0.3 * np.exp(-after / TAU_CLASS))
    tab = {"time": t, startup.DAC_PROBES[0]: 0.5 * i, startup.DAC_PROBES[1]: 0.5 * i,
           startup.VGF: vgf, startup.VBG: vbg, "iref_bp": np.full_like(t, 1.0)}
    if hold is not None:
        tab[startup.RELEASE_NODE] = np.where(t < hold, 1.8, 0.0)
    return tab


def test_part_1_figures_at_the_end_of_bias():
    figs = startup.bias_figures(bias_record(), has_en=False, t_switch=SWITCH)
    t_bias = startup.seq_time("T_BIAS")
    assert figs["startup_dac_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=0.005)
    assert figs["startup_dac_final_ma"] == pytest.approx(3.0, rel=1e-4)
    assert figs["startup_release_us"] == pytest.approx(t_bias * 1e6)
    err = 350 * math.exp(-t_bias / 1e-6)
    assert figs["startup_vgf_err_mv"] == pytest.approx(err, rel=0.01)
    assert figs["startup_classc_bias_us"] == pytest.approx(TAU_CLASS * math.log(20) * 1e6,
                                                           rel=0.02)
    assert figs["startup_classc_bias_step_mv"] == pytest.approx(-300, rel=1e-3)


def test_part_1_figures_at_the_precharge_release():
    figs = startup.bias_figures(bias_record(hold=5e-6), has_en=True, t_switch=SWITCH)
    assert figs["startup_release_us"] == pytest.approx(5.0, abs=0.02)
    assert figs["startup_vgf_err_mv"] == pytest.approx(350 * math.exp(-5), rel=0.05)


def test_a_core_with_en_and_no_release_node_fails():
    with pytest.raises(BenchError):
        startup.bias_figures(bias_record(), has_en=True, t_switch=SWITCH)


def test_a_record_without_the_dac_current_fails():
    tab = bias_record()
    del tab[startup.DAC_PROBES[1]]
    with pytest.raises(BenchError):
        startup.bias_figures(tab, has_en=False, t_switch=SWITCH)


def test_the_sequencer_times_come_from_its_parameters(tmp_path):
    f = tmp_path / "seq.sv"
    f.write_text("module m #(\n    parameter int T_BIAS   = 250,  // x\n"
                 "    parameter int T_CLASSB = 20\n) ();\nendmodule\n")
    assert startup.seq_time("T_BIAS", f) == pytest.approx(2.5e-6)
    assert startup.seq_time("T_CLASSB", f) == pytest.approx(0.2e-6)
    with pytest.raises(BenchError):
        startup.seq_time("T_CLASSC", f)
    with pytest.raises(BenchError):
        startup.seq_time("T_BIAS", tmp_path / "none.sv")


def test_the_state_skips_sources_and_the_coil():
    tab = {"time": np.zeros(3), "vdd": np.ones(3), "tp": np.full(3, 1.3),
           "xdco.xcoil.np": np.ones(3), "xdco.xcore.vgf": np.array([0, 1, 1.348]),
           "iref_dco": np.ones(3), "xen.a": np.ones(3),
           "m.xdco.xcore.xm1.msky130_fd_pr__nfet_01v8#body": np.zeros(3)}
    ic = startup.state(tab)
    assert "v(tp)=1.3" in ic and "v(xdco.xcore.vgf)=1.348" in ic
    assert "v(iref_dco)" in ic
    for n in ("vdd", "xdco.xcoil.np", "xen.a", "#body"):
        assert n not in ic
    tab["tp"] = np.array([1, 1, np.nan])
    with pytest.raises(BenchError):
        startup.state(tab)


# the model's time constants
def times(dac=0.115129, window=0.014967, classc=0.047932):
    return dict(startup_dac_us=dac, startup_classb_window_us=window,
                startup_classc_us=classc)


def test_known_times_give_known_time_constants():
    tau = startup_taus(times())
    assert tau["bias"] == pytest.approx(25e-9, rel=1e-5)
    assert tau["amp"] == pytest.approx(6.5e-9, rel=1e-4)
    assert tau["cls"] == pytest.approx(16e-9, rel=1e-4)


@pytest.mark.parametrize("key", STARTUP_KEYS)
def test_a_missing_start_up_figure_fails(key):
    figs = times()
    del figs[key]
    with pytest.raises(ModelError):
        startup_taus(figs)


@pytest.mark.parametrize("figs", [times(dac=float("nan")), times(window=0.0),
                                  times(classc=-0.01), times(dac="x")])
def test_a_garbled_start_up_figure_fails(figs):
    with pytest.raises(ModelError):
        startup_taus(figs)


def test_the_plant_takes_the_fitted_time_constants():
    import json
    from model.fit import CornerFit
    from model.loop import Plant
    case = ROOT / "tests" / "cases" / "model_known"
    figs = json.loads((case / "figs.json").read_text())
    figs.update(times(dac=1.0, window=0.1, classc=0.3))
    fit = CornerFit.from_run(case, figs, corner="tt")
    plant = Plant(fit, noise=False)
    assert plant.tau_bias == pytest.approx(1e-6 / math.log(100))
    assert plant.tau_amp == pytest.approx(0.1e-6 / math.log(10))
    assert plant.tau_class == pytest.approx(0.3e-6 / math.log(20))
    # a slower bias holds the amplitude back after EN
    fast = Plant(fit, noise=False, tau_bias=25e-9)
    for p in (plant, fast):
        for _ in range(20):
            p.cycle(32, 32, 16, 32, 1, 8, 0, 1)
    assert plant.amp < 0.6 * fast.amp
    del figs["startup_dac_us"]
    with pytest.raises(ModelError):
        CornerFit.from_run(case, figs, corner="tt")
