"""Closed-loop figures: lock, phase error, settling, correction, jitter and power."""

import numpy as np

from .waves import average, check_trace, crossings


def lock_events(t, lock, level):
    """Rising and falling crossings of the lock flag; empty arrays where it never moves."""
    t, lock = check_trace(t, lock)
    try:
        rises = crossings(t, lock, level, "rise")
    except ValueError:
        rises = np.array([])
    try:
        falls = crossings(t, lock, level, "fall")
    except ValueError:
        falls = np.array([])
    return rises, falls


def lock_time(t, lock, level, start):
    """Seconds from start to the first assertion of lock."""
    rises, _ = lock_events(t, lock, level)
    # a flag already high says nothing about how long the loop took
    if np.interp(start, t, lock) > level:
        raise ValueError("lock is already asserted at the start")
    later = rises[rises >= start]
    if len(later) == 0:
        raise ValueError("lock never asserts")
    return float(later[0] - start)


def lock_drops(t, lock, level, start):
    """Falls of the lock flag after its first assertion at or after start."""
    first = start + lock_time(t, lock, level, start)
    _, falls = lock_events(t, lock, level)
    return int(np.sum(falls > first))


def phase_errors(reference_edges, divider_edges):
    """Divider edge minus the nearest reference edge, one value a reference edge (positive: divider late)."""
    reference_edges = np.asarray(reference_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    if len(reference_edges) < 2 or len(divider_edges) < 1:
        raise ValueError("phase errors need two reference edges and a divider edge")
    period = float(np.median(np.diff(reference_edges)))
    times, errors = [], []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise ValueError("no divider edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def settling_time(times, errors, step_time, band, tail=32, until=None):
    """Seconds from step_time until the phase error stays within band of its mean over the last tail values
    before until (default: the end)."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if until is not None:
        times, errors = times[times < until], errors[times < until]
    after = times >= step_time
    if np.sum(after) <= tail:
        raise ValueError(f"settling needs more than {tail} phase errors after the step")
    final = np.mean(errors[-tail:])
    outside = np.nonzero(after & (np.abs(errors - final) > band))[0]

    # a step always shows at the next edge, since the loop can't act before it
    if len(outside) == 0:
        raise ValueError("no step in the phase error: it never leaves the band after the step time")
    if outside[-1] >= len(errors) - tail:
        raise ValueError("the phase error has not settled before the last window")
    return float(times[outside[-1] + 1] - step_time)


def time_interval_error(edges):
    """Edge times less the straight line fitted through them (the ideal clock of the same mean period)."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise ValueError("jitter needs three or more edges")
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def jitter_pp(edges):
    error = time_interval_error(edges)
    return float(np.max(error) - np.min(error))


def power(t, current, vdd, start, stop):
    """Mean power drawn from a supply whose branch current is negative while it delivers."""
    drawn = -vdd * average(t, current, start, stop)
    if not drawn > 0:
        raise ValueError(f"the supply delivers {drawn * 1e3:.4g} mW: a load can't feed it")
    return drawn


def interval_means(t, v, edges):
    """Time average of v between consecutive edges."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise ValueError("interval means need two edges")
    return np.array([average(t, v, left, right) for left, right in zip(edges[:-1], edges[1:])])


def correction(late, early, gain, period, frequency):
    """The fine path's correction from two runs aimed late and early, each a pair of phase errors (one a detector
    edge) and mean codes (one an interval between edges). The drift that both runs share cancels in their
    difference, so what is left is the phase moved by the code. Returns the phase each run removed by its own
    code (half the difference), the phase that the code difference predicts at the fitted gain, and the gain
    that the phase changes give, all from the late run's side."""
    (late_errors, late_codes), (early_errors, early_codes) = late, early
    intervals = min(len(late_codes), len(early_codes), len(late_errors) - 1, len(early_errors) - 1)
    if intervals < 2:
        raise ValueError("the correction needs two or more intervals in each run")
    moved = np.diff(np.asarray(late_errors, float)[:intervals + 1]) - np.diff(np.asarray(early_errors, float)[:intervals + 1])
    codes = np.asarray(late_codes, float)[:intervals] - np.asarray(early_codes, float)[:intervals]
    if not np.any(codes):
        raise ValueError("the code is the same in both runs: the logic did not act")

    # a faster DCO shortens the divider period, so the divider's lag shrinks
    per_code = period / frequency
    measured = -np.sum(moved) / 2
    predicted = per_code * gain * np.sum(codes) / 2
    fitted = -np.sum(moved * codes) / np.sum(codes * codes) / per_code
    return float(measured), float(predicted), float(fitted)


def residual(runs, gain, period, frequency, code):
    """Frequency error at code that leaves the phase drift of the runs, each a pair of phase errors and mean codes,
    once the code's own part is taken out."""
    offsets = []
    for errors, codes in runs:
        count = min(len(codes), len(errors) - 1)
        drift = -np.diff(np.asarray(errors, float)[:count + 1]) * frequency / period
        offsets.append(drift - gain * (np.asarray(codes, float)[:count] - code))
    offsets = np.concatenate(offsets)
    if len(offsets) == 0:
        raise ValueError("no interval to fit the residual")
    return float(np.mean(offsets))


def step_lag(edges, step_time, settle):
    """Lag of a frequency step at step_time: the delay that a step at once would need to put the later edges
    where they are. Lines are fitted through the edges before step_time and after step_time + settle."""
    edges = np.asarray(edges, float)
    index = np.arange(len(edges))
    before, after = edges < step_time, edges > step_time + settle
    if np.sum(before) < 8 or np.sum(after) < 8:
        raise ValueError("the lag needs eight edges before the step and eight after it has settled")
    period_before, start_before = np.polyfit(index[before], edges[before], 1)
    period_after, start_after = np.polyfit(index[after], edges[after], 1)
    if abs(period_after - period_before) < 1e-4 * period_before:
        raise ValueError("the code step did not move the frequency")

    # edge number at which the two lines cross, in time, is where an instant step would have been
    crossing = (start_after - start_before) / (period_before - period_after)
    lag = start_before + period_before * crossing - step_time
    return 1 / period_before, 1 / period_after, float(lag)


def decisions(edges, logic_edges, t, early, level, skew=20e-12):
    """The detector's decision for each edge, read just before the logic clock that registers it (True: early)."""
    logic_edges = np.asarray(logic_edges, float)
    result = []
    for edge in np.asarray(edges, float):
        later = logic_edges[logic_edges > edge]
        if len(later) == 0:
            raise ValueError(f"no logic clock after the detector edge at {edge * 1e9:.3f} ns")
        result.append(bool(np.interp(later[0] - skew, t, early) > level))
    return np.array(result)


def clock_counts(t, bits, times, level=0.5):
    """Value of a counter given as bit traces (most significant first) at the given times."""
    value = np.zeros(len(times), dtype=int)
    for trace in bits:
        value = value * 2 + (np.interp(times, t, trace) > level)
    return value


def clock_errors(t, bits, sample_times, level=0.5):
    """Reference cycles in which the logic's clock count did not move by exactly one. The counter wraps."""
    if len(sample_times) < 2:
        raise ValueError("counting logic clocks needs two reference edges")
    counts = clock_counts(t, bits, sample_times, level)
    steps = np.diff(counts) % (1 << len(bits))
    return [(float(sample_times[index]), int(step)) for index, step in enumerate(steps) if step != 1]


# model against the loop

def agree_series(text):
    """The model bench's agree case: first phase error, the phase error at every reference edge, the stepped edge
    and the first lock (negative: none), all in seconds."""
    edges, errors, first, ends = [], [], None, None
    for line in text.splitlines():
        if not line.startswith("agree "):
            continue
        pairs = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
        try:
            if set(pairs) == {"first_ps"}:
                first = float(pairs["first_ps"]) * 1e-12
            elif set(pairs) == {"edge_ps", "error_ps"}:
                edges.append(float(pairs["edge_ps"]) * 1e-12)
                errors.append(float(pairs["error_ps"]) * 1e-12)
            elif set(pairs) == {"step_ps", "lock_ps"}:
                ends = (float(pairs["step_ps"]) * 1e-12, float(pairs["lock_ps"]) * 1e-12)
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"garbled agree line: {line!r}") from None
    if first is None or ends is None or len(edges) < 2:
        raise ValueError("the agree case printed no first error, no end line or too few edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the agree case's reference edges do not rise")
    return {"first": first, "times": np.array(edges), "errors": np.array(errors), "step": ends[0], "lock": ends[1]}


def model_settling(series, period, band, clocks=8):
    """Settling time of the model's series as the loop bench measures its own: from the stepped edge, within band
    of the mean before the second step, which comes on the reference edge half a period after the logic clock
    that is clocks after the first lock."""
    if series["lock"] < 0:
        raise ValueError("the model never locked")
    until = series["lock"] + (clocks + 0.25) * period
    if until > series["times"][-1]:
        raise ValueError("the model's run ended before its second step")
    return settling_time(series["times"], series["errors"], series["step"], band, until=until)


def agreement(model, loop):
    """Model against loop as a percentage of the loop's figure."""
    if model is None or loop is None or not np.isfinite(model) or not np.isfinite(loop) or model <= 0 or loop <= 0:
        raise ValueError(f"agreement needs two settling times, got model {model} and loop {loop}")
    return float(100 * abs(model - loop) / loop)
