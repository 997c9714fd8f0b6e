#!/usr/bin/env python3
"""Generator of the committed plots in doc/plots, from the last `make loop` and
`make blocks` at tt (build/bench/tt), and the phase noise by source from the last
`make blocks` at the corner of the largest jitter (build/bench/PN_CORNER)."""
import csv
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc/plots"
RUN = ROOT / "build/bench/tt"
# the corner of the largest jitter in the blocks bench
PN_CORNER = os.environ.get("PN_CORNER", "ff_cold")


def rows(path):
    if not path.exists():
        sys.exit(f"make_plots: {path} is missing: run the bench that writes it first")
    with open(path) as fh:
        return list(csv.DictReader(fh))


def lock_transient():
    r = rows(RUN / "loop/loop_record.csv")
    cyc = [int(x["cycle"]) for x in r]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    trip, band = float(r[0]["trip_ps"]), float(r[0]["lock_band_ps"])
    ax[0].plot(cyc, [float(x["phase_err_ps"]) for x in r], "o-", ms=3)
    ax[0].axhspan(trip - band, trip + band, color="0.9")
    ax[0].axhline(trip, color="0.5", lw=0.8)
    ax[0].set_ylabel("FB - REF (ps)")
    ax[1].step(cyc, [int(x["pd"]) for x in r], where="mid")
    ax[1].set_ylabel("PD")
    ax[2].step(cyc, [int(x["cp_units"]) for x in r], where="mid", label="CP units")
    ax[2].step(cyc, [int(x["cf_units"]) for x in r], where="mid", label="CF units")
    ax[2].set_ylabel("units on")
    ax[2].legend(fontsize=7)
    ax[2].set_xlabel("REF cycle (20 ps REF step at cycle 12)")
    fig.suptitle("HAWTC transistor loop at tt (make loop)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "lock_transient_tt.png", dpi=90)


def tuning():
    r = rows(RUN / "dco/bands.csv")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for x in r:
        b = int(x["band"])
        ax.plot([b, b], [float(x["f_cf64_ghz"]), float(x["f_cf0_ghz"])], "-", lw=2)
    ax.axhspan(3.12, 3.28, color="0.9", zorder=0)
    ax.set_xlabel("coarse band CC (fine range CF 64 to 0 as a bar)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("HAWTC DCO tuning at tt, class-C, loop loads on the tank (make blocks)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png", dpi=90)


def phase_noise(corner):
    """Phase noise by source at the corner, from its `make blocks` run folder."""
    sys.path.insert(0, str(ROOT))
    from model import ModelError
    from model.plots import draw
    from model.fit import CornerFit

    run = ROOT / "build/bench" / corner
    figs = run / "figs.json"
    if not figs.exists():
        sys.exit(f"make_plots: {figs} is missing: run `CORNER={corner} make blocks` first")
    try:
        fit = CornerFit.from_run(run, json.loads(figs.read_text()), corner)
        draw(fit, OUT / f"phase_noise_{corner}.png")
    except ModelError as e:
        sys.exit(f"make_plots: {e}")


if __name__ == "__main__":
    lock_transient()
    tuning()
    phase_noise(PN_CORNER)
