"""Model bench: fits the DCO, detector and divider at the corner and builds the noise budget, then runs the
logic around the real-number models in Icarus (cold start at every ratio, every one-ratio step, two walks through
the ratios, reference and frequency steps, KCAL off, and tracking at 7.0 GHz with and without the budget's noise
injected)."""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches/noise"))

import budget  # noqa: E402
import fits  # noqa: E402
import numpy as np  # noqa: E402
from meas import model, noise  # noqa: E402

BENCH = ROOT / "benches/model/model_bench.sv"
MODELS = ["model/dco_model.sv", "model/divider_model.sv", "model/detector_model.sv"]
CASE_SECONDS = 120

# walks from each end of the range and back, each RATIO write this many reference cycles after lock detect
WALKS = (16, 28)
WALK_GAP = 75

# tracking runs at N = 28 (7.0 GHz): the first NOISE_SETTLE cycles are left out, the rest give 1 to 125 MHz
NOISE_RATIO = 28
NOISE_SETTLE = 512
NOISE_CYCLES = NOISE_SETTLE + 8192
NOISE_SEED = 2026
NOISE_TICK = 1e-9
REFERENCE_PERIOD = 4e-9
LOW_GEAR = 5
# the low-gear sigma needs this many cycles in low gear; runs that shift up leave it biased low (conservative)
LOW_GEAR_CYCLES = 1024


def cases():
    """(label, plusargs) of every run."""
    runs = [(f"coldstart_n{ratio}", ["+case=cold", f"+ratio={ratio}"]) for ratio in model.RATIOS]
    runs += [(f"relock_{start}_{end}", ["+case=relock", f"+ratio={start}", f"+to={end}"]) for start, end in model.STEPS]
    # a walk of 24 steps takes about 18 us, and up to 50 us with a recalibration on the way
    runs += [(f"walk_n{start}", ["+case=walk", f"+ratio={start}", f"+gap={WALK_GAP}", "+limit_us=150"]) for start in WALKS]
    for ratio in (28, 16):
        for step in (20, -20, 50, -50):
            runs.append((f"refstep_n{ratio}_{'m' if step < 0 else 'p'}{abs(step)}ps",
                         ["+case=refstep", f"+ratio={ratio}", f"+step_ps={step}"]))
        for percent in (1, -1):
            runs.append((f"freqstep_n{ratio}_{'m' if percent < 0 else 'p'}1pct",
                         ["+case=freqstep", f"+ratio={ratio}", f"+percent={percent}"]))
    for start, end in ((16, 17), (27, 28)):
        for offset in (3, -3):
            runs.append((f"kcal_{start}_{end}_{'m' if offset < 0 else 'p'}{abs(offset)}",
                         ["+case=relock", f"+ratio={start}", f"+to={end}", f"+kcal_offset={offset}"]))
    return runs


def compile_bench(folder):
    vvp = Path(folder) / "model_bench.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no logic in rtl/")
    command = ["iverilog", "-g2012", "-Wno-timescale", "-Wno-sensitivity-entire-vector", "-s", "model_bench", "-I", str(ROOT / "model"), "-o", str(vvp),
               *sources, *(str(ROOT / path) for path in MODELS), str(BENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def run_case(vvp, fit_file, label, plusargs, folder, timeout=CASE_SECONDS):
    """Output of one Icarus run; a crash, a fatal error, an assertion or a time-out fails the bench."""
    log = Path(folder) / f"case_{label}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={fit_file}", *plusargs], capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{label}: Icarus ran past {timeout} s") from error
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if line.startswith("model error")]
    if done.returncode != 0 or errors or "VVP ERROR" in done.stdout + done.stderr:
        raise RuntimeError(f"{label}: {(errors or ['Icarus exit ' + str(done.returncode)])[0]} (see {log})")
    results, _ = model.parse_results(done.stdout)
    if len(results) != 1:
        raise RuntimeError(f"{label}: {len(results)} results, one expected (see {log})")
    return done.stdout


