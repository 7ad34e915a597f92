import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

# The model package sits at the root, and benches/model.py would shadow it.
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import measure  # noqa: E402
import runner  # noqa: E402

T_REF = 4e-9
N_DIVIDE = 16
NSEL = 1
ICP = 2
LAUNCH = 1e-9                # ref rising edge that launches the ring after restart
SETTLE = 200e-9              # pre-run with restart held and the reference low
TARGET_ERROR = 30e-12        # start error aimed at, inside the 25 to 50 ps the row asks (see the model note)
SETTLED_WINDOWS = 8
TEN_CYCLES = 10
COMPARED = 20
MODEL_INJECTIONS = 60
MODEL_FIT_DEGREE = 4
RAMP = (0.25, 0.45)
LOCK_RANGE = (0.28, 0.42)    # lock voltage wanted for the chosen band
STEP = 2.5e-12               # 100 points a ring cycle, in every run, so runs hand over without a period step

# At ff process the reference buffer stops a run near a reference edge at steps of 1.67 ps or more
# (timestep too small at its first stage, with trap or Gear). A corner every REF_CORNER on the
# reference source around each edge holds the step there. tt and ss run through without them, and
# the corners cost a quarter more points.
REF_CORNER_PROCESSES = {"ff"}
REF_CORNER = 2.5e-12
REF_BEFORE = 50e-12
REF_AFTER = 100e-12
STEP_RAMP = 10e-12           # 20 ps stalls during the supply ramp at ff
STEP_PRE = 200e-12
RAMP_END = 6e-9             # the trim drive's bypass and gates still move until about 3.2 ns at ss
STEP_MONITOR = 50e-12        # 200 ps stalls in the reference buffer as refmon asserts at tt and ff
MONITOR_END = 24e-9          # refmon asserts 6 to 16 ns after the supply with the reference held low
HANDOVER_LIMIT = 2e-12       # largest step between the settling run's last error and the ten-cycle run's first
TREND_INJECTIONS = 5
TREND_LIMIT = 0.2e-12        # largest change of the injected error or cycle over the ten-cycle run's last 5
POWER_SUM_TOLERANCE = 0.01   # blocks' power against the whole supply's

# Coarse code at each corner, checked by the tuning run against LOCK_RANGE. The logic's band search
# would pick these, and the bench presets them to save a ring transient for every trial code.
COARSE = {"tt": 13, "ss": 4, "ff": 30}
COARSE_WIRE2X = {"tt": 12, "ss": 3, "ff": 28}   # doubled wire on the delay line and mux
BAND_TRIES = 3

# Injections of the settling run at each corner. The settling run and the ten-cycle run must give
# the model comparison 21 injections. Near lock ff leaves about 0.75 of the error an injection, so
# the ten-cycle run takes up the last tenths of a picosecond in its first injections.
SETTLING_INJECTIONS = {"tt": 21, "ss": 21, "ff": 16}

# At tt and ss the error near lock falls by a steady ratio an injection (about 0.85), so the settling
# run stops after the 21 injections the comparison needs and hands over vctrl moved by the change
# still to come. Without it tt would need about 30 injections to settle within the trend limit.
EXTRAPOLATED = {"tt", "ss"}
EXTRAPOLATION_STEPS = 4
RATIO_LIMIT = 0.9

# The loop's beta is fitted over the injections after the restart injection, up to the first that
# comes within BETA_SPREADS of the settled error's spread (or BETA_FLOOR, as the model settles to
# round-off), so the settled noise does not set the ratio. The ratio is the median of the successive
# ratios there, because the first regular injection still overshoots through the capture curve (a
# ratio of 1.04 at tt, against 0.77 after it) and a least-squares fit would be set by its large error.
BETA_SPREADS = 4
BETA_FLOOR = 0.05e-12
BETA_POINTS = 4

# The doubled-wire loop starts at its own lock voltage, so its settling run only carries it past
# the restart and the ten-cycle run shows whether it has settled. The last picosecond of the restart
# decays by 0.8 to 0.9 an injection with 0.85 pF, so the counts leave the trend about half its limit.
WIRE_SETTLING_INJECTIONS = {"tt": 8, "ss": 13, "ff": 8}

CORE_PINS = (
    ["vdd", "0", "ref_in", "nsel1", "nsel0", "restart", "inj_en", "en", "preset", "pd", "icp1", "icp0"]
    + [f"coarse{bit}" for bit in reversed(range(6))]
    + [f"trim{bit}" for bit in reversed(range(32))] + ["trim_fast"]
    + ["clk", "vctrl", "ref_clk", "fb", "early", "outw", "vhi", "vlo", "ref_lost"]
)

LOOP_TRACES = ["v(ref_in)", "v(xcore.ref_pfd)", "v(xcore.ring)", "v(xcore.sel)", "v(clk)", "v(vctrl)",
               "i(vsupply)", "v(xcore.xpfd.gref)", "v(xcore.xpfd.gring)"]


SPLIT_CORE = "onefold_core_split.sp"


class BenchError(Exception):
    pass


wire_scale = 1.0


def wire_line():
    line = os.environ.get("ONEFOLD_WIRE_LINE", "0.15f")
    if wire_scale == 1:
        return line
    if not line.endswith("f"):
        raise BenchError(f"wire_line {line} is not in fF, so it cannot be scaled")
    return f"{float(line[:-1]) * wire_scale:g}f"


