import importlib
import json
import math
import sys
import threading
import time

from . import common
from .detectors import target

# figures each part must give
PARTS = {
    "dco": ["fmin_ghz", "fmax_ghz", "band_overlap_min_pct", "fine_step_min_khz",
            "fine_step_max_khz", "prop_unit_khz", "classb_shift_mhz", "stress_v",
            "amp_classc_v"],
    "clkbias": ["duty_err_pct"],
    "divider": ["restart_latency_ns"],
    "detectors": ["ahi_setup_ns"],
    "df": ["startup_margin", "startup_margin_classb", "vlimit_classb_v",
           "vlimit_classb_code", "df_amp_classc_v", "df_amp_classb_v", "df_k",
           "df_rp_ohm", "df_geff0_ms"],
    "noise": ["dco_l1mhz_dbc", "fom_dbc", "dco_white_c", "dco_flicker_c",
              "dco_white_c_classb", "dco_flicker_c_classb", "div_jitter_fs",
              "bbpd_noise_fs", "classb_minus_classc_l1mhz_db"],
    "startup": ["startup_dac_us", "startup_vgf_err_mv", "startup_classb_us",
                "startup_classb_window_us", "startup_classc_us",
                "startup_classc_bias_us", "startup_classc_window_us",
                "time_startup_bias_s", "time_startup_osc_s"],
}
MODEL_FIGS = ["bw_low_mhz", "jitter_ps", "jitter_classb_ps", "ref_spur_dbc"]
AT = 8                  # amplitude target at reset, 0.90 V
# settling after the start-up kick, then a second span read right after the first.
# at tail code 42 the class-C amplitude dips after the kick and comes back within
# 0.02 % of its 60 to 70 ns value by 55 ns at ss_hot, 40 ns at tt and 25 ns at
# ff_cold; the two spans must agree within AMP_STEADY
T_AMP = 50e-9
AMP_STEADY = 1e-3
FIT_FIGS = ["prop_unit_khz", "fine_step_min_khz", "classb_shift_mhz", "amp_classc_v",
            "restart_latency_ns", "startup_dac_us", "startup_vgf_err_mv",
            "startup_classb_us", "startup_classb_window_us", "startup_classc_us",
            "startup_classc_bias_us", "startup_classc_window_us"]


def _part(name, *args):
    t0 = time.monotonic()
    figs = importlib.import_module(f"hawtcbench.{name}").measure(*args)
    missing = [k for k in PARTS[name] if k not in figs]
    if missing:
        raise common.BenchError(f"part {name} gave no {missing}")
    figs[f"time_{name}_s"] = time.monotonic() - t0
    return figs


def _sweep(codes):
    from . import dco
    t0 = time.monotonic()
    figs = dco.amp_sweep(codes=codes)
    figs["sweep_cc"], figs["sweep_cf"] = codes["cc"], codes["cf"]
    figs["time_amp_sweep_s"] = time.monotonic() - t0
    return figs


def _timed(fn, *args):
    t0 = time.monotonic()
    res = fn(*args)
    return res, time.monotonic() - t0


def _parallel(tasks, threads=2):
    """results by name of tasks (name, function, names of its input tasks), a free
    thread taking the first task in the list whose inputs are ready"""
    done, failed, pending = {}, [], list(tasks)
    cond = threading.Condition()

    def take():
        with cond:
            while not failed and pending:
                for task in pending:
                    if all(n in done for n in task[2]):
                        pending.remove(task)
                        return task
                cond.wait()
            return None

    def worker():
        while (task := take()) is not None:
            name, fn, needs = task
            try:
                res = fn(*[done[n] for n in needs])
            except BaseException as e:
                with cond:
                    failed.append(e)
                    cond.notify_all()
                return
            with cond:
                done[name] = res
                cond.notify_all()

    workers = [threading.Thread(target=worker) for _ in range(threads)]
    for w in workers:
        w.start()
    for w in workers:
        w.join()
    if failed:
        raise failed[0]
    return done


# the model takes neither, so they run beside the fit and the cold start, where a
# thread would otherwise wait
LATE = ("df", "clkbias")


