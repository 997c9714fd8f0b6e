import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common  # noqa: E402


def test_crossings_of_a_sine_at_50_points_a_cycle():
    f = 3.2e9
    t = np.arange(0, 200 / f, 1 / (50 * f))
    v = 0.45 * np.sin(2 * np.pi * f * t + 0.3)
    c = common.crossings(t, v)
    want = (np.arange(len(c)) + 1 - 0.3 / (2 * np.pi)) / f
    assert np.max(np.abs(c - want)) < 5e-15          # under 5 fs


def test_freq_resolves_a_proportional_unit():
    # 20 kHz at 3.2 GHz, 6 ppm
    f1, f2 = 3.2e9, 3.2e9 + 20e3
    t = np.arange(0, 400 / f1, 1 / (50 * f1))
    d = common.freq(t, np.sin(2 * np.pi * f2 * t), 0, t[-1]) - common.freq(
        t, np.sin(2 * np.pi * f1 * t), 0, t[-1])
    assert abs(d - 20e3) < 1e3


def test_freq_with_too_few_edges_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(common.BenchError):
        common.freq(t, np.sin(2 * np.pi * 1e9 * t), 0, 1e-9)


def test_header_names_the_corner_models():
    h = common.header_text("ss_hot")
    assert "parameters_fet_ss.spice" in h and "res_high__cap_high.spice" in h
    assert ".temp 125" in h and ".param vdd=1.71" in h


def test_deck_figures_are_read(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text("* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\n"
                    "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    figs = common.run(deck, expect=["vb"])
    assert abs(figs["vb"] - 1.2) < 1e-6


def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "none.sp"
    deck.write_text("* nothing printed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(common.BenchError):
        common.run(deck, expect=["vb"])


def test_simulator_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* unknown model\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\n"
                    ".endc\n.end\n")
    with pytest.raises(common.BenchError):
        common.run(deck)


def test_unreplaced_token_fails(tmp_path):
    with pytest.raises(common.BenchError):
        common.render("* @NOPE@\n.end\n", tmp_path / "x.sp")


def test_the_divider_step_holds_50_steps_a_cycle():
    from hawtcbench import divider
    assert divider.time_step([(7.6, 0.9, 15e-6)]) == pytest.approx(2.5e-12)
    assert divider.time_step([(2.9, 0.5, 10e-6), (3.6, 1.25, 20e-6)]) == \
        pytest.approx(5.5e-12)
    for f in (2.9, 3.6, 5.2, 7.6):
        assert 1 / (f * 1e9 * divider.time_step([(f, 0.9, 15e-6)])) >= 50
    with pytest.raises(common.BenchError):
        divider.time_step([(0.0, 0.9, 15e-6)])


def test_the_divider_releases_keep_their_phases_and_order():
    from hawtcbench import divider
    rel, again, tstop = divider.releases()
    starts = [t + d for t, d in rel]
    assert [d for _, d in rel] == pytest.approx([0, divider.T_D2 / 4, divider.T_D2 / 2,
                                                 3 * divider.T_D2 / 4])
    # each REF edge on a whole tank cycle, so the offset alone sets the phase
    for t, _ in rel:
        assert t * divider.FIN == pytest.approx(round(t * divider.FIN), abs=1e-6)
    # RSTN falls again between one release and the next, after the first FB rise
    for k, a in enumerate(again):
        assert starts[k] + 10.5e-9 < a < starts[k + 1] - 2e-9
    assert tstop > starts[-1] + 10.5e-9
