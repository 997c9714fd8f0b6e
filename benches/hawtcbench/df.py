import os
import sys

import numpy as np

from . import common, dco

F0 = 3.2e9
N_THETA = 512              # samples a cycle, midpoint rule
# di/dv of a sharply switching pair is a pulse a few sweep steps wide: at 512 angles
# the Gnr form of a pair switching within 10 mV missed I1 / A by up to 3.7 %
N_THETA_GNR = 4096
V_SPAN = (-1.8, 1.8, 0.02)     # differential drain voltage sweep
# the pair is symmetric, so the deck sweeps v from 0 up and the other half is M1's
# and M2's currents swapped
V_HALF = (0.0, V_SPAN[1], V_SPAN[2])
SYMMETRY_TOL = 1e-3
VT_SPAN = (0.05, 0.9, 0.025)   # tail voltage sweep
# hot at high supply the centre tap sits near 1.37 V and class-C's tail passes 0.9 V,
# so there the sweeps run again up to this tail voltage. elsewhere they end at 0.9 V
VT_TOP_WIDE = 1.3
A_SMALL = 0.02             # small-signal amplitude, one step of the sweep
A_STEP = 0.005
TAIL_CLASSC = dco.TAIL_DEFAULT
TAIL_CLASSB = dco.TAIL_CLASSB
TAIL_FULL = 63
LIMIT_DROP = 0.10          # voltage-limited once 10 % below the current-limited line
TANK_SPAN = (2.6e9, 3.8e9, 241)
# nodes held at their operating point through the sweep, the bias block's start-up
# node and the regulator's divider switch. each sits near ground at the drain of an
# nfet that is fully on, and at ff_cold newton fails there at every point of the
# sweep without the hold, which then takes minutes of gmin stepping
HELD = ["xbias.s", "xreg.rsw"]


def _holds(has_bias):
    nodes = [n for n in HELD if has_bias or not n.startswith("xbias.")]
    net = [f"VHOLD{k} hold{k} 0 0\nRHOLD{k} hold{k} {n} 1e12"
           for k, n in enumerate(nodes)]
    ctl = [f"let vhold = v({n})\nalter vhold{k} dc = vhold\nalter rhold{k} = 1"
           for k, n in enumerate(nodes)]
    return "\n".join(net), "\n".join(ctl)


