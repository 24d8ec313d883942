"""DCO carry bench: the frequency step across thermometer carries of the fine DAC, codes held, on the corner's
transistors with the dco bench's deck and loads."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from sweep import dco, waves  # noqa: E402

# (band, fine code above the carry): the lowest carry of the lowest band, the middle one of the middle band and
# the highest of the highest
POINTS = ((0, 64), (16, 512), (31, 960))
# Each code is held in a run of its own from a kicked start, since a code step within a run rings by about 1 MHz
# for several nanoseconds (ff band 11). From the kick a held code creeps by about 1 MHz up to 6 ns and by under
# 0.1 MHz from 8 ns on (tt band 16, 2 ns windows), so the steps are taken between runs over 8 to 14 ns.
WINDOW = (8e-9, 14e-9)


def codes(carry):
    """The codes of one carry: below it, above it, and one LSB higher."""
    if not isinstance(carry, int) or carry % (1 << dco.BINARY_BITS) or not 0 < carry < dco.FINE_MAX:
        raise ValueError(f"fine code {carry!r} is no thermometer carry")
    return (carry - 1, carry, carry + 1)


def deck(header, netlist, kit, vdd, band, code, result):
    """The dco bench's deck at one band and fine code, its clock written to result."""
    bench, band_pins, fine_pins = sweep.testbench(header, netlist, kit)
    bench[0] = f"dco carry: band {band} at fine {code}"
    # at the default reltol of 1e-3 the periods scatter by 17 fs (ff band 11, held code), a fifth of an LSB over
    # 3 ns at band 0; at 1e-4 they scatter by under 1 fs for 6 % more time
    control = [".option reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
               *sweep.code_alters(band, code, band_pins, fine_pins, vdd)]
    control += [f"tran 1p {WINDOW[1]:g} 0 {sweep.step_for(sweep.ceiling(band)):g}",
                f"wrdata {result} v(ck0)", "quit", ".endc", ".end"]
    return "\n".join(bench + [""] + control) + "\n"


def window_frequency(edges, start, end, periods):
    """Mean frequency over the whole periods from start to end; fewer than periods fail."""
    inside = edges[(edges > start) & (edges < end)]
    if len(inside) < periods + 1:
        raise ValueError(f"{len(inside)} rising edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                         f"{periods + 1} needed")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def run_code(env, folder, kit, vdd, band, code):
    """(frequency over the window, its second half's less its first half's) of one run, in Hz."""
    name = f"dco_carry_b{band}_f{code}"
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    sweep.run_deck(folder, name, deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kit, vdd, band, code,
                                      result)).wait()
    if not result.is_file():
        raise ValueError(f"band {band} fine {code}: the run wrote no result (see {folder / f'{name}.log'})")
    t, clock = waves.read_wrdata(result, ["ck0"])["ck0"]
    if t[-1] < WINDOW[1] * (1 - 1e-6):
        raise ValueError(f"band {band} fine {code}: the transient stopped at {t[-1]:g} s")
    edges = waves.crossings(t, clock, vdd / 2, "rise")
    middle = sum(WINDOW) / 2
    # band 0 runs about 20 periods in the window
    whole = window_frequency(edges, *WINDOW, 16)
    if whole >= sweep.ceiling(band):
        raise ValueError(f"band {band} fine {code}: {whole / 1e9:.3f} GHz is not below the bound that sets the "
                         f"time step")
    creep = window_frequency(edges, middle, WINDOW[1], 8) - window_frequency(edges, WINDOW[0], middle, 8)
    return whole, creep


def measure(env, folder, kit, vdd, points=POINTS, out=print):
    """{(band, code above the carry): step in LSB} at every point; a run or a step that can't be read fails."""
    steps = {}
    for band, carry in points:
        runs = [run_code(env, folder, kit, vdd, band, code) for code in codes(carry)]
        found, creeps = [run[0] for run in runs], [run[1] for run in runs]
        out(f"band {band:2d} fine {carry - 1} to {carry}: " + ", ".join(f"{f / 1e6:.3f}" for f in found)
            + f" MHz at fine {', '.join(str(code) for code in codes(carry))}, creeping "
            + ", ".join(f"{c / 1e6:+.3f}" for c in creeps) + " MHz")
        try:
            steps[(band, carry)] = dco.carry_step(found, creeps)
        except ValueError as error:
            raise ValueError(f"band {band} fine {carry}: {error}") from None
        out(f"band {band:2d} fine {carry - 1} to {carry}: {(found[1] - found[0]) / 1e6:+.3f} MHz against "
            f"{(found[2] - found[1]) / 1e6:+.3f} MHz above it, {steps[(band, carry)]:+.2f} LSB")
    return steps


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    env, folder, vdd, kit = sweep.prepare()
    try:
        steps = measure(env, folder, kit, vdd)
        worst, band, carry = dco.carry_worst(steps)
    except ValueError as error:
        print(f"failed: {error}")
        return 1
    print(f"ngspice CPU time: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s for {3 * len(steps)} "
          f"transients of {WINDOW[1] * 1e9:.0f} ns")
    print(f"lowest carry step: band {band}, fine {carry - 1} to {carry}")
    print(f"carry_step_lsb = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
