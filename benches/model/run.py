"""Model bench: fits the DCO, detector and divider at the corner, then runs the logic around the real-number
models in Icarus (cold start at every ratio, every one-ratio step, reference and frequency steps, KCAL off)."""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fits  # noqa: E402
from meas import model  # noqa: E402

BENCH = ROOT / "benches/model/model_bench.sv"
MODELS = ["model/dco_model.sv", "model/divider_model.sv", "model/detector_model.sv"]
CASE_SECONDS = 120


def cases():
    """(label, plusargs) of every run."""
    runs = [(f"coldstart_n{ratio}", ["+case=cold", f"+ratio={ratio}"]) for ratio in model.RATIOS]
    runs += [(f"relock_{start}_{end}", ["+case=relock", f"+ratio={start}", f"+to={end}"]) for start, end in model.STEPS]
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


def run_case(vvp, fit_file, label, plusargs, folder):
    """Output of one Icarus run; a crash, a fatal error, an assertion or a time-out fails the bench."""
    log = Path(folder) / f"case_{label}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={fit_file}", *plusargs], capture_output=True, text=True,
                              timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{label}: Icarus ran past {CASE_SECONDS} s") from error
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-from", help="a fit JSON in place of the transistor runs (while designing)")
    parser.add_argument("--fit-only", action="store_true", help="stop after the fits")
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
    fit_spice = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    (folder / "model_fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    print_fit(fit)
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
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model: CPU {fit_spice:.0f} s in the fits, {used - fit_spice:.0f} s in Icarus; "
          f"{time.monotonic() - started:.0f} s in all", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
