"""DCO bench: every band at fine 0 and full scale, one transient each, on the corner's transistors."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import kitcells  # noqa: E402
from meas import dco, waves  # noqa: E402

DRIVER = "INVx1_ASAP7_75t_L"
# settling: the supply node and the bias settle in about 0.5 ns, the ring and restorers in two periods
SETTLE_TIME = 0.5e-9
SETTLE_PERIODS = 2
PERIODS = 4
# slowest expected frequency of a band against its bound
SPREAD = 1.6
STEPS_A_CYCLE = 50
# a frequency above any corner's, per band: full fine at band 31 (ff) near 9.4 GHz, bank ratio near 2.3
TOP_GHZ = 10.3
BANK_RATIO = 2.3


def ceiling(band):
    """Frequency bound of a band, in Hz; the time step and run length follow from it."""
    return TOP_GHZ * 1e9 / (1 + (BANK_RATIO - 1) * (dco.BANDS - 1 - band) / (dco.BANDS - 1))


def max_step(band):
    return float(f"{1 / (STEPS_A_CYCLE * ceiling(band)):.4g}")


def settle_time(band, spread=SPREAD):
    return SETTLE_TIME + spread * SETTLE_PERIODS / ceiling(band)


def stop_time(band, spread=SPREAD):
    return float(f"{settle_time(band, spread) + spread * PERIODS / ceiling(band):.4g}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def start_file(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise RuntimeError(f"{osdi}: no OSDI model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")



def prepare():
    """The run folder with its start file and kit driver cells; returns the environment, folder, vdd and kit file."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    start_file(folder)
    kit = folder / "kit_cells.sp"
    kit.write_text(kitcells.cells([DRIVER]))
    return env, folder, float(env["SIGNOFF_VDD"]), kit

def testbench(header, netlist, kit, enable="dc 0", fast_start=True):
    band_pins = [f"band_n{k}" for k in range(4, -1, -1)]
    fine_pins = [f"fine_t_n{k}" for k in range(14, -1, -1)] + [f"fine_b_n{k}" for k in range(5, -1, -1)]
    lines = [
        "dco sweep: one transient per band and fine code",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice/dco.sp"}"',
        f'.include "{kit}"',
        "",
        "* supplies: the dco alone on vdco, drivers and loads on vaux",
        "vdco vdd 0 {vdd}",
        "vaux vdda 0 {vdd}",
        "",
        "* enable from a kit inverter",
        f"ven en_in 0 {enable}",
        f"xen 0 vdda en_in en {DRIVER}",
        "",
        "* code pins held at their level through 1 kohm: they never move in a run, and the kit's extracted",
        "* inverters on all 26 of them took half the run time to set the same level",
    ]
    for pin in band_pins + fine_pins:
        lines.append(f"v{pin} {pin}_source 0 dc 0")
        lines.append(f"r{pin} {pin}_source {pin} 1k")
    lines += [
        "cw_en en 0 {cwire}",
        *[f"cw_{pin} {pin} 0 {{cwire}}" for pin in band_pins + fine_pins],
        "",
        f"xdco vdd 0 en {' '.join(band_pins)} {' '.join(fine_pins)} ck0 ck1 ck2 dco",
        "",
        "* loads as in the tileclock level: output buffer and clock root on ck0, the prescaler's clock input on ck1",
        "* and its copy on ck2",
        "xoutbuf vdda 0 ck0 clk_out outbuf",
        "croot clk_out 0 {30f*cfac}",
        "xload1 vdda 0 ck1 prescaler_input_copy",
        "xload2 vdda 0 ck2 prescaler_input_copy",
        "",
        "* start near the running state: ring nodes spread about their mean, so the restorers' coupling",
        "* capacitors hold their running charge and the ring starts at once. vring is left to the operating",
        "* point, where the DAC feeds the ring's crowbar current: held as well, it leaves no solution at ff -40 C.",
        ".ic v(xdco.ph0)=0.15 v(xdco.ph1)=0.29 v(xdco.ph2)=0.22",
        "* at ff -40 C the bank leaves source stepping and gmin stepping no operating point; a 1 Gohm shunt on",
        "* every node (under 1 nA, against 8 uA in the bias core) lets source stepping find it",
        ".option rshunt=1e9",
    ]
    if fast_start:
        lines += [
            "* source stepping alone finds most operating points in a tenth of the iterations;",
            "* a run whose operating point it misses is run again with gmin stepping",
            ".option gminsteps=0",
        ]
    return lines, band_pins, fine_pins


