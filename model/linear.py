"""The linearised loop at the reference rate."""
import math

import numpy as np
from scipy.signal.windows import flattop

from . import ModelError, finite
from .fit import F0, F_REF, N_DIV
from .loop import GEAR_LOW, KI_LO, KP, T_REF, simulate

F_LO = 1e4
F_HI = 50e6
REF_PROFILE = ((1e4, -140.0), (1e5, -150.0))
REF_FLOOR = -155.0
SOURCES = ("dco", "sd", "ref", "div", "pd", "bb")
TRACK_TOP = 10 * F_REF
TRACK_POINTS = 3000
FIX_STEPS = 50
FIX_TOL = 1e-6


def reference_dbc(f):
    """100 MHz reference: -140 dBc/Hz at 10 kHz, -150 at 100 kHz, falling at the same
    10 dB a decade onto the -155 floor."""
    f = np.asarray(f, dtype=float)
    (f1, l1), (f2, l2) = REF_PROFILE
    slope = (l2 - l1) / math.log10(f2 / f1)
    return np.maximum(l1 + slope * np.log10(f / f1), REF_FLOOR)


def integrate(f, s, f_lo, f_hi):
    """Integral of a positive spectrum s(f) over [f_lo, f_hi], exact for a power law
    between grid points."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != s.shape:
        raise ModelError("spectrum: frequency and value arrays differ or are empty")
    finite("spectrum", f, s, n=2)
    finite("spectrum: band", f_lo, f_hi)
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(np.diff(f) > 0)):
        raise ModelError("spectrum: values must be finite and positive on a rising grid")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_hi <= f_lo:
        raise ModelError(f"spectrum from {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                         f"{f_lo:.4g} to {f_hi:.4g} Hz")
    lf, ls = np.log(f), np.log(s)
    inner = f[(f > f_lo * (1 + 1e-9)) & (f < f_hi * (1 - 1e-9))]
    edges = np.concatenate(([f_lo], inner, [f_hi]))
    le = np.log(edges)
    lv = np.interp(le, lf, ls)
    a, b = edges[:-1], edges[1:]
    sa = np.exp(lv[:-1])
    k = (lv[1:] - lv[:-1]) / (le[1:] - le[:-1])
    ratio = b / a
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(np.abs(k + 1) < 1e-9, sa * a * np.log(ratio),
                        sa * a * (ratio ** (k + 1) - 1) / (k + 1))
    return float(part.sum())


def jitter_from(f, l_lin, f0=F0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter in seconds of a single-sideband phase noise l_lin (linear, 1/Hz)."""
    finite("jitter: carrier", f0)
    if not f0 > 0:
        raise ModelError(f"jitter: carrier {f0} Hz")
    return math.sqrt(2 * integrate(f, l_lin, f_lo, f_hi)) / (2 * math.pi * f0)


def grid(f_lo=F_LO, f_hi=F_HI, per_decade=200):
    n = int(per_decade * math.log10(f_hi / f_lo)) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def sigma_ref():
    f = grid(F_LO, F_REF / 2)
    return jitter_from(f, 10 ** (reference_dbc(f) / 10), F_REF, F_LO, F_REF / 2)


def _dco_noise(fit, classb=False):
    """The DCO's white and flicker terms, each finite, with a positive power."""
    noise = fit.require_noise()
    white, flicker = noise.dco(classb)
    finite("DCO noise", white, flicker, noise.p_dco_mw)
    if not (white > 0 and flicker >= 0 and noise.p_dco_mw > 0):
        raise ModelError(f"DCO noise {white}, {flicker} at {noise.p_dco_mw} mW")
    return white, flicker


def dco_dbc(fit, f, classb=False):
    white, flicker = _dco_noise(fit, classb)
    f = np.asarray(f, dtype=float)
    finite("DCO noise: offset", f)
    if np.any(f <= 0):
        raise ModelError("DCO noise: offset frequency not positive")
    return 10 * np.log10(white / f ** 2 + flicker / f ** 3)


def dt_fine(fit):
    return T_REF * fit.fine_step_hz() / F0


def dt_prop(fit, kp=KP):
    return T_REF * kp * fit.prop_unit_hz / F0


