"""Self-checking logic bench: the logic's loops closed around the real-number models at the committed typical
fit (tests/cases/model_fit_tt.json), the gear and lock cases again at the slow and fast fits, and the step cases
at each fit with its fine step cut to 0.5 MHz at 7 GHz. Each case prints PASS or FAIL; a failed case stays listed."""

import argparse
import importlib.util
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from meas import model  # noqa: E402

FIT = ROOT / "tests/cases/model_fit_tt.json"
CORNER_FITS = {corner: ROOT / f"tests/cases/model_fit_{corner}.json" for corner in ("tt", "ss", "ff")}
BUDGETS = {corner: ROOT / f"tests/cases/noise_budget_{corner}.json" for corner in ("tt", "ss", "ff")}
MODEL_RUN = ROOT / "benches/model/run.py"
MODEL_BENCH = ROOT / "benches/model/model_bench.sv"
FCOUNT_BENCH = ROOT / "benches/logic/fcount_bench.sv"
MODELS = ["model/dco_model.sv", "model/divider_model.sv", "model/detector_model.sv"]
REFERENCE = 250e6
GUARD = 32
DROP_CYCLES = 36  # a 1 % step drops lock within this many cycles
FINE_STEP = 0.5e6  # the next DCO's fine step at 7 GHz
COLD_NS = 2000.0  # 500 reference cycles
COLD_BUDGET_NS = 1600.0  # 400 cycles, the budget of every cold start
SECONDS = 120
NOISE_CYCLES = 1024
NOISE_LIMIT_PS = 1000.0  # a phase error this large in lock is a loop that slips cycles
NOISE_GRACE = 48  # cycles that lock may stay after that, three windows and their count's read-out


# the fitted surface, as the DCO model evaluates it

def frequency(fit, band, code):
    codes = fit["fine_codes"]
    values = fit["surface_hz"][str(band)]
    total = 0.0
    for k in range(3):
        weight = 1.0
        for j in range(3):
            if j != k:
                weight *= (code - codes[j]) / (codes[k] - codes[j])
        total += weight * values[k]
    return total


def reachable(fit, ratio):
    """A band holds N x 250 MHz inside its fine range less the guard band."""
    target = ratio * REFERENCE
    return any(frequency(fit, band, GUARD) <= target <= frequency(fit, band, 1023 - GUARD) for band in range(32))


def band_for(fit, target, code):
    """The band whose frequency at code lies nearest the target."""
    return min(range(32), key=lambda band: abs(math.log(frequency(fit, band, code) / target)))


def placed(fit, ratio, code):
    """(band, scale) that put N x 250 MHz exactly at the fine code in that band."""
    target = ratio * REFERENCE
    band = band_for(fit, target, code)
    return band, target / frequency(fit, band, code)


def fine_step_variant(fit, step=FINE_STEP, carrier=7.0e9):
    """A copy of the fit whose fine step is step at the carrier (every band's fine range the same share of f)."""
    return variant(fit, step * 1023 / (carrier - step * 511.5))


def variant(fit, fine_range=None, spacing=1.0):
    """A copy of the fit with each band's fine range set to fine_range (share of f at fine 0) and the band spacing
    stretched by spacing (in log frequency, about band 16)."""
    out = json.loads(json.dumps(fit))
    middle = fit["surface_hz"]["16"][0]
    for band in range(32):
        values = fit["surface_hz"][str(band)]
        base = middle * (values[0] / middle) ** spacing
        span = values[2] / values[0] - 1
        share = (fine_range / span) if fine_range else 1.0
        out["surface_hz"][str(band)] = [base * (1 + (value / values[0] - 1) * share) for value in values]
    return model.check_fit(out)


# runs