def code_levels(prefix, value, width, vdd):
    """Static logic levels for a bus, MSB first, as sources on nets PREFIX<bit>."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
            for bit in reversed(range(width))]


def trim_mid():
    """Units 0 to 15 on, four in each stage."""
    return (1 << 16) - 1


def trim_sum(word):
    return bin(word).count("1")


def reference_source(vdd, delay, stop, corners, rise=30e-12):
    """The 250 MHz reference from DELAY, with 30 ps edges, as deck lines.

    With corners it is a PWL source to STOP with a corner every REF_CORNER around each edge."""
    if not corners or delay >= stop:
        return [f"vref ref_src 0 pulse(0 {vdd} {delay} {rise:g} {rise:g} {T_REF / 2 - rise:g} {T_REF})"]
    points = [(0.0, 0.0)]
    start = delay
    while start < stop:
        for begin, low, high in ((start, 0.0, vdd), (start + T_REF / 2, vdd, 0.0)):
            for index in range(-round(REF_BEFORE / REF_CORNER), round(REF_AFTER / REF_CORNER) + 1):
                time = begin + index * REF_CORNER
                share = min(1.0, max(0.0, (time - begin) / rise))
                if points[-1][0] < time <= stop:
                    points.append((time, low + (high - low) * share))
        start += T_REF
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    lines = ["vref ref_src 0 pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return lines + ["+ )"]


def deck(setup, coarse, body, ref_delay, stop, blocks=None):
    """The loop deck around the core, or with blocks around the rewritten core of split_supplies."""
    vdd = setup.vdd
    core = ".include spice/onefold_core.sp"
    pins = CORE_PINS
    if blocks is not None:
        core = f".include {SPLIT_CORE}"
        pins = CORE_PINS[:1] + [f"vdd_{name}" for name in blocks] + CORE_PINS[1:]
    lines = [
        "onefold loop",
        *setup.includes(),
        core,
        ".options method=trap",
        f"xcore {' '.join(pins)} onefold_core wire_line={wire_line()}",
        "cspine clk 0 50f",
        "",
        "* REFERENCE THROUGH 50 OHM",
        # The route to the buffer is given 20 fF. Without it ref_in is a 15 fs node, which stops
        # the timestep at a reference edge.
        *reference_source(vdd, ref_delay, stop, getattr(setup, "process", "") in REF_CORNER_PROCESSES),
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "* LOGIC LEVELS",
        "vnsel1 nsel1 0 0",
        f"vnsel0 nsel0 0 {vdd}",
        "vpreset preset 0 0",
        "vpd pd 0 0",
        f"vicp1 icp1 0 {vdd}",
        "vicp0 icp0 0 0",
    ]
    lines += code_levels("coarse", coarse, 6, vdd)
    lines += code_levels("trim", trim_mid(), 32, vdd)
    # The runs start from a preset, as in acquisition, so the slew is bypassed. They also start with
    # uic, and the 1 pF slew capacitors would take some 10 ns to charge through the bypass, so the
    # gates start at their lines' levels.
    lines.append(f"vtrim_fast trim_fast 0 {vdd}")
    lines += [f".ic v(xcore.gate{unit})={vdd if trim_mid() >> unit & 1 else 0}" for unit in range(32)]
    return "\n".join(lines + body + [".end"]) + "\n"


def driven_nodes(text):
    """Nodes that a voltage source of the deck ties to ground, as v(name)."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0].lower() == "v" and fields[2] == "0":
            nodes.add(f"v({fields[1].lower()})")
    return nodes


