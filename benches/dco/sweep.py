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
# The first run of each fine code starts kicked from the operating point, and every later one from an operating
# point with every node held where the same code of the band above ended, so only the bank moves at its start.
# At band 31 (tt) a kicked start reads 0.55 % high 0.8 ns on and settles within 0.03 % by 2 ns; a start from the
# band above is within 0.05 % by 0.6 ns.
COLD_SETTLE = 2.0e-9
WARM_SETTLE = 0.6e-9
PERIODS = 4
# slowest expected frequency of a cold run against its band's ceiling, of a warm run against the band above
SPREAD = 1.6
WARM_SPREAD = 1.1
STEPS_A_CYCLE = 50
# a frequency above any corner's, per band: full fine at band 31 (ff) near 9.9 GHz, bank ratio near 2.3
TOP_GHZ = 10.3
BANK_RATIO = 2.3


def ceiling(band):
    """Frequency bound of a band, in Hz; a cold run's time step and length follow from it."""
    return TOP_GHZ * 1e9 / (1 + (BANK_RATIO - 1) * (dco.BANDS - 1 - band) / (dco.BANDS - 1))


def step_for(frequency):
    return float(f"{1 / (STEPS_A_CYCLE * frequency):.4g}")


def plan(table, band, code, spread=SPREAD):
    """(start, bound, step cap, settle time, stop time) of a run. A run whose band above was measured at the
    same code starts warm from it, is bounded by it (every band runs slower than the one above it) and lasts
    PERIODS periods of WARM_SPREAD below it; any other starts cold within its band's ceiling. spread / SPREAD
    stretches every run, for slow crossings by hand."""
    scale = spread / SPREAD
    above = table.get((band + 1, code))
    if above is None:
        start, fastest, settle, slowest = "cold", ceiling(band), COLD_SETTLE, ceiling(band) / SPREAD
    else:
        start, fastest, settle, slowest = "warm", above, WARM_SETTLE, above / WARM_SPREAD
    settle *= scale
    return start, fastest, step_for(fastest), settle, float(f"{settle + scale * PERIODS / slowest:.4g}")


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



def kit_file(folder):
    """The kit driver cells written into folder; returns the file."""
    kit = Path(folder) / "kit_cells.sp"
    kit.write_text(kitcells.cells([DRIVER]))
    return kit


def prepare():
    """The run folder with its start file and kit driver cells; returns the environment, folder, vdd and kit file."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    start_file(folder)
    return env, folder, float(env["SIGNOFF_VDD"]), kit_file(folder)

def testbench(header, netlist, kit, enable="dc 0", fast_start=True, warm=None):
    """Deck lines up to the control block; warm: .ic lines of a state to start from in place of the kick."""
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
    if warm is not None:
        # under uic the devices' inner nodes, which .ic can't reach, start at 0 V and the ring collapses; held
        # through the operating point, every outer node fixes them
        kick = lines.index(".ic v(xdco.ph0)=0.15 v(xdco.ph1)=0.29 v(xdco.ph2)=0.22")
        lines[kick:kick + 1] = ["* every node where the same code of the band above ended", *warm]
    if fast_start:
        lines += [
            "* source stepping alone finds most operating points in a tenth of the iterations;",
            "* a run whose operating point it misses is run again with gmin stepping",
            ".option gminsteps=0",
        ]
    return lines, band_pins, fine_pins


def code_alters(band, code, band_pins, fine_pins, vdd):
    """alter lines that set every code pin's source to its own active-low level at a band and fine code."""
    thermometer, binary = dco.fine_pins(code)
    levels = dict(zip(band_pins, dco.band_pins(band)))
    levels.update(zip(fine_pins, thermometer + binary))
    return [f"alter v{pin} dc={vdd if level else 0}" for pin, level in levels.items()]


def control(band, code, band_pins, fine_pins, vdd, folder, cap, stop):
    """Control block of one run: the pin levels, the transient, its clock and supply current, and its last state
    for the next run."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *code_alters(band, code, band_pins, fine_pins, vdd)]
    # the 100 ps print step only sets the grid of the state file; the clock is written at every time point
    lines.append(f"tran 100p {stop:g} 0 {cap:g}")
    lines.append(f"wrdata {folder / result_name(band, code)} v(ck0) i(vdco)")
    lines += ["linearize", f"wrdata {folder / state_name(band, code)} all"]
    lines += ["quit", ".endc", ".end"]
    return lines


def result_name(band, code):
    return f"run_b{band}_f{code}.txt"


def state_name(band, code):
    return f"state_b{band}_f{code}.txt"


def warm_ic(path):
    """.ic lines of every node at the last row of a state file; branch currents, the devices' inner nodes and
    source nodes are left out."""
    text = Path(path).read_text().split("\n")
    rows = [line.split() for line in text[1:] if line.strip()]
    names = text[0].split()
    if not rows or len(rows[-1]) != len(names):
        raise ValueError(f"{path}: no complete last row")
    lines = [f".ic v({name})={float(value):.6g}" for name, value in zip(names, rows[-1])
             if name != "time" and "#" not in name and not name.endswith("_source") and name != "en_in"]
    if not any(line.startswith(".ic v(xdco.vring)=") for line in lines):
        raise ValueError(f"{path}: no node of the DCO")
    return lines


def measure(folder, band, code, vdd, settle, stop, step_bound):
    """Frequency and supply current of one run after settle; step_bound: the frequency (Hz) that set its step
    cap, which the run must stay below."""
    traces = waves.read_wrdata(folder / result_name(band, code), ["ck0", "idd"])
    t, clock = traces["ck0"]
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the transient stopped at {t[-1]:g} s")
    f = dco.frequency(t, clock, vdd / 2, settle, min_edges=PERIODS, spread=0.01)
    if f >= step_bound:
        raise ValueError(f"{f / 1e9:.3f} GHz is not below the bound that sets the time step, "
                         f"{step_bound / 1e9:.3f} GHz")
    edges = waves.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > settle]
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
        (folder / state_name(band, code)).unlink(missing_ok=True)

    # each code from the top band down, every run after the first warm from the band above
    rows, failures, table = [], [], {}
    for code in codes:
        for band in range(last, first - 1, -1):
            start, fastest, cap, settle, stop = plan(table, band, code, args.spread)
            warm = warm_ic(folder / state_name(band + 1, code)) if start == "warm" else None
            for attempt, fast_start in enumerate((True, False)):
                bench, band_pins, fine_pins = testbench(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], kit,
                                                        fast_start=fast_start, warm=warm)
                text = "\n".join(bench + [""] + control(band, code, band_pins, fine_pins, vdd, folder, cap, stop))
                run_deck(folder, f"dco_b{band}_f{code}_{start}{attempt}", text + "\n").wait()
                if (folder / result_name(band, code)).is_file():
                    break
                if fast_start:
                    print(f"band {band} fine {code}: no operating point by source stepping; run again with gmin stepping")
            try:
                f, current = measure(folder, band, code, vdd, settle, stop, fastest)
            except ValueError as error:
                failures.append(f"band {band} fine {code}: {error}")
                continue
            rows.append((band, code, f, current))
            table[(band, code)] = f
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    rows.sort()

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
