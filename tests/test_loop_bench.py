import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("loop_run", Path(__file__).resolve().parents[1] / "benches/loop/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_fine_code_decode_at_unit_boundaries():
    thermometer, binary = run.fine_bits(0)
    assert sum(thermometer) == 0 and sum(binary) == 0
    thermometer, binary = run.fine_bits(64)
    assert thermometer == [0] * 14 + [1] and binary == [0] * 6
    thermometer, binary = run.fine_bits(63)
    assert sum(thermometer) == 0 and binary == [1] * 6
    thermometer, binary = run.fine_bits(1023)
    assert sum(thermometer) == 15 and binary == [1] * 6
    thermometer, binary = run.fine_bits(517)
    assert sum(thermometer) == 8 and binary == [0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("code", [-1, 1024])
def test_fine_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        run.fine_bits(code)


def test_band_bits_most_significant_first():
    levels = run.code_levels(19, 0)
    assert [levels[f"band{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]


def test_reference_shift_and_step():
    plain = run.reference_edges(100e-9)
    moved = run.reference_edges(100e-9, 3, 0.5e-9, 7, 20e-12)
    assert plain[1] - plain[0] == pytest.approx(4e-9)
    assert moved[2] == plain[2]
    assert moved[3] - plain[3] == pytest.approx(0.5e-9)
    assert moved[7] - plain[7] == pytest.approx(0.52e-9)
    assert moved[6] - plain[6] == pytest.approx(0.5e-9)


def test_reference_waveform_levels():
    text = run.reference_pwl([2e-9, 6e-9], 10e-9, 0.7)
    numbers = [float(word) for word in text.split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert times == sorted(times)

    def level(time_at):
        return levels[min(range(len(times)), key=lambda index: abs(times[index] - time_at))]

    assert level(2e-9) == 0 and level(2e-9 + 20e-12) == 0.7
    assert level(4e-9) == 0.7 and level(4e-9 + 20e-12) == 0


def test_driven_pin_names():
    assert run.driven_pin("band4") == "band_n4"
    assert run.driven_pin("fine_t14") == "fine_t_n14"
    assert run.driven_pin("fine_b0") == "fine_b_n0"


def test_divider_edges_use_the_div_divb_crossing():
    import numpy as np

    t = np.linspace(0, 1e-9, 1001)
    div = np.clip((t - 0.5e-9) / 20e-12 * 0.35 + 0.35, 0, 0.7)
    divb = np.clip(0.35 - (t - 0.51e-9) / 20e-12 * 0.35, 0, 0.7)
    edges = run.divider_edges({"div": (t, div), "divb": (t, divb)})
    # div alone crosses vdd/2 at 0.5 ns; the late divb moves the crossing by half its lag
    assert edges[0] == pytest.approx(0.505e-9, abs=0.2e-12)


ENV = {"SIGNOFF_DIR": "/nowhere", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7",
       "SIGNOFF_CORNER": "tt"}


def bridge_thresholds(deck):
    import re

    found = re.findall(r"adc_bridge\(in_low=([0-9.e+-]+) in_high=([0-9.e+-]+)", deck)
    assert found, "no adc_bridge in the deck"
    return [(float(low), float(high)) for low, high in found]


def decks():
    rising = run.reference_edges(40e-9)
    loop_deck = run.loop_deck(ENV, "logic.vvp", 27, 545.5, rising, 40e-9, "", ["v(clk_out)"], "x.data", 20e-12)
    behavioural = run.behavioural_deck(ENV, "logic.vvp", rising, 40e-9, (7e9, 0.64e6, 545.5, 50e-12), 10e-9, ["v(div)"],
                                       "y.data", 20e-12)
    return {"loop": loop_deck, "settling": behavioural}


@pytest.mark.parametrize("name", ["loop", "settling"])
def test_every_loop_deck_has_one_threshold_at_mid_supply(name):
    for low, high in bridge_thresholds(decks()[name]):
        assert low == high == pytest.approx(0.35)


@pytest.mark.parametrize("name", ["loop", "settling"])
def test_every_loop_deck_counts_the_logic_clock(name):
    deck = decks()[name]
    assert "aclocks [d_clocks7" in deck


def test_one_step_cap_in_the_transistor_deck():
    import re

    deck = decks()["loop"]
    caps = re.findall(r"(?m)^\.tran \S+ \S+ \S+ (\S+)", deck)
    assert caps == [f"{run.MAX_STEP:.4e}"]
    assert run.MAX_STEP == pytest.approx(1 / (50 * 7e9))


def test_second_step_source_swaps_to_a_later_copy():
    text = run.source_lines(0.7, [2e-9, 6e-9], 10e-9, 20e-12)
    assert "bref ref_src 0 v = v(second_step) > 0.5 ? v(ref_second) : v(ref_first)" in text
    first = [float(word) for word in text.split("vref_first ref_first 0 pwl(")[1].split(")")[0].split()]
    second = [float(word) for word in text.split("vref_second ref_second 0 pwl(")[1].split(")")[0].split()]
    assert second[2] - first[2] == pytest.approx(20e-12 + run.CORNER_GAP)
    assert "{50*rfac}" in text
    assert "bref" not in run.source_lines(0.7, [2e-9], 10e-9)


def test_second_step_flag_waits_eight_logic_clocks():
    lines = run.second_step_lines()
    stages = [line for line in lines if line.startswith("astage")]
    assert len(stages) == 8
    assert stages[0].split()[1] == "d_lock" and all(" d_ref_logic " in line for line in stages)
    assert any(line.startswith("asticky d_high d_lock_8 ") for line in lines)


def test_vector_names():
    assert run.vectors(["v(xtop.ref_pd)", "v(clk_out)", "vdd#branch", "v(clocks3)"]) == ["ref_pd", "clk_out", "supply", "clocks3"]


def test_check_clocks_fails_on_a_doubled_clock():
    import numpy as np

    t = np.linspace(0, 40e-9, 40001)
    rising = run.reference_edges(40e-9)
    clocks = np.array([edge + 2e-9 for edge in rising])
    clocks = np.sort(np.concatenate([clocks, [clocks[4] + 3e-12]]))
    count = np.array([np.sum(clocks <= time_at) for time_at in t])
    data = {name: (t, ((count >> bit) & 1).astype(float)) for bit, name in zip(range(7, -1, -1), run.CLOCK_BITS)}
    with pytest.raises(RuntimeError, match="2 clock edges"):
        run.check_clocks(data, rising, 40e-9)


def test_behavioural_divider_takes_the_measured_edges():
    import math
    import re

    import numpy as np

    shape = {"div_at": 1.6e-12, "divb_at": -2.0e-12, "div_edge": 12e-12, "divb_edge": 14e-12}
    deck = run.behavioural_deck(ENV, "logic.vvp", run.reference_edges(40e-9), 40e-9, (7e9, 0.64e6, 545.5, 50e-12), 10e-9,
                                ["v(div)"], "y.data", 20e-12, shape)
    found = re.search(r"bdivider div_source 0 v = 0.35\*\(1 \+ tanh\(([0-9.]+)\*sin\(2\*pi\*\(v\(cycles\) - ([-0-9.e]+)\)/28\)\)\)", deck)
    steepness, lead = float(found[1]), float(found[2])
    assert lead == pytest.approx(1.6e-12 * 7e9, rel=1e-3)

    # the waveform this gives rises from 10 to 90 % in 12 ps
    t = np.linspace(-100e-12, 100e-12, 200001)
    v = 0.5 * (1 + np.tanh(steepness * np.sin(2 * math.pi * 250e6 * t)))
    rise = t[np.argmax(v > 0.9)] - t[np.argmax(v > 0.1)]
    assert rise == pytest.approx(12e-12, rel=1e-3)
    assert "bdividerb divb_source 0 v = 0.35*(1 - tanh(" in deck


def test_check_clocks_passes_one_clock_a_cycle():
    import numpy as np

    t = np.linspace(0, 40e-9, 40001)
    rising = run.reference_edges(40e-9)
    clocks = np.array([edge + 2e-9 for edge in rising])
    count = np.array([np.sum(clocks <= time_at) for time_at in t])
    data = {name: (t, ((count >> bit) & 1).astype(float)) for bit, name in zip(range(7, -1, -1), run.CLOCK_BITS)}
    run.check_clocks(data, rising, 40e-9)


def dco_stop(deck):
    import re

    return float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])


@pytest.mark.parametrize("snapshot", [None, "state.data"])
def test_dco_deck_runs_once(snapshot):
    # batch mode reruns a deck with .measure lines after its control block unless that block quits
    deck = run.dco_deck(ENV, 26, 512, "op", snapshot=snapshot, edges=None if snapshot else "edges.data")
    control = deck.split(".control")[1].split(".endc")[0].split("\n")
    assert control.count("run") == 1 and control[-2] == "quit"


def test_dco_deck_ends_after_its_last_measured_edge():
    assert dco_stop(run.dco_deck(ENV, 26, 512, "op", edges="e.data")) == pytest.approx(9.5e-9)
    assert dco_stop(run.dco_deck(ENV, 26, 512, "op", edges="e.data", lowest=7e9)) == pytest.approx(3e-9 + 21 / 7e9 + 0.2e-9, rel=1e-3)
    assert dco_stop(run.dco_deck(ENV, 26, 512, "op", edges="e.data", lowest=1e9)) == pytest.approx(9.5e-9)
    assert "rise=21 td=3.0000e-09" in run.dco_deck(ENV, 26, 512, "op", edges="e.data", lowest=7e9)


def test_dco_deck_starts(tmp_path):
    power_up = run.dco_deck(ENV, 26, 512, "power-up", keep=run.WARM_STATE)
    assert dco_stop(power_up) == pytest.approx(40e-9) and " uic" in power_up and "td=3.2000e-08" in power_up
    control = power_up.split(".control")[1].split(".endc")[0].split("\n")
    assert "save v(clk_out)" not in control and control.index("linearize") < control.index(f"wrdata {run.WARM_STATE} all")
    state = tmp_path / "state.data"
    state.write_text(" time xdco.vring xdco.xring.n1#di ck1 band4_n vdd#branch\n 1e-9 0.5 0.1 0.2 0.7 -1e-3\n"
                     " 4e-8 0.41 0.1 0.66 0.7 -1e-3\n")
    ic = run.warm_ic(state)
    assert ic.split("\n") == [".ic v(xdco.vring)=0.41", ".ic v(ck1)=0.66"]
    warm = run.dco_deck(ENV, 26, 512, "warm", edges="e.data", warm=ic)
    assert dco_stop(warm) == pytest.approx(18e-9) and " uic" in warm and ".ic v(xdco.vring)=0.41" in warm
    assert "td=1.0000e-08" in warm and run.RING_KICK not in warm and "gminsteps" not in warm
    assert run.lag_step_time("op") == pytest.approx(6e-9)
    assert run.lag_step_time("warm") == pytest.approx(16e-9)
    assert run.lag_step_time("power-up") == pytest.approx(38e-9)


def test_warm_state_needs_the_dco(tmp_path):
    state = tmp_path / "state.data"
    state.write_text(" time ck1\n 4e-8 0.66\n")
    with pytest.raises(RuntimeError, match="no node of the DCO"):
        run.warm_ic(state)
    state.write_text(" time xdco.vring ck1\n 4e-8 0.66\n")
    with pytest.raises(RuntimeError, match="does not match"):
        run.warm_ic(state)


def test_measured_edges_need_both_measures():
    assert run.measured_edges("first = 3.0e-09\nlast = 5.9e-09\n") == (3.0e-9, 5.9e-9)
    assert run.measured_edges("first = 3.0e-09\n") is None
    assert run.measured_edges("") is None


def dco_runs(monkeypatch, logs):
    """Replaces the DCO runs by the logs given, in turn; returns the lowest bound of each call."""
    calls = []

    def fake(env, band, fine, folder, tag, snapshot=None, method="trap", step_to=None, steps=50, lowest=None):
        calls.append(lowest)
        log = logs.pop(0)
        if isinstance(log, Exception):
            raise log
        return "op", log, None

    monkeypatch.setattr(run, "run_dco", fake)
    return calls


def test_dco_frequency_from_twenty_cycles(monkeypatch):
    calls = dco_runs(monkeypatch, ["first = 3.0e-09\nlast = 6.0e-09\n"])
    assert run.dco_frequency(ENV, 26, 512, "/nowhere", "x", lowest=6e9) == pytest.approx(20 / 3e-9)
    assert calls == [6e9]


def test_a_slow_dco_runs_again_to_the_full_length(monkeypatch):
    failed = RuntimeError("ngspice dco_x failed: Error: measure  last  when(WHEN) : out of interval")
    calls = dco_runs(monkeypatch, [failed, "first = 3.0e-09\nlast = 7.0e-09\n"])
    assert run.dco_frequency(ENV, 26, 512, "/nowhere", "x", lowest=6e9) == pytest.approx(5e9)
    assert calls == [6e9, None]


def test_a_dco_that_never_measures_fails(monkeypatch):
    failed = RuntimeError("ngspice dco_x failed: Error: measure  last  when(WHEN) : out of interval")
    dco_runs(monkeypatch, [failed, "first = 3.0e-09\n"])
    with pytest.raises(RuntimeError, match="did not run"):
        run.dco_frequency(ENV, 26, 512, "/nowhere", "x", lowest=6e9)
    dco_runs(monkeypatch, [RuntimeError("ngspice dco_x failed: Timestep too small")])
    with pytest.raises(RuntimeError, match="Timestep"):
        run.dco_frequency(ENV, 26, 512, "/nowhere", "x", lowest=6e9)


def corners(text, name):
    return [float(word) for word in text.split(f"{name} 0 pwl(")[1].split(")")[0].split()][0::2]


def test_second_step_copy_shares_no_corner_with_the_first():
    import numpy as np

    rising = run.reference_edges(700e-9, 5, 0.3e-9, 9, 20e-12)
    text = run.source_lines(0.7, rising, 700e-9, 20e-12)
    first, second = corners(text, "ref_first"), corners(text, "ref_second")
    assert len(first) == len(second) > 600

    # the copy is later by the step, and no corner of it falls closer than 10 fs to one of the first copy
    gaps = np.array(second[1:-1]) - np.array(first[1:-1])
    assert gaps == pytest.approx(20e-12 + run.CORNER_GAP, abs=1e-19)
    inner = np.array(first[1:-1])
    nearest = np.min(np.abs(np.array(second[1:-1])[:, None] - inner[None, :]), axis=1)
    assert np.min(nearest) == pytest.approx(10e-15, abs=1e-19)


def test_single_reference_keeps_its_printed_corners():
    text = run.reference_pwl([2e-9, 6e-9], 10e-9, 0.7)
    assert text.startswith("0.000000e+00 0 2.000000e-09 0 2.020000e-09 0.7 4.000000e-09 0.7 4.020000e-09 0 ")


@pytest.mark.parametrize("name", ["loop", "settling"])
def test_logic_delay_covers_the_step_cap(name):
    import re

    deck = decks()[name]
    def seconds(text):
        return float(text[:-1]) * 1e-12 if text.endswith("p") else float(text)

    delays = [seconds(value) for value in re.findall(r"d_cosim .* delay=(\S+)", deck)]
    caps = [seconds(value) for value in re.findall(r"(?m)^\.tran \S+ \S+ \S+ (\S+)", deck)]
    assert len(delays) == 1 and len(caps) == 1
    assert delays[0] >= caps[0]


def test_clock_to_code_latency_is_20ps():
    import re

    text = (Path(run.__file__).parent / "counted_logic.sv").read_text()
    found = re.search(r"parameter int OUTPUT_DELAY\s*=\s*(\d+)", text)
    assert found and "`timescale 1ps/1ps" in text
    assert int(found[1]) * 1e-12 + run.LOGIC_DELAY == pytest.approx(run.LOGIC_LATENCY)
    assert run.LOGIC_LATENCY == pytest.approx(20e-12)


STUB_LOGIC = """`timescale 1ps/1ps
module stub (input logic [2:0] in, output logic [26:0] out_upper, output logic [26:0] out_lower, output logic [7:0] clocks);
    initial begin out_upper = '0; out_lower = '0; clocks = '0; end
    always @(in[2]) {out_upper, out_lower} <= #17 {54{in[2]}};
    always @(posedge in[2]) clocks <= clocks + 8'd1;
endmodule
"""


def reversal_deck(folder, delay=None):
    """The logic boundary on a stand-in logic whose codes follow its clock, with a stiff ring beside it that keeps
    ngspice rejecting steps. delay: a d_cosim delay in place of the boundary's own."""
    import re
    import subprocess

    (folder / "stub.sv").write_text(STUB_LOGIC)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "stub.vvp"), str(folder / "stub.sv")], check=True)
    vdd = 0.7
    ring = [f"bring{index} ring{index}_drive 0 v = {vdd / 2}*(1 - tanh(80*(v(ring{(index - 1) % 3}) - {vdd / 2})))\n"
            f"rring{index} ring{index}_drive ring{index} 1k\ncring{index} ring{index} 0 5f" for index in range(3)]
    deck = "\n".join([
        "* logic boundary beside a stiff ring",
        f"vclock clock 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)",
        "rclock clock ref_logic_n 1k",
        "cclock ref_logic_n 0 5f",
        "vearly early_n 0 0",
        "vpout pout_n 0 0",
        *ring,
        ".ic v(ring0)=0 v(ring1)=0.7 v(ring2)=0",
        *run.logic_boundary(vdd, "stub.vvp"),
        f".model from_logic dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 t_rise=15p t_fall=15p)",
        "acodes [d_band4 d_fine0] [band4 fine0] from_logic",
        "cband band4 0 10f",
        "cfine fine0 0 10f",
        ".option method=gear xtrtol=7",
        f".tran 1p 20n 0 {run.MAX_STEP:.4e}",
        ".control", "run", ".endc", ".end"])
    if delay is not None:
        deck = re.sub(r"(d_cosim .*) delay=\S+", rf"\1 delay={delay}", deck)
    return deck


