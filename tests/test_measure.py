import re
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    crossings,
    cycles_per_ref,
    duty_pct,
    frequency,
    injected_cycle_error,
    mean_power_mw,
    periods,
    phase_errors,
    read_raw,
    trace_names,
    skew,
    worst,
)

LEVEL = 0.35
PS = 1e-12


# NGSPICE RUNS

@pytest.fixture(scope="session")
def clocks_raw(tmp_path_factory, run_deck):
    return run_deck("measure_clocks", tmp_path_factory.mktemp("binary"))


@pytest.fixture(scope="session")
def clocks_ascii_raw(tmp_path_factory, run_deck):
    return run_deck("measure_clocks", tmp_path_factory.mktemp("ascii"), ascii_raw=True)


@pytest.fixture(scope="session")
def loop_raw(tmp_path_factory, run_deck):
    return run_deck("measure_loop", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="session")
def clocks(clocks_raw):
    return read_raw(clocks_raw, ["v(a)", "v(b)", "v(f)", "i(vdd)"])


@pytest.fixture(scope="session")
def loop(loop_raw):
    return read_raw(loop_raw, ["v(ref)", "v(sel)", "v(ring)", "v(clk4)", "v(clk8)"])


# SYNTHETIC WAVES

def square(rises, falls, stop, step=0.25 * PS, ramp=10 * PS, high=0.7):
    """Wave on a common grid crossing LEVEL exactly at the given times."""
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, 0.0)]
    corners.append((stop, 0.0))
    times, values = zip(*corners)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, values)


def clock(first, period, count, stop):
    rises = first + period * np.arange(count)
    return square(rises, rises + period / 2, stop)


# READ_RAW

def test_read_raw_traces(clocks_raw):
    waves = read_raw(clocks_raw, ["V(A)", "i(vdd)"])
    assert set(waves) == {"time", "V(A)", "i(vdd)"}
    assert len(waves["time"]) == len(waves["V(A)"]) > 1000
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert waves["V(A)"].max() == pytest.approx(0.7)


def test_read_raw_picks_transient_plot(loop_raw):
    assert loop_raw.read_bytes().count(b"Plotname:") == 2
    waves = read_raw(loop_raw, ["v(ref)"])
    assert len(waves["time"]) > 4500


def test_trace_names(clocks_raw, loop_raw):
    names = [name.lower() for name in trace_names(clocks_raw)]
    assert "v(a)" in names and "i(vdd)" in names
    assert "time" not in names
    assert "v(ref)" in [name.lower() for name in trace_names(loop_raw)]


def test_trace_names_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        trace_names(tmp_path / "absent.raw")


def test_ascii_raw_matches_binary(clocks_raw, clocks_ascii_raw):
    assert b"Values:\n" in clocks_ascii_raw.read_bytes()
    binary = read_raw(clocks_raw, ["v(a)", "v(f)"])
    text = read_raw(clocks_ascii_raw, ["v(a)", "v(f)"])
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-12, atol=1e-18)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_raw(tmp_path / "absent.raw", ["v(a)"])


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(empty, ["v(a)"])


def test_missing_trace(clocks_raw):
    with pytest.raises(MeasureError, match="v\\(nowhere\\)"):
        read_raw(clocks_raw, ["v(a)", "v(nowhere)"])


@pytest.mark.parametrize("cut", [1, 8, 32, 1000, "half"])
def test_truncated_binary(clocks_raw, tmp_path, cut):
    data = clocks_raw.read_bytes()
    assert b"Binary:\n" in data
    cut = len(data) // 2 if cut == "half" else cut
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-cut])
    with pytest.raises(MeasureError, match="truncated, "):
        read_raw(short, ["v(a)"])


@pytest.mark.parametrize("cut", [1, 2, 200, "half"])
def test_truncated_ascii(clocks_ascii_raw, tmp_path, cut):
    data = clocks_ascii_raw.read_bytes()
    cut = len(data) // 2 if cut == "half" else cut
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-cut])
    with pytest.raises(MeasureError, match="truncated, "):
        read_raw(short, ["v(a)"])


