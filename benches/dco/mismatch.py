"""DCO mismatch bench: range transients and the fine DAC's carries into a held vring at fixed seeds of delvtrand."""

import argparse
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches/model"))

import fits  # noqa: E402
import sweep  # noqa: E402
from meas import dco, dco_mismatch, waves  # noqa: E402

# design names: the DCO level, the cells that get draws, the cells that feed vring in the DC sweep, the node held
WRAPPER = ROOT / "spice/dco.sp"
TOP = "dco"
CELLS = ("dco_bias", "dco_dac", "dco_ring", "restorer")
FEEDS = ("dco_bias", "dco_dac")
HELD = "vring"

RANGE = ((0, 0), (dco.BANDS - 1, dco.FINE_MAX))
MID = (16, 512)
# A seed's run is bounded by the nominal frequency scaled by the seed's current into the held vring at the same
# code, which the frequency follows more slowly (0.64 times the current gave 0.69 times the frequency, 2.2 times
# gave 1.8 to 2.0 times). It steps at 50 a cycle of BOUND times that estimate and lasts four periods of the
# estimate over SPREAD; a run outside those bounds runs again within WIDE of the estimate.
BOUND = 1.3
SPREAD = 1.6
WIDE = 2.0


def wrapper_include(lines, path):
    """The deck's lines with the DCO level swapped for the seed's copy of it."""
    old = f'.include "{WRAPPER}"'
    if lines.count(old) != 1:
        raise ValueError(f"the deck does not include {WRAPPER} once")
    return [f'.include "{path}"' if line == old else line for line in lines]


def transient(env, folder, kit, vdd, band, code, fastest, slowest, probe=False, label=""):
    """Frequency (Hz) of one cold run of the seed's DCO with the dco bench's deck and loads, and with probe the
    mean of vring over its whole periods."""
    settle = sweep.COLD_SETTLE
    cap, stop = sweep.step_for(fastest), float(f"{settle + sweep.PERIODS / slowest:.4g}")
    (folder / sweep.result_name(band, code)).unlink(missing_ok=True)
    for attempt, fast_start in enumerate((True, False)):
        bench, band_pins, fine_pins = sweep.testbench(env["SIGNOFF_HEADER"], folder / "cells.spice", kit,
                                                      fast_start=fast_start)
        bench = wrapper_include(bench, folder / "dco.sp")
        control = sweep.control(band, code, band_pins, fine_pins, vdd, folder, cap, stop)
        if probe:
            at = control.index("linearize")
            control.insert(at, f"wrdata {folder / 'vring.txt'} v(ck0) v(xdco.{HELD})")
        text = "\n".join(bench + [""] + control) + "\n"
        sweep.run_deck(folder, f"dco_b{band}_f{code}{label}_{attempt}", text).wait()
        if (folder / sweep.result_name(band, code)).is_file():
            break
    f, _ = sweep.measure(folder, band, code, vdd, settle, stop, math.inf)
    if f >= fastest:
        raise ValueError(f"{f / 1e9:.3f} GHz is not below the bound of its time step, {fastest / 1e9:.3f} GHz")
    if not probe:
        return f, None
    traces = waves.read_wrdata(folder / "vring.txt", ["ck0", HELD])
    edges = waves.crossings(*traces["ck0"], vdd / 2, "rise")
    edges = edges[edges > settle]
    return f, waves.average(*traces[HELD], edges[0], edges[-1])


def range_point(env, folder, kit, vdd, band, code, estimate):
    """A seed's frequency at one code within bounds from its estimate; run again with wide bounds once."""
    try:
        return transient(env, folder, kit, vdd, band, code, BOUND * estimate, estimate / SPREAD)[0]
    except ValueError as error:
        print(f"{folder.name} band {band} fine {code}: {error}; run again within {WIDE} times the estimate")
    return transient(env, folder, kit, vdd, band, code, WIDE * estimate, estimate / WIDE, label="_wide")[0]


# DC sweep of the fine DAC

def top_nets():
    """{DCO port: top-level net} from the tileclock level's dco instance, with vss as ground."""
    ports, _ = fits.subckt(WRAPPER, TOP)
    line, _, _ = fits.dco_instance()
    nodes = line.split()[1:-1]
    return dict(zip(ports, nodes))