def split_supplies(text):
    """The core's text with each instance's first port, vdd, on a net of its own (vdd_NAME for
    instance xNAME), brought out as ports after vdd, and the block names in instance order."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise BenchError(f"the core text holds {len(headers)} subcircuits where one was expected")
    header = headers[0]
    fields = lines[header].split()
    if len(fields) < 3 or fields[2].lower() != "vdd":
        raise BenchError("the core's first port is not vdd")
    blocks = []
    for index in range(header + 1, len(lines)):
        line = lines[index].lstrip()
        if line.lower().startswith(".ends"):
            break
        if not line.lower().startswith("x"):
            continue
        name = line.split()[0][1:].lower()
        split, found = re.subn(r"^(\S+\s+)vdd(?=\s)", rf"\g<1>vdd_{name}", line, flags=re.I)
        if not found:
            raise BenchError(f"instance x{name} of the core does not take vdd as its first port")
        lines[index] = split
        blocks.append(name)
    else:
        raise BenchError("the core's subcircuit has no .ends")
    if not blocks:
        raise BenchError("the core has no instances")
    fields[3:3] = [f"vdd_{name}" for name in blocks]
    lines[header] = " ".join(fields)
    return "\n".join(lines) + "\n", blocks


def block_sources(blocks):
    """A 0 V source from the bench's supply into each block's own supply net, read like vsupply."""
    return [f"vsupply_{name} vdd_{name} vdd 0" for name in blocks]


def simulate(setup, name, text):
    try:
        return runner.run(setup.folder, name, text)
    except runner.SpiceError as error:
        raise BenchError(str(error)) from None


# TUNING

def tuning(setup, coarse):
    """Free-running period against vctrl at one coarse code, from a slow vctrl ramp after power-up."""
    vdd = setup.vdd
    hold, ramp = 1.5e-9, 4e-9
    body = [
        f"vsupply vdd 0 pwl(0 0 200p {vdd})",
        "vrestart restart 0 0", "vinj inj_en 0 0", "ven en 0 0",
        f"vvctrl vctrl 0 pwl(0 {RAMP[0]} {hold} {RAMP[0]} {hold + ramp} {RAMP[1]})",
        ".ic v(xcore.ring)=0",
        ".save v(xcore.ring) v(vctrl)",
        f".tran {STEP} {hold + ramp} 0 {STEP} uic",
    ]
    raw = simulate(setup, f"tuning_c{coarse}", deck(setup, coarse, body, 1e-9, hold + ramp))
    waves = measure.read_raw(raw, ["v(xcore.ring)", "v(vctrl)"])
    edges = measure.crossings(waves["time"], waves["v(xcore.ring)"], vdd / 2, "rise")
    edges = edges[edges > hold]
    if len(edges) < 6:
        raise BenchError(f"the ring did not run at coarse {coarse}")
    middles = (edges[1:] + edges[:-1]) / 2
    return np.interp(middles, waves["time"], waves["v(vctrl)"]), np.diff(edges)


def period_at(curve, vctrl):
    voltages, periods = curve
    return float(np.interp(vctrl, voltages, periods))


def voltage_for(curve, period):
    voltages, periods = curve
    order = np.argsort(periods)
    if not periods.min() <= period <= periods.max():
        return None
    return float(np.interp(period, periods[order], voltages[order]))


def band(setup, presets=COARSE):
    """The corner's preset coarse code, its tuning curve and its lock voltage."""
    if setup.name not in presets:
        raise BenchError(f"no preset coarse code for corner {setup.name}")
    coarse = presets[setup.name]
    target = T_REF / N_DIVIDE
    tried = []
    # A preset that misses the lock range is moved one code toward it, as the band search would.
    for _ in range(BAND_TRIES):
        curve = tuning(setup, coarse)
        lock = voltage_for(curve, target)
        if lock is not None and LOCK_RANGE[0] <= lock <= LOCK_RANGE[1]:
            if tried:
                print(f"preset coarse {presets[setup.name]} missed the lock range; coarse {coarse} used")
            return coarse, curve, lock
        centre = period_at(curve, sum(RAMP) / 2)
        found = "no lock voltage in the ramp" if lock is None else f"lock at {lock:.3f} V"
        tried.append(f"coarse {coarse}: {found} (period {centre * 1e12:.1f} ps at mid-ramp)")
        coarse += 1 if centre < target else -1
        if not 0 <= coarse <= 63:
            break
    raise BenchError(f"no coarse code at {setup.name} locks inside {LOCK_RANGE[0]} to {LOCK_RANGE[1]} V: "
                     + "; ".join(tried))


# STATE HANDOVER

def last_point(raw):
    """Every trace of a binary raw file at its last point, read alone.

    spicelib copies the whole record for each trace it returns, which runs out of memory on the
    settling run's 320 nodes, so the last record is read directly."""
    raw = Path(raw)
    names = measure.trace_names(raw)
    with open(raw, "rb") as stream:
        head = stream.read(1 << 20)
        marker = head.find(b"Binary:\n")
        if marker < 0:
            raise BenchError(f"{raw}: not a binary raw file")
        fields = dict(line.split(":", 1) for line in head[:marker].decode("ascii").splitlines()
                      if ":" in line and not line.startswith("\t"))
        points = int(fields["No. Points"])
        width = 8 * (len(names) + 1)
        start = marker + len(b"Binary:\n")
        if raw.stat().st_size != start + points * width:
            raise BenchError(f"{raw}: {raw.stat().st_size} bytes where {points} points need {start + points * width}")
        stream.seek(start + (points - 1) * width)
        values = np.frombuffer(stream.read(width), dtype="<f8")
    return dict(zip(["time", *names], values))


def node_state(raw, skip, replace=None):
    """.ic lines holding every node voltage of a raw file at its last point, except the nodes in skip.

    replace gives other values for some nodes, by trace name."""
    skip = {name.lower() for name in skip}
    replace = {name.lower(): value for name, value in (replace or {}).items()}
    values = last_point(raw)
    names = [name for name in values
             if name.lower().startswith("v(") and "#" not in name and name.lower() not in skip]
    if not names:
        raise BenchError(f"{raw} holds no node voltages to hand over")
    missing = set(replace) - {name.lower() for name in names}
    if missing:
        raise BenchError(f"{raw} holds no {', '.join(sorted(missing))} to replace")
    return [f".ic {name}={replace.get(name.lower(), values[name]):.6g}" for name in names]


