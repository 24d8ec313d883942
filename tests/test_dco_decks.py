import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/dco"))
sys.path.insert(0, str(ROOT / "benches/model"))

import carry  # noqa: E402
import fits  # noqa: E402
import sweep  # noqa: E402

VDD = 0.7


def pin_levels(control_lines):
    """{source: volts} from the alter lines of one run."""
    found = {}
    for line in control_lines:
        match = re.fullmatch(r"alter v(\S+) dc=(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# sweep deck

def test_sweep_holds_every_code_pin_through_a_resistor():
    lines, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit")
    for pin in band_pins + fine_pins:
        assert f"v{pin} {pin}_source 0 dc 0" in lines
        assert f"r{pin} {pin}_source {pin} 1k" in lines
    assert not [line for line in lines if line.startswith("xdrive")]
    assert f"xen 0 vdda en_in en {sweep.DRIVER}" in lines


@pytest.mark.parametrize("band, code, volts", [(0, 0, VDD), (31, 1023, 0.0)])
def test_sweep_pins_carry_their_own_active_low_level(band, code, volts):
    _, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit")
    levels = pin_levels(sweep.control(band, code, band_pins, fine_pins, VDD, Path("run"), 2e-12, 2e-9))
    assert set(levels) == set(band_pins + fine_pins)
    assert set(levels.values()) == {volts}


def test_sweep_mixed_code_is_not_complemented():
    _, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit")
    levels = pin_levels(sweep.control(16, 64, band_pins, fine_pins, VDD, Path("run"), 2e-12, 2e-9))
    assert levels["band_n4"] == 0.0 and levels["band_n0"] == VDD
    assert levels["fine_t_n0"] == 0.0 and levels["fine_t_n1"] == VDD
    assert levels["fine_b_n0"] == VDD


# carry deck

def test_carry_codes_straddle_a_thermometer_carry():
    assert carry.codes(512) == (511, 512, 513)
    for code in (0, 511, 1024, 1023, 64.0):
        with pytest.raises(ValueError):
            carry.codes(code)


@pytest.mark.parametrize("code, units, binary", [(511, 7, 63), (512, 8, 0), (513, 8, 1)])
def test_carry_deck_holds_the_code_on_its_active_low_pins(code, units, binary):
    text = carry.deck("header", "netlist", "kit", VDD, 16, code, Path("run/result.txt"))
    levels = pin_levels(text.splitlines())
    assert levels["band_n4"] == 0.0 and levels["band_n3"] == VDD
    on = [unit for unit in range(15) if levels[f"fine_t_n{unit}"] == 0.0]
    assert on == list(range(units))
    assert sum(1 << bit for bit in range(6) if levels[f"fine_b_n{bit}"] == 0.0) == binary
    assert f"tran 1p {carry.WINDOW[1]:g} 0 {sweep.step_for(sweep.ceiling(16)):g}" in text


def test_carry_window_frequency_known_answer_and_too_few_periods():
    edges = 1e-9 + np.arange(80) / 5.0e9
    assert carry.window_frequency(edges, *carry.WINDOW, 16) == pytest.approx(5.0e9)
    with pytest.raises(ValueError, match="rising edges"):
        carry.window_frequency(edges[:30], *carry.WINDOW, 16)


# model fit decks

def captured_decks(monkeypatch, *steps, cap=None):
    decks = {}

    class Captured(Exception):
        pass

    def capture(deck, folder, name, minutes=10):
        decks[name] = deck
        raise Captured

    monkeypatch.setattr(fits, "ngspice", capture)
    env = {"SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist"}
    for step in steps:
        with pytest.raises(Captured):
            step(env, "run", VDD, *([cap] if cap else []))
    return decks


def test_held_pin_sits_on_the_active_low_net():
    assert fits.held("band4", 1, VDD) == ["vband4 band4_source 0 dc 0.0", "rband4 band4_source band_n4 {1k*rfac}"]
    assert fits.held("fine_t12", 0, VDD)[0] == f"vfine_t12 fine_t12_source 0 dc {VDD}"
    assert fits.held("fine_b0", 0, VDD)[1].split()[2] == "fine_b_n0"


def test_lag_keeps_every_driver(monkeypatch):
    deck = captured_decks(monkeypatch, fits.lag)["dco_lag"].splitlines()
    drivers = sorted(line.split()[3] for line in deck if line.endswith(" code_driver"))
    assert drivers == sorted(["en_n"] + fits.BAND_PINS + fits.FINE_PINS)
    assert "vband0 band0 0 pwl(0 0.0 6.0000e-09 0.0 6.0100e-09 0.7)" in deck
    assert "vfine_t4 fine_t4 0 pwl(0 0.0 2.5000e-09 0.0 2.5100e-09 0.7)" in deck
    assert "vfine_t3 fine_t3 0 dc 0.7" in deck


def test_bias_steps_at_the_cap_it_is_given_and_lag_at_two_picoseconds(monkeypatch):
    deck = captured_decks(monkeypatch, fits.bias, cap=2.7e-12)["dco_bias_start"]
    assert re.search(r"(?m)^\.tran 1p \S+ 0 2\.7e-12$", deck)
    deck = captured_decks(monkeypatch, fits.lag)["dco_lag"]
    assert re.search(r"(?m)^\.tran 1p \S+ 0 2e-12$", deck)


def test_step_cap_is_fifty_a_cycle_of_the_margined_frequency():
    assert fits.max_step(7.0e9) == pytest.approx(1 / (50 * 1.03 * 7.0e9), rel=1e-3)
    assert fits.max_step(3.5e9) == pytest.approx(2 * fits.max_step(7.0e9), rel=1e-3)


def test_surface_frequency_reads_the_band_quadratic():
    surface = {16: [5.0e9, 5.3e9, 5.5e9], 17: [5.2e9, 5.5e9, 5.7e9]}
    assert fits.surface_frequency(surface, 17, 512) == pytest.approx(5.5e9, rel=1e-9)
    assert fits.surface_frequency(surface, 16, 0) == pytest.approx(5.0e9, rel=1e-9)
    assert 5.3e9 < fits.surface_frequency(surface, 16, 768) < 5.5e9


def test_bias_keeps_the_enable_driver_alone(monkeypatch):
    deck = captured_decks(monkeypatch, fits.bias, cap=2.7e-12)["dco_bias_start"].splitlines()
    drivers = [line for line in deck if line.endswith(" code_driver")]
    assert drivers == ["xen_drv vdd 0 en_n en code_driver"]
    assert any(line.startswith("ven_n en_n 0 pwl(") for line in deck)


def test_a_driver_that_is_not_there_fails():
    with pytest.raises(fits.FitError):
        fits.dco_bench({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, [], VDD, ["no_such_net"])


# detector bisection of the model fit

def fake_detector(monkeypatch, flip_early, flip_late):
    """Each run decides early when the lead exceeds the flip after the warm-up's sign; resolve is fixed."""
    calls = []

    def run(env, folder, lead, before, calibration, vdd, name):
        calls.append(lead)
        flip = flip_early if before > 0 else flip_late
        return {"clock": 1e-9, "cross": 1e-9, "lead": lead, "early": lead > flip, "resolve": 40e-12 + abs(lead) * 1e-3}

    monkeypatch.setattr(fits, "detector_run", run)
    return calls


@pytest.mark.parametrize("flip_early, flip_late", [(-0.7e-12, -0.3e-12), (2.3e-12, -1.6e-12), (-1.6e-12, 2.3e-12)])
def test_detector_finds_each_flip_within_half_a_picosecond(monkeypatch, flip_early, flip_late):
    calls = fake_detector(monkeypatch, flip_early, flip_late)
    found = fits.detector({}, "run", VDD)
    assert found["detector_offset_ps"] == pytest.approx((flip_early + flip_late) / 2 * 1e12, abs=0.5)
    assert found["detector_hysteresis_ps"] == pytest.approx((flip_early - flip_late) / 2 * 1e12, abs=0.5)
    assert len(calls) == 1 + 2 * 3 + 2


@pytest.mark.parametrize("flip_early, flip_late", [(4.5e-12, 0.0), (0.0, -6e-12)])
def test_detector_flip_outside_the_bracket_fails(monkeypatch, flip_early, flip_late):
    fake_detector(monkeypatch, flip_early, flip_late)
    with pytest.raises(fits.FitError):
        fits.detector({}, "run", VDD)


# surface bounds

def fake_bands(monkeypatch, frequency, fail=()):
    """band_run that returns frequency(band) at each code and refuses the bounded run of the bands in fail."""
    calls = []

    def run(env, folder, band, slowest, fastest, vdd, name=None):
        calls.append((band, list(slowest), fastest, name))
        if band in fail and name is None:
            raise fits.FitError(f"surface_b{band}: outside its bounds")
        return [frequency(band) * scale for scale in (1.0, 1.06, 1.12)]

    monkeypatch.setattr(fits, "band_run", run)
    return calls


def test_surface_bounds_each_code_by_the_band_above(monkeypatch):
    calls = fake_bands(monkeypatch, lambda band: 3.5e9 * 1.027 ** band)
    found = fits.surface({}, "run", VDD)
    assert sorted(found) == list(range(32))
    band, slowest, fastest, name = calls[1]
    assert band == 30 and name is None
    assert slowest == pytest.approx([0.9 * value for value in found[31]])
    assert fastest == pytest.approx(1.02 * found[31][2])
    assert calls[0][1] == [fits.TOP_SLOWEST] * 3 and calls[0][2] == fits.TOP_FASTEST


@pytest.mark.parametrize("band", [31, 12])
def test_a_band_outside_its_bounds_runs_again_wide(monkeypatch, band):
    calls = fake_bands(monkeypatch, lambda band: 3.5e9 * 1.027 ** band, fail=(band,))
    fits.surface({}, "run", VDD)
    again = [call for call in calls if call[3]]
    assert [call[0] for call in again] == [band]
    if band == 31:
        assert again[0][1] == [4.0e9] * 3 and again[0][2] == 12.0e9
    else:
        above = 3.5e9 * 1.027 ** (band + 1)
        assert again[0][1] == pytest.approx([0.85 * above] * 3)


def test_segments_follow_their_own_bounds():
    starts, stop = fits.segment_times([4e9, 5e9, 8e9])
    lengths = np.diff(starts + [stop])
    assert starts[0] == pytest.approx(fits.FIRST_SETTLE - fits.SEGMENT_SETTLE)
    assert lengths == pytest.approx([fits.SEGMENT_SETTLE + 4 / bound for bound in (4e9, 5e9, 8e9)])


# sweep runs

def test_sweep_first_run_of_a_code_is_cold_within_its_ceiling():
    start, fastest, cap, settle, stop = sweep.plan({}, 31, 1023)
    assert (start, fastest) == ("cold", sweep.ceiling(31))
    assert cap == pytest.approx(1 / (50 * sweep.ceiling(31)), rel=1e-3)
    assert settle == sweep.COLD_SETTLE
    assert stop == pytest.approx(settle + 4 * 1.6 / sweep.ceiling(31), rel=1e-3)


def test_sweep_later_runs_start_warm_from_the_same_code_above():
    table = {(31, 0): 7.8e9, (31, 1023): 8.8e9}
    start, fastest, cap, settle, stop = sweep.plan(table, 30, 1023)
    assert (start, fastest) == ("warm", 8.8e9)
    assert cap == pytest.approx(1 / (50 * 8.8e9), rel=1e-3)
    assert stop == pytest.approx(sweep.WARM_SETTLE + 4 * 1.1 / 8.8e9, rel=1e-3)
    assert sweep.plan(table, 30, 0)[1] == 7.8e9
    assert sweep.plan(table, 29, 0)[0] == "cold"


def test_sweep_spread_stretches_settle_and_window():
    table = {(31, 0): 7.8e9}
    _, _, _, settle, stop = sweep.plan(table, 30, 0)
    _, _, _, long_settle, long_stop = sweep.plan(table, 30, 0, spread=3.2)
    assert long_settle == pytest.approx(2 * settle) and long_stop == pytest.approx(2 * stop, rel=1e-3)


def test_sweep_warm_run_holds_every_node_of_the_state(tmp_path):
    state = tmp_path / "state.txt"
    state.write_text("time xdco.vring xdco.ph0 vdco#branch n.xdco.xring.nm1#di band_n4_source en_in ck0\n"
                     "0 0.40 0.10 -1e-3 0.3 0.7 0.7 0.2\n1e-10 0.44 0.31 -2e-3 0.3 0.7 0.7 0.5\n")
    warm = sweep.warm_ic(state)
    assert warm == [".ic v(xdco.vring)=0.44", ".ic v(xdco.ph0)=0.31", ".ic v(ck0)=0.5"]
    lines, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit", warm=warm)
    assert ".ic v(xdco.vring)=0.44" in lines
    assert not [line for line in lines if line.startswith(".ic v(xdco.ph0)=0.15")]
    control = sweep.control(30, 0, band_pins, fine_pins, VDD, tmp_path, 2.5e-12, 1.2e-9)
    assert "tran 100p 1.2e-09 0 2.5e-12" in control
    assert f"wrdata {tmp_path / sweep.state_name(30, 0)} all" in control


@pytest.mark.parametrize("text", ["time xdco.ph0\n0 0.1\n", "time xdco.vring xdco.ph0\n0 0.4\n", ""])
def test_sweep_state_without_the_dco_or_a_full_row_fails(tmp_path, text):
    state = tmp_path / "state.txt"
    state.write_text(text)
    with pytest.raises(ValueError):
        sweep.warm_ic(state)


def write_clock(folder, band, code, frequency, stop):
    t = np.arange(0, stop + 2e-12, 1e-12)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t)
    rows = "\n".join(f"{a:.6e} {b:.6e} -1e-3" for a, b in zip(t, clock))
    (folder / sweep.result_name(band, code)).write_text("time v(ck0) i(vdco)\n" + rows + "\n")


def test_sweep_measure_refuses_a_run_at_or_above_its_step_bound(tmp_path):
    write_clock(tmp_path, 30, 0, 7.5e9, 1.2e-9)
    f, current = sweep.measure(tmp_path, 30, 0, VDD, 0.4e-9, 1.2e-9, 7.8e9)
    assert f == pytest.approx(7.5e9, rel=1e-3) and current == pytest.approx(1e-3)
    with pytest.raises(ValueError, match="time step"):
        sweep.measure(tmp_path, 30, 0, VDD, 0.4e-9, 1.2e-9, 7.4e9)


def test_sweep_measure_of_a_run_that_stopped_early_fails(tmp_path):
    write_clock(tmp_path, 30, 0, 7.5e9, 1.0e-9)
    with pytest.raises(ValueError, match="stopped"):
        sweep.measure(tmp_path, 30, 0, VDD, 0.4e-9, 1.2e-9, 7.8e9)