def control(runs, band_pins, fine_pins, vdd, folder, spread=SPREAD):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, code in runs:
        thermometer, binary = dco.fine_pins(code)
        levels = dict(zip(band_pins, dco.band_pins(band)))
        levels.update(zip(fine_pins, thermometer + binary))
        # each run starts from the parsed circuit, not from the last run's solution
        lines.append("reset")
        for pin, level in levels.items():
            lines.append(f"alter v{pin} dc={vdd if level else 0}")
        lines.append(f"tran 1p {stop_time(band, spread):g} 0 {max_step(band):g}")
        lines.append(f"wrdata {folder / result_name(band, code)} v(ck0) i(vdco)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return lines


def result_name(band, code):
    return f"run_b{band}_f{code}.txt"


def measure(folder, band, code, vdd, spread=SPREAD):
    traces = waves.read_wrdata(folder / result_name(band, code), ["ck0", "idd"])
    t, clock = traces["ck0"]
    if t[-1] < stop_time(band, spread) * (1 - 1e-6):
        raise ValueError(f"the transient stopped at {t[-1]:g} s")
    f = dco.frequency(t, clock, vdd / 2, settle_time(band, spread), min_edges=PERIODS, spread=0.01)
    if f > ceiling(band):
        raise ValueError(f"{f / 1e9:.3f} GHz is above the bound that sets the time step, {ceiling(band) / 1e9:.3f} GHz")
    edges = waves.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > settle_time(band, spread)]
    current = -waves.average(*traces["idd"], edges[0], edges[-1])
    return f, current


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (signoff: 1)")
    parser.add_argument("--bands", default="0-31", help="band range, for work by hand")
    parser.add_argument("--codes", default="0,1023", help="fine codes, for work by hand")
    parser.add_argument("--spread", type=float, default=SPREAD,
                        help="longer runs for slow crossings outside CI, by hand")
    parser.add_argument("--fastest", action="store_true",
                        help="the fastest band at full fine code alone, printed as fmax_ghz")
    args = parser.parse_args(argv)
    if args.fastest:
        args.bands, args.codes = f"{dco.BANDS - 1}-{dco.BANDS - 1}", str(dco.FINE_MAX)

    env, folder, vdd, kit = prepare()
    first, last = (int(x) for x in args.bands.split("-"))
    codes = [int(code) for code in args.codes.split(",")]
    runs = [(band, code) for band in range(first, last + 1) for code in codes]

    for band, code in runs:
        (folder / result_name(band, code)).unlink(missing_ok=True)

    missing = runs
    for attempt, fast_start in enumerate((True, False)):
        bench, band_pins, fine_pins = testbench(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kit,
                                                fast_start=fast_start)
        groups = [missing[k::args.jobs] for k in range(args.jobs) if missing[k::args.jobs]]
        processes = []
        for k, group in enumerate(groups):
            text = "\n".join(bench + [""] + control(group, band_pins, fine_pins, vdd, folder, args.spread)) + "\n"
            processes.append(run_deck(folder, f"dco_sweep{attempt}_{k}", text))
        for process in processes:
            process.wait()
        missing = [(band, code) for band, code in runs if not (folder / result_name(band, code)).is_file()]
        if not missing:
            break
        if fast_start:
            print(f"{len(missing)} runs found no operating point by source stepping; run again with gmin stepping")
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    rows, failures = [], []
    for band, code in runs:
        try:
            f, current = measure(folder, band, code, vdd, args.spread)
        except ValueError as error:
            failures.append(f"band {band} fine {code}: {error}")
            continue
        rows.append((band, code, f, current))
    dco.write_csv(folder / "dco_table.csv", rows)
    print(f"ngspice CPU time: {used:.1f} s for {len(runs)} transients")
    for band, code, f, current in rows:
        print(f"band {band:2d} fine {code:4d}: {f / 1e9:.4f} GHz, {current * 1e3:.3f} mA")
    if failures:
        for line in failures:
            print(f"failed: {line}")
        return 1
    if args.fastest:
        print(f"fmax_ghz = {rows[0][2] / 1e9:.4f}")
        return 0
    if (first, last) != (0, dco.BANDS - 1) or codes != [0, dco.FINE_MAX]:
        return 0
    table = {(band, code): f for band, code, f, _ in rows}
    try:
        figures = dco.figures(table)
    except ValueError as error:
        print(f"failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
