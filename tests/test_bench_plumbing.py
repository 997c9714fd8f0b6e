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
