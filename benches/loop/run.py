"""Closed loop on transistors: finds the 7.0 GHz codes, aligns the reference and runs the loop with 20 ps steps."""

import argparse
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas import loop, model, waves  # noqa: E402

TARGET_HZ = 7.0e9
REFERENCE_HZ = 250e6
RATIO = 28
START_GEAR = 5  # low gear: the run starts in lock
SETTLE_BAND = 2e-12  # a tenth of the 20 ps step
JITTER_CYCLES = 32
SETTLED = 8e-9  # the DCO has left its start-up transient; the bias still creeps by about 1 MHz
PERIOD = 1 / REFERENCE_HZ
LEVELS = ["spice/dco.sp", "spice/prescaler.sp", "spice/swallow.sp", "spice/divider.sp", "spice/tileclock.sp"]
CODE_PINS = ([f"band{i}" for i in range(4, -1, -1)] + [f"fine_t{i}" for i in range(14, -1, -1)]
             + [f"fine_b{i}" for i in range(5, -1, -1)])
LOGIC_INPUTS = ["ref_logic", "early", "pout"]
CLOCK_BITS = [f"clocks{i}" for i in range(7, -1, -1)]
SECOND_STEP_DELAY = 500e-12  # after the logic clock, so the reference swaps while both copies are low

# One cap for every run on transistors: with gear the ring's frequency depends on the step, so a cap changed
# inside a run acts as a frequency step.
STEPS_PER_CYCLE = 50
MAX_STEP = 1 / (STEPS_PER_CYCLE * TARGET_HZ)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def fine_bits(code):
    """Thermometer units of 64 LSB and the six binary LSBs of a 10-bit fine code."""
    code = int(code)
    if not 0 <= code <= 1023:
        raise ValueError(f"fine code {code} is outside 0 to 1023")
    units = code >> 6
    return [int(unit < units) for unit in range(14, -1, -1)], [(code >> bit) & 1 for bit in range(5, -1, -1)]


def driven_pin(pin):
    """The DCO pin behind a code driver: band4 drives band_n4."""
    return re.sub(r"(\d+)$", r"_n\1", pin)


def code_levels(band, fine):
    thermometer, binary = fine_bits(fine)
    return dict(zip(CODE_PINS, [(band >> bit) & 1 for bit in range(4, -1, -1)] + thermometer + binary))


def header(env):
    return "\n".join([f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *(f".include {ROOT / level}" for level in LEVELS)])


def top_instance(pins):
    """The loop top, its clock root load, and the pins in the order of spice/tileclock.sp."""
    order = ["ref_in", "clk_out", "ref_logic_n", "early_n", "en_n", "sync_n", "a1_n", "a0_n", "b3_n", "b2_n", "b1_n", "b0_n", *CODE_PINS,
             "pout_n"]
    return f"xtop vdd 0 {' '.join(pins[name] for name in order)} tileclock\ncroot clk_out 0 {{30f*cfac}}"


def launch(arguments, folder, out):
    """Runs a tool with its output to out. Returns its exit code and its own CPU time (user and system), which
    wait4 gives also while another run goes on beside it."""
    process = subprocess.Popen(arguments, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        returncode, cpu = launch(["ngspice", "-b", str(path)], folder, out)
    text = log.read_text(errors="replace")
    # the shim writes to stderr, which can land behind a part line of ngspice's buffered output
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|Timestep too small", line)
              or re.search(r"(Error|ERROR|Fatal)\s*:", line)]
    if returncode != 0 or errors:
        raise RuntimeError(f"ngspice {name} failed: {(errors or [f'exit {returncode}'])[0]} (see {log})")
    print(f"loop: {name} took {time.monotonic() - start:.0f} s, {cpu:.1f} s of CPU", file=sys.stderr)
    return text


def pair(first, second):
    """Two calls at once, as ngspice_pair does for decks."""
    with ThreadPoolExecutor(max_workers=max(1, min(2, int(os.environ.get("LOOP_JOBS", "2"))))) as pool:
        futures = [pool.submit(*first), pool.submit(*second)]
        return [future.result() for future in futures]


def ngspice_pair(jobs):
    """Two decks at once, each (deck, folder, name), or one after the other with LOOP_JOBS=1; both must
    finish."""
    with ThreadPoolExecutor(max_workers=max(1, min(2, int(os.environ.get("LOOP_JOBS", "2"))))) as pool:
        return [job.result() for job in [pool.submit(ngspice, *arguments) for arguments in jobs]]


# reference source

CORNER_GAP = 10e-15


def high_times(rising):
    """Half a reference period, or half the gap to the next edge where the start-up clock runs faster."""
    gaps = np.diff(np.asarray(rising, float))
    around = [min(pair) for pair in zip(np.append(gaps, PERIOD), np.insert(gaps, 0, PERIOD))][:len(rising)]
    return [gap / 2 if gap < PERIOD / 2 else PERIOD / 2 for gap in around]


def reference_points(rising, stop, vdd, edge=20e-12):
    """Corners of a clock whose rising edges are given, each falling half a reference period later (half the gap
    in the start-up clock), at the precision that reference_pwl prints."""
    points = [(0.0, 0.0)]
    for start, high in zip(rising, high_times(rising)):
        for time_at, level in ((start, 0.0), (start + edge, vdd), (start + high, vdd), (start + high + edge, 0.0)):
            if time_at > points[-1][0] and time_at < stop:
                points.append((time_at, level))
    points.append((stop, points[-1][1]))
    return [(float(f"{time_at:.6e}"), level) for time_at, level in points]


def reference_pwl(rising, stop, vdd, edge=20e-12):
    return " ".join(f"{time_at:.6e} {level:g}" for time_at, level in reference_points(rising, stop, vdd, edge))


def later_pwl(rising, stop, vdd, delay):
    """The clock of reference_pwl with every corner delay later, printed to the attosecond."""
    points = [(0.0, 0.0)] + [(time_at + delay, level) for time_at, level in reference_points(rising, stop, vdd)[1:-1]
                             if time_at + delay < stop]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time_at:.12e} {level:g}" for time_at, level in points)


# The logic needs release + 3 clocks from power-up to the sync release; in the short runs on transistors they come
# at 800 MHz, after the first nanosecond in which the logic holds its reset, and the DCO has left its start-up
# transient by the time the divider starts.
LEAD_START = 1.5e-9
LEAD_PERIOD = 1.25e-9


def reference_edges(stop, shift_from=None, shift=0.0, step_from=None, step=0.0, lead=0):
    """Rising edges at k T + T/2 (so the first one comes after power-up), moved by shift from index shift_from on
    and by step more from index step_from on. With lead, the first lead edges come every LEAD_PERIOD from
    LEAD_START and the rest a period apart from the last of them."""
    edges = []
    for index in range(int(stop / PERIOD) + 2 + lead):
        if index < lead:
            time_at = LEAD_START + index * LEAD_PERIOD
        elif lead:
            time_at = LEAD_START + (lead - 1) * LEAD_PERIOD + (index - lead + 1) * PERIOD
        else:
            time_at = index * PERIOD + PERIOD / 2
        if shift_from is not None and index >= shift_from:
            time_at += shift
        if step_from is not None and index >= step_from:
            time_at += step
        edges.append(time_at)
    return edges


def source_lines(vdd, rising, stop, second_step=None):
    """The reference through its 50 ohm source. With second_step, a copy of the reference with every edge that
    much later takes over once the node second_step goes high."""
    lines = [f"vdd vdd 0 {vdd}"]
    if second_step is None:
        lines.append(f"vref ref_src 0 pwl({reference_pwl(rising, stop, vdd)})")
    else:
        # The copy's corners sit 10 fs after the first copy's. A 20 ps step equals the 20 ps edge, so each corner
        # of one copy fell on a corner of the other; ngspice then repeated time points there, which d_cosim reports
        # as XSPICE time behind vtime, and at ss and ff the time step collapsed.
        lines += [f"vref_first ref_first 0 pwl({reference_pwl(rising, stop, vdd)})",
                  f"vref_second ref_second 0 pwl({later_pwl(rising, stop, vdd, second_step + CORNER_GAP)})",
                  "bref ref_src 0 v = v(second_step) > 0.5 ? v(ref_second) : v(ref_first)"]
    return "\n".join(lines + ["rref ref_src ref_in {50*rfac}"])


