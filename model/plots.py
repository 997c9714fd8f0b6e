"""Phase noise at the tank by source, from a blocks run folder."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ModelError, linear  # noqa: E402
from .fit import CornerFit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = dict(dco="DCO (1 - H)", sd="fine sigma-delta (1 - H)", ref="reference x N^2 (H)",
              div="dividers (H)", pd="detector noise (H)", bb="bang-bang quantisation (H)")


def draw(fit, path):
    f = linear.grid(per_decade=50)
    pn = linear.phase_noise(fit, f)
    jit, _ = linear.jitter(fit)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for k in linear.SOURCES:
        ax.semilogx(f, 10 * np.log10(pn[k]), lw=1, label=LABELS[k])
    ax.semilogx(f, 10 * np.log10(pn["total"]), "k", lw=2, label="total")
    ax.semilogx(f, linear.dco_dbc(fit, f), "k:", lw=1, label="DCO free-running")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset from 3.2 GHz (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"HAWTC phase noise at {fit.corner}, model estimate from device noise\n"
                 f"{jit * 1e12:.2f} ps rms from 10 kHz to 50 MHz, low-gear bandwidth "
                 f"{linear.bandwidth(fit) / 1e6:.2f} MHz", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.plots")
    ap.add_argument("folder")
    ap.add_argument("--figs")
    ap.add_argument("--corner")
    ap.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    figs_path = Path(a.figs) if a.figs else folder / "figs.json"
    try:
        if not figs_path.is_file():
            raise ModelError(f"{figs_path} is missing")
        fit = CornerFit.from_run(folder, json.loads(figs_path.read_text()), a.corner)
        out = draw(fit, Path(a.out) / f"phase_noise_{fit.corner}.png")
    except (ModelError, json.JSONDecodeError) as e:
        sys.exit(f"model.plots: {e}")
    print(out)


if __name__ == "__main__":
    main()
