import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/hawtc_ctrl/base"
LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
MAX_CORES = 4
ACTIVITY = 0.1           # toggles of each input a REF cycle
POWER_FILE = FLOW / "logic_power.toml"
POWER_TOLERANCE = 0.10
POWER_HEADER = "# written by `python3 flow/run.py --write-power`; read by the loop bench's row power"
PLOT = ROOT / "doc" / "plots" / "logic_layout.png"
PLOT_WIDTH = 700

TIMING = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
          "hold_slack_fast_ns", "slew_violations", "cap_violations", "fanout_violations",
          "antenna_violations", "cells", "area_um2"]
COUNTS = ["drc_violations", "antenna_violations", "slew_violations", "cap_violations",
          "fanout_violations"]


class FlowError(Exception):
    pass


def say(msg):
    print(f"flow: {msg}", file=sys.stderr, flush=True)


# readers

def read_figures(text, names):
    """The "figure NAME = VALUE" lines of an openroad log, each name once."""
    found = {}
    for m in re.finditer(r"^figure (\w+) = (\S+)\s*$", text, re.MULTILINE):
        name, value = m.groups()
        if name in found:
            raise FlowError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise FlowError(f"figures missing from the report: {', '.join(missing)}")
    for name in names:
        v = found[name]
        # an unconstrained design reads an infinite slack
        if not math.isfinite(v) or abs(v) > 1e6:
            raise FlowError(f"figure {name} = {v} is not a measurement")
        if not name.endswith("_ns") and v < 0:
            raise FlowError(f"figure {name} = {v} is negative")
    return {n: found[n] for n in names}


def drc_count(text):
    """Violations in the detailed router's report; an empty report is a clean route."""
    lines = [x.strip() for x in text.splitlines() if x.strip()]
    if not lines:
        return 0
    count = sum(1 for x in lines if x.startswith("violation type:"))
    if not lines[0].startswith("violation type:"):
        raise FlowError(f"the router's DRC report does not start with a violation: {lines[0]!r}")
    return count


def router_count(text):
    """The detailed router's count after its last iteration, from its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def power_mw(text):
    """Total power of report_power's json, in mW."""
    try:
        data = json.loads(text)
        total = float(data["Total"]["total"])
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"report_power's json cannot be read: {e}") from None
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"report_power's total {total} W is not a power")
    return total * 1e3


def worse(a, b):
    return min(a, b)


def combine(timing, drc):
    """The figures in the order printed."""
    out = {
        "setup_slack_ns": worse(timing["setup_slack_slow_ns"], timing["setup_slack_fast_ns"]),
        "hold_slack_ns": worse(timing["hold_slack_slow_ns"], timing["hold_slack_fast_ns"]),
    }
    for name in ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                 "hold_slack_fast_ns"]:
        out[name] = timing[name]
    counts = dict(timing, drc_violations=drc)
    out["violations"] = sum(int(counts[n]) for n in COUNTS)
    for name in COUNTS:
        out[name] = int(counts[name])
    out["cells"] = int(timing["cells"])
    out["area_um2"] = timing["area_um2"]
    return out