def test_logic_boundary_keeps_time_forward(tmp_path):
    run.ngspice(reversal_deck(tmp_path), tmp_path, "boundary")
    assert "time reversal" not in (tmp_path / "boundary.log").read_text()


def test_a_logic_that_runs_ahead_of_ngspice_fails(tmp_path):
    # a 1 ps d_cosim delay cuts steps back to each output, and ngspice then accepts time points behind Icarus
    with pytest.raises(RuntimeError, match="time reversal"):
        run.ngspice(reversal_deck(tmp_path, "1p"), tmp_path, "behind")


def test_a_time_reversal_behind_buffered_output_fails(tmp_path, monkeypatch):
    def glued(arguments, folder, out):
        out.write("Instance: alogic   MesError: time reversal (9.271e-09->9.269648587e-09) in Icarus Shim VPI!\n"
                  "sage: XSPICE time is behind vtime:\n")
        return 0, 0.1

    monkeypatch.setattr(run, "launch", glued)
    with pytest.raises(RuntimeError, match="time reversal"):
        run.ngspice("* deck\n.end\n", tmp_path, "glued")


def test_launch_gives_the_exit_code_and_the_cpu_time_of_its_run(tmp_path):
    busy = "import sys, time\nwhile time.process_time() < 0.3:\n    sum(range(10**5))\nsys.exit(3)"
    with open(tmp_path / "out.log", "w") as out:
        code, cpu = run.launch(["python3", "-c", busy], tmp_path, out)
    assert code == 3 and 0.25 < cpu < 2.0
    with open(tmp_path / "out.log", "w") as out:
        assert run.launch(["python3", "-c", "pass"], tmp_path, out) == (0, pytest.approx(0.0, abs=0.2))
    with open(tmp_path / "out.log", "w") as out, pytest.raises(FileNotFoundError):
        run.launch(["nokit-ngspice", "-b"], tmp_path, out)


