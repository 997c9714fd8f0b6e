"""The model's parameters at one corner, read from the files the blocks bench writes."""
import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ModelError

F_REF = 100e6
N_DIV = 32
F0 = N_DIV * F_REF
CLASSC_TAIL = 40
CLASSB_TAIL = 32
CENTRE_CF = 32
CP_MID = 16
A_OSC = 0.05             # below this differential peak the tank is taken as stopped
AT_CODES = 16

BANDS_COLUMNS = ("band", "f_cf0_ghz", "f_cf64_ghz")
SWEEP_COLUMNS = ("class", "tail", "amp_v", "freq_hz", "itail_ma", "vtail_v",
                 "conduction_deg")
NOISE_KEYS = ("dco_white_c", "dco_flicker_c", "p_dco_mw", "div_jitter_s",
              "bbpd_noise_s", "ref_spur_phase_s")
NOISE_KEYS_CLASSB = ("dco_white_c_classb", "dco_flicker_c_classb")
FIG_KEYS = ("prop_unit_khz", "fine_step_min_khz", "restart_latency_ns",
            "classb_shift_mhz", "amp_classc_v", "bands_tail_code")
# the transistor start-up run's times
STARTUP_KEYS = ("startup_dac_us", "startup_classb_window_us", "startup_classc_us")


def _number(text, where):
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {text!r} is not a number") from None
    return x


def _finite(x, where):
    x = _number(x, where)
    if not math.isfinite(x):
        raise ModelError(f"{where}: {x} is not finite")
    return x


def _table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise ModelError(f"{path}: no rows")
    missing = [c for c in columns if c not in rows[0]]
    if missing:
        raise ModelError(f"{path}: columns {missing} missing")
    for i, r in enumerate(rows):
        if any(r.get(c) in (None, "") for c in columns):
            raise ModelError(f"{path}: row {i + 2} is short")
    return rows


def startup_taus(figs):
    """The plant's bias, class and amplitude time constants in seconds from the
    start-up run's times, each taken as one first-order settling:

    tau_bias = t(DAC within 1 %) / ln 100, from EN;
    tau_amp = t(class-B at 90 %) / ln 10, from the tail's turn-on with the bias
    settled, since the plant's amplitude starts near zero;
    tau_class = t(class-C within 5 %) / ln 20, from the class switch (the later of
    the gate bias's settling into 5 % of its step and the amplitude's into 5 % of
    its final value), the amplitude taken as following the gate bias at once.
    """
    missing = [k for k in STARTUP_KEYS if k not in figs]
    if missing:
        raise ModelError(f"start-up figures {missing} missing")
    t = {k: _finite(figs[k], k) * 1e-6 for k in STARTUP_KEYS}
    for k in ("startup_dac_us", "startup_classb_window_us"):
        if not t[k] > 0:
            raise ModelError(f"{k} = {figs[k]}: a start-up time must be positive")
    if t["startup_classc_us"] < 0:
        raise ModelError(f"startup_classc_us = {figs['startup_classc_us']} is negative")
    return dict(bias=t["startup_dac_us"] / math.log(100),
                amp=t["startup_classb_window_us"] / math.log(10),
                cls=t["startup_classc_us"] / math.log(20))


def read_bands(path):
    """f at CF 0 and CF 64 for the 64 coarse bands (class-C, CP 16), in Hz."""
    rows = _table(path, BANDS_COLUMNS)
    if len(rows) != 64:
        raise ModelError(f"{path}: {len(rows)} bands, 64 expected")
    hi, lo = np.full(64, np.nan), np.full(64, np.nan)
    for r in rows:
        k = int(_finite(r["band"], f"{path} band"))
        if not 0 <= k < 64 or not np.isnan(hi[k]):
            raise ModelError(f"{path}: band {k} out of range or repeated")
        hi[k] = 1e9 * _finite(r["f_cf0_ghz"], f"{path} band {k}")
        lo[k] = 1e9 * _finite(r["f_cf64_ghz"], f"{path} band {k}")
    if np.any(lo <= 0) or np.any(hi <= lo):
        raise ModelError(f"{path}: a band whose frequency does not fall with CF")
    if hi[0] <= hi[63]:
        raise ModelError(f"{path}: frequency does not fall with CC")
    return hi, lo


