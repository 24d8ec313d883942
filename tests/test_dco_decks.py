import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/dco"))
sys.path.insert(0, str(ROOT / "benches/model"))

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
    levels = pin_levels(sweep.control([(band, code)], band_pins, fine_pins, VDD, Path("run")))
    assert set(levels) == set(band_pins + fine_pins)
    assert set(levels.values()) == {volts}


def test_sweep_mixed_code_is_not_complemented():
    _, band_pins, fine_pins = sweep.testbench("header", "netlist", "kit")
    levels = pin_levels(sweep.control([(16, 64)], band_pins, fine_pins, VDD, Path("run")))
    assert levels["band_n4"] == 0.0 and levels["band_n0"] == VDD
    assert levels["fine_t_n0"] == 0.0 and levels["fine_t_n1"] == VDD
    assert levels["fine_b_n0"] == VDD


# model fit decks

def captured_decks(monkeypatch, *steps):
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
            step(env, "run", VDD)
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


def test_bias_keeps_the_enable_driver_alone(monkeypatch):
    deck = captured_decks(monkeypatch, fits.bias)["dco_bias_start"].splitlines()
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