def print_fit(fit):
    for key in model.FIT_KEYS:
        print(f"{key} = {fit[key]:.4g}")
    print(f"divider_duty_pct = {fit['divider_duty_pct']:.2f}")
    low = min(values[0] for values in fit["surface_hz"].values())
    high = max(values[2] for values in fit["surface_hz"].values())
    print(f"surface_fmin_ghz = {low / 1e9:.4f}")
    print(f"surface_fmax_ghz = {high / 1e9:.4f}")


def figures(outputs):
    """Each case on its own line, then the worst figures; a case that never locked withholds its row's figure."""
    results, errors = model.parse_results("\n".join(outputs))
    for result in results:
        print("case " + " ".join(f"{key}={value}" for key, value in result.items()))
    for result in results:
        if result["case"] == "cold" and result.get("ns", "none") != "none":
            print(f"coldstart_n{result['ratio']}_ns = {result['ns']}")
        if result["case"] == "relock" and result.get("kcal_offset") == "0" and result.get("ns", "none") != "none":
            print(f"relock_{result['from']}_{result['to']}_ns = {result['ns']}")
    # L3: up-shifts after a cold start, a ratio step or the 20 ps step (a 1 % step needs them)
    shifts = [int(result["up_shifts"]) for result in results if "up_shifts" in result and (
        result["case"] in ("cold", "relock") or result["case"] == "refstep" and abs(float(result["step_ps"])) == 20)]
    if shifts:
        print(f"up_shifts_max = {max(shifts)}")
    for result in results:
        if result["case"] == "refstep":
            step = int(float(result["step_ps"]))
            label = f"refstep_n{result['ratio']}_{'m' if step < 0 else 'p'}{abs(step)}ps"
            print(f"{label}_lock_drops = {result['lock_drops']}")
            print(f"{label}_lol = {result['lol']}")
            print(f"{label}_longest_run = {result['longest_run']}")
        if result["case"] == "freqstep" and result.get("drop_cycles", "-1") != "-1":
            percent = float(result["percent"])
            print(f"freqstep_n{result['ratio']}_{'m' if percent < 0 else 'p'}{abs(percent):.0f}pct_drop_cycles = "
                  f"{result['drop_cycles']}")
    try:
        worst, ratio = model.coldstart_worst(results)
        print(f"coldstart_ns = {worst:.1f}")
        print(f"coldstart_worst_ratio = {ratio}")
    except model.CaseError as error:
        print(f"cold start figure withheld: {error}")
    walks = {}
    for output in outputs:
        walk = [result for result in model.parse_results(output)[0] if result["case"] == "walk"]
        if walk:
            walks[int(walk[0]["ratio"])] = model.parse_steps(output)
    for start, steps in sorted(walks.items()):
        for step in steps:
            print(f"walk_n{start} step " + " ".join(f"{key}={value}" for key, value in step.items()))
    try:
        misses = model.lock_misses(results, walks)
        for miss in misses:
            print(f"lock missed: {miss}")
        print(f"lock_misses = {len(misses)}")
    except ValueError as error:
        print(f"lock miss count withheld: {error}")
    try:
        worst, start, end, judged = model.walk_worst(walks)
        print(f"relock_walk_ns = {worst:.1f}")
        print(f"relock_walk_worst_from = {start}")
        print(f"relock_walk_worst_to = {end}")
        print(f"relock_walk_judged = {judged}")
        print(f"slowest step within a band in the walks: {start} to {end}, {worst:.1f} ns")
    except model.CaseError as error:
        print(f"walk relock figure withheld: {error}")
    try:
        worst, start, end = model.relock_worst(results)
        print(f"relock_ns = {worst:.1f}")
        print(f"relock_worst_from = {start}")
        print(f"relock_worst_to = {end}")
        print(f"slowest one-ratio step: {start} to {end}, {worst:.1f} ns")
    except model.CaseError as error:
        print(f"relock figure withheld: {error}")
    print(f"model_errors = {errors}")
    return errors