def second_step_lines():
    """The flag that hands the reference to its stepped copy, eight logic clocks after lock first asserts."""
    stages = [f"d_lock_{index}" for index in range(9)]
    stages[0] = "d_lock"
    lines = ["* second step: lock through eight flops on the logic clock, then a sticky flag",
             ".model stage d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
             f".model sticky d_dff(clk_delay={SECOND_STEP_DELAY:.3e} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
             ".model high d_pullup(load=1e-15)",
             "ahigh d_high high"]
    lines += [f"astage{index} {stages[index - 1]} d_ref_logic null null {stages[index]} null stage" for index in range(1, 9)]
    lines += [f"asticky d_high {stages[8]} null null d_second_step null sticky",
              "aflag [d_second_step] [second_step] level"]
    return lines


def second_step_edge(data, rising, delay):
    """The first detector edge of the stepped reference: after the flag rose."""
    try:
        raised = float(waves.crossings(*data["second_step"], 0.5, "rise")[0])
    except ValueError:
        raise RuntimeError("the second step never came: lock did not assert early enough") from None
    later = [edge for edge in rising if edge > raised]
    if not later:
        raise RuntimeError("the second step came after the last reference edge")
    return later[0] + delay


# code search on the DCO with the loop deck's loads

RING_KICK = ".ic v(xdco.ph0)=0.15 v(xdco.ph1)=0.29 v(xdco.ph2)=0.22 v(xdco.vring)=0.44"
MEASURED_EDGES = 20
LAG_STEP = 64  # one thermometer unit, so a single driver switches
# a ring started from power-up at ss -40 C only oscillates after about 26 ns
POWER_UP_SETTLED = 32e-9


# a warm start (below) at ff reads 0.3 % slow until vring has settled, and within 0.01 % from 10 ns on
WARM_SETTLED = 10e-9


def settled_at(start):
    """When a DCO run has left its start: a run from power-up waits for the bias, a warm start for vring."""
    return {"power-up": POWER_UP_SETTLED, "warm": WARM_SETTLED}.get(start, 3e-9)


def lag_step_time(start):
    return 6e-9 if start == "op" else settled_at(start) + 6e-9


def dco_deck(env, band, fine, start, snapshot=None, method="trap", step_to=None, edges=None, steps=STEPS_PER_CYCLE,
             lowest=None, warm=None, keep=None):
    """The DCO alone, driven and loaded as in the loop deck. start: "op" kicks the ring from the operating point,
    "power-up" starts every node at 0 V and waits for the bias start-up, "warm" starts every DCO node where another
    run ended (the .ic lines in warm). step_to: the fine code after a step. edges: a file for the output's waveform.
    steps: the step cap in steps a 7 GHz cycle. lowest: a frequency that the DCO surely exceeds, so the run can end
    once the frequency measure has its last edge. keep: a file for every node's waveform, for warm starts."""
    vdd = float(env["SIGNOFF_VDD"])
    measure_from = settled_at(start)
    stop = measure_from + (6.5e-9 if start == "op" else 8e-9)
    if lowest:
        stop = min(stop, measure_from + (MEASURED_EDGES + 1) / lowest + 0.2e-9)
    step_at = lag_step_time(start)
    if step_to is not None:
        stop = step_at + 6e-9
    lines = [f"* DCO of the loop at band {band}, fine {fine}", header(env), f"vdd vdd 0 {vdd}",
             "ven_n en_n 0 0", "xen_drv vdd 0 en_n en code_driver"]
    after = code_levels(band, step_to) if step_to is not None else {}
    for pin, level in code_levels(band, fine).items():
        if pin in after and after[pin] != level:
            lines.append(f"v{pin} {pin} 0 pwl(0 {vdd * level} {step_at:.4e} {vdd * level} {step_at + 15e-12:.4e} {vdd * after[pin]})")
        else:
            lines.append(f"v{pin} {pin} 0 {vdd if level else 0}")
        lines.append(f"x{pin}_drv vdd 0 {pin} {pin}_n code_driver")
    pins = " ".join(f"{pin}_n" for pin in CODE_PINS)
    lines += [f"xdco vdd 0 en {pins} ck0 ck1 ck2 dco", "xoutbuf vdd 0 ck0 clk_out outbuf", "croot clk_out 0 {30f*cfac}",
              "xload1 vdd 0 ck1 prescaler_input_copy", "xload2 vdd 0 ck2 prescaler_input_copy", warm if start == "warm" else RING_KICK]
    if method != "trap":
        lines.append(f".option method={method}")
    # source stepping alone finds the operating point in a tenth of the iterations
    cap = 1 / (steps * TARGET_HZ)
    lines += [".option gminsteps=0", f".tran 100p {stop:.4e} 0 {cap:.4e}"] if start == "op" else [f".tran 100p {stop:.4e} 0 {cap:.4e} uic"]
    lines += [f".measure tran first when v(clk_out)={vdd / 2} rise=1 td={measure_from:.4e}",
              f".measure tran last when v(clk_out)={vdd / 2} rise={MEASURED_EDGES + 1} td={measure_from:.4e}"]

    # batch mode runs a deck with .measure lines once more after its control block: quit ends it there
    control = [".control"] + ([] if snapshot or keep or not edges else ["save v(clk_out)"]) + ["run", "set wr_singlescale", "set wr_vecnames"]
    if edges:
        control.append(f"wrdata {edges} v(clk_out)")
    if snapshot or keep:
        control += ["linearize"] + [f"wrdata {path} all" for path in (snapshot, keep) if path]
    if edges or snapshot or keep:
        lines += control + ["quit", ".endc"]
    return "\n".join(lines + [".end"])


# At ff -40 C the operating point fails on the band bank's capacitors. Once one run has failed it, a run from
# power-up at band 15, fine 512 keeps its last state, and every later run starts there, about five times faster,
# without trying the operating point again (3.4 s of CPU a try at ff).
WARM_STATE = "dco_warm.data"
WARM_UP = (15, 512)
WARM_UP_TAG = f"b{WARM_UP[0]}_{WARM_UP[1]}_power_up"


def warm_ic(path):
    """.ic lines that start the DCO deck's DCO, output buffer and loads where another DCO run ended."""
    names, values = last_row(path)
    places = {name: value for name, value in zip(names, values) if "#" not in name
              and (name.startswith(("xdco.", "xoutbuf.", "xload1.", "xload2.")) or name in ("ck0", "ck1", "ck2", "clk_out"))}
    if "xdco.vring" not in places:
        raise RuntimeError(f"{path}: no node of the DCO")
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in places.items())


def warm_up(env, folder):
    """The run from power-up whose last state starts the warm runs. Returns its log and its output's waveform."""
    band, fine = WARM_UP
    edges = f"dco_b{band}_{fine}.data"
    return ngspice(dco_deck(env, band, fine, "power-up", edges=edges, keep=WARM_STATE), folder, f"dco_{WARM_UP_TAG}"), edges


def run_dco(env, band, fine, folder, tag, snapshot=None, method="trap", step_to=None, steps=STEPS_PER_CYCLE, lowest=None):
    """One DCO run from the operating point or, once that has failed, from the warm state. Returns the start, the
    log and the file of the output's waveform."""
    edges = f"dco_{tag}.data"
    warm = Path(folder) / WARM_STATE
    if not warm.is_file():
        try:
            text = ngspice(dco_deck(env, band, fine, "op", snapshot, method, step_to, edges, steps, lowest), folder, f"dco_{tag}")
            return "op", text, edges
        except RuntimeError as error:
            if "op failed" not in str(error) and "operating point" not in str(error):
                raise
        text, kept = warm_up(env, folder)
        if (band, fine, snapshot, method, step_to, steps) == (*WARM_UP, None, "trap", None, STEPS_PER_CYCLE):
            return "power-up", text, kept
    deck = dco_deck(env, band, fine, "warm", snapshot, method, step_to, edges, steps, lowest, warm=warm_ic(warm))
    return "warm", ngspice(deck, folder, f"dco_{tag}_warm"), edges


