import numpy as np
import pytest

from meas import frontend

NETLIST = """* two cells
.subckt other vdd vss a y
NMx y a vss vss nmos_lvt l=20n nfin=3
.ends
.subckt bbpd vdd vss clk inp inn early late
NMtail tail clk vss vss nmos_lvt l=20n nfin=6
NMpre sense clk vdd vdd pmos_lvt l=20n nfin=1
C1 tail vss {cwire}
.ends
"""


def test_devices_of_one_cell_only():
    assert frontend.subckt_devices(NETLIST, "bbpd") == [("NMtail", 6), ("NMpre", 1)]
    assert frontend.subckt_devices(NETLIST, "other") == [("NMx", 3)]


def test_missing_or_empty_cell_fails():
    with pytest.raises(ValueError):
        frontend.subckt_devices(NETLIST, "outbuf")
    with pytest.raises(ValueError):
        frontend.subckt_devices(".subckt bbpd a b\nC1 a b 1f\n.ends\n", "bbpd")
    with pytest.raises(ValueError):
        frontend.subckt_devices(".subckt bbpd a b\nNM1 a b a a nmos_lvt l=20n nfin=2\n", "bbpd")


def test_mismatch_lands_on_the_cell_devices():
    text = frontend.with_mismatch(NETLIST, "bbpd", {"NMtail": 0.01, "NMpre": -0.02})
    lines = text.splitlines()
    assert lines[5].endswith("nfin=6 delvtrand=1.000000e-02")
    assert lines[6].endswith("nfin=1 delvtrand=-2.000000e-02")
    assert "delvtrand" not in lines[2]
    assert "delvtrand" not in lines[7]


def test_mismatch_needs_a_shift_for_every_device():
    with pytest.raises(ValueError):
        frontend.with_mismatch(NETLIST, "bbpd", {"NMtail": 0.01})
    with pytest.raises(ValueError):
        frontend.with_mismatch(NETLIST, "bbpd", {"NMtail": 0.01, "NMpre": 0.0, "NMx": 0.0})


def test_shift_sigma_falls_with_root_of_fins():
    devices = [(f"NM{i}", 1) for i in range(4000)] + [(f"NP{i}", 4) for i in range(4000)]
    shifts = frontend.draw_shifts(devices, seed=3)
    one = np.std([shifts[f"NM{i}"] for i in range(4000)])
    four = np.std([shifts[f"NP{i}"] for i in range(4000)])
    assert one == pytest.approx(0.032, rel=0.05)
    assert four == pytest.approx(0.016, rel=0.05)


def test_shifts_repeat_for_a_seed_and_differ_between_seeds():
    devices = [("NMa", 2), ("NMb", 2)]
    assert frontend.draw_shifts(devices, 7) == frontend.draw_shifts(devices, 7)
    assert frontend.draw_shifts(devices, 7) != frontend.draw_shifts(devices, 8)


def test_flips_in_order_of_the_last_decision():
    log = "lead trials\nflip 0 3.0e-13\nflip 1 -1.0e-13\n"
    assert frontend.read_flips(log) == (pytest.approx(-1.0e-13), pytest.approx(3.0e-13))


@pytest.mark.parametrize("log", [
    "",
    "flip 1 1e-13\n",
    "flip 1 1e-13\nflip 0 x\n",
    "flip 1 1e-13\nflip 1 2e-13\nflip 0 0\n",
    "flip 1 4.99e-12\nflip 0 0\n",
    "flip 1 1e-13\nflip 0 -2.48e-12\n",
    "flip 1 1e-13\nflip 0 nan\n",
    "Error: measure early_end failed\nflip 1 1e-13\nflip 0 0\n",
])
def test_missing_garbled_or_railed_flips_fail(log):
    with pytest.raises(ValueError):
        frontend.read_flips(log)


def test_statistics_of_known_offsets_in_both_orders():
    sigma, worst, mean = frontend.statistics([1.0, -3.0, 2.0])
    assert sigma == pytest.approx(np.sqrt(7.0))
    assert worst == 3.0
    assert mean == pytest.approx(0.0)
    assert frontend.statistics([2.0, -3.0, 1.0])[1] == 3.0
    assert frontend.statistics([-3.0, 2.0, 1.0])[1] == 3.0
    assert frontend.statistics([4.0, -1.0])[1] == 4.0


@pytest.mark.parametrize("offsets", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_statistics_refuse_too_few_or_garbled(offsets):
    with pytest.raises(ValueError):
        frontend.statistics(offsets)


def test_trial_deck_bisects_the_range_that_the_flips_are_held_to():
    deck = frontend.TRIAL.read_text()
    assert f"set low = {-frontend.RANGE:g}" in deck
    assert f"set high = {frontend.RANGE:g}" in deck
