import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError  # noqa: E402
from model import vmon  # noqa: E402

VDD = 0.7
T_REF = 4e-9


@pytest.fixture(scope="module")
def waves(tmp_path_factory, run_deck):
    return run_deck("vmon_waves", tmp_path_factory.mktemp("vmon_waves"))


def synthetic(threshold_up, threshold_down, above, rate=1e-3, periods=40, points=200):
    """Clock, a vctrl ramp up then down, and an output that flips after the falling edge where vctrl passes a threshold."""
    edges = 2e-9 + T_REF * np.arange(periods)
    falls = edges + T_REF / 2
    time = np.linspace(0, edges[-1] + T_REF, periods * points + 1)
    clk = np.where(((time - 2e-9) % T_REF) < T_REF / 2, VDD, 0.0)
    clk[time < 2e-9] = 0.0
    turn = edges[periods // 2]
    vctrl = 0.40 + rate * (turn - np.abs(time - turn) - edges[0]) / T_REF
    out = np.zeros_like(time)
    for fall, level in zip(falls, np.interp(falls, time, vctrl)):
        limit = threshold_up if fall < turn else threshold_down
        out[time > fall + 50e-12] = VDD if (level > limit) == above else 0.0
    return time, vctrl, clk, out


# THRESHOLDS

def test_thresholds_from_a_ramp_with_known_answer():
    time, vctrl, clk, out = synthetic(0.4093, 0.4071, above=True)
    levels, states = vmon.decisions(time, vctrl, clk, out, VDD)
    found = vmon.thresholds(levels, states, above=True)
    # Samples are 1 mV apart, so each threshold is found to within half a millivolt
    assert found["up"] == pytest.approx(0.4093, abs=0.5e-3)
    assert found["down"] == pytest.approx(0.4071, abs=0.5e-3)
    assert found["hysteresis"] == pytest.approx(0.0022, abs=1e-3)
    assert found["mean"] == pytest.approx(0.4082, abs=0.5e-3)


def test_an_output_high_below_the_threshold():
    time, vctrl, clk, out = synthetic(0.4122, 0.4103, above=False)
    levels, states = vmon.decisions(time, vctrl, clk, out, VDD)
    found = vmon.thresholds(levels, states, above=False)
    assert found["up"] == pytest.approx(0.4122, abs=0.5e-3)
    assert found["down"] == pytest.approx(0.4103, abs=0.5e-3)
    assert found["hysteresis"] > 0


def test_a_swapped_polarity_is_caught():
    time, vctrl, clk, out = synthetic(0.4093, 0.4071, above=True)
    levels, states = vmon.decisions(time, vctrl, clk, out, VDD)
    with pytest.raises(MeasureError, match="swapped"):
        vmon.thresholds(levels, states, above=False)


def test_a_chattering_output_is_refused():
    levels = np.array([0.400, 0.401, 0.402, 0.403, 0.404, 0.403, 0.402])
    states = np.array([False, True, False, True, True, True, False])
    with pytest.raises(MeasureError, match="flips 3 times"):
        vmon.thresholds(levels, states, above=True)


def test_a_flip_outside_the_fine_ramp_is_refused():
    levels = np.array([0.400, 0.402, 0.410, 0.412, 0.410, 0.402])
    states = np.array([False, False, True, True, True, False])
    with pytest.raises(MeasureError, match="fine part"):
        vmon.thresholds(levels, states, above=True, max_gap=3e-3)


def test_an_output_between_the_rails_is_refused():
    time, vctrl, clk, out = synthetic(0.4093, 0.4071, above=True)
    out = np.where(out > 0, 0.5 * VDD, 0.0)
    with pytest.raises(MeasureError, match="not at a rail"):
        vmon.decisions(time, vctrl, clk, out, VDD)


def test_a_missing_clock_edge_is_refused():
    time, vctrl, clk, out = synthetic(0.4093, 0.4071, above=True)
    clk[(time > 30e-9) & (time < 36e-9)] = 0.0
    with pytest.raises(MeasureError, match="missing edge"):
        vmon.decisions(time, vctrl, clk, out, VDD)


# STEPS ON VCTRL

def test_steps_of_a_known_staircase():
    time = np.linspace(0, 40e-9, 4001)
    clk = np.where(((time - 2e-9) % T_REF) < T_REF / 2, VDD, 0.0)
    clk[time < 2e-9] = 0.0
    # 20 uV added just after every clock edge, with a kick that returns within the period
    periods = np.floor((time - 2e-9) / T_REF).clip(min=-1) + 1
    since = (time - 2e-9) % T_REF
    vctrl = 0.3 + 20e-6 * periods + 5e-6 * np.exp(-since / 0.2e-9) * (time > 2e-9)
    moves = vmon.steps(time, vctrl, clk, VDD, 5e-9, 39e-9)
    assert moves == pytest.approx(np.full(len(moves), 20e-6), rel=1e-3)
    assert len(moves) == 8
    assert vmon.ripple(time, vctrl, clk, VDD, 5e-9, 39e-9) == pytest.approx(25e-6, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_either_order(order):
    runs = [np.array([1e-6, -3e-6]), np.array([2e-6, 0.5e-6])][::order]
    assert vmon.largest_step(runs) == pytest.approx(3e-6)


def test_largest_step_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        vmon.largest_step([])
    with pytest.raises(MeasureError):
        vmon.largest_step([np.array([1e-6, np.nan])])


# DECKS

def test_ramp_current_gives_the_planned_rates():
    start, plan = vmon.ramp_plan(VDD)
    c_loop = 0.64e-12
    source, end = vmon.ramp_source(start, plan, 10e-9, c_loop)
    values = np.array(source.split(), dtype=float)
    times, currents = values[0::2], values[1::2]
    level = start + np.concatenate(([0.0], np.cumsum(np.diff(times) * 0.5 * (currents[1:] + currents[:-1])))) / c_loop
    # Each plan level is reached, and the fine parts move 2 mV a reference period
    for target, _ in plan:
        assert np.min(np.abs(level - target)) < 0.2e-3
    assert np.max(level) == pytest.approx(vmon.UPPER_RATIO * VDD + vmon.TRAIL, abs=0.2e-3)
    fine = np.isclose(np.abs(currents), c_loop * vmon.FINE_STEP / T_REF, rtol=1e-6)
    assert np.any(fine)
    assert end > times[-2]


def test_ramp_passes_both_nominal_thresholds_slowly():
    start, plan = vmon.ramp_plan(VDD)
    for ratio in (vmon.LOWER_RATIO, vmon.UPPER_RATIO):
        crossing = [rate for (target, rate), before in zip(plan, [start] + [p[0] for p in plan])
                    if min(before, target) < ratio * VDD < max(before, target)]
        assert crossing == [vmon.FINE_STEP, vmon.FINE_STEP]


def test_hold_windows_follow_each_other():
    _, gains, windows = vmon.hold_plan([0.41, 0.29])
    assert len(windows) == 2
    assert windows[0][1] < windows[1][0]
    released = [time for time, value in gains if value == 0]
    assert all(time < windows[0][0] for time in released[:1])
    assert windows[1][1] - windows[1][0] == pytest.approx(vmon.HOLD_PERIODS * T_REF)


# RAW FILES

def test_thresholds_from_a_simulated_raw_file(waves):
    time, (vctrl, clk, vhi, vlo, supply) = vmon.read(waves)
    levels, high = vmon.decisions(time, vctrl, clk, vhi, VDD)
    _, low = vmon.decisions(time, vctrl, clk, vlo, VDD)
    upper = vmon.thresholds(levels, high, above=True)
    lower = vmon.thresholds(levels, low, above=False)
    assert upper["up"] == pytest.approx(0.421, abs=0.05e-3)
    assert upper["down"] == pytest.approx(0.419, abs=0.05e-3)
    assert upper["hysteresis"] == pytest.approx(0.002, abs=0.05e-3)
    assert lower["up"] == pytest.approx(0.411, abs=0.05e-3)
    assert lower["down"] == pytest.approx(0.411, abs=0.05e-3)
    # 70 kohm on 0.7 V
    assert -np.mean(supply) * VDD == pytest.approx(7e-6, rel=1e-3)


def test_a_missing_trace_fails(tmp_path, run_deck):
    raw = run_deck("vmon_no_vlo", tmp_path)
    with pytest.raises(MeasureError, match="v\\(vlo\\)"):
        vmon.read(raw)


def test_a_truncated_raw_file_fails(waves, tmp_path):
    cut = tmp_path / "cut.raw"
    data = Path(waves).read_bytes()
    cut.write_bytes(data[:len(data) - 5000])
    with pytest.raises(MeasureError):
        vmon.read(cut)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        vmon.read(tmp_path / "none.raw")


# ENTRIES

def test_levels_come_from_the_ramp_alone(monkeypatch, tmp_path):
    found = {"vhi": {"mean": 0.41}, "vlo": {"mean": 0.29}, "max_step": 5e-12}

    def no_holds(*arguments):
        raise AssertionError("hold run made")

    monkeypatch.setattr(vmon, "measure_thresholds", lambda corner, folder: found)
    monkeypatch.setattr(vmon, "measure_holds", no_holds)
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    levels = vmon.measure_levels(corner)
    assert (levels["vhi_v"], levels["vlo_v"]) == (0.41, 0.29)
    assert levels["thresholds"] is found
    assert "vmon_ramp" in levels["run"] and "vmon_hold" not in levels["run"]
