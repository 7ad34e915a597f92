import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import measure  # noqa: E402
import refloss  # noqa: E402
import rtl_sim  # noqa: E402
import runner  # noqa: E402
from loop import CORE_PINS  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "acquire_logic.sv"

T_REF = 4e-9
N_DIVIDE = 16
EDGE = 30e-12
FIRST = 0.5e-9              # first reference rising edge
FREE_EDGES = 1              # reference edges of free running before the search reports done
# Four injections show the first capture and the offset falling after it, by 5.7, 4.9 and 4.2 ps at tt
# with the pump enabled from the launch. More would only extend that decay.
INJECTIONS = 4
LAST = 3                    # injections behind the settled figure
# After the last injection's reference edge, for its window to close. Without capture the windows
# follow the slow ring, and with the pump enabled from k1 the fourth closed 1.26 ns after its
# reference edge at tt and 1.75 ns at ff.
END_MARGIN = 2.5e-9
# 100 points a ring cycle, as in the loop and reference-stop benches. At 5 ps the run stalled at tt
# near an injection window, with the pump enabled from k1 or from the launch, and at ff within its
# first nanosecond, also with a corner every 2.5 ps around each reference rising edge.
STEP = 2.5e-12
BEFORE = 20e-12             # vctrl is read this long before each edge
PFD_CLEAR = 0.1e-9          # from sel falling to the PFD latches cleared

# Coarse code that a search by fb count leaves at N = 16 on the core's own tuning, with vctrl preset.
# At tt code 12 runs 1 % fast there, and code 13 locks at 0.379 V in the loop bench, so
# it starts about 2 % slow. At ss code 3 runs 2.6 % fast and code 4 locks at 0.388 V. The model
# bench's search picks 13, 4 and 30 from the band table, which misses this tuning by about 0.3 band.
COARSE = {"tt": 12, "ss": 3, "ff": 30}

LOGIC_IN, LOGIC_OUT = rtl_sim.LOGIC_IN, rtl_sim.LOGIC_OUT
TRACES = ["v(ref_clk)", "v(xcore.ref_pfd)", "v(preset)", "v(restart)", "v(inj_en)", "v(en)", "v(xcore.sel)",
          "v(xcore.ring)", "v(vctrl)", "v(xcore.up)", "v(xcore.dn)"]

# The pre-run holds the reference low for 200 ns, so the monitor's timers have run out and ref_lost is
# high at its end. They start empty here, as under a running reference.
MONITOR_START = {"xcore.xrefmon.high": 0.0, "xcore.xrefmon.low": 0.0, "xcore.xrefmon.lost_x": 0.0,
                 "xcore.xrefmon.high_b": None, "xcore.xrefmon.low_b": None, "ref_lost": 0.0}


class BenchError(Exception):
    pass


# DECK

def schedule():
    """Reference edges k0 (SEARCH to ACQUIRE), k2 (the launch) and the end of the run."""
    k0 = FIRST + FREE_EDGES * T_REF
    launch = k0 + 2 * T_REF
    return k0, launch, launch + INJECTIONS * T_REF + END_MARGIN


def start_state(state, vdd):
    """The pre-run's .ic lines for this run: the monitor empty, vctrl at its preset, and no line on
    a node that a source or the logic drives."""
    driven = {"vdd", "ref_src", "step", "vctrl", *LOGIC_OUT}
    lines, seen = [], set()
    for line in state:
        fields = line.split()
        if len(fields) != 2 or not fields[1].lower().startswith("v(") or ")=" not in fields[1]:
            raise BenchError(f"unreadable pre-run state line {line!r}")
        name = fields[1][2:fields[1].index(")=")].lower()
        seen.add(name)
        if name in driven:
            continue
        if name in MONITOR_START:
            value = MONITOR_START[name]
            lines.append(f".ic v({name})={vdd if value is None else value:.6g}")
        else:
            lines.append(line)
    missing = sorted(set(MONITOR_START) - seen)
    if missing:
        raise BenchError(f"the pre-run state holds no {', '.join(missing)}")
    # The preset switch holds vctrl at the divider's middle, half the supply.
    return lines + [f".ic v(vctrl)={vdd / 2:.6g}"]


