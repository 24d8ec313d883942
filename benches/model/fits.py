"""Block fits of the model bench on the corner's transistors: DCO surface, code and band lag, bias start-up,
detector offset and resolve time, divider delays and sync latency. One ngspice process at a time."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas import dco, model, waves  # noqa: E402

sys.path.insert(0, str(ROOT / "benches/dco"))
import carry  # noqa: E402
import sweep  # noqa: E402

LEVELS = ["spice/dco.sp", "spice/prescaler.sp", "spice/swallow.sp", "spice/divider.sp", "spice/tileclock.sp"]
BANDS = 32
FINE_CODES = (0, 512, 1023)
BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FINE_PINS = [f"fine_t{unit}" for unit in range(14, -1, -1)] + [f"fine_b{bit}" for bit in range(5, -1, -1)]
REFERENCE_PERIOD = 4e-9

# The bias start-up run steps at 50 a cycle of its code on the fitted surface, with a margin for the surface's
# own settling bias (0.2 to 0.4 %) and the ring's first cycles. The lag run keeps 2 ps: its dead time and time
# constant trade against each other, and at 3.2 ps they moved from 14 and 39.7 to 10 and 43.7 ps (tt, wire
# loads doubled), which moved the model's relock by 16 ns.
STEPS_A_CYCLE = 50
STEP_MARGIN = 1.03
LAG_STEP = 2e-12


class FitError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def start_file(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FitError("PDK_ROOT is not set")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise FitError(f"{osdi}: no OSDI model")
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def header(env):
    return "\n".join([f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *(f".include {ROOT / level}" for level in LEVELS)])


def ngspice(deck, folder, name, minutes=10):
    """Runs one deck; any error line, abort or missing end is a failed simulation."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FitError(f"ngspice {name} ran past {minutes} minutes") from error
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*[Tt]imestep too small", line)]
    if done.returncode != 0 or errors:
        raise FitError(f"ngspice {name} failed: {(errors or [f'exit {done.returncode}'])[0]} (see {log})")
    print(f"model: {name} took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return text


# netlist text

def subckt(path, name):
    """(ports, body lines) of .subckt name in a SPICE file, continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
    raise FitError(f"{path}: no complete .subckt {name}")


def instances(body, cell):
    return [line.split() for line in body if line.split() and line.split()[0].lower().startswith("x")
            and line.split()[-1] == cell]


def dco_drivers(dco_inputs):
    """Instance lines of the top level that drive the DCO's code and enable pins, with vss as ground."""
    _, body = subckt(ROOT / "spice/tileclock.sp", "tileclock")
    found = []
    for line in body:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] == "dco":
            continue
        if any(node in dco_inputs for node in words[1:-1]):
            found.append(" ".join(["0" if node == "vss" else node for node in words]))
    return found


def dco_instance():
    """The top level's dco instance line with vss as ground, and the DCO's input nets."""
    _, body = subckt(ROOT / "spice/tileclock.sp", "tileclock")
    lines = instances(body, "dco")
    if len(lines) != 1:
        raise FitError("spice/tileclock.sp: expected one dco instance")
    words = lines[0]
    nodes = words[1:-1]
    ports, _ = subckt(ROOT / "spice/dco.sp", "dco")
    if len(nodes) != len(ports):
        raise FitError("the dco instance and the dco level have different port counts")
    inputs = set(nodes[2:-3])
    return " ".join(["0" if node == "vss" else node for node in words]), inputs, nodes[-3:]


def ring_kick(vdd):
    """.ic lines that start the ring off its symmetric operating point (a simulated ring can sit there). The
    ring's supply is left to the operating point: held as well, it leaves no solution at ff -40 C."""
    _, body = subckt(ROOT / "spice/dco.sp", "dco")
    rings = instances(body, "dco_ring")
    if len(rings) != 1:
        raise FitError("spice/dco.sp: expected one dco_ring instance")
    phases = rings[0][1:-1][-3:]
    return (f".ic v(xdco.{phases[0]})={0.21 * vdd:.4g} v(xdco.{phases[1]})={0.41 * vdd:.4g} "
            f"v(xdco.{phases[2]})={0.31 * vdd:.4g}")


