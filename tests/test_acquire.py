import re

import numpy as np
import pytest

import acquire
import measure
import rtl_sim
import runner
from measure import MeasureError

VDD = 0.7
LEVEL = VDD / 2
NS = 1e-9
PS = 1e-12
STEP = 1e-12
T_RING = acquire.T_REF / acquire.N_DIVIDE
LOGIC_DELAY = 30 * PS         # ref_clk edge to a logic output crossing
PFD_DELAY = 10 * PS           # ref_clk to ref_pfd
WINDOW = 60 * PS              # sel high either side of the ring edge

K0 = acquire.FIRST + acquire.FREE_EDGES * acquire.T_REF
K1, K2 = K0 + acquire.T_REF, K0 + 2 * acquire.T_REF
LAUNCH = K2 + PFD_DELAY + 50 * PS
END = acquire.schedule()[2]

# Ring late at the first injection by more than the window, then captured and settling.
OFFSETS = ([150 * PS, -27 * PS, -18 * PS, -12 * PS, 5 * PS, -4 * PS, -3 * PS, 2 * PS]
           + [-1 * PS] * acquire.INJECTIONS)[:acquire.INJECTIONS]
LARGEST_LAST = max(abs(offset) for offset in OFFSETS[-acquire.LAST:]) * 1e12
VCTRL_K0 = 0.350
HOLD_DROP = 0.085


def wave(corners, stop=END + 0.1 * NS, edge=20 * PS):
    """A trace on a 1 ps grid through (time, level) corners, each change taking edge."""
    t = np.arange(0.0, stop, STEP)
    times, values = [0.0], [corners[0][1]]
    for time, value in corners[1:]:
        times += [time - edge / 2, time + edge / 2]
        values += [values[-1], value]
    times.append(stop)
    values.append(values[-1])
    return t, np.interp(t, times, values)


def ring_corners(offsets):
    """Ring rising edges every T_RING, each injection's edge at its reference edge plus its offset and
    N - 1 edges spread between injections; free running before k0, high through the restart hold."""
    rises = list(np.arange(0.2 * NS, K0, T_RING))
    injected = [K2 + PFD_DELAY + j * acquire.T_REF + offset for j, offset in enumerate(offsets, start=1)]
    start = LAUNCH + T_RING / 2
    for edge in injected:
        rises += list(np.linspace(start, edge, acquire.N_DIVIDE, endpoint=False)[1:]) + [edge]
        start = edge
    rises += list(np.arange(start + T_RING, END + 0.1 * NS, T_RING))
    corners = [(0.0, 0.0)]
    for rise in rises:
        if rise < K0:
            corners += [(rise, VDD), (rise + T_RING / 2, 0.0)]
    corners += [(K1 + acquire.T_REF / 2 + 100 * PS, VDD), (LAUNCH + 60 * PS, 0.0)]
    for rise in rises:
        if rise > LAUNCH:
            corners += [(rise, VDD), (rise + T_RING / 2, 0.0)]
    return corners, injected


def sel_corners(injected, windows=None):
    corners = [(0.0, VDD), (50 * PS, 0.0), (K0 + 50 * PS, VDD), (LAUNCH, 0.0)]
    for edge in injected[:windows]:
        corners += [(edge - WINDOW, VDD), (edge + WINDOW, 0.0)]
    return corners


def vctrl_corners(injected, hold_drop):
    """Held at the preset to k0, a step down within the restart hold, and 2 mV up after each window."""
    level = VCTRL_K0 - hold_drop
    corners = [(0.0, VCTRL_K0), (K1 + acquire.T_REF / 2 + 0.5 * NS, level)]
    for edge in injected:
        level += 0.002
        corners.append((edge + WINDOW + 30 * PS, level))
    return corners


def reference_corners(delay=0.0):
    corners = [(0.0, 0.0)]
    rise = acquire.FIRST
    while rise < END + 0.1 * NS:
        corners += [(rise + delay, VDD), (rise + delay + acquire.T_REF / 2, 0.0)]
        rise += acquire.T_REF
    return corners


