import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "tests/cases/model_fit_tt.json"
REFERENCE = 250e6
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


# surface

def test_segment_frequency_known_answer():
    edges = 1e-9 + np.arange(12) / 6.25e9
    assert model.segment_frequency(edges, 1.05e-9, 3) == pytest.approx(6.25e9, rel=1e-9)


def test_segment_frequency_takes_the_edges_after_start():
    edges = np.concatenate([np.arange(5) / 4e9, 2e-9 + np.arange(6) / 5e9])
    assert model.segment_frequency(edges, 1.9e-9, 3) == pytest.approx(5e9, rel=1e-9)


def test_segment_frequency_unsettled_fails():
    edges = np.cumsum([1.6e-10, 1.6e-10, 1.7e-10, 1.8e-10, 1.9e-10])
    with pytest.raises(ValueError, match="settled"):
        model.segment_frequency(edges, 0.0, 3)


def test_segment_frequency_too_few_edges_fails():
    with pytest.raises(ValueError, match="needed"):
        model.segment_frequency([1e-9, 1.2e-9, 1.4e-9], 0.5e-9, 3)


def test_segment_frequency_within_its_segment():
    # edges 1.05, 1.21, 1.37, 1.53 ns after a start at 1.0 ns: the third period ends at 1.53 ns
    edges = 1.05e-9 + np.arange(8) * 0.16e-9
    assert model.segment_frequency(edges, 1.0e-9, 3, end=1.54e-9) == pytest.approx(6.25e9, rel=1e-9)
    with pytest.raises(ValueError, match="end after"):
        model.segment_frequency(edges, 1.0e-9, 3, end=1.52e-9)


# detector

def test_detector_decision_and_resolve():
    run = model.detector_result(4.3e-9, 4.298e-9, 0.7, 0.0, 4.35e-9, 0.7)
    assert run["early"] and run["lead"] == pytest.approx(2e-12)
    assert run["resolve"] == pytest.approx(50e-12)


def test_detector_late_and_no_move():
    run = model.detector_result(4.3e-9, 4.302e-9, 0.0, 0.7, None, 0.7)
    assert not run["early"] and run["lead"] == pytest.approx(-2e-12)
    assert run["resolve"] is None


@pytest.mark.parametrize("levels", [(0.35, 0.35), (0.7, 0.7), (0.0, 0.0)])
def test_detector_undecided_fails(levels):
    with pytest.raises(ValueError, match="decided nothing"):
        model.detector_result(4.3e-9, 4.298e-9, *levels, 4.35e-9, 0.7)


# lag

def lag_edges(step, delay, tau, before, after, stop):
    """Rising edges of the phase model, found on a fine time grid."""
    t = np.linspace(0, stop, 400001)
    phase = np.where(t < step, before * (t - step), model.lag_phase(t, step, delay, tau, before, after))
    cycles = np.floor(phase - phase[0])
    index = np.nonzero(np.diff(cycles) > 0)[0]
    return t[index + 1]


def test_lag_known_answer():
    edges = lag_edges(2.5e-9, 40e-12, 150e-12, 6.0e9, 6.5e9, 6e-9)
    delay, tau = model.fit_lag(edges, 2.5e-9)
    assert delay == pytest.approx(40e-12, abs=12e-12)
    assert tau == pytest.approx(150e-12, rel=0.15)


def test_lag_tells_slow_from_fast():
    fast = model.fit_lag(lag_edges(2.5e-9, 20e-12, 60e-12, 6.0e9, 6.5e9, 6e-9), 2.5e-9)[1]
    slow = model.fit_lag(lag_edges(2.5e-9, 20e-12, 300e-12, 6.0e9, 6.5e9, 7e-9), 2.5e-9)[1]
    assert slow > 3 * fast


def test_lag_dead_step_fails():
    edges = np.arange(40) / 6e9
    with pytest.raises(ValueError, match="moved"):
        model.fit_lag(edges, 2e-9)