def deck(setup, image, state, step):
    vdd = setup.vdd
    _, _, end = schedule()
    lines = [
        "onefold acquisition from the sequencer",
        *setup.includes(),
        ".include spice/onefold_core.sp",
        # XSPICE devices cut trtol to 1 for the whole circuit, and the bridges need no such accuracy.
        ".options method=trap xtrtol=7",
        f"xcore {' '.join(CORE_PINS)} onefold_core",
        "cspine clk 0 50f",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 {vdd}",
        "",
        "* REFERENCE THROUGH 50 OHM",
        *loop.reference_source(vdd, FIRST, end, setup.process in loop.REF_CORNER_PROCESSES, rise=EDGE),
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "* LOGIC",
        *rtl_sim.cosim_lines(vdd, image),
        "",
        "* START",
        # The operating point holds every node at the pre-run's settled state and then lets go. The
        # bridges give 0 there and reach the logic's levels 20 ps into the run. That glitch on icp
        # moves the pump's leg gate lines by under 1 mV, of which 0.2 and 0.4 mV remain at k0 at tt.
        *state,
        ".save " + " ".join(TRACES),
        f".tran {step / 5:.4g} {end:.6g} 0 {step:.4g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# FIGURES

def _after(edges, time):
    later = edges[edges > time]
    if not len(later):
        raise MeasureError(f"no edge after {time:.6g} s")
    return later[0]


def _level_edge(t, trace, level, edge, start, limit, name):
    """The first crossing of a logic output after an edge at start, which must come within limit."""
    found = refloss.first_crossing(t, trace, level, edge, start)
    if found - start > limit:
        raise MeasureError(f"{name} did not {edge} within {limit * 1e12:.0f} ps of the reference edge at "
                           f"{start:.6g} s (it did at {found:.6g} s)")
    return found


def sequence_edges(t, waves, level):
    """k0, k1 and k2 on ref_clk and on ref_pfd, from the logic's own outputs, checked against the
    sequencer's entry into ACQUIRE."""
    ref_clk = measure.crossings(t, waves["v(ref_clk)"], level, "rise")
    restart = refloss.first_crossing(t, waves["v(restart)"], level, "rise", t[0])
    before = ref_clk[ref_clk < restart]
    if not len(before):
        raise MeasureError(f"restart rose at {restart:.6g} s with no reference edge before it")
    k0 = before[-1]
    k1, k2 = _after(ref_clk, k0), _after(ref_clk, _after(ref_clk, k0))
    for a, b in ((k0, k1), (k1, k2)):
        if abs(b - a - T_REF) > 0.01 * T_REF:
            raise MeasureError(f"reference edges at {a:.6g} and {b:.6g} s are not a period apart")

    limit = T_REF / 4
    _level_edge(t, waves["v(restart)"], level, "rise", k0, limit, "restart")
    _level_edge(t, waves["v(inj_en)"], level, "rise", k0, limit, "inj_en")
    _level_edge(t, waves["v(preset)"], level, "fall", k0, limit, "preset")
    restart_fall = _level_edge(t, waves["v(restart)"], level, "fall", k1, limit, "restart")
    for name, high in (("v(restart)", False), ("v(inj_en)", False), ("v(preset)", True)):
        if (np.interp(k0 - BEFORE, t, waves[name]) > level) != high:
            raise MeasureError(f"{name} had already changed before k0 at {k0:.6g} s")

    # The counter holds restart to the next reference falling edge, so the ring is launched on the
    # rising edge after it.
    falls = measure.crossings(t, waves["v(ref_clk)"], level, "fall")
    expected = _after(ref_clk, _after(falls, restart_fall))
    if abs(expected - k2) > EDGE:
        raise MeasureError(f"the reference edge after the restart hold is at {expected:.6g} s, "
                           f"not k2 at {k2:.6g} s")

    ref_pfd = measure.crossings(t, waves["v(xcore.ref_pfd)"], level, "rise")
    pfd = []
    for edge in (k0, k1, k2):
        near = ref_pfd[np.abs(ref_pfd - edge) < T_REF / 4]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} ref_pfd edges near the ref_clk edge at {edge:.6g} s")
        pfd.append(near[0])
    return (k0, k1, k2), pfd, ref_pfd