# describing function
def i_of_theta(v, i, amp, n=N_THETA):
    """theta over one cycle and i(A cos theta), linear between the samples of i(v).
    a curve that does not reach +-A raises, since extrapolating it would invent the
    peaks that carry the fundamental"""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if v.ndim != 1 or v.shape != i.shape[-1:] or len(v) < 3:
        raise common.BenchError(f"i(v) has shape {i.shape} against v {v.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise common.BenchError("i(v) has values that are not finite")
    if not np.all(np.diff(v) > 0):
        raise common.BenchError("v is not increasing")
    if not amp > 0:
        raise common.BenchError(f"amplitude {amp}")
    tol = 1e-9 * (v[-1] - v[0])
    if v[0] > -amp + tol or v[-1] < amp - tol:
        raise common.BenchError(f"i(v) covers {v[0]:.4g}..{v[-1]:.4g} V, not "
                                f"+-{amp:.4g} V")
    theta = 2 * np.pi * (np.arange(n) + 0.5) / n
    x = np.clip(amp * np.cos(theta), v[0], v[-1])
    if i.ndim == 1:
        return theta, np.interp(x, v, i)
    return theta, np.array([np.interp(x, v, row) for row in i])


def cycle_mean(v, i, amp):
    """(1/2 pi) * integral of i(A cos theta) dtheta"""
    _, ith = i_of_theta(v, i, amp)
    return ith.mean(axis=-1)


def geff(v, i, amp):
    """I1 / A, with I1 = (1/pi) * integral of i(A cos theta) cos theta dtheta"""
    theta, ith = i_of_theta(v, i, amp)
    i1 = 2 * np.mean(ith * np.cos(theta), axis=-1)
    return i1 / amp


def gnr(v, i):
    """di/dv at the samples of v"""
    common.finite("Gnr", v, i, n=2)
    return np.gradient(np.asarray(i, float), np.asarray(v, float), axis=-1)


def geff_gnr(v, i, amp):
    """Gnr[0] - Gnr[2], with Gnr[n] = (1/2 pi) * integral of gnr(A cos theta)
    cos(n theta) dtheta"""
    theta, g = i_of_theta(v, gnr(v, i), amp, n=N_THETA_GNR)
    return np.mean(g, axis=-1) - np.mean(g * np.cos(2 * theta), axis=-1)


def steady_amplitude(amps, g, rp):
    """smallest amplitude where Geff(A) rises through -1/Rp, linear between the
    points of amps. no start-up (Geff(A) above -1/Rp at the smallest amplitude) or
    no crossing within amps raises"""
    amps, g = np.asarray(amps, float), np.asarray(g, float)
    if amps.shape != g.shape or amps.ndim != 1:
        raise common.BenchError(f"Geff(A): amplitudes {amps.shape} against {g.shape}")
    common.finite("Geff(A): amplitudes", amps, n=2)
    if not rp > 0:
        raise common.BenchError(f"tank resistance {rp}")
    s = g * rp + 1.0
    if not np.all(np.isfinite(s)):
        raise common.BenchError("Geff(A) has values that are not finite")
    if s[0] >= 0:
        raise common.BenchError(f"no start-up: Geff = {1e3 * g[0]:.4g} mS at "
                                f"{amps[0]:.3g} V against -1/Rp = {-1e3 / rp:.4g} mS")
    k = np.nonzero(s >= 0)[0]
    if len(k) == 0:
        raise common.BenchError(f"Geff(A) does not reach -1/Rp up to {amps[-1]:.3g} V, "
                                f"the end of the sweep")
    k = k[0]
    return float(amps[k - 1] - s[k - 1] * (amps[k] - amps[k - 1]) / (s[k] - s[k - 1]))


def mirror(v, i1, i2):
    """v from -v[-1] to v[-1], and each drain's current there, from a sweep of v from 0
    up: at -v the pair's devices trade places. raises unless v starts at 0 and the
    two drains carry one current there"""
    v, i1, i2 = np.asarray(v, float), np.asarray(i1, float), np.asarray(i2, float)
    if v.ndim != 1 or len(v) < 2 or i1.shape != i2.shape or i1.shape[-1:] != v.shape:
        raise common.BenchError(f"mirror: v {v.shape} against currents {i1.shape} "
                                f"and {i2.shape}")
    common.finite("mirror", v, i1, i2, n=2)
    if v[0] != 0 or not np.all(np.diff(v) > 0):
        raise common.BenchError(f"mirror: v runs {v[0]:.4g} to {v[-1]:.4g} V, not up "
                                f"from 0")
    d = np.abs(i1[..., 0] - i2[..., 0])
    if np.any(d > SYMMETRY_TOL * np.maximum(np.abs(i1[..., 0]), np.abs(i2[..., 0]))
              + 1e-9):
        raise common.BenchError(f"mirror: the pair's drains differ by up to "
                                f"{1e6 * d.max():.4g} uA at v = 0: not symmetric")
    full = np.concatenate([-v[:0:-1], v])
    return (full, np.concatenate([i2[..., :0:-1], i1], axis=-1),
            np.concatenate([i1[..., :0:-1], i2], axis=-1))


class TailPastSweep(common.BenchError):
    """the tail's operating point lies above the sweep's last tail voltage"""


# operating point over the cycle
class Sweep:
    """pair currents on the grid of v (columns) and tail voltage vt (rows), and the
    dac's current at each vt"""

    def __init__(self, v, vt, i1, i2, idac):
        self.v, self.vt = np.asarray(v, float), np.asarray(vt, float)
        self.i1, self.i2 = np.asarray(i1, float), np.asarray(i2, float)
        self.idac = np.asarray(idac, float)
        self._cache = {}

    def rows(self, amp):
        """mean pair current and port Geff of every tail row at amplitude amp"""
        if amp not in self._cache:
            isum, iport = self.i1 + self.i2, 0.5 * (self.i1 - self.i2)
            self._cache[amp] = (cycle_mean(self.v, isum, amp),
                                geff(self.v, iport, amp))
        return self._cache[amp]

    def operating(self, amp, scale=1.0):
        """tail voltage where the pair's mean current meets scale times the dac's,
        and Geff there"""
        mean, g = self.rows(amp)
        s = mean - scale * self.idac
        if s[0] < 0:
            raise common.BenchError(f"at {amp:.3g} V the pair cannot carry the dac's "
                                    f"current even at a tail of {self.vt[0]:.3g} V")
        k = np.nonzero(s < 0)[0]
        if len(k) == 0:
            raise TailPastSweep(f"at {amp:.3g} V the tail rises past "
                                f"{self.vt[-1]:.3g} V, the end of the sweep")
        k = k[0]
        w = s[k - 1] / (s[k - 1] - s[k])
        return (float(self.vt[k - 1] + w * (self.vt[k] - self.vt[k - 1])),
                float(g[k - 1] + w * (g[k] - g[k - 1])))

    def port_current(self, vt):
        """(i_M1 - i_M2) / 2 against v at tail voltage vt, linear between rows"""
        k = int(np.clip(np.searchsorted(self.vt, vt), 1, len(self.vt) - 1))
        w = (vt - self.vt[k - 1]) / (self.vt[k] - self.vt[k - 1])
        iport = 0.5 * (self.i1 - self.i2)
        return iport[k - 1] + w * (iport[k] - iport[k - 1])

    def geff_curve(self, amps, scale=1.0):
        return np.array([self.operating(a, scale)[1] for a in amps])


def amplitudes():
    return np.arange(A_SMALL, V_SPAN[1] + 1e-9, A_STEP)


# decks
def _wd():
    return common.workdir("df")


def _span(lo, hi, step):
    return dict(zip(("lo", "hi", "step"), (f"{lo:.6g}", f"{hi:.6g}", f"{step:.6g}")))


def run_sweep(tail, classb, vt_span=VT_SPAN):
    """pair currents of the core against v and vt at a tail code and class, and the
    coupling ratio and centre tap the deck measured"""
    inc, has_bias = dco._includes()
    vdd = common.vdd()
    src = [f"V_TAIL_{i} tail[{i}] 0 {vdd if (tail >> i) & 1 else 0}" for i in range(6)]
    src.append(f"V_CLASSB classb 0 {vdd if classb else 0}")
    name = f"dco_df_{tail}_{int(classb)}_{os.getpid()}"
    out = _wd() / f"{name}.dat"
    if out.exists():
        out.unlink()
    sv, st = _span(*V_HALF), _span(*vt_span)
    hold, holdset = _holds(has_bias)
    deck = common.render(common.ROOT / "benches/dco_df.sp", _wd() / f"{name}.sp",
                         INCLUDES=inc, BIAS=dco._bias(has_bias),
                         TAILPORTS=" ".join(f"tail[{i}]" for i in range(5, -1, -1)),
                         SOURCES="\n".join(src), HOLD=hold, HOLDSET=holdset,
                         VTOP="0.4",
                         F0=f"{F0:.6g}",
                         VLO=sv["lo"], VHI=sv["hi"], VSTEP=sv["step"],
                         TLO=st["lo"], THI=st["hi"], TSTEP=st["step"], OUT=out.name)
    figs = common.run(deck, expect=["df_k", "df_vct", "df_points", "df_idac_op"])
    nv = int(round((V_HALF[1] - V_HALF[0]) / V_HALF[2])) + 1
    nt = int(round((vt_span[1] - vt_span[0]) / vt_span[2])) + 1
    if int(figs["df_points"]) != nv * nt:
        raise common.BenchError(f"{name}: {int(figs['df_points'])} points, "
                                f"{nv * nt} expected")
    v, cols = common.read_wrdata(out)
    if len(v) != nv * nt:
        raise common.BenchError(f"{name}: {len(v)} rows written, {nv * nt} expected")
    vtail, id1, id2, it, i1, i2 = (c.reshape(nt, nv) for c in cols)
    v = v.reshape(nt, nv)
    if np.ptp(v, axis=0).max() > 1e-9 or np.ptp(vtail, axis=1).max() > 1e-9:
        raise common.BenchError(f"{name}: sweep grid out of order")

    # the drain sources and the model agree where the drain is above the tail
    fwd = (np.minimum(np.abs(i1), np.abs(i2)) > 1e-6)
    for a, b in ((id1, i1), (id2, i2)):
        bad = np.abs(np.abs(a) - np.abs(b)) > 0.01 * np.abs(b) + 1e-6
        if np.any(bad & fwd):
            raise common.BenchError(f"{name}: pair drain currents disagree with the "
                                    f"model's id")

    # dac current by the tail's node law, the same along each row
    dac = i1 + i2 - it
    idac = np.median(dac, axis=1)
    if np.any(np.abs(dac - idac[:, None]) > 0.02 * np.abs(idac[:, None]) + 1e-6):
        raise common.BenchError(f"{name}: the dac's current moves with v")
    v, i1, i2 = mirror(v[0], i1, i2)
    return Sweep(v, vtail[:, 0], i1, i2, idac), figs


def tank_rp(codes):
    """Re(Z) of the tank at its peak near F0 with the tail off, and that frequency"""
    inc, has_bias = dco._includes()
    p = dco._norm(dict(codes, tail=0, classb=0))
    name = f"dco_df_tank_{os.getpid()}"
    out = _wd() / f"{name}.dat"
    if out.exists():
        out.unlink()
    flo, fhi, nf = TANK_SPAN
    deck = common.render(common.ROOT / "benches/dco_df_tank.sp", _wd() / f"{name}.sp",
                         INCLUDES=inc, BIAS=dco._bias(has_bias), DCOPORTS=dco._ports(),
                         SOURCES=dco._sources([p], [(0, 0, 1)], common.vdd()),
                         FLO=f"{flo:.6g}", FHI=f"{fhi:.6g}", NF=nf, OUT=out.name)
    common.run(deck, expect=["tank_points"])
    f, (zr, _) = common.read_wrdata(out)
    if len(f) != nf:
        raise common.BenchError(f"{name}: {len(f)} frequencies, {nf} expected")
    k = int(np.argmax(zr))
    if k in (0, len(f) - 1):
        raise common.BenchError(f"{name}: Re(Z) peaks at the edge of "
                                f"{flo / 1e9:.3g}..{fhi / 1e9:.3g} GHz")
    # parabola through the peak and its neighbours
    y0, y1, y2 = zr[k - 1], zr[k], zr[k + 1]
    d = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    return float(y1 - 0.25 * (y0 - y2) * d), float(f[k] + d * (f[1] - f[0]))


# figures
def voltage_limit(codes, amps):
    """first code where the amplitude falls LIMIT_DROP below the current-limited line
    through the origin, whose slope is the highest amplitude per code. None when it
    never does"""
    if np.shape(codes) != np.shape(amps):
        raise common.BenchError("voltage limit: codes and amplitudes differ in length")
    common.finite("voltage limit", codes, amps)
    if np.any(np.asarray(codes) <= 0):
        raise common.BenchError("voltage limit: a code not positive")
    per = np.asarray(amps) / np.asarray(codes)
    top = int(np.argmax(per))
    for c, a in zip(codes[top:], amps[top:]):
        if a < (1 - LIMIT_DROP) * per[top] * c:
            return int(c), float(a)
    return None


def measure(codes):
    """describing-function figures of the core at the lock band's codes ({cc, cf}),
    on the tail sweep up to VT_TOP_WIDE where an operating point lies above 0.9 V"""
    rp, f_peak = tank_rp(codes)
    try:
        return _figures(rp, f_peak, VT_SPAN)
    except TailPastSweep as e:
        print(f"df: {e}; both sweeps again up to {VT_TOP_WIDE} V", file=sys.stderr,
              flush=True)
        return _figures(rp, f_peak, (VT_SPAN[0], VT_TOP_WIDE, VT_SPAN[2]))


def _figures(rp, f_peak, vt_span):
    amps = amplitudes()

    swc, fc = run_sweep(TAIL_CLASSC, classb=False, vt_span=vt_span)
    g_c = swc.geff_curve(amps)
    amp_c = steady_amplitude(amps, g_c, rp)
    vt_c, _ = swc.operating(amp_c)
    geff0 = swc.operating(A_SMALL)[1]
    # both forms of the describing function at the class-C point
    iport = swc.port_current(vt_c)
    g1, g2 = geff(swc.v, iport, amp_c), geff_gnr(swc.v, iport, amp_c)
    gnr_err = 100 * abs(g2 / g1 - 1)
    if gnr_err > 2:
        raise common.BenchError(f"Geff {1e3 * g1:.4g} mS from I1 / A against "
                                f"{1e3 * g2:.4g} mS from Gnr")

    swb, fb = run_sweep(TAIL_FULL, classb=True, vt_span=vt_span)
    if not (np.array_equal(swb.v, swc.v) and np.array_equal(swb.vt, swc.vt)):
        raise common.BenchError("class sweeps on different grids")
    # the dac scales with its code. class-C's sweep at TAIL_CLASSC checks it
    ratio = np.interp(vt_c, swc.vt, swc.idac) / np.interp(vt_c, swb.vt, swb.idac)
    scale_err = 100 * (ratio / (TAIL_CLASSC / TAIL_FULL) - 1)

    tails = np.arange(1, TAIL_FULL + 1)
    amp_b = []
    for n in tails:
        g = swb.geff_curve(amps, n / TAIL_FULL)
        try:
            amp_b.append(steady_amplitude(amps, g, rp))
        except common.BenchError:
            if g[0] * rp + 1 < 0:
                raise
            amp_b.append(np.nan)
    amp_b = np.array(amp_b)
    started = np.isfinite(amp_b)
    if not started[TAIL_CLASSB - 1]:
        raise common.BenchError(f"class-B does not start at tail code {TAIL_CLASSB}")
    found = voltage_limit(tails[started], amp_b[started])
    if found is None:
        code, vlim = TAIL_FULL, float(amp_b[-1])
        print(f"df: class-B stays within {100 * LIMIT_DROP:.0f} % of its "
              f"current-limited line up to tail code {TAIL_FULL}; vlimit_classb_v is "
              f"the amplitude there", file=sys.stderr, flush=True)
    else:
        code, vlim = found

    g_b32 = swb.operating(A_SMALL, TAIL_CLASSB / TAIL_FULL)[1]
    return dict(startup_margin=-geff0 * rp, startup_margin_classb=-g_b32 * rp,
                vlimit_classb_v=vlim, vlimit_classb_code=code,
                df_amp_classc_v=amp_c, df_amp_classb_v=float(amp_b[TAIL_CLASSB - 1]),
                df_k=fc["df_k"], df_k_classb=fb["df_k"], df_rp_ohm=rp,
                df_geff0_ms=1e3 * geff0, df_tank_peak_ghz=f_peak / 1e9,
                df_vct_v=fc["df_vct"], df_vtail_classc_v=vt_c,
                df_classb_first_code=int(tails[started][0]),
                df_dac_scale_err_pct=float(scale_err),
                df_geff_gnr_err_pct=float(gnr_err))