def measured_edges(text):
    found = {name: re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text) for name in ("first", "last")}
    return None if not all(found.values()) else (float(found["first"][1]), float(found["last"][1]))


def dco_frequency(env, band, fine, folder, tag, snapshot=None, method="trap", lowest=None):
    """The DCO's frequency over 20 cycles. With lowest the run ends early; a DCO slower than that is run again to
    the full length."""
    try:
        _, text, _ = run_dco(env, band, fine, folder, tag, snapshot, method, lowest=lowest)
        edges = measured_edges(text)
    except RuntimeError as error:
        if not lowest or "measure" not in str(error):
            raise
        edges = None
    if edges is None and lowest:
        print(f"loop: dco_{tag} is slower than {lowest / 1e9:.3f} GHz: run again to the full length", file=sys.stderr)
        _, text, _ = run_dco(env, band, fine, folder, f"{tag}_full", snapshot, method)
        edges = measured_edges(text)
    return logged_frequency(edges, band, fine, method, tag)


def logged_frequency(edges, band, fine, method, tag):
    if edges is None:
        raise RuntimeError(f"dco_{tag}: the frequency measure did not run")
    frequency = MEASURED_EDGES / (edges[1] - edges[0])
    print(f"loop: band {band} fine {fine} ({method}): {frequency / 1e9:.5f} GHz", file=sys.stderr)
    return frequency


def last_row(path):
    """Column names and last row of a wrdata file."""
    table = Path(path).read_text().split("\n")
    names = table[0].split()
    values = [float(word) for word in table[-2].split()] if table[-1] == "" else [float(word) for word in table[-1].split()]
    if len(names) != len(values):
        raise RuntimeError(f"{path}: the last row does not match the header")
    return names, values


def snapshot_ic(path):
    """.ic lines that start the loop deck's DCO where the DCO run ended."""
    names, values = last_row(path)
    places = {}
    for name, value in zip(names, values):
        if "#" in name:
            continue
        if name.startswith(("xdco.", "xoutbuf.")) or name in ("ck0", "ck1", "ck2"):
            places[f"xtop.{name}"] = value
        elif name == "clk_out":
            places[name] = value
    if "xtop.xdco.vring" not in places:
        raise RuntimeError(f"{path}: no node of the DCO")
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in places.items())


def fit_path(corner):
    """The committed fit of the model bench at the corner."""
    return ROOT / f"tests/cases/model_fit_{corner}.json"


def band_guess(corner, path=None):
    """The band whose mid-scale frequency in the model's fit lies nearest 7.0 GHz, and the fit's mid-scale
    frequency of every band. None, with the reason printed, where the fit is missing or unreadable."""
    path = Path(path or fit_path(corner))
    try:
        fit = model.read_fit(path)
        if fit["corner"] != corner:
            raise ValueError(f"it is the fit of corner {fit['corner']}")
    except (OSError, ValueError, TypeError, AttributeError) as error:
        print(f"loop: no band guess from {path} ({error}): full band search", file=sys.stderr)
        return None
    middle = fit["fine_codes"].index(512)
    surface = {int(band): values[middle] for band, values in fit["surface_hz"].items()}
    return min(sorted(surface), key=lambda band: abs(surface[band] - TARGET_HZ)), surface


def nearest(seen):
    """The band seen whose frequency lies nearest 7.0 GHz."""
    return min(seen, key=lambda band: abs(seen[band] - TARGET_HZ))


def search_band(measure):
    """Binary search over the 32 bands at fine 512; a band runs faster than every lower band at the same code."""
    low, high, seen = 0, 31, {}
    while low <= high:
        band = (low + high) // 2
        seen[band] = measure(band)
        if seen[band] < TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    return nearest(seen)


def confirm_band(guess, measure):
    """The guessed band and its neighbour across 7.0 GHz. The search above ends with the bands on both sides of
    7.0 GHz among those it has seen, and every other band lies further off, so where the two runs straddle 7.0 GHz
    the nearer of them is the search's answer. None where they don't: the guess is stale."""
    seen = {guess: measure(guess)}
    neighbour = guess + 1 if seen[guess] < TARGET_HZ else guess - 1
    if not 0 <= neighbour <= 31:
        return guess
    seen[neighbour] = measure(neighbour)
    lower, upper = sorted(seen)
    if not seen[lower] < TARGET_HZ <= seen[upper]:
        return None
    return nearest(seen)


def choose_band(guess, measure):
    """The band nearest 7.0 GHz at fine 512: the guess confirmed, or the whole search."""
    if guess is not None:
        band = confirm_band(guess, measure)
        if band is not None:
            print(f"loop: band {band} from the fit's guess {guess}", file=sys.stderr)
            return band
        print(f"loop: the fit's band {guess} does not straddle 7.0 GHz on transistors: full band search", file=sys.stderr)
    return search_band(measure)


def find_codes(env, folder, fit=None):
    """The band whose mid-scale frequency lies nearest 7.0 GHz, the fine code that gives 7.0 GHz in it, the local
    fine gain and the code-to-frequency lag. The local gain and the code come from runs with the loop deck's own
    method and step cap, since gear runs the ring slower than trap. fit: another fit file for the band guess.
    Returns also the snapshot run as a step-cap slice: its start and waveform file by code and steps a cycle."""
    for name in (WARM_STATE, f"dco_{WARM_UP_TAG}.log"):
        (Path(folder) / name).unlink(missing_ok=True)
    guess = band_guess(env["SIGNOFF_CORNER"], fit)
    surface = guess[1] if guess else {}
    seen = {}

    # a band runs faster than every lower band at the same code, so a run can end once it has measured; a run
    # that has not is run again in full. The fit's frequency bounds a band that has no slower band measured.
    def measure(band):
        if band not in seen:
            warmed = Path(folder) / f"dco_{WARM_UP_TAG}.log"
            slower = [seen[lower] for lower in seen if lower < band]
            if (band, 512) == WARM_UP and warmed.is_file():
                seen[band] = logged_frequency(measured_edges(warmed.read_text()), band, 512, "trap", WARM_UP_TAG)
            else:
                lowest = max(slower) if slower else 0.9 * surface[band] if band in surface else None
                seen[band] = dco_frequency(env, band, 512, folder, f"b{band}_512", lowest=lowest)
        return seen[band]

    band = choose_band(guess[0] if guess else None, measure)
    lower, upper = pair((dco_frequency, env, band, 256, folder, f"b{band}_256", None, "gear", 0.9 * seen[band]),
                        (dco_frequency, env, band, 768, folder, f"b{band}_768", None, "gear", 0.9 * seen[band]))
    chord = (upper - lower) / 512
    if chord <= 0:
        raise RuntimeError(f"the fine code does not raise the frequency in band {band}")
    centre = round(256 + (TARGET_HZ - lower) / chord)
    if not 48 <= centre <= 975:
        raise RuntimeError(f"7.0 GHz needs fine code {centre} in band {band}, inside the guard band")

    # local gain over +-16 codes
    below, above = pair((dco_frequency, env, band, centre - 16, folder, f"b{band}_{centre - 16}", None, "gear", 0.95 * TARGET_HZ),
                        (dco_frequency, env, band, centre + 16, folder, f"b{band}_{centre + 16}", None, "gear", 0.95 * TARGET_HZ))
    gain = (above - below) / 32
    if gain <= 0:
        raise RuntimeError(f"the fine code does not raise the frequency near code {centre} in band {band}")
    fine = centre - 16 + (TARGET_HZ - below) / gain
    if not 32 <= fine <= 991:
        raise RuntimeError(f"7.0 GHz needs fine code {fine:.0f} in band {band}, inside the guard band")
    print(f"loop: chord gain {chord / 1e6:.4f} MHz, local gain {gain / 1e6:.4f} MHz at code {centre}", file=sys.stderr)
    snapshot = Path(folder) / "dco_state.data"
    (start, edges), lag = pair((snapshot_run, env, band, int(fine), folder, snapshot), (code_lag, env, band, fine, folder))
    print(f"loop: codes band {band}, fine {fine:.6f}, gain {gain / 1e6:.6f} MHz, lag {lag * 1e12:.4f} ps", file=sys.stderr)
    return band, fine, gain, lag, snapshot_ic(snapshot), {(int(fine), STEPS_PER_CYCLE): (start, edges)}