def test_trailing_bytes(clocks_raw, tmp_path):
    padded = tmp_path / "padded.raw"
    padded.write_bytes(clocks_raw.read_bytes() + bytes(64))
    with pytest.raises(MeasureError):
        read_raw(padded, ["v(a)"])


@pytest.mark.parametrize("old, new", [
    (b"No. Points: ", b"No. Points: 1x"),
    (b"No. Variables: 8", b"No. Variables: 9"),
    (b"No. Variables: 8", b"No. Variables: 7"),
    (b"Binary:\n", b"Bimary:\n"),
    (b"Flags: real", b"Flags: ????"),
    (b"Plotname:", b"Plot name"),
    (b"Title:", b"Tit1e:"),
    (b"\tv(b)\tvoltage\n", b"\tv(b)\n"),
])
def test_garbled_header(clocks_raw, tmp_path, old, new):
    data = clocks_raw.read_bytes()
    assert old in data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(garbled, ["v(a)"])


def set_point_count(raw, directory, change):
    data = raw.read_bytes()
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    points = int(data[start:end].split(b":")[1])
    field = b"No. Points: %d" % change(points)
    edited = directory / "edited.raw"
    edited.write_bytes(data[:start] + field.ljust(end - start) + data[end:])
    return edited


def test_interrupted_run(clocks_raw, tmp_path):
    # an interrupted ngspice run leaves data behind a header that still counts no points
    edited = set_point_count(clocks_raw, tmp_path, lambda points: 0)
    with pytest.raises(MeasureError, match="no points"):
        read_raw(edited, ["v(a)"])


@pytest.mark.parametrize("change", [lambda points: points - 1, lambda points: points + 1])
def test_point_count_disagrees_with_data(clocks_raw, tmp_path, change):
    edited = set_point_count(clocks_raw, tmp_path, change)
    with pytest.raises(MeasureError):
        read_raw(edited, ["v(a)"])


def overwrite_value(raw, directory, point, column, value):
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    count = int(re.search(rb"No\. Variables: (\d+)", data).group(1))
    at = start + (point * count + column) * 8
    data[at:at + 8] = np.float64(value).tobytes()
    corrupt = directory / "corrupt.raw"
    corrupt.write_bytes(bytes(data))
    return corrupt


def test_binary_time_not_increasing(clocks_raw, tmp_path):
    corrupt = overwrite_value(clocks_raw, tmp_path, 10, 0, 0.0)
    with pytest.raises(MeasureError, match="does not increase"):
        read_raw(corrupt, ["v(a)"])


def test_binary_nan_value(clocks_raw, tmp_path):
    corrupt = overwrite_value(clocks_raw, tmp_path, 10, 1, np.nan)
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(corrupt, ["v(a)"])


# EDGES, PERIOD, FREQUENCY AND DUTY

def test_crossings_known(clocks):
    t, a = clocks["time"], clocks["v(a)"]
    rises = crossings(t, a, LEVEL, "rise")
    falls = crossings(t, a, LEVEL, "fall")
    assert len(rises) == len(falls) == 12
    np.testing.assert_allclose(rises / PS, 110 + 250 * np.arange(12), atol=1e-3)
    np.testing.assert_allclose(falls / PS, 210 + 250 * np.arange(12), atol=1e-3)


def test_periods_and_frequency(clocks):
    t = clocks["time"]
    edges = crossings(t, clocks["v(a)"], LEVEL, "rise")
    np.testing.assert_allclose(periods(edges) / PS, 250, atol=1e-3)
    assert frequency(t, clocks["v(a)"], LEVEL) == pytest.approx(4e9, rel=1e-6)
    assert frequency(t, clocks["v(f)"], LEVEL, skip=2) == pytest.approx(4e9, rel=1e-6)


def test_frequency_skip_leaves_too_few(clocks):
    with pytest.raises(MeasureError, match="too few edges"):
        frequency(clocks["time"], clocks["v(a)"], LEVEL, skip=11)


def test_flat_wave_has_no_period(clocks):
    with pytest.raises(MeasureError, match="too few edges"):
        frequency(clocks["time"], clocks["v(a)"], 0.8)
    with pytest.raises(MeasureError, match="too few edges"):
        periods([1e-9])


