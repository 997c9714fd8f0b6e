"""Plants for the logic's bench, from the model's fit."""
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for p in (str(ROOT), str(ROOT / "tb")):
    if p not in sys.path:
        sys.path.insert(0, p)

import make_plant  # noqa: E402
from model.fit import CENTRE_CF, F0, Sweep  # noqa: E402


@dataclasses.dataclass(frozen=True)
class QuickSweep(Sweep):
    """A sweep whose frequency line is fitted once: the plant asks for it every period."""

    def __post_init__(self):
        object.__setattr__(self, "_line", Sweep.freq_line(self))

    def freq_line(self):
        return self._line


@dataclasses.dataclass(frozen=True)
class CappedSweep(QuickSweep):
    """A sweep whose amplitude stops at cap_v, its frequency line kept from the run."""
    cap_v: float = float("inf")

    def amplitude(self, tail):
        return min(self.cap_v, Sweep.amplitude(self, tail))


def _fields(sweep):
    return {f.name: getattr(sweep, f.name) for f in dataclasses.fields(Sweep)}


def quick(fit):
    sweep = {k: v if isinstance(v, QuickSweep) else QuickSweep(**_fields(v))
             for k, v in fit.sweep.items()}
    return dataclasses.replace(fit, sweep=sweep)


def model_fit(plant=make_plant.PLANT):
    """The fit of the plant file that make_plant.py writes from a blocks run at tt."""
    return quick(make_plant.read(plant))


def band_step_hz(fit, cc):
    return float(fit.band_freq(cc, CENTRE_CF) - fit.band_freq(cc + 1, CENTRE_CF))


def variant(fit, offset_hz=0.0, offset_bands=0.0, shift_hz=None, shift_bands=None,
            latency_s=None, div_jitter_s=None, classc_cap_v=None):
    """A copy of fit with the whole tank moved up by offset_hz plus offset_bands band
    steps, class-C shift_hz (or shift_bands band steps) above class-B, another restart
    latency, another divider jitter, or a class-C amplitude that stops at
    classc_cap_v."""
    cc, _, _ = fit.presets()
    step = band_step_hz(fit, cc)
    scale = 1.0 + (offset_hz + offset_bands * step) / F0
    changes = dict(f_cf0_hz=fit.f_cf0_hz * scale, f_cf64_hz=fit.f_cf64_hz * scale)
    if shift_bands is not None:
        shift_hz = shift_bands * step
    if shift_hz is not None:
        b, c = fit.sweep["B"], fit.sweep["C"]
        now = c.freq_line()[0] - b.freq_line()[0]
        moved = dataclasses.replace(b, freq_hz=b.freq_hz + now - shift_hz)
        changes["sweep"] = dict(fit.sweep, B=moved)
        changes["classb_shift_hz"] = -shift_hz
    if classc_cap_v is not None:
        sweep = dict(changes.get("sweep", fit.sweep))
        sweep["C"] = CappedSweep(**_fields(sweep["C"]), cap_v=classc_cap_v)
        changes["sweep"] = sweep
    if latency_s is not None:
        changes["restart_latency_s"] = latency_s
    if div_jitter_s is not None:
        changes["noise"] = dataclasses.replace(fit.require_noise(), div_jitter_s=div_jitter_s)
    out = dataclasses.replace(fit, **changes)
    out = dataclasses.replace(out, fine_step_min_hz=_fine_min(out))
    out.check()
    return quick(out)


def _fine_min(fit):
    steps = [(h - l) / 64 for h, l in zip(fit.f_cf0_hz, fit.f_cf64_hz)
             if h >= 3.12e9 and l <= 3.28e9]
    return float(min(steps))


def tank_hz(fit, cc, classb_state, amp, cf=CENTRE_CF, offset_hz=0.0):
    """The plant's tank at codes cc and cf, CP at the centre, with its gate bias
    between class-C (0) and class-B (1) and its amplitude."""
    c = classb_state
    return (fit.band_freq(cc, cf) + offset_hz + (1 - c) * fit.amp_offset_hz(False, amp)
            + c * fit.amp_offset_hz(True, amp))


def nearest_band(fit, classb_state, amp, offset_hz=0.0):
    """The band whose CF 32 lies nearest 3.2 GHz, and every band's distance from it."""
    err = np.abs(tank_hz(fit, np.arange(64), classb_state, amp, offset_hz=offset_hz) - F0)
    return int(np.argmin(err)), err


def band_slack_hz(fit, cc):
    """How far a band decision may miss the midpoint between two bands: the half-band
    trial's own error (CF 48 against half a band step) plus 2.5 MHz per ns of restart
    latency."""
    half = float(fit.band_freq(cc, CENTRE_CF) - fit.band_freq(cc, CENTRE_CF + 16))
    return abs(half - band_step_hz(fit, cc) / 2) + 2.5e6 * abs(fit.restart_latency_s) * 1e9
