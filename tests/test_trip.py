import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import common, trip  # noqa: E402

PS = 1e-12
STANDIN = ROOT / "tests/cases/trip_standin.sp"
NO_CELLS = ROOT / "tests/cases/trip_no_cells.sp"


def search(trip_ps, c_ps=0.7, sense=1):
    """the search on a detector with PD = 1 for FB - REF below trip_ps, where FB - REF
    is c_ps less REF's delay"""
    decisions, points = [], []
    while len(trip.delays(decisions)) > len(decisions):
        dt = trip.delays(decisions)[len(decisions)]
        x = c_ps * PS - dt
        p = int((x < trip_ps * PS) == (sense > 0))
        decisions.append(p)
        points.append((x, p))
    return decisions, points


def test_search_closes_on_a_known_trip():
    for trip_ps in (-6.2, -3.05, 0.0, 4.4, 17.9):
        decisions, points = search(trip_ps)
        a, b = trip.bracket(points)
        assert a < trip_ps * PS <= b
        assert b - a == pytest.approx(2 * trip.SPAN / 2 ** trip.N_HALVE)
        assert len(points) == trip.N_HALVE + 2


def test_search_tries_each_end_again_after_the_other_decision():
    for trip_ps in (-6.2, -5.9):
        decisions, points = search(trip_ps)
        d = trip.delays(decisions)
        w = 2 * trip.SPAN / 2 ** trip.N_HALVE
        assert decisions[-2] != decisions[-3] and decisions[-1] != decisions[-2]
        assert abs(d[-1] - d[-2]) == pytest.approx(3 * w)


def test_search_with_a_swapped_sense_fails():
    with pytest.raises(common.BenchError):
        trip.bracket(search(-5.0, sense=-1)[1])


def test_trip_outside_the_span_fails():
    with pytest.raises(common.BenchError):
        trip.bracket(search(trip.SPAN / PS + 1.5)[1])


def test_search_refuses_a_decision_that_is_not_0_or_1():
    with pytest.raises(common.BenchError):
        trip.delays([1, 0, 2])


def test_control_lines_pause_in_each_low_phase():
    edges = [3.07e-9 + k * trip.T_REF for k in range(1, trip.N_SETTLE + trip.N_HALVE + 3)]
    lines = trip.search_control(edges).splitlines()
    stops = [float(x.split(">")[1]) for x in lines if x.startswith("stop when")]
    assert stops == pytest.approx([e + 0.75 * trip.T_REF for e in
                                   edges[trip.N_SETTLE - 1:-1]])
    assert sum(x.startswith("alter @vrefs[td]") for x in lines) == trip.N_HALVE + 2
    assert lines[-1] == "resume"


def measure(tmp_path, monkeypatch, delay_ps, swap=0, cells=STANDIN):
    """trip.measure on the stand-ins, at a step fine enough for the bridges' sampling"""
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.8\n.param trip_delay={delay_ps}p\n"
                      f".param trip_swap={swap}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(common, "STDCELLS", NO_CELLS)
    monkeypatch.setattr(trip, "TMAX", 0.5e-12)
    return trip.measure(cells, 0.8, 1.3)


def test_known_trip_on_the_stand_ins(tmp_path, monkeypatch):
    t, w = measure(tmp_path, monkeypatch, 6.0)
    assert t == pytest.approx(-6.0 * PS, abs=0.8 * PS)
    assert w == pytest.approx(2 * trip.SPAN / 2 ** trip.N_HALVE, abs=0.05 * PS)


def test_swapped_detector_fails_on_the_stand_ins(tmp_path, monkeypatch):
    with pytest.raises(common.BenchError, match="both decisions"):
        measure(tmp_path, monkeypatch, 6.0, swap=1)


def test_missing_cells_fail(tmp_path, monkeypatch):
    with pytest.raises(common.BenchError):
        measure(tmp_path, monkeypatch, 6.0, cells=tmp_path / "none.sp")


def test_a_phase_run_that_ends_before_fb_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trip, "T_PHASE", 1e-9)
    with pytest.raises(common.BenchError, match="never rose"):
        measure(tmp_path, monkeypatch, 6.0)
