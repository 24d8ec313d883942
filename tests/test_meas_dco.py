import numpy as np
import pytest

from meas import dco


def clock(frequency, duration, step=1e-12, delay=0.0):
    """A 0 to 1 clock whose rising crossings of 0.5 lie exactly at delay + k / frequency."""
    t = np.arange(0, duration, step)
    return t, 0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * frequency * (t - delay)))


def table(spacing=0.1e9, reach=0.15e9, worst=None):
    """Band b at fine 0 sits at 4 GHz + b * spacing; full scale adds reach, except at band worst."""
    rows = {}
    for band in range(dco.BANDS):
        low = 4e9 + band * spacing
        rows[(band, 0)] = low
        rows[(band, dco.FINE_MAX)] = low + reach
    if worst is not None:
        band, reach_there = worst
        rows[(band, dco.FINE_MAX)] = rows[(band, 0)] + reach_there
    return rows


# frequency

def test_frequency_of_a_known_clock():
    t, v = clock(5e9, 4e-9, delay=13e-12)
    assert dco.frequency(t, v, 0.5, 1e-9) == pytest.approx(5e9, rel=1e-4)


def test_frequency_is_not_half_or_double():
    t, v = clock(3e9, 5e-9)
    f = dco.frequency(t, v, 0.5, 0.5e-9)
    assert 2.99e9 < f < 3.01e9


def test_frequency_ignores_edges_before_start():
    t, v = clock(4e9, 4e-9)
    slow_start = t < 1e-9
    v = np.where(slow_start, 0.0, v)
    assert dco.frequency(t, v, 0.5, 1.1e-9) == pytest.approx(4e9, rel=1e-4)


def test_frequency_refuses_a_drifting_clock():
    t = np.arange(0, 4e-9, 1e-12)
    phase = 2 * np.pi * (4e9 * t + 0.5 * 1e18 * t**2)
    v = 0.5 + 0.5 * np.tanh(8 * np.sin(phase))
    with pytest.raises(ValueError, match="not settled"):
        dco.frequency(t, v, 0.5, 0.5e-9)


def test_frequency_needs_enough_edges():
    t, v = clock(2e9, 2e-9)
    with pytest.raises(ValueError, match="rising edges"):
        dco.frequency(t, v, 0.5, 0.5e-9)


def test_frequency_of_a_stopped_oscillator_fails():
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError):
        dco.frequency(t, np.full_like(t, 0.3), 0.5, 1e-9)


def test_frequency_start_outside_the_trace_fails():
    t, v = clock(5e9, 2e-9)
    with pytest.raises(ValueError, match="outside"):
        dco.frequency(t, v, 0.5, 3e-9)


