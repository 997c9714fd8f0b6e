import csv
import dataclasses
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import loop as bench_loop  # noqa: E402
from model import ModelError, linear  # noqa: E402
from model.figures import figures  # noqa: E402
from model.fit import F0, CornerFit, NoiseFit  # noqa: E402
from model.loop import (GEAR_HIGH, GEAR_LOW, GEAR_STEP, LoopFilter, Noise,  # noqa: E402
                        Plant, T_REF, lock_band_ps, simulate, step_measures,
                        step_response)

# files written for these tests near the blocks bench's figures at tt, not a run
CASE = ROOT / "tests" / "cases" / "model_known"
TRIP = -2.83e-12


def case_figs():
    return json.loads((CASE / "figs.json").read_text())


@pytest.fixture(scope="module")
def fit():
    return CornerFit.from_run(CASE, case_figs(), corner="tt")


@pytest.fixture
def run_copy(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(CASE, dst)
    return dst


def with_noise(fit, **kw):
    base = dict(dco_white_c=1.0, dco_flicker_c=0.0, p_dco_mw=1.0, div_jitter_s=0.0,
                bbpd_noise_s=0.0, ref_spur_phase_s=1e-15)
    base.update(kw)
    return dataclasses.replace(fit, noise=NoiseFit(**base))


# jitter integrator

def test_jitter_of_a_flat_band():
    level, f1, f2 = 10 ** (-120 / 10), 1e5, 2e7
    f = np.logspace(5, math.log10(2e7), 301)
    want = math.sqrt(2 * level * (f2 - f1)) / (2 * math.pi * F0)
    got = linear.jitter_from(f, np.full_like(f, level), F0, f1, f2)
    assert got == pytest.approx(want, rel=0.05, abs=0)
    assert linear.jitter_from(f, np.full_like(f, 4 * level), F0, f1, f2) == \
        pytest.approx(2 * want, rel=0.05, abs=0)


def test_jitter_of_a_one_over_f_squared_profile():
    c, f1, f2 = 1.0, 1e4, 5e7
    f = np.logspace(4, math.log10(5e7), 50)
    want = math.sqrt(2 * c * (1 / f1 - 1 / f2)) / (2 * math.pi * F0)
    assert linear.jitter_from(f, c / f ** 2, F0, f1, f2) == \
        pytest.approx(want, rel=0.05, abs=0)


def test_integrator_refuses_garbled_spectra():
    f = np.logspace(4, 8, 20)
    good = np.full_like(f, 1e-12)
    for bad_f, bad_s in [(f, np.where(f > 1e6, np.nan, good)), (f[::-1], good),
                         (f, -good), (f[:1], good[:1]), (f, good[:-1])]:
        with pytest.raises(ModelError):
            linear.integrate(bad_f, bad_s, 1e4, 1e8)
    with pytest.raises(ModelError):
        linear.integrate(f, good, 1e3, 1e8)


def test_reference_profile():
    got = linear.reference_dbc([1e4, 1e5, 1e6, 5e7])
    assert got == pytest.approx([-140, -150, -155, -155])
    # the floor over 10 kHz to 50 MHz gives about 0.28 ps at the detector
    assert linear.sigma_ref() == pytest.approx(
        math.sqrt(2 * 10 ** -15.5 * 5e7) / (2 * math.pi * 1e8), rel=0.03, abs=0)


# the fit and its inputs

def test_fit_reads_the_case(fit):
    cc, cfi, cff = fit.presets()
    f = fit.band_freq(cc, cfi + cff / 4096)
    assert f == pytest.approx(3.2e9, abs=200)
    assert fit.fine_step_hz() == pytest.approx(327e3, rel=0.02)
    assert fit.k_a_hz_per_v == pytest.approx(-3e6, rel=1e-3)
    assert fit.summary()["model_classb_shift_mhz"] == pytest.approx(-0.25, abs=1e-3)
    # frequency falls with CF, CP and CC
    assert fit.frequency(cc, 30, 16) < fit.frequency(cc, 29, 16)
    assert fit.frequency(cc, 30, 17) == pytest.approx(
        fit.frequency(cc, 30, 16) - 24.3e3)
    assert fit.band_freq(40, 32) < fit.band_freq(30, 32)


def truncate_bands(folder):
    p = folder / "dco" / "bands.csv"
    p.write_text("".join(p.read_text().splitlines(True)[:-1]))


def drop_class_c(folder):
    p = folder / "dco" / "amp_sweep.csv"
    lines = p.read_text().splitlines(True)
    p.write_text("".join(x for x in lines if not x.startswith("C,")))


def drop_white(folder):
    p = folder / "noise" / "noise.json"
    d = json.loads(p.read_text())
    del d["dco_white_c"]
    p.write_text(json.dumps(d))


def garble_noise(folder):
    p = folder / "noise" / "noise.json"
    p.write_text(p.read_text().replace("1e-13", "NaN", 1))


def drop_column(folder):
    p = folder / "dco" / "amp_sweep.csv"
    rows = list(csv.reader(p.open()))
    p.write_text("\n".join(",".join(r[:-1]) for r in rows) + "\n")


def drop_bands(folder):
    (folder / "dco" / "bands.csv").unlink()


def other_run_bands(folder):
    p = folder / "dco" / "bands.csv"
    text = p.read_text().splitlines()
    rows = [text[0]] + [f"{r.split(',')[0]},{float(r.split(',')[1]):.6f},"
                        f"{float(r.split(',')[2]) - 0.0005:.6f}" for r in text[1:]]
    p.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("spoil", [truncate_bands, drop_class_c, drop_white,
                                   garble_noise, drop_column, drop_bands,
                                   other_run_bands])
def test_a_spoilt_input_fails(run_copy, spoil):
    spoil(run_copy)
    with pytest.raises(ModelError):
        CornerFit.from_run(run_copy, case_figs())


@pytest.mark.parametrize("key", ["prop_unit_khz", "restart_latency_ns",
                                 "fine_step_min_khz", "bands_tail_code"])
def test_a_missing_figure_fails(key):
    figs = case_figs()
    del figs[key]
    with pytest.raises(ModelError):
        CornerFit.from_run(CASE, figs)


def test_no_noise_file_means_no_noise_figure(run_copy, fit):
    (run_copy / "noise" / "noise.json").unlink()
    quiet = CornerFit.from_run(run_copy, case_figs())
    for call in (linear.sigma_t, linear.jitter, linear.bandwidth, linear.fom,
                 linear.reference_spur, figures):
        with pytest.raises(ModelError):
            call(quiet)
    with pytest.raises(ModelError):
        Plant(quiet, noise=True)
    # the noiseless step needs no noise file
    slew, settle, _ = step_measures(step_response(quiet, TRIP), TRIP * 1e12,
                                    lock_band_ps(quiet))
    assert slew is not None and settle is not None


def test_class_b_noise_is_not_taken_from_class_c(fit):
    bare = dataclasses.replace(fit, noise=dataclasses.replace(
        fit.noise, dco_white_c_classb=None, dco_flicker_c_classb=None))
    with pytest.raises(ModelError):
        linear.jitter(bare, classb=True)


# the filter, against hawtc_lf

def test_integrator_and_dither():
    lf = LoopFilter(kp=1, ki_lo=5)
    lf.load(32, 0, GEAR_LOW)
    assert lf.step(1) == (32, 17)
    assert lf.acc == 32 * 4096 + 5
    assert lf.sd == 6                      # fraction 5 plus the LFSR's LSB
    assert lf.lfsr == 0x59C3
    assert lf.step(0) == (32, 15)
    assert lf.acc == 32 * 4096


def test_carry_of_the_sigma_delta():
    lf = LoopFilter(kp=1, ki_lo=5)
    lf.load(20, 4090, GEAR_LOW)
    assert lf.step(1) == (21, 17)         # 4095 + 1 of dither carries
    assert lf.sd == 0


def test_clamps_at_both_rails():
    lf = LoopFilter(kp=1, ki_hi=1280)
    lf.load(63, 4095, GEAR_HIGH)
    lf.gear_req = GEAR_HIGH
    assert lf.step(1) == (64, 16)
    assert lf.acc == (1 << 18) - 1
    lf.load(0, 0, GEAR_HIGH)
    assert lf.step(0) == (0, 16)
    assert lf.acc == 0
    lf.load(0, 100, GEAR_STEP)
    lf.gear_req = GEAR_STEP
    assert lf.step(0)[1] == 0 and lf.step(1)[1] == 32


def test_hold_and_glitch_free_shift():
    lf = LoopFilter(kp=2, ki_hi=1280, ki_lo=5)
    lf.load(30, 0, GEAR_HIGH)
    lf.gear_req = GEAR_HIGH
    assert lf.step(1, act=False) == (30, 16)
    assert lf.acc == 30 * 4096
    for _ in range(4):
        lf.step(1)
    lf.gear_req = GEAR_LOW
    lf.step(1)
    assert lf.gear == GEAR_HIGH            # waits for a sign change
    mean = lf.bmean << 1
    lf.step(0)
    assert lf.gear == GEAR_LOW and lf.mask_lol and lf.acc == mean
    assert lf.cp == 14


SV_BENCH = """`timescale 1ns / 1ps
module tb;
  logic clk = 0, load = 1, act = 0, pd = 0;
  logic [1:0] gear_req = 0;
  logic [6:0] cf_d, cf_q; logic [5:0] cp_d, cp_q; logic [17:0] acc_q; logic [1:0] gear_q;
  logic shift_wait, mask_lol;
  hawtc_lf dut(.clk, .load, .act, .pd, .gear_req, .kp(5'd{kp}), .ki_hi(12'd1280),
    .ki_lo(12'd{ki}), .p_int(6'd{p_int}), .p_frac(12'd{p_frac}), .p_gear(2'd0), .cf_d,
    .cp_d, .cf_q, .cp_q, .acc_q, .gear_q, .shift_wait, .mask_lol);
  integer fd, r, a, b, c, i;
  initial begin
    fd = $fopen("stim.txt", "r");
    #1 clk = 1; #1 clk = 0; load = 0;
    for (i = 0; i < {n}; i++) begin
      r = $fscanf(fd, "%d %d %d\\n", a, b, c);
      pd = a; act = b; gear_req = c;
      #1 $display("%0d %0d %0d %0d %0d", cf_d, cp_d, mask_lol, acc_q, gear_q);
      clk = 1; #1 clk = 0;
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("p_int,p_frac,bias,kp,ki", [(62, 4000, 0.5, 3, 37),
                                                     (1, 50, 0.6, 1, 5)])
def test_filter_matches_the_rtl(tmp_path, p_int, p_frac, bias, kp, ki):
    rng = np.random.default_rng(7)
    n = 2000
    gears = [0] * 150 + [1] * 600 + [2] * 300 + [3] * 100 + [0] * 250 + [1] * 600
    stim = [(int(rng.random() < (0.5 if i < 1000 else bias)), int(rng.random() > 0.05),
             gears[i]) for i in range(n)]
    (tmp_path / "stim.txt").write_text("".join(f"{a} {b} {c}\n" for a, b, c in stim))
    (tmp_path / "tb.sv").write_text(SV_BENCH.format(kp=kp, ki=ki, p_int=p_int,
                                                    p_frac=p_frac, n=n))
    build = subprocess.run(["iverilog", "-g2012", "-o", "sim", "tb.sv",
                            str(ROOT / "rtl" / "hawtc_lf.sv")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    sim = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True)
    rtl = [tuple(map(int, x.split())) for x in sim.stdout.splitlines()
           if len(x.split()) == 5]
    assert len(rtl) == n, sim.stdout[-500:]
    lf = LoopFilter(kp=kp, ki_lo=ki)
    lf.load(p_int, p_frac, GEAR_HIGH)
    rails = shifts = 0
    for i, ((pd, act, gear), want) in enumerate(zip(stim, rtl)):
        before = (lf.acc, lf.gear)
        lf.gear_req = gear
        cf, cp = lf.step(pd, act)
        got = (cf, cp, int(lf.mask_lol)) + before
        assert got == want, f"cycle {i}: model {got}, RTL {want}"
        rails += cf in (0, 64)
        shifts += lf.mask_lol
    assert rails and shifts


# the time-domain loop

def test_step_in_the_model(fit):
    rows = step_response(fit, TRIP)
    band = lock_band_ps(fit)
    slew, settle, _ = step_measures(rows, TRIP * 1e12, band)
    # 16 units of 24.3 kHz over one REF period at 3.2 GHz
    assert slew == pytest.approx(16 * 24.3e3 * T_REF / F0 * 1e12, rel=0.05)
    assert 12 <= settle <= 20
    assert bench_loop.step_figures(rows, TRIP * 1e12, band) == (slew, settle, _)
    assert [r["cycle"] for r in rows] == list(range(2, 41))
    assert rows[0]["err_ps"] == pytest.approx(TRIP * 1e12)


def test_swapped_sign_does_not_settle(fit):
    swapped = dataclasses.replace(fit, prop_unit_hz=-fit.prop_unit_hz)
    rows = step_response(swapped, TRIP)
    slew, settle, _ = step_measures(rows, TRIP * 1e12, lock_band_ps(fit))
    assert settle is None
    assert abs(rows[-1]["err_ps"] - TRIP * 1e12) > 20
    with pytest.raises(ModelError):
        swapped.check()


def test_noisy_low_gear_holds_lock(fit):
    rows = simulate(fit, 4000, gear=GEAR_LOW, noise=Noise(fit, 5))
    x = np.array([r["x_s"] for r in rows[500:]])
    pd = np.array([r["pd"] for r in rows[500:]])
    assert abs(x.mean()) < 0.2e-12 and abs(pd.mean() - 0.5) < 0.05
    assert 0.5 * linear.sigma_t(fit) < x.std() < 2 * linear.sigma_t(fit)


# the plant

def drive(plant, fit, cycles, tail=40, at=8, rstn_at=80, classb_until=40, close_at=83,
          gear=GEAR_LOW):
    cc, cfi, cff = fit.presets()
    lf = LoopFilter()
    lf.load(cfi, cff, gear)
    lf.gear_req = gear
    cf, cp, pds, out = cfi, 16, [], []
    for k in range(cycles):
        if close_at is not None and k >= close_at:
            cf, cp = lf.step(pds[-2])
        pd, ahi, edges = plant.cycle(cc, cf, cp, tail, int(k < classb_until), at,
                                     int(k >= rstn_at), 1)
        pds.append(pd)
        out.append((pd, ahi, edges))
    return out


def phase_errors(out, first):
    x = []
    for _, _, edges in out[first:]:
        for e in edges:
            x.append(e - round(e / T_REF) * T_REF)
    return np.array(x)


def test_plant_locks_with_the_filter(fit):
    out = drive(Plant(fit, seed=3, trip_s=TRIP), fit, 3000)
    x = phase_errors(out, 1000) - TRIP
    assert abs(x.mean()) < 0.3e-12 and x.std() < 1e-12
    assert abs(np.mean([o[0] for o in out[1000:]]) - 0.5) < 0.05


def test_plant_restart_and_no_fb_in_reset(fit):
    out = drive(Plant(fit, noise=False), fit, 90, close_at=None)
    assert all(not edges for _, _, edges in out[:80])
    first = out[80][2]
    assert len(first) == 1
    assert (first[0] - 81 * T_REF) * 1e12 == pytest.approx(
        fit.restart_latency_s * 1e12, abs=5)
    assert all(pd == 0 for pd, _, _ in out[:80])


def test_plant_detector_sign(fit):
    # a fast tank puts FB early: PD = 1
    for offset, want in ((1e6, 1), (-1e6, 0)):
        plant = Plant(fit, noise=False, trip_s=fit.restart_latency_s)
        plant.dco_offset_hz = offset
        out = drive(plant, fit, 86, close_at=None)
        assert [o[0] for o in out[80:86]] == [want] * 6


def test_plant_amplitude_and_class_c_start(fit):
    out = drive(Plant(fit, noise=False), fit, 60, close_at=None, at=7)
    assert out[-1][1] == 1                 # 0.895 V above 0.85 V
    out = drive(Plant(fit, noise=False), fit, 60, close_at=None, at=9)
    assert out[-1][1] == 0                 # below 0.95 V
    out = drive(Plant(fit, noise=False), fit, 120, close_at=None, classb_until=0)
    assert all(ahi == 0 and not edges for _, ahi, edges in out)
    out = drive(Plant(fit, noise=False, classc_gain=0.5), fit, 60, close_at=None,
                at=0)
    assert out[-1][1] == 0


def test_plant_stops_without_enable(fit):
    plant = Plant(fit, noise=False)
    out = drive(plant, fit, 100, close_at=None)
    assert out[-1][2]
    cc, cfi, _ = fit.presets()
    pd, ahi, edges = plant.cycle(cc, cfi, 16, 40, 0, 0, 1, 0)
    assert (pd, ahi, edges) == (0, 0, [])


# linearised figures

def test_detector_gain_and_bandwidth(fit):
    quiet = with_noise(fit, dco_white_c=1e-9, div_jitter_s=0.3e-12, bbpd_noise_s=0.0)
    parts = linear.sigma_parts(quiet)
    sig = math.sqrt(sum(v ** 2 for v in parts.values()))
    assert linear.kbb(quiet) == pytest.approx(math.sqrt(2 / math.pi) / sig)
    dtp = T_REF * 24.3e3 / F0
    assert linear.bandwidth(quiet) == pytest.approx(12.7e6 * dtp / sig, rel=0.01)
    # unity gain of the proportional loop with its latency sits at the closed form
    f = np.logspace(5, 7.5, 20001)
    g = np.abs(linear.open_loop(quiet, f, ki=0))
    assert f[np.argmin(np.abs(g - 1))] == pytest.approx(linear.bandwidth(quiet), rel=0.02)
    # one cycle of latency and the accumulator: -90 degrees less 1.5 turns of f T
    assert np.degrees(np.angle(linear.open_loop(quiet, 1e7, ki=0))) == \
        pytest.approx(-90 - 1.5 * 360 * 1e7 * T_REF, abs=0.1)
    # twice the unit, twice the bandwidth
    assert linear.bandwidth(quiet, kp=2) == pytest.approx(2 * linear.bandwidth(quiet))
    assert linear.integral_zero(fit) == pytest.approx(
        5 / 4096 * fit.fine_step_hz() / 24.3e3 * 1e8 / (2 * math.pi))


def test_loop_shapes(fit):
    h = linear.closed_loop(fit, np.array([1e4, 50e6, 1e8 * (1 + 1e-6)]))
    assert abs(h[0]) == pytest.approx(1, abs=0.01)
    assert abs(h[1]) < 0.1 and abs(h[2]) < 1e-6


def test_phase_noise_by_source(fit):
    f = np.array([1e4, 4e7])
    pn = {k: 10 * np.log10(v) for k, v in linear.phase_noise(fit, f).items()}
    w0 = (2 * math.pi * F0) ** 2
    # in band the tank follows the reference times N and the dividers' white jitter
    assert pn["ref"][0] == pytest.approx(-140 + 20 * math.log10(32), abs=0.5)
    assert pn["div"][0] == pytest.approx(10 * math.log10(w0 * 1e-26 * T_REF), abs=0.5)
    bb = w0 * (math.pi / 2 - 1) * linear.sigma_t(fit) ** 2 * T_REF
    assert pn["bb"][0] == pytest.approx(10 * math.log10(bb), abs=0.5)
    # the DCO is suppressed in band and passes far out, the sigma-delta too
    free = linear.dco_dbc(fit, f)
    assert pn["dco"][0] < free[0] - 60 and pn["dco"][1] == pytest.approx(free[1], abs=1)
    sd = w0 * linear.dt_fine(fit) ** 2 / 12 * T_REF * np.sinc(0.4) ** 4
    assert pn["sd"][1] == pytest.approx(10 * math.log10(sd), abs=1)
    assert pn["sd"][0] < pn["sd"][1] - 60


def test_dco_jitter_over_one_period_in_the_time_domain(fit):
    white = with_noise(fit, dco_white_c=2.0, dco_flicker_c=0.0)
    assert Noise(white).dco == pytest.approx(math.sqrt(2.0 * T_REF) / F0, rel=1e-9, abs=0)


def test_sigma_t_is_at_its_fixed_point(fit):
    parts = linear.sigma_parts(fit)
    sig = linear.sigma_t(fit)
    assert sig == pytest.approx(math.sqrt(sum(v ** 2 for v in parts.values())))
    # the tracking error taken with the detector's gain at sigma_t gives sigma_t back
    again = linear.dco_tracking(fit, sig)
    assert again == pytest.approx(parts["dco"], rel=1e-5)
    floor = math.sqrt(sum(v ** 2 for k, v in parts.items() if k != "dco"))
    assert math.sqrt(floor ** 2 + again ** 2) == pytest.approx(sig, rel=1e-5)
    # a larger sigma_t lowers the gain and leaves more of the DCO
    assert linear.dco_tracking(fit, 2 * sig) > again


def test_a_quiet_dco_gives_the_floor(fit):
    quiet = with_noise(fit, dco_white_c=1e-12, div_jitter_s=0.3e-12, bbpd_noise_s=0.2e-12)
    parts = linear.sigma_parts(quiet)
    floor = math.sqrt(linear.sigma_ref() ** 2 + linear.dt_fine(fit) ** 2 / 12
                      + 0.3e-12 ** 2 + 0.2e-12 ** 2)
    assert parts["dco"] < 1e-16
    assert linear.sigma_t(quiet) == pytest.approx(floor, rel=1e-6)


def test_tracking_of_white_fm_against_the_closed_form(fit):
    # a proportional loop crossing over at fc leaves pi c / fc rad^2 of a white-FM
    # L = c / f^2, less the peaking of its one cycle of latency
    c = 1.0
    known = with_noise(fit, dco_white_c=c, dco_flicker_c=0.0)
    sig = 0.5e-12
    fc = linear._kbb(sig) * linear.dt_prop(fit) * 1e8 / (2 * math.pi)
    want = math.sqrt(math.pi * c / fc) / (2 * math.pi * F0)
    assert linear.dco_tracking(known, sig, ki=0) == pytest.approx(want, rel=0.15)
    four = with_noise(fit, dco_white_c=4 * c, dco_flicker_c=0.0)
    assert linear.dco_tracking(four, sig, ki=0) == pytest.approx(
        2 * linear.dco_tracking(known, sig, ki=0), rel=1e-9)


def test_a_noisier_dco_lowers_the_bandwidth(fit):
    low = with_noise(fit, dco_white_c=1.0, div_jitter_s=0.3e-12, bbpd_noise_s=0.2e-12)
    high = with_noise(fit, dco_white_c=30.0, div_jitter_s=0.3e-12, bbpd_noise_s=0.2e-12)
    assert linear.sigma_t(high) > linear.sigma_t(low)
    assert linear.bandwidth(high) < linear.bandwidth(low)
    assert linear.bandwidth(low) * linear.sigma_t(low) == pytest.approx(
        linear.bandwidth(high) * linear.sigma_t(high))


def test_no_fixed_point_fails(fit, monkeypatch):
    monkeypatch.setattr(linear, "FIX_STEPS", 1)
    with pytest.raises(ModelError):
        linear.sigma_t(with_noise(fit, dco_white_c=30.0))


def test_fom_on_a_known_noise(fit):
    known = with_noise(fit, dco_white_c=1.0, dco_flicker_c=0.0, p_dco_mw=1.0)
    assert linear.fom(known) == pytest.approx(120 + 20 * math.log10(3200), abs=0.01)
    hungry = with_noise(fit, dco_white_c=1.0, dco_flicker_c=0.0, p_dco_mw=10.0)
    assert linear.fom(hungry) == pytest.approx(linear.fom(known) - 10, abs=0.01)


def test_reference_spur_as_fm(fit):
    peak = 1e-14
    fm = with_noise(fit, ref_spur_phase_s=peak)
    assert linear.reference_spur(fm) == pytest.approx(
        20 * math.log10(math.pi * F0 * peak), abs=0.05)


def test_limit_cycle_is_the_sigma_delta_tone(fit):
    dbc, f_tone = linear.limit_cycle_spur(fit)
    _, _, cff = fit.presets()
    assert f_tone == pytest.approx((1 - cff / 4096) * 1e8, abs=2 * 1e8 / 4096)
    # a sawtooth of one fine unit has its fundamental at 1 / pi of the unit
    h = linear.closed_loop(fit, np.array([f_tone]))[0]
    want = linear.spur_dbc(linear.dt_fine(fit) / math.pi * abs(1 - h))
    assert dbc == pytest.approx(want, abs=2.0)


@pytest.mark.parametrize("peak,which", [(1e-12, "model_ref_fm_spur_dbc"),
                                        (1e-16, "model_limit_cycle_spur_dbc")])
def test_spur_figure_takes_the_larger(fit, peak, which):
    out = figures(with_noise(fit, ref_spur_phase_s=peak, dco_white_c_classb=1.0,
                             dco_flicker_c_classb=0.0), TRIP)
    assert out["ref_spur_dbc"] == out[which]
    assert out["ref_spur_dbc"] == max(out["model_ref_fm_spur_dbc"],
                                      out["model_limit_cycle_spur_dbc"])


def test_figures_of_the_case(fit):
    out = figures(fit, TRIP)
    need = ["bw_low_mhz", "sigma_t_ps", "jitter_ps", "jitter_classb_ps", "ref_spur_dbc",
            "fom_dbc", "kbb_per_ps", "model_step_slew_ps", "model_step_settle_cycles"]
    assert all(isinstance(out[k], float) and math.isfinite(out[k]) for k in need)
    assert 0.3 < out["sigma_t_ps"] < 0.6 and 1 < out["bw_low_mhz"] < 3
    assert out["kbb_per_ps"] == pytest.approx(math.sqrt(2 / math.pi) / out["sigma_t_ps"])
    total = math.sqrt(sum(out[f"jitter_{k}_ps"] ** 2 for k in linear.SOURCES))
    assert out["jitter_ps"] == pytest.approx(total, rel=0.01)