# band search from the model's fit

FIT = Path(__file__).resolve().parents[1] / "tests/cases/model_fit_tt.json"


def fit_file(tmp_path, middle, corner="tt"):
    """The committed tt fit with every band's mid-scale frequency replaced by middle(band)."""
    import json

    fit = json.loads(FIT.read_text())
    fit["corner"] = corner
    fit["surface_hz"] = {str(band): [0.9 * middle(band), middle(band), 1.1 * middle(band)] for band in range(32)}
    path = tmp_path / f"fit_{corner}.json"
    path.write_text(json.dumps(fit))
    return path


def even_bands(base):
    """Bands 150 MHz apart at fine 512: base 3.0e9 puts bands 26 and 27 at 6.90 and 7.05 GHz."""
    return lambda band: base + 0.15e9 * band


def counted(frequency):
    calls = []

    def measure(band):
        calls.append(band)
        return frequency(band)
    return measure, calls


def test_band_guess_is_the_fits_band_nearest_7ghz(tmp_path):
    guess, surface = run.band_guess("tt", fit_file(tmp_path, even_bands(3.0e9)))
    assert guess == 27 and surface[26] == pytest.approx(6.9e9)
    assert run.band_guess("tt", fit_file(tmp_path, even_bands(3.05e9)))[0] == 26
    assert run.band_guess("tt")[0] == 26