def read_power_file(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        mw = float(data["logic_power_mw"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise FlowError(f"{path} cannot be read: {e}") from None
    if not math.isfinite(mw) or mw <= 0:
        raise FlowError(f"{path}: logic_power_mw = {mw} is not a power")
    return mw


def check_power(estimate, committed):
    """A plain message when the committed estimate is stale, else None."""
    if abs(estimate - committed) > POWER_TOLERANCE * committed:
        return (f"the flow's logic power {estimate:.4f} mW differs from {committed:.4f} mW "
                f"in {POWER_FILE.relative_to(ROOT)} by more than "
                f"{POWER_TOLERANCE:.0%}: run `python3 flow/run.py --write-power` and commit it")
    return None


def power_text(mw, run):
    return (f"{POWER_HEADER}\n"
            f"logic_power_mw = {mw:.4f}\n"
            f"activity = {ACTIVITY}\n"
            f"liberty = \"{TYPICAL_LIB}\"\n"
            f"run = \"{run}\"\n")


# runs

def commit():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise FlowError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return p.stdout.strip() + (" with changes" if dirty else "")


def run_logged(cmd, log, cwd, env):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if p.returncode != 0:
        sys.stderr.write("\n".join(text.splitlines()[-40:]) + "\n")
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {p.returncode}; log {log}")
    return text


def cores():
    return max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))


def main():
    ap = argparse.ArgumentParser(description="the logic through the stock OpenROAD flow")
    ap.add_argument("--report-only", action="store_true",
                    help="read the last flow run in build/flow again, without make")
    ap.add_argument("--write-power", action="store_true",
                    help=f"write {POWER_FILE.relative_to(ROOT)} and "
                         f"{PLOT.relative_to(ROOT)} from this run")
    args = ap.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    libs = Path(pdk) / LIBS
    for lib in (SLOW_LIB, FAST_LIB, TYPICAL_LIB):
        if not (libs / lib).exists():
            raise FlowError(f"no liberty file {libs / lib}")

    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores()))
    results, reports = WORK / "results" / STAGES, WORK / "reports" / STAGES
    t0 = time.monotonic()
    if args.report_only:
        say("no make: figures of the last flow run, cpu_total_min without the flow's")
    else:
        # fresh folders, so that no stage is taken from an earlier run
        for sub in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / sub, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        say(f"make on {cores()} cores into {WORK.relative_to(ROOT)}")
        run_logged(["make", "-f", f"{flow_home}/Makefile",
                    f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
                    "FLOW_VARIANT=base"], WORK / "flow.log", WORK, env)
        say(f"flow done in {(time.monotonic() - t0) / 60:.1f} min")

    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).exists():
            raise FlowError(f"the flow left no {results / name}")
    drc_rpt = reports / "5_route_drc.rpt"
    route_log = WORK / "logs" / STAGES / "5_2_route.log"
    for path in (drc_rpt, route_log):
        if not path.exists():
            raise FlowError(f"the flow left no {path}")
    drc = drc_count(drc_rpt.read_text())
    logged = router_count(route_log.read_text())
    if drc != logged:
        raise FlowError(f"{drc_rpt.name} holds {drc} violations, the router's log {logged}")

    env.update(FLOW_RESULTS=str(results), FLOW_REPORTS=str(reports),
               FLOW_SDC=str(FLOW / "hawtc_ctrl.sdc"), FLOW_SLOW_LIB=str(libs / SLOW_LIB),
               FLOW_FAST_LIB=str(libs / FAST_LIB), FLOW_TYPICAL_LIB=str(libs / TYPICAL_LIB),
               FLOW_ACTIVITY=str(ACTIVITY), FLOW_POWER_JSON=str(reports / "flow_power.json"))
    openroad = ["openroad", "-no_splash", "-no_init", "-threads", str(cores()), "-exit"]
    text = run_logged(openroad + [str(FLOW / "timing.tcl")], WORK / "timing.log", WORK, env)
    timing = read_figures(text, TIMING)
    run_logged(openroad + [str(FLOW / "power.tcl")], WORK / "power.log", WORK, env)
    logic_mw = power_mw((reports / "flow_power.json").read_text())
    figures = combine(timing, drc)
    figures["logic_power_mw"] = logic_mw

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_total_min"] = (usage.ru_utime + usage.ru_stime) / 60
    figures["wall_min"] = (time.monotonic() - t0) / 60
    say(f"power at tt, typical liberty, REF and FB at 100 MHz, every input toggling in "
        f"{ACTIVITY:.0%} of REF cycles, activity propagated by OpenSTA")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    run = (f"flow/run.py of {datetime.now(timezone.utc):%Y-%m-%d} on {commit()}, "
           f"{figures['cells']} cells")
    if args.write_power:
        POWER_FILE.write_text(power_text(logic_mw, run))
        run_logged([sys.executable, str(ROOT / "layout" / "render.py"),
                    str(results / "6_final.gds"), str(PLOT), str(PLOT_WIDTH)],
                   WORK / "render.log", ROOT, env)
        say(f"wrote {POWER_FILE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
        return 0
    stale = check_power(logic_mw, read_power_file(POWER_FILE))
    if stale:
        say(stale)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as e:
        say(f"error: {e}")
        sys.exit(1)