def settled_state(setup, coarse, vctrl0):
    """Node voltages after power-up with restart held and the reference low, as .ic lines.

    The bias and pump settle over tens of nanoseconds with nothing switching, so this run takes
    large steps and keeps only its last points. The loop run holds every node at this state while
    it finds its operating point, which sets the devices' internal nodes, and then lets go. A plain
    .nodeset start fails at ff, where leakage alone sets the counter's latch nodes."""
    vdd = setup.vdd
    # The supply ramp needs steps of STEP_RAMP at ff. A source with a corner every STEP_RAMP holds
    # the step there. refmon asserts ref_lost later in the run, because the reference is held low, and
    # that edge needs STEP_MONITOR. The quiet rest of the run takes STEP_PRE. Gear damps the point-to-point
    # ringing that trapezoidal steps this long leave on stiff nodes.
    times = [index * STEP_RAMP for index in range(int(RAMP_END / STEP_RAMP) + 1)]
    times += [RAMP_END + index * STEP_MONITOR for index in range(1, int((MONITOR_END - RAMP_END) / STEP_MONITOR) + 1)]
    corners = " ".join(f"{time:.5g} 0" for time in times)
    body = [
        f"vsupply vdd 0 pwl(0 0 2n {vdd})",
        f"vrestart restart 0 {vdd}", f"vinj inj_en 0 {vdd}", "ven en 0 0",
        f"vstep step 0 pwl({corners})",
        "rstep step 0 1k",
        ".options method=gear",
        f".ic v(vctrl)={vctrl0}",
        ".save all",
        f".tran {STEP_RAMP} {SETTLE} {SETTLE - 0.2e-9} {STEP_PRE} uic",
    ]
    raw = simulate(setup, "settle", deck(setup, coarse, body, 2 * SETTLE, SETTLE))
    return node_state(raw, {"v(vdd)", "v(vctrl)", "v(step)"})


# TRANSISTOR RUNS

def settling_run(setup, coarse, state, vctrl0, injections, name="loop_settle"):
    """Loop launched by restart, stopped 1 ns before the reference edge after its last injection.

    The reference is low at the stop, so the ten-cycle run can take over with its first edge at LAUNCH."""
    vdd = setup.vdd
    stop = (injections + 1) * T_REF
    # restart falls while ref is low, so the next ref rising edge launches the ring. The pump is
    # enabled after the launch so that the restart window puts no charge on vctrl.
    body = [
        f"vsupply vdd 0 {vdd}",
        f"vrestart restart 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)",
        f"vinj inj_en 0 {vdd}",
        f"ven en 0 pwl(0 0 2n 0 2.03n {vdd})",
        *state,
        f".ic v(vctrl)={vctrl0}",
        # Every node of the circuit is kept so that the ten-cycle run can start from the last point.
        # allv would add the devices' internal nodes, five times as many.
        ".save " + " ".join(sorted(set(LOOP_TRACES) | {line.split()[1].split("=")[0] for line in state})),
        f".tran {STEP} {stop} 0 {STEP}",
    ]
    return simulate(setup, name, deck(setup, coarse, body, LAUNCH, stop))


def ten_cycle_run(setup, coarse, settled_raw, vctrl, name="loop_ten"):
    """Ten reference periods in lock, from the node voltages at the end of the settling run."""
    vdd = setup.vdd
    # Each block is fed through its own 0 V source for the power by block, in a copy of the core
    # written beside the deck.
    core, blocks = split_supplies((ROOT / "spice" / "onefold_core.sp").read_text())
    (Path(setup.folder) / SPLIT_CORE).write_text(core)
    sources = [
        f"vsupply vdd 0 {vdd}",
        *block_sources(blocks),
        "vrestart restart 0 0",
        f"vinj inj_en 0 {vdd}",
        f"ven en 0 {vdd}",
    ]
    stop = TEN_CYCLES * T_REF
    skip = driven_nodes(deck(setup, coarse, sources, LAUNCH, stop, blocks))
    body = [
        *sources,
        *node_state(settled_raw, skip, {"v(vctrl)": vctrl}),
        ".save " + " ".join(LOOP_TRACES + [f"i(vsupply_{name})" for name in blocks]),
        f".tran {STEP} {stop} 0 {STEP}",
    ]
    return simulate(setup, name, deck(setup, coarse, body, LAUNCH, stop, blocks)), blocks


# MEASUREMENTS

def injection_errors(vdd, waves, count):
    """Error at the PFD pins and at its gated nodes for every injection, checked to be exactly count."""
    time = waves["time"]
    level = vdd / 2
    errors = measure.phase_errors(time, waves["v(xcore.ring)"], waves["v(xcore.ref_pfd)"],
                                  waves["v(xcore.sel)"], level)
    # The gated nodes fall as their inputs rise, so inverting them gives the edges the latches see.
    gated = measure.phase_errors(time, vdd - waves["v(xcore.xpfd.gring)"], vdd - waves["v(xcore.xpfd.gref)"],
                                 waves["v(xcore.sel)"], level)
    if len(errors) != count:
        raise BenchError(f"{len(errors)} sel windows where {count} injections were due")
    missing = np.flatnonzero(np.isnan(errors))
    if len(missing):
        raise BenchError(f"injection {missing[0] + 1} of {count} has no ring or reference edge in its window")
    # Far from lock the gated ring edge can come after sel has fallen (ff, ring 37 ps late), where the
    # latches have already cleared. Only the settled injections must show both gated edges.
    missing = np.flatnonzero(np.isnan(gated[-SETTLED_WINDOWS:]))
    if len(missing):
        raise BenchError(f"settled injection {count - SETTLED_WINDOWS + missing[0] + 1} of {count} "
                         f"has no gated edge at the PFD")
    return errors, gated