def test_band_guess_from_a_missing_or_garbled_fit_falls_back_aloud(tmp_path, capsys):
    assert run.band_guess("tt", tmp_path / "none.json") is None
    assert "full band search" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "surface_hz": ')
    assert run.band_guess("tt", garbled) is None
    assert "full band search" in capsys.readouterr().err
    assert run.band_guess("tt", fit_file(tmp_path, even_bands(3.0e9), corner="ff")) is None
    assert "corner ff" in capsys.readouterr().err
    assert run.band_guess("tt", fit_file(tmp_path, lambda band: -1.0)) is None
    assert "positive" in capsys.readouterr().err


@pytest.mark.parametrize("base, answer", [(3.0e9, 27), (3.05e9, 26)])
def test_a_confirmed_guess_takes_two_runs_and_gives_the_search_answer(base, answer):
    measure, calls = counted(even_bands(base))
    assert run.search_band(measure) == answer
    for guess in (26, 27):
        calls.clear()
        assert run.choose_band(guess, measure) == answer and len(calls) == 2


@pytest.mark.parametrize("base", [3.0e9, 3.05e9, 1.0e9, 8.0e9])
def test_every_guess_gives_the_search_answer(base, capsys):
    measure, calls = counted(even_bands(base))
    answer = run.search_band(measure)
    assert answer == min(range(32), key=lambda band: abs(even_bands(base)(band) - 7e9))
    for guess in [None, *range(32)]:
        assert run.choose_band(guess, measure) == answer
    # all bands below 7.0 GHz: band 31 alone; all above: band 0 alone
    if base == 1.0e9:
        calls.clear()
        assert run.choose_band(31, measure) == 31 and calls == [31]
    if base == 8.0e9:
        calls.clear()
        assert run.choose_band(0, measure) == 0 and calls == [0]