def dco_tracking(fit, sigma, kp=KP, ki=KI_LO, classb=False):
    """rms of the DCO's phase that the loop leaves at the detector, seconds: abs(1 - H)^2
    L_DCO integrated from F_LO, H taken with the detector's gain at sigma. Past
    TRACK_TOP the loop no longer acts, and the rest of L_DCO is added in closed form."""
    white, flicker = fit.require_noise().dco(classb)
    f = np.logspace(math.log10(F_LO), math.log10(TRACK_TOP), TRACK_POINTS)
    h = _closed_loop(fit, f, kp, ki, sigma)
    s = np.abs(1 - h) ** 2 * 10 ** (dco_dbc(fit, f, classb) / 10)
    var = 2 * (integrate(f, s, F_LO, TRACK_TOP) + white / TRACK_TOP
               + flicker / (2 * TRACK_TOP ** 2))
    return math.sqrt(var) / (2 * math.pi * F0)


def sigma_parts(fit, kp=KP, ki=KI_LO, classb=False):
    """rms of each source at the detector's input, seconds: the reference floor over
    the detector's band, the DCO's tracking error, the sigma-delta's phase error,
    dividers and detector. The tracking error and sigma_t are iterated to their fixed
    point, since the detector's gain, and with it H, falls as sigma_t grows."""
    noise = fit.require_noise()
    parts = dict(ref=sigma_ref(), sd=dt_fine(fit) / math.sqrt(12),
                 div=noise.div_jitter_s, pd=noise.bbpd_noise_s)
    floor = math.sqrt(sum(v ** 2 for v in parts.values()))
    sigma = floor
    for _ in range(FIX_STEPS):
        dco = dco_tracking(fit, sigma, kp, ki, classb)
        new = math.sqrt(floor ** 2 + dco ** 2)
        if abs(new - sigma) <= FIX_TOL * new:
            return dict(ref=parts["ref"], dco=dco, sd=parts["sd"], div=parts["div"],
                        pd=parts["pd"])
        sigma = new
    raise ModelError(f"{fit.corner}: sigma_t found no fixed point in {FIX_STEPS} steps "
                     f"(last {sigma * 1e12:.4f} ps)")


def sigma_t(fit, kp=KP, ki=KI_LO, classb=False):
    return math.sqrt(sum(v ** 2 for v in sigma_parts(fit, kp, ki, classb).values()))


def _kbb(sigma):
    return math.sqrt(2 / math.pi) / sigma


def kbb(fit, kp=KP, ki=KI_LO, classb=False):
    """Bang-bang gain, PD as +-1 per second of phase error."""
    return _kbb(sigma_t(fit, kp, ki, classb))


def bandwidth(fit, kp=KP, ki=KI_LO, classb=False):
    _dco_noise(fit, classb)
    noise = fit.require_noise()
    finite("bandwidth", kp, fit.prop_unit_hz, noise.div_jitter_s, noise.bbpd_noise_s)
    return kbb(fit, kp, ki, classb) * dt_prop(fit, kp) * F_REF / (2 * math.pi)


def _open_loop(fit, f, kp, ki, sigma):
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * T_REF)
    c = dt_prop(fit, kp) / z + (ki / 4096) * dt_fine(fit) / (z - 1)
    return _kbb(sigma) * c / (z - 1)


def _closed_loop(fit, f, kp, ki, sigma):
    f = np.asarray(f, dtype=float)
    g = _open_loop(fit, f, kp, ki, sigma)
    return g / (1 + g) * np.sinc(f * T_REF) ** 2


def open_loop(fit, f, kp=KP, ki=KI_LO, classb=False):
    """G(z) at z = exp(j 2 pi f T): detector, one cycle of latency, proportional and
    integral paths, the DCO as a phase accumulator."""
    return _open_loop(fit, f, kp, ki, sigma_t(fit, kp, ki, classb))


def closed_loop(fit, f, kp=KP, ki=KI_LO, classb=False):
    """Reference to tank phase, with the hold of each code over its REF period
    (sinc^2): the loop cannot act on the tank at f_ref itself."""
    return _closed_loop(fit, f, kp, ki, sigma_t(fit, kp, ki, classb))


