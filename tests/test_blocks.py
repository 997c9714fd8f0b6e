import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import blocks, common, noise  # noqa: E402


def test_a_task_waits_for_its_inputs():
    order, lock = [], threading.Lock()

    def step(name, value, pause=0.0):
        def run(*inputs):
            time.sleep(pause)
            with lock:
                order.append(name)
            return value + sum(inputs)
        return run

    got = blocks._parallel([("slow", step("slow", 1, 0.2), []),
                            ("after", step("after", 10), ["slow"]),
                            ("free", step("free", 100), [])])
    assert got == {"slow": 1, "after": 11, "free": 100}
    assert order.index("after") > order.index("slow")
    # the second thread takes the free task while the first runs
    assert order.index("free") < order.index("slow")


def test_a_failed_task_fails_the_run():
    def bad():
        raise common.BenchError("no figure")

    ran = []
    with pytest.raises(common.BenchError):
        blocks._parallel([("bad", bad, []),
                          ("after", lambda _: ran.append(1), ["bad"])])
    assert not ran


def test_noise_takes_the_lock_band_codes():
    got = noise.classes(dict(cc=52, cf=33))
    assert {p["cc"] for p in got.values()} == {52}
    assert {p["cf"] for p in got.values()} == {33}
    assert got["classc"]["classb"] == 0 and got["classb"]["classb"] == 1


def test_an_equal_file_is_not_rewritten(tmp_path):
    p = common._write(tmp_path / "header.spice", "* tt\n")
    stamp = p.stat().st_mtime_ns
    time.sleep(0.01)
    common._write(p, "* tt\n")
    assert p.stat().st_mtime_ns == stamp
    common._write(p, "* ss\n")
    assert p.read_text() == "* ss\n"
    assert [f.name for f in tmp_path.iterdir()] == ["header.spice"]


def cold_start(fit):
    return blocks.cold_figures(blocks._parallel([("fit", lambda: fit, [])] +
                                                blocks.cold_tasks("fit")))


def cold_result(locked=True, lock_us=26.5, classc=1):
    return dict(lock_time_us=lock_us if locked else None, locked=locked,
                classc_final=classc, fallback=1 - classc, final_tail=42, final_cc=25,
                final_cf=46)


@pytest.fixture
def cold_bench(monkeypatch, tmp_path):
    from tb import cold_start as cold
    from hawtcbench import dco
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs, points = [], []

    def fake_run(fit, classb=False, work=None, **kw):
        runs.append(classb)
        return bench.results[classb]

    def fake_tune(pts, name, power=False):
        points.extend(pts)
        # the supply power grows 0.16 mW a tail code, as the deck's would
        return [dict(p, amp_v=0.95, freq_hz=3.2e9, power_mw=10.0 + 0.16 * p["tail"])
                for p in pts]

    class Bench:
        results = {False: cold_result(), True: cold_result(lock_us=22.7, classc=0)}

    bench = Bench()
    monkeypatch.setattr(cold, "run", fake_run)
    monkeypatch.setattr(dco, "tune", fake_tune)
    bench.runs, bench.points = runs, points
    return bench


def test_the_cold_start_gives_both_locks_and_the_final_amplitude(cold_bench):
    out = cold_start(object())
    assert sorted(cold_bench.runs) == [False, True]
    assert out["lock_time_us"] == 26.5 and out["lock_time_classb_us"] == 22.7
    # the amplitude runs at the class-C start's final codes, in class-C, then the
    # loop's preset tail code at the same codes gives the power step
    for p in cold_bench.points:
        assert (p["cc"], p["cf"], p["classb"]) == (25, 46, 0)
    assert [p["tail"] for p in cold_bench.points] == [42, 42, 40, 40]
    assert [p["settle"] for p in cold_bench.points] == [blocks.T_AMP, 0.0] * 2
    assert out["power_tail_step_mw"] == pytest.approx(0.32)
    assert out["amp_err_pct"] == pytest.approx((0.95 / 0.90 - 1) * 100)
    assert out["amp_err_abs_pct"] == pytest.approx(out["amp_err_pct"])


def test_a_final_code_under_the_preset_gives_a_negative_power_step(cold_bench):
    cold_bench.results[False] = dict(cold_result(), final_tail=37)
    out = cold_start(object())
    assert out["power_tail_step_mw"] == pytest.approx(-0.48)


def test_an_unsteady_preset_span_fails(cold_bench, monkeypatch):
    from hawtcbench import dco

    def drifting(pts, name, power=False):
        cold_bench.points.extend(pts)
        amps = [0.95, 0.95, 0.90, 0.93]
        return [dict(p, amp_v=a, freq_hz=3.2e9, power_mw=10.0) for p, a in zip(pts, amps)]

    monkeypatch.setattr(dco, "tune", drifting)
    with pytest.raises(common.BenchError, match="not settled"):
        cold_start(object())


def test_a_cold_start_without_lock_fails(cold_bench):
    cold_bench.results[False] = cold_result(locked=False)
    with pytest.raises(common.BenchError):
        cold_start(object())
    assert cold_bench.points == []


def test_the_final_amplitude_is_the_later_span_once_settled():
    spans = [dict(amp_v=0.9005), dict(amp_v=0.9000)]
    assert blocks.steady_amp(spans)["amp_v"] == 0.9000


@pytest.mark.parametrize("spans", [[dict(amp_v=0.91), dict(amp_v=0.90)],
                                   [dict(amp_v=0.89), dict(amp_v=0.90)],
                                   [dict(amp_v=0.90)],
                                   [dict(amp_v=0.90), dict(amp_v=float("nan"))],
                                   [dict(amp_v=0.0), dict(amp_v=0.0)]])
def test_a_final_amplitude_still_moving_or_garbled_fails(spans):
    with pytest.raises(common.BenchError):
        blocks.steady_amp(spans)


def test_the_fit_waits_for_every_part_but_the_late_ones():
    names = [name for name, _, _ in blocks.part_tasks()]
    assert set(blocks.LATE) < set(names)
    assert set(blocks.MODEL_NEEDS) == set(names) - set(blocks.LATE)
    # the late parts feed no other task
    for _, _, needs in blocks.part_tasks():
        assert not set(needs) & set(blocks.LATE)