def settling_waves(raw, injections):
    waves = measure.read_raw(raw, LOOP_TRACES)
    stop = waves["time"][-1]
    if stop < (injections + 1) * T_REF - T_REF / 4:
        raise BenchError(f"the settling run ended at {stop * 1e9:.1f} ns, short of its {injections} injections")
    return waves


def settling_figures(vdd, raw, injections):
    waves = settling_waves(raw, injections)
    time = waves["time"]
    errors, gated = injection_errors(vdd, waves, injections)
    last = errors[-SETTLED_WINDOWS:]
    clk_edges = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    periods = np.diff(clk_edges[clk_edges >= time[-1] - SETTLED_WINDOWS * T_REF])
    return {
        "initial_error_ps": errors[0] * 1e12,
        "settled_error_ps": np.max(np.abs(last)) * 1e12,
        "static_error_ps": np.mean(last) * 1e12,
        "gated_error_ps": np.max(np.abs(gated[-SETTLED_WINDOWS:])) * 1e12,
        "cycles_per_ref": measure.cycles_per_ref(time, waves["v(clk)"], waves["v(xcore.ref_pfd)"], vdd / 2,
                                                 SETTLED_WINDOWS),
        "vctrl_v": float(waves["v(vctrl)"][-1]),
        "vctrl_step_v": float(waves["v(vctrl)"][-1] - np.interp(time[-1] - T_REF, time, waves["v(vctrl)"])),
        "dj_settle_ps": np.max(np.abs(periods - T_REF / N_DIVIDE)) * 1e12,
    }, errors


def short_settling(vdd, raw, injections):
    """Errors and final vctrl of a settling run with too few injections for the lock figures."""
    waves = settling_waves(raw, injections)
    errors, _ = injection_errors(vdd, waves, injections)
    return errors, float(waves["v(vctrl)"][-1])


def ten_cycle_figures(vdd, raw, blocks=()):
    waves = measure.read_raw(raw, LOOP_TRACES + [f"i(vsupply_{name})" for name in blocks])
    time = waves["time"]
    level = vdd / 2
    stop = time[-1]
    if stop < TEN_CYCLES * T_REF * (1 - 1e-9):
        raise BenchError(f"the ten-cycle run ended at {stop * 1e9:.1f} ns")
    errors, gated = injection_errors(vdd, waves, TEN_CYCLES)
    last = errors[-SETTLED_WINDOWS:]
    start = stop - SETTLED_WINDOWS * T_REF
    clk_edges = measure.crossings(time, waves["v(clk)"], level, "rise")
    periods = np.diff(clk_edges[clk_edges >= start])
    if len(periods) < SETTLED_WINDOWS * N_DIVIDE - 2:
        raise BenchError(f"{len(periods)} fabric-clock periods in the last {SETTLED_WINDOWS} reference periods")
    injected = injected_cycles(time, waves, level, TREND_INJECTIONS)
    figures = {
        "settled_error_ps": np.max(np.abs(last)) * 1e12,
        "static_error_ps": np.mean(last) * 1e12,
        "gated_error_ps": np.max(np.abs(gated[-SETTLED_WINDOWS:])) * 1e12,
        "vctrl_v": float(waves["v(vctrl)"][-1]),
        "dj_ps": np.max(np.abs(periods - T_REF / N_DIVIDE)) * 1e12,
        "duty_pct": measure.duty_pct(time[time >= start], waves["v(clk)"][time >= start], level),
        "power_mw": measure.mean_power_mw(time, waves["i(vsupply)"], vdd, start, stop),
        "cycles_per_ref": measure.cycles_per_ref(time, waves["v(clk)"], waves["v(xcore.ref_pfd)"], level,
                                                 SETTLED_WINDOWS),
    }
    figures.update(block_power(vdd, waves, blocks, start, stop, figures["power_mw"]))
    return figures, errors, injected


def block_power(vdd, waves, blocks, start, stop, total):
    """Mean power of each block over the settled window, checked to add up to the whole supply's."""
    power = {f"power_{name}_mw": measure.mean_power_mw(waves["time"], waves[f"i(vsupply_{name})"], vdd, start, stop)
             for name in blocks}
    if blocks and abs(sum(power.values()) - total) > POWER_SUM_TOLERANCE * abs(total):
        raise BenchError(f"the blocks draw {sum(power.values()):.4f} mW where the supply gives {total:.4f} mW")
    return power


def injected_cycles(time, waves, level, count):
    """Length of the ring cycle that follows the ring edge in each of the last count sel windows, less T_ref/N.

    The mux replaces the next edge with the reference, so this cycle carries the whole phase step
    of the injection."""
    ring = measure.crossings(time, waves["v(xcore.ring)"], level, "rise")
    opens = measure.crossings(time, waves["v(xcore.sel)"], level, "rise")
    closes = measure.crossings(time, waves["v(xcore.sel)"], level, "fall")
    cycles = []
    for begin in opens:
        after = closes[closes > begin]
        if not len(after):
            continue
        inside = np.flatnonzero((ring >= begin) & (ring <= after[0]))
        if len(inside) and inside[0] + 1 < len(ring):
            cycles.append(ring[inside[0] + 1] - ring[inside[0]] - T_REF / N_DIVIDE)
    if len(cycles) < count:
        raise BenchError(f"{len(cycles)} injected cycles found where the last {count} are needed")
    return np.array(cycles[-count:])


