"""Writes a corner's noise budget for the logic bench's noise cases from the model bench's run at that corner
(make model-budget-CORNER): the oscillator's white and flicker fractional-frequency densities and the detector's
timing noise, an estimate from transistor .noise and the impulse sensitivity."""

import json
import sys
from pathlib import Path


def main(corner, source, target):
    budget = json.loads(Path(source).read_text())
    kept = {
        "generator": f"make model-budget-{corner} (benches/logic/write_budget.py from the model bench's {corner} run); "
                     "do not edit",
        "corner": corner,
        "estimate": budget["estimate"],
        "carrier_hz": budget["carrier_hz"],
        "white": budget["white"],
        "flicker": budget["flicker"],
        "detector": {"sigma_s": budget["detector"]["sigma_s"]},
    }
    if not all(value >= 0 for value in (kept["white"], kept["flicker"], kept["detector"]["sigma_s"])):
        raise SystemExit(f"{source}: a negative noise density")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps(kept, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: write_budget.py CORNER NOISE_BUDGET_JSON TARGET")
    main(*sys.argv[1:])
