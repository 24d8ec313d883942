import numpy as np
import pytest

from meas import loop


def flag(rises, falls, stop=1e-6, step=1e-10):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start in rises:
        v[t >= start] = 1.0
    for end in falls:
        v[t >= end] = 0.0
    return t, v


def test_lock_time_and_drops():
    t, v = flag([300e-9], [])
    assert loop.lock_time(t, v, 0.5, 100e-9) == pytest.approx(200e-9, abs=0.2e-9)
    assert loop.lock_drops(t, v, 0.5, 100e-9) == 0


def test_a_drop_after_first_lock_counts():
    t = np.arange(0, 1e-6, 1e-10)
    v = ((t > 200e-9) & (t < 500e-9) | (t > 600e-9)).astype(float)
    assert loop.lock_time(t, v, 0.5, 0.0) == pytest.approx(200e-9, abs=0.2e-9)
    assert loop.lock_drops(t, v, 0.5, 0.0) == 1


def test_no_lock_fails():
    t, v = flag([], [])
    with pytest.raises(ValueError):
        loop.lock_time(t, v, 0.5, 0.0)


def test_phase_error_sign():
    reference = np.arange(10) * 4e-9
    late = reference + 20e-12
    times, errors = loop.phase_errors(reference, late)
    assert np.allclose(errors, 20e-12)
    _, errors = loop.phase_errors(reference, reference - 5e-12)
    assert np.allclose(errors, -5e-12)


def test_settling_of_an_exponential():
    times = np.arange(200) * 4e-9
    errors = 20e-12 * np.exp(-np.maximum(times - 40e-9, 0) / 40e-9) * (times >= 40e-9)
    settle = loop.settling_time(times, errors, 40e-9, 2e-12)
    # 20 ps falls below 2 ps after ln(10) time constants
    assert settle == pytest.approx(np.log(10) * 40e-9, abs=4.1e-9)


def test_settling_that_never_ends_fails():
    times = np.arange(100) * 4e-9
    errors = np.where(np.arange(100) % 2, 10e-12, -10e-12)
    with pytest.raises(ValueError):
        loop.settling_time(times, errors, 0.0, 2e-12)


def test_jitter_of_a_clean_and_a_modulated_clock():
    edges = 1e-9 + np.arange(64) / 7e9
    assert loop.jitter_pp(edges) < 1e-18
    # even about the middle edge, so the fitted line stays the clock's own; the samples miss the peaks by pi/16
    wobble = edges + 3e-12 * np.cos(2 * np.pi * (np.arange(64) - 31.5) / 16)
    assert loop.jitter_pp(wobble) == pytest.approx(6e-12 * np.cos(np.pi / 16))


def test_jitter_ignores_a_frequency_offset():
    edges = np.arange(64) / 7.001e9
    assert loop.jitter_pp(edges) < 1e-18


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        loop.jitter_pp([0.0, 1.0])


def test_lock_already_high_at_the_start_fails():
    t, v = flag([0.0], [])
    with pytest.raises(ValueError, match="already asserted"):
        loop.lock_time(t, v, 0.5, 100e-9)
    with pytest.raises(ValueError):
        loop.lock_drops(t, v, 0.5, 100e-9)


def test_settling_without_a_step_fails():
    times = np.arange(100) * 4e-9
    errors = 0.3e-12 * np.sin(np.arange(100))
    with pytest.raises(ValueError, match="no step"):
        loop.settling_time(times, errors, 40e-9, 2e-12)


def test_settling_before_a_later_step():
    times = np.arange(300) * 4e-9
    errors = 20e-12 * np.exp(-np.maximum(times - 40e-9, 0) / 40e-9) * (times >= 40e-9)
    errors += 20e-12 * np.exp(-np.maximum(times - 800e-9, 0) / 20e-9) * (times >= 800e-9)
    first = loop.settling_time(times, errors, 40e-9, 2e-12, until=800e-9)
    second = loop.settling_time(times, errors, 800e-9, 2e-12)
    assert first == pytest.approx(np.log(10) * 40e-9, abs=4.1e-9)
    assert second == pytest.approx(np.log(10) * 20e-9, abs=4.1e-9)


def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, -2e-3)
    assert loop.power(t, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3)


