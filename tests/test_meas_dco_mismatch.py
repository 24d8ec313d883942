import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import dco, dco_mismatch

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/dco"))
sys.path.insert(0, str(ROOT / "benches/model"))

import mismatch  # noqa: E402

LSB = 400e-9
BASE = 2.4e-3
PINS = [f"fine_t_n{unit}" for unit in range(14, -1, -1)] + [f"fine_b_n{bit}" for bit in range(5, -1, -1)]


def currents(units=None, bits=None, lsb=LSB):
    """{code: A} of a DAC whose thermometer unit k gives units[k] LSB and binary bit j bits[j] LSB."""
    units = units or [64] * dco.THERMOMETER_UNITS
    bits = bits or [1 << bit for bit in range(dco.BINARY_BITS)]
    table = {}
    for code in range(dco.FINE_MAX + 1):
        on = sum(units[k] for k in range(code >> dco.BINARY_BITS))
        on += sum(bits[j] for j in range(dco.BINARY_BITS) if code >> j & 1)
        table[code] = BASE + lsb * on
    return table


# carries

def test_carries_are_every_unit_and_binary_carry_at_every_level():
    found = dco_mismatch.carries()
    assert len(found) == 15 + 16 * 5
    assert (63, 64) in found and (959, 960) in found and (1, 2) in found and (991, 992) in found
    assert (0, 1) not in found and (5, 6) not in found
    codes = dco_mismatch.dac_codes()
    assert len(codes) == len(set(codes)) == 192
    assert codes[:2] == [0, 1023]


# DAC steps

def test_an_ideal_dac_has_no_dnl_and_its_own_lsb():
    lsb, steps = dco_mismatch.dac_steps(currents())
    assert lsb == pytest.approx(LSB)
    assert max(abs(value) for value in steps.values()) < 1e-9


def test_lsb_comes_from_the_seed_and_is_not_halved_or_doubled():
    lsb, steps = dco_mismatch.dac_steps(currents(lsb=2 * LSB))
    assert lsb == pytest.approx(2 * LSB)
    assert max(abs(value) for value in steps.values()) < 1e-9


def test_a_half_unit_falls_at_its_own_carry():
    units = [64] * 15
    units[7] = 32
    lsb, steps = dco_mismatch.dac_steps(currents(units))
    expected_lsb = LSB * (1023 - 32) / 1023
    assert lsb == pytest.approx(expected_lsb)
    assert steps[512] == pytest.approx((32 - 63) * LSB / expected_lsb - 1)
    assert steps[512] < -1
    assert steps[448] == pytest.approx(LSB / expected_lsb - 1)


@pytest.mark.parametrize("extra, sign", [(3, 1), (-3, -1)])
def test_dnl_sign_follows_the_unit(extra, sign):
    units = [64] * 15
    units[2] += extra
    lsb, steps = dco_mismatch.dac_steps(currents(units))
    assert steps[192] == pytest.approx((1 + extra) * LSB / lsb - 1)
    assert sign * steps[192] > 1.9


def test_a_binary_cell_shows_at_every_level():
    bits = [1, 2, 4, 8, 14, 32]
    _, steps = dco_mismatch.dac_steps(currents(bits=bits))
    lows = [steps[level * 64 + 16] for level in range(16)]
    assert max(lows) == pytest.approx(min(lows))
    assert lows[0] < -1.9
    assert steps[64 + 32] > 1.9


def test_missing_garbled_or_falling_currents_fail():
    table = currents()
    del table[512]
    with pytest.raises(ValueError, match="512"):
        dco_mismatch.dac_steps(table)
    table = currents()
    table[511] = math.nan
    with pytest.raises(ValueError):
        dco_mismatch.dac_steps(table)
    falling = {code: BASE - LSB * code for code in range(1024)}
    with pytest.raises(ValueError, match="does not rise"):
        dco_mismatch.dac_steps(falling)


# summary over seeds

def per_carry(value=0.0, at=None, worst=None):
    steps = {above: value for _, above in dco_mismatch.carries()}
    if at is not None:
        steps[at] = worst
    return steps


def test_worst_dnl_and_its_seed_in_either_order():
    first, second = per_carry(0.1, 256, -0.7), per_carry(-0.2, 64, -1.4)
    for order in ([(1, first), (2, second)], [(2, second), (1, first)]):
        summary = dco_mismatch.dac_summary(dict(order))
        assert summary["dnl"] == pytest.approx(-1.4)
        assert (summary["seed"], summary["carry"]) == (2, 64)
        assert summary["dnl_high"] == pytest.approx(0.1)
        assert summary["nonmonotonic"] == 1


def test_a_flat_step_is_not_monotonic_and_a_small_one_is():
    assert dco_mismatch.dac_summary({1: per_carry(0.0, 128, -1.0)})["nonmonotonic"] == 1
    assert dco_mismatch.dac_summary({1: per_carry(0.0, 128, -0.99)})["nonmonotonic"] == 0
    assert dco_mismatch.dac_summary({1: per_carry(-1.2), 2: per_carry(-1.2)})["nonmonotonic"] == 190


