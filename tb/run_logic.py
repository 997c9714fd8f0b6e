"""The logic's cocotb cases on hawtc_ctrl against the model."""
import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ["hawtc_fbcnt.sv", "hawtc_bandcnt.sv", "hawtc_aac.sv", "hawtc_lock.sv",
       "hawtc_seq.sv", "hawtc_lf.sv", "hawtc_regs.sv", "hawtc_ctrl.sv"]
TOP = "hawtc_ctrl_bench"
# parameters the bench's build may set, with the design's own values
PARAMS = dict(AT_MAX=8, TAIL_MAX=63, T_BIAS=200, T_CLASSB=200, T_CLASSC=200)


def build(work, sim, params=None):
    import cocotb_tools.runner as runners

    # build with one job, since the bench must hold to one core
    runners.MAX_PARALLEL_BUILD_JOBS = 1
    runner = runners.get_runner(sim)
    args = []
    if sim == "verilator":
        args = ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-O3",
                "-CFLAGS", "-O1"]
    unknown = set(params or {}) - set(PARAMS)
    if unknown:
        raise ValueError(f"no bench parameter {sorted(unknown)}")
    runner.build(sources=[ROOT / "rtl" / f for f in RTL] + [TB / "hawtc_ctrl_bench.sv"],
                 hdl_toplevel=TOP, build_dir=work / f"sim_{sim}", build_args=args,
                 defines={f"HAWTC_{k}": int(v) for k, v in (params or {}).items()},
                 always=True, log_file=work / "build.log")
    return runner


def simulate(work, module, cases=None, env=None, sim=None, params=None):
    """One simulator run of the cocotb module; the cases' records from its results file.
    params sets design parameters other than their defaults (PARAMS)."""
    sim = sim or os.environ.get("LOGIC_SIM", "verilator")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = build(work, sim, params)
    path = [str(TB), str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p]
    extra = {"PYTHONPATH": os.pathsep.join(path), "LOGIC_RESULTS": str(results),
             "LOGIC_PARAMS": json.dumps(dict(PARAMS, **(params or {}))),
             "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    extra.update(env or {})
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=work / f"sim_{sim}",
                test_dir=work, testcase=cases, seed=1, extra_env=extra,
                results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    if not results.is_file():
        return []
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def main():
    ap = argparse.ArgumentParser()
    base = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
            else ROOT / "build" / "tb")
    ap.add_argument("--work", type=Path, default=base / "logic")
    ap.add_argument("--case", action="append", help="run only these cases")
    ap.add_argument("--sim", default=os.environ.get("LOGIC_SIM", "verilator"),
                    choices=("verilator", "icarus"))
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help=f"a design parameter other than its default: {', '.join(PARAMS)}")
    args = ap.parse_args()
    params = {}
    for text in args.param:
        name, _, value = text.partition("=")
        if name not in PARAMS or not value.isdigit():
            sys.exit(f"--param {text!r}: NAME=VALUE with NAME one of {', '.join(PARAMS)}")
        params[name] = int(value)

    sys.path.insert(0, str(TB))
    from logic_list import CASES, MISSES
    wanted = [c for c in CASES if not args.case or c in args.case]
    unknown = set(args.case or []) - set(CASES)
    if unknown:
        sys.exit(f"unknown cases: {sorted(unknown)}")

    t0 = time.monotonic()
    try:
        records = {r["case"]: r for r in simulate(args.work, "logic_cases", wanted,
                                                  sim=args.sim, params=params)}
    except Exception as e:
        print(f"the simulation did not run: {e}")
        sys.exit(1)
    elapsed = time.monotonic() - t0

    # count a failing case unless it is a listed miss, and exit non-zero only when a
    # case gave no result
    failures = 0
    misses = 0
    missing = 0
    for name in wanted:
        r = records.get(name)
        if r is None:
            missing += 1
            failures += 1
            print(f"FAIL {name}: gave no result (see {args.work / 'sim.log'})")
            continue
        if r["ok"]:
            print(f"PASS {name}: {r['reason']}")
        elif name in MISSES:
            misses += 1
            print(f"MISS {name}: {r['reason']} (listed: {MISSES[name]})")
        else:
            failures += 1
            print(f"FAIL {name}: {r['reason']}")
    for name in wanted:
        for key, v in (records.get(name) or {}).get("figures", {}).items():
            print(f"{key} = {v:.6g}")
    for name, v in params.items():
        print(f"bench parameter {name}={v}")
    print(f"cases = {len(wanted)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {misses}")
    print(f"time_logic_s = {elapsed:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    sims = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + sims.ru_utime + sims.ru_stime
    print(f"cpu_total_min = {cpu / 60:.3g}")
    if missing:
        sys.exit(f"{missing} cases gave no result: the simulation did not finish")


if __name__ == "__main__":
    main()
