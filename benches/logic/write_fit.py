"""Writes the logic bench's typical fit from the model bench's tt run (make model-fit-tt)."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import model  # noqa: E402


def main(source, target):
    fit = model.read_fit(source)
    if fit["corner"] != "tt":
        raise SystemExit(f"{source}: a fit of corner {fit['corner']}, tt needed")
    named = {"generator": "make model-fit-tt (benches/logic/write_fit.py from the model bench's tt run); do not edit"}
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(json.dumps(named | fit, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: write_fit.py MODEL_FIT_JSON TARGET")
    main(*sys.argv[1:])