def test_summary_needs_every_carry_of_every_seed():
    with pytest.raises(ValueError):
        dco_mismatch.dac_summary({})
    steps = per_carry()
    del steps[64]
    with pytest.raises(ValueError, match="seed 3"):
        dco_mismatch.dac_summary({1: per_carry(), 3: steps})
    with pytest.raises(ValueError):
        dco_mismatch.dac_summary({1: per_carry(0.0, 64, math.nan)})


def test_range_worst_ends_in_either_order():
    seeds = range(1, 4)
    table = {1: (3.6e9, 7.9e9), 2: (3.9e9, 8.4e9), 3: (3.4e9, 7.2e9)}
    for order in (list(table.items()), list(reversed(table.items()))):
        summary = dco_mismatch.range_summary(dict(order), seeds)
        assert summary["fmin"] == pytest.approx(3.9e9) and summary["fmin_seed"] == 2
        assert summary["fmax"] == pytest.approx(7.2e9) and summary["fmax_seed"] == 3


@pytest.mark.parametrize("table", [
    {1: (3.6e9, 7.9e9), 2: (3.9e9, 8.4e9)},
    {1: (3.6e9, 7.9e9), 2: (3.9e9, 8.4e9), 3: (3.4e9, 7.2e9), 4: (3.4e9, 7.2e9)},
    {1: (3.6e9, 7.9e9), 2: (3.9e9, math.nan), 3: (3.4e9, 7.2e9)},
    {1: (3.6e9, 7.9e9), 2: (0.0, 8.4e9), 3: (3.4e9, 7.2e9)},
    {1: (3.6e9, 7.9e9), 2: (3.9e9,), 3: (3.4e9, 7.2e9)},
])
def test_range_needs_every_seed_once_with_two_frequencies(table):
    with pytest.raises(ValueError):
        dco_mismatch.range_summary(table, range(1, 4))


def test_the_bench_runs_sixteen_seeds():
    assert list(dco_mismatch.SEEDS) == list(range(1, 17))


# DC sweep file

def sweep_text(table, vdd=0.7, flip=None, header=True):
    codes = dco_mismatch.dac_codes()
    lines = [" index i(vhold) " + " ".join(f"v({pin})" for pin in PINS)] if header else []
    for index in range(dco_mismatch.SUBSTEPS * (len(codes) - 1) + 1):
        code = codes[index // dco_mismatch.SUBSTEPS]
        levels = dco_mismatch.pin_levels(code)
        if flip is not None and code == flip:
            levels = [1 - level for level in levels]
        lines.append(" ".join(f"{value:.9e}" for value in [index, table[code], *(vdd * level for level in levels)]))
    return "\n".join(lines) + "\n"


def test_sweep_reads_each_code_at_its_index():
    table = currents()
    found = dco_mismatch.read_dac_sweep(sweep_text(table), dco_mismatch.dac_codes(), PINS, 0.7)
    assert set(found) == set(dco_mismatch.dac_codes())
    assert found[960] == pytest.approx(table[960])
    assert found[1023] == pytest.approx(table[1023])
    assert dco_mismatch.read_dac_sweep(sweep_text(table, header=False), dco_mismatch.dac_codes(), PINS, 0.7)


def test_sweep_with_a_pin_off_its_level_fails():
    with pytest.raises(ValueError, match="fine code 64"):
        dco_mismatch.read_dac_sweep(sweep_text(currents(), flip=64), dco_mismatch.dac_codes(), PINS, 0.7)


def test_a_short_garbled_or_repeated_sweep_fails():
    codes = dco_mismatch.dac_codes()
    text = sweep_text(currents())
    lines = text.splitlines()
    short = "\n".join(lines[:-1]) + "\n"
    with pytest.raises(ValueError, match="191 of 192"):
        dco_mismatch.read_dac_sweep(short, codes, PINS, 0.7)
    garbled = "\n".join(lines[:50] + ["10 2.4e-3 nan"] + lines[50:]) + "\n"
    with pytest.raises(ValueError):
        dco_mismatch.read_dac_sweep(garbled, codes, PINS, 0.7)
    words = "\n".join(lines[:50] + ["Error: no convergence"] + lines[50:]) + "\n"
    with pytest.raises(ValueError, match="not a row"):
        dco_mismatch.read_dac_sweep(words, codes, PINS, 0.7)
    repeated = "\n".join(lines + [lines[11]]) + "\n"
    with pytest.raises(ValueError, match="repeated"):
        dco_mismatch.read_dac_sweep(repeated, codes, PINS, 0.7)
    with pytest.raises(ValueError):
        dco_mismatch.read_dac_sweep("", codes, PINS, 0.7)


# draws on the DCO's cells

CELLS_TEXT = """* cells
.subckt bias vdd vss en ibias
NM1 ibias en vss vss nmos_lvt l=20n nfin=4
R1 ibias vdd 10k
.ends
.subckt keeper vdd vss in out
NM1 out in vdd vdd pmos_lvt l=20n nfin=3
NM2 out in vss vss nmos_lvt l=20n nfin=3
.ends
.subckt load vdd in
NM1 in in vdd vdd pmos_lvt l=20n nfin=2
.ends
"""

WRAPPER_TEXT = """* level
.subckt osc vdd vss en
+ out0 out1
xbias vdd vss en
+ ibias bias
xkeep0 vdd vss ibias out0 keeper
xkeep1 vdd vss ibias out1 keeper
xload vdd out1 load
.ends osc
"""


def test_every_instance_gets_its_own_copy_and_draws():
    text, level, count = dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "keeper"), 5)
    assert count == 5
    assert "xbias vdd vss en ibias bias_xbias" in level
    assert "xkeep0 vdd vss ibias out0 keeper_xkeep0" in level and "xkeep1 vdd vss ibias out1 keeper_xkeep1" in level
    assert "xload vdd out1 load" in level
    assert ".subckt osc vdd vss en out0 out1" in level
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert len(shifts) == 5 and len(set(shifts)) == 5
    assert text.count(".subckt keeper_") == 2 and ".subckt load" not in text


