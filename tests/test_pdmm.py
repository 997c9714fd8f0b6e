import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from hawtcbench import common, detectors  # noqa: E402

# stand-ins for the cells, with a known trip
STANDIN = ROOT / "tests/cases/pdmm_standin.sp"
FIG = re.compile(r"^pd_offset_pct = (\S+)$", re.M)


def offset(tmp_path, trip=0.9, sign=1, ahi_stuck=0, qhigh=1.8):
    """pd_offset_pct as the deck prints it, or None where it prints none."""
    text = (ROOT / "benches/pdmm.sp").read_text().split("\n")
    params = (f".param pd_trip={trip} pd_sign={sign} pd_ahi_stuck={ahi_stuck} "
              f"pd_qhigh={qhigh}")
    deck = "\n".join([text[0], params, f".include {STANDIN}"] + text[1:])
    (tmp_path / "pdmm.sp").write_text(deck)
    (tmp_path / "ref_driver.sp").write_text("* the stand-in's driver is in the cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    p = subprocess.run(["ngspice", "-b", "pdmm.sp"], cwd=tmp_path, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    m = FIG.findall(p.stdout)
    assert len(m) <= 1
    return float(m[0]) if m else None


@pytest.mark.parametrize("trip", [0.93, 0.85, 0.9])
def test_known_trip(tmp_path, trip):
    assert offset(tmp_path, trip) == pytest.approx((trip / 0.9 - 1) * 100, abs=0.05)


def test_swapped_sign_gives_no_value(tmp_path):
    assert offset(tmp_path, 0.93, sign=-1) is None


def test_trip_out_of_range_gives_no_value(tmp_path):
    assert offset(tmp_path, 1.2) is None


def test_ahi_that_disagrees_gives_no_value(tmp_path):
    assert offset(tmp_path, 0.93, ahi_stuck=1) is None


def test_latch_off_a_rail_gives_no_value(tmp_path):
    assert offset(tmp_path, 0.93, qhigh=0.9) is None


def test_half_step_at_code_40():
    assert detectors.dac_half_step_pct(40) == pytest.approx(1.25)


def test_half_step_needs_a_code():
    with pytest.raises(common.BenchError):
        detectors.dac_half_step_pct(0)
