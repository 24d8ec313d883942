"""Figures of the behavioural closed loop from its wrdata file."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from meas import loop, waves  # noqa: E402

COLUMNS = ["ref", "error", "code", "gear", "lock", "lol", "early", "sync", "tracking"]
CLOCKS = [f"clocks{bit}" for bit in range(7, -1, -1)]


def samples_at_edges(t, ref, error):
    """Phase error (ps) at each rising reference edge, and the edge times."""
    edges = waves.crossings(t, ref, 0.5, "rise")
    return edges, np.interp(edges, t, error)


def first_rise(t, v, level=0.5):
    return float(waves.crossings(t, v, level, "rise")[0])


def drops_after(t, v, start, level=0.5):
    """Falling crossings of v after start."""
    t, v = waves.check_trace(t, v)
    try:
        falls = waves.crossings(t, v, level, "fall")
    except ValueError:
        return 0
    return int(np.sum(falls > start))


def settling(edges, errors, start, tail=32, tolerance=0.5):
    """Time from start to the first edge after which the sampled error stays within the band of
    the last tail samples widened by tolerance (ps) on each side."""
    edges, errors = np.asarray(edges, float), np.asarray(errors, float)
    after = edges >= start
    if np.sum(after) < tail + 1:
        raise ValueError(f"fewer than {tail + 1} reference edges after {start:g} s")
    low = errors[-tail:].min() - tolerance
    high = errors[-tail:].max() + tolerance
    outside = np.nonzero(after & ((errors < low) | (errors > high)))[0]
    if len(outside) == 0:
        return 0.0
    return float(edges[outside[-1] + 1] - start)


def peak_to_peak(edges, errors, start):
    edges, errors = np.asarray(edges, float), np.asarray(errors, float)
    inside = errors[edges >= start]
    if len(inside) < 2:
        raise ValueError(f"no samples after {start:g} s for a peak-to-peak")
    return float(inside.max() - inside.min())


def check_clocks(path):
    """One rising edge of the logic's clock (the inverted reference) between two reference edges."""
    data = waves.read_wrdata(path, ["ref", *CLOCKS])
    t, ref = data["ref"]
    edges = waves.crossings(t, ref, 0.5, "rise")
    wrong = loop.clock_errors(t, [data[name][1] for name in CLOCKS], edges)
    if wrong:
        at, count = wrong[0]
        raise ValueError(f"the logic saw {count} clock edges in the reference cycle after {at * 1e9:.3f} ns")
    return len(edges) - 1


def figures(path, step_time, tail=32, tolerance=0.5):
    data = waves.read_wrdata(path, COLUMNS)
    t, ref = data["ref"]
    edges, errors = samples_at_edges(t, ref, data["error"][1])
    tracking = first_rise(*data["tracking"])
    start = max(step_time, tracking)
    lock = first_rise(*data["lock"])
    settle = settling(edges, errors, start, tail, tolerance)
    in_lock = max(start + settle, lock)
    return {
        "tracking_ns": tracking * 1e9,
        "lock_ns": lock * 1e9,
        "lock_drops": drops_after(*data["lock"], lock),
        "lol": int(data["lol"][1].max() > 0.5),
        "highest_gear": int(round(data["gear"][1][t > tracking].min())),
        "settle_ns": settle * 1e9,
        "pp_ps": peak_to_peak(edges, errors, in_lock),
        "initial_error_ps": float(errors[edges >= start][0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--step-time", type=float, default=0.0, help="time of the reference step, s")
    parser.add_argument("--prefix", default="")
    parser.add_argument("--tail", type=int, default=32, help="reference cycles at the end that set the band")
    parser.add_argument("--tolerance", type=float, default=0.5, help="band widening, ps")
    parser.add_argument("--clocks", required=True, help="wrdata file of the reference and the logic's clock count")
    arguments = parser.parse_args(argv)
    print(f"{arguments.prefix}clock_cycles = {check_clocks(arguments.clocks)}")
    for name, value in figures(arguments.data, arguments.step_time, arguments.tail, arguments.tolerance).items():
        print(f"{arguments.prefix}{name} = {value:.6g}")


if __name__ == "__main__":
    main()
