import math

from . import ModelError, linear
from .loop import lock_band_ps, step_measures, step_response


def figures(fit, trip_s=0.0):
    """Loop figures of the fitted corner, each a float.

    Noise figures are estimates from device noise, and the step is the noiseless
    20 ps step in the step gear."""
    parts = linear.sigma_parts(fit)
    sig = linear.sigma_t(fit)
    jit, jit_parts = linear.jitter(fit)
    jit_b, _ = linear.jitter(fit, classb=True)
    spur_ref = linear.reference_spur(fit)
    spur_lc, f_lc = linear.limit_cycle_spur(fit)

    trip_ps = trip_s * 1e12
    band = lock_band_ps(fit)
    slew, settle, _ = step_measures(step_response(fit, trip_s), trip_ps, band)
    if slew is None or settle is None:
        raise ModelError(f"{fit.corner}: the model's 20 ps step gave no slew or never "
                         f"settled into {band:.2f} ps")

    out = dict(
        bw_low_mhz=linear.bandwidth(fit) / 1e6,
        sigma_t_ps=sig * 1e12,
        kbb_per_ps=linear.kbb(fit) * 1e-12,
        jitter_ps=jit * 1e12,
        jitter_classb_ps=jit_b * 1e12,
        ref_spur_dbc=max(spur_ref, spur_lc),
        fom_dbc=linear.fom(fit),
        model_step_slew_ps=abs(slew),
        model_step_settle_cycles=float(settle),
        model_zero_low_khz=linear.integral_zero(fit) / 1e3,
        model_ref_fm_spur_dbc=spur_ref,
        model_limit_cycle_spur_dbc=spur_lc,
        model_limit_cycle_mhz=f_lc / 1e6,
        model_step_band_ps=band)
    for k, v in parts.items():
        out[f"sigma_{k}_ps"] = v * 1e12
    for k, v in jit_parts.items():
        out[f"jitter_{k}_ps"] = v * 1e12
    out.update(fit.summary())
    for k, v in out.items():
        out[k] = float(v)
        if not math.isfinite(out[k]):
            raise ModelError(f"{fit.corner}: figure {k} is not finite")
    return out