def dac_deck(env, vdd, folder, held, codes):
    """The DCO's cells that feed vring (the ring and restorers left out), with vring held by a source and the
    DAC pins driven by the top level's code drivers, each from a source through 1 kohm that steps through codes
    as the sweep index moves. The result holds the index, the current into the source and every DAC pin."""
    nets = top_nets()
    _, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit")
    pins = [nets[pin] for pin in fine_pins]
    targets = {instance: cell for instance, cell, _ in dco_mismatch.copies(WRAPPER.read_text(), TOP, CELLS)}
    ports, body = fits.subckt(folder / "dco.sp", TOP)
    lines = ["dco mismatch: fine DAC current into a held vring at every carry",
             f".include {env['SIGNOFF_HEADER']}", f".include {folder / 'cells.spice'}", "",
             "vdd vdd 0 {vdd}"]
    used = set()
    for line in body:
        words = line.split()
        if not words or targets.get(words[0]) not in FEEDS:
            continue
        nodes = [nets[node] if node in ports else f"dco_{node}" for node in words[1:-1]]
        lines.append(" ".join([words[0], *nodes, words[-1]]))
        used |= {node for node in nodes if node in set(nets.values())}
    for net in sorted(used - set(pins) - {"vdd", "0"}):
        if net != nets["en"]:
            raise ValueError(f"the DC sweep has no level for the DCO pin {net}")
        lines += [f"ven en_source 0 dc {vdd}", f"ren en_source {net} 1k"]

    lines.append("* code pins: the top level's drivers, each fed through 1 kohm")
    drivers = fits.dco_drivers(set(pins))
    if len(drivers) != len(pins):
        raise ValueError(f"{len(drivers)} top-level drivers for {len(pins)} DAC pins")
    lines += ["vindex index 0 dc 0", *drivers]
    levels = [dco_mismatch.pin_levels(code) for code in codes]
    for pin, column in zip(pins, zip(*levels)):
        driver = [words for words in (line.split() for line in drivers) if pin in words[1:-1]][0]
        inputs = [node for node in driver[1:-1] if node not in ("vdd", "0", pin)]
        if len(inputs) != 1:
            raise ValueError(f"{driver[0]}: no single input")
        # the driver inverts: an active-low pin at 0 takes vdd at its input
        points = ",".join(f"{dco_mismatch.SUBSTEPS * index},{vdd * (1 - level):g}"
                          for index, level in enumerate(column))
        lines += [f"b{inputs[0]} {inputs[0]}_source 0 v=pwl(v(index),{points})",
                  f"r{inputs[0]} {inputs[0]}_source {inputs[0]} 1k"]
    lines += [f"vhold dco_{HELD} 0 dc {held:.6f}",
              "* a 0.4 uA LSB on 2 to 3 mA into the source: tight tolerances (0.001 LSB against op runs)",
              ".option reltol=1e-6 abstol=1e-14",
              ".control", f"dc vindex 0 {dco_mismatch.SUBSTEPS * (len(codes) - 1)} 1", "set wr_singlescale",
              f"wrdata {folder / 'dac.txt'} i(vhold) {' '.join(f'v({pin})' for pin in pins)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", pins


def dac_currents(env, vdd, folder, held):
    codes = dco_mismatch.dac_codes()
    text, pins = dac_deck(env, vdd, folder, held, codes)
    (folder / "dac.txt").unlink(missing_ok=True)
    sweep.run_deck(folder, "dac", text).wait()
    path = folder / "dac.txt"
    if not path.is_file():
        raise ValueError(f"the DC sweep wrote no result (see {folder / 'dac.log'})")
    return dco_mismatch.read_dac_sweep(path.read_text(), codes, pins, vdd)


def prepare_seed(env, folder, netlist, wrapper, seed):
    """The seed's folder with its cells and DCO level; returns the folder and the count of transistors drawn."""
    name = "nominal" if seed is None else f"seed_{seed}"
    place = folder / name
    place.mkdir(exist_ok=True)
    sweep.start_file(place)
    copies, level, count = dco_mismatch.mismatched(netlist, wrapper, TOP, CELLS, seed)
    (place / "cells.spice").write_text(netlist + "\n* cells with this seed's threshold shifts\n" + copies)
    (place / "dco.sp").write_text(level)
    return place, count


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    env, folder, vdd, kit = sweep.prepare()
    folder, kit = folder.resolve(), kit.resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    wrapper = WRAPPER.read_text()
    failures = []

    # nominal: range within the dco bench's bounds, vring at mid code, the DAC at that vring
    place, devices = prepare_seed(env, folder, netlist, wrapper, None)
    nominal = {}
    for band, code in RANGE:
        _, fastest, _, _, _ = sweep.plan({}, band, code)
        nominal[(band, code)], _ = transient(env, place, kit, vdd, band, code, fastest, fastest / sweep.SPREAD)
    _, fastest, _, _, _ = sweep.plan({}, *MID)
    nominal[MID], held = transient(env, place, kit, vdd, *MID, fastest, fastest / sweep.SPREAD, probe=True)
    currents = dac_currents(env, vdd, place, held)
    lsb_nominal, steps_nominal = dco_mismatch.dac_steps(currents)
    print(f"nominal: band 0 fine 0 {nominal[RANGE[0]] / 1e9:.4f} GHz, band 31 fine 1023 "
          f"{nominal[RANGE[1]] / 1e9:.4f} GHz, band {MID[0]} fine {MID[1]} {nominal[MID] / 1e9:.4f} GHz with vring "
          f"at {held:.4f} V", flush=True)

    frequencies, steps = {}, {}
    for seed in dco_mismatch.SEEDS:
        place, count = prepare_seed(env, folder, netlist, wrapper, seed)
        if count != devices:
            raise ValueError(f"seed {seed}: {count} transistors drawn, {devices} in the nominal")
        try:
            own = dac_currents(env, vdd, place, held)
            lsb, per_carry = dco_mismatch.dac_steps(own)
            estimates = [nominal[(band, code)] * own[code] / currents[code] for band, code in RANGE]
            pair = tuple(range_point(env, place, kit, vdd, band, code, estimate)
                         for (band, code), estimate in zip(RANGE, estimates))
        except ValueError as error:
            failures.append(f"seed {seed}: {error}")
            print(f"failed: seed {seed}: {error}", flush=True)
            continue
        frequencies[seed], steps[seed] = pair, per_carry
        worst = min(per_carry, key=per_carry.get)
        falling = sum(value <= -1 for value in per_carry.values())
        print(f"seed {seed}: band 0 fine 0 {pair[0] / 1e9:.4f} GHz, band 31 fine 1023 {pair[1] / 1e9:.4f} GHz, "
              f"LSB {lsb * 1e9:.2f} nA, DNL {per_carry[worst]:.2f} LSB at fine {worst}, "
              f"{falling} of {len(per_carry)} carries not rising", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    transients = len(list(folder.glob("*/dco_b*.sp")))
    print(f"ngspice CPU time: {used:.1f} s for {transients} transients and {len(steps) + 1} DC sweeps "
          f"of {len(dco_mismatch.dac_codes())} codes")
    if failures:
        return 1
    ranges = dco_mismatch.range_summary(frequencies)
    dac = dco_mismatch.dac_summary(steps)
    nominal_dac = dco_mismatch.dac_summary({0: steps_nominal})
    print(f"highest band 0 fine 0 at seed {ranges['fmin_seed']}, lowest band 31 fine 1023 at seed "
          f"{ranges['fmax_seed']}, worst DNL at seed {dac['seed']} fine {dac['carry']}")
    print(f"devices = {devices}")
    print(f"seeds = {len(steps)}")
    print(f"threshold_sigma_one_fin_mv = {dco_mismatch.SIGMA_PER_FIN * 1e3:.1f}")
    print(f"fmin_nominal_ghz = {nominal[RANGE[0]] / 1e9:.4f}")
    print(f"fmax_nominal_ghz = {nominal[RANGE[1]] / 1e9:.4f}")
    print(f"vring_held_v = {held:.4f}")
    print(f"lsb_nominal_na = {lsb_nominal * 1e9:.3f}")
    print(f"dnl_nominal_lsb = {nominal_dac['dnl']:.3f}")
    print(f"fmin_worst_ghz = {ranges['fmin'] / 1e9:.4f}")
    print(f"fmax_worst_ghz = {ranges['fmax'] / 1e9:.4f}")
    print(f"dnl_worst_lsb = {dac['dnl']:.3f}")
    print(f"dnl_high_lsb = {dac['dnl_high']:.3f}")
    print(f"nonmonotonic_carries = {dac['nonmonotonic']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
