import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
from harness import VIEW, ctrl_word, unpack  # noqa: E402
from model import ModelError  # noqa: E402
from model.fit import CornerFit  # noqa: E402
from plants import band_step_hz, model_fit, nearest_band, variant  # noqa: E402
from tb import cold_start  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt"


def test_view_fields_in_order():
    assert sum(w for _, w in VIEW) <= 80
    word, pos = 0, 0
    for i, (_, width) in enumerate(VIEW):
        word |= ((i + 1) % (1 << width)) << pos
        pos += width
    out = unpack(word)
    assert [out[name] for name, _ in VIEW] == [(i + 1) % (1 << w)
                                               for i, (_, w) in enumerate(VIEW)]


def test_control_word_matches_the_register_map():
    text = (ROOT / "rtl" / "hawtc_regs.sv").read_text()
    assert "en <= wdata[0];  mode <= wdata[2:1];  relock_en <= wdata[3];" in text
    assert "ovr_tail <= wdata[7];  ovr_gear <= wdata[8];  gear <= wdata[10:9];" in text
    assert ctrl_word() == 0b1001
    assert ctrl_word(en=0, relock=0, mode=3) == 0b110
    assert ctrl_word(relock=0, en=0, ovr_gear=1, gear=2) == (1 << 8) | (2 << 9)


def test_variants_move_the_tank():
    fit = model_fit()
    cc, _, _ = fit.presets()
    step = band_step_hz(fit, cc)
    assert 8e6 < step < 14e6
    near, _ = nearest_band(fit, 0.0, fit.amp0_v)
    # a faster tank needs more capacitance: a higher coarse code
    up, _ = nearest_band(variant(fit, offset_bands=3), 0.0, fit.amp0_v)
    down, _ = nearest_band(variant(fit, offset_bands=-2), 0.0, fit.amp0_v)
    assert (up, down) == (near + 3, near - 2)
    # class-C four bands above class-B: class-B's band four codes lower
    shifted = variant(fit, shift_bands=4)
    b, _ = nearest_band(shifted, 1.0, fit.amplitude(True, 32))
    c, _ = nearest_band(shifted, 0.0, fit.amp0_v)
    assert (c, b) == (near, near - 4)
    assert variant(fit, latency_s=0.4e-9).restart_latency_s == pytest.approx(0.4e-9)


def test_a_case_runs(tmp_path):
    p = subprocess.run([sys.executable, "tb/run_logic.py", "--work", str(tmp_path),
                        "--case", "cold_start_model", "--sim", "icarus"],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert re.search(r"^PASS cold_start_model: ", p.stdout, re.MULTILINE), p.stdout
    assert re.search(r"^failures = 0$", p.stdout, re.MULTILINE), p.stdout
    lock = float(re.search(r"^logic_lock_time_us = (\S+)$", p.stdout, re.MULTILINE)[1])
    assert 10 < lock < 40


def test_an_unknown_case_fails(tmp_path):
    p = subprocess.run([sys.executable, "tb/run_logic.py", "--work", str(tmp_path),
                        "--case", "no_such_case"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0


def test_cold_start_on_the_model_case(tmp_path):
    fit = CornerFit.from_run(CASE, json.loads((CASE / "figs.json").read_text()),
                             corner="tt")
    out = cold_start.run(fit, work=tmp_path)
    assert out["locked"] is True
    assert 10 < out["lock_time_us"] < 40
    assert (out["classc_final"], out["fallback"]) == (1, 0)
    assert 0 <= out["final_cf"] <= 64 and 0 < out["final_tail"] < 64
    assert out["final_cc"] == fit.presets()[0]


def test_cold_start_refuses_a_missing_fit(tmp_path):
    with pytest.raises(ModelError):
        cold_start.run(None, work=tmp_path)
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "dco" / "bands.csv").unlink()
    with pytest.raises(ModelError):
        CornerFit.from_run(run, json.loads((CASE / "figs.json").read_text()))
    (run / "noise" / "noise.json").unlink()
    shutil.copy(CASE / "dco" / "bands.csv", run / "dco" / "bands.csv")
    bare = CornerFit.from_run(run, json.loads((CASE / "figs.json").read_text()))
    with pytest.raises(ModelError):
        cold_start.run(bare, work=tmp_path / "bare")


def test_fit_survives_the_trip_to_the_simulator():
    import pickle
    fit = model_fit()
    again = pickle.loads(pickle.dumps(fit))
    assert np.array_equal(again.f_cf0_hz, fit.f_cf0_hz)
    assert again.amp_offset_hz(True, 0.6) == pytest.approx(fit.amp_offset_hz(True, 0.6))
