import math
from pathlib import Path

import numpy as np
import pytest

from meas import noise

PERIOD = 143e-12


def kicked_edges(shifts, spacing=8, first=5, start=1e-9):
    """Rising edges of a clean oscillator delayed by each shift at a kick placed a growing fraction into the
    period, one kick every spacing periods."""
    count = first + spacing * len(shifts) + 8
    edges = start + PERIOD * np.arange(count)
    kicks = []
    for number, shift in enumerate(shifts):
        at = first + spacing * number
        kick = edges[at] + PERIOD * (number + 0.5) / (len(shifts) + 1)
        kicks.append(kick)
        edges[at + 1:] += shift
    return edges, np.array(kicks)


# impulse sensitivity

def test_kick_shifts_known_answer():
    shifts = [0.3e-12, -0.2e-12, 0.1e-12, 0.05e-12]
    edges, kicks = kicked_edges(shifts)
    phases, found, period = noise.kick_shifts(edges, kicks)
    assert np.allclose(found, shifts, atol=1e-16)
    assert np.allclose(phases, [(k + 0.5) / 5 for k in range(4)], atol=1e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_kick_shifts_sign_follows_the_edges():
    edges, kicks = kicked_edges([-0.4e-12, -0.4e-12])
    _, found, _ = noise.kick_shifts(edges, kicks)
    assert np.all(found < 0)


def test_kick_shifts_missing_or_garbled():
    edges, kicks = kicked_edges([0.1e-12, 0.1e-12])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[::-1], kicks)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, [kicks[0], kicks[0] + 0.5 * PERIOD])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[:12], kicks)


def test_on_cycle_is_periodic_and_refuses_gaps():
    grid, values = noise.on_cycle(np.arange(10) / 10 + 0.05, np.arange(10.0), points=20)
    assert values[0] == pytest.approx(4.5)
    assert len(grid) == 20
    with pytest.raises(ValueError):
        noise.on_cycle(np.arange(10) / 30, np.arange(10.0))
    with pytest.raises(ValueError):
        noise.on_cycle([0.1, 0.2], [1.0, 2.0])


# phase noise

def test_fractional_psd_white_and_flicker():
    sensitivity = np.array([1.0, -1.0, 2.0, 0.0])
    white = np.array([1.0, 1.0, 1.0, 4.0])
    flicker = np.array([4.0, 4.0, 0.0, 1.0])
    a, b = noise.fractional_psd(sensitivity, white, flicker, nodes=3)
    assert a == pytest.approx(3 * (1 + 1 + 4 + 0) / 4)
    # flicker adds through the signed mean: 2 - 2 + 0 + 0
    assert b == pytest.approx(0.0, abs=1e-15)
    _, b = noise.fractional_psd(np.ones(4), white, flicker)
    assert b == pytest.approx(((2 + 2 + 0 + 1) / 4) ** 2)
    with pytest.raises(ValueError):
        noise.fractional_psd(np.ones(3), white, flicker)
    with pytest.raises(ValueError):
        noise.fractional_psd(np.ones(4), -white, flicker)


def test_phase_noise_of_a_known_ring():
    # the plan's ring: -90 dBc/Hz at 1 MHz from 7 GHz is a fractional-frequency density of 2e-9 / 7000^2
    level = noise.phase_noise_dbc([1e6], 2e-9 / 7000 ** 2, 0.0, 7e9)[0]
    assert level == pytest.approx(-90.0, abs=1e-6)
    assert noise.phase_noise_dbc([1e6], 4e-9 / 7000 ** 2, 0.0, 7e9)[0] == pytest.approx(-86.99, abs=0.01)
    flicker = noise.phase_noise_dbc([1e5, 1e6], 0.0, 1e-9, 7e9)
    assert flicker[0] - flicker[1] == pytest.approx(30.0, abs=1e-6)
    with pytest.raises(ValueError):
        noise.phase_noise_dbc([0.0], 1e-15, 0.0, 7e9)


