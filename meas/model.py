"""Model bench: block fits from transistor runs, the model's fit file, and the cases' results with their worst."""

import json
import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATIOS = tuple(range(16, 29))
STEPS = tuple((n, n + 1) for n in range(16, 28)) + tuple((n + 1, n) for n in range(16, 28))
FIT_KEYS = ("fine_delay_ps", "fine_tau_ps", "band_delay_ps", "band_tau_ps", "bias_tau_ps", "pout_delay_ps",
            "div_delay_ps", "sync_extra_edges", "detector_offset_ps", "detector_hysteresis_ps", "detector_resolve_ps",
            "carry_step_lsb")


class CaseError(ValueError):
    """A case whose event never came (no lock, no drop): its figure can't be given."""


# transistor runs

def segment_frequency(edges, start, periods, spread=0.01, end=None):
    """Mean frequency of the first periods periods after start; the periods must agree within spread, and
    with end given, they must end before it."""
    edges = np.asarray(edges, float)
    edges = edges[edges > start][:periods + 1]
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} rising edges after {start:.4g} s, {periods + 1} needed")
    if end is not None and edges[-1] >= end:
        raise ValueError(f"the {periods} periods after {start:.4g} s end after {end:.4g} s")
    lengths = np.diff(edges)
    if np.ptp(lengths) > spread * lengths.mean():
        raise ValueError(f"periods after {start:.4g} s spread {lengths.min():.4g} to {lengths.max():.4g} s: not settled")
    return float(periods / (edges[-1] - edges[0]))


def detector_result(clock, cross, early_end, late_end, last_move, vdd):
    """One detector run: lead at the pins, decision, and resolve time from the clock edge to the last move of
    either output (None when neither moved in the test cycle)."""
    said_early = early_end > 0.9 * vdd and late_end < 0.1 * vdd
    said_late = late_end > 0.9 * vdd and early_end < 0.1 * vdd
    if said_early == said_late:
        raise ValueError(f"the detector decided nothing (early {early_end:.3f} V, late {late_end:.3f} V)")
    if last_move is not None and last_move < clock - 20e-12:
        raise ValueError("an output move before the clock edge")
    return {"clock": clock, "cross": cross, "lead": clock - cross, "early": said_early,
            "resolve": None if last_move is None else max(last_move - clock, 0.0)}


def lag_phase(t, step, delay, tau, before, after):
    """DCO cycles since step of a frequency that leaves before at step + delay and settles to after with tau."""
    t = np.asarray(t, float)
    moving = np.maximum(t - step - delay, 0.0)
    held = np.minimum(t - step, delay)
    return before * held + after * moving + (before - after) * tau * (1.0 - np.exp(-moving / tau))