def test_duty(clocks):
    t = clocks["time"]
    assert duty_pct(t, clocks["v(a)"], LEVEL) == pytest.approx(40.0, abs=1e-6)
    assert duty_pct(t, clocks["v(b)"], LEVEL) == pytest.approx(38.4, abs=1e-6)
    assert duty_pct(t, 0.7 - clocks["v(a)"], LEVEL) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0]),
])
def test_bad_wave(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "rise")


def test_bad_edge_name(clocks):
    with pytest.raises(MeasureError, match="edge"):
        crossings(clocks["time"], clocks["v(a)"], LEVEL, "up")


# SKEW

def test_skew_value_and_sign(clocks):
    t, a, b = clocks["time"], clocks["v(a)"], clocks["v(b)"]
    np.testing.assert_allclose(skew(t, a, b, LEVEL, "rise") / PS, 7.0, atol=1e-3)
    np.testing.assert_allclose(skew(t, a, b, LEVEL, "fall") / PS, 3.0, atol=1e-3)
    np.testing.assert_allclose(skew(t, b, a, LEVEL, "rise") / PS, -7.0, atol=1e-3)
    np.testing.assert_allclose(skew(t, b, a, LEVEL, "fall") / PS, -3.0, atol=1e-3)


def test_skew_unpaired_edge_is_nan():
    stop = 1200 * PS
    t, a = square([100 * PS, 350 * PS, 600 * PS, 850 * PS], [225 * PS, 475 * PS, 725 * PS, 975 * PS], stop)
    _, b = square([105 * PS, 345 * PS, 860 * PS], [230 * PS, 470 * PS, 985 * PS], stop)
    result = skew(t, a, b, LEVEL, "rise") / PS
    np.testing.assert_allclose(result[[0, 1, 3]], [5.0, -5.0, 10.0], atol=1e-3)
    assert np.isnan(result[2])
    with pytest.raises(MeasureError, match="NaN"):
        worst(result)


# PHASE ERROR

def test_phase_errors_known(loop):
    t = loop["time"]
    errors = phase_errors(t, loop["v(ring)"], loop["v(ref)"], loop["v(sel)"], LEVEL)
    np.testing.assert_allclose(errors / PS, [2, 6, 10, 14, 18], atol=1e-3)


def test_phase_errors_swapped_ring_and_ref(loop):
    t = loop["time"]
    errors = phase_errors(t, loop["v(ref)"], loop["v(ring)"], loop["v(sel)"], LEVEL)
    np.testing.assert_allclose(errors / PS, [-2, -6, -10, -14, -18], atol=1e-3)


def test_phase_errors_missing_edge_is_nan():
    stop = 4000 * PS
    opens = np.array([500, 1500, 2500]) * PS
    t, sel = square(opens, opens + 200 * PS, stop)
    _, ref = square(opens + 100 * PS, opens + 600 * PS, stop)
    ring_rises = np.array([597, 660, 2608]) * PS
    _, ring = square(ring_rises, ring_rises + 30 * PS, stop)
    errors = phase_errors(t, ring, ref, sel, LEVEL) / PS
    assert errors[0] == pytest.approx(-3.0, abs=1e-3)
    assert np.isnan(errors[1])
    assert errors[2] == pytest.approx(8.0, abs=1e-3)


def test_phase_errors_skip_cut_intervals():
    stop = 3000 * PS
    t, sel = square([-100 * PS, 1000 * PS, 2900 * PS], [200 * PS, 1200 * PS, 3100 * PS], stop)
    _, ref = square([100 * PS, 1100 * PS, 2950 * PS], [600 * PS, 1600 * PS, 3050 * PS], stop)
    _, ring = square([90 * PS, 1104 * PS, 2960 * PS], [190 * PS, 1204 * PS, 3060 * PS], stop)
    errors = phase_errors(t, ring, ref, sel, LEVEL) / PS
    np.testing.assert_allclose(errors, [4.0], atol=1e-3)


