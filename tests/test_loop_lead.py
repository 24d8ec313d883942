import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("loop_run", Path(__file__).resolve().parents[1] / "benches/loop/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_start_up_clock_then_the_reference_period():
    edges = run.reference_edges(40e-9, lead=5)
    assert np.allclose(np.diff(edges[:5]), 1.25e-9)
    assert edges[0] == pytest.approx(1.5e-9)
    assert np.allclose(np.diff(edges[4:]), 4e-9)
    assert run.reference_edges(40e-9, lead=0) == run.reference_edges(40e-9)


def test_start_up_clock_falls_half_way():
    edges = run.reference_edges(20e-9, lead=3)
    highs = run.high_times(edges)
    assert highs[:3] == pytest.approx([0.625e-9] * 3)
    assert highs[3:] == pytest.approx([2e-9] * (len(edges) - 3))
    # a run with a shift keeps the half period, as before
    shifted = run.reference_edges(40e-9, 4, -1.5e-9)
    assert run.high_times(shifted) == pytest.approx([2e-9] * len(shifted))


def counted(rising, stop, extra=()):
    t = np.linspace(0, stop, 80001)
    falls = np.array([edge + high for edge, high in zip(rising, run.high_times(rising))]) + 20e-12
    clocks = np.sort(np.concatenate([falls, extra]))
    count = np.array([np.sum(clocks <= time_at) for time_at in t])
    return {name: (t, ((count >> bit) & 1).astype(float)) for bit, name in zip(range(7, -1, -1), run.CLOCK_BITS)}


def test_check_clocks_through_the_start_up_clock():
    rising = run.reference_edges(40e-9, lead=5)
    run.check_clocks(counted(rising, 40e-9), rising, 40e-9)
    with pytest.raises(RuntimeError, match="2 clock edges"):
        run.check_clocks(counted(rising, 40e-9, [rising[2] + 0.3e-9]), rising, 40e-9)


def test_slow_start_moves_the_release_to_the_same_logic_clock():
    fast = run.reference_edges(20e-9, lead=5)
    released = fast[4] + 0.625e-9 + 69e-12
    slow, divider = run.slow_start(released, released + 2.3e-9, 5)
    assert slow == pytest.approx(20e-9 + 69e-12)
    assert divider - slow == pytest.approx(2.3e-9)
    assert run.slow_start(1e-9, 2e-9, 0) == (1e-9, 2e-9)


def test_aligned_reference_after_the_start_up_clock():
    fast = run.reference_edges(20e-9, lead=5)
    released = fast[4] + 0.625e-9 + 69e-12
    rising, first, stop = run.aligned_reference(released, released + 2.3e-9, 20e-12, 15e-12, 10, lead=5)
    assert first == 5
    assert rising[first] + 20e-12 == pytest.approx(released + 2.3e-9 - 15e-12)
    assert stop == pytest.approx(rising[first] + 40e-9)
    # a release inside the start-up clock would put start-up edges in the window
    with pytest.raises(RuntimeError, match="inside the start-up clock"):
        run.aligned_reference(fast[1] + 0.7e-9, fast[1] + 3e-9, 20e-12, 15e-12, 10, lead=5)