class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.fits = {}
        self.model_vvp = self.compile("model_bench", [*sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")),
                                                       *(str(ROOT / path) for path in MODELS), str(MODEL_BENCH)])
        self.fcount_vvp = self.compile("fcount_bench", [str(ROOT / "rtl/fcount.sv"), str(FCOUNT_BENCH)])

    def compile(self, top, sources):
        vvp = self.folder / f"{top}.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Wno-sensitivity-entire-vector", "-s", top,
                               "-I", str(ROOT / "model"), "-o", str(vvp), *sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog {top} failed:\n{done.stdout}{done.stderr}")
        return vvp

    def fit_file(self, name, fit):
        if name not in self.fits:
            path = self.folder / f"fit_{name}.txt"
            path.write_text(model.fit_text(fit))
            self.fits[name] = path
        return self.fits[name]

    def run(self, label, vvp, plusargs):
        """The one result of a run; a crash, a model assertion or a time-out stops the bench."""
        log = self.folder / f"{label}.log"
        try:
            done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, timeout=SECONDS)
        except subprocess.TimeoutExpired as error:
            raise RuntimeError(f"{label}: Icarus ran past {SECONDS} s") from error
        log.write_text(done.stdout + done.stderr)
        problems = [line for line in done.stdout.splitlines() if line.startswith("model error")]
        if done.returncode != 0 or problems or "VVP ERROR" in done.stdout + done.stderr:
            raise RuntimeError(f"{label}: {(problems or ['Icarus exit ' + str(done.returncode)])[0]} (see {log})")
        results, errors = model.parse_results(done.stdout)
        if len(results) != 1 or errors:
            raise RuntimeError(f"{label}: {len(results)} results and {errors} model errors (see {log})")
        return Result(results[0])

    def loop(self, label, fit_name, fit, case, **arguments):
        plusargs = [f"+fit={self.fit_file(fit_name, fit)}", f"+case={case}"]
        plusargs += [f"+{key}={value}" for key, value in arguments.items()]
        return self.run(label, self.model_vvp, plusargs)


def locked(result, limit=COLD_NS):
    return result.get("ns", "none") != "none" and float(result["ns"]) <= limit and result.get("held") == "1"


class Result(dict):
    """A case's result; a key that a short result (no lock before the step) lacks reads "none"."""

    def __missing__(self, key):
        return "none"


def number(result, key):
    """The value as a number, NaN when the case gave none, so that every comparison with it fails."""
    try:
        return float(result[key])
    except ValueError:
        return math.nan


class Cases:
    def __init__(self, bench, fit):
        self.bench, self.fit = bench, fit
        self.cases = self.failures = 0

    def judge(self, name, passed, detail):
        self.cases += 1
        self.failures += not passed
        print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}")

    def loop(self, label, case, fit_name="tt", fit=None, **arguments):
        return self.bench.loop(label, fit_name, fit or self.fit, case, **arguments)


def fitted_ratios(fit):
    ratios = [ratio for ratio in model.RATIOS if reachable(fit, ratio)]
    if not ratios:
        raise RuntimeError(f"the {fit['corner']} fit reaches no ratio from 16 to 28")
    return ratios


def corner_names(corner):
    """(fit name, label prefix, case suffix) of a case at a corner's fit; None is the bench's own fit, and a name
    ending in _fine05 is that corner's fit at 0.5 MHz a step."""
    if corner is None:
        return "tt", "", ""
    if corner.endswith("_fine05"):
        return f"corner_{corner}", f"{corner}_", f", {corner[:-7]} fit at {FINE_STEP / 1e6:.1f} MHz a step"
    return f"corner_{corner}", f"{corner}_", f", {corner} fit"


def up_shift_case(cases, ratios, middle, corner=None, fit=None):
    """L3: at most one up-shift from the 20 ps step and the largest feed-forward and band-jump residuals."""
    fit_name, prefix, suffix = corner_names(corner)
    shifts = []
    result = cases.loop(f"{prefix}l3_step20", "refstep", fit_name, fit, ratio=middle, step_ps=20)
    shifts.append(("20 ps step", result))
    for start, end in ((ratios[0], ratios[0] + 1), (ratios[-1] - 1, ratios[-1])):
        for offset in (3, -3):
            result = cases.loop(f"{prefix}l3_{start}_{end}_{offset}", "relock", fit_name, fit, ratio=start, to=end,
                                kcal_offset=offset)
            shifts.append((f"{start} to {end}, KCAL {offset:+d}", result))
    counts = [number(result, "up_shifts") for _, result in shifts]
    worst = math.nan if any(math.isnan(count) for count in counts) else max(counts)
    cases.judge(f"L3 up-shifts from the 20 ps step and the feed-forward and jump residuals{suffix}", worst <= 1,
                ", ".join(f"{label}: {result.get('up_shifts')}" for label, result in shifts))


