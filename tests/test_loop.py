import csv
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop  # noqa: E402
import measure  # noqa: E402
import runner  # noqa: E402

VDD = 0.7


@pytest.fixture(scope="module")
def late_raw(tmp_path_factory, run_deck):
    return run_deck("loop_waves", tmp_path_factory.mktemp("late"), params={"err": "5p"})


@pytest.fixture(scope="module")
def early_raw(tmp_path_factory, run_deck):
    return run_deck("loop_waves", tmp_path_factory.mktemp("early"), params={"err": "-5p"})


@pytest.fixture(scope="module")
def ten_raw(tmp_path_factory, run_deck):
    return run_deck("loop_waves", tmp_path_factory.mktemp("ten"),
                    params={"err": "-3p", "first": "1n", "stop": "40n"})


# SETTLING RUN

@pytest.mark.parametrize("error_ps, raw", [(5, "late_raw"), (-5, "early_raw")])
def test_settling_figures_of_a_known_loop(error_ps, raw, request):
    figures, errors = loop.settling_figures(VDD, request.getfixturevalue(raw), 40)
    assert len(errors) == 40
    assert figures["initial_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert figures["static_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert figures["settled_error_ps"] == pytest.approx(abs(error_ps), abs=0.01)
    assert figures["gated_error_ps"] == pytest.approx(abs(error_ps), abs=0.01)
    assert figures["cycles_per_ref"] == pytest.approx(16)
    assert figures["vctrl_v"] == pytest.approx(0.33)
    assert figures["vctrl_step_v"] == pytest.approx(0, abs=1e-9)
    assert figures["dj_settle_ps"] == pytest.approx(0, abs=0.01)


def test_settling_run_with_an_edge_outside_its_window_fails(tmp_path, run_deck):
    raw = run_deck("loop_waves", tmp_path, params={"err": "80p"})
    with pytest.raises(loop.BenchError, match="injection 1 of 40 has no ring or reference edge"):
        loop.settling_figures(VDD, raw, 40)


def test_settling_run_with_another_window_count_fails(late_raw):
    with pytest.raises(loop.BenchError, match="40 sel windows where 39"):
        loop.settling_figures(VDD, late_raw, 39)


def test_settling_run_cut_short_fails(ten_raw):
    with pytest.raises(loop.BenchError, match="short of its 40 injections"):
        loop.settling_figures(VDD, ten_raw, 40)


def test_truncated_raw_fails(late_raw, tmp_path):
    data = late_raw.read_bytes()
    cut = tmp_path / "loop_settle.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(VDD, cut, 40)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(VDD, tmp_path / "loop_settle.raw", 40)


def test_short_settling_of_a_known_loop(late_raw):
    errors, vctrl = loop.short_settling(VDD, late_raw, 40)
    assert errors == pytest.approx(np.full(40, 5e-12), abs=1e-14)
    assert vctrl == pytest.approx(0.33)


def test_short_settling_cut_short_or_miscounted_fails(ten_raw, late_raw):
    with pytest.raises(loop.BenchError, match="short of its 40 injections"):
        loop.short_settling(VDD, ten_raw, 40)
    with pytest.raises(loop.BenchError, match="40 sel windows where 4 "):
        loop.short_settling(VDD, late_raw, 4)


def test_short_settling_of_a_truncated_raw_fails(late_raw, tmp_path):
    data = late_raw.read_bytes()
    cut = tmp_path / "loop_settle.raw"
    cut.write_bytes(data[: len(data) // 3])
    with pytest.raises(measure.MeasureError):
        loop.short_settling(VDD, cut, 40)


# TEN-CYCLE RUN

def test_ten_cycle_figures_of_a_known_loop(ten_raw):
    figures, errors, injected = loop.ten_cycle_figures(VDD, ten_raw)
    assert errors == pytest.approx(np.full(10, -3e-12), abs=1e-14)
    assert injected == pytest.approx(np.zeros(loop.TREND_INJECTIONS), abs=1e-14)
    assert figures["settled_error_ps"] == pytest.approx(3, abs=0.01)
    assert figures["static_error_ps"] == pytest.approx(-3, abs=0.01)
    assert figures["gated_error_ps"] == pytest.approx(3, abs=0.01)
    assert figures["vctrl_v"] == pytest.approx(0.33)
    assert figures["dj_ps"] == pytest.approx(0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.49, rel=1e-6)
    assert figures["cycles_per_ref"] == pytest.approx(16)


def test_ten_cycle_figures_need_ten_injections(late_raw):
    with pytest.raises(loop.BenchError, match="where 10 injections"):
        loop.ten_cycle_figures(VDD, late_raw)


@pytest.mark.parametrize("blocks", [["ring", "pump"], ["pump", "ring"]])
def test_power_by_block_of_a_known_load(ten_raw, blocks):
    figures, _, _ = loop.ten_cycle_figures(VDD, ten_raw, blocks)
    assert figures["power_ring_mw"] == pytest.approx(0.392, rel=1e-6)
    assert figures["power_pump_mw"] == pytest.approx(0.098, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(0.49, rel=1e-6)


def test_power_outside_the_blocks_fails(tmp_path, run_deck):
    # 4.9 mW of leak outside the two blocks, against their 0.49 mW
    raw = run_deck("loop_waves", tmp_path, params={"err": "-3p", "first": "1n", "stop": "40n", "leak": "100"})
    with pytest.raises(loop.BenchError, match="the blocks draw 0.4900 mW where the supply gives 5.3900 mW"):
        loop.ten_cycle_figures(VDD, raw, ["ring", "pump"])


def test_power_of_a_block_without_its_source_fails(ten_raw):
    with pytest.raises(measure.MeasureError, match="vsupply_vmon"):
        loop.ten_cycle_figures(VDD, ten_raw, ["ring", "pump", "vmon"])


# SUPPLY BY BLOCK

SMALL_CORE = """* wires two blocks
.subckt small vdd vss a b
+ y wire_line=0.15f
* VDD STAYS ON THE CORE'S OWN ELEMENTS
cw_a vdd a {wire_line}
xfirst vdd vss a b
+ vdd first
  XSecond vdd vss b y second
.ends small
xoutside vdd vss a b first
"""


def test_split_gives_every_instance_its_own_net():
    text, blocks = loop.split_supplies(SMALL_CORE)
    assert blocks == ["first", "second"]
    lines = text.splitlines()
    assert lines[1] == ".subckt small vdd vdd_first vdd_second vss a b"
    assert lines[2] == "+ y wire_line=0.15f"
    assert lines[4] == "cw_a vdd a {wire_line}"
    assert lines[5] == "xfirst vdd_first vss a b"
    assert lines[6] == "+ vdd first"
    assert lines[7] == "XSecond vdd_second vss b y second"
    assert lines[9] == "xoutside vdd vss a b first"
    assert len(lines) == len(SMALL_CORE.splitlines())


def test_split_of_a_core_without_vdd_fails():
    with pytest.raises(loop.BenchError, match="first port is not vdd"):
        loop.split_supplies(SMALL_CORE.replace(".subckt small vdd vss", ".subckt small vss vdd"))
    with pytest.raises(loop.BenchError, match="first port is not vdd"):
        loop.split_supplies(SMALL_CORE.replace("vdd", "vcc"))


def test_split_of_an_instance_without_vdd_fails():
    with pytest.raises(loop.BenchError, match="xfirst of the core does not take vdd"):
        loop.split_supplies(SMALL_CORE.replace("xfirst vdd vss", "xfirst vss vdd"))
    with pytest.raises(loop.BenchError, match="xfirst of the core does not take vdd"):
        loop.split_supplies(SMALL_CORE.replace("xfirst vdd vss", "xfirst vdd_x vss"))


@pytest.mark.parametrize("text, message", [
    (SMALL_CORE.replace(".ends small", ""), "no .ends"),
    (SMALL_CORE.replace("xfirst", "rfirst").replace("XSecond", "rsecond"), "no instances"),
    (SMALL_CORE + ".subckt other vdd vss\nxa vdd vss a\n.ends other\n", "2 subcircuits"),
    ("", "0 subcircuits"),
])
def test_split_of_a_garbled_core_fails(text, message):
    with pytest.raises(loop.BenchError, match=message):
        loop.split_supplies(text)


def test_split_core_deck_feeds_every_block():
    text, blocks = loop.split_supplies((runner.ROOT / "spice" / "onefold_core.sp").read_text())
    instances = [line.split()[0][1:] for line in
                 (runner.ROOT / "spice" / "onefold_core.sp").read_text().splitlines() if line.startswith("x")]
    assert blocks == instances
    header = text.splitlines()[0].split()
    assert header[2:3 + len(blocks)] == ["vdd"] + [f"vdd_{name}" for name in blocks]

    setup = SimpleNamespace(vdd=VDD, includes=lambda: [])
    deck = loop.deck(setup, 13, loop.block_sources(blocks), 1e-9, 8e-9, blocks)
    assert f".include {loop.SPLIT_CORE}" in deck and "spice/onefold_core.sp" not in deck
    pins = next(line for line in deck.splitlines() if line.startswith("xcore")).split()[1:]
    assert pins[:2 + len(blocks)] == ["vdd"] + [f"vdd_{name}" for name in blocks] + ["0"]
    assert len(pins) == len(loop.CORE_PINS) + len(blocks) + 2   # subcircuit name and wire_line
    for name in blocks:
        assert f"vsupply_{name} vdd_{name} vdd 0" in deck.splitlines()


def pulses(time, rises, high=120e-12, edge=5e-12):
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - high) / edge, 0, 1)
    return VDD * wave


def injected_waves(after, periods=6):
    """Ring at 4 GHz whose cycle after the edge in each sel window is after longer, and the next one shorter."""
    time = np.arange(0, periods * loop.T_REF, 0.25e-12)
    ring = []
    for period in range(periods):
        window_edge = 1e-9 + period * loop.T_REF - 3e-12
        cycles = np.full(16, 250e-12)
        cycles[0] += after
        cycles[1] -= after
        ring += list(window_edge + np.concatenate([[0], np.cumsum(cycles[:-1])]))
    sel = [1e-9 + period * loop.T_REF - 62.5e-12 for period in range(periods)]
    return time, {"v(xcore.ring)": pulses(time, ring), "v(xcore.sel)": pulses(time, sel, high=125e-12)}


@pytest.mark.parametrize("after", [4e-12, -4e-12])
def test_injected_cycle_of_a_known_ring(after):
    time, waves = injected_waves(after)
    cycles = loop.injected_cycles(time, waves, VDD / 2, 5)
    assert cycles == pytest.approx(np.full(5, after), abs=0.01e-12)


def test_injected_cycles_need_enough_windows():
    time, waves = injected_waves(4e-12, periods=3)
    with pytest.raises(loop.BenchError, match="injected cycles"):
        loop.injected_cycles(time, waves, VDD / 2, 5)


def test_trend_keeps_its_sign():
    assert loop.trend(np.array([3e-12, 2.9e-12, 2.8e-12])) == pytest.approx(-0.2e-12)
    assert loop.trend(np.array([2.8e-12, 2.9e-12, 3e-12])) == pytest.approx(0.2e-12)


def reference_points(lines):
    text = " ".join(line.lstrip("+") for line in lines[1:]).replace(")", "")
    values = np.array(text.split(), dtype=float)
    return values[0::2], values[1::2]


def test_reference_source_edges_and_corners():
    times, values = reference_points(loop.reference_source(0.7, 1e-9, 9e-9, True))
    assert np.all(np.diff(times) > 0) and times[-1] <= 9e-9
    rises = measure.crossings(times, values, 0.35, "rise")
    falls = measure.crossings(times, values, 0.35, "fall")
    # 30 ps edges start at 1, 5 and 9 ns, and the reference is high for half a period
    assert rises == pytest.approx([1.015e-9, 5.015e-9], abs=1e-15)
    assert falls == pytest.approx([3.015e-9, 7.015e-9], abs=1e-15)
    near = times[(times > 0.95e-9) & (times < 1.1e-9)]
    assert np.max(np.diff(near)) == pytest.approx(loop.REF_CORNER, rel=1e-6)
    # the reference sits still between the windows, with no corner there
    assert not np.any((times > 1.11e-9) & (times < 2.94e-9))


def test_reference_source_without_corners_is_the_same_pulse():
    line, = loop.reference_source(0.7, 1e-9, 9e-9, False)
    assert line == "vref ref_src 0 pulse(0 0.7 1e-09 3e-11 3e-11 1.97e-09 4e-09)"


def test_lock_extrapolation_of_a_geometric_loop():
    errors = -6e-12 + 30e-12 * 0.8 ** np.arange(21)
    remaining, ratio = loop.lock_extrapolation(errors, 0.1e-3)
    assert ratio == pytest.approx(0.8, rel=1e-9)
    assert remaining == pytest.approx(0.4e-3, rel=1e-9)
    remaining, _ = loop.lock_extrapolation(errors, -0.1e-3)
    assert remaining == pytest.approx(-0.4e-3, rel=1e-9)


@pytest.mark.parametrize("errors", [
    -6e-12 + 1e-12 * 1.1 ** np.arange(21),        # growing
    -6e-12 + 30e-12 * (-0.5) ** np.arange(21),    # ringing
    -6e-12 + 30e-12 * 0.95 ** np.arange(21),      # too slow to trust
    np.full(21, -6e-12),                          # no steps
    np.array([30e-12, 10e-12, 5e-12]),            # too short
])
def test_lock_extrapolation_refuses_other_sequences(errors):
    with pytest.raises(loop.BenchError):
        loop.lock_extrapolation(errors, 0.1e-3)


def test_lock_extrapolation_with_a_missing_injection_fails():
    errors = -6e-12 + 30e-12 * 0.8 ** np.arange(21)
    errors[-2] = np.nan
    with pytest.raises(loop.BenchError, match="no error ratio"):
        loop.lock_extrapolation(errors, 0.1e-3)


@pytest.mark.parametrize("ratio", [0.8, 0.4, -0.3])
def test_beta_of_a_geometric_loop(ratio):
    settled = -6e-12 + 0.01e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    errors = -6e-12 + 30e-12 * ratio ** np.arange(16)
    beta, count = loop.settling_beta(errors, settled)
    assert beta == pytest.approx(1 - ratio, rel=1e-9)
    assert count == np.count_nonzero(np.abs(errors[1:] + 6e-12) > 0.05e-12)


def test_beta_stops_at_the_settled_noise():
    """Noise of 0.2 ps about the settled error would pull the ratio off if the tail were fitted."""
    settled = -6e-12 + 0.2e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    errors = -6e-12 + 30e-12 * 0.6 ** np.arange(16)
    errors[8:] = settled
    beta, count = loop.settling_beta(errors, settled)
    assert beta == pytest.approx(0.4, rel=1e-9)
    assert count == 7


def test_beta_is_not_set_by_the_first_pull():
    """The first regular injection overshoots, as it does through the capture curve at tt."""
    settled = np.full(8, -6e-12)
    errors = -6e-12 + 30e-12 * 0.75 ** np.arange(16)
    errors[2] = errors[1] * 1.04
    beta, _ = loop.settling_beta(errors, settled)
    assert beta == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("errors", [
    -6e-12 + 30e-12 * 0.8 ** np.arange(4),        # too short
    np.full(16, -6e-12),                          # already settled
    -6e-12 + 0.1e-12 * 0.8 ** np.arange(16),      # inside the settled spread
    -6e-12 + 1e-12 * 1.1 ** np.arange(16),        # growing
])
def test_beta_refuses_other_sequences(errors):
    settled = -6e-12 + 0.01e-12 * np.array([1, -1, 1, -1, 1, -1, 1, -1])
    with pytest.raises(loop.BenchError):
        loop.settling_beta(errors, settled)


def test_beta_without_a_settled_window_fails():
    with pytest.raises(loop.BenchError, match="no settled error"):
        loop.settling_beta(-6e-12 + 30e-12 * 0.8 ** np.arange(16), [np.nan] * 8)


def test_handover_step_in_both_orders():
    settling = np.array([9e-12, 7e-12, 6e-12])
    assert loop.handover_step(settling, np.array([5.5e-12])) == pytest.approx((-0.5e-12, -1e-12))
    assert loop.handover_step(settling[::-1], np.array([10e-12])) == pytest.approx((1e-12, 2e-12))


def test_injections_are_written(tmp_path):
    path = tmp_path / "injections.csv"
    loop.write_injections(path, {"error_ps": [37e-12, 20e-12, 12e-12], "ten_cycle_error_ps": [-6.5e-12]})
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["injection", "error_ps", "ten_cycle_error_ps"]
    assert rows[1] == ["1", "37.000", "-6.500"]
    assert rows[3] == ["3", "12.000", ""]


# STATE HANDOVER

def rc_ladder(split, tail):
    text = (runner.ROOT / "tests" / "cases" / "loop_handover.sp").read_text()
    return text.replace(".param split=1n", f".param split={split}").replace(".end\n", tail + ".end\n")


def test_handover_continues_a_known_state(tmp_path):
    first = runner.run(tmp_path, "first", rc_ladder("1n", ""))
    state = loop.node_state(first, loop.driven_nodes(rc_ladder("1n", "")))
    assert sorted(line.split("=")[0] for line in state) == [".ic v(mid)", ".ic v(out)"]

    # Replace the rest start of the first part with the handed-over state, without uic, as the bench does.
    second_deck = rc_ladder("1n", "").replace(".ic v(mid)=0 v(out)=0", "\n".join(state))
    second_deck = second_deck.replace(" uic", "")
    second = runner.run(tmp_path, "second", second_deck)
    whole = runner.run(tmp_path, "whole", rc_ladder("2n", ""))
    names = ["v(mid)", "v(out)"]
    end_second = measure.read_raw(second, names)
    end_whole = measure.read_raw(whole, names)
    for name in names:
        assert end_second[name][-1] == pytest.approx(end_whole[name][-1], abs=1e-3)
    # out lags mid, so a swapped handover would show here
    assert end_whole["v(mid)"][-1] > end_whole["v(out)"][-1] + 0.05


def test_handover_replaces_one_node(tmp_path):
    first = runner.run(tmp_path, "first", rc_ladder("1n", ""))
    plain = loop.node_state(first, {"v(in)"})
    moved = loop.node_state(first, {"v(in)"}, {"V(MID)": 0.123})
    assert moved[0] == ".ic v(mid)=0.123" and plain[0] != moved[0]
    assert moved[1:] == plain[1:]
    with pytest.raises(loop.BenchError, match="v\\(vctrl\\)"):
        loop.node_state(first, {"v(in)"}, {"v(vctrl)": 0.3})


def test_driven_nodes_are_not_handed_over():
    text = "vin in 0 0.7\nvref ref_src 0 pulse(0 1 1n)\nrref ref_src ref_in 50\nvctl a b 0.1\n"
    assert loop.driven_nodes(text) == {"v(in)", "v(ref_src)"}


def test_handover_of_a_raw_without_nodes_fails(tmp_path):
    deck = "current only\nvin a 0 0.7\nra a 0 1k\n.save i(vin)\n.tran 1p 10p\n.end\n"
    raw = runner.run(tmp_path, "currents", deck)
    with pytest.raises(loop.BenchError, match="no node voltages"):
        loop.node_state(raw, set())


# MODEL COMPARISON

def first_order(start, settled, share, count=40):
    """First-order settling whose last 8 injections sit exactly at the settled error."""
    errors = settled + (start - settled) * (1 - share) ** np.arange(count)
    errors[-8:] = settled
    return errors


def test_same_response_from_other_offsets_agrees():
    figures = loop.comparison(first_order(37e-12, -6.5e-12, 0.3), first_order(30e-12, 0.0, 0.3))
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["transistor_settled_ps"] == pytest.approx(-6.5, abs=1e-3)
    assert figures["model_settled_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["model_initial_error_ps"] == pytest.approx(30)


def test_slower_model_gap_is_known_in_both_orders():
    fast = first_order(37e-12, 0.0, 0.2)
    slow = first_order(37e-12, 0.0, 0.1)
    expected = np.max(0.9 ** np.arange(20) - 0.8 ** np.arange(20)) * 100
    assert 25 < expected < 30
    for first, second in ((fast, slow), (slow, fast)):
        figures = loop.comparison(first, second)
        assert figures["model_error_pct"] == pytest.approx(expected, rel=1e-3)
        assert figures["model_error_restart_pct"] == pytest.approx(expected, rel=1e-3)


def test_regular_gap_starts_after_the_restart_injection():
    transistor = first_order(37e-12, 0.0, 0.5)
    model = transistor.copy()
    model[0] = 20e-12
    figures = loop.comparison(transistor, model)
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_error_restart_pct"] > 30


def test_gap_counts_only_the_first_twenty():
    transistor = first_order(37e-12, 0.0, 0.5)
    model = transistor.copy()
    model[21] = 37e-12
    figures = loop.comparison(transistor, model)
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_error_restart_pct"] == pytest.approx(0, abs=1e-6)

    # normalised on the regular start error of 18.5 ps, and outside the restart range
    model[20] = transistor[20] + 1.85e-12
    figures = loop.comparison(transistor, model)
    assert figures["model_error_pct"] == pytest.approx(10, rel=1e-6)
    assert figures["model_error_restart_pct"] == pytest.approx(0, abs=1e-6)

    model[19] = transistor[19] + 3.7e-12
    assert loop.comparison(transistor, model)["model_error_restart_pct"] == pytest.approx(10, rel=1e-6)


def test_settling_and_ten_cycle_runs_cover_the_compared_injections():
    assert min(loop.SETTLING_INJECTIONS.values()) + loop.TEN_CYCLES > loop.COMPARED


def test_comparison_with_a_missing_injection_fails():
    transistor = first_order(37e-12, 0.0, 0.2)
    model = transistor.copy()
    model[5] = np.nan
    with pytest.raises(loop.BenchError, match="model comparison"):
        loop.comparison(transistor, model)
    with pytest.raises(loop.BenchError, match="model comparison"):
        loop.comparison(transistor[:12], transistor)


def test_run_that_starts_settled_cannot_be_compared():
    with pytest.raises(loop.BenchError, match="model comparison"):
        loop.comparison(np.full(40, 2e-12), first_order(37e-12, 0.0, 0.2))


def test_model_curve_follows_the_tuning_run():
    voltages, periods = curve()
    grid = np.linspace(0.25, 0.45, 11)
    assert loop.model_curve((voltages, periods), grid) == pytest.approx(270e-12 - 100e-12 * (grid - 0.25))


# START VOLTAGE

def curve():
    voltages = np.linspace(0.25, 0.45, 21)
    return voltages, 270e-12 - 100e-12 * (voltages - 0.25)


def test_voltage_for_a_period():
    assert loop.voltage_for(curve(), 260e-12) == pytest.approx(0.35)
    assert loop.voltage_for(curve(), 250e-12) == pytest.approx(0.45)


def test_voltage_outside_the_curve_is_none():
    assert loop.voltage_for(curve(), 240e-12) is None
    assert loop.voltage_for(curve(), 280e-12) is None


def test_period_at_a_voltage():
    assert loop.period_at(curve(), 0.30) == pytest.approx(265e-12)


# WIRE LOAD

def test_wire_line_follows_the_scale(monkeypatch):
    monkeypatch.delenv("ONEFOLD_WIRE_LINE", raising=False)
    assert loop.wire_line() == "0.15f"
    monkeypatch.setattr(loop, "wire_scale", 2.0)
    assert loop.wire_line() == "0.3f"
    monkeypatch.setenv("ONEFOLD_WIRE_LINE", "0.2f")
    assert loop.wire_line() == "0.4f"


def test_wire_line_in_other_units_cannot_be_scaled(monkeypatch):
    monkeypatch.setattr(loop, "wire_scale", 2.0)
    monkeypatch.setenv("ONEFOLD_WIRE_LINE", "1e-16")
    with pytest.raises(loop.BenchError, match="not in fF"):
        loop.wire_line()


def test_doubled_wire_codes_cover_the_loop_corners():
    assert set(loop.COARSE_WIRE2X) == set(loop.COARSE) == set(loop.WIRE_SETTLING_INJECTIONS)


# CODE LEVELS AND PINS

def test_trim_mid_sets_four_units_in_each_stage():
    word = loop.trim_mid()
    for stage in range(4):
        assert sum(word >> unit & 1 for unit in range(stage, 32, 4)) == 4
    assert loop.trim_sum(word) == 16
    assert loop.trim_sum(0) == 0


def test_code_levels_msb_first():
    lines = loop.code_levels("coarse", 0b100001, 6, 0.7)
    assert lines[0] == "vcoarse5 coarse5 0 0.7"
    assert lines[4] == "vcoarse1 coarse1 0 0"
    assert lines[5] == "vcoarse0 coarse0 0 0.7"


def test_core_pins_follow_the_subcircuit():
    text = (runner.ROOT / "spice" / "onefold_core.sp").read_text()
    header = text.split(".subckt", 1)[1]
    ports = []
    for line in header.splitlines():
        if ports and not line.startswith("+"):
            break
        ports += [word for word in line.lstrip("+").split() if "=" not in word]
    assert ports[0] == "onefold_core"
    assert len(ports[1:]) == len(loop.CORE_PINS)
    named = dict(zip(ports[1:], loop.CORE_PINS))
    assert named["vss"] == "0"
    assert named["clk_fabric"] == "clk"
    assert all(named[port] == port for port in ports[1:] if port not in ("vss", "clk_fabric"))


# MODEL RUN

def fake_parts(pin_offset):
    errors = np.linspace(-60e-12, 60e-12, 13)
    charge = SimpleNamespace(error=list(errors), charge=list((errors - pin_offset) * 2e-5), leak_a=0.0,
                             outw_window_s=25e-12, pin_offset_s=pin_offset, gate_open_s=10e-12, run="charge")
    pump = SimpleNamespace(icp_a=[10e-6, 20e-6, 30e-6, 40e-6], run="pump")
    capture = {"capture": 1.0, "sel_rise_t": -0.25, "sel_fall_t": 0.25, "fb_delay_s": 50e-12, "run": "capture",
               "capture_error_t": [-0.14, 0.0, 0.14], "capture_shift_t": [0.0, 0.0, -0.04]}
    return charge, pump, 0.64e-12, capture


def test_model_params_carry_the_tuning_curve():
    setup = runner.Corner(name="tt", process="tt", vdd=0.7, temp=25, header="", netlist="", folder=Path("."))
    params = loop.model_params(setup, 18, curve(), fake_parts(-6.5e-12))
    assert params.band_codes == [18]
    assert params.band_temps_c == [25]
    assert np.array(params.band_period)[0, 0] == pytest.approx(270e-12 - 100e-12 * (np.array(params.band_vctrl) - 0.25))
    assert params.runs["band_period"] == "tuning_c18"
    assert params.capture_shift_t == [0.0, 0.0, -0.04]


@pytest.mark.parametrize("pin_offset", [-6.5e-12, 4e-12])
def test_model_run_starts_late_and_settles_at_the_pin_offset(pin_offset):
    setup = runner.Corner(name="tt", process="tt", vdd=0.7, temp=25, header="", netlist="", folder=Path("."))
    params = loop.model_params(setup, 18, curve(), fake_parts(pin_offset))
    start = loop.voltage_for(curve(), (loop.T_REF + 37e-12) / loop.N_DIVIDE)
    errors = loop.model_errors(params, 18, start, 200)
    assert len(errors) == 200 and np.all(np.isfinite(errors))
    assert errors[0] == pytest.approx(37e-12, abs=0.5e-12)
    assert errors[-1] == pytest.approx(pin_offset, abs=0.1e-12)
