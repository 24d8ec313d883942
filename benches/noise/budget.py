"""Noise budget of the DCO and detector at the corner: impulse sensitivity from charge kicks in one transient,
.noise at bias points through the cycle, and the detector's input-referred noise at its decision point."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import fits  # noqa: E402
from meas import noise, waves  # noqa: E402

CARRIER = 7.0e9

# kicks: triangles of KICK_WIDTH on ph0, each a 1/RING_KICKS later in the cycle, once the ring has settled
RING_KICKS = 24
RING_SPACING = 6
KICK_SETTLE = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
FIRST_KICK = 4.0e-9

BIAS_POINTS = 24
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# flicker from the 1/f part at the bottom frequency, white from the larger reading at either end
NOISE_LOW, NOISE_HIGH = 1e6, 1e9
# The DCO is read at both ends of the jitter band: the DAC's gate line rolls the bias noise off above about
# 200 MHz, and a filter on that line would roll it off inside the band.
DCO_WHITE = 125e6


def code_for(surface, target=CARRIER):
    """(band, fine) whose quadratic through the fitted points gives target, the band nearest mid fine."""
    best = None
    for band, values in surface.items():
        a, b, c = np.polyfit(fits.FINE_CODES, values, 2)
        roots = [root.real for root in np.roots([a, b, c - target]) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1023]
        for root in roots:
            if best is None or abs(root - 512) < abs(best[1] - 512):
                best = (int(band), int(round(root)))
    if best is None:
        raise fits.FitError(f"no band reaches {target / 1e9:.2f} GHz")
    return best


def held_sources(band, fine, vdd):
    levels = fits.code_levels(band, fine)
    return [line for pin in fits.BAND_PINS + fits.FINE_PINS for line in fits.held(pin, levels[pin], vdd)] + fits.held_enable(vdd)


def triangles(times, charge):
    peak = charge / (KICK_WIDTH / 2)
    points = ["0 0"]
    for at in times:
        points += [f"{at:.5e} 0", f"{at + KICK_WIDTH / 2:.5e} {peak:.4e}", f"{at + KICK_WIDTH:.5e} 0"]
    return f"pwl({' '.join(points)})"


def kick_times(period):
    ring = [FIRST_KICK + period * (RING_SPACING * k + k / RING_KICKS) for k in range(RING_KICKS)]
    # the deck carries the stop time to four digits, and the end check must use the same number
    return ring, float(f"{ring[-1] + (RING_SPACING + 2) * period:.4e}")


def isf(env, folder, band, fine, frequency, vdd):
    """Edge delay per kicked charge on ph0 through the cycle, and the node voltages at BIAS_POINTS phases of
    the undisturbed cycle before the first kick (phase 0 at the rising crossing of ph0)."""
    period = 1 / frequency
    kicks, stop = kick_times(period)
    lines = ["* dco impulse sensitivity: charge kicks on a ring node through the cycle",
             *fits.dco_bench(env, held_sources(band, fine, vdd), vdd),
             f"ikick 0 xdco.ph0 {triangles(kicks, KICK_CHARGE)}",
             ".option gminsteps=0",
             f".tran 1p {stop:.4e} 0 {fits.max_step(frequency):g}",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata isf.data v(xdco.ph0) v(xdco.ph1) v(xdco.ph2) v(xdco.vring)", ".endc", ".end"]
    fits.ngspice("\n".join(lines) + "\n", folder, "dco_isf")
    names = ["xdco.ph0", "xdco.ph1", "xdco.ph2", "xdco.vring"]
    data = waves.read_wrdata(Path(folder) / "isf.data", names)
    t = data["xdco.ph0"][0]
    if t[-1] < stop * (1 - 1e-6):
        raise fits.FitError(f"dco_isf: the transient stopped at {t[-1]:g} s")
    edges = waves.crossings(t, data["xdco.ph0"][1], vdd / 2, "rise")
    edges = edges[edges > FIRST_KICK - 5 * period]
    phases, shifts, measured = noise.kick_shifts(edges, kicks, settle=KICK_SETTLE)
    if abs(measured * frequency - 1) > 0.01:
        raise fits.FitError(f"dco_isf: the ring runs at {1e-9 / measured:.3f} GHz, not {frequency / 1e9:.3f}")
    start = edges[edges < kicks[0]][-2]
    bias = []
    for k in range(BIAS_POINTS):
        at = start + measured * (k + 0.5) / BIAS_POINTS
        bias.append((float((k + 0.5) / BIAS_POINTS),
                     {name.split(".")[1]: float(np.interp(at, t, data[name][1])) for name in names}))
    return {"phases": phases.tolist(), "per_charge": (shifts / KICK_CHARGE).tolist(), "period": measured}, bias


# .noise

def noise_deck(env, band, fine, bias, vdd):
    """One deck for every bias point: the noise current into ph0 at each, then into vring at the first."""
    first = bias[0][1]
    lines = ["* dco noise at bias points through the cycle: ring nodes and supply held, the currents sensed",
             *[line for line in fits.dco_bench(env, held_sources(band, fine, vdd), vdd) if not line.startswith(".ic")],
             f"vhold_ph0 xdco.ph0 0 dc {first['ph0']:.6f} ac 1",
             f"vhold_ph1 xdco.ph1 0 dc {first['ph1']:.6f}",
             f"vhold_ph2 xdco.ph2 0 dc {first['ph2']:.6f}",
             f"vhold_vring xdco.vring 0 dc {first['vring']:.6f} ac 1",
             "hsense_ph0 sense_ph0 0 vhold_ph0 1",
             "hsense_vring sense_vring 0 vhold_vring 1",
             "* KLU breaks .noise",
             ".options sparse",
             ".control", "set filetype=ascii"]
    sweep = f"lin 2 {NOISE_LOW:g} {DCO_WHITE:g} 1"
    for index, (_, point) in enumerate(bias):
        lines += [f"alter vhold_{node} dc = {point[node]:.6f}" for node in ("ph0", "ph1", "ph2", "vring")]
        lines += [f"noise v(sense_ph0) vhold_ph0 {sweep}", f"setplot noise{2 * index + 1}", f"write noise_ring{index}.raw"]
    lines += [f"alter vhold_{node} dc = {first[node]:.6f}" for node in ("ph0", "ph1", "ph2", "vring")]
    lines += [f"noise v(sense_vring) vhold_vring {sweep}", f"setplot noise{2 * len(bias) + 1}", "write noise_supply.raw"]
    # the DAC's current a fine LSB: one thermometer unit more (or less at the top) with the ring held
    units = fine >> 6
    pin, level, step = (f"fine_t{units}", 1, 64) if units < 15 else ("fine_t14", 0, -64)
    lines += ["op", "print i(vhold_vring)", f"alter v{pin} dc = {vdd * (1 - level):.4f}", "op", "print i(vhold_vring)",
              f"echo dac_step_codes {step}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dco_noise(env, folder, band, fine, bias, vdd):
    """[(phase, {source: (white, flicker)}) into ph0] through the cycle, {source: (white, flicker)} into vring,
    and the DAC's current a fine LSB (A)."""
    text = fits.ngspice(noise_deck(env, band, fine, bias, vdd), folder, "dco_noise")
    ring = []
    for index, (phase, _) in enumerate(bias):
        plots = noise.read_raw(Path(folder) / f"noise_ring{index}.raw")
        ring.append((phase, noise.split_sources(plots[-1], NOISE_LOW, DCO_WHITE)))
    found = re.findall(rf"i\(vhold_vring\)\s*=\s*({NUMBER})", text)
    step = re.findall(r"dac_step_codes (-?\d+)", text)
    if len(found) != 2 or len(step) != 1:
        raise fits.FitError("dco_noise: no DAC current step")
    per_code = (float(found[1]) - float(found[0])) / int(step[0])
    if per_code == 0:
        raise fits.FitError("dco_noise: the DAC current did not move with the code")
    supply = noise.split_sources(noise.read_raw(Path(folder) / "noise_supply.raw")[-1], NOISE_LOW, DCO_WHITE)
    return ring, supply, abs(per_code)


