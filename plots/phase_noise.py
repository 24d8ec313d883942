"""DCO phase noise by source at 7.0 GHz from a model bench run's noise budget (an estimate)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402

COLOURS = {"ring": "tab:blue", "dac": "tab:orange", "bias": "tab:green"}


def draw(result, label, out):
    frequency = np.geomspace(1e5, 1e9, 200)
    carrier = result["carrier_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source, parts in result["sources"].items():
        colour = COLOURS.get(source, "black")
        if parts["white"] > 0:
            axes.semilogx(frequency, noise.phase_noise_dbc(frequency, parts["white"], 0.0, carrier), "-",
                          color=colour, label=f"{source} thermal")
        if parts["flicker"] > 0:
            axes.semilogx(frequency, noise.phase_noise_dbc(frequency, 0.0, parts["flicker"], carrier), "--",
                          color=colour, label=f"{source} flicker")
    axes.semilogx(frequency, noise.phase_noise_dbc(frequency, result["white"], result["flicker"], carrier), "k-",
                  linewidth=2, label="total")
    axes.axvspan(1e6, 125e6, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Free-running DCO at {carrier / 1e9:.2f} GHz, estimate\n{label}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", help="noise_budget.json of a model bench run")
    parser.add_argument("--label", required=True, help="the run that made it, for the title")
    parser.add_argument("--out", default=str(ROOT / "doc/figures/phase_noise.png"))
    arguments = parser.parse_args()
    draw(json.loads(Path(arguments.budget).read_text()), arguments.label, arguments.out)


if __name__ == "__main__":
    main()