def snapshot_run(env, band, fine, folder, snapshot):
    """The run at the chosen code that keeps every node's last state. Its output's waveform is the step-cap slice at
    the loops' cap where the jitter run's code is the same. Returns the start and the waveform's file."""
    tag = f"b{band}_{fine}"
    start, text, edges = run_dco(env, band, fine, folder, tag, snapshot, "gear")
    logged_frequency(measured_edges(text), band, fine, "gear", tag)
    return start, edges


def code_lag(env, band, fine, folder):
    """Time from a code step at the drivers' inputs to the frequency step, as a first-order lag."""
    after = int(fine) + LAG_STEP if int(fine) + LAG_STEP <= 1023 else int(fine) - LAG_STEP
    start, _, edges = run_dco(env, band, int(fine), folder, "lag", method="gear", step_to=after)
    data = waves.read_wrdata(Path(folder) / edges, ["clk_out"])
    edges = waves.crossings(*data["clk_out"], float(env["SIGNOFF_VDD"]) / 2, "rise")
    step_at = lag_step_time(start)
    before, after, lag = loop.step_lag(edges[edges > step_at - 3e-9], step_at, 1e-9)
    print(f"loop: code step of {LAG_STEP}: {before / 1e9:.5f} to {after / 1e9:.5f} GHz, lag {lag * 1e12:.1f} ps", file=sys.stderr)
    if not 0 <= lag < 1e-9:
        raise RuntimeError(f"code-to-frequency lag of {lag * 1e12:.0f} ps is outside 0 to 1 ns")
    return lag


def step_error(env, band, fine, folder, fine_steps=200, done=None):
    """What the step cap adds to DJ: the DCO alone at the jitter run's code, at the loops' cap and at fine_steps
    a cycle, each edge's time interval error against its own straight line; the spread of their difference.
    done: the start and waveform file of runs already made, by code and steps a cycle."""
    vdd = float(env["SIGNOFF_VDD"])
    errors = []
    for steps in (STEPS_PER_CYCLE, fine_steps):
        code = int(round(fine))
        if (code, steps) in (done or {}):
            start, edges = done[code, steps]
            print(f"loop: the step-cap slice at {steps} steps a cycle is the run at code {code} ({edges})", file=sys.stderr)
        else:
            start, _, edges = run_dco(env, band, code, folder, f"slice_{steps}", method="gear", steps=steps)
        clock = waves.crossings(*waves.read_wrdata(Path(folder) / edges, ["clk_out"])["clk_out"], vdd / 2, "rise")
        errors.append(loop.time_interval_error(clock[clock > settled_at(start)]))
    count = min(len(one) for one in errors)
    if count < 32:
        raise RuntimeError(f"only {count} DCO edges in the step-cap slice")
    difference = errors[0][:count] - errors[1][:count]
    return float(np.max(difference) - np.min(difference))


# the logic boundary, shared by every loop deck

OUTPUTS = ([f"band{i}" for i in range(4, -1, -1)] + [f"fine_t{i}" for i in range(14, -1, -1)]
           + [f"fine_b{i}" for i in range(5, -1, -1)] + ["a1", "a0", "b3", "b2", "b1", "b0", "sync", "lock", "lol"]
           + [f"gear{i}" for i in range(2, -1, -1)] + [f"fine{i}" for i in range(9, -1, -1)] + ["tracking"]
           + [f"run{i}" for i in range(4, -1, -1)])
PROBES = ["lock", "lol", "gear2", "gear1", "gear0", "sync", "tracking"] + [f"fine{i}" for i in range(9, -1, -1)]
FINE_CODE = [f"fine{bit}" for bit in range(9, -1, -1)]


def build_logic(folder, band, fine, release, start_gear, tag):
    """The logic and its clock counter for d_cosim; the logic's own make file gives the sources."""
    whole = int(math.floor(fine))
    fraction = int(round((fine - whole) * 256))
    whole, fraction = whole + fraction // 256, fraction % 256
    vvp = Path(folder) / f"logic_{tag}.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    sources += [str(ROOT / "benches/loop/cosim/loop_cosim.sv"), str(ROOT / "benches/loop/counted_logic.sv")]
    parameters = {"INPUTS": len(LOGIC_INPUTS), "BAND": band, "FINE": whole, "FINE_FRACTION": fraction, "RATIO": RATIO,
                  "RELEASE": release, "START_GEAR": start_gear}
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-vector", "-Wno-timescale", "-s", "counted_logic",
                           *(f"-Pcounted_logic.{name}={value}" for name, value in parameters.items()), "-o", str(vvp), *sources],
                          cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"logic_{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the logic does not compile (see {folder}/logic_{tag}.log)")
    return vvp.name


# d_cosim posts an output at its own time plus this delay only when the accepted step that found it ended within
# the delay. Otherwise it cuts that step back to the output, and ngspice may reject the shorter step too and accept
# a time point before the one that Icarus has already reached: the shim then reports a time reversal. A delay of
# at least the step cap keeps every output direct. The logic's own OUTPUT_DELAY (counted_logic.sv) takes the
# rest of the 20 ps from its clock to its codes.
LOGIC_DELAY = 3e-12
LOGIC_LATENCY = 20e-12


def logic_boundary(vdd, vvp):
    """Bridges into the logic and the logic itself. Each input crosses at one threshold: between two thresholds
    adc_bridge puts out x, and Icarus takes both 0 to x and x to 1 as rising edges, so an edge with a time point
    inside the band would clock the logic twice."""
    inputs = " ".join(f"{name}_n" for name in LOGIC_INPUTS)
    digital = " ".join(f"d_{name}_n" for name in LOGIC_INPUTS)
    return [
        f".model to_logic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        ".model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=15p t_fall=15p)",
        ".model invert d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.3e}',
        f"atologic [{inputs}] [{digital}] to_logic",
        *(f"a{name}_in d_{name}_n d_{name} invert" for name in LOGIC_INPUTS),
        f"alogic [{' '.join(f'd_{name}' for name in LOGIC_INPUTS)}] [{' '.join('d_' + name for name in OUTPUTS + CLOCK_BITS)}] logic",
        f"aclocks [{' '.join('d_' + name for name in CLOCK_BITS)}] [{' '.join(CLOCK_BITS)}] level",
    ]


def check_clocks(data, rising, stop):
    """The logic must see one rising clock edge a reference cycle, counted between reference edges."""
    # a quarter of the gap before each edge, so that each interval holds the logic clock of one reference cycle
    gaps = np.diff(np.asarray(rising, float), prepend=rising[0] - PERIOD)
    samples = np.array([edge - min(gap, PERIOD) / 4 for edge, gap in zip(rising, gaps) if edge + PERIOD / 4 < stop])
    t = data[CLOCK_BITS[0]][0]
    errors = loop.clock_errors(t, [data[name][1] for name in CLOCK_BITS], samples)
    if errors:
        at, count = errors[0]
        raise RuntimeError(f"the logic saw {count} clock edges in the reference cycle after {at * 1e9:.3f} ns "
                           f"({len(errors)} cycles wrong)")
    print(f"loop: {len(samples) - 1} reference cycles, one logic clock in each", file=sys.stderr)


