"""Detector offset under threshold mismatch (the pd_offset bench)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Pelgrom 1.2 mV um over one fin's gate (2 h_fin + t_fin = 70 nm by 20 nm); n fins give sigma / sqrt(n)
SIGMA_PER_FIN = 0.032
SEEDS = range(1, 33)
RANGE = 2.5e-12
TRIAL = Path(__file__).resolve().parent.parent / "benches" / "frontend" / "pd_offset_trial.sp"
DEVICE = re.compile(r"^(N\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos\S*\s.*?\bnfin=(\d+)", re.IGNORECASE)
FLIP = re.compile(r"^flip\s+([01])\s+(\S+)\s*$", re.MULTILINE)


def subckt_lines(netlist, cell):
    """Line numbers inside .subckt cell ... .ends."""
    lines = netlist.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            return lines, range(start + 1, number)
    raise ValueError(f"no complete .subckt {cell} in the netlist")


def subckt_devices(netlist, cell):
    """(name, nfin) of every transistor of the cell."""
    lines, inside = subckt_lines(netlist, cell)
    found = []
    for number in inside:
        match = DEVICE.match(lines[number].strip())
        if match:
            found.append((match.group(1), int(match.group(2))))
    if not found:
        raise ValueError(f"no transistors in .subckt {cell}")
    return found


def draw_shifts(devices, seed, sigma_per_fin=SIGMA_PER_FIN):
    """Threshold shift in volts for each device, sigma = sigma_per_fin / sqrt(nfin), fixed by the seed."""
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, sigma_per_fin / np.sqrt(nfin))) for name, nfin in devices}


def with_mismatch(netlist, cell, shifts):
    """The netlist with delvtrand set on each transistor of the cell."""
    lines, inside = subckt_lines(netlist, cell)
    lines = list(lines)
    done = set()
    for number in inside:
        match = DEVICE.match(lines[number].strip())
        if match:
            name = match.group(1)
            if name not in shifts:
                raise ValueError(f"no threshold shift for {name}")
            lines[number] = f"{lines[number].rstrip()} delvtrand={shifts[name]:.6e}"
            done.add(name)
    missing = set(shifts) - done
    if missing:
        raise ValueError(f"shifts for devices not in {cell}: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def read_flips(log, limit=RANGE):
    """Flip leads after a last decision of early (1) and late (0); each must lie inside the bisection range."""
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise ValueError(f"simulator error: {line.strip()}")
    flips = {}
    for last, value in FLIP.findall(log):
        if last in flips:
            raise ValueError(f"two flips after last decision {last}")
        flips[last] = float(value)
    if set(flips) != {"0", "1"}:
        raise ValueError("the log lacks a flip after each last decision")
    for last, value in flips.items():
        if not np.isfinite(value) or abs(value) > 0.99 * limit:
            raise ValueError(f"flip {value:g} s after decision {last} is at or beyond the bisection range")
    return flips["1"], flips["0"]


def statistics(offsets):
    """Sigma (sample) and worst magnitude of the offsets."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or len(offsets) < 2:
        raise ValueError("statistics need two or more offsets")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is NaN or infinite")
    return float(np.std(offsets, ddof=1)), float(np.max(np.abs(offsets))), float(np.mean(offsets))


def simulate(header, cells, folder, seed):
    trial = TRIAL.read_text().splitlines()
    cells_path = folder / f"cells_{seed}.spice"
    cells_path.write_text(cells)
    deck = folder / f"offset_{seed}.sp"
    deck.write_text("\n".join([f"{trial[0]}, seed {seed}", f".include {header}", f".include {cells_path}"] + trial[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"offset_{seed}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode} on seed {seed}")
    early_first, late_first = read_flips(log)
    return (early_first + late_first) / 2, early_first - late_first


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise FileNotFoundError(osdi)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    devices = subckt_devices(netlist, "bbpd")
    nominal, nominal_hysteresis = simulate(header, netlist, folder, 0)
    offsets = []
    for seed in SEEDS:
        shifts = draw_shifts(devices, seed)
        offset, _ = simulate(header, with_mismatch(netlist, "bbpd", shifts), folder, seed)
        print(f"seed {seed}: offset {offset * 1e12:.3f} ps", flush=True)
        offsets.append(offset)
    sigma, worst, mean = statistics(offsets)

    print(f"devices = {len(devices)}")
    print(f"seeds = {len(offsets)}")
    print(f"threshold_sigma_one_fin_mv = {SIGMA_PER_FIN * 1e3:.1f}")
    print(f"nominal_ps = {nominal * 1e12:.4f}")
    print(f"nominal_hysteresis_ps = {abs(nominal_hysteresis) * 1e12:.4f}")
    print(f"mean_ps = {mean * 1e12:.4f}")
    print(f"sigma_ps = {sigma * 1e12:.4f}")
    print(f"worst_ps = {worst * 1e12:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["offset"]:
        sys.exit("usage: python3 -m meas.frontend offset")
    main()