def every_ratio_step_case(cases, ratios, corner, fit):
    """L3 at every ratio: the 20 ps step of either sign takes at most one up-shift."""
    fit_name, prefix, suffix = corner_names(corner)
    shifts, runs = [], []
    for ratio in ratios:
        for step in (20, -20):
            result = cases.loop(f"{prefix}l3_n{ratio}_{step}ps", "refstep", fit_name, fit, ratio=ratio, step_ps=step)
            shifts.append((number(result, "up_shifts"), f"N = {ratio} {step:+d} ps"))
            runs.append((number(result, "longest_run"), f"N = {ratio} {step:+d} ps"))
    misses = [f"{label}: {count:.0f}" for count, label in shifts if not count <= 1]
    most, most_label = max(shifts, key=lambda item: -math.inf if math.isnan(item[0]) else item[0])
    longest, longest_label = max(runs, key=lambda item: -math.inf if math.isnan(item[0]) else item[0])
    detail = (f"most up-shifts {most:.0f} ({most_label}), longest run {longest:.0f} ({longest_label}), "
              f"{len(shifts)} steps")
    cases.judge(f"L3 up-shifts from the 20 ps step at every ratio, both signs{suffix}", not misses,
                detail if not misses else "more than one up-shift at " + ", ".join(misses) + "; " + detail)


def step_cases(cases, middle, corner=None, fit=None):
    """P1: the 20 ps step keeps lock; a 1 % step drops it within DROP_CYCLES."""
    fit_name, prefix, suffix = corner_names(corner)
    result = cases.loop(f"{prefix}p1_step20", "refstep", fit_name, fit, ratio=middle, step_ps=20)
    cases.judge(f"P1 20 ps step keeps lock{suffix}", result["lock_drops"] == "0" and result["lol"] == "0"
                and result["locked"] == "1", f"drops {result['lock_drops']}, lol {result['lol']}, longest run "
                f"{result['longest_run']}")
    result = cases.loop(f"{prefix}p1_step1pct", "freqstep", fit_name, fit, ratio=middle, percent=1)
    drop = number(result, "drop_cycles")
    cases.judge(f"P1 1 % step drops lock within {DROP_CYCLES} cycles{suffix}", 0 < drop <= DROP_CYCLES,
                f"lock dropped after {drop:.0f} cycles" if drop > 0 else "lock never dropped")


def end_ratio_cases(cases, ratios, corner, fit):
    """P1 at both ends of the ratio range and both signs: every 20 ps step keeps lock, also when it meets the limit
    cycle 3 and 7 cycles later at the top ratio, and every 1 % step drops lock within DROP_CYCLES and locks again on
    frequency without a band search."""
    fit_name, prefix, suffix = corner_names(corner)
    ends = (ratios[0], ratios[-1])
    misses, details = [], []
    runs = [(ratio, step, 0) for ratio in ends for step in (20, -20)]
    runs += [(ends[1], step, delay) for delay in (3, 7) for step in (20, -20)]
    for ratio, step, delay in runs:
        later = f" {delay} cycles later" if delay else ""
        result = cases.loop(f"{prefix}p1_n{ratio}_{step}ps_{delay}", "refstep", fit_name, fit, ratio=ratio,
                            step_ps=step, step_delay=delay)
        details.append(f"N = {ratio} {step:+d} ps{later}: run {result['longest_run']}, up-shifts "
                       f"{result['up_shifts']}, drops {result['lock_drops']}")
        if not (result["lock_drops"] == "0" and result["lol"] == "0" and result["locked"] == "1"):
            misses.append(f"N = {ratio} {step:+d} ps{later}")
    cases.judge(f"P1 20 ps steps at N = {ends[0]} and {ends[1]}, both signs, keep lock{suffix}", not misses,
                "; ".join(details) if not misses else "dropped or lost at " + ", ".join(misses) + "; " + "; ".join(details))
    misses, details = [], []
    for ratio in ends:
        for percent in (1, -1):
            result = cases.loop(f"{prefix}p1_n{ratio}_{percent}pct", "freqstep", fit_name, fit, ratio=ratio,
                                percent=percent)
            drop = number(result, "drop_cycles")
            details.append(f"N = {ratio} {percent:+d} %: drop after {result['drop_cycles']}, relock {result['ns']} ns")
            if not (0 < drop <= DROP_CYCLES and locked(result) and number(result, "lol") <= 1 and result["searches"] == "0"):
                misses.append(f"N = {ratio} {percent:+d} %")
    cases.judge(f"P1 1 % steps at N = {ends[0]} and {ends[1]}, both signs, drop lock within {DROP_CYCLES} cycles and lock "
                f"again{suffix}", not misses,
                "; ".join(details) if not misses else "missed at " + ", ".join(misses) + "; " + "; ".join(details))


