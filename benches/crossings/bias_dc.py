"""DCO bias current at DC over process, temperature, supply and passive spread, against tt."""

import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PROCESSES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
TEMPS = (-40, 25, 125)
VDDS = (0.665, 0.70, 0.735)
FACTORS = (0.85, 1.0, 1.15)
NAMED = {
    "tt": ("tt", 25, 0.70, 1.0),
    "ss": ("ss", 125, 0.665, 1.15),
    "ff": ("ff", -40, 0.735, 0.85),
    "ss_cold": ("ss", -40, 0.665, 1.15),
    "ff_hot_low": ("ff", 125, 0.665, 0.85),
    "ff_rc_high": ("ff", -40, 0.735, 1.15),
    "ss_rc_low": ("ss", 125, 0.665, 0.85),
}
RESULT = re.compile(r"^bias (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def deck(process, temp, bias_cell, cell_text):
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    lines = [
        f"DCO bias current at DC, {process} {temp} C",
        f".include {pdk / 'ngspice' / PROCESSES[process]}",
        f".temp {temp}",
        ".param vdd=0.7 rfac=1 cfac=1 cwire=1.5e-16",
        cell_text,
        (ROOT / "build/xschem/dco_dac.spice").read_text(),
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vring vring 0 {0.5*vdd}",
        "vsense ibias ibias_dac 0",
        f"xbias vdd 0 en ibias {bias_cell}",
        "xdac vdd vring ibias_dac " + " ".join(["vdd"] * 21) + " dco_dac",
        ".control",
    ]
    for vdd, factor in itertools.product(VDDS, FACTORS):
        lines += [
            f"alterparam vdd = {vdd}",
            f"alterparam rfac = {factor}",
            f"alterparam cfac = {factor}",
            "reset",
            "op",
            f"echo bias {temp} {vdd} {factor} $&i(vsense) $&i(vring)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, process, temp, bias_cell, cell_text):
    path = folder / f"bias_{bias_cell}_{process}_{temp}.sp"
    path.write_text(deck(process, temp, bias_cell, cell_text))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    found = RESULT.findall(log)
    expected = len(VDDS) * len(FACTORS)
    if result.returncode != 0 or len(found) != expected:
        raise RuntimeError(f"{path}: exit {result.returncode}, {len(found)} of {expected} operating points")
    table = {}
    for _temp, vdd, factor, current, ring in found:
        table[(process, temp, float(vdd), float(factor))] = (abs(float(current)), abs(float(ring)))
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default=str(ROOT / "build/xschem/dco_bias.spice"), help="netlist of the bias cell")
    parser.add_argument("--name", default="dco_bias", help="subcircuit name")
    parser.add_argument("--out", default=str(ROOT / "build/crossings/bias_dc"))
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    cell_text = Path(args.cell).read_text()
    table = {}
    for process, temp in itertools.product(PROCESSES, TEMPS):
        table.update(run(folder, process, temp, args.name, cell_text))

    reference = table[NAMED["tt"]]
    print(f"cell {args.name}: tt bias {reference[0] * 1e6:.2f} uA, ring leg {reference[1] * 1e3:.3f} mA")
    for name, key in NAMED.items():
        current, ring = table[key]
        print(f"{name:11s} bias {100 * (current / reference[0] - 1):+6.1f} %  ring {100 * (ring / reference[1] - 1):+6.1f} %")
    spread = [100 * (value[0] / reference[0] - 1) for value in table.values()]
    devices = [100 * (value[0] / reference[0] - 1) for key, value in table.items() if key[3] == 1.0]
    print(f"every case: {min(spread):+.1f} to {max(spread):+.1f} %; passives at typical: {min(devices):+.1f} to {max(devices):+.1f} %")


if __name__ == "__main__":
    sys.exit(main())