def test_a_stale_guess_falls_back_to_the_search(capsys):
    measure, calls = counted(even_bands(3.05e9))
    assert run.confirm_band(24, measure) is None and calls == [24, 25]
    calls.clear()
    assert run.confirm_band(29, measure) is None and calls == [29, 28]
    assert run.choose_band(29, measure) == 26
    assert "full band search" in capsys.readouterr().err


def codes_runs(monkeypatch, tmp_path, bands):
    """find_codes on a made-up DCO: bands at fine 512 as given, 0.8 MHz a code. Returns the calls at fine 512 as
    (band, lowest)."""
    calls = []

    def frequency(env, band, fine, folder, tag, snapshot=None, method="trap", lowest=None):
        if fine == 512:
            calls.append((band, lowest))
        return bands(band) + 0.8e6 * (fine - 512)

    monkeypatch.setattr(run, "dco_frequency", frequency)
    monkeypatch.setattr(run, "snapshot_run", lambda env, band, fine, folder, snapshot: ("op", f"dco_b{band}_{fine}.data"))
    monkeypatch.setattr(run, "code_lag", lambda env, band, fine, folder: 50e-12)
    monkeypatch.setattr(run, "snapshot_ic", lambda path: "")
    return calls


def test_find_codes_confirms_the_fits_band(monkeypatch, tmp_path):
    bands = even_bands(3.05e9)
    calls = codes_runs(monkeypatch, tmp_path, bands)
    fit = fit_file(tmp_path, lambda band: bands(band) * 0.999)
    band, fine, gain, lag, _, slices = run.find_codes(dict(ENV, SIGNOFF_DIR=str(tmp_path)), tmp_path, fit)
    assert band == 26 and fine == pytest.approx(512 + 0.05e9 / 0.8e6) and gain == pytest.approx(0.8e6)
    # the guess is bounded by the fit, its faster neighbour by the guess
    assert calls == [(26, pytest.approx(0.9 * 0.999 * bands(26))), (27, bands(26))]
    assert slices == {(int(fine), 50): ("op", f"dco_b26_{int(fine)}.data")}