def test_lag_too_few_edges_fails():
    with pytest.raises(ValueError):
        model.fit_lag([1e-9, 2e-9, 3e-9], 2e-9)


# start-up

def test_start_known_answer():
    tau, enable, final = 2e-9, 0.2e-9, 6e9
    t = np.linspace(enable, 40e-9, 2000001)
    phase = final * ((t - enable) - tau * (1 - np.exp(-(t - enable) / tau)))
    edges = t[1:][np.diff(np.floor(phase)) > 0]
    assert model.fit_start(edges, enable) == pytest.approx(tau, rel=0.05)


def test_start_unsettled_fails():
    edges = np.cumsum(np.linspace(200e-12, 150e-12, 60))
    with pytest.raises(ValueError, match="settled"):
        model.fit_start(edges, 0.0)


# divider

def divider_case(ratio=28, extra=1, pout_delay=40e-12, div_delay=30e-12):
    period = 4e-9 / ratio
    clock = np.arange(200) * period + 0.1e-9
    low_half = (ratio // 4) // 2
    release = clock[10] + 0.3 * period
    # A = 0: every pout period is four clock cycles
    start = 11
    pout = clock[start::4] + pout_delay
    first = start + 4 * (low_half + extra - 1)
    rises = np.array([clock[first + k * ratio] for k in range(4)]) + pout_delay + div_delay
    falls = rises + 0.45 * 4e-9
    return clock, pout, release, rises, falls, ratio


def test_divider_known_answer():
    clock, pout, release, rises, falls, ratio = divider_case()
    found = model.fit_divider(clock, pout, release, rises, falls, ratio)
    assert found["sync_extra_edges"] == 1
    assert found["pout_delay_ps"] == pytest.approx(40, abs=0.01)
    assert found["div_delay_ps"] == pytest.approx(70, abs=0.01)
    assert found["divider_duty_pct"] == pytest.approx(45, abs=0.01)


def test_divider_counting_n_minus_1_fails():
    clock, pout, release, rises, falls, ratio = divider_case()
    with pytest.raises(ValueError, match="clock cycles"):
        model.fit_divider(clock, pout, release, rises, falls, ratio + 1)


def test_divider_late_release_fails():
    clock, pout, release, rises, falls, ratio = divider_case(extra=3)
    with pytest.raises(ValueError, match="pout edges"):
        model.fit_divider(clock, pout, release, rises, falls, ratio)


# fit file

def fit_example():
    fit = {"corner": "tt", "fine_codes": [0, 512, 1023],
           "surface_hz": {str(band): [4e9 + band * 1e8, 4.1e9 + band * 1e8, 4.2e9 + band * 1e8] for band in range(32)}}
    fit.update({key: 1.0 for key in model.FIT_KEYS})
    return fit


def test_fit_text_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit_example()))
    text = model.fit_text(model.read_fit(path))
    assert "band 31 7.100000000e+09 7.200000000e+09 7.300000000e+09" in text
    assert "detector_resolve_ps 1" in text.splitlines()


def test_fit_falling_band_fails():
    fit = fit_example()
    fit["surface_hz"]["7"] = [5e9, 4.9e9, 5.1e9]
    with pytest.raises(ValueError, match="band 7"):
        model.fit_text(fit)


def test_fit_missing_key_fails():
    fit = fit_example()
    del fit["fine_tau_ps"]
    with pytest.raises(ValueError, match="fine_tau_ps"):
        model.check_fit(fit)


def test_fit_missing_band_fails():
    fit = fit_example()
    del fit["surface_hz"]["31"]
    with pytest.raises(ValueError):
        model.check_fit(fit)


# results

def result(case, **pairs):
    words = " ".join(f"{key}={value}" for key, value in pairs.items())
    return f"result case={case} {words}\nmodel_errors = 0\n"


def cold_text(times):
    return "".join(result("cold", ratio=ratio, ns=times.get(ratio, 900.0), held=1) for ratio in model.RATIOS)