def test_draws_repeat_for_a_seed_and_the_nominal_has_none():
    first = dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "keeper"), 5)
    assert first == dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "keeper"), 5)
    assert first != dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "keeper"), 6)
    nominal, _, _ = dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "keeper"), None)
    assert nominal.count("delvtrand=0.000000e+00") == 5


def test_draw_sigma_follows_the_fins():
    devices = "\n".join(f"NM{k} a b c c nmos_lvt l=20n nfin=4" for k in range(3000))
    netlist = f".subckt wide a b c\n{devices}\n.ends\n"
    found = dco_mismatch.copies(".subckt top a b c\nx1 a b c wide\n.ends\n", "top", ("wide",))
    shifts = list(dco_mismatch.draws(netlist, found, 2)["wide_x1"].values())
    assert np.std(shifts) == pytest.approx(0.016, rel=0.05)


def test_a_renamed_cell_or_unreadable_transistor_fails():
    with pytest.raises(ValueError, match="ring"):
        dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "osc", ("bias", "ring"), 1)
    nested = CELLS_TEXT.replace("R1 ibias vdd 10k", "x1 vdd ibias load")
    with pytest.raises(ValueError, match="another cell"):
        dco_mismatch.mismatched(nested, WRAPPER_TEXT, "osc", ("bias",), 1)
    other = CELLS_TEXT.replace("R1 ibias vdd 10k", "M2 ibias en vss vss nch w=1u l=1u")
    with pytest.raises(ValueError, match="fin count"):
        dco_mismatch.mismatched(other, WRAPPER_TEXT, "osc", ("bias",), 1)
    with pytest.raises(ValueError):
        dco_mismatch.mismatched(CELLS_TEXT, WRAPPER_TEXT, "dco", ("bias",), 1)


def test_the_dco_level_gives_every_cell_its_draws():
    """The DCO level as it stands: each restorer instance is its own copy."""
    found = dco_mismatch.copies((ROOT / "spice/dco.sp").read_text(), mismatch.TOP, mismatch.CELLS)
    cells = [cell for _, cell, _ in found]
    assert sorted(set(cells)) == sorted(mismatch.CELLS)
    assert len({name for _, _, name in found}) == len(found)


# DC deck

def test_dac_deck_drives_every_pin_through_the_code_drivers(tmp_path):
    (tmp_path / "dco.sp").write_text(mismatch.WRAPPER.read_text())
    codes = [0, 1023, 63, 64]
    text, pins = mismatch.dac_deck({"SIGNOFF_HEADER": "header"}, 0.7, tmp_path, 0.45, codes)
    lines = text.splitlines()
    assert pins == PINS
    assert "vhold dco_vring 0 dc 0.450000" in lines
    assert not [line for line in lines if line.split()[-1:] and "ring" in line.split()[-1] and line.startswith("x")]
    assert sum(line.endswith(" code_driver") for line in lines) == 21
    # code 0 holds every active-low pin at vdd, so every driver input at 0; 1023 the reverse
    assert "bfine_t14 fine_t14_source 0 v=pwl(v(index),0,0,10,0.7,20,0,30,0)" in lines
    assert "bfine_b0 fine_b0_source 0 v=pwl(v(index),0,0,10,0.7,20,0.7,30,0)" in lines
    assert "bfine_t0 fine_t0_source 0 v=pwl(v(index),0,0,10,0.7,20,0,30,0.7)" in lines
    assert f"dc vindex 0 {3 * dco_mismatch.SUBSTEPS} 1" in lines