def code_levels(band, fine):
    thermometer = [int(unit < (fine >> 6)) for unit in range(14, -1, -1)]
    binary = [(fine >> bit) & 1 for bit in range(5, -1, -1)]
    return dict(zip(BAND_PINS + FINE_PINS, [(band >> bit) & 1 for bit in range(4, -1, -1)] + thermometer + binary))


def dco_bench(env, sources, vdd, driven=()):
    """The DCO with the top level's drivers on the nets in driven, the output buffer into the clock root and the
    prescaler's input stage on the other two phases. sources: a source line for each driven net, and the
    sources of every other DCO pin."""
    line, inputs, phases = dco_instance()
    drivers = [driver for driver in dco_drivers(inputs) if set(driver.split()[1:-1]) & set(driven)]
    if len(drivers) != len(driven):
        raise FitError(f"{len(drivers)} top-level drivers for the {len(driven)} nets {' '.join(driven)}")
    return [
        header(env),
        "vdd vdd 0 {vdd}",
        *sources,
        *drivers,
        line,
        f"xoutbuf vdd 0 {phases[0]} clk_out outbuf",
        "croot clk_out 0 {30f*cfac}",
        f"xload1 vdd 0 {phases[1]} prescaler_input_copy",
        f"xload2 vdd 0 {phases[2]} prescaler_input_copy",
        ring_kick(vdd),
        "* at ff -40 C the band bank leaves source stepping no operating point without a 1 Gohm shunt on every",
        "* node (under 1 nA against microamperes in the bias)",
        ".option rshunt=1e9",
    ]


def max_step(fastest):
    """Step cap of a DCO run whose fastest code runs at fastest (Hz) on the fitted surface."""
    return float(f"{1 / (STEPS_A_CYCLE * STEP_MARGIN * fastest):.4g}")


def surface_frequency(surface, band, code):
    """Frequency at a fine code of a band, from the quadratic through the band's fitted points."""
    return float(np.polyval(np.polyfit(FINE_CODES, surface[band], 2), code))


# DCO surface

# Each band is one transient: fine 0, 512 and 1023 in turn, each held for SEGMENT_SETTLE and three periods.
# The ring takes about a nanosecond to settle from its kicked start, a fine step about a tenth of that.
SEGMENT_SETTLE = 0.3e-9
FIRST_SETTLE = 1.2e-9
SEGMENT_PERIODS = 3
# bounds of a band from the one above it: adjacent bands lie 1.8 to 4.0 % apart at every corner
BELOW_ABOVE = 0.9
# band 31 is first tried between these, then between 4 and 12 GHz
TOP_SLOWEST, TOP_FASTEST = 6.5e9, 10.5e9


def segment_times(slowest):
    """Start of each fine code's segment and the run's end; slowest: a lower bound (Hz) of each code's frequency."""
    starts, at = [], FIRST_SETTLE - SEGMENT_SETTLE
    for bound in slowest:
        starts.append(at)
        at += SEGMENT_SETTLE + (SEGMENT_PERIODS + 1) / bound
    return starts, at


def held(pin, level, vdd):
    """A code pin that never moves in a run: its level straight on the DCO's active-low pin through 1 kohm. The
    code driver is left out, because a static pin costs time and adds nothing."""
    node = re.sub(r"(\d+)$", r"_n\1", pin)
    return [f"v{pin} {pin}_source 0 dc {vdd * (1 - level)}", f"r{pin} {pin}_source {node} {{1k*rfac}}"]


def held_enable(vdd):
    return [f"ven en_source 0 dc {vdd}", "ren en_source en {1k*rfac}"]


def band_sources(band, starts, vdd):
    """Sources of one band's run, straight on the DCO's active-low pins through 1 kohm: the fine code steps at
    each segment start."""
    lines = []
    levels = [code_levels(band, code) for code in FINE_CODES]
    for pin in BAND_PINS + FINE_PINS:
        values = [1 - level[pin] for level in levels]
        node = re.sub(r"(\d+)$", r"_n\1", pin)
        if len(set(values)) == 1:
            lines += held(pin, levels[0][pin], vdd)
            continue
        points = [f"0 {vdd * values[0]}"]
        for start, before, after in zip(starts[1:], values[:-1], values[1:]):
            points += [f"{start:.4e} {vdd * before}", f"{start + 10e-12:.4e} {vdd * after}"]
        lines.append(f"v{pin} {pin}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{pin} {pin}_source {node} {{1k*rfac}}")
    return lines + held_enable(vdd)