def test_coldstart_worst_both_orders():
    assert model.coldstart_worst(model.parse_results(cold_text({17: 1500.0, 27: 1400.0}))[0]) == (1500.0, 17)
    assert model.coldstart_worst(model.parse_results(cold_text({17: 1400.0, 27: 1500.0}))[0]) == (1500.0, 27)


def test_coldstart_missing_ratio_fails():
    text = "".join(result("cold", ratio=ratio, ns=900.0, held=1) for ratio in model.RATIOS if ratio != 21)
    with pytest.raises(ValueError, match="21"):
        model.coldstart_worst(model.parse_results(text)[0])


def test_coldstart_never_locked_is_a_case_error():
    text = cold_text({}).replace("ratio=19 ns=900.0", "ratio=19 ns=none")
    with pytest.raises(model.CaseError, match="19"):
        model.coldstart_worst(model.parse_results(text)[0])


def test_coldstart_lock_not_held_is_a_case_error():
    text = cold_text({}).replace("ratio=19 ns=900.0 held=1", "ratio=19 ns=900.0 held=0")
    with pytest.raises(model.CaseError, match="did not hold"):
        model.coldstart_worst(model.parse_results(text)[0])


def relock_text(times):
    return "".join(result("relock", **{"from": start, "to": end, "kcal_offset": 0, "ns": times.get((start, end), 200.0),
                                       "held": 1}) for start, end in model.STEPS)


def test_relock_worst_both_orders():
    one = model.relock_worst(model.parse_results(relock_text({(16, 17): 300.0, (28, 27): 250.0}))[0])
    two = model.relock_worst(model.parse_results(relock_text({(16, 17): 250.0, (28, 27): 300.0}))[0])
    assert one == (300.0, 16, 17)
    assert two == (300.0, 28, 27)


def test_relock_ignores_kcal_cases_and_needs_every_step():
    text = relock_text({}) + result("relock", **{"from": 16, "to": 17, "kcal_offset": 3, "ns": 999.0, "held": 1})
    assert model.relock_worst(model.parse_results(text)[0]) == (200.0, 16, 17)
    with pytest.raises(ValueError, match="no step"):
        model.relock_worst(model.parse_results(relock_text({}).split("result case=relock from=22 to=21")[0])[0])


def walk_text(start, times=None, jumps=(), outside=(), held=True):
    lines = []
    for before, after in model.walk_steps(start):
        time = (times or {}).get((before, after), 300.0)
        within = 0 if (before, after) in outside else 1
        jumped = 1 if (before, after) in jumps else 0
        lines.append(f"step from={before} to={after} ns={time} held={int(held)} within={within} jumped={jumped} "
                     f"band_before=4 band_after=4 resume_gear=2 up_shifts=0 lol=0\n")
    return "".join(lines) + result("walk", ratio=start, gap=75, steps=24)


def test_walk_steps_go_to_the_far_end_and_back():
    up = model.walk_steps(16)
    assert len(up) == 24 and up[0] == (16, 17) and up[11] == (27, 28) and up[12] == (28, 27) and up[-1] == (17, 16)
    down = model.walk_steps(28)
    assert down[0] == (28, 27) and down[12] == (16, 17) and down[-1] == (27, 28)
    with pytest.raises(ValueError):
        model.walk_steps(29)


def test_walk_worst_known_answer_in_both_orders():
    one = {16: model.parse_steps(walk_text(16, {(26, 27): 568.0})),
           28: model.parse_steps(walk_text(28, {(24, 23): 492.0}))}
    two = {16: model.parse_steps(walk_text(16, {(26, 27): 492.0})),
           28: model.parse_steps(walk_text(28, {(24, 23): 568.0}))}
    assert model.walk_worst(one) == (568.0, 26, 27, 48)
    assert model.walk_worst(two) == (568.0, 24, 23, 48)