@dataclass(frozen=True)
class Sweep:
    """Amplitude and frequency of one class against tail code, at the centre codes."""
    tail: np.ndarray
    amp_v: np.ndarray
    freq_hz: np.ndarray
    itail_ma: np.ndarray
    vtail_v: np.ndarray
    conduction_deg: np.ndarray

    def amplitude(self, tail):
        # no oscillation at tail code 0
        t = np.concatenate(([0.0], self.tail))
        a = np.concatenate(([0.0], self.amp_v))
        return float(np.interp(tail, t, a))

    def freq_line(self):
        """Least-squares line freq = f_at_zero + slope x amp over the running points."""
        m = self.amp_v >= A_OSC
        slope, offset = np.polyfit(self.amp_v[m], self.freq_hz[m], 1)
        return float(offset), float(slope)


def read_sweep(path):
    rows = _table(path, SWEEP_COLUMNS)
    out = {}
    for cls in ("B", "C"):
        mine = [r for r in rows if r["class"].strip().upper() == cls]
        cols = {c: [] for c in SWEEP_COLUMNS[1:]}
        for r in mine:
            where = f"{path} class {cls} tail {r['tail']}"
            tail = _finite(r["tail"], where)
            amp = _finite(r["amp_v"], where)
            if not 0 <= tail <= 63 or amp < 0:
                raise ModelError(f"{where}: tail or amplitude out of range")
            # a stopped tank has no frequency, but its other columns must parse
            freq = _number(r["freq_hz"], where)
            if amp >= A_OSC and not (math.isfinite(freq) and freq > 0):
                raise ModelError(f"{where}: amplitude {amp} V without a frequency")
            cols["tail"].append(tail)
            cols["amp_v"].append(amp)
            cols["freq_hz"].append(freq)
            for c in ("itail_ma", "vtail_v", "conduction_deg"):
                cols[c].append(_number(r[c], where))
        running = sum(a >= A_OSC for a in cols["amp_v"])
        if running < 3:
            raise ModelError(f"{path}: class {cls} has {running} running points, "
                             f"3 needed")
        order = np.argsort(cols["tail"])
        arr = {c: np.asarray(v, dtype=float)[order] for c, v in cols.items()}
        if np.any(np.diff(arr["tail"]) <= 0):
            raise ModelError(f"{path}: class {cls} repeats a tail code")
        out[cls] = Sweep(**arr)
    return out


@dataclass(frozen=True)
class NoiseFit:
    """Device noise of the loop's blocks at the corner.

    The DCO gives L(df) = 10 log10(dco_white_c / df^2 + dco_flicker_c / df^3) dBc/Hz
    at F0. The divider and detector jitters are rms and white from one REF edge to
    the next. ref_spur_phase_s is the peak at f_ref of the timing disturbance that
    every REF edge leaves on the tank, in seconds.
    """
    dco_white_c: float
    dco_flicker_c: float
    p_dco_mw: float
    div_jitter_s: float
    bbpd_noise_s: float
    ref_spur_phase_s: float
    dco_white_c_classb: float | None = None
    dco_flicker_c_classb: float | None = None

    def dco(self, classb=False):
        if not classb:
            return self.dco_white_c, self.dco_flicker_c
        if self.dco_white_c_classb is None or self.dco_flicker_c_classb is None:
            raise ModelError(f"noise.json gives no class-B DCO noise "
                             f"({', '.join(NOISE_KEYS_CLASSB)})")
        return self.dco_white_c_classb, self.dco_flicker_c_classb