def trend(values):
    """Change over a run of values, from the first to the last."""
    return float(values[-1] - values[0])


def lock_extrapolation(errors, vctrl_step):
    """Change of vctrl still to come after a settling run, and the error's ratio from one step to the next.

    The ratio is fitted to the error's last EXTRAPOLATION_STEPS steps, and vctrl_step is the change
    of vctrl over the last reference period."""
    steps = np.diff(errors[-(EXTRAPOLATION_STEPS + 1):])
    if len(steps) < EXTRAPOLATION_STEPS or not np.all(np.isfinite(steps)) or not np.any(steps[:-1]):
        raise BenchError(f"no error ratio from the last {EXTRAPOLATION_STEPS} steps")
    ratio = float(np.sum(steps[1:] * steps[:-1]) / np.sum(steps[:-1] ** 2))
    if not 0 < ratio < RATIO_LIMIT:
        raise BenchError(f"the error ratio {ratio:.2f} an injection is outside 0 to {RATIO_LIMIT}, "
                         f"so the settling run cannot be extrapolated")
    return vctrl_step * ratio / (1 - ratio), ratio


def settling_beta(errors, settled):
    """1 less the error's ratio from one injection to the next about the settled error.

    errors is the run from the restart injection on, settled the errors of the settled window."""
    errors, settled = np.asarray(errors, dtype=float), np.asarray(settled, dtype=float)
    if len(settled) < 2 or not np.all(np.isfinite(settled)):
        raise BenchError(f"no settled error from {len(settled)} settled injections")
    centre = float(np.mean(settled))
    bound = max(BETA_SPREADS * float(np.max(np.abs(settled - centre))), BETA_FLOOR)
    deviations = errors[1:] - centre
    outside = np.isfinite(deviations) & (np.abs(deviations) > bound)
    count = int(np.argmin(outside)) if not np.all(outside) else len(outside)
    if count < BETA_POINTS:
        raise BenchError(f"{count} injections after the first lie more than {bound * 1e12:.3f} ps from the "
                         f"settled error, where {BETA_POINTS} are needed to fit beta")
    used = deviations[:count]
    ratio = float(np.median(used[1:] / used[:-1]))
    if not -1 < ratio < 1:
        raise BenchError(f"the error ratio {ratio:.2f} an injection does not settle")
    return 1 - ratio, count


def handover_step(settling_errors, ten_errors):
    """Change of error across the handover, against the settling run's own last step."""
    return ten_errors[0] - settling_errors[-1], settling_errors[-1] - settling_errors[-2]


def write_injections(path, columns):
    """One row per injection, a column per run (blank where a run has no such injection)."""
    length = max(len(values) for values in columns.values())
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["injection", *columns])
        for index in range(length):
            row = [index + 1]
            for values in columns.values():
                row.append(f"{values[index] * 1e12:.3f}" if index < len(values) else "")
            writer.writerow(row)


# MODEL COMPARISON

def model_curve(curve, grid):
    """Tuning curve of the transistor run on a vctrl grid, from a quartic fit.

    A quadratic left up to 0.2 ps a cycle (3 ps a count) between the curve and the fit inside the
    ramp, so the model's ring drifted differently from the transistors' at the same vctrl; a quartic
    leaves about 5 fs rms, the spread of the ramp's own periods."""
    voltages, periods = curve
    return np.polyval(np.polyfit(voltages, periods, MODEL_FIT_DEGREE), grid)


def model_params(setup, coarse, curve, parts):
    from model.params import TRIM_MID, Params

    charge, pump, c_loop, capture = parts
    grid = np.round(np.linspace(RAMP[0], RAMP[1], 11), 4)
    return Params(
        corner=setup.name, vdd=setup.vdd, temp_c=setup.temp,
        band_codes=[coarse], band_temps_c=[setup.temp], band_vctrl=grid.tolist(),
        band_period=[[model_curve(curve, grid).tolist()]],
        trim_codes=[TRIM_MID], trim_ratio=[1.0],
        pfd_error=list(charge.error), pfd_charge=list(charge.charge), c_loop=c_loop,
        leak_a=charge.leak_a, icp_a=list(pump.icp_a),
        capture=capture["capture"], sel_rise_t=capture["sel_rise_t"], sel_fall_t=capture["sel_fall_t"],
        capture_error_t=capture["capture_error_t"], capture_shift_t=capture["capture_shift_t"],
        outw_window_s=charge.outw_window_s, pin_offset_s=charge.pin_offset_s, fb_delay_s=capture["fb_delay_s"],
        gate_open_s=charge.gate_open_s,
        # The monitor thresholds only set flags, which this comparison leaves unread.
        vhi_v=0.45, vlo_v=0.25, vmon_step_v=0.0,
        runs={"band_period": f"tuning_c{coarse}", "pfd_charge": charge.run, "icp_a": pump.run,
              "c_loop": "lf netlist", "capture": capture["run"]},
    )


