import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hawtcbench import common  # noqa: E402


@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    for c in common.CELLS:
        (tmp_path / "circuits" / f"{c}.sp").write_text(f".subckt {c} A\n.ends\n")
    monkeypatch.setattr(common, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("HAWTC_SCHEMATIC_BANKS", raising=False)
    return tmp_path


def extract(root, c):
    x = root / "build/extracted" / f"{c}.merged.spice"
    x.parent.mkdir(parents=True, exist_ok=True)
    x.write_text(f"* {c}, extracted by Magic\n.subckt {c} A\n.ends\n")
    return x


def test_missing_extraction_stops(root):
    with pytest.raises(common.BenchError, match="make layout"):
        common.cell_file("hawtc_dco_coarse")
    assert common.cell_file("hawtc_bias") == root / "circuits/hawtc_bias.sp"


def test_extracted_taken_and_named(root):
    x = extract(root, "hawtc_dco_coarse")
    extract(root, "hawtc_dco_fine")
    assert common.cell_file("hawtc_dco_coarse") == x
    got = common.drawn_netlists()
    assert got["hawtc_dco_coarse"].startswith("extracted")
    assert str(x) in got["hawtc_dco_coarse"]


def test_schematic_only_when_asked(root, monkeypatch):
    monkeypatch.setenv("HAWTC_SCHEMATIC_BANKS", "1")
    assert common.cell_file("hawtc_dco_fine") == root / "circuits/hawtc_dco_fine.sp"
    assert common.drawn_netlists()["hawtc_dco_fine"].startswith("schematic")


def test_signoff_netlist_labels(root, monkeypatch):
    n = root / "cells.spice"
    n.write_text("* hawtc_dco_coarse, extracted by the project\n* hawtc_dco_coarse\n"
                 ".subckt hawtc_dco_coarse A\n.ends\n* hawtc_dco_fine\n"
                 ".subckt hawtc_dco_fine A\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(n))
    got = common.drawn_netlists()
    assert got["hawtc_dco_coarse"].startswith("extracted by the project")
    assert got["hawtc_dco_fine"].startswith("schematic")


def test_signoff_netlist_without_a_bank_fails(root, monkeypatch):
    n = root / "cells.spice"
    n.write_text("* hawtc_dco_coarse\n.subckt hawtc_dco_coarse A\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(n))
    with pytest.raises(common.BenchError, match="hawtc_dco_fine"):
        common.drawn_netlists()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(root / "none.spice"))
    with pytest.raises(common.BenchError, match="missing"):
        common.drawn_netlists()
