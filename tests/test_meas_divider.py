import numpy as np
import pytest

from meas import divider

LEVEL = 0.35


def wave(edges_high, duration, step=1e-12, edge=10e-12):
    """A 0.7 V signal that is high inside each (rise, fall) pair, with linear edges centred on the given times."""
    t = np.arange(0, duration, step)
    v = np.zeros_like(t)
    for rise, fall in edges_high:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((t - fall) / edge + 0.5, 0, 1)
        v += 0.7 * (up - down)
    return t, v


def clock(period, duration, start=0.1e-9):
    rises = np.arange(start, duration - period, period)
    return rises, [(r, r + period / 2) for r in rises]


def counter(n, steps):
    """Ideal swallow counter from its sync state: (h, mc) after each pout edge."""
    b, a = divider.split_code(n)
    d, h, swallow = 0, 0, 0
    states = []
    for _ in range(steps):
        end = d == 1
        load = d <= 1 and not (end and h and b & 1)
        if end and not h:
            swallow = a
        elif swallow:
            swallow -= 1
        d = b // 2 if load else d - 1
        h ^= end
        states.append((h, swallow > 0))
    return states


def divider_waves(tmp_path, n, release=2.03e-9, tin=1 / 7e9, duration=40e-9, drop=None, delay=20e-12, skew=0.0,
                  uncounted=None):
    """Clock, pout, sync, mc, div and divb of an ideal divider released at release.

    uncounted: a pout edge this long after the release (negative: before) that the counter does not see,
    the counted edges following it every four input cycles.
    """
    clk_rises, clk_pairs = clock(tin, duration)
    pout, div_rises, div_falls, mode = [], [], [], []
    if uncounted is None:
        index = int(np.searchsorted(clk_rises, release)) + 2
    else:
        start = release + uncounted
        clk_rises = np.sort(np.concatenate([clk_rises[clk_rises < start - tin / 2],
                                            start + tin * np.arange(0, (duration - start) / tin - 1)]))
        clk_pairs = [(r, r + tin / 2) for r in clk_rises]
        index = int(np.searchsorted(clk_rises, start))
        pout.append((start, start + 2 * tin))
        index += 4
    level = 0
    for h, mc in counter(n, 200):
        if index >= len(clk_rises):
            break
        edge = clk_rises[index]
        pout.append((edge, edge + 2 * tin))
        if h != level:
            (div_rises if h else div_falls).append(edge + delay)
        level = h
        if mc:
            mode.append((edge + delay, edge + delay + 4.5 * tin))
        index += 5 if mc else 4
    high = list(zip(div_rises, div_falls))
    if drop is not None:
        high.pop(drop)
    low = list(zip([0.0] + [fall for _, fall in high], [rise for rise, _ in high] + [duration + 1e-9]))
    low = [(start + skew, stop + skew) for start, stop in low]
    columns = [wave(clk_pairs, duration), wave(pout, duration), wave([(0.0, release)], duration),
               wave(mode, duration), wave(high, duration), wave(low, duration)]
    path = tmp_path / f"divider_{n}.txt"
    table = np.column_stack([columns[0][0]] + [v for _, v in columns])
    np.savetxt(path, table, header="time clk pout sync mc div divb", comments="")
    return path


def test_split_code():
    assert divider.split_code(27) == (6, 3)
    assert divider.split_code(28) == (7, 0)
    with pytest.raises(ValueError):
        divider.split_code(15)


def test_cycles_per_period_counts_each_period():
    clock_edges = np.arange(0, 100) * 1.0
    assert list(divider.cycles_per_period(clock_edges, [10.5, 38.5, 55.5])) == [28, 17]


def test_cycles_per_period_needs_two_div_edges():
    with pytest.raises(ValueError):
        divider.cycles_per_period(np.arange(10.0), [3.5])
    with pytest.raises(ValueError):
        divider.cycles_per_period([], [1.0, 2.0])


def test_duty_cycles_keep_order_of_edges():
    assert np.allclose(divider.duty_cycles([0.0, 10.0, 20.0], [4.0, 16.0]), [0.4, 0.6])
    with pytest.raises(ValueError):
        divider.duty_cycles([0.0, 10.0], [])


def test_high_cycles_sampled_mid_cycle():
    clock_edges = np.arange(0, 20) * 1.0
    t = np.linspace(0, 20, 2001)
    mode = np.where((t > 2.1) & (t < 5.1), 0.7, 0.0)  # high through cycles 2, 3 and 4
    assert list(divider.high_cycles_per_period(clock_edges, t, mode, LEVEL, [2.0, 9.0, 16.0])) == [3, 0]


def test_delays_after_last_clock_edge():
    assert np.allclose(divider.delays_after([0.0, 1.0, 2.0], [1.25, 0.5]), [0.25, 0.5])
    with pytest.raises(ValueError):
        divider.delays_after([1.0], [0.5])


def test_skews_sign_and_partner():
    assert np.allclose(divider.skews([1.0, 2.0], [1.0 - 3e-12, 2.0 + 5e-12]), [3e-12, -5e-12])
    with pytest.raises(ValueError):
        divider.skews([1.0], [1.0 + 1e-9])