def noise_files(result, folder, cycles, seed=NOISE_SEED):
    """Seeded oscillator and detector noise for a tracking run of cycles reference cycles."""
    ticks = 1 << int(math.ceil(math.log2(cycles * REFERENCE_PERIOD / NOISE_TICK + 64)))
    fraction = noise.shaped_noise(seed, ticks, NOISE_TICK, result["white"], result["flicker"])
    dco_file = Path(folder) / "noise_dco.txt"
    dco_file.write_text(f"tick_ps {NOISE_TICK * 1e12:g}\n" + "".join(f"{value:.6e}\n" for value in fraction))
    sigma = result["detector"]["sigma_s"] * 1e12
    samples = np.random.default_rng(seed + 1).standard_normal(cycles + 64) * sigma
    detector_file = Path(folder) / "noise_detector.txt"
    detector_file.write_text("".join(f"{value:.5f}\n" for value in samples))
    return dco_file, detector_file


def tracking(vvp, fit_file, folder, label, cycles, files=None, timeout=CASE_SECONDS):
    """(result, trace rows after NOISE_SETTLE: phase error in s, gear, decision, lock) of one tracking run at
    N = NOISE_RATIO."""
    trace = Path(folder) / f"trace_{label}.txt"
    # cold start and hold take under 3 us
    limit = cycles * REFERENCE_PERIOD * 1e6 + 20
    plusargs = ["+case=noise", f"+ratio={NOISE_RATIO}", f"+cycles={cycles}", f"+trace={trace}", f"+limit_us={limit:.0f}"]
    if files:
        plusargs += [f"+dco_noise={files[0]}", f"+detector_noise={files[1]}"]
    output = run_case(vvp, fit_file, label, plusargs, folder, timeout)
    result = model.parse_results(output)[0][0]
    if result.get("cycles") != str(cycles):
        raise RuntimeError(f"{label}: the run did not reach its {cycles} cycles")
    rows = np.loadtxt(trace, ndmin=2)
    if rows.shape != (cycles, 4):
        raise RuntimeError(f"{label}: {rows.shape[0]} trace lines, {cycles} expected")
    rows = rows[NOISE_SETTLE:]
    rows[:, 0] *= 1e-12
    return result, rows


def bandwidth(result, sigma):
    """Low-gear -3 dB bandwidth (Hz) of the sampled loop linearised at sigma, from the gains the run used."""
    gain = float(result["hz_per_code"]) / float(result["frequency_hz"]) * REFERENCE_PERIOD
    latency = REFERENCE_PERIOD / 2 + float(result["fine_delay_ps"]) * 1e-12
    return noise.bang_bang_bandwidth(sigma, gain, 2 ** int(result["low_proportional"]) / 256,
                                     2 ** int(result["low_integral"]) / 256, latency, REFERENCE_PERIOD)


def low_gear_sigma(rows, extra=0.0):
    """rms phase error at the detector over the cycles in low gear (LOW_GEAR_CYCLES at least), with extra (the
    detector's own noise) added in power."""
    low = rows[rows[:, 1] == LOW_GEAR, 0]
    if len(low) < LOW_GEAR_CYCLES:
        raise ValueError(f"only {len(low)} of {len(rows)} cycles in low gear, {LOW_GEAR_CYCLES} needed")
    return math.sqrt(float(np.var(low)) + extra ** 2)