def part_tasks():
    """every part as a task of _parallel. the describing function, the amplitude
    sweep and the DCO noise wait for the dco part, since they run at the codes nearest
    3.2 GHz in its band table. the start-up run stands alone"""
    from . import dco, noise

    return [("dco", lambda: _part("dco"), []),
            ("codes", lambda _: dco.lock_band_codes(), ["dco"]),
            ("sweep", _sweep, ["codes"]),
            ("noise_dco", lambda c: _timed(noise.measure_dco, c), ["codes"]),
            ("divider", lambda: _part("divider"), []),
            ("detectors", lambda: _part("detectors"), []),
            ("noise_paths", lambda: _timed(noise.measure_paths), []),
            ("startup", lambda: _part("startup"), []),
            ("df", lambda c: _part("df", c), ["codes"]),
            ("clkbias", lambda: _part("clkbias"), [])]


MODEL_NEEDS = [name for name, _, _ in part_tasks() if name not in LATE]


def merge_parts(got):
    """the figures of the parts in got, by task name, less the LATE ones"""
    from . import noise

    figs = dict(got["dco"])
    # keep the tuning run's centre amplitude over the sweep's repeat of it
    figs.update({k: v for k, v in got["sweep"].items() if k not in figs})
    # device stress: the worst of the tuning run, class-C at the top amplitude and
    # class-B at its own code
    figs["stress_tuning_v"] = figs["stress_v"]
    figs["stress_v"] = max(figs["stress_tuning_v"], figs["stress_top_classc_v"],
                           figs["stress_classb_v"])
    for name in ("divider", "detectors", "startup"):
        figs.update(got[name])
    (res_dco, t_dco), (res_paths, t_paths) = got["noise_dco"], got["noise_paths"]
    nfigs = noise.figures({**res_dco, **res_paths})
    missing = [k for k in PARTS["noise"] if k not in nfigs]
    if missing:
        raise common.BenchError(f"part noise gave no {missing}")
    figs.update(nfigs)
    figs["time_noise_s"] = t_dco + t_paths
    return figs


def pd_targets(figs):
    """peak detector trip (V) per AT code, a line through the three measured codes"""
    import numpy as np
    codes = [0, 8, 15]
    err = [figs["pd_trip_err_at0_pct"], figs["pd_trip_err_pct"],
           figs["pd_trip_err_at15_pct"]]
    trips = [target(k) * (1 + e / 100) for k, e in zip(codes, err)]
    slope, icpt = np.polyfit(codes, trips, 1)
    return [float(icpt + slope * k) for k in range(16)]


def model_figures(figs):
    """figures of the model fitted to this run's folder, and the fit"""
    sys.path.insert(0, str(common.ROOT))
    from model import ModelError
    from model.figures import figures
    from model.fit import CornerFit

    from . import dco

    fit_figs = {k: figs[k] for k in FIT_FIGS}
    # band table from the tuning run
    fit_figs["bands_tail_code"] = dco.TAIL_FMAX
    fit_figs["pd_target_v"] = pd_targets(figs)
    wd = common.workdir()
    (wd / "figs.json").write_text(json.dumps(fit_figs, indent=1))
    try:
        fit = CornerFit.from_run(wd, fit_figs, corner=common.corner_name())
        fit.require_noise()
        out = figures(fit, trip_s=0.0)
    except ModelError as e:
        raise common.BenchError(f"model: {e}") from None
    missing = [k for k in MODEL_FIGS if k not in out]
    if missing:
        raise common.BenchError(f"model gave no {missing}")
    # rename the model's FoM, since the noise part prints its own from the same file
    out["model_fom_dbc"] = out.pop("fom_dbc")
    return out, fit


def steady_amp(spans):
    """the later of two spans at one code set, once both agree in amplitude within
    AMP_STEADY"""
    if len(spans) != 2:
        raise common.BenchError(f"final amplitude: {len(spans)} spans, 2 expected")
    first, last = spans
    common.finite("final amplitude", first["amp_v"], last["amp_v"])
    if not last["amp_v"] > 0 or abs(first["amp_v"] / last["amp_v"] - 1) > AMP_STEADY:
        raise common.BenchError(f"final amplitude {first['amp_v']:.5g} then "
                                f"{last['amp_v']:.5g} V: not settled")
    return last


