"""Divider and swallow counter figures: cycles per period, duty, sync release, skew and mode delay."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import crossings, read_wrdata


def split_code(n):
    """B and A of N = 4B + A with A <= 3."""
    if not 16 <= n <= 63:
        raise ValueError(f"N = {n} is outside 16 to 63")
    return n // 4, n % 4


def edges_in(edges, start, stop):
    """Edges in (start, stop]."""
    edges = np.asarray(edges, float)
    return int(np.sum((edges > start) & (edges <= stop)))


def cycles_per_period(clock_edges, div_rises):
    """Clock rising edges in each div period, one count a pair of consecutive div rises."""
    div_rises = np.asarray(div_rises, float)
    if len(div_rises) < 2:
        raise ValueError("a div period needs two rising edges")
    if len(clock_edges) == 0:
        raise ValueError("no clock edges")
    return np.array([edges_in(clock_edges, a, b) for a, b in zip(div_rises[:-1], div_rises[1:])])


def duty_cycles(div_rises, div_falls):
    """High time over period for each div period that has a fall inside it."""
    div_rises, div_falls = np.asarray(div_rises, float), np.asarray(div_falls, float)
    duties = []
    for a, b in zip(div_rises[:-1], div_rises[1:]):
        inside = div_falls[(div_falls > a) & (div_falls < b)]
        if len(inside) != 1:
            raise ValueError(f"div period at {a:.4g} s has {len(inside)} falling edges")
        duties.append((inside[0] - a) / (b - a))
    if not duties:
        raise ValueError("a duty cycle needs two rising edges")
    return np.array(duties)


# A pout edge this close to the sync release may meet the flops still in reset or already out of it.
RELEASE_APERTURE = 10e-12


def sync_count_ok(pout_edges, release, first_rise, expected):
    """Whether the first div edge after release comes at the expected pout edge.

    A pout edge within RELEASE_APERTURE of the release may count or not, so the count may then be one off
    in the direction of that edge.
    """
    pout_edges = np.asarray(pout_edges, float)
    if len(pout_edges) == 0:
        raise ValueError("no pout edges")
    count = edges_in(pout_edges, release, first_rise)
    nearest = pout_edges[np.argmin(np.abs(pout_edges - release))]
    allowed = {expected}
    if abs(nearest - release) <= RELEASE_APERTURE:
        allowed.add(expected + 1 if nearest > release else expected - 1)
    return count in allowed


def first_after(edges, start):
    """The first edge after start."""
    edges = np.asarray(edges, float)
    later = edges[edges > start]
    if len(later) == 0:
        raise ValueError(f"no edge after {start:.4g} s")
    return float(later[0])


def sampled_high(signal_t, signal_v, level, times):
    """Whether the signal is above level at each of the times."""
    return np.interp(np.asarray(times, float), signal_t, signal_v) > level


def high_cycles_per_period(clock_edges, mode_t, mode_v, level, div_rises):
    """Clock cycles in each div period during which the mode signal is high, sampled at mid-cycle."""
    clock_edges = np.asarray(clock_edges, float)
    if len(clock_edges) < 2:
        raise ValueError("mode sampling needs two clock edges")
    middles = (clock_edges[:-1] + clock_edges[1:]) / 2
    high = sampled_high(mode_t, mode_v, level, middles)
    div_rises = np.asarray(div_rises, float)
    if len(div_rises) < 2:
        raise ValueError("a div period needs two rising edges")
    return np.array([int(np.sum(high[(clock_edges[:-1] >= a) & (clock_edges[:-1] < b)]))
                     for a, b in zip(div_rises[:-1], div_rises[1:])])


def delays_after(clock_edges, signal_edges):
    """For each signal edge, the time since the last clock edge before it."""
    clock_edges = np.asarray(clock_edges, float)
    result = []
    for edge in np.asarray(signal_edges, float):
        before = clock_edges[clock_edges < edge]
        if len(before) == 0:
            raise ValueError(f"signal edge at {edge:.4g} s has no clock edge before it")
        result.append(edge - before[-1])
    if not result:
        raise ValueError("no signal edges")
    return np.array(result)


def skews(true_edges, complement_edges):
    """Each true edge less the nearest complement edge; every true edge needs a partner within 50 ps."""
    complement_edges = np.asarray(complement_edges, float)
    if len(true_edges) == 0 or len(complement_edges) == 0:
        raise ValueError("skew needs edges on both outputs")
    result = []
    for edge in np.asarray(true_edges, float):
        nearest = complement_edges[np.argmin(np.abs(complement_edges - edge))]
        if abs(nearest - edge) > 50e-12:
            raise ValueError(f"edge at {edge:.4g} s has no complementary edge within 50 ps")
        result.append(edge - nearest)
    return np.array(result)


def mode_edges(t, v, level, start):
    """Rising and falling crossings of the mode signal after start."""
    edges = np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")])
    edges = np.sort(edges[edges > start])
    if len(edges) == 0:
        raise ValueError(f"the mode signal does not move after {start:.4g} s")
    return edges


def hold_drift(waves, vdd, start, stop):
    """Largest distance from its rail of div (low), divb (high) and mc (low) between start and stop."""
    if not start < stop:
        raise ValueError("the hold window is empty")
    drift = 0.0
    for name, rail in (("div", 0.0), ("divb", vdd), ("mc", 0.0)):
        t, v = waves[name]
        inside = (t >= start) & (t <= stop)
        if not np.any(inside):
            raise ValueError(f"no {name} points in the hold window")
        drift = max(drift, float(np.max(np.abs(v[inside] - rail))))
    return drift


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, float)
    if len(values) == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


# swallow counter alone: pout from a driver
def swallow_case(path, n, level):
    b, a = split_code(n)
    waves = read_wrdata(path, ["pout", "sync", "mc", "div", "divb"])
    pout = crossings(*waves["pout"], level, "rise")
    release = first_after(crossings(*waves["sync"], level, "fall"), 0.0)
    rises = crossings(*waves["div"], level, "rise")
    rises = rises[rises > release]
    falls = crossings(*waves["div"], level, "fall")
    counts = cycles_per_period(pout, rises)
    swallowed = high_cycles_per_period(pout, *waves["mc"], level, rises)
    synced = sync_count_ok(pout, release, first_after(rises, release), b // 2 + 1)
    mc_edges = mode_edges(*waves["mc"], level, release) if a else []
    return {
        "errors": int(np.sum(counts != b)) + int(np.sum(swallowed != a)) + int(not synced),
        "periods": len(counts),
        "sync_errors": int(not synced),
        "hold_drift_mv": hold_drift(waves, 2 * level, 1e-9, release - 50e-12) * 1e3,
        "mc_delay_ps": float(np.max(delays_after(pout, mc_edges))) * 1e12 if a else None,
        "skew_ps": worst(np.concatenate([skews(rises, crossings(*waves["divb"], level, "fall")),
                                         skews(falls[falls > release], crossings(*waves["divb"], level, "rise"))])) * 1e12,
    }


# whole divider: clk from a driver, pout inside
def divider_case(path, n, level):
    b, a = split_code(n)
    waves = read_wrdata(path, ["clk", "pout", "sync", "mc", "div", "divb"])
    clock = crossings(*waves["clk"], level, "rise")
    pout = crossings(*waves["pout"], level, "rise")
    release = first_after(crossings(*waves["sync"], level, "fall"), 0.0)
    rises = crossings(*waves["div"], level, "rise")
    rises = rises[rises > release]
    falls = crossings(*waves["div"], level, "fall")
    counts = cycles_per_period(clock, rises)
    duties = duty_cycles(rises, falls)
    first_rise = first_after(rises, release)
    synced = sync_count_ok(pout, release, first_rise, b // 2 + 1)
    input_period = float(np.median(np.diff(clock)))
    mc_edges = mode_edges(*waves["mc"], level, release) if a else []
    return {
        "errors": int(np.sum(counts != n)) + int(not synced),
        "periods": len(counts),
        "sync_errors": int(not synced),
        "sync_offset_cycles": (first_rise - release) / input_period - n / 2,
        "duty_min_pct": float(np.min(duties)) * 100,
        "duty_max_pct": float(np.max(duties)) * 100,
        "mc_delay_ps": float(np.max(delays_after(pout, mc_edges))) * 1e12 if a else None,
        "skew_ps": worst(np.concatenate([skews(rises, crossings(*waves["divb"], level, "fall")),
                                         skews(falls[falls > release], crossings(*waves["divb"], level, "rise"))])) * 1e12,
    }


def combine(results):
    """Totals and worst cases over the cases of one run."""
    total = {"errors": sum(r["errors"] for r in results), "periods": sum(r["periods"] for r in results),
             "sync_errors": sum(r["sync_errors"] for r in results)}
    if "hold_drift_mv" in results[0]:
        total["hold_drift_mv"] = max(r["hold_drift_mv"] for r in results)
    delays = [r["mc_delay_ps"] for r in results if r["mc_delay_ps"] is not None]
    if delays:
        total["mc_delay_ps"] = max(delays)
    total["skew_ps"] = worst([r["skew_ps"] for r in results])
    if "duty_min_pct" in results[0]:
        total["duty_min_pct"] = min(r["duty_min_pct"] for r in results)
        total["duty_max_pct"] = max(r["duty_max_pct"] for r in results)
        total["sync_offset_cycles"] = worst([r["sync_offset_cycles"] for r in results])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.divider")
    parser.add_argument("kind", choices=["swallow", "divider"])
    parser.add_argument("ratios", type=int, nargs="+", help="N of each case; the deck writes KIND_N.txt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd) or args.vdd <= 0:
        print("no supply voltage: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
        return 1
    measure = swallow_case if args.kind == "swallow" else divider_case
    results = []
    for n in args.ratios:
        try:
            result = measure(Path(args.folder) / f"{args.kind}_{n}.txt", n, args.vdd / 2)
        except ValueError as error:
            print(f"{args.kind} N = {n}: {error}", file=sys.stderr)
            return 1
        print(f"* N = {n}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items() if value is not None))
        results.append(result)
    for key, value in combine(results).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
