"""DCO band step: time from the logic's band edge to a steady period, through the project's code drivers."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from sweep import dco, waves  # noqa: E402

# 15 to 16 turns every bank bit over at once, the largest switching load
BAND_FROM = 15
BAND_TO = 16
CODE = 512
STEP_AT = 4e-9
STOP = 8e-9
MAX_STEP = 1e-12
TOLERANCE = 1e-3
EDGE = 15e-12


def deck(header, netlist, kit, vdd, folder):
    bench, band_pins, fine_pins = sweep.testbench(header, netlist, kit)
    bench[0] = "dco band step: band pins from code drivers, as in the tileclock level"
    # band pins: logic output (kit inverter) into the project's code driver, which inverts
    start = dict(zip(band_pins, dco.band_pins(BAND_FROM)))
    end = dict(zip(band_pins, dco.band_pins(BAND_TO)))
    lines = []
    for line in bench:
        pin = next((p for p in band_pins if line.startswith((f"v{p} ", f"r{p} "))), None)
        if pin is None:
            lines.append(line)
        elif line.startswith("v"):
            # the kit inverter and the code driver both invert: the source carries the pin's own level
            first, last = (vdd if start[pin] else 0), (vdd if end[pin] else 0)
            lines.append(f"v{pin} in_{pin} 0 pwl(0 {first} {STEP_AT:g} {first} {STEP_AT + EDGE:g} {last})")
        else:
            lines += [f"xlogic_{pin} 0 vdda in_{pin} logic_{pin} {sweep.DRIVER}",
                      f"xcode_{pin} vdda 0 logic_{pin} {pin} code_driver"]
    thermometer, binary = dco.fine_pins(CODE)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    control += [f"alter v{pin} dc={vdd if level else 0}" for pin, level in zip(fine_pins, thermometer + binary)]
    control += [f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
                f"wrdata {folder / 'band_step.txt'} v(ck0) v(band_n4) v(xdco.xring.plate1_4) v(xdco.xring.plate1_0)",
                "quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    env, folder, vdd, kit = sweep.prepare()
    result = folder / "band_step.txt"
    result.unlink(missing_ok=True)
    text = deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kit, vdd, folder)
    sweep.run_deck(folder, "dco_band_step", text).wait()
    print(f"ngspice CPU time: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")
    try:
        traces = waves.read_wrdata(result, ["ck0", "band_n4", "plate4", "plate0"])
        t, clock = traces["ck0"]
        if t[-1] < STOP * (1 - 1e-6):
            raise ValueError(f"the transient stopped at {t[-1]:g} s")
        edges = waves.crossings(t, clock, vdd / 2, "rise")
        settle, f_from, f_to = dco.step_settling(edges, STEP_AT, TOLERANCE)
        pin_at = waves.crossings(*traces["band_n4"], vdd / 2, "fall")
        plate_at = waves.crossings(*traces["plate4"], 0.1 * vdd, "fall")
        if len(pin_at) != 1 or len(plate_at) != 1:
            raise ValueError("band_n4 or the bit-4 plate did not fall once")
    except ValueError as error:
        print(f"failed: {error}")
        return 1
    print(f"band {BAND_FROM} to {BAND_TO} at fine {CODE}: {f_from / 1e9:.4f} to {f_to / 1e9:.4f} GHz")
    print(f"band_n4 crosses vdd/2 {(pin_at[0] - STEP_AT) * 1e12:.1f} ps after the logic edge, "
          f"the bit-4 plate 10 % of vdd {(plate_at[0] - STEP_AT) * 1e12:.1f} ps after it")
    print(f"band_settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