@pytest.mark.parametrize("shift", [-1, 1, 2])
def test_find_codes_survives_a_fit_shifted_by_whole_bands(monkeypatch, tmp_path, shift):
    bands = even_bands(3.05e9)
    calls = codes_runs(monkeypatch, tmp_path, bands)
    fit = fit_file(tmp_path, lambda band: bands(band + shift))
    assert run.find_codes(dict(ENV, SIGNOFF_DIR=str(tmp_path)), tmp_path, fit)[0] == 26
    measured = [band for band, _ in calls]
    assert len(measured) == len(set(measured))
    if shift == -1:
        # the guess of band 27 lies across 7.0 GHz from band 26: no search
        assert measured == [27, 26]
    else:
        assert measured[:2] == [26 - shift, 27 - shift] and 26 in measured and 27 in measured


def test_find_codes_without_a_fit_searches(monkeypatch, tmp_path, capsys):
    calls = codes_runs(monkeypatch, tmp_path, even_bands(3.05e9))
    assert run.find_codes(dict(ENV, SIGNOFF_DIR=str(tmp_path)), tmp_path, tmp_path / "none.json")[0] == 26
    assert [band for band, _ in calls] == [15, 23, 27, 25, 26] and calls[0][1] is None
    assert "full band search" in capsys.readouterr().err