def cold_tasks(fit_task, fit_of=lambda x: x):
    """the cold start as tasks of _parallel after the task fit_task, whose result
    gives the fit through fit_of: class-C and forced class-B against the fit, then
    the amplitude on transistors at the codes where the class-C start ended"""
    from tb import cold_start as cold
    from model import ModelError

    from . import dco

    wd = common.workdir()

    def start(fit, classb):
        try:
            return cold.run(fit, classb=classb,
                            work=wd / ("cold_start_classb" if classb else "cold_start"))
        except (ModelError, RuntimeError) as e:
            raise common.BenchError(f"cold start: {e}") from None

    def final_amp(c):
        if not c["locked"] or c["lock_time_us"] is None:
            raise common.BenchError("the logic's cold start against the model did "
                                    "not lock")
        point = dict(cc=c["final_cc"], cf=c["final_cf"], cp=16, tail=c["final_tail"],
                     classb=0 if c["classc_final"] else 1)
        # then the loop bench's preset tail code at the same codes, for the supply
        # power that the final code adds to the loop's
        preset = dict(point, tail=dco.TAIL_DEFAULT)
        spans = dco.tune([dict(point, settle=T_AMP), dict(point, settle=0.0),
                          dict(preset, settle=T_AMP), dict(preset, settle=0.0)],
                         "dco_final_amp", power=True)
        out = dict(steady_amp(spans[:2]))
        steady_amp(spans[2:])
        out["power_tail_step_mw"] = spans[1]["power_mw"] - spans[3]["power_mw"]
        return out

    return [("classc", lambda f: _timed(start, fit_of(f), False), [fit_task]),
            ("classb", lambda f: _timed(start, fit_of(f), True), [fit_task]),
            ("amp", lambda c: _timed(final_amp, c[0]), ["classc"])]


def cold_figures(got):
    """figures of the cold start's tasks in got"""
    (c, t_c), (b, t_b), (r, t_r) = got["classc"], got["classb"], got["amp"]
    out = dict(lock_time_us=c["lock_time_us"], classc_final=c["classc_final"],
               final_fallback=c["fallback"], final_tail=c["final_tail"],
               final_cc=c["final_cc"], final_cf=c["final_cf"])
    if b["locked"] and b["lock_time_us"] is not None:
        out["lock_time_classb_us"] = b["lock_time_us"]
    out["amp_final_v"] = r["amp_v"]
    out["power_tail_step_mw"] = r["power_tail_step_mw"]
    out["amp_final_freq_ghz"] = r["freq_hz"] / 1e9
    out["amp_err_pct"] = (r["amp_v"] / target(AT) - 1) * 100
    out["amp_err_abs_pct"] = abs(out["amp_err_pct"])
    out["time_cold_start_s"] = max(t_c + t_r, t_b)
    return out


def main():
    t_start = time.monotonic()

    def fit(*parts):
        figs = merge_parts(dict(zip(MODEL_NEEDS, parts)))
        print("blocks: phase noise, jitter, FoM and spur figures are estimates from "
              "simulated sensitivities and device noise; no transient carries device "
              "noise", file=sys.stderr, flush=True)
        t0 = time.monotonic()
        model, fitted = model_figures(figs)
        figs.update(model)
        figs["time_model_s"] = time.monotonic() - t0
        return figs, fitted

    tasks = part_tasks()
    late = [t for t in tasks if t[0] in LATE]
    tasks = [t for t in tasks if t[0] not in LATE]
    got = _parallel(tasks + [("fit", fit, MODEL_NEEDS)] +
                    cold_tasks("fit", fit_of=lambda f: f[1]) + late)

    figs = got["fit"][0]
    for name in LATE:
        figs.update(got[name])
    figs.update(cold_figures(got))

    for k, v in figs.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            continue
        if not math.isfinite(v):
            raise common.BenchError(f"figure {k} is {v}")
        common.say(k, v)
    common.say("time_total_s", time.monotonic() - t_start)
    common.say("cpu_total_min", common.cpu_s() / 60)