def model_errors(params, coarse, vctrl0, injections):
    """Errors of the model launched by restart from vctrl0, with the pump enabled after the launch.

    The model's ring is launched by the second reference edge after the restart edge, as the counter
    launches it, and that launch is no injection."""
    from model.loop import Controls, Loop

    model = Loop(params, temp_c=params.temp_c, vctrl=vctrl0)
    fixed = {"pd": False, "preset": False, "inj_en": True, "nsel": NSEL, "icp": ICP, "coarse": coarse,
             "trim": trim_sum(trim_mid())}
    injecting = Controls(en=True, restart=False, **fixed)
    model.launch(injecting)
    return np.array([model.step(injecting).error_s for _ in range(injections)])


def comparison(transistor, model):
    """Model gap over COMPARED injections, each run normalised on its own settled error (mean of its last 8).

    model_error_pct starts at the first regular injection, the second after the restart, and
    model_error_restart_pct at the restart injection itself."""
    from model.loop import ResponseError, model_error_pct

    transistor_settled = float(np.mean(transistor[-SETTLED_WINDOWS:]))
    model_settled = float(np.mean(model[-SETTLED_WINDOWS:]))
    try:
        regular = model_error_pct(transistor[1:COMPARED + 1], model[1:COMPARED + 1], transistor_settled, model_settled)
        restart = model_error_pct(transistor[:COMPARED], model[:COMPARED], transistor_settled, model_settled)
    except ResponseError as error:
        raise BenchError(f"model comparison: {error}") from None
    return {
        "model_error_pct": regular,
        "model_error_restart_pct": restart,
        "transistor_settled_ps": transistor_settled * 1e12,
        "model_settled_ps": model_settled * 1e12,
        "model_initial_error_ps": float(model[0]) * 1e12,
    }


def model_parts(setup, coarse, vctrl):
    """Block characterisation at this corner for the model: charge curve, pump, loop capacitor and capture."""
    from model import capture, characterise

    charge = characterise.charge(setup, coarse, vctrl)
    pump = characterise.pump(setup, vctrl)
    c_loop, _ = characterise.loop_capacitor(Path(setup.netlist).read_text(), setup.params)
    return charge, pump, c_loop, capture.measure(setup, code=coarse)


# MAIN

def report(figures, run):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
        print(f"figure run: {name} from {run}")


def handover_check(settling_errors, ten_errors, injected):
    """Print the handover and the ten-cycle run's last injections, and list what shows it unsettled."""
    jump, last_step = handover_step(settling_errors, ten_errors)
    last = ten_errors[-TREND_INJECTIONS:]
    print("loop_ten last injections, error ps: " + " ".join(f"{value * 1e12:.3f}" for value in last))
    print("loop_ten last injections, injected cycle less T_ref/16 ps: "
          + " ".join(f"{value * 1e12:.3f}" for value in injected))
    drift = {"ten_error_trend_ps": trend(last), "injected_cycle_trend_ps": trend(injected)}
    report({"handover_step_ps": jump * 1e12, "settling_last_step_ps": last_step * 1e12,
            "handover_largest_ps": np.max(np.abs(ten_errors - settling_errors[-1])) * 1e12,
            "injected_cycle_ps": float(np.mean(injected)) * 1e12,
            **{name: value * 1e12 for name, value in drift.items()}}, "loop_settle and loop_ten")
    failures = []
    if abs(jump) > HANDOVER_LIMIT:
        failures.append(f"the error steps by {jump * 1e12:.2f} ps across the handover to the ten-cycle run")
    for name, value in drift.items():
        if abs(value) > TREND_LIMIT:
            failures.append(f"the ten-cycle run has not settled ({name} {value * 1e12:.2f} ps over its last "
                            f"{TREND_INJECTIONS} injections)")
    return failures


def handover(setup, coarse, settling_raw, vctrl):
    """The ten-cycle run from the end of the settling run, with vctrl handed over."""
    ten_raw, blocks = ten_cycle_run(setup, coarse, settling_raw, vctrl)
    ten, ten_errors, injected = ten_cycle_figures(setup.vdd, ten_raw, blocks)
    block_figures = {f"power_{name}_mw": ten[f"power_{name}_mw"] for name in blocks}
    report({name: value for name, value in ten.items() if name != "cycles_per_ref" and name not in block_figures},
           "loop_ten")
    # Six decimals keep three digits of the smallest blocks, which draw a few microwatts.
    for name, value in block_figures.items():
        print(f"{name} = {value:.6f}")
        print(f"figure run: {name} from loop_ten, the block's own 0 V supply source")
    print(f"cycles_per_ref_ten = {ten['cycles_per_ref']:.4f}")
    return ten, ten_errors, injected