def test_integrated_jitter_known_answer():
    frequency = np.geomspace(1e5, 1e9, 50)
    density = 1e-30 * (1e6 / frequency) ** 2
    # integral of c/f^2 from 1 to 125 MHz is c (1/f1 - 1/f2)
    expected = math.sqrt(1e-30 * 1e12 * (1 / 1e6 - 1 / 125e6))
    assert noise.integrated_jitter(frequency, density, 1e6, 125e6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, density, 1e3, 125e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency[::-1], density, 1e6, 125e6)


# sequences and the jitter of a sampled time error

def test_shaped_noise_has_its_density():
    tick = 1e-9
    samples = noise.shaped_noise(7, 1 << 16, tick, 4e-14)
    assert np.var(samples) == pytest.approx(4e-14 / (2 * tick), rel=0.03)
    again = noise.shaped_noise(7, 1 << 16, tick, 4e-14)
    assert np.array_equal(samples, again)
    frequency, density = noise.welch_psd(samples, 1 / tick, 4096)
    inside = (frequency > 1e6) & (frequency < 4e8)
    assert np.mean(density[inside]) == pytest.approx(4e-14, rel=0.05)
    flicker = noise.shaped_noise(8, 1 << 16, tick, 0.0, 1e-8)
    frequency, density = noise.welch_psd(flicker, 1 / tick, 4096)
    low = (frequency > 2e6) & (frequency < 4e6)
    high = (frequency > 20e6) & (frequency < 40e6)
    assert np.mean(density[low]) / np.mean(density[high]) == pytest.approx(10.0, rel=0.25)
    with pytest.raises(ValueError):
        noise.shaped_noise(1, 8, tick, 1.0)


def test_band_jitter_of_a_tone_and_of_white_noise():
    rate = 250e6
    count = 1 << 15
    t = np.arange(count) / rate
    tone = 1e-12 * math.sqrt(2) * np.sin(2 * math.pi * 10e6 * t)
    assert noise.band_jitter(tone, rate, 1e6, 125e6) == pytest.approx(1e-12, rel=0.02)
    # a tone outside the band is left out
    assert noise.band_jitter(tone, rate, 20e6, 125e6) < 0.05e-12
    white = np.random.default_rng(3).standard_normal(count) * 2e-12
    assert noise.band_jitter(white, rate, 1e6, 125e6) == pytest.approx(2e-12 * math.sqrt(124 / 125), rel=0.03)
    with pytest.raises(ValueError):
        noise.band_jitter(white[:1000], rate, 1e6, 125e6)
    with pytest.raises(ValueError):
        noise.band_jitter(white, rate, 0.1e6, 125e6)
    with pytest.raises(ValueError):
        noise.band_jitter(np.full(count, np.nan), rate, 1e6, 125e6)


# loop bandwidth

def test_first_order_loop_bandwidth_known_answer():
    period = 4e-9
    sigma = 0.5e-12
    k = 0.25
    gain = k * sigma / math.sqrt(2 / math.pi)
    found = noise.bang_bang_bandwidth(sigma, gain, 1.0, 0.0, 0.0, period)
    # k/(z - 1 + k) at -3 dB: cos w = (1 + (1-k)^2 - 2k^2) / (2 (1-k))
    expected = math.acos((1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))) / (2 * math.pi * period)
    assert found == pytest.approx(expected, rel=2e-3)
    assert noise.bang_bang_bandwidth(2 * sigma, gain, 1.0, 0.0, 0.0, period) == pytest.approx(
        noise.bang_bang_bandwidth(sigma, gain / 2, 1.0, 0.0, 0.0, period), rel=1e-6)
    assert noise.bang_bang_bandwidth(2 * sigma, gain, 1.0, 0.0, 0.0, period) < 0.6 * found


def test_low_gear_bandwidth_from_the_plan():
    # 0.5 ps at the detector, 0.31 ps per LSB a cycle, K_P 0.5 and K_I 1/64 LSB, code 2 ns after the edge
    found = noise.bang_bang_bandwidth(0.5e-12, 0.314e-12, 0.5, 1 / 64, 2.014e-9, 4e-9)
    assert 9e6 < found < 16e6