def test_phase_errors_without_window(loop):
    t = loop["time"]
    with pytest.raises(MeasureError, match="sel"):
        phase_errors(t, loop["v(ring)"], loop["v(ref)"], np.zeros_like(t), LEVEL)


# CYCLES PER REFERENCE PERIOD

def test_cycles_per_ref_known(loop):
    t = loop["time"]
    assert cycles_per_ref(t, loop["v(clk4)"], loop["v(ref)"], LEVEL, 3) == pytest.approx(4.0)
    assert cycles_per_ref(t, loop["v(clk8)"], loop["v(ref)"], LEVEL, 3) == pytest.approx(8.0)


def test_cycles_per_ref_edges_on_ref_edges():
    # clk edges half a picosecond either side of the ref edges, the case of a locked loop
    stop = 6000 * PS
    ref_rises = 500 * PS + 1000 * PS * np.arange(6)
    t, ref = square(ref_rises, ref_rises + 500 * PS, stop)
    clk_rises = 500 * PS + 250 * PS * np.arange(22)
    clk_rises[0::4] += 0.5 * PS * np.array([-1, 1, -1, 1, -1, 1])
    _, clk = square(clk_rises, clk_rises + 125 * PS, stop)
    for last in (1, 2, 3, 4):
        assert cycles_per_ref(t, clk, ref, LEVEL, last) == pytest.approx(4.0)


def test_cycles_per_ref_too_few_ref_edges(loop):
    with pytest.raises(MeasureError, match="too few edges"):
        cycles_per_ref(loop["time"], loop["v(clk4)"], loop["v(ref)"], LEVEL, 5)


# INJECTED CYCLE

@pytest.mark.parametrize("ring_period, expected", [(248, 6.0), (252, -6.0)])
def test_injected_cycle_error(ring_period, expected):
    n, offset = 4, 30 * PS
    ref_rises = 500 * PS + 1000 * PS * np.arange(5)
    stop = 5500 * PS
    t, ref = square(ref_rises, ref_rises + 500 * PS, stop)
    clk_rises = np.concatenate([r + offset + ring_period * PS * np.arange(n) for r in ref_rises])
    _, clk = square(clk_rises, clk_rises + 100 * PS, stop)
    errors = injected_cycle_error(t, clk, ref, LEVEL, n, 3, offset) / PS
    np.testing.assert_allclose(errors, [expected] * 3, atol=1e-3)


def test_injected_cycle_error_needs_cycle_before(loop):
    with pytest.raises(MeasureError, match="before"):
        injected_cycle_error(loop["time"], loop["v(clk4)"], loop["v(ref)"], LEVEL, 4, 5)


# WORST AND POWER

@pytest.mark.parametrize("values, expected", [
    ([2.0, -5.0], -5.0),
    ([-5.0, 2.0], -5.0),
    ([5.0, -2.0], 5.0),
    ([-2.0, 5.0], 5.0),
    ([1.0, -3.0, 2.0], -3.0),
])
def test_worst(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_mean_power_from_deck(clocks):
    t, current = clocks["time"], clocks["i(vdd)"]
    t0, t1 = 100 * PS, 2100 * PS
    assert mean_power_mw(t, current, 0.7, t0, t1) == pytest.approx(0.364, rel=1e-6)

    # the deck steps are uneven, so a sample mean would miss
    inside = (t >= t0) & (t <= t1)
    assert abs(np.mean(-current[inside]) * 0.7e3 - 0.364) > 0.002


def test_mean_power_uneven_steps():
    t = np.concatenate([np.linspace(0.0, 1e-9, 1001), [3e-9, 4e-9]])
    current = np.where(t <= 1e-9, -2e-3, -1e-3)
    current[1000] = -2e-3
    assert mean_power_mw(t, current, 0.5, 0.0, 4e-9) == pytest.approx(0.5 * (2 * 1 + 1.5 * 2 + 1 * 1) / 4)
    assert mean_power_mw(t, current, 0.5, 0.5e-9, 1e-9) == pytest.approx(1.0)


def test_mean_power_window_outside(clocks):
    with pytest.raises(MeasureError, match="window"):
        mean_power_mw(clocks["time"], clocks["i(vdd)"], 0.7, 0.0, 4e-9)