def en_edge(t, en, level, ks):
    """Index of the reference edge (1 for k1, 2 for k2) after which the pump enable rose."""
    rise = refloss.first_crossing(t, en, level, "rise", ks[0])
    index = int(np.searchsorted(ks, rise)) - 1
    if index < 0 or rise - ks[index] > T_REF / 4:
        raise MeasureError(f"en rose at {rise:.6g} s, on no reference edge from k0 to k2")
    return index


def launch(t, sel, level, pfd):
    """The sel fall that ends the restart window. sel rises at k0, stays high through the restart hold
    and falls as tap rises after the launched edge, so the fall must follow k2 (pfd[2]) within half a
    ring cycle."""
    opened = refloss.first_crossing(t, sel, level, "rise", t[0])
    if not pfd[0] < opened < pfd[1]:
        raise MeasureError(f"sel first rose at {opened:.6g} s, not between k0 and k1")
    fall = refloss.first_crossing(t, sel, level, "fall", opened)
    if not pfd[2] < fall < pfd[2] + T_REF / N_DIVIDE / 2:
        raise MeasureError(f"sel fell at {fall:.6g} s, where the launch on k2 at {pfd[2]:.6g} s closes it "
                           f"within {T_REF / N_DIVIDE / 2 * 1e12:.0f} ps")
    return fall


def injections(t, ring, sel, ref_edges, level, launched, count):
    """Each of count sel windows after the launch: whether a reference edge came while sel was high,
    and the ring's first rising edge from the window's opening on less the nearest reference edge
    (ring late positive).

    ref_edges are the rising edges at the PFD. Exactly count whole windows must follow the launch.
    A slow ring's own edge can come after its window has closed, so the ring edge is not looked for
    inside the window. slips counts the windows that follow the one before by other than N ring
    rising edges, as when a window opens on a reference already high and adds a short ring cycle."""
    t, (ring, sel) = measure._check_wave(t, ring, sel)
    ref_edges = np.asarray(ref_edges, dtype=float)
    opens = measure.crossings(t, sel, level, "rise")
    closes = measure.crossings(t, sel, level, "fall")
    opens = opens[opens > launched]
    windows = [(begin, closes[closes > begin][0]) for begin in opens if np.any(closes > begin)]
    if len(opens) != count or len(windows) != count:
        raise MeasureError(f"{len(windows)} whole sel windows ({len(opens)} opened) after the launch where "
                           f"{count} injections were due")
    if not len(ref_edges):
        raise MeasureError("no reference edge at the PFD")
    ring_edges = measure.crossings(t, ring, level, "rise")
    captured, offsets, slips, previous = [], [], 0, None
    for index, (begin, end) in enumerate(windows, start=1):
        after = np.flatnonzero(ring_edges >= begin)
        if not len(after):
            raise MeasureError(f"no ring edge after window {index} at {begin:.6g} s")
        slips += int(previous is not None and after[0] - previous != N_DIVIDE)
        previous = after[0]
        edge = ring_edges[after[0]]
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        if abs(edge - nearest) > T_REF / 2:
            raise MeasureError(f"no reference edge within half a period of the ring edge of window {index}")
        captured.append(bool(np.any((ref_edges >= begin) & (ref_edges <= end))))
        offsets.append(edge - nearest)
    return np.array(captured), np.array(offsets), slips, windows


