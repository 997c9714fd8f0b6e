"""The loop in the time domain at the reference rate."""
import math

import numpy as np

from . import ModelError, finite
from .fit import A_OSC, CP_MID, F0, F_REF, N_DIV

T_REF = 1.0 / F_REF

GEAR_HIGH, GEAR_LOW, GEAR_STEP = 0, 1, 2
KP = 1
KI_HI = 1280
KI_LO = 5
LFSR_SEED = 0xACE1
ACC_MAX = (1 << 18) - 1

K_STEP = 12
STEP_S = 20e-12
STEP_CYCLES = 40


class LoopFilter:
    """hawtc_lf, bit for bit: 6.12 integrator, first-order sigma-delta with LSB
    dither from the 16-bit LFSR, the three gears, the 32-cycle block mean and the
    glitch-free shift."""

    def __init__(self, kp=KP, ki_hi=KI_HI, ki_lo=KI_LO):
        self.kp, self.ki_hi, self.ki_lo = kp, ki_hi, ki_lo
        self.load(32, 0, GEAR_HIGH)

    def load(self, cf_int, cf_frac, gear):
        if not (0 <= cf_int < 64 and 0 <= cf_frac < 4096):
            raise ModelError(f"integrator preset {cf_int} + {cf_frac}/4096 out of range")
        self.acc = (cf_int << 12) | cf_frac
        self.sd = 0
        self.lfsr = LFSR_SEED
        self.gear = GEAR_HIGH if gear == 3 else gear
        self.gear_req = self.gear
        self.pd_last, self.pd_seen = 0, False
        entry = (cf_int << 6) | (cf_frac >> 6)
        self.bsum, self.bcnt = 0, 0
        self.bmean = entry << 5
        self.cf, self.cp = cf_int, CP_MID
        self.mask_lol = False

    def step(self, pd, act=True):
        """One REF edge: returns (CF units, CP units) in effect until the next edge."""
        pd = 1 if pd else 0
        if not act:
            self.mask_lol = False
            return self.cf, self.cp

        # gear
        shift_wait = self.gear == GEAR_HIGH and self.gear_req == GEAR_LOW
        shift_now = shift_wait and self.pd_seen and pd != self.pd_last
        gear = self.gear
        if shift_wait:
            if shift_now:
                gear = GEAR_LOW
        elif self.gear_req != 3:
            gear = self.gear_req

        # integral path
        ki = self.ki_hi if gear == GEAR_HIGH else self.ki_lo
        acc = self.acc + ki if pd else self.acc - ki
        acc = min(max(acc, 0), ACC_MAX)
        if shift_now:
            acc = self.bmean << 1

        # sigma-delta with dither
        sd_sum = self.sd + (acc & 0xFFF) + (self.lfsr & 1)
        feedback = ((self.lfsr >> 15) ^ (self.lfsr >> 13) ^ (self.lfsr >> 12)
                    ^ (self.lfsr >> 10)) & 1
        lfsr = ((self.lfsr << 1) & 0xFFFF) | feedback

        # codes
        cf = (acc >> 12) + (sd_sum >> 12)
        cp = 0
        if gear == GEAR_HIGH:
            cf += 2 if pd else -2
        elif gear == GEAR_LOW:
            cp = self.kp if pd else -self.kp
        elif gear == GEAR_STEP:
            cp = 16 if pd else -16
        self.cf = min(max(cf, 0), 64)
        self.cp = min(max(cp + CP_MID, 0), 32)

        # registers
        bsum = self.bsum + (acc >> 6)
        if self.bcnt == 31:
            self.bmean, bsum = bsum, 0
        self.bsum, self.bcnt = bsum, (self.bcnt + 1) & 31
        self.acc, self.sd, self.lfsr, self.gear = acc, sd_sum & 0xFFF, lfsr, gear
        self.pd_last, self.pd_seen = pd, True
        self.mask_lol = shift_now
        return self.cf, self.cp


class Noise:
    """Seeded white sources of the time-domain model, rms in seconds: REF edges,
    DCO period (accumulating), FB edges (dividers), detector input."""

    def __init__(self, fit, seed=1, classb=False):
        from .linear import sigma_ref
        noise = fit.require_noise()
        white, _ = noise.dco(classb)
        self.ref = sigma_ref()
        self.dco = math.sqrt(white * T_REF) / F0
        self.div = noise.div_jitter_s
        self.pd = noise.bbpd_noise_s
        self.rng = np.random.default_rng(seed)

    def draw(self):
        r = self.rng.standard_normal(4)
        return self.ref * r[0], self.dco * r[1], self.div * r[2], self.pd * r[3]


