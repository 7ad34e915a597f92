import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _folder in (ROOT, ROOT / "benches"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

import measure as waveforms  # noqa: E402
import runner  # noqa: E402
from measure import MeasureError  # noqa: E402

T_REF = 4e-9
FIRST_EDGE = 2e-9                 # reference source delay, rising edges at FIRST_EDGE + k*T_REF
C_LOOP = 0.85e-12                 # the loop capacitor of spice/lf.sp, without its wire load
UPPER_RATIO = 0.586               # divider taps in the vmon cell
LOWER_RATIO = 0.414

# RAMP
# The comparators flip a few millivolts past their static threshold on a ramp (up to 5 mV), so
# each fine part starts a little before the nominal threshold and runs well past it.
LEAD = 0.003
TRAIL = 0.009
FINE_STEP = 3e-3                  # vctrl change a reference period in the fine parts
COARSE_STEP = 100e-3
MAX_GAP = 1.5 * FINE_STEP         # widest vctrl change between the two samples around a flip
POWER_UP = 2.5                    # periods with vctrl servoed after the supply ramp
SETTLE = 1.5                      # periods with vctrl servoed before a later hold

# HOLD
HOLD_PERIODS = 3                  # steps read in each hold
SAMPLE_LEAD = 0.1e-9              # vctrl is read this long before each clock edge
SERVO_SIEMENS = 1e-3
SERVO_EDGE = 1e-9

# SIMULATION
# The kit models stall where a node switches inside a long trapezoidal step, so the limit is 5 ps.
# Collinear source points on every clock edge and on the supply ramp add breakpoints there, and a run
# that still stalls is repeated once at 2.5 ps.
BREAK_SPACING = 10e-12
BREAK_BEFORE = 10e-12
BREAK_AFTER = 80e-12
MAX_STEPS = (5e-12, 2.5e-12)

EDGE = 30e-12
SUPPLY_RAMP = 1e-9
TRACES = ("v(vctrl)", "v(ref_clk)", "v(vhi)", "v(vlo)", "i(vsup)")


# THRESHOLDS

def edge_times(time, clk, vdd):
    edges = waveforms.crossings(time, clk, vdd / 2, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges in the run")
    periods = np.diff(edges)
    if np.any(np.abs(periods - T_REF) > 0.05 * T_REF):
        raise MeasureError("clock edges are not one reference period apart (missing edge?)")
    return edges


def decisions(time, vctrl, clk, out, vdd, start=0.0, settle=0.1e-9):
    """vctrl at each falling clock edge after start, where vmon decides, and the output level held after it.

    The output is read just before the next rising edge, where the logic samples it, and must sit
    within 10 % of a rail there."""
    time, (vctrl, clk, out) = waveforms._check_wave(time, vctrl, clk, out)
    rises = edge_times(time, clk, vdd)
    falls = waveforms.crossings(time, clk, vdd / 2, "fall")
    falls = falls[falls > start]
    rises = rises[rises > falls[0]] if len(falls) else rises[:0]
    falls = falls[falls < rises[-1]] if len(rises) else falls[:0]
    if len(falls) < 2 or len(falls) != len(rises) or np.any(rises <= falls):
        raise MeasureError(f"clock edges after {start * 1e9:.1f} ns do not alternate (missing edge?)")
    levels = np.interp(falls, time, vctrl)
    held = np.interp(rises - settle, time, out)
    undecided = (held > 0.1 * vdd) & (held < 0.9 * vdd)
    if np.any(undecided):
        at = rises[np.argmax(undecided)]
        raise MeasureError(f"output at {held[np.argmax(undecided)]:.3f} V, not at a rail, before the edge at {at * 1e9:.2f} ns")
    return levels, held > vdd / 2


def crossing(levels, states, rising, above, max_gap=MAX_GAP):
    """vctrl at which the output flips while vctrl moves one way, midway between the samples around the flip."""
    levels = np.asarray(levels, dtype=float)
    states = np.asarray(states, dtype=bool)
    if levels.size < 2 or levels.shape != states.shape:
        raise MeasureError("too few decisions to find a threshold")
    if np.any(np.diff(levels) * (1 if rising else -1) < -max_gap):
        raise MeasureError("vctrl does not move one way over this part of the ramp")
    flips = np.flatnonzero(states[1:] != states[:-1])
    direction = "rising" if rising else "falling"
    if flips.size == 0:
        raise MeasureError(f"output never flips while vctrl is {direction}")
    if flips.size > 1:
        raise MeasureError(f"output flips {flips.size} times while vctrl is {direction}")
    index = flips[0]
    becomes = states[index + 1]
    # An 'above' output must rise with vctrl rising and fall with it falling
    if becomes != (rising == above):
        raise MeasureError(f"output {'rises' if becomes else 'falls'} with vctrl {direction} (swapped polarity?)")
    gap = abs(levels[index + 1] - levels[index])
    if gap > max_gap:
        raise MeasureError(f"flip between samples {gap * 1e3:.2f} mV apart, outside the fine part of the ramp")
    return float(0.5 * (levels[index] + levels[index + 1]))


def thresholds(levels, states, above, max_gap=MAX_GAP):
    """Rising and falling thresholds of one output over a ramp up then down, with their mean and the hysteresis."""
    levels = np.asarray(levels, dtype=float)
    states = np.asarray(states, dtype=bool)
    if levels.size < 4:
        raise MeasureError("too few decisions to find a threshold")
    turn = int(np.argmax(levels))
    up = crossing(levels[:turn + 1], states[:turn + 1], True, above, max_gap)
    down = crossing(levels[turn:], states[turn:], False, above, max_gap)
    return {"up": up, "down": down, "mean": 0.5 * (up + down), "hysteresis": up - down}


# KICK

def steps(time, vctrl, clk, vdd, start, stop, lead=SAMPLE_LEAD):
    """Change of vctrl from one reference period to the next, read just before each clock edge from start to stop."""
    time, (vctrl, clk) = waveforms._check_wave(time, vctrl, clk)
    edges = edge_times(time, clk, vdd)
    edges = edges[(edges - lead > start) & (edges < stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return np.diff(np.interp(edges - lead, time, vctrl))


def largest_step(runs):
    """Step of largest magnitude over several runs of steps, as a magnitude."""
    values = np.concatenate([np.asarray(run, dtype=float).ravel() for run in runs]) if runs else np.array([])
    if values.size == 0:
        raise MeasureError("no steps to take the largest of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("steps hold NaN or infinity")
    return float(np.max(np.abs(values)))


def ripple(time, vctrl, clk, vdd, start, stop, lead=SAMPLE_LEAD):
    """Largest excursion of vctrl within a reference period from the line through its two samples."""
    time, (vctrl, clk) = waveforms._check_wave(time, vctrl, clk)
    edges = edge_times(time, clk, vdd)
    samples = edges[(edges - lead > start) & (edges < stop)] - lead
    if len(samples) < 2:
        raise MeasureError("no whole period to read the ripple from")
    worst = 0.0
    for first, last in zip(samples[:-1], samples[1:]):
        inside = (time > first) & (time < last)
        if inside.sum() < 2:
            raise MeasureError("too few points in a period")
        ends = np.interp([first, last], time, vctrl)
        line = ends[0] + (ends[1] - ends[0]) * (time[inside] - first) / (last - first)
        worst = max(worst, float(np.max(np.abs(vctrl[inside] - line))))
    return worst


# DECKS

def middle(period):
    """Middle of reference period k, counted from the first clock edge."""
    return FIRST_EDGE + (period + 0.5) * T_REF


def clock_points(vdd, stop):
    """Reference source crossing vdd/2 at FIRST_EDGE + k*T_REF, with the breakpoints on every edge."""
    points = [(0.0, 0.0)]
    rise = FIRST_EDGE - EDGE / 2
    while rise < stop:
        for start, low, high in ((rise, 0.0, vdd), (rise + T_REF / 2, vdd, 0.0)):
            for time in np.arange(start - BREAK_BEFORE, start + EDGE + BREAK_AFTER + 1e-15, BREAK_SPACING):
                fraction = min(max((time - start) / EDGE, 0.0), 1.0)
                points.append((time, low + (high - low) * fraction))
        rise += T_REF
    return " ".join(f"{time:.6g} {value:.4g}" for time, value in points)


def supply_points(vdd):
    times = np.arange(0.0, SUPPLY_RAMP + 1e-15, BREAK_SPACING)
    return " ".join(f"{time:.6g} {vdd * time / SUPPLY_RAMP:.4g}" for time in times)


def bench_circuit(vdd, stop):
    """vmon clocked like ref_clk, with the loop capacitor on vctrl and the logic's inputs on the outputs."""
    return [
        ".options method=trap",
        f"vsup vdd 0 pwl({supply_points(vdd)})",
        f"vsupclk vddclk 0 pwl({supply_points(vdd)})",
        "",
        "* REFERENCE CLOCK",
        "* 50 ohm source into a copy of the reference buffer's logic-clock branch",
        f"vsrc src 0 pwl({clock_points(vdd, stop)})",
        "rsrc src in 50",
        "NMpb clk_b in vddclk vddclk pmos_rvt l=20n nfin=4",
        "NMnb clk_b in 0 0 nmos_rvt l=20n nfin=4",
        "NMpd ref_clk clk_b vddclk vddclk pmos_rvt l=20n nfin=12",
        "NMnd ref_clk clk_b 0 0 nmos_rvt l=20n nfin=12",
        "* Counter input and the root buffer of the logic clock tree, as gate and routing capacitance",
        "cclk ref_clk 0 3f",
        "",
        "* MONITOR",
        "xdut vdd 0 vctrl ref_clk vhi vlo vmon",
        f"cloop vctrl 0 {{{C_LOOP:g}*cscale}}",
        "* Each output drives one input of the logic, a 1-fin gate behind 1 fF of routing",
        "chi vhi 0 1.2f",
        "clo vlo 0 1.2f",
    ]


def servo(levels, gains):
    """Holds vctrl through 1 mS at a PWL level while the PWL gain is 1, and leaves it on the capacitor at gain 0."""
    def pwl(points):
        return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return [
        f"vhold hold 0 pwl({pwl(levels)})",
        f"vgain gain 0 pwl({pwl(gains)})",
        f"bservo 0 vctrl i=v(gain)*{SERVO_SIEMENS:g}*(v(hold)-v(vctrl))",
    ]


def ramp_plan(vdd, lead=LEAD, trail=TRAIL, fine=FINE_STEP, coarse=COARSE_STEP):
    """Start level, then each level the ramp goes to with its vctrl change a period, up through both thresholds and back."""
    low = LOWER_RATIO * vdd
    high = UPPER_RATIO * vdd
    if high - low < 2 * trail:
        raise MeasureError("fine parts of the ramp overlap")
    plan = [(low + trail, fine), (high - lead, coarse), (high + trail, fine),
            (high + lead, coarse), (high - trail, fine), (low + lead, coarse), (low - trail, fine)]
    return low - lead, plan


def ramp_source(start, plan, begin, c_loop, period=T_REF, edge=0.1e-9):
    """PWL current into vctrl that follows the plan on c_loop from begin, and the time it ends."""
    points = [(0.0, 0.0), (begin, 0.0)]
    time = begin
    level = start
    for target, rate in plan:
        current = np.sign(target - level) * c_loop * rate / period
        duration = abs(target - level) / rate * period
        points += [(time + edge, current), (time + duration, current)]
        time += duration
        level = target
    points.append((time + edge, 0.0))
    return " ".join(f"{t:.6g} {i:.6g}" for t, i in points), time + edge


def transient(stop, max_step):
    return [f".tran 1p {stop:.6g} 0 {max_step:g}", f".save {' '.join(TRACES)}", ".end", ""]


def ramp_deck(corner, max_step=MAX_STEPS[0]):
    cscale = corner.params.get("cscale", 1.0)
    start, plan = ramp_plan(corner.vdd)
    release = middle(POWER_UP - 0.5)
    source, end = ramp_source(start, plan, release + SERVO_EDGE / 2, C_LOOP * cscale)
    gains = [(0, 1), (release - SERVO_EDGE / 2, 1), (release + SERVO_EDGE / 2, 0)]
    stop = end + 2 * T_REF
    lines = ["* vmon threshold ramp", *corner.includes(), *bench_circuit(corner.vdd, stop), "",
             "* VCTRL RAMP", *servo([(0, start)], gains), f"iramp 0 vctrl pwl({source})", "",
             *transient(stop, max_step)]
    return "\n".join(lines)


def hold_plan(levels, power_up=POWER_UP, settle=SETTLE, periods=HOLD_PERIODS):
    """Servo level and gain points, and the window of clock edges read, for each hold in turn."""
    level_points, gain_points, windows = [(0, levels[0])], [(0, 1)], []
    period = 0
    for index, level in enumerate(levels):
        wait = settle if index else power_up
        if index:
            engage = middle(period) - SERVO_EDGE / 2
            level_points += [(engage, levels[index - 1]), (engage + 0.1e-9, level)]
            gain_points += [(engage, 0), (engage + SERVO_EDGE, 1)]
            period += 1
        release = middle(period + wait - 0.5) - SERVO_EDGE / 2
        gain_points += [(release, 1), (release + SERVO_EDGE, 0)]
        period = int(np.ceil(period + wait))
        first = FIRST_EDGE + period * T_REF
        windows.append((first, first + periods * T_REF))
        period += periods
    return level_points, gain_points, windows


def hold_deck(corner, levels, max_step=MAX_STEPS[0]):
    level_points, gain_points, windows = hold_plan(levels)
    stop = windows[-1][1] + SAMPLE_LEAD + T_REF / 8
    lines = ["* vmon holds at " + ", ".join(f"{level:.4f}" for level in levels) + " V",
             *corner.includes(), *bench_circuit(corner.vdd, stop), "",
             "* VCTRL HOLDS", *servo(level_points, gain_points), "",
             "* The steps are read to a microvolt", ".options reltol=1e-4 vntol=1e-7",
             *transient(stop, max_step)]
    return "\n".join(lines), windows


# RUNS

def read(path):
    traces = waveforms.read_raw(path, TRACES)
    return traces["time"], [traces[name] for name in TRACES]


def run(folder, name, build):
    """Runs the deck build(max_step) at the first step limit that completes, and returns its raw file and the limit."""
    failures = []
    for max_step in MAX_STEPS:
        try:
            return runner.run(folder, name, build(max_step)), max_step
        except runner.SpiceError as error:
            if not runner.stalled(error):
                raise
            failures.append(f"{max_step * 1e12:g} ps")
    raise runner.SpiceError(f"{name}: time step too small at every limit ({', '.join(failures)})")


def measure_thresholds(corner, folder):
    raw, max_step = run(folder, "vmon_ramp", lambda step: ramp_deck(corner, step))
    time, (vctrl, clk, vhi, vlo, supply) = read(raw)
    begin = middle(POWER_UP - 0.5)
    levels, high = decisions(time, vctrl, clk, vhi, corner.vdd, begin)
    _, low = decisions(time, vctrl, clk, vlo, corner.vdd, begin)
    return {"vhi": thresholds(levels, high, above=True), "vlo": thresholds(levels, low, above=False),
            "max_step": max_step}


def measure_holds(corner, folder, levels):
    windows = hold_plan(levels)[2]
    raw, max_step = run(folder, "vmon_hold", lambda step: hold_deck(corner, levels, step)[0])
    time, (vctrl, clk, vhi, vlo, supply) = read(raw)
    results = []
    for first, last in windows:
        moves = steps(time, vctrl, clk, corner.vdd, first - T_REF / 2, last + T_REF / 2)
        results.append({
            "steps": moves,
            "step": largest_step([moves]),
            "ripple": ripple(time, vctrl, clk, corner.vdd, first - T_REF / 2, last + T_REF / 2),
            "power": waveforms.mean_power_mw(time, supply, corner.vdd, first, last) * 1e-3,
            "level": float(np.interp(first - SAMPLE_LEAD, time, vctrl)),
            "max_step": max_step,
        })
    return results


def measure_levels(corner, folder=None):
    """vhi and vlo thresholds of vmon at one corner from the ramp run alone, without the hold runs."""
    folder = Path(folder or corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = measure_thresholds(corner, folder)
    return {"vhi_v": found["vhi"]["mean"], "vlo_v": found["vlo"]["mean"], "thresholds": found,
            "run": f"vmon_ramp ({corner.name}, schematic)"}


def measure(corner, folder=None):
    """Thresholds, step on vctrl and power of vmon at one corner, from transistor runs (SI units).

    Returns vhi_v, vlo_v and vmon_step_v for the model, the details behind them, and the runs that gave them."""
    folder = Path(folder or corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = measure_thresholds(corner, folder)
    sides = ("vhi", "vlo")
    holds = dict(zip(sides, measure_holds(corner, folder, [found[side]["mean"] for side in sides])))
    return {
        "vhi_v": found["vhi"]["mean"],
        "vlo_v": found["vlo"]["mean"],
        "vmon_step_v": largest_step([hold["steps"] for hold in holds.values()]),
        "thresholds": found,
        "holds": holds,
        "power_w": max(hold["power"] for hold in holds.values()),
        "run": f"vmon_ramp and vmon_hold ({corner.name}, schematic)",
    }