def test_a_negative_power_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="can't feed"):
        loop.power(t, np.full_like(t, 2e-3), 0.7, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        loop.power(t, np.zeros_like(t), 0.7, 2e-9, 8e-9)


def two_runs(gain_dco, drift_hz=3e6, cycles=10, gain_fitted=0.64e6, period=4e-9, frequency=7e9):
    """Phase errors and mean codes of two runs aimed 15 ps late and early, with a bang-bang code step of one LSB a
    cycle; gain_dco is what the DCO really does, the drift a frequency error that both runs share."""
    runs = {}
    for name, start, sign in (("late", 15e-12, 1), ("early", -15e-12, -1)):
        codes = 500 + sign * (0.5 + np.arange(cycles) / 8)
        frequency_error = drift_hz + gain_dco * (codes - 500)
        errors = start - np.concatenate([[0], np.cumsum(frequency_error * period / frequency)])
        runs[name] = (errors, codes)
    return runs


def test_correction_of_a_working_fine_path():
    runs = two_runs(0.64e6)
    measured, predicted, fitted = loop.correction(runs["late"], runs["early"], 0.64e6, 4e-9, 7e9)
    # each run moved sum(0.5 + k/8) = 10.625 LSB-cycles at 0.366 fs a cycle per kHz
    assert measured == pytest.approx(10.625 * 0.64e6 * 4e-9 / 7e9, rel=1e-6)
    assert measured / predicted == pytest.approx(1.0, rel=1e-6)
    assert fitted == pytest.approx(0.64e6, rel=1e-6)
    assert loop.residual(runs.values(), 0.64e6, 4e-9, 7e9, 500) == pytest.approx(3e6, rel=1e-6)


def test_a_dead_dac_gives_no_correction():
    runs = two_runs(0.0, drift_hz=-5e6)
    measured, predicted, fitted = loop.correction(runs["late"], runs["early"], 0.64e6, 4e-9, 7e9)
    assert abs(measured) < 1e-18 and predicted > 1e-12
    assert abs(fitted) < 1.0


def test_a_reversed_dac_gives_a_negative_correction():
    runs = two_runs(-0.32e6)
    measured, predicted, fitted = loop.correction(runs["late"], runs["early"], 0.64e6, 4e-9, 7e9)
    assert measured < 0
    assert measured / predicted == pytest.approx(-0.5, rel=1e-6)
    assert fitted == pytest.approx(-0.32e6, rel=1e-6)


def test_correction_needs_the_code_to_differ():
    runs = two_runs(0.64e6)
    same = (runs["late"][0], runs["early"][1] * 0 + 500)
    with pytest.raises(ValueError, match="did not act"):
        loop.correction(same, same, 0.64e6, 4e-9, 7e9)
    with pytest.raises(ValueError):
        loop.correction((runs["late"][0][:2], runs["late"][1][:1]), runs["early"], 0.64e6, 4e-9, 7e9)


def test_lag_of_a_delayed_frequency_step():
    # 7.0 GHz, then 7.04 GHz from 6 ns + 80 ps on: the lag is 80 ps
    before = np.arange(0, 6.08e-9, 1 / 7e9)
    phase = 6.08e-9 * 7e9
    after = 6.08e-9 + (np.arange(len(before), len(before) + 60) - phase) / 7.04e9
    before_hz, after_hz, lag = loop.step_lag(np.concatenate([before, after]), 6e-9, 1e-9)
    assert before_hz == pytest.approx(7e9, rel=1e-9)
    assert after_hz == pytest.approx(7.04e9, rel=1e-9)
    assert lag == pytest.approx(80e-12, abs=0.5e-12)


def test_lag_without_a_step_fails():
    edges = np.arange(0, 12e-9, 1 / 7e9)
    with pytest.raises(ValueError, match="did not move"):
        loop.step_lag(edges, 6e-9, 1e-9)
    with pytest.raises(ValueError, match="eight edges"):
        loop.step_lag(edges[:20], 6e-9, 1e-9)


def test_decisions_read_before_the_logic_clock():
    t = np.linspace(0, 40e-9, 40001)
    # early high in the first two cycles, low afterwards
    early = np.where(t < 9e-9, 0.7, 0.0)
    edges = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    logic = edges + 2e-9
    assert loop.decisions(edges, logic, t, early, 0.35).tolist() == [True, True, False, False]
    with pytest.raises(ValueError):
        loop.decisions(np.array([39e-9]), logic, t, early, 0.35)


def counter_bits(t, edge_times, width=8):
    count = np.array([np.sum(edge_times <= time_at) for time_at in t]) % (1 << width)
    return [((count >> bit) & 1).astype(float) for bit in range(width - 1, -1, -1)]


def test_one_clock_a_reference_cycle():
    t = np.linspace(0, 100e-9, 10001)
    clocks = np.arange(25) * 4e-9 + 4e-9  # ref_logic rising, half a cycle after each reference edge
    samples = np.arange(25) * 4e-9 + 2e-9 - 1e-9
    assert loop.clock_errors(t, counter_bits(t, clocks), samples) == []


def test_a_double_clock_and_a_missing_clock_are_found():
    t = np.linspace(0, 1200e-9, 120001)
    clocks = np.arange(300) * 4e-9 + 4e-9
    doubled = np.sort(np.concatenate([clocks, [40.003e-9]]))
    samples = np.arange(300) * 4e-9 + 1e-9
    # the counter wraps at 256 in this run: no error from the wrap itself
    assert loop.clock_errors(t, counter_bits(t, clocks), samples) == []
    errors = loop.clock_errors(t, counter_bits(t, doubled), samples)
    assert [(round(at * 1e9), step) for at, step in errors] == [(37, 2)]
    missing = np.delete(clocks, 20)
    errors = loop.clock_errors(t, counter_bits(t, missing), samples)
    assert [(round(at * 1e9), step) for at, step in errors] == [(81, 0)]
    with pytest.raises(ValueError):
        loop.clock_errors(t, counter_bits(t, clocks), samples[:1])


def agree_text(lock_ps=600000.0, edges=200, tau_ns=40.0):
    """A model run: 10 ps first error, a 20 ps step at the fifth edge that decays with tau_ns."""
    lines = ["agree first_ps=10.0000"]
    for index in range(edges):
        edge = 100000.0 + 4000.0 * index + (20.0 if index >= 4 else 0.0)
        error = 10.0 if index < 4 else -20.0 * np.exp(-(index - 4) * 4.0 / tau_ns)
        lines.append(f"agree edge_ps={edge:.4f} error_ps={error:.4f}")
    lines.append(f"agree step_ps={116020.0:.4f} lock_ps={lock_ps:.4f}")
    return "\n".join(lines + ["model_errors = 0"])


def test_agree_series_reads_the_model_run():
    series = loop.agree_series(agree_text())
    assert series["first"] == pytest.approx(10e-12)
    assert series["step"] == pytest.approx(116.02e-9)
    assert series["lock"] == pytest.approx(600e-9)
    assert len(series["times"]) == 200
    assert series["errors"][4] == pytest.approx(-20e-12)


def test_agree_series_without_its_end_or_with_a_garbled_line_fails():
    text = agree_text()
    with pytest.raises(ValueError):
        loop.agree_series("\n".join(line for line in text.splitlines() if "lock_ps" not in line))
    with pytest.raises(ValueError, match="garbled"):
        loop.agree_series(text.replace("error_ps=-", "error_ps=x", 1))
    with pytest.raises(ValueError):
        loop.agree_series("")


def test_model_settling_of_an_exponential():
    series = loop.agree_series(agree_text(tau_ns=40.0))
    settle = loop.model_settling(series, 4e-9, 2e-12)
    # 20 ps falls below 2 ps after ln(10) time constants, counted at the next edge
    assert settle == pytest.approx(np.log(10) * 40e-9, abs=4.1e-9)
    slower = loop.model_settling(loop.agree_series(agree_text(tau_ns=80.0)), 4e-9, 2e-12)
    assert slower == pytest.approx(2 * settle, rel=0.1)


def test_model_settling_stops_at_the_second_step():
    # the second step comes 8.5 periods after lock: an edge at or after it is left out
    series = loop.agree_series(agree_text())
    series["errors"][series["times"] >= 600e-9 + 8.5 * 4e-9 - 1e-12] = 50e-12
    assert loop.model_settling(series, 4e-9, 2e-12) == pytest.approx(np.log(10) * 40e-9, abs=4.1e-9)


def test_model_that_never_locks_or_ends_early_fails():
    with pytest.raises(ValueError, match="never locked"):
        loop.model_settling(loop.agree_series(agree_text(lock_ps=-1.0)), 4e-9, 2e-12)
    with pytest.raises(ValueError, match="ended"):
        loop.model_settling(loop.agree_series(agree_text(lock_ps=880000.0)), 4e-9, 2e-12)


def test_agreement_in_both_orders():
    assert loop.agreement(110e-9, 100e-9) == pytest.approx(10.0)
    assert loop.agreement(100e-9, 110e-9) == pytest.approx(100 / 11)
    assert loop.agreement(200e-9, 100e-9) == pytest.approx(100.0)


def test_agreement_without_a_settling_time_fails():
    for model, settle in ((None, 100e-9), (100e-9, None), (0.0, 100e-9), (100e-9, 0.0), (float("nan"), 1e-7)):
        with pytest.raises(ValueError):
            loop.agreement(model, settle)
