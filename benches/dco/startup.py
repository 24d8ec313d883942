"""DCO start-up: time from the enable edge to a steady frequency, at band 27 and mid fine (7 GHz at tt)."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from sweep import dco, waves  # noqa: E402

BAND = 27
CODE = 512
ENABLE_AT = 1e-9
# the 64 ns limit from enable, plus the ten-period window that judges the final period
STOP = 68e-9
MAX_STEP = 2.5e-12
TOLERANCE = 0.01


def main():
    env, folder, vdd, kit = sweep.prepare()
    result = folder / "startup.txt"
    result.unlink(missing_ok=True)

    # enable rises through a kit inverter whose input falls with a 15 ps edge
    enable = f"pulse({vdd} 0 {ENABLE_AT:g} 15p 15p 1 2)"
    # one operating point, with the dco off: the default algorithm, gmin stepping included
    bench, band_pins, fine_pins = sweep.testbench(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kit, enable,
                                                  fast_start=False)
    start_lines = (".ic", "* start near", "* capacitors hold", "* point, where")
    bench = [line for line in bench if not line.startswith(start_lines)]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               *sweep.code_alters(BAND, CODE, band_pins, fine_pins, vdd)]
    control += [f"tran 1p {STOP:g} 0 {MAX_STEP:g}", f"wrdata {result} v(ck0) v(en) i(vdco)", "quit", ".endc", ".end"]
    process = sweep.run_deck(folder, "dco_startup", "\n".join(bench + [""] + control) + "\n")
    process.wait()
    print(f"ngspice CPU time: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s")

    try:
        traces = waves.read_wrdata(result, ["ck0", "en", "idd"])
        t, clock = traces["ck0"]
        if t[-1] < STOP * (1 - 1e-6):
            raise ValueError(f"the transient stopped at {t[-1]:g} s")
        enabled = waves.crossings(*traces["en"], vdd / 2, "rise")[0]
        edges = waves.crossings(t, clock, vdd / 2, "rise")
        edges = edges[edges > enabled]
        settle = dco.settling_time(edges, enabled, TOLERANCE)
    except ValueError as error:
        print(f"failed: {error}")
        return 1
    final = 10 / (edges[-1] - edges[-11])
    current = -waves.average(*traces["idd"], edges[-11], edges[-1])
    print(f"band {BAND} fine {CODE}: {final / 1e9:.4f} GHz, {current * 1e3:.3f} mA after start-up; first edge "
          f"{(edges[0] - enabled) * 1e9:.2f} ns after enable")
    print(f"startup_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
