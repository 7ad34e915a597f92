import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import capture  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
T = 250e-12
N = 4
LAUNCH = 1e-9
EDGE = 20e-12
BUFFER = 20e-12
FB_DELAY = 100e-12
STEP = 0.25e-12


# SYNTHETIC RECORD

def square(time, rises, high):
    """0 to VDD with linear EDGE-long ramps centred on each rise and on rise + high."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((time - rise - high + EDGE / 2) / EDGE, 0, 1)
        wave += VDD * (up - down)
    return wave


def record(offsets, injected):
    """A launch and one injection per offset. injected(x) is where the ring edges land after an
    injection at offset x, against the ring's own edge."""
    ring, ref, sel, fb = [], [LAUNCH], [], []
    phase = LAUNCH
    for offset in offsets:
        own = phase + N * T
        ring += [phase + m * T for m in range(1, N + 1)]
        ref.append(own + offset)
        sel.append(own - 0.25 * T)
        fb.append(own + offset - BUFFER + FB_DELAY)
        phase = own + injected(offset)
    ring += [phase + m * T for m in range(1, 4)]
    stop = ring[-1] + T
    time = np.arange(0, stop, STEP)
    return {
        "time": time,
        "v(ring)": square(time, ring, T / 2),
        "v(ref_inj)": square(time, ref, N * T / 2),
        "v(ref_in)": square(time, np.array(ref) - BUFFER, N * T / 2),
        "v(sel)": square(time, sel, 0.5 * T),
        "v(fb)": square(time, fb, N * T / 2),
        "v(mux_out)": VDD - square(time, ring, T / 2),
    }


OFFSETS = [step * T for step in capture.STEPS]


def linear(share):
    return lambda offset: share * offset