def band_run(env, folder, band, slowest, fastest, vdd, name=None):
    """Frequencies of one band at FINE_CODES; slowest: a lower bound of each code's frequency, fastest: an upper
    bound of the band (Hz). A code outside its bounds fails the run."""
    starts, stop = segment_times(slowest)
    stop = float(f"{stop:.4e}")
    name = name or f"surface_b{band}"
    lines = [f"* dco surface: band {band} at fine {', '.join(str(code) for code in FINE_CODES)}",
             *dco_bench(env, band_sources(band, starts, vdd), vdd),
             "* source stepping alone finds the operating point in a tenth of the iterations",
             ".option gminsteps=0",
             f".tran 1p {stop:.4e} 0 {1 / (50 * fastest):.4g}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.data v(clk_out)",
             ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder, name)
    t, v = waves.read_wrdata(Path(folder) / f"{name}.data", ["clk_out"])["clk_out"]
    if t[-1] < stop * (1 - 1e-6):
        raise FitError(f"{name}: the transient stopped at {t[-1]:g} s")
    edges = waves.crossings(t, v, vdd / 2, "rise")
    ends = starts[1:] + [stop]
    try:
        found = [model.segment_frequency(edges, start + SEGMENT_SETTLE, SEGMENT_PERIODS, end=end)
                 for start, end in zip(starts, ends)]
    except ValueError as error:
        raise FitError(f"{name}: {error}") from error
    if max(found) > fastest:
        raise FitError(f"{name}: {max(found) / 1e9:.3f} GHz is above the bound of the time step")
    return found


def surface(env, folder, vdd):
    """{band: [f at each of FINE_CODES]} in Hz, from band 31 down. Each code's segment is bounded by the same
    code of the band above, and the time step holds 50 a cycle at the band above's top frequency. A band outside
    those bounds runs again within 15 % of the band above, and band 31 outside its first bounds runs again
    between 4 and 12 GHz."""
    try:
        found = {BANDS - 1: band_run(env, folder, BANDS - 1, [TOP_SLOWEST] * len(FINE_CODES), TOP_FASTEST, vdd)}
    except FitError as error:
        print(f"model: {error}; run again between 4 and 12 GHz", file=sys.stderr)
        found = {BANDS - 1: band_run(env, folder, BANDS - 1, [4.0e9] * len(FINE_CODES), 12.0e9, vdd,
                                     f"surface_b{BANDS - 1}_wide")}
    for band in range(BANDS - 2, -1, -1):
        above = found[band + 1]
        try:
            found[band] = band_run(env, folder, band, [BELOW_ABOVE * value for value in above], 1.02 * above[-1], vdd)
        except FitError as error:
            print(f"model: {error}; run again within 15 % of band {band + 1}", file=sys.stderr)
            found[band] = band_run(env, folder, band, [0.85 * above[0]] * len(FINE_CODES), 1.02 * above[-1], vdd,
                                   f"surface_b{band}_wide")
    return found


# code and band lag, bias start-up

LAG_BAND, LAG_LOW, LAG_HIGH = 16, 256, 768
FINE_STEP_AT, BAND_STEP_AT, LAG_STOP = 2.5e-9, 6.0e-9, 9.5e-9
BIAS_BAND, BIAS_FINE, BIAS_AT, BIAS_STOP = 27, 512, 0.2e-9, 30e-9


def step_source(pin, before, after, at, vdd):
    if before == after:
        return f"v{pin} {pin} 0 dc {vdd * before}"
    return f"v{pin} {pin} 0 pwl(0 {vdd * before} {at:.4e} {vdd * before} {at + 10e-12:.4e} {vdd * after})"


