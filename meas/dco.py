"""DCO tuning figures: frequency of a clock trace, the fine-code decoder and the band table."""

import argparse
import csv
import sys

import numpy as np

from meas import waves

BANDS = 32
FINE_MAX = 1023
THERMOMETER_UNITS = 15
BINARY_BITS = 6


def frequency(t, v, level, start, min_edges=6, spread=0.02):
    """Mean frequency from the rising crossings of level after start.

    Raises when fewer than min_edges edges follow start, or when the periods
    differ by more than spread of their mean (the oscillator has not settled).
    """
    t, v = waves.check_trace(t, v)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} lies outside the trace ({t[0]:g} to {t[-1]:g})")
    edges = waves.crossings(t, v, level, "rise")
    edges = edges[edges > start]
    if len(edges) < min_edges:
        raise ValueError(f"{len(edges)} rising edges after {start:g} s, {min_edges} needed")
    period = waves.periods(edges)
    mean = period.mean()
    if (period.max() - period.min()) > spread * mean:
        raise ValueError(f"periods spread {period.min():.4g} to {period.max():.4g} s: not settled")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def settling_time(edges, start, tolerance=0.01, final_periods=10):
    """Time from start to the first edge after which every period stays within tolerance of the final one.

    The final period is the mean of the last final_periods periods; raises when
    the edges are too few to hold that window and one period before it, or when
    the last period before the window is still outside the tolerance.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise in time")
    if len(edges) < final_periods + 2:
        raise ValueError(f"{len(edges)} edges, {final_periods + 2} needed")
    period = np.diff(edges)
    final = period[-final_periods:].mean()
    outside = np.nonzero(np.abs(period - final) > tolerance * final)[0]
    if len(outside) and outside[-1] >= len(period) - final_periods - 1:
        raise ValueError("the period has not settled before the final window")
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if edges[first] < start:
        raise ValueError("the oscillator ran before the start")
    return float(edges[first] - start)


def step_settling(edges, step_at, tolerance=1e-3, before_periods=3):
    """Settling after a code step at step_at: (time to a steady period, frequency before, frequency after).

    The frequency before is the mean of the last before_periods whole periods before step_at; the time is
    settling_time of the edges after step_at. Raises when too few periods precede the step, or when the
    step moved the period by less than twice the tolerance (no step to settle from).
    """
    edges = np.asarray(edges, float)
    before = edges[edges < step_at]
    if len(before) < before_periods + 1:
        raise ValueError(f"{len(before)} edges before the step, {before_periods + 1} needed")
    after = edges[edges > step_at]
    settle = settling_time(after, step_at, tolerance)
    start_period = np.diff(before)[-before_periods:].mean()
    end_period = np.diff(after)[-10:].mean()
    if abs(end_period / start_period - 1) < 2 * tolerance:
        raise ValueError("the step moved the period by less than twice the tolerance")
    return settle, float(1 / start_period), float(1 / end_period)


# Each code of a carry is its own run from a kicked start, read over the same window; the creeps (second half of
# the window against the first) of the three codes must agree within this share of the LSB, or the runs had not
# settled alike. Creeps that differ by half an LSB move a step by about a quarter of one; they differ by up to
# 0.3 LSB at ss and ff.
CARRY_CREEP = 0.5


def carry_step(frequencies, creeps, tolerance=CARRY_CREEP):
    """Frequency step across a thermometer carry, in LSB: f(64k) - f(64k-1) over the binary LSB's step above
    it, f(64k+1) - f(64k). frequencies and creeps hold one value for each of fine 64k-1, 64k and 64k+1, each
    code's mean frequency over the window and its second half's less its first half's. A step above the carry
    that does not rise, creeps that differ by more than tolerance LSB, or anything but three positive finite
    frequencies and three finite creeps fails."""
    frequencies, creeps = list(frequencies), list(creeps)
    if len(frequencies) != 3 or not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value)
                                        and value > 0 for value in frequencies):
        raise ValueError(f"carry frequencies {frequencies!r}: three positive finite frequencies needed")
    if len(creeps) != 3 or not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value)
                                   for value in creeps):
        raise ValueError(f"carry creeps {creeps!r}: three finite values needed")
    below, above, next_up = frequencies
    lsb = next_up - above
    if not lsb > 0:
        raise ValueError(f"the step above the carry does not rise ({lsb / 1e6:+.4f} MHz)")
    if max(creeps) - min(creeps) > tolerance * lsb:
        raise ValueError(f"the frequency crept by {', '.join(f'{value / 1e6:+.3f}' for value in creeps)} MHz over "
                         f"the window at the three codes: they differ by more than {tolerance} LSB")
    return float((above - below) / lsb)


def carry_worst(steps):
    """(lowest step in LSB, band, fine code above the carry) over {(band, code): step}; empty or non-finite
    input fails."""
    if not steps:
        raise ValueError("no carries measured")
    for key, value in steps.items():
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"carry {key}: step {value!r}")
    band, code = min(steps, key=lambda key: (steps[key], key))
    return steps[(band, code)], band, code


def fine_pins(code):
    """Levels of fine_t_n14..0 and fine_b_n5..0 (active low) for a 10-bit fine code."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= FINE_MAX:
        raise ValueError(f"fine code {code!r} is not an integer from 0 to {FINE_MAX}")
    units = code >> BINARY_BITS
    binary = code & ((1 << BINARY_BITS) - 1)
    thermometer = [0 if k < units else 1 for k in range(THERMOMETER_UNITS - 1, -1, -1)]
    cells = [0 if (binary >> k) & 1 else 1 for k in range(BINARY_BITS - 1, -1, -1)]
    return thermometer, cells