def cold_start_budget_case(cases, corner_fits):
    """The worst cold start at every ratio and corner fit takes at most COLD_BUDGET_NS, 20 % inside the timeout."""
    worst, misses, details = {}, [], []
    for corner, corner_fit in corner_fits.items():
        fit_name = f"corner_{corner}"
        for ratio in fitted_ratios(corner_fit):
            result = cases.loop(f"budget_{corner}_n{ratio}", "cold", fit_name, corner_fit, ratio=ratio)
            elapsed = number(result, "ns")
            if not (elapsed <= COLD_BUDGET_NS and result["held"] == "1"):
                misses.append(f"{corner} N = {ratio} ({result['ns']} ns)")
            if not math.isnan(elapsed) and elapsed > worst.get(corner, (-math.inf, 0))[0]:
                worst[corner] = (elapsed, ratio)
        details.append(f"{corner} {worst[corner][0] / 4:.0f} cycles at N = {worst[corner][1]}" if corner in worst
                       else f"{corner} no lock")
    cases.judge(f"cold start within {COLD_BUDGET_NS / 4:.0f} cycles at every ratio and corner fit", not misses,
                "worst " + ", ".join(details) + ("" if not misses else "; over at " + ", ".join(misses)))


def wrong_frequency_case(cases, fit, ratios):
    """Q3: a loop held off frequency in the gear above low slips cycles there with balanced windows, and must not
    lock. Lock at the right frequency after a pull-in (held) would pass."""
    misses, details = [], []
    for ratio in (ratios[0], ratios[-1]):
        for error in (2.2, -2.2, 4.0, -4.0):
            band, scale = placed(fit, ratio, 512)
            result = cases.loop(f"wrong_n{ratio}_{error:+.1f}pct", "watch", ratio=ratio,
                                scale=f"{scale * (1 + error / 100):.6f}", override=1, band=band, fine=512, gear=4)
            details.append(f"N = {ratio} {error:+.1f} %: lock {result['ns']}, held {result['held']}, "
                           f"up-shifts {result['up_shifts']}, cal_fail {result['cal_fail']}")
            if result["ns"] != "none" and result["held"] != "1":
                misses.append(f"N = {ratio} {error:+.1f} %")
    cases.judge("Q3 no lock at 2.2 % and 4 % off in the gear above low", not misses,
                "; ".join(details) if not misses else "locked off frequency at " + ", ".join(misses) + "; "
                + "; ".join(details))


