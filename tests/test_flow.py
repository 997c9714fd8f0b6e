import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TIMING = """[INFO ORD-0030] Using 4 thread(s).
figure setup_slack_slow_ns = -1.2500
figure hold_slack_slow_ns = 0.3100
report_checks written
figure setup_slack_fast_ns = 4.0000
figure hold_slack_fast_ns = 0.0620
figure slew_violations = 2
figure cap_violations = 1
figure fanout_violations = 0
[INFO ANT-0002] Found 3 net violations.
figure antenna_violations = 3
figure cells = 5120
figure area_um2 = 51234.5
"""

DRC = """violation type: Short
	srcs: net:_1021_ net:_1022_
	bbox = ( 10.2, 20.1 ) - ( 10.4, 20.3 ) on Layer met1
violation type: Metal Spacing
	srcs: net:_77_ net:VPWR
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""


def timing():
    return flow.read_figures(TIMING, flow.TIMING)


def test_figures_read():
    t = timing()
    assert t["setup_slack_slow_ns"] == -1.25
    assert t["hold_slack_fast_ns"] == pytest.approx(0.062)
    assert t["antenna_violations"] == 3 and t["cells"] == 5120


def test_negative_slack_stays_negative():
    f = flow.combine(timing(), 0)
    assert f["setup_slack_ns"] == -1.25
    assert f["setup_slack_slow_ns"] == -1.25


@pytest.mark.parametrize("slow,fast,worst", [(-0.5, 0.2, -0.5), (0.2, -0.5, -0.5),
                                              (0.3, 0.1, 0.1), (0.1, 0.3, 0.1)])
def test_worse_corner_either_order(slow, fast, worst):
    text = (TIMING.replace("hold_slack_slow_ns = 0.3100", f"hold_slack_slow_ns = {slow}")
            .replace("hold_slack_fast_ns = 0.0620", f"hold_slack_fast_ns = {fast}"))
    f = flow.combine(flow.read_figures(text, flow.TIMING), 0)
    assert f["hold_slack_ns"] == worst
    assert flow.worse(slow, fast) == flow.worse(fast, slow) == worst


def test_violations_sum_every_count():
    f = flow.combine(timing(), flow.drc_count(DRC))
    assert f["drc_violations"] == 2
    assert f["violations"] == 2 + 3 + 2 + 1 + 0
    assert list(f)[:2] == ["setup_slack_ns", "hold_slack_ns"]


def test_drc_report():
    assert flow.drc_count(DRC) == 2
    assert flow.drc_count("") == 0
    assert flow.drc_count("\n  \n") == 0
    with pytest.raises(flow.FlowError):
        flow.drc_count("[ERROR DRT-0100] the router stopped\n")


def test_router_log_count():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 3046.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.router_count(log) == 0
    assert flow.router_count(log.replace("= 0.", "= 2.")) == 2
    with pytest.raises(flow.FlowError):
        flow.router_count("[ERROR DRT-0305] detailed routing stopped\n")


def test_missing_figure_fails():
    text = TIMING.replace("figure cap_violations = 1\n", "")
    with pytest.raises(flow.FlowError, match="cap_violations"):
        flow.read_figures(text, flow.TIMING)
    with pytest.raises(flow.FlowError):
        flow.read_figures("", flow.TIMING)


def test_garbled_figure_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_figures(TIMING.replace("= 5120", "= 5k"), flow.TIMING)
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_figures(TIMING + "figure cells = 1\n", flow.TIMING)
    # no constrained path reads an infinite slack
    with pytest.raises(flow.FlowError, match="not a measurement"):
        flow.read_figures(TIMING.replace("= 4.0000", "= 1e+30"), flow.TIMING)
    with pytest.raises(flow.FlowError, match="negative"):
        flow.read_figures(TIMING.replace("fanout_violations = 0", "fanout_violations = -1"),
                          flow.TIMING)


def power_json(total_w):
    return json.dumps({"Sequential": {"internal": 1e-4, "switching": 1e-5,
                                      "leakage": 1e-9, "total": 1.1e-4},
                       "Total": {"internal": 3e-4, "switching": 2e-4,
                                 "leakage": 2e-9, "total": total_w}})


def test_power_json():
    assert flow.power_mw(power_json(1.25e-3)) == pytest.approx(1.25)
    with pytest.raises(flow.FlowError):
        flow.power_mw(power_json(0.0))
    with pytest.raises(flow.FlowError):
        flow.power_mw('{"Sequential": {}}')
    with pytest.raises(flow.FlowError):
        flow.power_mw('{"Total": {"total_power": 1e-3}}')
    with pytest.raises(flow.FlowError):
        flow.power_mw("Total 1.2e-3")


def test_power_file(tmp_path):
    path = tmp_path / "logic_power.toml"
    path.write_text(flow.power_text(1.234, "flow/run.py of a test"))
    assert path.read_text().startswith("# written by `python3 flow/run.py --write-power`")
    assert flow.read_power_file(path) == pytest.approx(1.234)
    with pytest.raises(flow.FlowError):
        flow.read_power_file(tmp_path / "none.toml")
    path.write_text("logic_power_mw = \"soon\"\n")
    with pytest.raises(flow.FlowError):
        flow.read_power_file(path)


def test_stale_power():
    assert flow.check_power(1.05, 1.0) is None
    assert flow.check_power(0.95, 1.0) is None
    assert "differs" in flow.check_power(1.2, 1.0)
    assert "differs" in flow.check_power(0.5, 1.0)


def test_committed_power_file():
    text = flow.POWER_FILE.read_text()
    assert text.startswith(flow.POWER_HEADER + "\n")
    assert flow.read_power_file(flow.POWER_FILE) > 0
