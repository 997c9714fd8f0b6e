import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel as mp  # noqa: E402

NET = """* two switches in parallel, one drawn with drain and source swapped
.subckt bank TP TN G VSS
X0 a G b VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=4 w=2.5 l=0.15
X1 b G a VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.3 ps=2 w=2.5 l=0.15
X2 a G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 TP a sky130_fd_pr__cap_mim_m3_1 l=3.445 w=3.445
X4 TP a sky130_fd_pr__cap_mim_m3_1 l=3.445 w=3.445
X5 TN b sky130_fd_pr__cap_mim_m3_1 l=3.445 w=3.445
Cw0 a b 1e-15
Cw1 b a 2e-15
Cw2 TP VSS 3e-15
.ends bank
"""


def test_parallel_devices_merge_with_their_junctions_on_their_nets():
    out = mp.merge(NET)
    x = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(x) == 4
    sw = [ln for ln in x if "w=2.5" in ln]
    assert sw == ["X0 a G b VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 "
                  "ad=0.3 as=0.5 pd=2 ps=4"]
    assert any("TP a sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m=2" in ln for ln in x)
    assert any("TN b sky130_fd_pr__cap_mim_m3_1 w=3.445 l=3.445 m=1" in ln for ln in x)
    c = {tuple(ln.split()[1:3]): float(ln.split()[3])
         for ln in out.splitlines() if ln.startswith("C")}
    assert c[("a", "b")] == pytest.approx(3e-15)
    assert c[("TP", "VSS")] == pytest.approx(3e-15)


def test_unlike_sizes_stay_apart():
    out = mp.merge(NET.replace("X1 b G a VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.3 "
                               "ps=2 w=2.5", "X1 b G a VSS sky130_fd_pr__nfet_01v8 "
                               "ad=0.5 pd=4 as=0.3 ps=2 w=2.4"))
    assert sum(ln.startswith("X") and "nfet" in ln for ln in out.splitlines()) == 3


@pytest.mark.parametrize("bad", [
    NET.replace(" w=0.42 l=0.15", " l=0.15"),
    NET.replace("Cw2 TP VSS 3e-15", "Cw2 TP VSS"),
    NET.replace("Cw2 TP VSS 3e-15", "R1 TP VSS 10"),
    NET.replace(".ends bank", ""),
    NET.replace(" w=0.42 l=0.15", " w=0.42 l=0.15 m=2"),
    "",
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(mp.NetlistError):
        mp.merge(bad)