def write_ascii_raw(path, waves):
    names = list(waves)
    lines = ["Title: synthetic capture record", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Values:")
    for point in range(len(waves["time"])):
        lines.append(f" {point}\t{waves['time'][point]:.12e}")
        lines += [f"\t{waves[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# SHARES

@pytest.mark.parametrize("share", [1.0, 0.5, -1.0])
def test_share_of_a_known_capture(share):
    result = capture.analyse(record(OFFSETS, linear(share)), VDD)
    assert result.period == pytest.approx(T, rel=1e-4)
    assert np.allclose(result.offsets, OFFSETS, atol=0.05e-12)
    assert np.allclose(result.shares, share, atol=0.005)
    assert np.min(capture.window_shares(result)) == pytest.approx(share, abs=0.005)


def test_offsets_keep_their_sign():
    # a reference early against the ring reads negative
    result = capture.analyse(record([-30e-12, 10e-12, 40e-12], linear(1.0)), VDD)
    assert result.offsets[0] == pytest.approx(-30e-12, abs=0.05e-12)
    assert result.offsets[2] == pytest.approx(40e-12, abs=0.05e-12)


def knee(at, low_share):
    """Full capture beyond the knee, low_share of the move on the far side."""
    def injected(offset):
        if (offset - at) * np.sign(at) <= 0:
            return offset
        return at + low_share * (offset - at)
    return injected


@pytest.mark.parametrize("at", [-T / 16, T / 16])
def test_worst_step_on_either_side(at):
    result = capture.analyse(record(OFFSETS, knee(at, 0.4)), VDD)
    shares = capture.window_shares(result)
    assert np.min(shares) == pytest.approx(0.4, abs=0.005)
    assert np.max(shares) == pytest.approx(1.0, abs=0.005)
    # the worst share lies on the far side of the knee, whichever of the low-share steps it is
    ordered = np.sort(result.offsets)
    worst = int(np.argmin(result.shares))
    if at < 0:
        assert ordered[worst] < at
    else:
        assert ordered[worst + 1] > at


@pytest.mark.parametrize("share", [1.0, 0.5])
def test_shift_curve_of_a_known_capture(share):
    # A share c leaves (1 - c) of the ring-node error e = -offset at the next count's start.
    result = capture.analyse(record(OFFSETS, linear(share)), VDD)
    errors, shifts = capture.shift_curve(result)
    errors, shifts = np.array(errors) * T, np.array(shifts) * T
    assert np.all(np.diff(errors) > 0)
    assert np.allclose(errors, np.sort(-np.array(OFFSETS)), atol=0.05e-12)
    assert np.allclose(shifts, (1 - share) * errors, atol=0.1e-12)


def test_shift_curve_shows_a_pull_beyond_the_knee():
    # Ring late by more than T/16: the injected edge comes 0.4 of the extra offset early.
    result = capture.analyse(record(OFFSETS, knee(-T / 16, 1.4)), VDD)
    errors, shifts = capture.shift_curve(result)
    assert shifts[-1] * T == pytest.approx(-0.4 * (errors[-1] * T - T / 16), abs=0.1e-12)
    assert shifts[0] * T == pytest.approx(0.0, abs=0.1e-12)


def test_sel_edges_and_fb_delay():
    result = capture.analyse(record(OFFSETS, linear(1.0)), VDD, centre=capture.STEPS.index(0.0))
    assert result.sel_rise_t == pytest.approx(-0.25, abs=0.002)
    assert result.sel_fall_t == pytest.approx(0.25, abs=0.002)
    assert result.fb_delay_s == pytest.approx(FB_DELAY, abs=0.1e-12)


# BROKEN RECORDS

def test_missing_injection_fails():
    waves = record(OFFSETS[:1], linear(1.0))
    with pytest.raises(capture.CaptureError):
        capture.analyse(waves, VDD)


def test_steps_too_close_fail():
    with pytest.raises(capture.CaptureError):
        capture.analyse(record([0.0, 1e-12, 30e-12], linear(1.0)), VDD)


def test_record_cut_before_the_injected_edge_fails():
    waves = record(OFFSETS, linear(1.0))
    keep = waves["time"] < waves["time"][-1] - 2.5 * T
    with pytest.raises(capture.CaptureError):
        capture.analyse({name: values[keep] for name, values in waves.items()}, VDD)


def test_raw_file_round_trip(tmp_path):
    waves = record(OFFSETS, linear(0.5))
    raw = tmp_path / "capture.raw"
    write_ascii_raw(raw, waves)
    result = capture.read(raw, VDD)
    assert np.allclose(result.shares, 0.5, atol=0.005)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        capture.read(tmp_path / "absent.raw", VDD)


def test_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "capture.raw"
    write_ascii_raw(raw, record(OFFSETS, linear(1.0)))
    text = raw.read_text()
    raw.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        capture.read(raw, VDD)


# STALLED RUNS

def first_step(text):
    return float(text.split(".tran ")[1].split()[0])


def build(step):
    return "\n".join(capture.transient(1e-9, step))


def test_stalled_run_is_rerun_at_a_finer_step(scripted_runs, tmp_path):
    steps = scripted_runs(["doAnalyses: TRAN:  Timestep too small", None], first_step)
    corner = SimpleNamespace(folder=tmp_path)
    assert capture.run_deck(corner, "capture_n16", build) == tmp_path / "capture_n16.raw"
    assert steps == [capture.STEP_TIME, capture.STALL_STEPS[0]]


def test_other_errors_are_not_rerun(scripted_runs, tmp_path):
    steps = scripted_runs(["no such model", None], first_step)
    with pytest.raises(capture.CaptureError, match="no such model"):
        capture.run_deck(SimpleNamespace(folder=tmp_path), "capture_n16", build)
    assert steps == [capture.STEP_TIME]


def test_run_that_stalls_at_every_step_fails(scripted_runs, tmp_path):
    steps = scripted_runs(["timestep too small"] * 3, first_step)
    with pytest.raises(capture.CaptureError, match="too small"):
        capture.run_deck(SimpleNamespace(folder=tmp_path), "capture_n16", build)
    assert steps == [capture.STEP_TIME, *capture.STALL_STEPS]


# PLACEMENT

def landed(offsets_t, period=250e-12):
    return capture.Injections(offsets=np.array(offsets_t) * period, moves=np.zeros(len(offsets_t)),
                              shares=np.ones(len(offsets_t) - 1), period=period, sel_rise_t=-0.2, sel_fall_t=0.2,
                              fb_delay_s=0.0)


def test_steps_that_miss_the_window_end_are_placed_again():
    first = landed([0.14, 0.07, 0.01, -0.05, -0.12, -0.13])
    assert not capture.reaches(first)
    steps = capture.placed(capture.STEPS, first)
    assert steps == pytest.approx([0.14125, 0.055, -0.01, -0.075, -0.16125, -0.245])
    assert capture.reaches(landed([0.14, 0.05, 0.0, -0.06, -0.12, -0.14]))
    assert not capture.reaches(landed([0.12, 0.05, 0.0, -0.06, -0.12, -0.14]))


def test_placement_needs_one_injection_a_step():
    with pytest.raises(capture.CaptureError, match="5 injections for 6 steps"):
        capture.placed(capture.STEPS, landed([0.14, 0.07, 0.01, -0.05, -0.12]))


# FIGURES

def measured(n):
    return {"n": n, "offsets_s": [-35e-12, 0.0, 35e-12], "moves_s": [215e-12, 250e-12, 286e-12],
            "shares": [1.0, 1.02], "capture_min": 1.0, "capture_max": 1.02, "reach_early_t": -0.14,
            "reach_late_t": 0.14, "sel_rise_t": -0.26312, "sel_fall_t": 0.24988, "fb_delay_s": 101.234e-12,
            "ring_hz": 4.0012e9, "run": f"capture_n{n} at tt, schematic"}


@pytest.mark.parametrize("n, suffix", [(16, ""), (12, "_n12"), (20, "_n20")])
def test_rows_carry_their_ratio(n, suffix, capsys):
    capture.report(measured(n))
    lines = capsys.readouterr().out.splitlines()
    assert f"capture_min{suffix} = 1.0000" in lines
    assert f"sel_rise_t{suffix} = -0.2631" in lines
    assert f"fb_delay_ps{suffix} = 101.23" in lines
    assert f"ring_ghz{suffix} = 4.0012" in lines
    assert f"run{suffix}: capture_n{n} at tt, schematic" in lines
    assert "step -35.0 to +0.0 ps: share 1.000" in lines


def test_rows_of_a_result_without_its_ratio_fail():
    result = measured(16)
    del result["n"]
    with pytest.raises(KeyError):
        capture.report(result)
