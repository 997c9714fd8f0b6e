import contextlib
import io
import os
import subprocess
import sys
import time

from . import common, loop

CASES = [(0.0, 0.0), (0.0, 1 / 3), (0.0, 2 / 3), (0.5e-12, 0.0), (-0.5e-12, 0.0)]
FIGURES = ["locked", "trip_ps", "trip_bracket_ps", "step_gear_d_ps", "lock_mean_ps",
           "lock_peak_ps", "lock_band_ps", "lock_pd_run_max", "lock_pd_sum",
           "fb_count_err", "ref_align_err_ps"]


def one(skew, offset_d):
    """one case in this process, the loop bench's figures on stdout"""
    buf = io.StringIO()
    try:
        with contextlib.redirect_stdout(buf):
            loop.main("all", False, skew=skew, ref_offset_d=offset_d)
    except common.BenchError as e:
        print(buf.getvalue(), end="")
        common.fail(str(e))
    print(buf.getvalue(), end="")


def case(skew, offset_d, base):
    """one case in its own process and work folder. run cases one at a time, since
    each runs two simulators at once"""
    wd = base / f"skew{skew * 1e12:+.1f}_off{offset_d:.3f}"
    wd.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(wd))
    t0 = time.monotonic()
    p = subprocess.run([sys.executable, "-m", "hawtcbench.trip_cases", "one", repr(skew),
                        repr(offset_d)], cwd=common.ROOT / "benches", env=env,
                       capture_output=True, text=True)
    (wd / "trip_cases.log").write_text(p.stdout + "\n" + p.stderr)
    figs = {}
    for line in p.stdout.splitlines():
        m = common.FIG.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    err = "" if p.returncode == 0 else p.stderr.strip().splitlines()[-1]
    return figs, err, time.monotonic() - t0, wd


def main():
    """forced-trip lock runs of 17 cycles with every leaf block behavioural, as make
    loop-behav. skew moves the detector's trip, the loop bench places REF on the trip
    it measures, and REF then moves later by a fraction of D"""
    base = common.workdir("trip_cases").resolve()
    print(f"{'trip forced':>11} {'REF offset':>16} {'locked':>6} {'trip':>7} "
          f"{'mean':>7} {'peak':>6} {'band':>6} {'run':>3} {'sum':>3} {'time':>6}")
    failed = []
    for skew, offset_d in CASES:
        figs, err, sec, wd = case(skew, offset_d, base)
        d = figs.get("step_gear_d_ps", float("nan"))
        ok = not err and all(f in figs for f in FIGURES) and figs["locked"] == 1
        print(f"{skew * 1e12:8.1f} ps {offset_d:5.3f} D {offset_d * d:5.2f} ps "
              f"{int(ok):6d} {figs.get('trip_ps', float('nan')):7.3f} "
              f"{figs.get('lock_mean_ps', float('nan')):7.3f} "
              f"{figs.get('lock_peak_ps', float('nan')):6.3f} "
              f"{figs.get('lock_band_ps', float('nan')):6.3f} "
              f"{figs.get('lock_pd_run_max', float('nan')):3.0f} "
              f"{figs.get('lock_pd_sum', float('nan')):3.0f} {sec:5.0f}s", flush=True)
        if not ok:
            failed.append(f"trip {skew * 1e12:+.1f} ps, offset {offset_d:.3f} D: "
                          f"{err or 'not locked'} ({wd / 'trip_cases.log'})")
    for f in failed:
        print(f"trip_cases: {f}", file=sys.stderr)
    common.say("trip_cases", len(CASES))
    common.say("trip_cases_locked", len(CASES) - len(failed))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "one":
        one(float(sys.argv[2]), float(sys.argv[3]))
    else:
        main()