def test_frequency_of_garbled_input_fails():
    t, v = clock(5e9, 2e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        dco.frequency(t, v, 0.5, 0.5e-9)
    with pytest.raises(ValueError):
        dco.frequency(t[:-1], v, 0.5, 0.5e-9)


# code pins

def test_fine_zero_turns_every_unit_off():
    thermometer, binary = dco.fine_pins(0)
    assert thermometer == [1] * 15 and binary == [1] * 6


def test_fine_full_scale_turns_every_unit_on():
    thermometer, binary = dco.fine_pins(1023)
    assert thermometer == [0] * 15 and binary == [0] * 6


def test_fine_lsb_is_the_last_binary_pin():
    thermometer, binary = dco.fine_pins(1)
    assert thermometer == [1] * 15 and binary == [1, 1, 1, 1, 1, 0]


def test_fine_64_is_one_thermometer_unit():
    thermometer, binary = dco.fine_pins(64)
    assert thermometer == [1] * 14 + [0] and binary == [1] * 6
    thermometer, binary = dco.fine_pins(64 * 3 + 32)
    assert thermometer == [1] * 12 + [0] * 3 and binary == [0, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("code", [-1, 1024, 3.5, None, "7"])
def test_fine_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        dco.fine_pins(code)


def test_band_pins_are_the_complement():
    assert dco.band_pins(31) == [0, 0, 0, 0, 0]
    assert dco.band_pins(0) == [1, 1, 1, 1, 1]
    assert dco.band_pins(1) == [1, 1, 1, 1, 0]
    assert dco.band_pins(16) == [0, 1, 1, 1, 1]


@pytest.mark.parametrize("band", [-1, 32, 2.0, None])
def test_band_out_of_range_fails(band):
    with pytest.raises(ValueError):
        dco.band_pins(band)


# band table

def test_range_of_a_known_table():
    rows = table()
    assert dco.fmin(rows) == pytest.approx(4e9)
    assert dco.fmax(rows) == pytest.approx(4e9 + 31 * 0.1e9 + 0.15e9)


def test_range_takes_the_extremes_wherever_they_lie():
    rows = table()
    rows[(5, 0)] = 3.5e9
    rows[(2, dco.FINE_MAX)] = 9e9
    assert dco.fmin(rows) == 3.5e9
    assert dco.fmax(rows) == 9e9


def test_overlap_of_a_known_table():
    # reach 0.15 GHz over a spacing of 0.1 GHz overlaps by half the spacing
    assert dco.overlap_pct(table()) == pytest.approx(50.0)


@pytest.mark.parametrize("band", [0, 7, 30])
def test_overlap_is_the_worst_pair(band):
    rows = table(worst=(band, 0.12e9))
    assert dco.overlap_pct(rows) == pytest.approx(20.0)


def test_overlap_picks_the_smaller_of_two_in_both_orders():
    rows = table(worst=(3, 0.12e9))
    rows[(20, dco.FINE_MAX)] = rows[(20, 0)] + 0.13e9
    assert dco.overlap_pct(rows) == pytest.approx(20.0)
    rows = table(worst=(20, 0.12e9))
    rows[(3, dco.FINE_MAX)] = rows[(3, 0)] + 0.13e9
    assert dco.overlap_pct(rows) == pytest.approx(20.0)


def test_a_gap_gives_a_negative_overlap():
    rows = table(worst=(12, 0.05e9))
    assert dco.overlap_pct(rows) == pytest.approx(-50.0)


def test_bands_out_of_order_fail():
    rows = table()
    rows[(9, 0)] = rows[(8, 0)] - 1e6
    with pytest.raises(ValueError, match="not above"):
        dco.overlap_pct(rows)


def test_missing_entry_fails():
    rows = table()
    del rows[(17, dco.FINE_MAX)]
    for figure in (dco.fmin, dco.fmax, dco.overlap_pct):
        with pytest.raises(ValueError, match="missing"):
            figure(rows)


def test_bad_frequency_fails():
    rows = table()
    rows[(4, 0)] = float("nan")
    with pytest.raises(ValueError):
        dco.fmin(rows)
    rows[(4, 0)] = -1.0
    with pytest.raises(ValueError):
        dco.fmax(rows)


def test_figures_are_in_gigahertz():
    result = dco.figures(table())
    assert result["fmin_ghz"] == pytest.approx(4.0)
    assert result["fmax_ghz"] == pytest.approx(7.25)
    assert result["overlap_pct"] == pytest.approx(50.0)


# tables on disk

def test_table_round_trip(tmp_path):
    rows = table()
    path = tmp_path / "dco_table.csv"
    dco.write_csv(path, [(band, code, f, 2e-3) for (band, code), f in rows.items()])
    back = dco.read_csv(path)
    assert set(back) == set(rows)
    assert all(back[key] == pytest.approx(rows[key], rel=1e-6) for key in rows)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("band,code,f_hz\n3,0,fast\n")
    with pytest.raises(ValueError):
        dco.read_csv(path)
    path.write_text("x,y\n1,2\n")
    with pytest.raises(ValueError, match="not a DCO table"):
        dco.read_csv(path)
    path.write_text("band,code,f_hz\n")
    with pytest.raises(ValueError, match="no rows"):
        dco.read_csv(path)
    path.write_text("band,code,f_hz\n3,0,4e9\n3,0,4e9\n")
    with pytest.raises(ValueError, match="twice"):
        dco.read_csv(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        dco.read_csv(tmp_path / "none.csv")


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "dco_table.csv"
    dco.write_csv(path, [(band, code, f, 2e-3) for (band, code), f in table().items()])
    assert dco.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "fmin_ghz = 4.0000" in out and "overlap_pct = 50.0000" in out


# start-up

def test_settling_time_of_a_known_start():
    # period 200 ps from 5 ns on; before that, periods 10 % long
    early = 1e-9 + np.arange(20) * 220e-12
    late = early[-1] + np.arange(1, 31) * 200e-12
    edges = np.concatenate([early, late])
    assert dco.settling_time(edges, 0.5e-9) == pytest.approx(early[-1] - 0.5e-9)


def test_settling_time_counts_from_the_start_not_from_zero():
    edges = 3e-9 + np.arange(40) * 150e-12
    assert dco.settling_time(edges, 1e-9) == pytest.approx(2e-9)
    assert dco.settling_time(edges, 2e-9) == pytest.approx(1e-9)


def test_settling_time_takes_the_last_excursion():
    edges = list(1e-9 + np.arange(30) * 100e-12)
    edges[10] += 20e-12
    edges = np.array(edges)
    # periods 9 and 10 are off; the period from edge 11 on is steady
    assert dco.settling_time(edges, 0.0) == pytest.approx(edges[11])


def test_settling_time_refuses_a_drifting_clock():
    periods = 200e-12 * (1 + 0.002 * np.arange(40))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(ValueError, match="not settled"):
        dco.settling_time(edges, 0.0)


def test_settling_time_needs_edges():
    with pytest.raises(ValueError, match="needed"):
        dco.settling_time(np.arange(5) * 1e-10, 0.0)
    with pytest.raises(ValueError, match="rise"):
        dco.settling_time(np.array([3e-10, 2e-10] + [1e-9 + k * 1e-10 for k in range(20)]), 0.0)
    with pytest.raises(ValueError, match="before the start"):
        dco.settling_time(1e-9 + np.arange(30) * 1e-10, 2e-9)


# band step

def step_edges(period_from, period_to, tail, step_at=2e-9, stop=10e-9):
    """Edges of a clock whose period moves from period_from to period_to after step_at with a time constant tail."""
    edges, t = [], 0.0
    while t < stop:
        edges.append(t)
        gone = max(t - step_at, 0.0)
        blend = 0.0 if t < step_at else 1 - np.exp(-gone / tail)
        t += period_from + (period_to - period_from) * blend
    return np.array(edges)


def test_step_settling_of_a_known_tail():
    # 200 ps to 190 ps with a 0.3 ns tail: within 0.1 % once 10 ps * exp(-x / 0.3 ns) < 0.19 ps
    edges = step_edges(200e-12, 190e-12, 0.3e-9)
    settle, before, after = dco.step_settling(edges, 2e-9)
    expected = 0.3e-9 * np.log(10 / 0.19)
    assert settle == pytest.approx(expected, abs=0.2e-9)
    assert before == pytest.approx(5e9, rel=1e-6)
    assert after == pytest.approx(1 / 190e-12, rel=1e-3)


def test_step_settling_grows_with_the_tail():
    short = dco.step_settling(step_edges(200e-12, 190e-12, 0.25e-9), 2e-9)[0]
    long = dco.step_settling(step_edges(200e-12, 190e-12, 0.5e-9), 2e-9)[0]
    assert 1.6 < long / short < 2.4


def test_step_settling_in_both_directions():
    up = dco.step_settling(step_edges(200e-12, 190e-12, 0.3e-9), 2e-9)
    down = dco.step_settling(step_edges(190e-12, 200e-12, 0.3e-9), 2e-9)
    assert up[2] > up[1] and down[2] < down[1]
    assert down[0] == pytest.approx(up[0], rel=0.2)


def test_step_settling_without_a_step_fails():
    with pytest.raises(ValueError, match="less than twice"):
        dco.step_settling(step_edges(200e-12, 200.1e-12, 0.3e-9), 2e-9)


def test_step_settling_needs_periods_before_the_step():
    edges = step_edges(200e-12, 190e-12, 0.3e-9)
    with pytest.raises(ValueError, match="before the step"):
        dco.step_settling(edges[edges > 1.5e-9], 2e-9)


def test_step_settling_of_garbled_edges_fails():
    edges = step_edges(200e-12, 190e-12, 0.3e-9)
    edges[-5] = np.nan
    with pytest.raises(ValueError):
        dco.step_settling(edges, 2e-9)


# thermometer carries

def test_carry_step_known_answer():
    # 6664.0 MHz below, 6663.0 at the carry, 6663.8 above it: -1.0 MHz against a 0.8 MHz LSB
    assert dco.carry_step([6664.0e6, 6663.0e6, 6663.8e6], [0.1e6] * 3) == pytest.approx(-1.25)
    # a rising carry: +0.4 MHz against 0.8
    assert dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.1e6] * 3) == pytest.approx(0.5)


def test_carry_step_accepts_creeps_that_agree():
    assert dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.3e6, 0.65e6, 0.3e6]) == pytest.approx(0.5)


