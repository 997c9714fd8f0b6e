import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import common  # noqa: E402

STANDIN = ROOT / "tests/cases/coarse_step_standin.sp"
FIGURES = ["coarse_lsb_ff", "coarse_carry_31_32_lsb", "coarse_c_code0_ff",
           "coarse_c_code63_ff", "coarse_rp_code0_ohm", "coarse_rp_code63_ohm"]


def step(tmp_path, cells=STANDIN, vdd=1.8, step_ff=10.0, carry=0.0, rp=5000.0):
    """the figures of benches/coarse_step.sp on the cells given"""
    text = (ROOT / "benches/coarse_step.sp").read_text().split("\n")
    params = (f".param vdd={vdd} cs_step={step_ff}f cs_carry={carry} cs_rp={rp}")
    deck = tmp_path / "coarse_step.sp"
    deck.write_text("\n".join([text[0], params, f".include {cells}"] + text[1:]))
    return common.run(deck, expect=FIGURES)


def test_known_step(tmp_path):
    f = step(tmp_path, step_ff=10.0)
    assert f["coarse_lsb_ff"] == pytest.approx(10.0, rel=1e-3)
    assert f["coarse_c_code0_ff"] == pytest.approx(150.0, rel=1e-3)
    assert f["coarse_c_code63_ff"] == pytest.approx(780.0, rel=1e-3)
    assert f["coarse_carry_31_32_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert f["coarse_rp_code0_ohm"] == pytest.approx(5000.0, rel=1e-3)
    assert f["coarse_rp_code63_ohm"] == pytest.approx(5000.0, rel=1e-3)


@pytest.mark.parametrize("carry", [0.5, -0.25])
def test_known_carry(tmp_path, carry):
    f = step(tmp_path, step_ff=8.0, carry=carry)
    lsb = 8.0 * (63 + carry) / 63
    assert f["coarse_lsb_ff"] == pytest.approx(lsb, rel=1e-3)
    assert f["coarse_carry_31_32_lsb"] == pytest.approx((8.0 * (1 + carry) - lsb) / lsb,
                                                         abs=1e-3)


def test_bank_that_does_not_step_fails(tmp_path):
    # the stand-in's bits close at 0.9 V, so a 0.8 V supply leaves every code at 0
    with pytest.raises(common.BenchError):
        step(tmp_path, vdd=0.8)


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    with pytest.raises(common.BenchError):
        step(tmp_path, cells=empty)