def band_pins(band):
    """Levels of band_n4..0 for a band code: the complement, so band 31 switches no capacitor in."""
    if not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is not an integer from 0 to {BANDS - 1}")
    return [0 if (band >> k) & 1 else 1 for k in range(4, -1, -1)]


def check_table(table):
    """The table must hold every band at fine 0 and full scale, each a positive finite frequency."""
    for band in range(BANDS):
        for code in (0, FINE_MAX):
            if (band, code) not in table:
                raise ValueError(f"band {band} fine {code} is missing")
            f = table[(band, code)]
            if not (np.isfinite(f) and f > 0):
                raise ValueError(f"band {band} fine {code}: frequency {f!r} is not a positive number")


def fmin(table):
    check_table(table)
    return min(table.values())


def fmax(table):
    check_table(table)
    return max(table.values())


def overlap_pct(table):
    """Worst overlap of adjacent bands as a share of their spacing, in percent.

    100 * (f(b, 1023) - f(b+1, 0)) / (f(b+1, 0) - f(b, 0)); a band that is not
    above the one below it at fine 0 has no spacing, and raises.
    """
    check_table(table)
    worst = None
    for band in range(BANDS - 1):
        low, high = table[(band, 0)], table[(band + 1, 0)]
        spacing = high - low
        if spacing <= 0:
            raise ValueError(f"band {band + 1} is not above band {band} at fine 0")
        share = 100.0 * (table[(band, FINE_MAX)] - high) / spacing
        worst = share if worst is None else min(worst, share)
    return worst


def write_csv(path, rows):
    """rows: (band, code, frequency in Hz, supply current in A)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "f_hz", "idd_a"])
        for band, code, f, current in rows:
            writer.writerow([band, code, f"{f:.6e}", f"{current:.6e}"])


def read_csv(path):
    """{(band, code): frequency in Hz} from a table written by write_csv."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "code", "f_hz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a DCO table (band, code, f_hz)")
        for row in reader:
            key = (int(row["band"]), int(row["code"]))
            if key in table:
                raise ValueError(f"{path}: band {key[0]} fine {key[1]} twice")
            table[key] = float(row["f_hz"])
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


def figures(table):
    return {
        "fmin_ghz": fmin(table) / 1e9,
        "fmax_ghz": fmax(table) / 1e9,
        "overlap_pct": overlap_pct(table),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO range and band overlap from a sweep table")
    parser.add_argument("table", help="CSV written by the dco bench")
    args = parser.parse_args(argv)
    for name, value in figures(read_csv(args.table)).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