def lag(env, folder, vdd):
    """Fine step LAG_LOW to LAG_HIGH, then band LAG_BAND to LAG_BAND + 1: dead time and time constant of each."""
    first = code_levels(LAG_BAND, LAG_LOW)
    second = code_levels(LAG_BAND, LAG_HIGH)
    third = code_levels(LAG_BAND + 1, LAG_HIGH)
    sources = ["ven_n en_n 0 dc 0"]
    for pin in BAND_PINS + FINE_PINS:
        if first[pin] != second[pin]:
            sources.append(step_source(pin, first[pin], second[pin], FINE_STEP_AT, vdd))
        else:
            sources.append(step_source(pin, second[pin], third[pin], BAND_STEP_AT, vdd))
    # every pin keeps its code driver here: the band time constant, a few picoseconds behind a dead time of
    # over 100, is barely defined by the fit and moves with any change to the static pins' drive
    lines = ["* dco lag: a fine code step, then a band step", *dco_bench(env, sources, vdd, ["en_n", *BAND_PINS, *FINE_PINS]),
             ".option gminsteps=0",
             f".tran 1p {LAG_STOP:g} 0 {LAG_STEP:g}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata lag.data v(clk_out)", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder, "dco_lag")
    t, v = waves.read_wrdata(Path(folder) / "lag.data", ["clk_out"])["clk_out"]
    edges = waves.crossings(t, v, vdd / 2, "rise")
    fine = model.fit_lag(edges[(edges > 1.0e-9) & (edges < BAND_STEP_AT)], FINE_STEP_AT)
    band = model.fit_lag(edges[edges > FINE_STEP_AT + 2.0e-9], BAND_STEP_AT)
    return fine, band


def bias(env, folder, vdd, step):
    """Enable step at band BIAS_BAND, mid fine: time constant of the start-up. step: the step cap (s)."""
    levels = code_levels(BIAS_BAND, BIAS_FINE)
    sources = [line for pin in BAND_PINS + FINE_PINS for line in held(pin, levels[pin], vdd)]
    sources.append(f"ven_n en_n 0 pwl(0 {vdd} {BIAS_AT:.4e} {vdd} {BIAS_AT + 10e-12:.4e} 0)")
    lines = ["* dco start-up from the enable through the top level's driver", *dco_bench(env, sources, vdd, ["en_n"]),
             ".option gminsteps=0",
             f".tran 1p {BIAS_STOP:g} 0 {step:g}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata bias.data v(clk_out)", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder, "dco_bias_start")
    t, v = waves.read_wrdata(Path(folder) / "bias.data", ["clk_out"])["clk_out"]
    return model.fit_start(waves.crossings(t, v, vdd / 2, "rise"), BIAS_AT)


# detector

def detector_deck(env, lead, before, calibration, vdd, name):
    """Reference buffer and detector; div/divb from code drivers cross lead ahead of the detector clock in the
    test cycle, and before ahead of it in the cycle before. calibration: the stimulus delay to the pins."""
    period, edge = REFERENCE_PERIOD, 0.3e-9

    def cross(at):
        return at + calibration

    times = [cross(edge - before), cross(edge + period / 2 - before), cross(edge + period - lead),
             cross(edge + 1.5 * period - lead)]
    rise = " ".join(f"{at - 10e-12:.5e} {level_a} {at + 10e-12:.5e} {level_b}"
                    for at, (level_a, level_b) in zip(times, [(vdd, 0), (0, vdd), (vdd, 0), (0, vdd)]))
    fall = " ".join(f"{at - 10e-12:.5e} {level_a} {at + 10e-12:.5e} {level_b}"
                    for at, (level_a, level_b) in zip(times, [(0, vdd), (vdd, 0), (0, vdd), (vdd, 0)]))
    return "\n".join([
        "* detector: one warm-up decision, then the test decision",
        header(env),
        "vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} {edge - 10e-12:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "rref ref_source ref_in {50*rfac}",
        "xref vdd 0 ref_in ref_pd ref_logic refbuf",
        "xref_logic_drv vdd 0 ref_logic ref_logic_n code_driver",
        f"vdiv_in div_in 0 pwl(0 {vdd} {rise})",
        f"vdivb_in divb_in 0 pwl(0 0 {fall})",
        "xdiv_drv vdd 0 div_in div code_driver",
        "xdivb_drv vdd 0 divb_in divb code_driver",
        "cwire_div div 0 {cwire}",
        "cwire_divb divb 0 {cwire}",
        "xpd vdd 0 ref_pd div divb early late bbpd",
        "xearly_drv vdd 0 early early_n code_driver",
        "xlate_load vdd 0 late late_n code_driver",
        "* judged 0.1 ns before the logic samples early, half a reference cycle after the test edge: with wire",
        "* loads doubled at ss a lead near the flip leaves the sense amplifier stalled for about 0.5 ns",
        f".tran 1p {edge + 1.5 * period - 0.1e-9:.4e} 0 1p",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.data v(ref_pd) v(div) v(divb) v(early) v(late)",
        ".endc", ".end"])