def model_run():
    """The model bench's run module, for its seeded noise files."""
    spec = importlib.util.spec_from_file_location("model_bench_run", MODEL_RUN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_case(cases, bench, corner, fit, budget_path):
    """DR1 and Q3 under noise: the model bench's seeded noise at the corner's budget, from lock at N = 16 and 28,
    with the DCO also stepped 2.2 % and -4 % when the noise starts. No lock assertion may be followed by a slip, and
    no lock may stay NOISE_GRACE cycles past one."""
    if not budget_path.is_file():
        cases.judge(f"DR1 no lock at a wrong frequency under the {corner} noise budget", False,
                    f"no noise budget {budget_path.relative_to(ROOT)} (make model-budget-{corner})")
        return
    budget = json.loads(budget_path.read_text())
    if budget.get("corner") != corner:
        raise ValueError(f"{budget_path} holds the budget of corner {budget.get('corner')}")
    noise = model_run()
    fit_name = f"corner_{corner}"
    misses, details = [], []
    for ratio in (16, 28):
        for offset in (0.0, 2.2, -4.0):
            label = f"{corner}_noise_n{ratio}_{offset:+.1f}pct"
            folder = bench.folder / label
            folder.mkdir(exist_ok=True)
            dco_file, detector_file = noise.noise_files(budget, folder, NOISE_CYCLES)
            if offset:
                lines = dco_file.read_text().splitlines()
                dco_file.write_text("\n".join([lines[0], *(f"{float(line) + offset / 100:.6e}" for line in lines[1:])]) + "\n")
            trace = folder / "trace.txt"
            result = bench.loop(label, fit_name, fit, "noise", ratio=ratio, cycles=NOISE_CYCLES, trace=trace,
                                dco_noise=dco_file, detector_noise=detector_file,
                                limit_us=f"{NOISE_CYCLES * 4e-3 + 20:.0f}")
            rows = np.loadtxt(trace, ndmin=2)
            if result["cycles"] != str(NOISE_CYCLES) or rows.shape != (NOISE_CYCLES, 4):
                raise RuntimeError(f"{label}: {rows.shape[0]} trace lines of {NOISE_CYCLES}")
            rises, wrong, held = model.wrong_locks(rows, grace=NOISE_GRACE, limit_ps=NOISE_LIMIT_PS)
            details.append(f"N = {ratio} {offset:+.1f} %: {rises} lock assertions, {wrong} slipping, {held} held "
                           f"through a slip, lock drops {result['lock_drops']}, lol {result['lol']}")
            if wrong or held:
                misses.append(f"N = {ratio} {offset:+.1f} %")
    cases.judge(f"DR1 no lock at a wrong frequency under the {corner} noise budget", not misses,
                "; ".join(details) if not misses else "lock at a wrong frequency at " + ", ".join(misses)
                + "; " + "; ".join(details))


def run_cases(bench, fit, corner_fits):
    cases = Cases(bench, fit)
    ratios = fitted_ratios(fit)
    middle = ratios[len(ratios) // 2]
    print(f"ratios inside the fitted surface: {ratios[0]} to {ratios[-1]} ({len(ratios)}); middle ratio {middle}")

    # DR2: cold start with the real mc sequence, FCOUNT in lock is 16 B +- 1
    for ratio in (17, 19, 27):
        result = cases.loop(f"dr2_n{ratio}", "fcount_lock", ratio=ratio)
        count_ok = locked(result) and abs(number(result, "fcount") - 16 * (ratio // 4)) <= 1
        cases.judge(f"DR2 cold start at N = {ratio}", locked(result) and count_ok,
                    f"lock at {result['ns']} ns, held {result['held']}, FCOUNT {result['fcount']} against {16 * (ratio // 4)}")

    cold_start_budget_case(cases, corner_fits)

    # DR4: the divider's first edge 2 ns off the reference edge
    result = cases.loop("dr4", "cold", ratio=middle, sync_shift_ps=2000)
    started_off = abs(number(result, "first_error_ps")) >= 1500
    cases.judge(f"DR4 first divider edge 2 ns off, N = {middle}", locked(result) and started_off,
                f"lock at {result['ns']} ns, first error {result['first_error_ps']} ps")

    # DR6: the target across one band interval in tenths of the spacing, three surfaces
    for name, surface in (("tt", fit), ("range8", variant(fit, 0.08)), ("spacing125", variant(fit, 0.08, 1.25))):
        target = middle * REFERENCE
        band = band_for(surface, target, 512)
        step = frequency(surface, band + 1 if band < 31 else band, 512) / frequency(surface, band if band < 31 else band - 1, 512)
        misses = []
        for tenth in range(10):
            scale = step ** (tenth / 10 - 0.5)
            result = cases.loop(f"dr6_{name}_{tenth}", "cold", name, surface, ratio=middle, scale=f"{scale:.6f}")
            if not locked(result):
                misses.append(f"{tenth}/10 ({result['ns']} ns, cal_fail {result['cal_fail']})")
        cases.judge(f"DR6 target across a band interval, {name} surface, N = {middle}", not misses,
                    "every tenth locked within 500 cycles" if not misses else "missed " + ", ".join(misses))

    # DR7: locked codes 10 and 1010 end in lock or a flag, with no unknown output
    for code in (10, 1010):
        band, scale = placed(fit, middle, code)
        result = cases.loop(f"dr7_code{code}", "watch", ratio=middle, scale=f"{scale:.6f}", override=1, band=band,
                            fine=code, gear=5)
        ended = locked(result) or result["lol"] != "0" or result["cal_fail"] == "1"
        cases.judge(f"DR7 loop at fine {code}", ended and result["unknown"] == "0",
                    f"lock {result['ns']} ns, lol {result['lol']}, cal_fail {result['cal_fail']}, "
                    f"unknown cycles {result['unknown']}")

    # DR7: RATIO written before enable, during the band search and during a relock
    second = ratios[-2] if len(ratios) > 2 else ratios[-1]
    result = cases.loop("ratio_before_enable", "ratio_before_enable", second=second)
    cases.judge(f"RATIO {second} written before enable", locked(result) and
                number(result, "b") * 4 + number(result, "a") == second and result["unknown"] == "0",
                f"lock at {result['ns']} ns with N = {4 * number(result, 'b') + number(result, 'a'):.0f}")
    result = cases.loop("ratio_during_search", "ratio_during_search", ratio=ratios[0], second=second)
    cases.judge(f"RATIO {ratios[0]} then {second} during the band search", locked(result) and
                number(result, "b") * 4 + number(result, "a") == second and result["unknown"] == "0",
                f"lock {result['ns']} ns after the second write with N = {4 * number(result, 'b') + number(result, 'a'):.0f}")
    start = ratios[len(ratios) // 2 - 1] if len(ratios) > 2 else ratios[0]
    result = cases.loop("ratio_during_relock", "ratio_during_relock", ratio=start, to=start + 1, second=start + 2)
    cases.judge(f"RATIO {start + 1} then {start + 2} during the relock from {start}", locked(result, 1000.0) and
                number(result, "b") * 4 + number(result, "a") == start + 2 and result["unknown"] == "0",
                f"lock {result['ns']} ns after the second write with N = {4 * number(result, 'b') + number(result, 'a'):.0f}")

    # DR3: KCAL = 18 moves the integrator by 910 +- 1 steps for one ratio
    band, scale = placed(fit, middle, 50)
    # under override the move lands wherever it goes, so the whole 910 steps can be seen from fine 50
    result = cases.loop("dr3_kcal18", "kcal_move", ratio=middle, to=middle + 1, kcal=18, scale=f"{scale:.6f}",
                        override=1, band=band, fine=50, gear=5, release_override=0)
    cases.judge("DR3 KCAL = 18 moves 910 +- 1 fine steps for dN = 1", abs(number(result, "move") - 910) <= 1,
                f"largest one-cycle move of FINE {result['move']}")

    up_shift_case(cases, ratios, middle)

    # L4 and P3: codes 40, 150 and 980 from gears 0 and 1, lock after at most one lol
    for code in (40, 150, 980):
        for gear in (0, 1):
            band, scale = placed(fit, middle, code)
            result = cases.loop(f"l4_code{code}_gear{gear}", "watch", ratio=middle, scale=f"{scale:.6f}", override=1,
                                band=band, fine=code, gear=gear)
            cases.judge(f"L4 start at fine {code} from gear {gear}", locked(result) and number(result, "lol") <= 1,
                        f"lock {result['ns']} ns, lol {result['lol']}, band moves {result['band_moves']}, "
                        f"searches {result['searches']}")

    # P3: a 1 % step from code 150 locks again after at most one lol
    band, scale = placed(fit, middle, 150)
    result = cases.loop("p3_step", "freqstep", ratio=middle, percent=1, scale=f"{scale:.6f}", override=1, band=band,
                        fine=150, gear=5)
    cases.judge("P3 1 % step from fine 150, no recalibration", locked(result) and number(result, "lol") <= 1
                and result["searches"] == "0", f"relock {result['ns']} ns, lol {result['lol']}, band moves "
                f"{result['band_moves']}, searches {result['searches']}")

    step_cases(cases, middle)
    wrong_frequency_case(cases, fit, ratios)

    # fcount: exact counts over 256 ns at pout 0.7 and 1.93 GHz
    for ghz in (0.7, 1.93):
        result = bench.run(f"fcount_{ghz}", bench.fcount_vvp, [f"+pout_ghz={ghz}"])
        cases.judge(f"fcount exact at pout {ghz} GHz", number(result, "checked") >= 4 and result["wrong"] == "0",
                    f"{result['checked']} windows, {result['wrong']} wrong")

    # a target beyond the fitted surface: cal_fail, never lock
    top = max(values[2] for values in fit["surface_hz"].values())
    scale = 0.9 * model.RATIOS[-1] * REFERENCE / top
    result = cases.loop("cal_fail", "calfail", ratio=model.RATIOS[-1], scale=f"{scale:.6f}")
    cases.judge("target out of reach ends in cal_fail without lock", result["cal_fail"] == "1" and result["ns"] == "none",
                f"cal_fail {result['cal_fail']} after {result['cycles']} cycles, lock {result['ns']}")

    # integrator rails: from lock, a frequency step that needs a code 2 % past either end of the band
    for rail, label in ((1, "top"), (0, "bottom")):
        result = cases.loop(f"rail_{label}", "railstep", ratio=middle, rail=rail)
        cases.judge(f"integrator at the {label} rail moves a band and locks again", locked(result, 2000.0)
                    and number(result, "lol") <= 1 and result["searches"] == "0",
                    f"relock {result['ns']} ns, lol {result['lol']}, band moves {result['band_moves']}, "
                    f"searches {result['searches']}")

    # L3 and P1 at every corner's fit, the 20 ps and 1 % steps also at both ends of the ratio range, and L3 from
    # the 20 ps step at every ratio
    for corner, corner_fit in corner_fits.items():
        corner_ratios = fitted_ratios(corner_fit)
        corner_middle = corner_ratios[len(corner_ratios) // 2]
        if corner != "tt":
            up_shift_case(cases, corner_ratios, corner_middle, corner, corner_fit)
            step_cases(cases, corner_middle, corner, corner_fit)
        end_ratio_cases(cases, corner_ratios, corner, corner_fit)
        every_ratio_step_case(cases, corner_ratios, corner, corner_fit)

    # Q1: the same rules at each corner's fit with the next DCO's smaller fine step
    for corner, corner_fit in corner_fits.items():
        small = fine_step_variant(corner_fit)
        small_ratios = fitted_ratios(small)
        step_cases(cases, small_ratios[len(small_ratios) // 2], f"{corner}_fine05", small)
        end_ratio_cases(cases, small_ratios, f"{corner}_fine05", small)

    # DR1 and Q3 with the corner's noise budget injected
    for corner, corner_fit in corner_fits.items():
        noise_case(cases, bench, corner, corner_fit, BUDGETS[corner])
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", default=str(FIT), help="fit JSON (default: the committed typical fit)")
    arguments = parser.parse_args()
    fit = model.read_fit(arguments.fit)
    corner_fits = {corner: model.read_fit(path) for corner, path in CORNER_FITS.items()}
    for corner, corner_fit in corner_fits.items():
        if corner_fit["corner"] != corner:
            raise ValueError(f"{CORNER_FITS[corner]} holds a fit of corner {corner_fit['corner']}")
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        bench = Bench(folder if folder and Path(folder).is_dir() else scratch)
        cases = run_cases(bench, fit, corner_fits)
    print(f"failures = {cases.failures}")
    print(f"cases = {cases.cases}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.SubprocessError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