def capture(save, wrdata):
    """Control lines that run the deck and write the saved vectors on one time scale."""
    return [".control", f"save {' '.join(save)}", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {wrdata} {' '.join(save)}", ".endc", ".end"]


def vectors(save):
    """Column names of a wrdata file written from these save entries."""
    names = []
    for entry in save:
        if entry.endswith("#branch"):
            names.append("supply")
        else:
            names.append(re.sub(r"^v\((?:xtop\.)?(.*)\)$", r"\1", entry))
    return names


# the closed loop with the logic in d_cosim

def loop_deck(env, vvp, band, fine, rising, stop, start_state, save, wrdata, second_step=None):
    vdd = float(env["SIGNOFF_VDD"])
    inverted = ["a1", "a0", "b3", "b2", "b1", "b0", "sync"]
    pins = {"ref_in": "ref_in", "clk_out": "clk_out", "ref_logic_n": "ref_logic_n", "early_n": "early_n", "en_n": "en_n",
            "pout_n": "pout_n"}
    pins |= {f"{name}_n": f"{name}_n" for name in inverted} | {name: name for name in CODE_PINS}
    direct = [name for name in OUTPUTS if name in CODE_PINS or name in PROBES and name not in inverted]
    levels = code_levels(band, int(fine))
    start = [f".ic v(xtop.{driven_pin(pin)})={0 if level else vdd}" for pin, level in levels.items()]
    held = {"sync": 1, "a1": RATIO % 4 >> 1, "a0": RATIO % 2} | {f"b{bit}": RATIO // 4 >> bit & 1 for bit in range(4)}
    start += [f".ic v(xtop.{name})={vdd * held[name]}" for name in inverted] + [f".ic v(xtop.en)={vdd}"]

    # the reference starts low: front end and logic clock at rest, so the logic sees no edge at power-up
    start += [f".ic v(xtop.xrefbuf.square)={vdd} v(xtop.xrefbuf.logic_drive)=0 v(xtop.ref_logic)={vdd} v(xtop.ref_pd)=0",
              f".ic v(ref_logic_n)=0 v(xtop.early)=0 v(early_n)={vdd} v(xtop.late)={vdd}"]
    return "\n".join([
        "* tileclock closed loop, logic in d_cosim",
        header(env),
        source_lines(vdd, rising, stop, second_step),
        "ven_n en_n 0 0",
        top_instance(pins),
        "",
        "* logic: clock, decision and counter clock in, codes out to the top's code drivers",
        *logic_boundary(vdd, vvp),
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 t_rise=15p t_fall=15p)",
        *(f"a{name}_inv d_{name} d_{name}_n invert" for name in inverted),
        f"adirect [{' '.join('d_' + name for name in direct)}] [{' '.join(direct)}] from_logic",
        f"ainverted [{' '.join(f'd_{name}_n' for name in inverted)}] [{' '.join(f'{name}_n' for name in inverted)}] from_logic",
        *(second_step_lines() if second_step is not None else []),
        "",
        "* trap let the time step collapse in the prescaler's latches; gear holds it",
        ".option xtrtol=7 method=gear",
        "",
        "* start: the DCO where its own run ended, the drivers at their levels",
        start_state,
        *start,
        f".tran 1p {stop:.4e} 0 {MAX_STEP:.4e} uic",
        *capture(save, wrdata),
    ])


def divider_edges(data):
    """Rising crossings of div and divb: the instant the detector compares with the reference edge."""
    t, div = data["div"]
    _, divb = data["divb"]
    return waves.crossings(t, div - divb, 0.0, "rise")


def first_after(edges, time_at):
    later = edges[edges > time_at]
    if len(later) == 0:
        raise RuntimeError(f"no edge after {time_at * 1e9:.2f} ns")
    return float(later[0])


def counted_deck(env, name, vvp, band, fine, rising, stop, start_state, save, second_step=None):
    """A loop deck that also writes the logic's clock count."""
    save = list(save) + [f"v({bit})" for bit in CLOCK_BITS]
    return loop_deck(env, vvp, band, fine, rising, stop, start_state, save, f"{name}.data", second_step), save


def read_loop(folder, name, save, rising, stop):
    """A loop run's data, once the logic's clocks have been checked against the reference."""
    data = waves.read_wrdata(Path(folder) / f"{name}.data", vectors(save))
    check_clocks(data, rising, stop)
    return data


def prerun(env, folder, band, fine, release, start_state, lead):
    """The loop from power-up to the divider's first edge: when it comes, and the DCO frequency before the logic's
    first code change."""
    vdd = float(env["SIGNOFF_VDD"])
    vvp = build_logic(folder, band, math.floor(fine), release, START_GEAR, "prerun")
    # sync falls release + 3 logic cycles in, and the divider's first edge comes on the next reference edge
    stop = reference_edges(lead * PERIOD, lead=lead)[lead] + 2e-9 if lead else (release + 4) * PERIOD + 2e-9
    rising = reference_edges(stop, lead=lead)
    save = ["v(xtop.ref_pd)", "v(xtop.div)", "v(xtop.divb)", "v(clk_out)", "v(xtop.sync)", *(f"v({name})" for name in FINE_CODE)]
    deck, save = counted_deck(env, "prerun", vvp, band, fine, rising, stop, start_state, save)
    ngspice(deck, folder, "prerun")
    data = read_loop(folder, "prerun", save, rising, stop)
    t, sync = data["sync"]
    released = float(waves.crossings(t, sync, vdd / 2, "fall")[-1])
    divider = first_after(divider_edges(data), released)
    # from the source's edge, where the alignment places it, to the detector's clock
    buffered = waves.crossings(*data["ref_pd"], vdd / 2, "rise")
    delay = float(np.median([first_after(buffered, edge) - edge for edge in rising if edge < buffered[-1]]))
    clock = waves.crossings(*data["clk_out"], vdd / 2, "rise")
    t_code = data[FINE_CODE[0]][0]
    code = sum((data[bit][1] > vdd / 2).astype(int) << index for index, bit in zip(range(9, -1, -1), FINE_CODE))
    moved = t_code[(t_code > SETTLED) & (code != code[np.searchsorted(t_code, SETTLED)])]
    held = float(moved[0]) if len(moved) else stop
    window = clock[(clock > SETTLED) & (clock < held)]
    if len(window) < 20:
        raise RuntimeError(f"too few DCO edges ({len(window)}) before the logic's first code change to measure the frequency")
    frequency = (len(window) - 1) / (window[-1] - window[0])
    print(f"loop: sync released at {released * 1e9:.3f} ns, first divider edge {divider * 1e9:.3f} ns, "
          f"reference buffer {delay * 1e12:.1f} ps, DCO {frequency / 1e9:.5f} GHz at fine {math.floor(fine)} "
          f"({len(window)} cycles to {held * 1e9:.2f} ns)", file=sys.stderr)
    return released, divider, delay, frequency


def aligned_reference(released, divider, delay, error, cycles, step_after=None, step=0.0, lead=0):
    """Reference edges that put the first detector edge error before the divider's first edge, and the run's end."""
    nominal = reference_edges(divider + PERIOD, lead=lead)
    first = next(index for index, edge in enumerate(nominal) if edge + delay > released + 0.25 * PERIOD)
    if first < lead:
        raise RuntimeError(f"sync released at {released * 1e9:.2f} ns, inside the start-up clock")
    shift = divider - error - delay - nominal[first]
    if abs(shift) > 0.4 * PERIOD:
        raise RuntimeError(f"the divider's first edge is {shift * 1e9:.2f} ns from the reference edge after the sync release")
    stop = nominal[first] + shift + cycles * PERIOD
    stepped = None if step_after is None else first + step_after
    return reference_edges(stop, first, shift, stepped, step, lead), first, stop


def slow_start(released, divider, lead):
    """Sync release and first divider edge of a run whose logic clock runs at the reference from power-up: the
    release comes the same time after the same logic clock (the reference's falling edge)."""
    if not lead:
        return released, divider
    fast = reference_edges(released + PERIOD, lead=lead)
    plain = reference_edges(released + 2 * lead * PERIOD)
    falls = [edge + high for edge, high in zip(fast, high_times(fast))]
    clock = max(index for index, fall in enumerate(falls) if fall <= released)
    moved = plain[clock] + PERIOD / 2 - falls[clock]
    return released + moved, divider + moved


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole closed loop on transistors (about 70 minutes)")
    parser.add_argument("--cycles", type=int, default=200, help="reference cycles after the first detector edge")
    parser.add_argument("--release", type=int, default=2, help="logic cycles from reset to the sync release")
    parser.add_argument("--error-ps", type=float, default=10.0, help="initial phase error, divider late")
    parser.add_argument("--step-ps", type=float, default=20.0, help="reference phase step, reference later")
    parser.add_argument("--stop-after", choices=["codes", "prerun", "check"], help="while designing: stop after a stage")
    arguments = parser.parse_args()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    band, fine, gain, lag, start_state, slices = find_codes(env, folder)
    if arguments.stop_after == "codes":
        return
    lead = 0 if arguments.full else arguments.release + 3
    released, divider, delay, frequency = prerun(env, folder, band, fine, arguments.release, start_state, lead)
    if arguments.stop_after == "prerun":
        return
    preset = math.floor(fine)
    fine = preset + (TARGET_HZ - frequency) / gain
    if not 32 <= fine <= 991:
        raise RuntimeError(f"the corrected fine code {fine:.1f} lies in the guard band")
    # the new code moves the divider's first edge: the DCO runs at it from the start
    divider -= (fine - preset) * gain / TARGET_HZ * divider
    print(f"band = {band}")
    print(f"fine_code = {fine:.3f}")
    print(f"fine_gain_mhz = {gain / 1e6:.4f}")
    print(f"code_lag_ps = {lag * 1e12:.1f}")

    if arguments.full:
        full_run(env, folder, band, fine, start_state, arguments, released, divider, delay)
    else:
        timing = (released, divider, delay, lead)
        residual, miss, shape = check_runs(env, folder, band, fine, gain, start_state, arguments.release, timing)
        if arguments.stop_after == "check":
            return
        # the settling run takes its logic clock at the reference from power-up, so lock_ns counts the whole start
        behavioural = (*slow_start(released, divider, lead), delay)
        settled, bound = pair((settling_run, env, folder, band, fine, gain, lag, residual, shape, arguments, behavioural),
                              (step_error, env, band, fine - residual / gain, folder, 200, slices))
        print(f"dj_step_error_ps = {bound * 1e12:.3f}")
        jitter_run(env, folder, band, fine - residual / gain, settled - miss, start_state, arguments.release, timing)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: whole bench {time.monotonic() - started:.0f} s, ngspice and Icarus {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU",
          file=sys.stderr)


# the whole loop on transistors (make loop)

def full_run(env, folder, band, fine, start_state, arguments, released, divider, delay):
    rising, first, stop = aligned_reference(released, divider, delay, arguments.error_ps * 1e-12, arguments.cycles,
                                            4, arguments.step_ps * 1e-12)
    vvp = build_logic(folder, band, fine, arguments.release, START_GEAR, "loop")
    save = ["v(xtop.ref_pd)", "v(xtop.div)", "v(xtop.divb)", "v(clk_out)", "v(xtop.early)", "v(xtop.ref_logic)", "v(lock)",
            "v(lol)", "v(gear2)", "v(gear1)", "v(gear0)", "v(second_step)", "vdd#branch"]
    deck, save = counted_deck(env, "loop", vvp, band, fine, rising, stop, start_state, save, arguments.step_ps * 1e-12)
    ngspice(deck, folder, "loop")
    data = read_loop(folder, "loop", save, rising, stop)
    second = second_step_edge(data, rising, delay)
    steps(data, float(env["SIGNOFF_VDD"]), rising[first + 4] + delay, second, stop)
    limit_cycle(data, float(env["SIGNOFF_VDD"]), stop - JITTER_CYCLES * PERIOD, stop)


def steps(data, vdd, step_at, second, stop, start=None):
    """Lock and settling of both steps, printed as each is found: a later one that can't be measured still fails.
    With start, the phase error at the first detector edge after it. Returns the settled phase and the settling
    time of the first step."""
    t, lock = data["lock"]
    times, errors = loop.phase_errors(waves.crossings(*data["ref_pd"], vdd / 2, "rise"), divider_edges(data))
    print(f"first_error_ps = {errors[0] * 1e12:.3f}")
    if start is not None:
        print(f"start_error_ps = {errors[times >= start][0] * 1e12:.3f}")
    print(f"lock_ns = {loop.lock_time(t, lock, vdd / 2, 0.0) * 1e9:.2f}")
    print(f"second_step_ns = {second * 1e9:.2f}")
    print(f"lock_drops = {loop.lock_drops(t, lock, vdd / 2, 0.0)}")
    settle = loop.settling_time(times, errors, step_at, SETTLE_BAND, until=second)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"settle_locked_ns = {loop.settling_time(times, errors, second, SETTLE_BAND) * 1e9:.2f}")
    tail = errors[times > stop - JITTER_CYCLES * PERIOD]
    print(f"settled_phase_ps = {np.mean(tail) * 1e12:.3f}")
    print(f"settled_phase_pp_ps = {(np.max(tail) - np.min(tail)) * 1e12:.3f}")
    return float(np.mean(tail)), settle