def run_waves(offsets=OFFSETS, en_edge=1, hold_drop=HOLD_DROP, windows=None, restart_fall=K1, launch=None):
    ring, injected = ring_corners(offsets)
    sel = sel_corners(injected, windows)
    if launch is not None:
        sel = [(time, value) if time != LAUNCH else (launch, value) for time, value in sel]
    shapes = {
        "v(ref_clk)": reference_corners(),
        "v(xcore.ref_pfd)": reference_corners(PFD_DELAY),
        "v(preset)": [(0.0, VDD), (K0 + LOGIC_DELAY, 0.0)],
        "v(restart)": [(0.0, 0.0), (K0 + LOGIC_DELAY, VDD), (restart_fall + LOGIC_DELAY, 0.0)],
        "v(inj_en)": [(0.0, 0.0), (K0 + LOGIC_DELAY, VDD)],
        "v(en)": [(0.0, 0.0), ((K0 + en_edge * acquire.T_REF) + LOGIC_DELAY, VDD)],
        "v(xcore.sel)": sel,
        "v(xcore.ring)": ring,
        "v(vctrl)": vctrl_corners(injected, hold_drop),
        "v(xcore.up)": [(0.0, 0.0)],
        "v(xcore.dn)": [(0.0, 0.0)],
    }
    waves = {}
    for name, corners in shapes.items():
        waves["time"], waves[name] = wave(corners)
    return waves, injected


# WHOLE RUN

def test_figures_of_a_known_run():
    waves, injected = run_waves()
    found = acquire.figures(VDD, waves, END)
    assert found["acquire_k0_ns"] == pytest.approx(K0 * 1e9, abs=1e-3)
    assert found["acquire_en_edge"] == 1
    assert found["acquire_launch_ps"] == pytest.approx(50, abs=0.5)
    assert found["acquire_vctrl_k0_v"] == pytest.approx(VCTRL_K0, abs=1e-6)
    assert found["acquire_vctrl_k1_v"] == pytest.approx(VCTRL_K0, abs=1e-6)
    assert found["acquire_hold_step_mv"] == pytest.approx(-85.0, abs=0.05)
    assert found["acquire_vctrl_inject_v"] == pytest.approx(VCTRL_K0 - HOLD_DROP, abs=1e-4)
    assert found["acquire_missed"] == 1
    assert found["acquire_captured_first"] == 0
    for index, offset in enumerate(OFFSETS, start=1):
        assert found[f"acquire_offset_ps_{index}"] == pytest.approx(offset * 1e12, abs=0.05)
    assert found["acquire_last3_offset_max_ps"] == pytest.approx(LARGEST_LAST, abs=0.05)
    assert not any("error" in name for name in found)