def simulate(fit, cycles, gear=GEAR_LOW, kp=KP, ki_lo=KI_LO, trip_s=0.0,
             k_step=None, step_s=0.0, noise=None, presets=None):
    """The sampled loop from the release at edge 1, as the loop bench runs it.

    The codes stay at the presets until edge 3, which acts on PD[2], and FB's first
    rise meets REF's edge 2 at the trip. Rows run from k = 2 to cycles."""
    cc, cfi, cff = presets or fit.presets()
    filt = LoopFilter(kp=kp, ki_lo=ki_lo)
    filt.load(cfi, cff, gear)
    quiet = (0.0, 0.0, 0.0, 0.0)
    t_fb = 2 * T_REF + trip_s
    pd_prev = None
    rows = []
    for k in range(2, cycles + 1):
        r, d, j, v = noise.draw() if noise else quiet
        s = step_s if k_step is not None and k >= k_step else 0.0
        t_ref = k * T_REF + r + s
        x = t_fb + j - t_ref - trip_s
        pd = 1 if x + v < 0 else 0
        if pd_prev is None:
            cf, cp = filt.step(0, act=False)
        else:
            cf, cp = filt.step(pd_prev, act=True)
        f = fit.frequency(cc, cf, cp)
        rows.append(dict(cycle=k, err_ps=float(t_fb + j - t_ref) * 1e12, x_s=float(x),
                         pd=pd, cf=cf, cp=cp))
        t_fb += N_DIV / float(f) + d
        pd_prev = pd
    return rows


def step_response(fit, trip_s, steps=STEP_CYCLES, k_step=K_STEP, step_s=STEP_S):
    """The loop bench's step run in the model, noiseless in the step gear, with REF
    later by step_s from edge k_step."""
    rows = simulate(fit, steps, gear=GEAR_STEP, trip_s=trip_s, k_step=k_step,
                    step_s=step_s)
    return [dict(cycle=r["cycle"], err_ps=r["err_ps"], pd=r["pd"], cf=r["cf"],
                 cp=r["cp"]) for r in rows]


def lock_band_ps(fit):
    """2D + u + 0.5 ps: the step gear's and the fine unit's phase moves a cycle."""
    d = T_REF * 16 * fit.prop_unit_hz / F0
    u = T_REF * fit.fine_step_hz() / F0
    return (2 * d + u) * 1e12 + 0.5


def step_measures(rows, trip_ps, band_ps, k_step=K_STEP, step_ps=STEP_S * 1e12):
    """Slew (ps a cycle, line through the cycles between 80 and 20 % of the step)
    and settling (cycles from the step until FB - REF - trip stays within the band),
    as the loop bench measures its transistor run. None where there is none."""
    finite("step: record", [r["err_ps"] for r in rows], n=2)
    finite("step: trip, band and step", trip_ps, band_ps, step_ps)
    if not band_ps > 0:
        raise ModelError(f"step: lock band {band_ps} ps")
    if sum(r["cycle"] >= k_step for r in rows) < 2:
        raise ModelError(f"step: the record ends before cycle {k_step + 1}, one after "
                         f"the step")
    after = [r for r in rows if r["cycle"] >= k_step]
    hi, lo = -0.8 * step_ps, -0.2 * step_ps
    pts = []
    for r in after:
        x = r["err_ps"] - trip_ps
        if x > lo:
            break
        if x >= hi:
            pts.append((r["cycle"], x))
    slew = None
    if len(pts) >= 2:
        slew = float(np.polyfit([p[0] for p in pts], [p[1] for p in pts], 1)[0])
    settle = None
    for i, r in enumerate(after):
        if all(abs(x["err_ps"] - trip_ps) <= band_ps for x in after[i:]):
            settle = r["cycle"] - k_step
            break
    return slew, settle, len(pts)