def limit_cycle(data, vdd, start, stop):
    """DJ and power over a window that must be a limit cycle: low gear throughout, decisions of both signs."""
    half = vdd / 2
    t = data["gear0"][0]
    stop = min(stop, float(t[-1]))
    inside = (t >= start) & (t <= stop)
    gear = sum((data[f"gear{bit}"][1][inside] > half).astype(int) << bit for bit in range(3))
    times, _ = loop.phase_errors(waves.crossings(*data["ref_pd"], half, "rise"), divider_edges(data))
    edges = times[(times >= start) & (times < stop - PERIOD / 2)]
    early = loop.decisions(edges, waves.crossings(*data["ref_logic"], half, "rise"), *data["early"], half)
    print(f"dj_cycles = {len(edges)}")
    print(f"dj_early_decisions = {int(np.sum(early))}")
    print(f"dj_late_decisions = {int(np.sum(~early))}")
    print(f"power_mw = {loop.power(*data['supply'], vdd, start, stop) * 1e3:.4f}")

    # without a limit cycle there is no DJ figure, and its row fails as not measured
    if len(edges) < 16 or early.all() or not early.any() or np.any(gear != 5):
        print(f"loop: the jitter window is no limit cycle (gears {sorted(set(gear.tolist()))}, {len(edges)} cycles, "
              f"{int(np.sum(early))} early decisions): no DJ figure", file=sys.stderr)
        return
    clock = waves.crossings(*data["clk_out"], half, "rise")
    print(f"dj_pp_ps = {loop.jitter_pp(clock[(clock >= start) & (clock <= stop)]) * 1e12:.3f}")


# CI: ten-cycle runs, a limit cycle on transistors, and the settling run on the fitted oscillator and divider

CHECK_CYCLES = 10
CHECK_ERROR = 15e-12  # aimed; every decision of each run must have the same sign
DECISION_THRESHOLD = 0.3e-12
DJ_CYCLES = 16
DJ_LEAD = 2  # cycles before the window


def check_runs(env, folder, band, fine, gain, start_state, release, timing):
    """Two runs of ten reference cycles on transistors, started in lock with the divider 15 ps late and 15 ps early.
    Their difference is the phase the fine path moved, free of the drift that both share."""
    vdd = float(env["SIGNOFF_VDD"])
    released, divider, delay, lead = timing
    vvp = build_logic(folder, band, fine, release, START_GEAR, "check")
    save = ["v(xtop.ref_pd)", "v(xtop.div)", "v(xtop.divb)", "v(clk_out)", "v(xtop.early)", "v(xtop.ref_logic)",
            *(f"v({name})" for name in FINE_CODE)]
    runs, decks = {}, []
    for name, error in (("late", CHECK_ERROR), ("early", -CHECK_ERROR)):
        rising, first, stop = aligned_reference(released, divider, delay, error, CHECK_CYCLES, lead=lead)
        deck, columns = counted_deck(env, f"check_{name}", vvp, band, fine, rising, stop, start_state, save)
        runs[name] = (rising, first, stop)
        decks.append((deck, folder, f"check_{name}"))
    ngspice_pair(decks)
    return check_figures(folder, vdd, runs, columns, delay, gain, fine)


