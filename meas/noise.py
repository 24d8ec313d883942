"""Noise budget: impulse sensitivity from charge kicks, phase noise by source, seeded noise sequences for the
model, jitter from a sampled time error, and the bang-bang loop's linearised bandwidth."""

import math
from pathlib import Path

import numpy as np

SOURCES = ("ring", "dac", "bias")


# impulse sensitivity

def kick_shifts(edges, kicks, settle=2):
    """(phase in the cycle, edge delay in s) of each kick. edges: rising crossings of the kicked node; kicks:
    the kick times, each with at least settle + 3 undisturbed periods after it. The phase runs from 0 to 1
    after the rising edge before the kick, and the delay is the step in the edges' offset from a common
    period, fitted on the undisturbed edges on either side."""
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    if edges.ndim != 1 or kicks.ndim != 1 or len(kicks) == 0:
        raise ValueError("edges and kicks must be lists of times, one kick at least")
    if len(edges) < 8 or np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must rise in time")
    if kicks[0] < edges[3] or kicks[-1] > edges[-settle - 4]:
        raise ValueError("every kick needs three undisturbed edges before it and settle + 3 after it")
    index = np.arange(len(edges))
    bounds = [edges[0] - 1.0] + list(kicks) + [edges[-1] + 1.0]
    groups = []
    for gap in range(len(kicks) + 1):
        inside = np.nonzero((edges > bounds[gap]) & (edges < bounds[gap + 1]))[0]
        if gap > 0:
            inside = inside[settle:]
        if len(inside) < 3:
            raise ValueError(f"fewer than three undisturbed edges between kicks {gap} and {gap + 1}")
        groups.append(inside)
    periods = [np.polyfit(index[group], edges[group], 1)[0] for group in groups]
    period = float(np.median(periods))
    if max(periods) - min(periods) > 1e-3 * period:
        raise ValueError("the period moves between kicks: the oscillator has not settled")
    offsets = [float(np.mean(edges[group] - period * index[group])) for group in groups]
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        before = edges[edges <= kick]
        phases.append(float((kick - before[-1]) / period))
        shifts.append(offsets[number + 1] - offsets[number])
    return np.array(phases), np.array(shifts), period


def on_cycle(phases, values, points=96):
    """values sampled at phases (0 to 1) on a uniform grid of points, linear between samples and periodic."""
    phases = np.asarray(phases, float) % 1.0
    values = np.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 8:
        raise ValueError("eight samples through the cycle at least")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.max(np.diff(np.concatenate([phases, [phases[0] + 1.0]]))) > 0.2:
        raise ValueError("the samples leave a gap of more than a fifth of the cycle")
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases, values, period=1.0)


# .noise output

def read_raw(path):
    """{vector: array} of an ASCII rawfile with one or more plots, the last plot of each name winning."""
    plots, names, values, mode, count = [], [], [], None, 0
    for line in Path(path).read_text().splitlines():
        if line.startswith("Plotname:"):
            plots.append({"name": line.split(":", 1)[1].strip()})
            names, values, mode = [], [], None
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            mode = "names"
        elif line.startswith("Values:"):
            mode = "values"
            plots[-1]["names"] = names
            plots[-1]["rows"] = values
        elif mode == "names" and line.strip():
            names.append(line.split()[1])
        elif mode == "values" and line.strip():
            words = line.split()
            starts = len(values) == 0 or len(values[-1]) == count
            if len(words) != (2 if starts else 1):
                raise ValueError(f"{path}: garbled value line {line!r}")
            if starts:
                values.append([float(words[1])])
            else:
                values[-1].append(float(words[0]))
    if not plots:
        raise ValueError(f"{path}: no plot")
    result = []
    for plot in plots:
        rows = plot.get("rows", [])
        if not rows or any(len(row) != count for row in rows):
            raise ValueError(f"{path}: a garbled plot {plot['name']}")
        table = np.array(rows)
        result.append({name: table[:, index] for index, name in enumerate(plot["names"])})
    return result


def group_of(vector):
    """Source of one noise generator's vector, or None for the totals."""
    name = vector.lower()
    if not name.startswith("onoise_") or name in ("onoise_spectrum", "onoise_total"):
        return None
    if "xdac" in name:
        return "dac"
    if "xbias" in name:
        return "bias"
    return "ring"


def split_sources(plot, low=1e6, high=1e9):
    """{source: (white A^2/Hz, flicker A^2)} of a noise spectrum at low and high. A device's vector
    is its total and its _1overf generator the flicker. The white part is the larger of the rest at low and at
    high, because a source filtered between the two (a low-pass on a bias line) is still at its low-frequency
    level where the band begins."""
    frequency = plot.get("frequency")
    if frequency is None or len(frequency) != 2:
        raise ValueError("a noise spectrum needs its two frequencies")
    if abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[1] / high - 1) > 1e-6:
        raise ValueError("the noise sweep misses its frequencies")
    found = {source: [0.0, 0.0] for source in SOURCES}
    devices = 0
    for vector, values in plot.items():
        source = group_of(vector)
        if source is None or vector + "_1overf" not in plot:
            continue
        flicker = plot[vector + "_1overf"]
        found[source][0] += max(values[0] ** 2 - flicker[0] ** 2, values[1] ** 2 - flicker[1] ** 2, 0.0)
        found[source][1] += flicker[0] ** 2 * low
        devices += 1
    if devices == 0:
        raise ValueError("the noise run reported no device")
    return {source: tuple(values) for source, values in found.items()}


# phase noise

