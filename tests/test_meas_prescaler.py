import numpy as np
import pytest

from meas import prescaler

PERIOD = 1 / 7e9


def edges(pattern, delay, start=3):
    """Output rising edges after the given input cycles per period, each delay after its clock edge."""
    cycles = start + np.concatenate([[0], np.cumsum(pattern)])
    return cycles * PERIOD + np.asarray(delay) * PERIOD


def clock(cycles=120):
    return np.arange(cycles) * PERIOD


def square(t, rises, width, ramp=PERIOD / 20):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / ramp, 0, 1) - np.clip((t - rise - width) / ramp, 0, 1)
    return 0.7 * v


def write_run(path, pattern, delay=0.4, latch=0.25, rows=None):
    t = np.arange(0, 100 * PERIOD, PERIOD / 40)
    clk = square(t, clock(101), PERIOD / 2)
    pout = square(t, edges(pattern, delay), 2 * PERIOD)
    pclkb = square(t, clock(101) + PERIOD / 2, PERIOD / 2)
    ring = square(t, clock(101)[1::2] + PERIOD / 2 + latch * PERIOD, PERIOD)
    table = np.column_stack([t, clk, pout, np.zeros_like(t), pclkb, ring])
    lines = ["time v(clk) v(pout) v(mc) v(xdut.pclkb) v(xdut.ring_b)"]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in table]
    if rows is not None:
        lines = rows(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_counts_alternating_pattern():
    pattern = [4, 5] * 8
    assert list(prescaler.cycles_per_period(clock(), edges(pattern, 0.4))) == pattern


@pytest.mark.parametrize("delay", [0.01, 0.99, [0.98, 1.01] * 8 + [0.98]])
def test_counts_with_output_edges_next_to_clock_edges(delay):
    pattern = [5, 4] * 8
    assert list(prescaler.cycles_per_period(clock(), edges(pattern, delay))) == pattern


@pytest.mark.parametrize("spurious", [0.003, 0.5])
def test_counts_ignore_a_start_up_crossing_off_the_grid(spurious):
    pattern = [4, 4, 4, 5, 4, 4]
    start_up = np.concatenate([[spurious * PERIOD - 2 * PERIOD], clock()])
    delay = [0.725, 0.735, 0.725, 0.735, 0.725, 0.735, 0.725]
    assert list(prescaler.cycles_per_period(start_up, edges(pattern, delay))) == pattern


def test_counts_see_a_factor_of_two():
    pattern = [8, 10, 8, 10]
    counts = prescaler.cycles_per_period(clock(), edges(pattern, 0.3))
    assert list(counts) == pattern
    assert prescaler.modulus_errors(counts) == 4


@pytest.mark.parametrize("counts, errors", [
    ([4, 5, 4, 5, 4], 0),
    ([5, 4, 5, 4], 0),
    ([4, 4, 5], 1),
    ([5, 5, 5], 2),
    ([4, 6, 5], 1),
    ([3, 5, 4], 1),
    ([4, 5, 5, 4, 4], 2),
])
def test_modulus_errors(counts, errors):
    assert prescaler.modulus_errors(counts) == errors


def test_errors_need_a_period():
    with pytest.raises(ValueError):
        prescaler.modulus_errors([])


def test_counts_need_edges():
    with pytest.raises(ValueError):
        prescaler.cycles_per_period(clock(), [1e-9])
    with pytest.raises(ValueError):
        prescaler.cycles_per_period(clock(), [2e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError):
        prescaler.cycles_per_period(clock(20), edges([4, 5] * 8, 0.4))


def test_latch_delay_takes_the_worst_in_either_order():
    clocks = [0.0, 100.0, 200.0, 300.0]
    assert prescaler.latch_delay(clocks, [30.0, 240.0], [135.0]) == pytest.approx(40.0)
    assert prescaler.latch_delay(clocks, [240.0, 30.0], [135.0]) == pytest.approx(40.0)
    assert prescaler.latch_delay(clocks, [20.0], [345.0, 110.0]) == pytest.approx(45.0)
    assert prescaler.latch_delay(clocks, [345.0, 110.0], [20.0]) == pytest.approx(45.0)


def test_analyse_known_run(tmp_path):
    pattern = [4, 5] * 9
    figures, counts = prescaler.analyse(write_run(tmp_path / "run.txt", pattern), skip=2)
    assert list(counts) == pattern[2:]
    assert figures["errors"] == 0
    assert figures["periods"] == 16
    assert figures["latch_ps"] == pytest.approx(0.25 * PERIOD * 1e12, abs=0.2)


def test_analyse_counts_a_broken_run(tmp_path):
    pattern = [4, 5, 4, 5, 4, 4, 5, 6, 5, 4, 5, 4, 5, 4, 5, 4, 5, 4]
    figures, counts = prescaler.analyse(write_run(tmp_path / "run.txt", pattern), skip=2)
    assert list(counts) == pattern[2:]
    assert figures["errors"] == 2


def test_main_prints_figures(tmp_path, capsys):
    assert prescaler.main([str(write_run(tmp_path / "run.txt", [5, 4] * 9))]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "periods = 16" in out


def test_main_fails_on_a_missing_file(tmp_path):
    assert prescaler.main([str(tmp_path / "absent.txt")]) == 1


def test_main_fails_on_a_garbled_file(tmp_path):
    def garble(lines):
        lines[200] = "0.1 0.2 nonsense"
        return lines

    assert prescaler.main([str(write_run(tmp_path / "run.txt", [4, 5] * 9, rows=garble))]) == 1


def test_main_fails_on_a_cut_run(tmp_path):
    assert prescaler.main([str(write_run(tmp_path / "run.txt", [4, 5] * 9, rows=lambda lines: lines[:300]))]) == 1


def test_main_fails_on_a_stuck_output(tmp_path):
    def stick(lines):
        rows = [line.split() for line in lines[1:]]
        return lines[:1] + [" ".join(row[:2] + ["0"] + row[3:]) for row in rows]

    assert prescaler.main([str(write_run(tmp_path / "run.txt", [4, 5] * 9, rows=stick))]) == 1