def largest(values):
    """Largest magnitude of the values."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the largest of")
    return float(np.max(np.abs(values)))


def figures(vdd, waves, end):
    missing = [name for name in ["time"] + TRACES if name not in waves]
    if missing:
        raise MeasureError(f"no trace {', '.join(missing)}")
    t = waves["time"]
    if t[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the run ended at {t[-1]:.6g} s, short of {end:.6g} s")
    level = vdd / 2
    ks, pfd, ref_edges = sequence_edges(t, waves, level)
    launched = launch(t, waves["v(xcore.sel)"], level, pfd)
    captured, offsets, slips, windows = injections(t, waves["v(xcore.ring)"], waves["v(xcore.sel)"], ref_edges,
                                                   level, launched, INJECTIONS)

    vctrl = waves["v(vctrl)"]

    def before(time):
        return float(np.interp(time - BEFORE, t, vctrl))

    found = {
        "acquire_k0_ns": ks[0] * 1e9,
        "acquire_en_edge": en_edge(t, waves["v(en)"], level, ks),
        "acquire_launch_ps": (launched - pfd[2]) * 1e12,
        "acquire_vctrl_k0_v": before(ks[0]),
        "acquire_vctrl_k1_v": before(ks[1]),
        "acquire_vctrl_k2_v": before(ks[2]),
        "acquire_vctrl_inject_v": before(windows[0][0]),
        "acquire_hold_step_mv": (before(windows[0][0]) - before(ks[0])) * 1e3,
        "acquire_launch_step_mv": (float(np.interp(launched + PFD_CLEAR, t, vctrl)) - before(ks[2])) * 1e3,
        "acquire_vctrl_end_v": float(vctrl[-1]),
        "acquire_missed": int(np.count_nonzero(~captured)),
        "acquire_captured_first": int(captured[0]),
        "acquire_slips": slips,
    }
    for index, offset in enumerate(offsets, start=1):
        found[f"acquire_offset_ps_{index}"] = offset * 1e12
    found[f"acquire_last{LAST}_offset_max_ps"] = largest(offsets[-LAST:]) * 1e12
    return found


# MAIN

def stalled(log, failure):
    """True when ngspice stopped on a time step too small. The runner reports the log's first bad
    line, and the reference buffer's singular-matrix warnings come before the stall."""
    if runner.stalled(failure):
        return True
    return Path(log).is_file() and "timestep too small" in Path(log).read_text(errors="replace").lower()


def main():
    setup = runner.corner()
    if setup.name not in COARSE:
        raise BenchError(f"no search code for corner {setup.name}")
    coarse = COARSE[setup.name]
    image = rtl_sim.build(setup.folder, WRAPPER, "acquire_logic",
                          parameters={"COARSE": coarse, "FREE_EDGES": FREE_EDGES})
    # The pump bias is taken settled from the loop bench's quiet pre-run, in place of the
    # sequencer's 64 BIAS cycles.
    state = start_state(loop.settled_state(setup, coarse, setup.vdd / 2), setup.vdd)
    _, _, end = schedule()

    for step in (STEP, STEP / 2):
        name = "acquire" if step == STEP else "acquire_fine"
        try:
            raw = runner.run(setup.folder, name, deck(setup, image, state, step))
            break
        except runner.SpiceError as failure:
            if not stalled(setup.folder / f"{name}.log", failure) or step != STEP:
                raise
            print(f"acquire run stalled at {step * 1e12:g} ps, rerun at {step * 0.5e12:g} ps")
    waves = measure.read_raw(raw, TRACES)

    print(f"coarse_code = {coarse}")
    for name, value in figures(setup.vdd, waves, end).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"time_points = {len(waves['time'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, runner.SpiceError, MeasureError, rtl_sim.RtlError) as failure:
        print(f"acquire bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
