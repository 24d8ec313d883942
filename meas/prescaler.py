"""Input cycles per output period of the 4/5 prescaler, and its ring latch delay."""

import argparse
import sys

import numpy as np

from meas.waves import crossings, read_wrdata

MODULI = (4, 5)


def cycles_per_period(clock_edges, out_edges):
    """Input rising edges in each output period, counted between marks half an input cycle from the clock edges.

    An output edge that lands near a clock edge would make a plain count flip between neighbours, so each
    output edge is moved back by its usual phase and on by half a clock period before counting.
    """
    clock_edges = np.asarray(clock_edges, float)
    out_edges = np.asarray(out_edges, float)
    if len(clock_edges) < 2 or len(out_edges) < 2:
        raise ValueError("need two or more clock edges and output edges")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise ValueError("edges must rise in time")
    period = np.median(np.diff(clock_edges))
    # phase from the clock edge before the first output edge: a start-up crossing may sit off the grid
    reference = clock_edges[max(int(np.searchsorted(clock_edges, out_edges[0])) - 1, 0)]
    angle = 2 * np.pi * (out_edges - reference) / period
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)
    marks = out_edges - phase + period / 2
    inside = marks[0] >= clock_edges[0] - period and marks[-1] <= clock_edges[-1] + period
    if not inside:
        raise ValueError("the output edges run outside the clock trace")
    counts = np.searchsorted(clock_edges, marks[1:]) - np.searchsorted(clock_edges, marks[:-1])
    return counts.astype(int)


def modulus_errors(counts):
    """Periods other than 4 or 5, plus neighbouring valid periods with the same modulus."""
    counts = np.asarray(counts, int)
    if len(counts) == 0:
        raise ValueError("no output period")
    valid = np.isin(counts, MODULI)
    repeated = valid[:-1] & valid[1:] & (counts[:-1] == counts[1:])
    return int(np.sum(~valid) + np.sum(repeated))


def latch_delay(clock_rises, out_rises, out_falls):
    """Longest time from a clock rising edge to the next output edge of the latch it opens."""
    clock_rises = np.asarray(clock_rises, float)
    edges = np.sort(np.concatenate([np.asarray(out_rises, float), np.asarray(out_falls, float)]))
    edges = edges[edges > clock_rises[0]]
    if len(edges) == 0:
        raise ValueError("no output edge after the first clock edge")
    opened = clock_rises[np.searchsorted(clock_rises, edges) - 1]
    return float(np.max(edges - opened))


def level(v):
    low, high = float(np.min(v)), float(np.max(v))
    if high - low <= 0:
        raise ValueError("a trace that never moves")
    return (low + high) / 2


def analyse(path, skip=2):
    """Figures of one run: errors, periods and latch_ps, after skipping the first output periods."""
    traces = read_wrdata(path, ["clk", "pout", "mc", "pclkb", "ring_b"])
    t, clk = traces["clk"]
    pout, pclkb, ring_b = traces["pout"][1], traces["pclkb"][1], traces["ring_b"][1]
    out_edges = crossings(t, pout, level(pout), "rise")
    if len(out_edges) < skip + 3:
        raise ValueError(f"{len(out_edges)} rising output edges, too few to skip {skip} periods and check two")
    out_edges = out_edges[skip:]
    counts = cycles_per_period(crossings(t, clk, level(clk), "rise"), out_edges)
    start = out_edges[0]
    half = level(ring_b)
    delay = latch_delay(crossings(t, pclkb, level(pclkb), "rise"),
                        [edge for edge in crossings(t, ring_b, half, "rise") if edge > start],
                        [edge for edge in crossings(t, ring_b, half, "fall") if edge > start])
    return {"errors": modulus_errors(counts), "periods": len(counts), "latch_ps": delay * 1e12}, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.prescaler")
    parser.add_argument("wrdata", help="wrdata file with clk, pout, mc, pclkb, ring_b")
    parser.add_argument("--skip", type=int, default=2, help="output periods left out at the start")
    args = parser.parse_args(argv)
    try:
        figures, counts = analyse(args.wrdata, args.skip)
    except ValueError as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1
    print("cycles per period: " + " ".join(str(count) for count in counts))
    print(f"errors = {figures['errors']}")
    print(f"periods = {figures['periods']}")
    print(f"latch_ps = {figures['latch_ps']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