def fit_lag(edges, step, settled_periods=6):
    """(dead time, time constant) in s of the frequency after a code step at step, from rising edges."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or len(edges) < 12 or np.any(np.diff(edges) <= 0):
        raise ValueError("a lag fit needs a dozen rising edges in time order")
    periods = np.diff(edges)
    ends = edges[1:]
    before = periods[ends < step]
    if len(before) < 3:
        raise ValueError("fewer than three periods before the step")
    after = periods[-settled_periods:]
    if edges[-settled_periods - 1] < step or np.ptp(after) > 0.005 * after.mean():
        raise ValueError("the frequency has not settled after the step")
    f_before, f_after = 1.0 / before[-3:].mean(), 1.0 / after.mean()
    if abs(f_after - f_before) < 0.005 * f_before:
        raise ValueError(f"the step moved the frequency by only {100 * (f_after / f_before - 1):.3f} %")
    use = (ends > step - periods.mean()) & (edges[:-1] < edges[-settled_periods - 1])
    starts, stops, measured = edges[:-1][use], ends[use], 1.0 / periods[use]
    best = None
    for delay in np.arange(0.0, 300e-12, 2e-12):
        for tau in np.geomspace(1e-12, 2e-9, 160):
            model = (lag_phase(stops, step, delay, tau, f_before, f_after)
                     - lag_phase(starts, step, delay, tau, f_before, f_after)) / (stops - starts)
            error = float(np.sum((model - measured) ** 2))
            if best is None or error < best[0]:
                best = (error, delay, tau)
    return best[1], best[2]


def fit_start(edges, enable, tolerance=0.01, final_periods=10):
    """Time constant in s of the start-up from the enable at enable: the periods settle within tolerance of the
    final one at enable + ln(1/tolerance) tau."""
    edges = np.asarray(edges, float)
    edges = edges[edges > enable]
    if len(edges) < final_periods + 12:
        raise ValueError(f"{len(edges)} edges after the enable, {final_periods + 12} needed")
    periods = np.diff(edges)
    final = periods[-final_periods:].mean()
    if np.ptp(periods[-final_periods:]) > tolerance * final:
        raise ValueError("the oscillator has not settled by the end of the run")
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    settled = edges[0] if len(outside) == 0 else edges[outside[-1] + 1]
    return float((settled - enable) / math.log(1.0 / tolerance))


def fit_divider(clock, pout, release, div_rise, div_fall, ratio):
    """Delays of pout and div behind the clock edge that starts the pout period, the pout edges from the sync
    release to the first div edge beyond L = floor(B/2), the divider period in clock cycles and the duty."""
    clock, pout = np.asarray(clock, float), np.asarray(pout, float)
    div_rise, div_fall = np.asarray(div_rise, float), np.asarray(div_fall, float)
    after = div_rise[div_rise > release]
    if len(after) < 2:
        raise ValueError(f"{len(after)} div edges after the sync release, two needed")
    counts = [int(np.sum((clock > left) & (clock <= right))) for left, right in zip(after[:-1], after[1:])]
    if any(count != ratio for count in counts):
        raise ValueError(f"divider periods of {counts} clock cycles at N = {ratio}")
    edges = int(np.sum((pout > release) & (pout <= after[0])))
    extra = edges - (ratio // 4) // 2
    if extra not in (1, 2):
        raise ValueError(f"the first div edge came {edges} pout edges after the release")
    pout_delays = []
    for edge in pout[pout > release]:
        earlier = clock[clock < edge]
        if len(earlier):
            pout_delays.append(edge - earlier[-1])
    causes = [float(pout[pout < edge][-1]) for edge in after]
    div_delays = [edge - cause for edge, cause in zip(after, causes)]
    duties = []
    for left, right in zip(after[:-1], after[1:]):
        falls = div_fall[(div_fall > left) & (div_fall < right)]
        if len(falls) != 1:
            raise ValueError(f"{len(falls)} div falls in one period")
        duties.append((falls[0] - left) / (right - left))
    pout_delay = float(np.median(pout_delays))
    return {"pout_delay_ps": pout_delay * 1e12, "div_delay_ps": (pout_delay + float(np.median(div_delays))) * 1e12,
            "sync_extra_edges": extra, "divider_duty_pct": 100 * float(np.mean(duties)),
            "divider_periods": len(counts)}


# fit file

def check_fit(fit):
    """A fit as the model bench writes it: every key, 32 bands of three rising points at fine 0, 512 and 1023."""
    for key in FIT_KEYS + ("surface_hz", "fine_codes", "corner"):
        if key not in fit:
            raise ValueError(f"the fit has no {key}")
    if list(fit["fine_codes"]) != [0, 512, 1023]:
        raise ValueError("the fit's fine codes are not 0, 512 and 1023")
    surface = fit["surface_hz"]
    if sorted(surface, key=int) != [str(band) for band in range(32)]:
        raise ValueError("the fit does not hold bands 0 to 31")
    for band, values in surface.items():
        if len(values) != 3 or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"band {band}: three positive frequencies needed")
        if not values[0] < values[1] < values[2]:
            raise ValueError(f"band {band} does not rise with the fine code")
    for key in FIT_KEYS:
        if not isinstance(fit[key], (int, float)) or not math.isfinite(fit[key]):
            raise ValueError(f"{key} is not a number")
    return fit


def read_fit(path):
    with open(path) as handle:
        return check_fit(json.load(handle))


def fit_text(fit):
    """The fit file that the SystemVerilog models read: one "key value..." line each."""
    check_fit(fit)
    lines = [f"codes {' '.join(str(code) for code in fit['fine_codes'])}"]
    for band in range(32):
        lines.append(f"band {band} " + " ".join(f"{value:.9e}" for value in fit["surface_hz"][str(band)]))
    lines += [f"{key} {float(fit[key]):.6g}" for key in FIT_KEYS]
    return "\n".join(lines) + "\n"


# results of the cases

def _pairs(line, kind):
    """The key=value words after a line's first word, as a dict; each key once."""
    pairs = {}
    for word in line.split()[1:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value or key in pairs:
            raise ValueError(f"garbled {kind}: {line!r}")
        pairs[key] = value
    return pairs


def parse_results(text):
    """Every "result key=value ..." line as a dict, and the sum of the "model_errors = n" lines (one a result)."""
    results, errors = [], []
    for line in text.splitlines():
        if line.startswith("result "):
            pairs = _pairs(line, "result")
            if "case" not in pairs:
                raise ValueError(f"result without a case: {line!r}")
            results.append(pairs)
        elif line.startswith("model_errors"):
            match = re.fullmatch(r"model_errors = (\d+)", line.strip())
            if not match:
                raise ValueError(f"garbled model error count: {line!r}")
            errors.append(int(match.group(1)))
    if len(errors) != len(results):
        raise ValueError(f"{len(results)} results but {len(errors)} model error counts")
    return results, sum(errors)


def _time(result, label):
    value = result.get("ns")
    if value is None:
        raise ValueError(f"{label}: no time")
    if value == "none":
        raise CaseError(f"{label}: never locked ({result.get('reason', 'timeout')})")
    if not re.fullmatch(NUMBER, value) or float(value) < 0:
        raise ValueError(f"{label}: garbled time {value!r}")
    if result.get("held") != "1":
        raise CaseError(f"{label}: locked but did not hold lock with a bounded phase error")
    return float(value)


def _one_each(results, wanted, key, label):
    """{key(result): result} of the results that wanted picks; a key given twice fails, named by label(key)."""
    found = {}
    for result in filter(wanted, results):
        if key(result) in found:
            raise ValueError(f"{label(key(result))} twice")
        found[key(result)] = result
    return found


def _cold_starts(results):
    """{ratio: result} of the cold starts; a ratio given twice fails."""
    return _one_each(results, lambda result: result["case"] == "cold", lambda result: int(result["ratio"]),
                     lambda ratio: f"cold start at N = {ratio}")


def _ratio_steps(results):
    """{(from, to): result} of the one-ratio steps without a KCAL offset; a step given twice fails."""
    return _one_each(results, lambda result: result["case"] == "relock" and result.get("kcal_offset", "0") == "0",
                     lambda result: (int(result["from"]), int(result["to"])),
                     lambda step: f"step {step[0]} to {step[1]}")


def coldstart_worst(results, ratios=RATIOS):
    """(worst lock time in ns, its ratio) over the cold starts, each ratio exactly once."""
    found = {ratio: _time(result, f"cold start at N = {ratio}") for ratio, result in _cold_starts(results).items()}
    missing = [ratio for ratio in ratios if ratio not in found]
    if missing:
        raise ValueError(f"no cold start at N = {missing[0]}")
    worst = max(ratios, key=lambda ratio: found[ratio])
    return found[worst], worst


def relock_worst(results, steps=STEPS):
    """(worst relock time in ns, from, to) over the one-ratio steps without a KCAL offset, each exactly once."""
    found = {step: _time(result, f"step {step[0]} to {step[1]}") for step, result in _ratio_steps(results).items()}
    missing = [step for step in steps if step not in found]
    if missing:
        raise ValueError(f"no step {missing[0][0]} to {missing[0][1]}")
    worst = max(steps, key=lambda step: found[step])
    return (found[worst],) + worst




def walk_steps(start):
    """(from, to) of every step of a walk from start to the far end of the range (28 from 16 to 22, else 16)
    and back, one ratio at a time."""
    if start not in RATIOS:
        raise ValueError(f"a walk from N = {start}, outside {RATIOS[0]} to {RATIOS[-1]}")
    far = RATIOS[-1] if start <= 22 else RATIOS[0]
    way = 1 if far > start else -1
    there = list(range(start, far + way, way))
    path = there + there[-2::-1]
    return list(zip(path[:-1], path[1:]))


def parse_steps(text):
    """Every "step key=value ..." line of a walk as a dict, in order."""
    return [_pairs(line, "step") for line in text.splitlines() if line.startswith("step ")]


def _judged(step, label):
    """Whether a walk step is judged by its time: the fit puts its new frequency inside the guarded fine range of
    the band held before the write (within=1), or the logic takes it without a band jump (jumped=0)."""
    flags = (step.get("within"), step.get("jumped"))
    if any(flag not in ("0", "1") for flag in flags):
        raise ValueError(f"{label} without within and jumped flags")
    return flags != ("0", "1")


def walk_worst(walks):
    """(worst relock time in ns, from, to, steps judged) over the walks, a dict of start ratio to its steps in
    order, each the whole walk. A step is judged when the fit puts its new frequency inside the guarded fine
    range of the band held before the write (within=1) or when the logic takes it without a band jump
    (jumped=0); a judged step that never locked or did not hold is a case error."""
    if not walks:
        raise ValueError("no walk")
    worst = None
    judged = 0
    for start, steps in sorted(walks.items()):
        expected = walk_steps(start)
        found = []
        for step in steps:
            try:
                found.append((int(step["from"]), int(step["to"])))
            except (KeyError, ValueError) as error:
                raise ValueError(f"walk from {start}: a step without its ratios ({step})") from error
        if found != expected:
            stop = next((k for k, pair in enumerate(expected) if k >= len(found) or found[k] != pair), len(found))
            raise CaseError(f"walk from {start}: {len(found)} of {len(expected)} steps, the walk stops or strays at "
                            f"step {stop + 1}")
        for step, (before, after) in zip(steps, expected):
            if not _judged(step, f"walk from {start}: step {before} to {after}"):
                continue
            judged += 1
            time = _time(step, f"walk from {start}, step {before} to {after}")
            if worst is None or time > worst[0]:
                worst = (time, before, after)
    if worst is None:
        raise CaseError("no step of the walks lies within a band")
    return worst + (judged,)


COLD_LIMIT_NS = 2000.0
RELOCK_LIMIT_NS = 500.0


def _miss(result, label, limit):
    """None when a case locked, held and met limit (ns, or no limit with None); else why it missed."""
    try:
        time = _time(result, label)
    except CaseError as error:
        return str(error)
    if limit is not None and time > limit:
        return f"{label}: {time:.0f} ns, over {limit:.0f}"
    return None


def lock_misses(results, walks, ratios=RATIOS, steps=STEPS, walk_starts=(16, 28)):
    """Every case that missed: a cold start over COLD_LIMIT_NS, a one-ratio step without a KCAL offset or a walk
    step within a band (as walk_worst judges it) over RELOCK_LIMIT_NS, and any of them, band jumps included,
    that never locked or did not hold; each step a walk never took counts as a miss. Each cold start, step and
    walk must be there exactly once; anything else fails."""
    cold, relock = _cold_starts(results), _ratio_steps(results)
    if sorted(cold) != sorted(ratios):
        raise ValueError(f"cold starts at {sorted(cold)}, not {list(ratios)}")
    if sorted(relock) != sorted(steps):
        raise ValueError("the one-ratio steps are not each there once")
    if sorted(walks) != sorted(walk_starts):
        raise ValueError(f"walks from {sorted(walks)}, not {list(walk_starts)}")
    misses = [_miss(cold[ratio], f"cold start at N = {ratio}", COLD_LIMIT_NS) for ratio in ratios]
    misses += [_miss(relock[step], f"step {step[0]} to {step[1]}", RELOCK_LIMIT_NS) for step in steps]
    for start in walk_starts:
        expected = walk_steps(start)
        for index, (before, after) in enumerate(expected):
            label = f"walk from {start}, step {before} to {after}"
            if index >= len(walks[start]):
                misses.append(f"{label}: not taken, the walk stopped")
                continue
            step = walks[start][index]
            if (step.get("from"), step.get("to")) != (str(before), str(after)):
                raise ValueError(f"{label}: the walk strays to {step.get('from')} to {step.get('to')}")
            misses.append(_miss(step, label, RELOCK_LIMIT_NS if _judged(step, label) else None))
        if len(walks[start]) > len(expected):
            raise ValueError(f"walk from {start}: {len(walks[start])} steps, {len(expected)} expected")
    return [miss for miss in misses if miss is not None]


def wrong_locks(rows, hold=64, grace=48, limit_ps=1000.0, period_ps=4000.0):
    """(lock assertions, wrong assertions, locks held off frequency) in trace rows of (phase error ps, gear,
    decision, lock). An assertion is a cycle where lock rises (a trace that starts locked counts none there); it is
    wrong when the phase error reaches limit_ps within the hold cycles from it before lock falls, as a loop that
    slips cycles does (the bench's trace reads a wrapped error as period_ps / 2). A lock is held off frequency when
    it is still asserted grace cycles after the phase error reached limit_ps in lock; each stretch of lock counts
    once."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) == 0:
        raise ValueError(f"trace of shape {rows.shape}, rows of four columns needed")
    if not np.all(np.isfinite(rows)):
        raise ValueError("trace holds a value that is not a number")
    if not np.all(np.isin(rows[:, 3], (0.0, 1.0))) or np.any(np.abs(rows[:, 0]) > period_ps / 2):
        raise ValueError("trace holds a lock that is neither 0 nor 1 or an error beyond half a period")
    locked = rows[:, 3] == 1.0
    far = np.abs(rows[:, 0]) >= limit_ps
    rises = np.flatnonzero(locked[1:] & ~locked[:-1]) + 1
    wrong = 0
    for rise in rises:
        stretch = locked[rise:rise + hold]
        end = int(np.argmin(stretch)) if not np.all(stretch) else len(stretch)
        wrong += bool(np.any(far[rise:rise + end]))
    held = 0
    index = 0
    while index < len(rows):
        if locked[index] and far[index]:
            later = index + grace
            if later < len(rows) and np.all(locked[index:later + 1]):
                held += 1
            falls = np.flatnonzero(~locked[index:])
            index = index + int(falls[0]) if falls.size else len(rows)
        index += 1
    return len(rises), wrong, held