def test_a_captured_first_injection_and_a_late_pump_enable():
    offsets = [-27 * PS] + OFFSETS[1:]
    waves, _ = run_waves(offsets=offsets, en_edge=2, hold_drop=0.0)
    found = acquire.figures(VDD, waves, END)
    assert found["acquire_en_edge"] == 2
    assert found["acquire_missed"] == 0
    assert found["acquire_captured_first"] == 1
    assert found["acquire_offset_ps_1"] == pytest.approx(-27, abs=0.05)
    assert found["acquire_hold_step_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("last", [(-7, 2, 4), (4, 2, -7)])
def test_settled_figure_is_the_largest_magnitude_in_either_order(last):
    offsets = OFFSETS[:-3] + [value * PS for value in last]
    waves, _ = run_waves(offsets=offsets)
    assert acquire.figures(VDD, waves, END)["acquire_last3_offset_max_ps"] == pytest.approx(7, abs=0.05)


def test_largest_keeps_magnitude_and_refuses_nan():
    assert acquire.largest([-3.0, 2.0]) == 3.0
    assert acquire.largest([2.0, -3.0]) == 3.0
    with pytest.raises(MeasureError):
        acquire.largest([1.0, np.nan])
    with pytest.raises(MeasureError):
        acquire.largest([])


# REFUSED RUNS

def test_a_missing_trace_is_refused():
    waves, _ = run_waves()
    del waves["v(en)"]
    with pytest.raises(MeasureError, match="no trace v\\(en\\)"):
        acquire.figures(VDD, waves, END)


def test_a_run_that_ended_short_is_refused():
    waves, _ = run_waves()
    with pytest.raises(MeasureError, match="short"):
        acquire.figures(VDD, waves, END + 1 * NS)


@pytest.mark.parametrize("windows", [acquire.INJECTIONS - 1, acquire.INJECTIONS - 2])
def test_a_missing_window_is_refused(windows):
    waves, _ = run_waves(windows=windows)
    with pytest.raises(MeasureError, match="injections were due"):
        acquire.figures(VDD, waves, END)


def test_an_extra_window_is_refused():
    waves, injected = run_waves()
    t = waves["time"]
    extra = (t > injected[1] + 1 * NS) & (t < injected[1] + 1.1 * NS)
    waves["v(xcore.sel)"][extra] = VDD
    with pytest.raises(MeasureError, match="injections were due"):
        acquire.figures(VDD, waves, END)


def test_a_window_cut_by_the_end_of_the_record_is_refused():
    waves, injected = run_waves()
    keep = waves["time"] < injected[-1]
    cut = {name: trace[keep] for name, trace in waves.items()}
    with pytest.raises(MeasureError, match="injections were due"):
        acquire.figures(VDD, cut, injected[-1] - 2 * STEP)


def test_a_window_after_the_wrong_count_of_ring_cycles_is_a_slip():
    waves, injected = run_waves()
    assert acquire.figures(VDD, waves, END)["acquire_slips"] == 0
    t = waves["time"]
    # one ring pulse removed between the second and third windows
    gap = (t > injected[1] + 5.4 * T_RING) & (t < injected[1] + 6.6 * T_RING)
    waves["v(xcore.ring)"][gap] = 0.0
    assert acquire.figures(VDD, waves, END)["acquire_slips"] == 1


def test_a_launch_before_k2_is_refused():
    waves, _ = run_waves(launch=K1 + acquire.T_REF / 2 + 100 * PS)
    with pytest.raises(MeasureError, match="sel fell"):
        acquire.figures(VDD, waves, END)


def test_a_launch_long_after_k2_is_refused():
    waves, _ = run_waves(launch=K2 + 200 * PS)
    with pytest.raises(MeasureError, match="sel fell"):
        acquire.figures(VDD, waves, END)


def test_a_restart_that_falls_on_the_wrong_edge_is_refused():
    waves, _ = run_waves(restart_fall=K2)
    with pytest.raises(MeasureError, match="restart did not fall"):
        acquire.figures(VDD, waves, END)


def test_a_pump_enable_that_never_rises_is_refused():
    waves, _ = run_waves()
    waves["v(en)"][:] = 0.0
    with pytest.raises(MeasureError, match="no rise"):
        acquire.figures(VDD, waves, END)


def test_nan_in_a_trace_is_refused():
    waves, _ = run_waves()
    waves["v(xcore.ring)"][len(waves["time"]) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        acquire.figures(VDD, waves, END)


# RAW FILE

RAW_DECK = """acquire traces
.subckt core vss
vpfd ref_pfd vss pulse(0 0.7 1n 20p 20p 2n 4n)
vsel sel vss pulse(0 0.7 2n 20p 20p 0.1n 4n)
vring ring vss pulse(0 0.7 0.1n 20p 20p 0.1n 0.25n)
vup up vss 0
vdn dn vss 0
.ends
xcore 0 core
vclk ref_clk 0 pulse(0 0.7 1n 20p 20p 2n 4n)
vpreset preset 0 0
vrestart restart 0 0
vinj inj_en 0 0
ven en 0 0
vvctrl vctrl 0 0.35
.save {traces}
.tran 5p 10n
.end
"""


def test_a_truncated_raw_file_is_refused(tmp_path):
    raw = runner.run(tmp_path, "traces", RAW_DECK.format(traces=" ".join(acquire.TRACES)))
    waves = measure.read_raw(raw, acquire.TRACES)
    assert set(acquire.TRACES) <= set(waves)
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) - 100])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(raw, acquire.TRACES)


def test_a_raw_file_without_a_trace_is_refused(tmp_path):
    raw = runner.run(tmp_path, "traces", RAW_DECK.format(traces=" ".join(acquire.TRACES[:-1])))
    with pytest.raises(MeasureError, match="no trace"):
        measure.read_raw(raw, acquire.TRACES)


# STALLS

def test_a_stall_behind_singular_matrix_warnings_is_seen(tmp_path):
    log = tmp_path / "acquire.log"
    log.write_text("Warning: singular matrix:  check node n.x#di\n\n"
                   "doAnalyses: TRAN:  Timestep too small; time = 2e-08\n")
    failure = runner.SpiceError("acquire: ngspice reports 'Warning: singular matrix:  check node n.x#di'")
    assert acquire.stalled(log, failure)


def test_other_failures_are_not_stalls(tmp_path):
    log = tmp_path / "acquire.log"
    log.write_text("Error: unknown subckt\n")
    failure = runner.SpiceError("acquire: ngspice reports 'Error: unknown subckt'")
    assert not acquire.stalled(log, failure)
    assert not acquire.stalled(tmp_path / "missing.log", failure)


# DECK PARTS

def test_schedule_puts_k0_after_the_free_edges():
    k0, launch, end = acquire.schedule()
    assert k0 == pytest.approx(acquire.FIRST + acquire.FREE_EDGES * acquire.T_REF)
    assert launch == pytest.approx(k0 + 2 * acquire.T_REF)
    assert end == pytest.approx(launch + acquire.INJECTIONS * acquire.T_REF + acquire.END_MARGIN)


def corner(name, folder):
    return runner.Corner(name=name, process=name, vdd=VDD, temp=25.0, header="header.spice",
                         netlist="cells.spice", folder=folder)