def test_walk_judges_steps_within_a_band_and_steps_taken_without_a_jump():
    # a jump out of the band is not judged; a step that the fit puts outside the band but the logic takes
    # in the band is
    text = walk_text(16, {(20, 21): 1900.0, (21, 22): 1800.0, (22, 23): 400.0}, jumps=[(20, 21), (22, 23)],
                     outside=[(20, 21), (21, 22)])
    assert model.walk_worst({16: model.parse_steps(text)}) == (1800.0, 21, 22, 23)


def test_walk_step_never_locked_or_not_held_is_a_case_error():
    text = walk_text(16).replace("from=19 to=20 ns=300.0", "from=19 to=20 ns=none")
    with pytest.raises(model.CaseError, match="19 to 20"):
        model.walk_worst({16: model.parse_steps(text)})
    with pytest.raises(model.CaseError, match="did not hold"):
        model.walk_worst({16: model.parse_steps(walk_text(16, held=False))})


def test_walk_that_stops_or_strays_is_a_case_error():
    lines = walk_text(16).splitlines(keepends=True)
    with pytest.raises(model.CaseError, match="11 of 24"):
        model.walk_worst({16: model.parse_steps("".join(lines[:11]))})
    strayed = walk_text(16).replace("from=23 to=24", "from=23 to=25")
    with pytest.raises(model.CaseError, match="step 8"):
        model.walk_worst({16: model.parse_steps(strayed)})


@pytest.mark.parametrize("text", [walk_text(16).replace("within=1", "within=", 1),
                                  walk_text(16).replace(" jumped=0", "", 1),
                                  walk_text(16).replace("from=16 ", "from=x ", 1)])
def test_walk_garbled_fails(text):
    with pytest.raises(ValueError):
        model.walk_worst({16: model.parse_steps(text)})


def test_walk_missing_fails():
    with pytest.raises(ValueError, match="no walk"):
        model.walk_worst({})


# lock misses over every case

def all_cases(cold=None, relock=None, walks=None):
    results = model.parse_results(cold_text(cold or {}) + relock_text(relock or {}))[0]
    walks = walks or {start: model.parse_steps(walk_text(start)) for start in (16, 28)}
    return results, walks


def test_lock_misses_none_when_every_case_meets_its_limit():
    assert model.lock_misses(*all_cases({17: 1999.0}, {(16, 17): 500.0})) == []


def test_lock_misses_count_each_case_over_its_limit():
    misses = model.lock_misses(*all_cases({17: 2001.0}, {(16, 17): 501.0, (28, 27): 1840.0}))
    assert len(misses) == 3
    assert any("cold start at N = 17" in miss for miss in misses)
    assert any("step 28 to 27: 1840 ns" in miss for miss in misses)
    # the relock limit is not the cold start's: a step of 1999 ns misses
    assert len(model.lock_misses(*all_cases(relock={(20, 21): 1999.0}))) == 1


def test_lock_misses_judge_walk_steps_within_a_band_by_time_and_every_step_by_lock():
    walks = {16: model.parse_steps(walk_text(16, {(20, 21): 1900.0, (21, 22): 640.0}, jumps=[(20, 21)],
                                             outside=[(20, 21)])),
             28: model.parse_steps(walk_text(28))}
    misses = model.lock_misses(*all_cases(walks=walks))
    # the jump out of the band has no time limit; the step within it does
    assert misses == ["walk from 16, step 21 to 22: 640 ns, over 500"]
    never = walk_text(28, jumps=[(20, 19)], outside=[(20, 19)]).replace("from=20 to=19 ns=300.0", "from=20 to=19 ns=none")
    misses = model.lock_misses(*all_cases(walks={16: model.parse_steps(walk_text(16)), 28: model.parse_steps(never)}))
    assert len(misses) == 1 and "20 to 19" in misses[0] and "never locked" in misses[0]


def test_lock_misses_count_the_steps_of_a_stopped_walk():
    lines = walk_text(16).splitlines(keepends=True)
    stopped = "".join(lines[:8]).replace("from=23 to=24 ns=300.0", "from=23 to=24 ns=none")
    walks = {16: model.parse_steps(stopped), 28: model.parse_steps(walk_text(28))}
    misses = model.lock_misses(*all_cases(walks=walks))
    assert len(misses) == 1 + 16
    assert sum("not taken" in miss for miss in misses) == 16