def read_noise(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: {e}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not an object")
    missing = [k for k in NOISE_KEYS if k not in data]
    if missing:
        raise ModelError(f"{path}: keys {missing} missing")
    vals = {k: _finite(data[k], f"{path} {k}") for k in NOISE_KEYS}
    for k in NOISE_KEYS_CLASSB:
        if k in data:
            vals[k] = _finite(data[k], f"{path} {k}")
    for k, v in vals.items():
        if v < 0 or (v == 0 and k in ("dco_white_c", "dco_white_c_classb", "p_dco_mw")):
            raise ModelError(f"{path}: {k} = {v} out of range")
    return NoiseFit(**vals)


@dataclass(frozen=True)
class CornerFit:
    corner: str
    f_cf0_hz: np.ndarray
    f_cf64_hz: np.ndarray
    sweep: dict
    prop_unit_hz: float
    fine_step_min_hz: float
    restart_latency_s: float
    classb_shift_hz: float
    amp_classc_v: float
    bands_tail: int
    pd_target_v: tuple
    tau_bias_s: float
    tau_class_s: float
    tau_amp_s: float
    noise: NoiseFit | None = None
    figs: dict = field(default_factory=dict)

    @classmethod
    def from_run(cls, folder, figs, corner=None):
        """The fit from a blocks run folder (dco/bands.csv, dco/amp_sweep.csv and,
        when there, noise/noise.json) and the bench's figures, the start-up run's
        among them."""
        folder = Path(folder)
        missing = [k for k in FIG_KEYS if k not in figs]
        if missing:
            raise ModelError(f"figures {missing} missing")
        f = {k: _finite(figs[k], k) for k in FIG_KEYS}
        tau = startup_taus(figs)
        hi, lo = read_bands(folder / "dco" / "bands.csv")
        sweep = read_sweep(folder / "dco" / "amp_sweep.csv")
        noise_path = folder / "noise" / "noise.json"
        noise = read_noise(noise_path) if noise_path.exists() else None
        if "pd_target_v" in figs:
            target = tuple(_finite(x, "pd_target_v") for x in figs["pd_target_v"])
            if len(target) != AT_CODES:
                raise ModelError(f"pd_target_v has {len(target)} codes, 16 expected")
        else:
            target = tuple(0.50 + 0.05 * k for k in range(AT_CODES))
        fit = cls(corner=corner or folder.name, f_cf0_hz=hi, f_cf64_hz=lo, sweep=sweep,
                  prop_unit_hz=1e3 * f["prop_unit_khz"],
                  fine_step_min_hz=1e3 * f["fine_step_min_khz"],
                  restart_latency_s=1e-9 * f["restart_latency_ns"],
                  classb_shift_hz=1e6 * f["classb_shift_mhz"],
                  amp_classc_v=f["amp_classc_v"], bands_tail=int(f["bands_tail_code"]),
                  pd_target_v=target, tau_bias_s=tau["bias"],
                  tau_class_s=tau["cls"], tau_amp_s=tau["amp"], noise=noise,
                  figs=dict(figs))
        fit.check()
        return fit

    def check(self):
        if not self.prop_unit_hz > 0:
            raise ModelError(f"proportional unit {self.prop_unit_hz} Hz: frequency must "
                             f"fall as CP units turn on")
        # the bench's smallest step comes from the same band table
        steps = [(h - l) / 64 for h, l in zip(self.f_cf0_hz, self.f_cf64_hz)
                 if h >= 3.12e9 and l <= 3.28e9]
        if not steps:
            raise ModelError("no band reaches 3.12 to 3.28 GHz")
        if abs(min(steps) - self.fine_step_min_hz) > 2e3:
            raise ModelError(f"bands.csv gives a smallest fine step of "
                             f"{min(steps) / 1e3:.1f} kHz, the bench "
                             f"{self.fine_step_min_hz / 1e3:.1f} kHz: not the same run")
        if not 0 < self.bands_tail < 64:
            raise ModelError(f"band table at tail code {self.bands_tail}")
        if not abs(self.restart_latency_s) < 0.5 / F_REF:
            raise ModelError(f"restart latency {self.restart_latency_s} s out of range")
        for name in ("tau_bias_s", "tau_class_s", "tau_amp_s"):
            tau = getattr(self, name)
            if not (math.isfinite(tau) and tau >= 0):
                raise ModelError(f"start-up time constant {name} = {tau}")

    def require_noise(self):
        if self.noise is None:
            raise ModelError(f"{self.corner}: noise/noise.json is missing, no noise "
                             f"figure can be given")
        return self.noise

    # tuning

    def band_freq(self, cc, cf):
        """Frequency at coarse code cc and cf fine units on (class-C at the band
        table's tail code, CP 16): 1/f^2 is linear in the fine bank's capacitance."""
        cc = np.asarray(cc, dtype=int)
        u0 = 1.0 / self.f_cf0_hz[cc] ** 2
        u64 = 1.0 / self.f_cf64_hz[cc] ** 2
        return 1.0 / np.sqrt(u0 + (u64 - u0) * np.asarray(cf, dtype=float) / 64.0)

    def amplitude(self, classb, tail):
        return self.sweep["B" if classb else "C"].amplitude(tail)

    @property
    def amp0_v(self):
        return self.amplitude(False, self.bands_tail)

    @property
    def k_a_hz_per_v(self):
        return self.sweep["C"].freq_line()[1]

    def amp_offset_hz(self, classb, amp):
        """Frequency against the band table for a tank at amplitude amp in its class."""
        f_c, k_c = self.sweep["C"].freq_line()
        f_x, k_x = self.sweep["B" if classb else "C"].freq_line()
        return (f_x + k_x * amp) - (f_c + k_c * self.amp0_v)

    def frequency(self, cc, cf, cp, classb=False, amp=None):
        amp = self.amp0_v if amp is None else amp
        return (self.band_freq(cc, cf) - self.prop_unit_hz * (np.asarray(cp) - CP_MID)
                + self.amp_offset_hz(classb, amp))

    def presets(self, f_target=F0):
        """Coarse code, fine units and 12-bit fraction that put the class-C DCO at
        f_target: the band whose CF 32 is nearest, then the fine position in it."""
        cc = int(np.argmin(np.abs(self.band_freq(np.arange(64), CENTRE_CF) - f_target)))
        u0 = 1.0 / self.f_cf0_hz[cc] ** 2
        u64 = 1.0 / self.f_cf64_hz[cc] ** 2
        x = 64.0 * (1.0 / f_target ** 2 - u0) / (u64 - u0)
        if not 0 <= x < 64:
            raise ModelError(f"band {cc} does not reach {f_target / 1e9:.4f} GHz")
        cfi = int(math.floor(x))
        cff = min(4095, int(round((x - cfi) * 4096)))
        return cc, cfi, cff

    def fine_step_hz(self, f_target=F0):
        """Fine unit at the locked band and code."""
        cc, cfi, _ = self.presets(f_target)
        return float(self.band_freq(cc, cfi) - self.band_freq(cc, cfi + 1))

    def summary(self):
        cc, cfi, cff = self.presets()

        def freq_at(cls, tail):
            sw = self.sweep[cls]
            m = sw.amp_v >= A_OSC
            return float(np.interp(tail, sw.tail[m], sw.freq_hz[m]))

        shift = freq_at("B", CLASSB_TAIL) - freq_at("C", CLASSC_TAIL)
        return dict(
            model_lock_cc=float(cc), model_lock_cf=cfi + cff / 4096,
            model_fine_step_khz=self.fine_step_hz() / 1e3,
            model_k_a_mhz_per_v=self.k_a_hz_per_v / 1e6,
            model_amp0_v=self.amp0_v,
            model_classb_shift_mhz=shift / 1e6,
            model_classb_shift_err_mhz=(shift - self.classb_shift_hz) / 1e6,
            model_amp_err_pct=100 * (self.amplitude(False, CLASSC_TAIL) / self.amp_classc_v
                                     - 1))