def loop_bench(setup):
    coarse, curve, lock = band(setup)
    vctrl0 = voltage_for(curve, (T_REF + TARGET_ERROR) / N_DIVIDE)
    if vctrl0 is None:
        raise BenchError(f"coarse {coarse} cannot start {TARGET_ERROR * 1e12:.0f} ps late inside the ramp")
    voltages, periods = curve
    near = np.abs(voltages - lock) < 0.03
    slope = np.polyfit(voltages[near], periods[near], 1)[0]
    report({"coarse_code": coarse, "fine_sens_per_v": -slope / (T_REF / N_DIVIDE),
            "vctrl_lock_free_v": lock}, f"tuning_c{coarse}")
    report({"vctrl_start_v": vctrl0}, f"tuning_c{coarse}")
    state = settled_state(setup, coarse, vctrl0)

    # SETTLING RUN
    injections = SETTLING_INJECTIONS[setup.name]
    settling_raw = settling_run(setup, coarse, state, vctrl0, injections)
    settling, settling_errors = settling_figures(setup.vdd, settling_raw, injections)
    # The lock figures come from the settled ten-cycle run, and the settling run keeps its own under other names.
    report({"initial_error_ps": settling["initial_error_ps"], "dj_settle_ps": settling["dj_settle_ps"],
            "settled_error_settle_ps": settling["settled_error_ps"], "vctrl_settle_v": settling["vctrl_v"]},
           "loop_settle")
    print(f"cycles_per_ref_settle = {settling['cycles_per_ref']:.4f}")

    # TEN-CYCLE RUN
    vctrl = settling["vctrl_v"]
    if setup.name in EXTRAPOLATED:
        remaining, ratio = lock_extrapolation(settling_errors, settling["vctrl_step_v"])
        report({"error_ratio": ratio, "lock_extrapolation_mv": remaining * 1e3}, "loop_settle")
        vctrl += remaining
    ten, ten_errors, injected = handover(setup, coarse, settling_raw, vctrl)
    worst = max((settling, ten), key=lambda figures: abs(figures["cycles_per_ref"] - N_DIVIDE))
    report({"cycles_per_ref": worst["cycles_per_ref"]}, "loop_settle and loop_ten (the one further from N)")
    failures = handover_check(settling_errors, ten_errors, injected)

    # BETA
    # The settling run's errors settle toward the ten-cycle run's settled error.
    try:
        beta, count = settling_beta(settling_errors, ten_errors[-SETTLED_WINDOWS:])
    except BenchError as error:
        failures.append(f"beta_transistor: {error}")
    else:
        report({"beta_transistor": beta}, f"loop_settle, injections 2 to {count + 1}, about loop_ten's settled error")

    # MODEL
    # The ten-cycle run continues the settling run, so the two make one sequence for the comparison.
    # Where vctrl is extrapolated, the settling run alone covers the compared injections.
    sequence = np.concatenate([settling_errors, ten_errors])
    columns = {"error_ps": settling_errors, "ten_cycle_error_ps": ten_errors}
    try:
        parts = model_parts(setup, coarse, settling["vctrl_v"])
    except Exception as error:
        failures.append(f"model comparison not built: {type(error).__name__}: {error}")
    else:
        params = model_params(setup, coarse, curve, parts)
        # The model costs nothing next to the transistors, so it runs long enough to settle at every corner.
        model = model_errors(params, coarse, vctrl0, max(len(sequence), MODEL_INJECTIONS))
        columns["model_error_ps"] = model[:len(sequence)]
        report(comparison(sequence, model), f"loop_settle and loop_ten (schematic) against the model at {setup.name}")
        try:
            beta, count = settling_beta(model, model[-SETTLED_WINDOWS:])
        except BenchError as error:
            failures.append(f"beta_model: {error}")
        else:
            report({"beta_model": beta}, f"the model at {setup.name}, injections 2 to {count + 1}, about its own "
                                         f"settled error")

    write_injections(setup.folder / "injections.csv", columns)
    return failures


def wire_bench(setup):
    coarse, curve, lock = band(setup, COARSE_WIRE2X)
    report({"coarse_code": coarse, "vctrl_lock_free_v": lock}, f"tuning_c{coarse}")
    # Start at the ring's own lock voltage, so the first error is near the loop's static error.
    vctrl0 = lock
    report({"vctrl_start_v": vctrl0}, f"tuning_c{coarse}")
    state = settled_state(setup, coarse, vctrl0)

    # SETTLING RUN
    injections = WIRE_SETTLING_INJECTIONS[setup.name]
    settling_raw = settling_run(setup, coarse, state, vctrl0, injections)
    settling_errors, vctrl = short_settling(setup.vdd, settling_raw, injections)
    report({"initial_error_ps": settling_errors[0] * 1e12, "vctrl_settle_v": vctrl}, "loop_settle")
    print("loop_settle injections, error ps: " + " ".join(f"{value * 1e12:.3f}" for value in settling_errors))

    # TEN-CYCLE RUN
    ten, ten_errors, injected = handover(setup, coarse, settling_raw, vctrl)
    report({"cycles_per_ref": ten["cycles_per_ref"]}, "loop_ten")
    failures = handover_check(settling_errors, ten_errors, injected)
    write_injections(setup.folder / "injections.csv", {"error_ps": settling_errors, "ten_cycle_error_ps": ten_errors})
    return failures


def main():
    global wire_scale
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="factor on the wire load of the delay line and mux; 2 runs the doubled-wire loop")
    wire_scale = parser.parse_args().wire_scale
    if wire_scale not in (1, 2):
        raise BenchError(f"no preset coarse codes for wire scale {wire_scale:g}")
    setup = runner.corner()
    failures = loop_bench(setup) if wire_scale == 1 else wire_bench(setup)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.SpiceError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