def fractional_psd(sensitivity, white, flicker, nodes=1):
    """(A, B) of the single-sided fractional-frequency PSD A + B/f of one source that injects current into a
    node of an oscillator. sensitivity: edge delay per charge (s/C) through the cycle; white (A^2/Hz) and
    flicker (A^2, the density being flicker/f) at the same points; nodes: equal nodes of a symmetric ring.
    White noise adds through the mean square, flicker through the mean, squared (it is slow)."""
    sensitivity = np.asarray(sensitivity, float)
    white = np.asarray(white, float)
    flicker = np.asarray(flicker, float)
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.ndim != 1 or len(sensitivity) == 0:
        raise ValueError("sensitivity, white and flicker need the same points")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(sensitivity)):
        raise ValueError("noise densities are never negative")
    return (nodes * float(np.mean(sensitivity ** 2 * white)),
            nodes * float(np.mean(sensitivity * np.sqrt(flicker))) ** 2)


def phase_noise_dbc(frequency, white, flicker, carrier):
    """L(f) in dBc/Hz of an oscillator at carrier (Hz) whose fractional frequency has the PSD white + flicker/f."""
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0) or carrier <= 0:
        raise ValueError("frequencies must be positive")
    timing = (white + flicker / frequency) / (2 * math.pi * frequency) ** 2
    return 10 * np.log10(0.5 * (2 * math.pi * carrier) ** 2 * timing)


def integrated_jitter(frequency, density, low, high):
    """rms in s of a single-sided timing PSD (s^2/Hz) integrated from low to high, log-log between points."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) != len(density) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("a rising frequency grid with a density at every point")
    if low < frequency[0] or high > frequency[-1] or not low < high:
        raise ValueError(f"{low:g} to {high:g} Hz is not inside the grid")
    if np.any(density <= 0):
        raise ValueError("the density must be positive to integrate on a log scale")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


# noise sequences for the model

def shaped_noise(seed, count, tick, white, flicker=0.0):
    """count samples, tick s apart, of a noise with the single-sided PSD white + flicker/f (flat from DC to
    the first bin), from a fixed seed. The spectrum is drawn bin by bin and transformed, so the sequence is
    periodic over its length."""
    if count < 16 or tick <= 0 or white < 0 or flicker < 0:
        raise ValueError("a sequence of 16 samples at least, a positive tick and densities that are not negative")
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, tick)
    density = np.full(len(frequency), white, float)
    density[1:] += flicker / frequency[1:]
    density[0] = 0.0
    scale = np.sqrt(density * count / (2 * tick))
    spectrum = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency))) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = scale[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, count)


# jitter of a sampled time error

def welch_psd(samples, rate, segment=1024):
    """(frequency, single-sided PSD) of samples taken rate a second: Hann segments overlapping by half."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 2 * segment or not np.all(np.isfinite(samples)):
        raise ValueError(f"{len(samples)} samples, two segments of {segment} needed")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(samples) - segment + 1, segment // 2):
        piece = samples[start:start + segment]
        piece = piece - piece.mean()
        power += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = 2 * power / count / (rate * np.sum(window ** 2))
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def band_jitter(samples, rate, low, high, segment=1024):
    """rms in s of a time error sampled rate a second, in the band low to high (Hz), from its Welch PSD."""
    frequency, density = welch_psd(samples, rate, segment)
    if low < frequency[1] or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{low:g} to {high:g} Hz needs bins from {frequency[1]:g} to {frequency[-1]:g} Hz")
    step = frequency[1]
    inside = (frequency >= low - step / 2) & (frequency <= high + step / 2)
    return math.sqrt(float(np.sum(density[inside]) * step))


# loop bandwidth

def bang_bang_bandwidth(sigma, gain, proportional, integral, latency, period, points=4000):
    """-3 dB frequency (Hz) of the sampled bang-bang loop linearised with K_BB = sqrt(2/pi)/sigma. sigma:
    rms timing at the detector input (s); gain: output timing moved per LSB of code in one reference period
    (s); proportional, integral: K_P and K_I in LSB; latency: time from the sampling edge to the code
    reaching the oscillator (0 to one period)."""
    if sigma <= 0 or gain <= 0 or proportional < 0 or integral < 0 or proportional + integral <= 0:
        raise ValueError("sigma, gain and one of the loop gains must be positive")
    if not 0 <= latency <= period:
        raise ValueError("the latency must lie within one reference period")
    detector = math.sqrt(2 / math.pi) / sigma
    share = latency / period
    # z (z - 1)^2 + K (P (z - 1) + I z) ((1 - s) z + s) = 0, one z - 1 fewer without the integral path
    scale = detector * gain
    if integral > 0:
        characteristic = np.polyadd(np.polymul([1, 0], np.polymul([1, -1], [1, -1])),
                                    scale * np.polymul([proportional + integral, -proportional], [1 - share, share]))
    else:
        characteristic = np.polyadd([1, -1, 0], scale * proportional * np.array([1 - share, share]))
    if np.max(np.abs(np.roots(characteristic))) >= 1:
        raise ValueError("the linearised loop is unstable at this sigma")
    frequency = np.geomspace(1e-6 / period, 0.5 / period, points)
    z = np.exp(2j * math.pi * frequency * period)
    filter_gain = proportional + integral / (1 - 1 / z)
    loop = detector * gain * filter_gain * ((1 - share) / z + share / z ** 2) / (1 - 1 / z)
    closed = np.abs(loop / (1 + loop))
    if abs(closed[0] - 1) > 0.01:
        raise ValueError("the linearised loop does not track at low frequency")
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError(f"the closed loop stays above -3 dB up to {0.5 / period / 1e6:.0f} MHz")
    k = below[0]
    # log-linear between the two points either side of the crossing
    f0, f1, c0, c1 = frequency[k - 1], frequency[k], closed[k - 1], closed[k]
    target = 1 / math.sqrt(2)
    return float(math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * (c0 - target) / (c0 - c1)))