def divider_shape(data, vdd, crossings):
    """Median times of div's rise and divb's fall at mid-supply from their crossing, and their 10-90 % times."""
    t, div = data["div"]
    _, divb = data["divb"]
    levels = {"mid": vdd / 2, "low": 0.1 * vdd, "high": 0.9 * vdd}
    rises = {name: waves.crossings(t, div, level, "rise") for name, level in levels.items()}
    falls = {name: waves.crossings(t, divb, level, "fall") for name, level in levels.items()}

    def near(edges, at):
        return edges[np.argmin(np.abs(edges - at))]

    shape = {"div_at": [], "divb_at": [], "div_edge": [], "divb_edge": []}
    for at in crossings:
        shape["div_at"].append(near(rises["mid"], at) - at)
        shape["divb_at"].append(near(falls["mid"], at) - at)
        shape["div_edge"].append(near(rises["high"], at) - near(rises["low"], at))
        shape["divb_edge"].append(near(falls["low"], at) - near(falls["high"], at))
    shape = {name: float(np.median(values)) for name, values in shape.items()}
    if not 0 < shape["div_edge"] < 200e-12 or not 0 < shape["divb_edge"] < 200e-12:
        raise RuntimeError(f"divider edges of {shape['div_edge'] * 1e12:.1f} and {shape['divb_edge'] * 1e12:.1f} ps")
    print(f"loop: div rises {shape['div_at'] * 1e12:+.2f} ps and divb falls {shape['divb_at'] * 1e12:+.2f} ps from their "
          f"crossing, 10-90 % in {shape['div_edge'] * 1e12:.1f} and {shape['divb_edge'] * 1e12:.1f} ps", file=sys.stderr)
    return shape


def check_figures(folder, vdd, runs, columns, delay, gain, fine):
    """Count, sign and correction from the two ten-cycle runs. Returns the residual frequency error at fine, and
    by how much the first phase error missed its aim."""
    half = vdd / 2
    results, count_errors, periods, wrong, sign_errors, misses = {}, 0, [], 0, 0, []
    for name, (rising, first, stop) in runs.items():
        data = read_loop(folder, f"check_{name}", columns, rising, stop)
        start = rising[first] + delay - PERIOD / 4

        # count: DCO cycles in each divider period
        edges = divider_edges(data)
        edges = edges[edges > start]
        clock = waves.crossings(*data["clk_out"], half, "rise")
        counts = [int(np.sum((clock >= left) & (clock < right))) for left, right in zip(edges[:-1], edges[1:])]
        count_errors += sum(count != RATIO for count in counts)
        periods.append(len(counts))

        # sign: each decision against the phase error it judged
        times, errors = loop.phase_errors(waves.crossings(*data["ref_pd"], half, "rise"), edges)
        early = loop.decisions(times, waves.crossings(*data["ref_logic"], half, "rise"), *data["early"], half)
        wrong += int(np.sum((np.abs(errors) > DECISION_THRESHOLD) & (early != (errors < 0))))

        # code: the logic's own code, averaged over each interval between detector edges
        t_code = data[FINE_CODE[0]][0]
        code = sum((data[bit][1] > half).astype(int) << index for index, bit in zip(range(9, -1, -1), FINE_CODE))
        codes = loop.interval_means(t_code, code, times)
        # the sigma-delta dithers the integer code, so its mean over the run carries the sign; the mean's
        # quantisation error is at most one LSB over the run's cycles
        offset = float(np.mean(codes)) - fine
        sign_errors += int(offset == 0 or (offset > 0) != (name == "late"))
        results[name] = (errors, codes)
        if name == "late":
            shape = divider_shape(data, vdd, edges)
        print(f"first_error_{name}_ps = {errors[0] * 1e12:.3f}")
        misses.append(errors[0] - (CHECK_ERROR if name == "late" else -CHECK_ERROR))
        print(f"code_offset_{name}_lsb = {offset:.3f}")

    print(f"count_errors = {count_errors}")
    print(f"periods_checked = {min(periods)}")
    print(f"wrong_decisions = {wrong}")
    print(f"code_sign_errors = {sign_errors}")

    # correction: phase moved by the code against the phase the code should move at the fitted gain
    measured, predicted, fitted = loop.correction(results["late"], results["early"], gain, PERIOD, TARGET_HZ)
    residual = loop.residual(results.values(), gain, PERIOD, TARGET_HZ, fine)
    print(f"correction_ps = {measured * 1e12:.3f}")
    print(f"correction_predicted_ps = {predicted * 1e12:.3f}")
    print(f"correction_ratio = {measured / predicted:.3f}")
    print(f"loop_gain_mhz = {fitted / 1e6:.4f}")
    print(f"residual_mhz = {residual / 1e6:.3f}")
    print(f"residual_lsb = {residual / gain:.2f}")
    return residual, float(np.mean(misses)), shape


def jitter_run(env, folder, band, fine, settled, start_state, release, timing):
    """The loop on transistors started at the settled phase and on frequency: DJ and power over a limit cycle."""
    released, divider, delay, lead = timing
    if not 32 <= fine <= 991:
        raise RuntimeError(f"the settled fine code {fine:.1f} lies in the guard band")
    print(f"jitter_fine_code = {fine:.3f}")
    rising, first, stop = aligned_reference(released, divider, delay, settled, DJ_LEAD + DJ_CYCLES, lead=lead)
    vvp = build_logic(folder, band, fine, release, START_GEAR, "jitter")
    save = ["v(xtop.ref_pd)", "v(xtop.div)", "v(xtop.divb)", "v(clk_out)", "v(xtop.early)", "v(xtop.ref_logic)",
            "v(gear2)", "v(gear1)", "v(gear0)", "vdd#branch"]
    deck, save = counted_deck(env, "jitter", vvp, band, fine, rising, stop, start_state, save)
    ngspice(deck, folder, "jitter")
    data = read_loop(folder, "jitter", save, rising, stop)
    times, errors = loop.phase_errors(waves.crossings(*data["ref_pd"], float(env["SIGNOFF_VDD"]) / 2, "rise"), divider_edges(data))
    # the divider's power-up glitch can fall near a start-up clock edge
    print(f"jitter_first_error_ps = {errors[times >= rising[first] + delay - PERIOD / 4][0] * 1e12:.3f}")
    limit_cycle(data, float(env["SIGNOFF_VDD"]), rising[first + DJ_LEAD] + delay - PERIOD / 4, stop)


SYMMETRIC = {"div_at": 0.0, "divb_at": 0.0, "div_edge": 35e-12, "divb_edge": 35e-12}
# The cap divides neither the reference's 20 ps edges nor its 1.98 ns flats. With 2 ps every time point and every
# bridge event (1 ps delays) sat on the reference's grid, and at ff the time once arrived 1e-21 s short of an edge's
# corner: the steps after it were too short for Newton to converge, and the run stopped at 22 ns. The lock time
# moves by a few cycles with the cap alone (tt 428 ns at 2 ps and at 1.9 ps, ss 480 and 492 ns).
SETTLING_STEP = 1.9e-12