class Plant:
    """The analogue side of the loop for the logic's bench, one REF period a call.

    cycle() takes the logic's outputs registered at REF edge k and returns PD and AHI
    as decided at edge k + 1, with the FB rises of the period in seconds from REF
    edge 0. Present PD and AHI from the falling edge after k + 1, so that the logic
    takes them at edge k + 2, as the retiming flops give them.
    """

    # the time constants are the fit's, from the transistor start-up run, unless
    # given
    def __init__(self, fit, seed=1, noise=True, trip_s=0.0, classc_gain=1.0,
                 tau_bias=None, tau_class=None, tau_amp=None):
        self.fit = fit
        self.noise = Noise(fit, seed) if noise else None
        self.trip = trip_s
        self.classc_gain = classc_gain
        self.tau_bias = fit.tau_bias_s if tau_bias is None else tau_bias
        self.tau_class = fit.tau_class_s if tau_class is None else tau_class
        self.tau_amp = fit.tau_amp_s if tau_amp is None else tau_amp
        for name in ("tau_bias", "tau_class", "tau_amp"):
            tau = getattr(self, name)
            if not (math.isfinite(tau) and tau >= 0):
                raise ModelError(f"plant {name} = {tau}")
        self.k = 0
        self.ref_step_s = 0.0          # REF phase step, from the next edge on
        self.dco_offset_hz = 0.0       # frequency jump of the tank
        self.bias = 0.0
        self.classb_state = None       # gate bias between class-C (0) and class-B (1)
        self.amp = 0.0
        self.rstn = 0
        self.cycles = None             # DCO cycles counted since the divider's release
        self.fb_next = None            # DCO cycle count of the next FB rise
        self.fb_last = None            # time of the last FB rise
        self.t_ref = 0.0
        self.phase_noise = 0.0         # accumulated DCO timing noise, s

    def _settle(self, target, state, tau):
        if tau == 0:
            return target
        return target + (state - target) * math.exp(-T_REF / tau)

    def cycle(self, cc, cf, cp, tail, classb, at, rstn, en):
        fit = self.fit
        r, d, j, v = self.noise.draw() if self.noise else (0.0, 0.0, 0.0, 0.0)
        t0 = self.t_ref
        t1 = (self.k + 1) * T_REF + self.ref_step_s + r

        # bias, class and amplitude over the period
        self.bias = self._settle(1.0, self.bias, self.tau_bias) if en else 0.0
        want = 1.0 if classb else 0.0
        if self.classb_state is None:
            self.classb_state = want
        self.classb_state = self._settle(want, self.classb_state, self.tau_class)
        c = self.classb_state
        a_c = self.classc_gain * fit.amplitude(False, tail)
        a_b = fit.amplitude(True, tail)
        target = self.bias * ((1 - c) * a_c + c * a_b)
        # a class-C core does not start from rest
        if c < 0.5 and self.amp < A_OSC:
            target = 0.0
        elif target > 0 and self.amp < A_OSC:
            self.amp = A_OSC
        self.amp = self._settle(target, self.amp, self.tau_amp) if en else 0.0
        running = self.amp >= A_OSC

        # divider release and reset
        if not rstn or not running or not self.rstn:
            self.cycles = self.fb_next = None
        if not rstn:
            self.fb_last = None
        elif running and self.cycles is None:
            self.cycles = 0.0
            self.fb_next = (T_REF + fit.restart_latency_s) * F0
        self.rstn = rstn

        # tank phase over the period, FB rises where the count passes N
        edges = []
        f = 0.0
        if running:
            f = (fit.band_freq(cc, cf) - fit.prop_unit_hz * (cp - CP_MID)
                 + (1 - c) * fit.amp_offset_hz(False, self.amp)
                 + c * fit.amp_offset_hz(True, self.amp) + self.dco_offset_hz)
            self.phase_noise += d
        if self.cycles is not None:
            n1 = self.cycles + (t1 - t0) * f
            while self.fb_next <= n1:
                t = t0 + (self.fb_next - self.cycles) / f + self.phase_noise + j
                edges.append(t)
                self.fb_next += N_DIV
            self.cycles = n1

        if edges:
            self.fb_last = edges[-1]
        # the next rise may come just after edge k + 1
        fb_near = self.fb_last
        if self.cycles is not None:
            t_after = t1 + (self.fb_next - self.cycles) / f + self.phase_noise + j
            if t_after - t1 < T_REF / 2:
                fb_near = t_after
        x = None if fb_near is None else fb_near - t1 - self.trip

        # FB is high for half its period after a rise
        pd = 0
        if x is not None and running:
            half = N_DIV / (2 * f)
            pd = 1 if -half < x + v < 0 else 0
        ahi = 1 if running and self.amp > fit.pd_target_v[at] else 0

        self.k += 1
        self.t_ref = t1
        return pd, ahi, edges


def units(vector):
    """Units on in a thermometer code given as an integer."""
    return bin(int(vector)).count("1")