def noise_figures(vvp, fit_file, folder, result):
    """Random jitter and low-gear bandwidth from a tracking run with the budget's noise injected, and the
    bandwidth and limit cycle of the same run without it. Every figure is an estimate from the model; a run
    that loses lock gives no jitter, and one with too few cycles in low gear gives no bandwidth."""
    quiet, quiet_rows = tracking(vvp, fit_file, folder, "noiseless", NOISE_CYCLES)
    noisy, noisy_rows = tracking(vvp, fit_file, folder, "noisy", NOISE_CYCLES, noise_files(result, folder, NOISE_CYCLES))
    print(f"tracking at N = {NOISE_RATIO}: model with the noise budget injected from seed {NOISE_SEED}, "
          f"{NOISE_CYCLES - NOISE_SETTLE} cycles after {NOISE_SETTLE}; every figure below is an estimate")
    for label, case, rows in (("noiseless", quiet, quiet_rows), ("noisy", noisy, noisy_rows)):
        print(f"tracking_{label}: lol {case['lol']}, lock drops {case['lock_drops']}, longest run "
              f"{case['longest_run']}, up-shifts {case['up_shifts']}, "
              f"{100 * np.mean(rows[:, 1] == LOW_GEAR):.1f} % of cycles in low gear, "
              f"phase error rms {np.std(rows[:, 0]) * 1e12:.3f} ps")
    print(f"noise_lol = {noisy['lol']}")
    print(f"noise_up_shifts = {noisy['up_shifts']}")
    print(f"limit_cycle_jitter_ps = {noise.band_jitter(quiet_rows[:, 0], 1 / REFERENCE_PERIOD, 1e6, 125e6) * 1e12:.4f}")
    if noisy["lol"] == "0" and noisy["lock_drops"] == "0":
        print(f"rj_ps = {noise.band_jitter(noisy_rows[:, 0], 1 / REFERENCE_PERIOD, 1e6, 125e6) * 1e12:.4f}")
    else:
        print(f"random jitter withheld: the loop lost lock under the budget's noise (lol {noisy['lol']}, lock drops "
              f"{noisy['lock_drops']}, longest run {noisy['longest_run']})")
    for label, case, rows, extra in (("noiseless", quiet, quiet_rows, 0.0),
                                     ("noisy", noisy, noisy_rows, result["detector"]["sigma_s"])):
        name = "bw_low_noiseless_mhz" if label == "noiseless" else "bw_low_mhz"
        # a run that lost lock gives no bandwidth: its phase error is the slip, not the loop's noise
        if case["lol"] != "0" or case["lock_drops"] != "0":
            print(f"{label} low-gear bandwidth withheld: the loop lost lock")
            continue
        try:
            sigma = low_gear_sigma(rows, extra)
            print(f"{'sigma_pd_noiseless_ps' if label == 'noiseless' else 'sigma_pd_ps'} = {sigma * 1e12:.4f}")
            print(f"{name} = {bandwidth(case, sigma) / 1e6:.2f}")
        except ValueError as error:
            print(f"{label} low-gear bandwidth withheld: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-from", help="a fit JSON in place of the transistor runs (while designing)")
    parser.add_argument("--budget-from", help="a noise budget JSON in place of the transistor runs (while designing)")
    parser.add_argument("--fit-only", action="store_true", help="stop after the fits and the noise budget")
    parser.add_argument("--only", help="run only the cases whose label starts with this (while designing)")
    arguments = parser.parse_args()
    started = time.monotonic()

    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise RuntimeError("SIGNOFF_DIR is not set; run it through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if arguments.fit_from:
        fit = model.read_fit(arguments.fit_from)
    else:
        fit = fits.all_fits(fits.environment(), folder, corner)
        model.check_fit(fit)
    (folder / "model_fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    print_fit(fit)
    fit_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if arguments.budget_from:
        result = json.loads(Path(arguments.budget_from).read_text())
    else:
        result = budget.budget(fits.environment(), folder, fit, float(os.environ["SIGNOFF_VDD"]))
    fit_spice = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    (folder / "noise_budget.json").write_text(json.dumps(result, indent=1) + "\n")
    for line in budget.summary(result):
        print(line)
    if arguments.fit_only:
        return 0

    fit_file = folder / "model_fit.txt"
    fit_file.write_text(model.fit_text(fit))
    vvp = compile_bench(folder)
    outputs = []
    for label, plusargs in cases():
        if arguments.only and not label.startswith(arguments.only):
            continue
        outputs.append(run_case(vvp, fit_file, label, plusargs, folder))
    if arguments.only:
        results, errors = model.parse_results("\n".join(outputs))
        for result in results:
            print("case " + " ".join(f"{key}={value}" for key, value in result.items()))
        print(f"model_errors = {errors}")
        return int(errors > 0)
    errors = figures(outputs)
    noise_figures(vvp, fit_file, folder, result)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model: CPU {fit_cpu:.0f} s in the fits, {fit_spice - fit_cpu:.0f} s in the noise budget, "
          f"{used - fit_spice:.0f} s in Icarus; {time.monotonic() - started:.0f} s in all", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