# detector

def detector_deck(env, vdd):
    """The detector clocked (evaluating) with its sense nodes held at the precharge level, so the input pair
    integrates, and both inputs at the level that puts the buffered div at mid-supply (the buffers in their
    transition, as at the crossing): the differential current into the sense nodes, referred to the div input."""
    return "\n".join([
        "* detector noise at the decision point: inputs at the crossing, sense nodes precharged",
        fits.header(env),
        "vdd vdd 0 {vdd}",
        "vclk clk 0 dc {vdd}",
        f"vinp inp 0 dc {vdd / 2:.4f} ac 1",
        f"vinn inn 0 dc {vdd / 2:.4f}",
        "xpd vdd 0 clk inp inn early late bbpd",
        "xearly_load vdd 0 early early_n code_driver",
        "xlate_load vdd 0 late late_n code_driver",
        "vhold_p xpd.sense_p 0 dc {vdd}",
        "vhold_n xpd.sense_n 0 dc {vdd}",
        "hsense_p sense mid vhold_p 1",
        "hsense_n mid 0 vhold_n -1",
        "* KLU breaks .noise",
        ".options sparse",
        ".control", "set filetype=ascii",
        f"dc vinp {0.3 * vdd:.4f} {0.7 * vdd:.4f} 0.1m",
        f"meas dc crossing when v(xpd.inp_d)={vdd / 2:.4f}",
        "alter vinp dc = $&crossing",
        "alter vinn dc = $&crossing",
        "echo detector_crossing $&crossing",
        f"noise v(sense) vinp lin 2 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "setplot noise1", "write noise_detector.raw", ".endc", ".end"]) + "\n"


def input_slew(folder, vdd):
    """Slope (V/s) of div - divb at its crossing in the detector fit's calibration run."""
    data = waves.read_wrdata(Path(folder) / "detector_calibration.data", ["ref_pd", "div", "divb", "early", "late"])
    t = data["div"][0]
    difference = data["div"][1] - data["divb"][1]
    crossing = waves.crossings(t, difference, 0.0, "rise")
    if len(crossing) == 0:
        raise fits.FitError("the detector calibration run has no div crossing")
    at = float(crossing[-1])
    window = (t > at - 3e-12) & (t < at + 3e-12)
    if np.sum(window) < 3:
        raise fits.FitError("too few points at the div crossing")
    return float(np.polyfit(t[window], difference[window], 1)[0])


def detector_noise(env, folder, vdd, resolve):
    """rms timing noise (s) at the detector input: the white input-referred density integrated by the
    comparator over half its resolve time, over the slope of div - divb."""
    text = fits.ngspice(detector_deck(env, vdd), folder, "detector_noise")
    if not re.search(rf"detector_crossing {NUMBER}", text):
        raise fits.FitError("detector_noise: the buffered input never crossed mid-supply")
    plot = noise.read_raw(Path(folder) / "noise_detector.raw")[-1]
    if "inoise_spectrum" not in plot or len(plot["inoise_spectrum"]) != 2:
        raise fits.FitError("detector_noise: no input-referred spectrum")
    density = float(plot["inoise_spectrum"][1])
    integration = resolve / 2
    voltage = density / math.sqrt(2 * integration)
    slew = input_slew(folder, vdd)
    if slew <= 0:
        raise fits.FitError("div - divb does not rise at its crossing")
    return {"density_v": density, "integration_s": integration, "sigma_v": voltage, "slew_v_per_s": slew,
            "sigma_s": voltage / slew}


# budget

def budget(env, folder, fit, vdd):
    """Fractional-frequency noise of the DCO by source (white A, flicker B: A + B/f per Hz), its impulse
    sensitivity, and the detector's timing noise, at the code that gives CARRIER."""
    band, fine = code_for(fit["surface_hz"])
    curve = np.polyfit(fits.FINE_CODES, fit["surface_hz"][str(band)], 2)
    frequency = float(np.polyval(curve, fine))
    slope = float(np.polyval(np.polyder(curve), fine))
    sensitivity, bias = isf(env, folder, band, fine, frequency, vdd)
    ring, supply, current_per_code = dco_noise(env, folder, band, fine, bias, vdd)

    grid, per_charge = noise.on_cycle(sensitivity["phases"], sensitivity["per_charge"])
    phases = [phase for phase, _ in ring]
    sources = {}
    for source in noise.SOURCES:
        _, white = noise.on_cycle(phases, [point[source][0] for _, point in ring])
        _, flicker = noise.on_cycle(phases, [point[source][1] for _, point in ring])
        # three equal ring nodes; the DAC and bias reach ph0 only through the held supply
        into_ring = noise.fractional_psd(per_charge, white, flicker, nodes=3)
        per_amp = slope / current_per_code / frequency
        sources[source] = {"white": into_ring[0] + per_amp ** 2 * supply[source][0],
                           "flicker": into_ring[1] + per_amp ** 2 * supply[source][1]}
    detector = detector_noise(env, folder, vdd, fit["detector_resolve_ps"] * 1e-12)
    return {"estimate": "transistor .noise and impulse sensitivity; ngspice devices are silent in transient",
            "carrier_hz": frequency, "band": band, "fine": fine, "hz_per_code": slope,
            "supply_amps_per_code": current_per_code, "kick_charge_c": KICK_CHARGE,
            "isf": {"phases": sensitivity["phases"], "s_per_c": sensitivity["per_charge"],
                    "mean_s_per_c": float(np.mean(per_charge)), "rms_s_per_c": float(np.sqrt(np.mean(per_charge ** 2)))},
            "ring_noise": [{"phase": phase, **{source: list(values) for source, values in point.items()}}
                           for phase, point in ring],
            "supply_noise": {source: list(values) for source, values in supply.items()},
            "sources": sources,
            "white": sum(source["white"] for source in sources.values()),
            "flicker": sum(source["flicker"] for source in sources.values()),
            "detector": detector}


def summary(result):
    """Lines of the budget for the bench log: phase noise at 1 and 10 MHz by source at the carrier."""
    carrier = result["carrier_hz"]
    lines = [f"noise budget at band {result['band']} fine {result['fine']} ({carrier / 1e9:.3f} GHz), estimate from "
             ".noise and the impulse sensitivity"]
    for source, parts in result["sources"].items():
        for kind in ("white", "flicker"):
            white, flicker = (parts["white"], 0.0) if kind == "white" else (0.0, parts["flicker"])
            if white + flicker > 0:
                level = noise.phase_noise_dbc([1e6], white, flicker, carrier)[0]
                lines.append(f"pn_1mhz_{source}_{'thermal' if kind == 'white' else 'flicker'}_dbc = {level:.1f}")
    for offset in (1e6, 10e6):
        level = noise.phase_noise_dbc([offset], result["white"], result["flicker"], carrier)[0]
        lines.append(f"pn_{offset / 1e6:.0f}mhz_dbc = {level:.1f}")
    lines.append(f"detector_sigma_ps = {result['detector']['sigma_s'] * 1e12:.4f}")
    return lines
