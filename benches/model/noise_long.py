"""One millisecond of tracking at 7.0 GHz with the noise budget injected (loss of lock under noise), from the fit
and the noise budget of a model bench run. Too long for CI: run with make model-noise-1ms."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run  # noqa: E402

CYCLES = 250_000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a model bench run folder with model_fit.json and noise_budget.json")
    parser.add_argument("out", help="folder for the traces and the log")
    parser.add_argument("--budget", help="another noise budget JSON (a what-if, named in the report)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    source = Path(arguments.run_folder)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    fit = run.model.read_fit(source / "model_fit.json")
    budget_file = Path(arguments.budget) if arguments.budget else source / "noise_budget.json"
    result = json.loads(budget_file.read_text())
    fit_file = folder / "model_fit.txt"
    fit_file.write_text(run.model.fit_text(fit))
    started = time.monotonic()
    vvp = run.compile_bench(folder)
    files = run.noise_files(result, folder, arguments.cycles)
    case, rows = run.tracking(vvp, fit_file, folder, "noisy_long", arguments.cycles, files, timeout=3600)
    low = 100 * float(np.mean(rows[:, 1] == run.LOW_GEAR))
    print(f"tracking {arguments.cycles} cycles ({arguments.cycles * run.REFERENCE_PERIOD * 1e3:.3f} ms) at "
          f"N = {run.NOISE_RATIO}, {fit['corner']} fit of {source}, noise budget {budget_file}, seed {run.NOISE_SEED}; "
          "model, estimate")
    print(f"lol = {case['lol']}")
    print(f"lock_drops = {case['lock_drops']}")
    print(f"longest_run = {case['longest_run']}")
    print(f"up_shifts = {case['up_shifts']}")
    print(f"low_gear_pct = {low:.1f}")
    if case["lol"] == "0" and case["lock_drops"] == "0":
        print(f"rj_ps = {run.noise.band_jitter(rows[:, 0], 1 / run.REFERENCE_PERIOD, 1e6, 125e6) * 1e12:.4f}")
    print(f"Icarus {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0 if case["lol"] == "0" and case["lock_drops"] == "0" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"noise_long: {error}", file=sys.stderr)
        sys.exit(1)