def test_bandwidth_refuses_what_it_cannot_give():
    with pytest.raises(ValueError):
        noise.bang_bang_bandwidth(0.0, 0.3e-12, 0.5, 0.0, 2e-9, 4e-9)
    with pytest.raises(ValueError):
        noise.bang_bang_bandwidth(0.5e-12, 0.3e-12, 0.5, 0.0, 5e-9, 4e-9)
    with pytest.raises(ValueError):
        # a noiseless limit cycle of 0.01 ps: the linearised loop is beyond Nyquist
        noise.bang_bang_bandwidth(0.01e-12, 0.314e-12, 0.5, 0.0, 2e-9, 4e-9)


# .noise output

CASE = Path(__file__).parent / "cases/noise_spectrum.raw"


def exactly(value):
    """A relative tolerance of 1e-9 and none absolute: these A^2/Hz densities are sums of squares of exact inputs."""
    return pytest.approx(value, rel=1e-9, abs=0)


def test_split_sources_known_answer():
    plot = noise.read_raw(CASE)[-1]
    found = noise.split_sources(plot)
    # white: the larger of total^2 - flicker^2 at 1 MHz and at 1 GHz; flicker: its 1/f generator^2 x 1 MHz
    assert found["ring"][0] == exactly(5e-12 ** 2 - 4e-12 ** 2)
    assert found["ring"][1] == exactly(4e-12 ** 2 * 1e6)
    # the DAC's white part falls threefold by 1 GHz, so it is read at 1 MHz
    assert found["dac"][0] == exactly(2e-12 ** 2 - 1e-12 ** 2)
    assert found["dac"][1] == exactly(1e-12 ** 2 * 1e6)
    assert found["bias"] == exactly((1e-24, 0.0))


def spectrum(low_total, high_total, low_flicker=0.0, high_flicker=0.0, name="onoise_r.xdco.xdac.rfilt"):
    return {"frequency": np.array([1e6, 125e6]), name: np.array([low_total, high_total]),
            name + "_1overf": np.array([low_flicker, high_flicker])}


def test_split_sources_filtered_source_read_at_its_level_in_band():
    # a resistor behind a 16 kHz low-pass: 1e-12 A/rtHz at 1 MHz, 125 times less at 125 MHz
    found = noise.split_sources(spectrum(1e-12, 8e-15), high=125e6)
    assert found["dac"][0] == exactly(1e-24)
    assert found["ring"] == (0.0, 0.0)
    assert found["bias"] == (0.0, 0.0)


def test_split_sources_takes_the_larger_reading_in_either_order():
    rising = noise.split_sources(spectrum(1e-12, 2e-12, name="onoise_n.xdco.xring.nmp0"), high=125e6)
    falling = noise.split_sources(spectrum(2e-12, 1e-12, name="onoise_n.xdco.xring.nmp0"), high=125e6)
    assert rising["ring"][0] == exactly(4e-24)
    assert falling["ring"][0] == exactly(4e-24)
    # flicker comes off at the frequency it is read at
    flicker = noise.split_sources(spectrum(3e-12, 1e-12, 2e-12, 0.1e-12), high=125e6)
    assert flicker["dac"] == exactly((9e-24 - 4e-24, 4e-24 * 1e6))


def test_split_sources_refuses_garbled_input(tmp_path):
    with pytest.raises(OSError):
        noise.read_raw(tmp_path / "missing.raw")
    broken = tmp_path / "broken.raw"
    broken.write_text(CASE.read_text().replace("\t3.0e-12\n", ""))
    with pytest.raises(ValueError):
        noise.read_raw(broken)
    plot = noise.read_raw(CASE)[-1]
    with pytest.raises(ValueError):
        noise.split_sources(plot, low=1e5)
    with pytest.raises(ValueError):
        noise.split_sources({"frequency": plot["frequency"]})