# starts of the DCO runs

def fake_ngspice(monkeypatch, op_fails):
    """Runs nothing: op decks fail where op_fails, the power-up run writes a warm state. Returns the names run."""
    names = []

    def fake(deck, folder, name):
        names.append(name)
        if " uic" not in deck and op_fails:
            raise RuntimeError(f"ngspice {name} failed: Error: The operating point could not be simulated successfully.")
        if name.endswith("_power_up"):
            assert "td=3.2000e-08" in deck and f"wrdata {run.WARM_STATE} all" in deck
            (Path(folder) / run.WARM_STATE).write_text(" time xdco.vring ck1\n 4e-8 0.41 0.66\n")
        return "first = 3.0e-09\nlast = 6.0e-09\n"

    monkeypatch.setattr(run, "ngspice", fake)
    return names


def test_runs_after_a_failed_operating_point_start_warm(monkeypatch, tmp_path):
    names = fake_ngspice(monkeypatch, op_fails=True)
    assert run.run_dco(ENV, 25, 512, tmp_path, "b25_512")[0] == "warm"
    assert names == ["dco_b25_512", "dco_b15_512_power_up", "dco_b25_512_warm"]
    names.clear()
    assert run.run_dco(ENV, 24, 512, tmp_path, "b24_512", method="gear")[0] == "warm"
    assert names == ["dco_b24_512_warm"]