def test_lock_misses_count_cases_never_locked_or_not_held():
    results, walks = all_cases()
    text = cold_text({}).replace("ratio=19 ns=900.0 held=1", "ratio=19 ns=none held=0") + relock_text({}).replace(
        "from=22 to=21 kcal_offset=0 ns=200.0 held=1", "from=22 to=21 kcal_offset=0 ns=200.0 held=0")
    misses = model.lock_misses(model.parse_results(text)[0], walks)
    assert len(misses) == 2 and "N = 19" in misses[0] and "did not hold" in misses[1]


def test_lock_misses_of_incomplete_or_garbled_input_fail():
    results, walks = all_cases()
    with pytest.raises(ValueError, match="cold starts"):
        model.lock_misses([r for r in results if not (r["case"] == "cold" and r["ratio"] == "21")], walks)
    with pytest.raises(ValueError, match="one-ratio steps"):
        model.lock_misses([r for r in results if not (r["case"] == "relock" and r["from"] == "21")], walks)
    with pytest.raises(ValueError, match="twice"):
        model.lock_misses(results + results[:1], walks)
    with pytest.raises(ValueError, match="walks from"):
        model.lock_misses(results, {16: walks[16]})
    strayed = {16: model.parse_steps(walk_text(16).replace("from=23 to=24", "from=23 to=25")), 28: walks[28]}
    with pytest.raises(ValueError, match="strays"):
        model.lock_misses(results, strayed)
    garbled = {16: model.parse_steps(walk_text(16).replace(" jumped=0", "", 1)), 28: walks[28]}
    with pytest.raises(ValueError, match="flags"):
        model.lock_misses(results, garbled)


def test_wrong_locks_known_answer():
    rows = [(3.0, 5, 1, 0), (2.0, 5, 1, 1), (-7.5, 5, 0, 1), (900.0, 2, 1, 0), (1.0, 5, 1, 1), (-2.0, 5, 0, 1)]
    assert model.wrong_locks(rows, hold=4, grace=2) == (2, 0, 0)


def test_wrong_locks_see_a_slip_after_the_rise_within_hold_only():
    slip = [(1.0, 5, 1, 0), (2.0, 4, 1, 1), (600.0, 4, 1, 1), (1500.0, 4, 1, 1), (2000.0, 4, 1, 0)]
    assert model.wrong_locks(slip, hold=4, grace=8) == (1, 1, 0)
    assert model.wrong_locks(slip, hold=2, grace=8) == (1, 0, 0)
    negative = [(0.0, 5, 1, 0), (-5.0, 4, 0, 1), (-1200.0, 4, 0, 1)]
    assert model.wrong_locks(negative, hold=4, grace=8) == (1, 1, 0)


def test_wrong_locks_count_each_rise_in_either_order():
    rows = [(0.0, 5, 1, 0), (1.0, 5, 1, 1), (3.0, 4, 1, 0), (3.0, 5, 0, 1), (1999.0, 5, 0, 1)]
    assert model.wrong_locks(rows, hold=2, grace=8) == (2, 1, 0)
    assert model.wrong_locks(rows[::-1], hold=2, grace=8) == (1, 0, 0)


def test_wrong_locks_leave_out_what_follows_a_drop():
    rows = [(0.0, 5, 1, 0), (1.0, 5, 1, 1), (2000.0, 0, 1, 0), (-1800.0, 0, 0, 0)]
    assert model.wrong_locks(rows, hold=4, grace=1) == (1, 0, 0)