def test_worst_keeps_sign_in_both_orders():
    assert divider.worst([1.0, -3.0]) == -3.0
    assert divider.worst([-3.0, 1.0]) == -3.0
    assert divider.worst([3.0, -1.0]) == 3.0


@pytest.mark.parametrize("n, duty", [(28, 12 / 28), (27, 15 / 27), (16, 8 / 16), (17, 9 / 17)])
def test_ideal_divider_has_no_errors(tmp_path, n, duty):
    path = divider_waves(tmp_path, n)
    result = divider.divider_case(path, n, LEVEL)
    assert result["errors"] == 0
    assert result["sync_errors"] == 0
    assert result["periods"] >= 5
    assert result["duty_min_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert result["duty_max_pct"] == pytest.approx(100 * duty, abs=0.5)


@pytest.mark.parametrize("offset", [2e-12, 8e-12])
def test_pout_edge_at_release_may_go_uncounted(tmp_path, offset):
    path = divider_waves(tmp_path, 28, uncounted=offset)
    result = divider.divider_case(path, 28, LEVEL)
    assert result["sync_errors"] == 0
    assert result["errors"] == 0


@pytest.mark.parametrize("offset", [30e-12, 100e-12])
def test_uncounted_pout_edge_away_from_release_is_a_sync_error(tmp_path, offset):
    path = divider_waves(tmp_path, 28, uncounted=offset)
    result = divider.divider_case(path, 28, LEVEL)
    assert result["sync_errors"] == 1
    assert result["errors"] == 1


def test_sync_count_ok_in_both_directions():
    edges = np.array([1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9])
    assert divider.sync_count_ok(edges, 0.5e-9, 3.5e-9, 3)
    assert not divider.sync_count_ok(edges, 0.5e-9, 3.5e-9, 2)
    assert divider.sync_count_ok(edges, 0.995e-9, 3.5e-9, 3)
    assert divider.sync_count_ok(edges, 0.995e-9, 3.5e-9, 2)
    assert not divider.sync_count_ok(edges, 0.995e-9, 3.5e-9, 4)
    assert divider.sync_count_ok(edges, 1.005e-9, 3.5e-9, 3)
    assert divider.sync_count_ok(edges, 1.005e-9, 3.5e-9, 2)
    assert not divider.sync_count_ok(edges, 1.005e-9, 3.5e-9, 1)
    with pytest.raises(ValueError):
        divider.sync_count_ok([], 0.5e-9, 3.5e-9, 3)


def test_wrong_ratio_counts_every_period(tmp_path):
    path = divider_waves(tmp_path, 28)
    periods = divider.divider_case(path, 28, LEVEL)["periods"]
    wrong = divider.divider_case(path, 32, LEVEL)
    assert wrong["errors"] >= periods


def test_missing_div_edge_is_an_error(tmp_path):
    path = divider_waves(tmp_path, 16, drop=3)
    assert divider.divider_case(path, 16, LEVEL)["errors"] >= 1


def test_skew_of_divb_is_measured(tmp_path):
    path = divider_waves(tmp_path, 16, skew=6e-12)
    assert divider.divider_case(path, 16, LEVEL)["skew_ps"] == pytest.approx(-6.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        divider.divider_case(tmp_path / "divider_28.txt", 28, LEVEL)
    assert divider.main(["divider", "28", "--folder", str(tmp_path), "--vdd", "0.7"]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "divider_28.txt").write_text("time clk\n1 2 3\nnot numbers here\n")
    assert divider.main(["divider", "28", "--folder", str(tmp_path), "--vdd", "0.7"]) == 1


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = divider_waves(tmp_path, 16)
    assert path.exists()
    assert divider.main(["divider", "16", "--folder", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    divider_waves(tmp_path, 17)
    assert divider.main(["divider", "17", "--folder", str(tmp_path), "--vdd", "0.7"]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "sync_errors = 0" in out


def test_mode_edges_ignore_start_up():
    t = np.linspace(0, 10, 1001)
    v = np.where((t < 0.5) | ((t > 4) & (t < 6)), 0.7, 0.0)
    assert np.allclose(divider.mode_edges(t, v, LEVEL, 2.0), [4.0, 6.0], atol=0.02)
    with pytest.raises(ValueError):
        divider.mode_edges(t, v, LEVEL, 7.0)


def test_hold_drift_finds_the_worst_output():
    t = np.linspace(0, 10e-9, 1001)
    waves = {"div": (t, np.full_like(t, 0.02)), "divb": (t, np.full_like(t, 0.65)), "mc": (t, np.zeros_like(t))}
    assert divider.hold_drift(waves, 0.7, 1e-9, 5e-9) == pytest.approx(0.05)
    waves["mc"] = (t, np.where(t > 6e-9, 0.7, 0.0))
    assert divider.hold_drift(waves, 0.7, 1e-9, 5e-9) == pytest.approx(0.05)
    assert divider.hold_drift(waves, 0.7, 1e-9, 7e-9) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        divider.hold_drift(waves, 0.7, 5e-9, 1e-9)