def detector_run(env, folder, lead, before, calibration, vdd, name):
    ngspice(detector_deck(env, lead, before, calibration, vdd, name) + "\n", folder, name)
    data = waves.read_wrdata(Path(folder) / f"{name}.data", ["ref_pd", "div", "divb", "early", "late"])
    t = data["ref_pd"][0]
    clock = waves.crossings(t, data["ref_pd"][1], vdd / 2, "rise")
    if len(clock) != 2:
        raise FitError(f"{name}: {len(clock)} detector clock edges, two expected")
    split = waves.crossings(t, data["div"][1] - data["divb"][1], 0.0, "rise")
    split = split[split > clock[0] + REFERENCE_PERIOD / 2]
    if len(split) == 0:
        raise FitError(f"{name}: div never crossed divb in the test cycle")
    moves = []
    for output in ("early", "late"):
        try:
            edges = waves.crossings(t, data[output][1], vdd / 2, "rise")
        except ValueError:
            edges = np.array([])
        try:
            edges = np.concatenate([edges, waves.crossings(t, data[output][1], vdd / 2, "fall")])
        except ValueError:
            pass
        moves += [edge for edge in edges if edge > clock[1] - 20e-12]
    return model.detector_result(clock[1], float(split[0]), data["early"][1][-1], data["late"][1][-1],
                                 max(moves) if moves else None, vdd)


def detector(env, folder, vdd):
    """Offset (flip lead, mean after each previous sign), hysteresis and the worst resolve time."""
    probe = detector_run(env, folder, 0.0, 100e-12, 0.0, vdd, "detector_calibration")
    calibration = probe["clock"] - probe["cross"]
    flips, resolves = {}, []
    for before in (100e-12, -100e-12):
        low, high = -4e-12, 4e-12
        # three halvings leave the flip within 0.5 ps, well inside the loop's own steps
        for step in range(3):
            middle = (low + high) / 2
            run = detector_run(env, folder, middle, before, calibration, vdd, f"detector_{'e' if before > 0 else 'l'}{step}")
            if run["early"]:
                high = middle
            else:
                low = middle
            resolves.append((run["lead"], run["resolve"]))
        flips[before > 0] = (low + high) / 2
        if abs(flips[before > 0]) > 3.4e-12:
            raise FitError(f"the detector's flip lies outside +-4 ps after a {'early' if before > 0 else 'late'} decision")
    for lead in (2e-12, -2e-12):
        # after a warm-up of the other sign, so both outputs move in the test cycle
        flip = flips[False] if lead > 0 else flips[True]
        run = detector_run(env, folder, flip + lead, -lead * 50, calibration, vdd,
                           f"detector_resolve_{'e' if lead > 0 else 'l'}")
        if run["early"] != (lead > 0):
            raise FitError(f"the detector read {'early' if run['early'] else 'late'} 2 ps from its flip point")
        resolves.append((run["lead"], run["resolve"]))
    offset = (flips[True] + flips[False]) / 2
    worst = max(resolve for lead, resolve in resolves if abs(lead - offset) >= 1e-12 and resolve is not None)
    return {"detector_offset_ps": offset * 1e12, "detector_hysteresis_ps": (flips[True] - flips[False]) / 2 * 1e12,
            "detector_resolve_ps": worst * 1e12}


# divider

DIVIDER_RATIO = 27
DIVIDER_RELEASE = 1.13e-9
# 0.4 ns after the second div edge that follows the release at tt
DIVIDER_STOP = 7.6e-9


