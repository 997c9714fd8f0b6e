"""The `blocks` bench: every leaf block measured at the corner.

Each part's measure() runs its own decks through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and returns its figures; this prints them all as 'name = number'.
A part that fails stops the bench with its message (BenchError): no figure is
printed in place of one that was not measured.
"""
import importlib
import time

from . import common

# Part, and the figures it must give (the locked rows' figures among them).
PARTS = [
    ("dco", ["fmin_ghz", "fmax_ghz", "band_overlap_min_pct", "fine_step_min_khz",
             "fine_step_max_khz", "prop_unit_khz", "classb_shift_mhz", "stress_v"]),
    ("clkbias", ["duty_err_pct"]),
    ("divider", ["restart_latency_ns"]),
    ("detectors", ["ahi_setup_ns"]),
]


def main():
    t_start = time.time()
    for name, need in PARTS:
        t0 = time.time()
        mod = importlib.import_module(f"hawtcbench.{name}")
        figs = mod.measure()
        missing = [k for k in need if k not in figs]
        if missing:
            raise common.BenchError(f"part {name} gave no {missing}")
        for k, v in figs.items():
            common.say(k, v)
        common.say(f"time_{name}_s", time.time() - t0)
    common.say("time_total_s", time.time() - t_start)