def integral_zero(fit, kp=KP, ki=KI_LO):
    return (ki / 4096) * fit.fine_step_hz() / (kp * fit.prop_unit_hz) * F_REF / (2 * math.pi)


def phase_noise(fit, f, kp=KP, ki=KI_LO, classb=False):
    """Single-sideband phase noise at the tank by source (linear, 1/Hz) and the total.

    DCO and sigma-delta pass through 1 - H, the other sources through H."""
    f = np.asarray(f, dtype=float)
    parts = sigma_parts(fit, kp, ki, classb)
    sigma = math.sqrt(sum(v ** 2 for v in parts.values()))
    h = _closed_loop(fit, f, kp, ki, sigma)
    high, low = np.abs(1 - h) ** 2, np.abs(h) ** 2
    w0 = (2 * np.pi * F0) ** 2
    white = {k: w0 * parts[k] ** 2 * T_REF for k in ("div", "pd")}
    white["bb"] = w0 * (math.pi / 2 - 1) * sigma ** 2 * T_REF
    out = dict(
        dco=high * 10 ** (dco_dbc(fit, f, classb) / 10),
        sd=high * w0 * parts["sd"] ** 2 * T_REF * np.sinc(f * T_REF) ** 4,
        ref=low * N_DIV ** 2 * 10 ** (reference_dbc(f) / 10),
        div=low * white["div"], pd=low * white["pd"], bb=low * white["bb"])
    out["total"] = sum(out[k] for k in SOURCES)
    return out


def jitter(fit, kp=KP, ki=KI_LO, classb=False):
    """Integrated jitter 10 kHz to 50 MHz at the tank, seconds, and each source's."""
    f = grid()
    pn = phase_noise(fit, f, kp, ki, classb)
    parts = {}
    for k in SOURCES:
        if np.all(pn[k] > 0):
            parts[k] = jitter_from(f, pn[k])
        else:
            parts[k] = 0.0
    return jitter_from(f, pn["total"]), parts


def spur_dbc(peak_s, f0=F0):
    """Sidebands of a sinusoidal timing deviation of peak peak_s (narrow-band PM)."""
    finite("spur", peak_s, f0)
    beta = 2 * math.pi * f0 * peak_s
    if not beta > 0:
        raise ModelError(f"spur: timing deviation {peak_s} s")
    return 20 * math.log10(beta / 2)


def reference_spur(fit, kp=KP, ki=KI_LO):
    """The disturbance every REF edge leaves on the tank, as FM at f_ref through 1 - H."""
    h = closed_loop(fit, np.array([F_REF * (1 + 1e-6)]), kp, ki)[0]
    peak = fit.require_noise().ref_spur_phase_s * abs(1 - h)
    return spur_dbc(peak)


def limit_cycle_spur(fit, kp=KP, ki=KI_LO, settle=512, cycles=4096):
    """Largest tone of x[k] in the model's noiseless low-gear run, dBc, and its
    frequency. The flat-top window keeps a tone's peak within 0.02 dB wherever it
    falls between bins."""
    rows = simulate(fit, settle + cycles + 1, gear=GEAR_LOW, kp=kp, ki_lo=ki)
    x = np.array([r["x_s"] for r in rows[-cycles:]])
    if not np.all(np.isfinite(x)):
        raise ModelError("limit cycle: phase error not finite")
    x = x - x.mean()
    w = flattop(cycles, sym=False)
    spec = np.abs(np.fft.rfft(x * w)) * 2 / w.sum()
    spec[:3] = 0.0
    k = int(np.argmax(spec))
    if not spec[k] > 0:
        raise ModelError("limit cycle: no tone in the noiseless run")
    return spur_dbc(spec[k]), k * F_REF / cycles


def fom(fit, df=1e6, classb=False):
    """-L(df) + 20 log(F0 / df) - 10 log(P_DCO / 1 mW), dBc/Hz."""
    _dco_noise(fit, classb)
    finite("FoM: offset", df)
    l_df = float(dco_dbc(fit, df, classb))
    return -l_df + 20 * math.log10(F0 / df) - 10 * math.log10(fit.require_noise().p_dco_mw)