def divider(env, folder, vdd):
    """The divider at N = DIVIDER_RATIO from a clock at N x 250 MHz: delays of pout and div behind the clock,
    the pout edges from the sync release to the first div edge, period and duty."""
    ports, _ = subckt(ROOT / "spice/divider.sp", "divider")
    known = ["vdd", "vss", "clk", "a1", "a0", "b3", "b2", "b1", "b0", "sync", "div", "divb"]
    if ports[:12] != known or ports[12:] not in ([], ["pout"]):
        raise FitError(f"divider ports {' '.join(ports)} are not the expected ones")
    pout = "pout" if "pout" in ports else "xdut.pout"
    nodes = " ".join("0" if port == "vss" else port for port in ports)
    b_code, a_code = DIVIDER_RATIO // 4, DIVIDER_RATIO % 4
    levels = {"b3": b_code >> 3 & 1, "b2": b_code >> 2 & 1, "b1": b_code >> 1 & 1, "b0": b_code & 1,
              "a1": a_code >> 1 & 1, "a0": a_code & 1}
    period = REFERENCE_PERIOD / DIVIDER_RATIO
    lines = ["* divider: delays and sync latency", header(env), "vdd vdd 0 {vdd}",
             f"vclk clk_in 0 pulse({vdd} 0 100p 15p 15p {period / 2 - 15e-12:.5e} {period:.5e})",
             "xclk_drv1 vdd 0 clk_in clk_mid code_driver", "xclk_drv2 vdd 0 clk_mid clk code_driver",
             f"vsync sync_n 0 pwl(0 0 {DIVIDER_RELEASE:.4e} 0 {DIVIDER_RELEASE + 15e-12:.4e} {vdd})",
             "xsync_drv vdd 0 sync_n sync code_driver"]
    for pin, level in levels.items():
        lines += [f"v{pin} {pin}_n 0 dc {vdd * (1 - level)}", f"x{pin}_drv vdd 0 {pin}_n {pin} code_driver"]
    lines += [f"xdut {nodes} divider",
              "* loads: the detector's input pair, and the logic's clock buffer on pout",
              "vref_idle ref_idle 0 dc 0", "xpd vdd 0 ref_idle div divb early late bbpd",
              *([f"xpout_load vdd 0 {pout} pout_n pout_driver"] if pout == "pout" else []),
              "* no operating point (uic): sync holds the counters from the start",
              f".tran 1p {DIVIDER_STOP:g} 0 3p uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata divider.data v(clk) v({pout}) v(sync) v(div) v(divb)", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", folder, "divider")
    data = waves.read_wrdata(Path(folder) / "divider.data", ["clk", "pout", "sync", "div", "divb"])
    t = data["clk"][0]
    return model.fit_divider(
        clock=waves.crossings(t, data["clk"][1], vdd / 2, "rise"),
        pout=waves.crossings(t, data["pout"][1], vdd / 2, "rise"),
        release=float(waves.crossings(t, data["sync"][1], vdd / 2, "fall")[0]),
        div_rise=waves.crossings(t, data["div"][1] - data["divb"][1], 0.0, "rise"),
        div_fall=waves.crossings(t, data["div"][1] - data["divb"][1], 0.0, "fall"),
        ratio=DIVIDER_RATIO)


# fine DAC carries

def carries(env, folder, vdd):
    """The lowest frequency step across a thermometer carry (LSB) at the dco_carry bench's points, with that
    bench's deck and loads; the model folds every carry by it."""
    kit = sweep.kit_file(folder)
    try:
        steps = carry.measure(env, Path(folder), kit, vdd, out=lambda line: print(f"model: carry {line}", file=sys.stderr))
        worst, band, code = dco.carry_worst(steps)
    except ValueError as error:
        raise FitError(f"carry: {error}") from error
    print(f"model: lowest carry step {worst:+.3f} LSB at band {band}, fine {code - 1} to {code}", file=sys.stderr)
    return worst


def all_fits(env, folder, corner):
    vdd = float(env["SIGNOFF_VDD"])
    start_file(folder)
    fit = {"corner": corner, "vdd": vdd, "fine_codes": list(FINE_CODES)}
    fit.update(divider(env, folder, vdd))
    fit.update(detector(env, folder, vdd))
    (fine_delay, fine_tau), (band_delay, band_tau) = lag(env, folder, vdd)
    fit.update({"fine_delay_ps": fine_delay * 1e12, "fine_tau_ps": fine_tau * 1e12,
                "band_delay_ps": band_delay * 1e12, "band_tau_ps": band_tau * 1e12})
    found = surface(env, folder, vdd)
    fit["bias_tau_ps"] = bias(env, folder, vdd, max_step(surface_frequency(found, BIAS_BAND, BIAS_FINE))) * 1e12
    fit["surface_hz"] = {str(band): values for band, values in found.items()}
    fit["carry_step_lsb"] = carries(env, folder, vdd)
    return fit