def test_wrong_locks_see_a_lock_held_through_slips():
    # locked from the start, the phase runs off and lock stays: held off frequency once, however long
    held = [(1.0, 5, 1, 1)] + [(float(min(2000, 100 * k)), 4, 1, 1) for k in range(1, 40)]
    assert model.wrong_locks(held, grace=8) == (0, 0, 1)
    # the same run that drops lock within the grace is no held lock
    dropped = held[:14] + [(2000.0, 0, 1, 0)] * 26
    assert model.wrong_locks(dropped, grace=8) == (0, 0, 0)
    assert model.wrong_locks(dropped, grace=2) == (0, 0, 1)


def test_wrong_locks_a_trace_that_starts_locked_counts_no_rise():
    assert model.wrong_locks([(1.0, 5, 1, 1), (1900.0, 4, 1, 1)], grace=4) == (0, 0, 0)


@pytest.mark.parametrize("rows", [[], [(1.0, 5, 1)], [(float("nan"), 5, 1, 1)], [(1.0, 5, 1, 2)],
                                  [(2500.0, 5, 1, 1)]])
def test_wrong_locks_garbled_fails(rows):
    with pytest.raises(ValueError):
        model.wrong_locks(rows)


def test_results_model_errors_summed():
    text = result("cold", ratio=16, ns=1.0, held=1) + result("cold", ratio=17, ns=1.0, held=1).replace("= 0", "= 2")
    assert model.parse_results(text)[1] == 2


@pytest.mark.parametrize("text", ["result case=cold ratio=16 ns\nmodel_errors = 0\n",
                                  "result ratio=16 ns=1\nmodel_errors = 0\n",
                                  "result case=cold ratio=16 ns=1 held=1\n",
                                  "result case=cold ratio=16 ns=1 held=1\nmodel_errors = two\n"])
def test_results_garbled_fails(text):
    with pytest.raises(ValueError):
        model.parse_results(text)


def test_garbled_time_fails():
    text = cold_text({}).replace("ratio=19 ns=900.0", "ratio=19 ns=9x0")
    with pytest.raises(ValueError, match="garbled"):
        model.coldstart_worst(model.parse_results(text)[0])


# broken designs that the model bench must catch: each plants one deliberate test bug in a copy of the models or
# the logic and runs a cold start around the committed typical fit


