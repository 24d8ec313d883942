"""Writes a corner's fit for the logic bench from the model bench's run at that corner (make model-fit-CORNER)."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import model  # noqa: E402


def main(corner, source, target):
    fit = model.read_fit(source)
    if fit["corner"] != corner:
        raise SystemExit(f"{source}: a fit of corner {fit['corner']}, {corner} needed")
    named = {"generator": f"make model-fit-{corner} (benches/logic/write_fit.py from the model bench's {corner} run); "
                          "do not edit"}
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    fit.pop("generator", None)
    Path(target).write_text(json.dumps(named | fit, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: write_fit.py CORNER MODEL_FIT_JSON TARGET")
    main(*sys.argv[1:])
