"""Lock transient of the transistor loop: phase error, gear and lock from a loop bench's loop.data."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import loop, waves  # noqa: E402



def column_names(path):
    """Vector names from the wrdata header, as the loop bench reads them."""
    words = Path(path).read_text().split("\n", 1)[0].split()
    if not words or words[0] != "time":
        raise SystemExit(f"{path}: no wr_vecnames header")
    return ["supply" if word.endswith("#branch") else re.sub(r"^v\((?:xtop\.)?(.*)\)$", r"\1", word) for word in words[1:]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="loop.data of a loop bench run")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--title", default="tileclock closed loop on transistors, tt, N = 28, 7.0 GHz")
    parser.add_argument("--out", default="doc/figures/lock_transient.png")
    arguments = parser.parse_args()

    data = waves.read_wrdata(arguments.data, column_names(arguments.data))
    half = arguments.vdd / 2
    t_divider, div = data["div"]
    divider = waves.crossings(t_divider, div - data["divb"][1], 0.0, "rise")
    times, errors = loop.phase_errors(waves.crossings(*data["ref_pd"], half, "rise"), divider)
    t, lock = data["lock"]
    gear = sum((data[f"gear{bit}"][1] > half).astype(int) << bit for bit in range(3))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[2, 1])
    top.plot(times * 1e9, errors * 1e12, ".-", markersize=2, linewidth=0.6)
    top.set_ylabel("phase error (ps)\ndiv/divb crossing late")
    top.grid(alpha=0.3)
    top.set_title(arguments.title, fontsize=9)
    bottom.step(t * 1e9, gear, where="post", label="gear (5 = low)", linewidth=0.8)
    bottom.step(t * 1e9, np.where(lock > half, 1, 0), where="post", label="lock", linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