def test_carry_step_with_creeps_that_differ_fails():
    with pytest.raises(ValueError, match="crept"):
        dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.3e6, 0.75e6, 0.3e6])
    with pytest.raises(ValueError, match="crept"):
        dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.75e6, 0.3e6, 0.3e6])


def test_carry_step_without_a_rising_lsb_fails():
    # a dead binary LSB leaves no unit for the carry
    with pytest.raises(ValueError, match="does not rise"):
        dco.carry_step([6664.0e6, 6664.8e6, 6664.8e6], [0.0] * 3)
    # codes read in the wrong order: the step above the carry falls
    with pytest.raises(ValueError, match="does not rise"):
        dco.carry_step([6664.0e6, 6665.6e6, 6664.8e6], [0.0] * 3)


def test_carry_step_of_garbled_input_fails():
    for frequencies in ([6664.0e6, float("nan"), 6665.6e6], [6664.0e6, 0.0, 6665.6e6], [6664.0e6, None, 6665.6e6],
                        [6664.0e6, 6664.8e6]):
        with pytest.raises(ValueError):
            dco.carry_step(frequencies, [0.0] * 3)
    with pytest.raises(ValueError):
        dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.0, float("nan"), 0.0])
    with pytest.raises(ValueError):
        dco.carry_step([6664.0e6, 6664.4e6, 6665.2e6], [0.0, 0.0])


def test_carry_worst_picks_the_lowest_in_both_orders():
    steps = {(0, 64): 0.8, (24, 704): -1.2, (31, 960): 0.5}
    assert dco.carry_worst(steps) == (-1.2, 24, 704)
    assert dco.carry_worst(dict(reversed(list(steps.items())))) == (-1.2, 24, 704)
    assert dco.carry_worst({(11, 832): 0.9, (24, 704): 0.3}) == (0.3, 24, 704)
    assert dco.carry_worst({(24, 704): 0.3, (11, 832): 0.9}) == (0.3, 24, 704)


def test_carry_worst_of_nothing_or_garbled_input_fails():
    with pytest.raises(ValueError, match="no carries"):
        dco.carry_worst({})
    with pytest.raises(ValueError):
        dco.carry_worst({(24, 704): float("nan")})