@pytest.mark.parametrize("process, source", [("tt", "pulse("), ("ff", "pwl(")])
def test_deck_runs_to_the_schedule_end_with_the_loop_reference(tmp_path, process, source):
    text = acquire.deck(corner(process, tmp_path), tmp_path / "logic.vvp", [".ic v(xcore.ring)=0"], acquire.STEP)
    reference = [line for line in text.splitlines() if line.startswith("vref ")]
    assert len(reference) == 1 and source in reference[0]
    assert f"pulse(0 {VDD} {acquire.FIRST:g} " in text or process == "ff"
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert float(tran.group(2)) == pytest.approx(acquire.schedule()[2])
    assert float(tran.group(3)) == pytest.approx(acquire.STEP)
    assert ".ic v(xcore.ring)=0" in text and " uic" not in text
    assert f'sim_args=["{tmp_path / "logic.vvp"}"]' in text


def state_lines():
    names = ["vdd", "ref_src", "step", "vctrl", "preset", "trim3", "coarse0", "xcore.ring", "xcore.xpump.gp1",
             *acquire.MONITOR_START]
    return [f".ic v({name})=0.612" for name in names]


def test_start_state_leaves_driven_nodes_and_empties_the_monitor():
    lines = acquire.start_state(state_lines(), VDD)
    values = dict(re.match(r"\.ic v\((\S+)\)=(\S+)", line).groups() for line in lines)
    for name in ("vdd", "ref_src", "step", "preset", "trim3", "coarse0"):
        assert name not in values
    assert float(values["xcore.ring"]) == 0.612 and float(values["xcore.xpump.gp1"]) == 0.612
    assert float(values["xcore.xrefmon.high"]) == 0.0 and float(values["ref_lost"]) == 0.0
    assert float(values["xcore.xrefmon.high_b"]) == VDD
    assert float(values["vctrl"]) == pytest.approx(VDD / 2)
    assert sum(line.startswith(".ic v(vctrl)") for line in lines) == 1


def test_start_state_refuses_a_state_without_the_monitor():
    lines = [line for line in state_lines() if "xrefmon.low)" not in line]
    with pytest.raises(acquire.BenchError, match="xrefmon.low"):
        acquire.start_state(lines, VDD)


def test_start_state_refuses_a_garbled_line():
    with pytest.raises(acquire.BenchError, match="unreadable"):
        acquire.start_state(state_lines() + [".ic v(xcore.ring 0.3"], VDD)


# LOGIC WRAPPER

def wrapper_ports(direction):
    """Bits of the bench wrapper's ports of one direction, in declaration order, vectors MSB first."""
    text = acquire.WRAPPER.read_text()
    bits = []
    for width, name in re.findall(rf"^\s*{direction}\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.M):
        name = {"nsel_core": "nsel"}.get(name, name)
        bits += [f"{name}{bit}" for bit in reversed(range(int(width) + 1))] if width else [name]
    return bits


def test_bridges_follow_the_wrapper_ports():
    # d_cosim maps its vectors onto the module's ports by position, so a swap would pass silently.
    assert wrapper_ports("input") == acquire.LOGIC_IN
    assert wrapper_ports("output") == acquire.LOGIC_OUT
    assert set(acquire.LOGIC_IN + acquire.LOGIC_OUT) - {"lock", "lol"} <= set(acquire.CORE_PINS)


def test_wrapper_hands_the_sequence_to_the_sequencer(tmp_path):
    bench = acquire.ROOT / "tests" / "logic" / "acquire_tb.sv"
    log = rtl_sim.run(tmp_path, [acquire.WRAPPER, bench], "acquire_tb", parameters={"COARSE": 12})
    found = rtl_sim.printed(log, ["pd_start", "preset_start", "coarse_start", "icp_start", "trim_units",
                                 "trim_fast_start", "nsel_start", "restart_rise", "restart_fall", "inj_en_rise",
                                 "preset_fall", "en_rise", "static_changes", "unknown_samples", "lock_end"])
    k0 = acquire.FREE_EDGES + 1
    assert found["pd_start"] == 0 and found["preset_start"] == 1
    assert found["coarse_start"] == 12 and found["icp_start"] == 2 and found["trim_units"] == 16
    assert found["trim_fast_start"] == 1 and found["nsel_start"] == 1
    assert found["restart_rise"] == k0 and found["inj_en_rise"] == k0 and found["preset_fall"] == k0
    assert found["restart_fall"] == k0 + 1
    # en rises at k1 with the sequencer of today and at k2 once it waits for the launch
    assert found["en_rise"] in (k0 + 1, k0 + 2)
    assert found["static_changes"] == 0 and found["unknown_samples"] == 0 and found["lock_end"] == 0