def ratio_inside(fit):
    """The middle ratio whose frequency the fitted surface holds."""
    inside = [ratio for ratio in model.RATIOS
              if any(values[0] * 1.02 < ratio * REFERENCE < values[2] * 0.98 for values in fit["surface_hz"].values())]
    assert inside, "the committed fit reaches no ratio"
    return inside[len(inside) // 2]


def cold_start(tmp_path, planted=None):
    """Result of one cold start; planted = (file, pattern, replacement) applied once to a copy."""
    for folder in ("model", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if planted:
        path, old, new = planted
        text = (tmp_path / path).read_text()
        changed, count = re.subn(old, lambda match: new, text)
        assert count == 1, f"the planted bug no longer applies to {path}"
        (tmp_path / path).write_text("// deliberate test bug, planted by tests/test_meas_model.py\n" + changed)
    fit = model.read_fit(FIT)
    (tmp_path / "fit.txt").write_text(model.fit_text(fit))
    vvp = tmp_path / "bench.vvp"
    sources = sorted(str(p) for p in (tmp_path / "rtl").glob("*.sv")) + [
        str(tmp_path / "model" / name) for name in ("dco_model.sv", "divider_model.sv", "detector_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Wno-sensitivity-entire-vector", "-s", "model_bench",
                    "-I", str(tmp_path / "model"), "-o", str(vvp), *sources, str(ROOT / "benches/model/model_bench.sv")],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={tmp_path / 'fit.txt'}", "+case=cold",
                           f"+ratio={ratio_inside(fit)}"], capture_output=True, text=True, timeout=120)
    results, errors = model.parse_results(done.stdout)
    return results[0], errors


def trusted(result):
    return result["ns"] != "none" and result["held"] == "1"


@needs_icarus
def test_unbroken_design_locks(tmp_path):
    result, errors = cold_start(tmp_path)
    assert trusted(result) and errors == 0


@needs_icarus
def test_reversed_detector_sign_never_locks(tmp_path):
    result, _ = cold_start(tmp_path, ("model/detector_model.sv", r"early = decision;", "early = !decision;"))
    assert not trusted(result)


@needs_icarus
def test_dead_fine_path_never_locks(tmp_path):
    result, _ = cold_start(tmp_path, ("model/dco_model.sv", r"code_frequency\(band_landed, 64 \* units \+ fine_landed\[5:0\]\)",
                                      "code_frequency(band_landed, 512)"))
    assert not trusted(result)


@needs_icarus
def test_divider_counting_n_minus_1_is_not_trusted(tmp_path):
    result, _ = cold_start(tmp_path, ("model/divider_model.sv", r"target = target \+ \(mc \? 5\.0 : 4\.0\);",
                                      "target = target + (mc ? 5.0 : 4.0) - (h && d == b[3:1] ? 1.0 : 0.0);"))
    assert not trusted(result)


@needs_icarus
def test_loop_that_never_locks_gives_no_time(tmp_path):
    result, _ = cold_start(tmp_path, ("rtl/lock_detect.sv", r"assign lock\s*=[^;]*;", "assign lock = 1'b0;"))
    assert result["ns"] == "none"


DCO_PROBE = r"""
`timescale 1ps/1fs
module probe;
    logic        en = 1'b0;
    logic [4:0]  band = '0;
    logic [14:0] thermometer = '0;
    logic [5:0]  binary = '0;
    real         target = 1.0e12;
    logic        reached;
    real         f;
    int          errors;
    dco_model dut (.dco_en(en), .band(band), .fine_t(thermometer), .fine_b(binary), .target(target),
                   .reached(reached), .frequency(f), .errors(errors));
    task automatic show(input int code);
        thermometer = 15'h7fff >> (15 - code / 64);
        binary      = code % 64;
        #1000;
        $display("code %0d %0.6f", code, f);
    endtask
    initial begin
        #1 en = 1'b1;
        band = 5'd24;
        #100000;
        show(0); show(512); show(1023); show(703); show(704); show(705); show(767); show(768);
        $finish;
    end
endmodule
"""


def dco_codes(tmp_path, carry_step):
    """{fine code: frequency} of the DCO model at band 24 with the tt fit and carry_step as its carry step."""
    fit = model.read_fit(FIT)
    fit["carry_step_lsb"] = carry_step
    (tmp_path / "fit.txt").write_text(model.fit_text(fit))
    (tmp_path / "probe.sv").write_text(DCO_PROBE)
    vvp = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "probe", "-I", str(ROOT / "model"), "-o", str(vvp),
                    str(ROOT / "model/dco_model.sv"), str(tmp_path / "probe.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+fit={tmp_path / 'fit.txt'}"], capture_output=True, text=True,
                          timeout=60)
    found = {int(words[1]): float(words[2]) for words in (line.split() for line in done.stdout.splitlines())
             if words[:1] == ["code"]}
    return found, fit["surface_hz"]["24"]


@needs_icarus
@pytest.mark.parametrize("carry_step", [-1.5, 0.8])
def test_dco_model_folds_every_carry_by_the_fitted_step(tmp_path, carry_step):
    found, surface = dco_codes(tmp_path, carry_step)
    assert (found[704] - found[703]) / (found[705] - found[704]) == pytest.approx(carry_step, abs=0.02)
    # a carry falls or rises with the sign of the fit, at every carry
    assert (found[768] - found[767] < 0) == (carry_step < 0)
    # the fitted points stay where they were measured
    for code, value in zip((0, 512, 1023), surface):
        assert found[code] == pytest.approx(value, rel=1e-9)


@needs_icarus
def test_dco_model_with_a_unit_carry_step_is_the_plain_quadratic(tmp_path):
    found, surface = dco_codes(tmp_path, 1.0)
    quadratic = np.polyfit((0, 512, 1023), surface, 2)
    for code in (703, 704, 705, 767, 768):
        assert found[code] == pytest.approx(np.polyval(quadratic, code), rel=1e-9)