def behavioural_deck(env, vvp, rising, stop, model, align, save, wrdata, second_step, shape=SYMMETRIC):
    """The oscillator runs at frequency + gain (code - code0) behind a first-order lag, model = (frequency, gain,
    code0, lag). The divider's outputs take their offsets from the crossing and their 10-90 % times from shape."""
    vdd = float(env["SIGNOFF_VDD"])
    frequency, gain, code0, lag = model
    # tanh(k sin(2 pi f_ref t)) rises from 10 to 90 % in 2 atanh(0.8) / (2 pi f_ref k)
    steepness = {name: 2 * math.atanh(0.8) / (2 * math.pi * REFERENCE_HZ * shape[f"{name}_edge"]) for name in ("div", "divb")}
    lead = {name: shape[f"{name}_at"] * frequency for name in ("div", "divb")}
    cycles = frequency * align
    offset = RATIO * round(cycles / RATIO) - cycles
    code_bits = [f"fine_t{i}" for i in range(14, -1, -1)] + [f"fine_b{i}" for i in range(5, -1, -1)]
    code = " + ".join([f"64*v(l_{name})" for name in code_bits[:15]] + [f"{2 ** bit}*v(l_fine_b{bit})" for bit in range(5, -1, -1)])
    probes = ["lock", "lol", "gear2", "gear1", "gear0"]
    return "\n".join([
        "* tileclock settling run: oscillator and divider behavioural, fitted at this corner; front end on transistors",
        header(env),
        source_lines(vdd, rising, stop, second_step),
        "xrefbuf vdd 0 ref_in ref_pd ref_logic refbuf",
        "xbbpd vdd 0 ref_pd div divb early late bbpd",
        "xref_logic_drv vdd 0 ref_logic ref_logic_n code_driver",
        "xearly_drv vdd 0 early early_n code_driver",
        "xlate_load vdd 0 late late_n code_driver",
        "",
        "* logic",
        *logic_boundary(vdd, vvp),
        f".model probe dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 t_rise=15p t_fall=15p)",
        ".option xtrtol=7 method=gear",
        f"acode [{' '.join('d_' + name for name in code_bits)}] [{' '.join('l_' + name for name in code_bits)}] level",
        f"aprobe [{' '.join('d_' + name for name in probes)}] [{' '.join(probes)}] probe",
        *(second_step_lines() if second_step is not None else []),
        "",
        "* oscillator: f(code) from this corner's DCO runs and the transistor runs' residual, phase in DCO cycles",
        f"bcode code 0 v = {code}",
        f"btarget target 0 v = {frequency / 1e9:.9g} + {gain / 1e9:.9g}*(v(code) - {code0:.4f})",
        "rlag target frequency 1k",
        f"clag frequency 0 {lag / 1e3:.4e}",
        "* the codes reach the bridges only after the operating point: the lag starts at the preset's frequency",
        f".ic v(frequency)={frequency / 1e9:.9g}",
        f".model integrate int(gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic={offset:.9g})",
        "aphase frequency cycles integrate",
        "",
        "* divider: divide by N, high for the first half of its cycle, and the prescaler's output, 1 kohm outputs",
        f"bdivider div_source 0 v = {vdd / 2}*(1 + tanh({steepness['div']:.4g}*sin(2*pi*(v(cycles) - {lead['div']:.6g})/{RATIO})))",
        f"bdividerb divb_source 0 v = {vdd / 2}*(1 - tanh({steepness['divb']:.4g}*sin(2*pi*(v(cycles) - {lead['divb']:.6g})/{RATIO})))",
        f"bpout pout_source 0 v = {vdd / 2}*(1 - tanh(40*sin(2*pi*v(cycles)/4)))",
        "rdivider div_source div 1k",
        "rdividerb divb_source divb 1k",
        "rpout pout_source pout_n 1k",
        "cpout pout_n 0 {0.5f + cwire}",
        f".tran 1p {stop:.4e} 0 {SETTLING_STEP:.3e}",
        *capture(save, wrdata),
    ])


def settling_run(env, folder, band, fine, gain, lag, residual, shape, arguments, timing):
    """The loop on the fitted oscillator and divider: a 20 ps step after four cycles, lock, and a second step eight
    cycles after lock. The oscillator starts with the residual frequency error that the transistor runs found.
    Returns the settled phase error."""
    released, divider, delay = timing
    vdd = float(env["SIGNOFF_VDD"])
    nominal = reference_edges(divider + PERIOD)
    first = next(index for index, edge in enumerate(nominal) if edge + delay > released + 0.25 * PERIOD)
    stop = nominal[first] + arguments.cycles * PERIOD
    step = arguments.step_ps * 1e-12
    rising = reference_edges(stop, None, 0.0, first + 4, step)
    align = nominal[first] + delay + arguments.error_ps * 1e-12
    vvp = build_logic(folder, band, fine, arguments.release, START_GEAR, "settling")
    save = ["v(ref_pd)", "v(div)", "v(divb)", "v(lock)", "v(lol)", "v(gear2)", "v(gear1)", "v(gear0)", "v(second_step)",
            *(f"v({bit})" for bit in CLOCK_BITS)]
    model = (TARGET_HZ + residual, gain, fine, lag)
    deck = behavioural_deck(env, vvp, rising, stop, model, align, save, "settling.data", step, shape)
    ngspice(deck, folder, "settling")

    data = waves.read_wrdata(Path(folder) / "settling.data", vectors(save))
    check_clocks(data, rising, stop)
    print(f"settle_residual_mhz = {residual / 1e6:.3f}")
    print(f"settle_residual_lsb = {residual / gain:.2f}")
    second = second_step_edge(data, rising, delay)
    start = rising[first] + delay - PERIOD / 4
    settled, settle = steps(data, vdd, rising[first + 4] + delay, second, stop, start)
    times, errors = loop.phase_errors(waves.crossings(*data["ref_pd"], vdd / 2, "rise"), divider_edges(data))
    # a model run that fails leaves agree_pct out, so its row fails, and the jitter run still goes
    try:
        model_agreement(env, folder, band, fine, TARGET_HZ + residual, float(errors[times >= start][0]), arguments, settle)
    except (RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"loop: no agree_pct: {error}", file=sys.stderr)
    return settled


# the real-number model against the settling run

def model_bench():
    """The model bench's runner, for its compile step."""
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "benches/model/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def agree_run(vvp, fit_file, band, fine, start_hz, arguments, shift, folder, tag):
    plusargs = ["+case=agree", f"+ratio={RATIO}", "+override=1", "+release_override=0", f"+band={band}",
                f"+fine={math.floor(fine)}", f"+gear={START_GEAR}", f"+start_hz={start_hz:.6f}",
                f"+step_ps={arguments.step_ps}", f"+cycles={arguments.cycles}", f"+sync_shift_ps={shift:.4f}"]
    done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={fit_file}", *plusargs], capture_output=True, text=True,
                          timeout=120)
    log = Path(folder) / f"agree_{tag}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "model error" in done.stdout or not re.search(r"(?m)^model_errors = 0$", done.stdout):
        raise RuntimeError(f"the model's agree run failed (see {log})")
    return loop.agree_series(done.stdout)


def model_agreement(env, folder, band, fine, start_hz, start_error, arguments, settle):
    """The model fitted at the corner (the committed fit of the model bench) run from the settling run's start:
    band, fine code, low gear, frequency and first phase error, the same step four cycles in. The first run finds
    where the model's divider comes; the second moves the reference to give the loop's first error."""
    fit = fit_path(env["SIGNOFF_CORNER"])
    if not fit.is_file():
        raise RuntimeError(f"no model fit for corner {env['SIGNOFF_CORNER']} ({fit.relative_to(ROOT)})")
    runner = model_bench()
    fit_file = Path(folder) / "agree_fit.txt"
    fit_file.write_text(runner.model.fit_text(runner.model.read_fit(fit)))
    vvp = runner.compile_bench(folder)
    aimed = agree_run(vvp, fit_file, band, fine, start_hz, arguments, 0.0, folder, "aim")
    shift = (aimed["first"] - start_error) * 1e12
    series = agree_run(vvp, fit_file, band, fine, start_hz, arguments, shift, folder, "run")
    if abs(series["first"] - start_error) > 0.05e-12:
        raise RuntimeError(f"the model's first error is {series['first'] * 1e12:.2f} ps against {start_error * 1e12:.2f} ps")
    print(f"agree_fit = {fit.relative_to(ROOT)}")
    print(f"agree_first_error_ps = {series['first'] * 1e12:.3f}")
    model = loop.model_settling(series, PERIOD, SETTLE_BAND)
    print(f"agree_settle_ns = {model * 1e9:.2f}")
    print(f"agree_pct = {loop.agreement(model, settle):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