def test_the_warm_up_run_is_the_band_15_run_from_power_up(monkeypatch, tmp_path):
    names = fake_ngspice(monkeypatch, op_fails=True)
    assert run.run_dco(ENV, 15, 512, tmp_path, "b15_512") == ("power-up", "first = 3.0e-09\nlast = 6.0e-09\n", "dco_b15_512.data")
    assert names == ["dco_b15_512", "dco_b15_512_power_up"]


def test_runs_with_an_operating_point_keep_it(monkeypatch, tmp_path):
    names = fake_ngspice(monkeypatch, op_fails=False)
    assert run.run_dco(ENV, 26, 512, tmp_path, "b26_512")[0] == "op"
    assert run.run_dco(ENV, 27, 512, tmp_path, "b27_512")[0] == "op"
    assert names == ["dco_b26_512", "dco_b27_512"] and not (tmp_path / run.WARM_STATE).exists()


def test_a_stale_warm_state_is_cleared_before_the_codes(monkeypatch, tmp_path):
    (tmp_path / run.WARM_STATE).write_text(" time xdco.vring\n 4e-8 0.41\n")
    names = fake_ngspice(monkeypatch, op_fails=False)
    monkeypatch.setattr(run, "snapshot_run", lambda env, band, fine, folder, snapshot: ("op", "x.data"))
    monkeypatch.setattr(run, "code_lag", lambda env, band, fine, folder: 50e-12)
    monkeypatch.setattr(run, "snapshot_ic", lambda path: "")
    with pytest.raises(RuntimeError):
        # the made-up DCO runs at 6.67 GHz at every code, so the chord fails once the band is found
        run.find_codes(dict(ENV, SIGNOFF_DIR=str(tmp_path)), tmp_path)
    assert names and not any(name.endswith("_warm") for name in names)


# step-cap slices

def clock_file(path, frequency, stop=9.5e-9):
    import numpy as np

    t = np.arange(0, stop, 1 / (50 * frequency))
    path.write_text(" time v(clk_out)\n" + "".join(f" {x:.10e} {0.35 + 0.3 * np.sin(2 * np.pi * frequency * x):.10e}\n"
                                                   for x in t))


def test_step_error_takes_the_snapshot_run_at_the_same_code(monkeypatch, tmp_path):
    import numpy as np

    clock_file(tmp_path / "dco_b26_593.data", 7e9)
    runs = []

    def slice_run(env, band, fine, folder, tag, snapshot=None, method="trap", step_to=None, steps=50, lowest=None):
        runs.append((fine, steps))
        # the finer cap moves every edge by 0.1 ps, the one at 30 cycles by 0.3 ps more
        t = np.arange(0, 9.5e-9, 1 / (200 * 7e9))
        late = 0.1e-12 + 0.3e-12 * (np.abs(t - 30 / 7e9) < 0.25 / 7e9)
        (Path(folder) / f"dco_{tag}.data").write_text(" time v(clk_out)\n" + "".join(
            f" {x:.12e} {0.35 + 0.3 * np.sin(2 * np.pi * 7e9 * (x - shift)):.12e}\n" for x, shift in zip(t, late)))
        return "op", "", f"dco_{tag}.data"

    monkeypatch.setattr(run, "run_dco", slice_run)
    bound = run.step_error(ENV, 26, 592.6, tmp_path, 200, {(593, 50): ("op", "dco_b26_593.data")})
    assert runs == [(593, 200)]
    assert bound == pytest.approx(0.3e-12, rel=0.1)
    runs.clear()
    run.step_error(ENV, 26, 592.4, tmp_path, 200, {(593, 50): ("op", "dco_b26_593.data")})
    assert runs == [(592, 50), (592, 200)]
