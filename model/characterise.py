import ast
import os
import operator
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _folder in (ROOT, ROOT / "benches"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

import dline as dline_bench  # noqa: E402
import measure  # noqa: E402
import runner  # noqa: E402
from model.params import T_REF, TRIM_MID, Params, ParamsError  # noqa: E402

STAGES = 4
UNITS = 32
COARSE_BITS = 6
TRIM_MAX = 32
N_DIVIDE = 16
RING_TARGET = T_REF / N_DIVIDE          # band the trim and charge runs use, 4 GHz
VCTRL_MID = 0.35

# RING SWEEPS
# The coarse bank is not exactly binary. Bit 0 steps the period less than the mean code step and
# bit 1 more, and a carry into bit 3 steps it least, so the line through every eighth code misses the
# codes between by up to half a band. Codes 4k and 4k + 3 keep the line within 0.08 of a band of
# every code at tt, and every code near the three modes' bands is taken as well. Those codes are
# taken at VCTRL_MID only, and each row takes its shape in vctrl from the full curves of BAND_CODES
# on either side of it.
BAND_CODES = (0, 8, 16, 32, 63)
# The period bends by 0.7 ns/V^2 in the lock range at tt, so the points crowd there.
BAND_VCTRL = (0.20, 0.275, 0.3125, 0.35, 0.3875, 0.425, 0.50)
MID_CODES = tuple(sorted({*range(0, 64, 4), *range(3, 64, 4)}))
MODE_PERIODS = (T_REF / 12, T_REF / 16, T_REF / 20)
MODE_NEAR = 2                          # codes either side of the pilot's guess for each mode
TRIM_CODES = (0, 16, 32)
BAND_MISS = 0.01                       # largest miss of the band table against the trim run's period at mid
PILOT = ((0, "low", 0.6e-9), (0, "high", 0.6e-9), (63, "low", 2.6e-9))
# A 2 ps step lengthens the fastest band by 0.08 % against 1 ps. Coarser steps stall ngspice at
# ring edges.
RING_STEP = 2e-12
CONTROL_EDGE = 10e-12
# Every ring node has swung within half a period of a control step, and the bank capacitors with it.
SETTLE_GUESSES = 0.6                   # guessed periods skipped after a control step
GUESS_MARGIN = 1.1                     # a guess may be this much short of the real period
# A band run sized from a colder table scales it up by this much a kelvin, and one sized from a
# warmer table takes it as it is. The ring slows by 0.035 to 0.16 % a kelvin from -40 to 125 C at
# every corner.
RING_WARMING = 0.0017
BAND_PERIODS = 1
TRIM_PERIODS = 2
SETTLED = 0.01                         # largest spread of one segment's periods about their mean

# CHARGE RUN
# Two errors bracket the pin offset (-6 ps at every corner), and the others bracket the outw flips
# of every corner (ff -19 and 11 ps, tt -31 and 19 ps, ss -48 ps) within 12 ps, because each
# threshold is interpolated across its bracket. At ff the sel window closes 49 ps after an early ring
# and the dn pulse runs on, so -45 ps is kept inside it. The order is mixed, so that a memory of the
# last injection shows as scatter, except that 45 and -52 ps follow a smaller error of their own sign
# or a small one. The sel window flattens the curve there at ss and ff, and a 3 % memory of a large
# opposite injection would turn it over.
ERRORS_PS = (-60, 15, -24, 7, -9, 60, -36, -3, 25, 45, -14, -52, -45)
SEL_RISE_T = -0.25
SEL_FALL_T = 0.25
# The pump has delivered all but a few aC of an injection 0.2 ns after the ring edge.
SPACING = 0.8e-9
SETTLE_TIME = 200e-9                   # the pump settles within 1 % in 75 ns at every corner
# Gear holds the quiet stretch at 1 ns steps. The end state is within 0.11 mV of the one that
# 0.2 ns steps give at every corner.
SETTLE_STEP = 1e-9
SETTLE_RAMP_STEP = 10e-12
SETTLE_RAMP_END = 3e-9
# Any larger step stalls ngspice in the quiet stretches between injections.
CHARGE_STEP = 2e-12
CHARGE_STEPS = (2e-12, 1e-12)
CHARGE_FIRST_STEP = {"ff": 1e-12}      # injection run, where a 2 ps step stalls ngspice
SOURCE_EDGE = 20e-12
TAIL = 0.2                             # share of each period read as the tail of its injection
TAIL_LIMIT = 0.01
CLIPPED = 0.5e-12                      # sample margins this close at the two largest errors of a side
PLACEMENT = 3e-12                      # largest miss of an edge against its planned place at the pins
DRIVER_SMALL = "INVx2_ASAP7_75t_R"
DRIVER_LARGE = "INVx8_ASAP7_75t_R"

ICP_CODES = (0, 1, 2, 3)
ICP_DEFAULT = 2


class CharacteriseError(Exception):
    pass


# RESULTS

@dataclass
class Bands:
    temps: list
    codes: list
    vctrl: list
    period: list                       # [temp][code][vctrl], s
    runs: dict = field(default_factory=dict)


@dataclass
class Trim:
    coarse: int
    vctrl: float
    codes: list
    ratio: list
    period_mid: float
    run: str = ""
    gate_v: list = field(default_factory=list)       # gate of the unit that turns on next, from mid
    gate_ratio: list = field(default_factory=list)   # period over the period at mid along that gate


@dataclass
class Slew:
    time: list                         # from a rising line step with fast low, s
    gate: list                         # unit gate voltage, V
    run: str = ""


@dataclass
class Charge:
    error: list                        # at the PFD pins, ring late positive, s
    charge: list                       # per injection into vctrl, leakage removed, C
    outw: list                         # outw level after each injection
    pin_offset_s: float
    outw_window_s: float
    outw_low_s: float                  # threshold on the early side, negative
    outw_high_s: float                 # threshold on the late side, positive
    leak_a: float
    coarse: int
    vctrl: float
    ring_edge_s: float                 # 20 to 80 % rise of the ring node at the PFD
    ref_skew_s: float                  # ref_inj after ref_pfd, so the error at the mux is this much smaller
    gate_open_s: float = 0.0           # sel rise until the PFD's gates open (sel_d rising), both at the pins
    run: str = ""


@dataclass
class Pump:
    icp_a: list
    up_a: list
    dn_a: list
    leak_a: float
    vctrl: float
    run: str = ""


def label(corner, name, temp, detail):
    return f"characterise {name}, {corner.name} at {corner.temp if temp is None else temp:g} C, {detail}, schematic"


def report(name, value, run):
    # A table is printed without the "name = number" form, which would read as a single figure.
    if isinstance(value, (list, tuple)):
        print(f"{name} (run: {run}): " + ", ".join(f"{item:.6g}" for item in value), flush=True)
        return
    print(f"{name} = {value:.6g}  (run: {run})", flush=True)


# CODES AND SOURCES

def stage_codes(trim):
    """Units on in each stage at one trim code. Unit j sits in stage j mod 4."""
    if not 0 <= trim <= TRIM_MAX:
        raise CharacteriseError(f"trim code {trim} outside 0 to {TRIM_MAX}")
    return [(trim + STAGES - 1 - stage) // STAGES for stage in range(STAGES)]


def trim_levels(trim, vdd, partial=0.0):
    if not 0 <= trim <= TRIM_MAX:
        raise CharacteriseError(f"trim code {trim} outside 0 to {TRIM_MAX}")
    return dline_bench.trim_levels(trim, vdd, partial)


def coarse_levels(code, vdd):
    if not 0 <= code < 2 ** COARSE_BITS:
        raise CharacteriseError(f"coarse code {code} outside 0 to {2 ** COARSE_BITS - 1}")
    return {bit: vdd if code >> bit & 1 else 0.0 for bit in range(COARSE_BITS)}


def control_pwl(values, starts, step, edge=CONTROL_EDGE):
    if all(value == values[0] for value in values):
        return f"dc {values[0]:.6g}"
    # Breakpoints sit on the time step's grid, because ngspice can stall on one that falls off it.
    grid = round(step * 1e12)
    points = [f"0 {values[0]:.6g}"]
    for value, previous, start in zip(values[1:], values, starts[1:]):
        if value != previous:
            start = grid * round(start * 1e12 / grid)
            points.append(f"{start}p {previous:.6g} {start + grid * round(edge * 1e12 / grid)}p {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def edges_pwl(edges, vdd, ramp, start_high=False):
    """Logic level from (time, rising) pairs, each ramp centred on its time, on whole femtoseconds."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when, rising in sorted(edges):
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        if when - ramp / 2 <= points[-1][0]:
            raise CharacteriseError(f"stimulus edges at {when * 1e9:.4f} ns overlap")
        points += [(when - ramp / 2, low), (when + ramp / 2, high)]
    return "pwl(" + " ".join(f"{round(t * 1e15)}f {v:.6g}" for t, v in points) + ")"


def kit_cell(name):
    """A cell of the kit's CDL netlist, renamed for the OSDI models."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"
    if not library.is_file():
        raise CharacteriseError(f"kit cell library {library} not found")
    found = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", library.read_text(), re.M | re.S | re.I)
    if not found:
        raise CharacteriseError(f"{name} not in {library}")
    lines = []
    for line in found.group(0).splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
        lines.append(" ".join(words))
    return "\n".join(lines)


def run_spice(folder, name, text, raw=True):
    """runner.run, except that singular-matrix warnings are let pass.

    Some nodes float by design and are held only by gmin: the device-internal nodes of the refbuf's
    gate-capacitor devices and the preset divider tap in lf while preset is off. ngspice warns about
    them while it finds the operating point and then converges; any other complaint still fails."""
    try:
        return runner.run(folder, name, text, raw=raw)
    except runner.SpiceError as error:
        if "singular matrix" not in str(error):
            raise
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    kept = [line for line in log.splitlines() if not re.match(r"\s*warning: singular matrix:", line, re.I)]
    runner.check_log("\n".join(kept), name)
    output = Path(folder) / f"{name}.raw"
    if raw and (not output.is_file() or output.stat().st_size == 0):
        raise CharacteriseError(f"{name}: no raw file")
    return output if raw else Path(folder) / f"{name}.log"


def header(corner, title, temp=None):
    lines = [title, *corner.includes()]
    if temp is not None:
        # A .temp after the header's own replaces it.
        lines.append(f".temp {temp:g}")
    return lines


# RING

def ring_circuit(corner, segments, starts, step):
    """Mux and delay line with their loads, each control held at segments[k] (code, vctrl, trim[, partial])
    from starts[k], partial being the gate of the unit that turns on next."""
    vdd = corner.vdd
    coarse = [coarse_levels(segment[0], vdd) for segment in segments]
    trims = [trim_levels(segment[2], vdd, segment[3] if len(segment) > 3 else 0.0) for segment in segments]
    lines = ["", "* CONTROLS", f"vsupply vdd 0 {vdd}",
             "vvctrl vctrl 0 " + control_pwl([segment[1] for segment in segments], starts, step)]
    lines += [f"vcoarse{bit} coarse{bit} 0 " + control_pwl([level[bit] for level in coarse], starts, step)
              for bit in range(COARSE_BITS)]
    lines += [f"vgate{unit} gate{unit} 0 " + control_pwl([level[unit] for level in trims], starts, step)
              for unit in range(UNITS)]
    lines += ["", "* RING", "xmux vdd 0 ring 0 0 ring_in mux",
              "xdline vdd 0 ring_in vctrl " + " ".join(f"coarse{bit}" for bit in reversed(range(COARSE_BITS)))
              + " " + " ".join(f"gate{unit}" for unit in reversed(range(UNITS))) + " tap ring dline"]
    lines += ["", *ring_loads()]
    lines += ["", "* A low ring against a high first stage input starts the ring at once",
              f".ic v(ring)=0 v(ring_in)={vdd}"]
    return lines


def ring_loads():
    """Output buffer into the spine, and copies of the first gates of the PFD and counter on ring and tap.

    Keep the copies' fins equal to the blocks' own gates. A two-fin copy of the counter's four-fin tap
    gate made the ring 0.5 % fast at tt, which the model bench's band_fit row shows."""
    lines = ["* LOADS", "xoutbuf vdd 0 ring clk_fabric outbuf", "cspine clk_fabric 0 50f",
             "* PFD ring gate with sel low, and the latch input it drives",
             "NMpfdp1 pfd_gring ring vdd vdd pmos_lvt l=20n nfin=2",
             "NMpfdp2 pfd_gring 0 vdd vdd pmos_lvt l=20n nfin=2",
             "NMpfdn1 pfd_gring ring pfd_x 0 nmos_lvt l=20n nfin=2",
             "NMpfdn2 pfd_x 0 0 0 nmos_lvt l=20n nfin=2",
             "NMpfdlp pfd_latch pfd_gring vdd vdd pmos_lvt l=20n nfin=2",
             "NMpfdln pfd_latch pfd_gring 0 0 nmos_lvt l=20n nfin=2",
             "* Counter clock and tap inverters, each with its next stage"]
    for name, node, first, second in (("clk", "ring", 2, 4), ("tap", "tap", 4, 3)):
        lines += [f"NMcnt{name}1p cnt_{name}_a {node} vdd vdd pmos_rvt l=20n nfin={first}",
                  f"NMcnt{name}1n cnt_{name}_a {node} 0 0 nmos_rvt l=20n nfin={first}",
                  f"NMcnt{name}2p cnt_{name}_b cnt_{name}_a vdd vdd pmos_rvt l=20n nfin={second}",
                  f"NMcnt{name}2n cnt_{name}_b cnt_{name}_a 0 0 nmos_rvt l=20n nfin={second}"]
    for node in ("pfd_gring", "pfd_x", "pfd_latch", "cnt_clk_a", "cnt_clk_b", "cnt_tap_a", "cnt_tap_b"):
        lines.append(f"cw_{node} {node} 0 {{0.15f*cscale}}")
    return lines


def ring_deck(corner, title, temp, segments, durations, step=RING_STEP):
    grid = round(step * 1e12)
    starts = grid * np.round(np.concatenate([[0.0], np.cumsum(durations)[:-1]]) * 1e12 / grid) * 1e-12
    stop = float(starts[-1] + durations[-1])
    lines = header(corner, title, temp) + ring_circuit(corner, segments, starts, step)
    lines += [".options method=trap", ".save v(ring)", f".tran {step:g} {stop:.6g} 0 {step:g} uic", ".end"]
    return "\n".join(lines) + "\n", starts


def segment_periods(time_axis, ring, level, starts, durations, settle, minimum):
    """Mean ring period in every segment, skipping settle[k] after its start.

    Rising and falling edges each give a period where the segment holds enough of them, and the two
    must agree, so a segment need only be long enough for one kind."""
    if time_axis[-1] < starts[-1] + durations[-1] - 1e-12:
        raise CharacteriseError(f"ring record ends at {time_axis[-1] * 1e9:.3f} ns, "
                                f"short of {(starts[-1] + durations[-1]) * 1e9:.3f} ns")
    found = {edge: measure.crossings(time_axis, ring, level, edge) for edge in ("rise", "fall")}
    periods = []
    for start, duration, skip in zip(starts, durations, settle):
        means = []
        for edge, edges in found.items():
            inside = edges[(edges >= start + skip) & (edges <= start + duration)]
            if len(inside) < minimum + 1:
                continue
            each = np.diff(inside)
            means.append((inside[-1] - inside[0]) / len(each))
            if np.max(np.abs(each - means[-1])) > SETTLED * means[-1]:
                raise CharacteriseError(f"segment at {start * 1e9:.3f} ns has not settled "
                                        f"({edge} periods {', '.join(f'{p * 1e12:.1f}' for p in each)} ps)")
        if not means:
            raise CharacteriseError(f"segment at {start * 1e9:.3f} ns holds fewer than {minimum} settled "
                                    "periods of either edge")
        if len(means) == 2 and abs(means[0] - means[1]) > SETTLED * means[0]:
            raise CharacteriseError(f"segment at {start * 1e9:.3f} ns: rising and falling edges give "
                                    f"{means[0] * 1e12:.2f} and {means[1] * 1e12:.2f} ps")
        periods.append(sum(means) / len(means))
    return np.array(periods)


def run_segments(corner, name, title, temp, segments, guesses, periods):
    guesses = np.asarray(guesses, dtype=float)
    settle = SETTLE_GUESSES * guesses
    durations = settle + (periods + 0.6) * GUESS_MARGIN * guesses
    text, starts = ring_deck(corner, title, temp, segments, durations)
    raw = runner.run(corner.folder, name, text)
    waves = measure.read_raw(raw, ["v(ring)"])
    return segment_periods(waves["time"], waves["v(ring)"], corner.vdd / 2, starts, durations, settle, periods)


def pilot(corner, temp, vctrl_low, vctrl_high):
    """Periods of code 0 at both vctrl ends and of code 63 at the low end, as guesses for the sweeps."""
    ends = {"low": vctrl_low, "high": vctrl_high}
    segments = [(code, ends[end], TRIM_MID) for code, end, _ in PILOT]
    durations = np.array([window for _, _, window in PILOT])
    name = f"pilot_t{temp:g}" if temp is not None else "pilot"
    text, starts = ring_deck(corner, "ring pilot", temp, segments, durations)
    raw = runner.run(corner.folder, name, text)
    waves = measure.read_raw(raw, ["v(ring)"])
    # The first quarter of every window settles; the rest must hold a period of either edge.
    measured = segment_periods(waves["time"], waves["v(ring)"], corner.vdd / 2, starts, durations,
                               durations / 4, 1)
    found = {(code, end): period for (code, end, _), period in zip(PILOT, measured)}
    return {"vctrl": (vctrl_low, vctrl_high), "fast": found[0, "low"], "slow": found[63, "low"],
            "ratio": found[0, "high"] / found[0, "low"], "run": name}


def guess_period(guide, code, vctrl):
    """Period from the pilot, linear in the code, with code 0's vctrl ratio at every code."""
    low, high = guide["vctrl"]
    at_low = guide["fast"] + code / 63 * (guide["slow"] - guide["fast"])
    return at_low * (1 + (guide["ratio"] - 1) * (vctrl - low) / (high - low))


def code_for(guide, period, vctrl=VCTRL_MID):
    """Whole coarse code whose guessed period at vctrl is nearest to period."""
    return min(range(64), key=lambda code: abs(guess_period(guide, code, vctrl) - period))


def bands(corner, temps=None, codes=BAND_CODES, vctrl_points=BAND_VCTRL, mid_codes=MID_CODES):
    """Free-running ring period at trim mid over coarse codes and vctrl, one run a temperature.

    codes are swept over every vctrl point. mid_codes, and the codes near each mode's band, are taken
    at VCTRL_MID alone, each of those rows taking its shape in vctrl from the full curves on either
    side of it."""
    temps = sorted(float(temp) for temp in (temps if temps is not None else [corner.temp]))
    codes = sorted(int(code) for code in codes)
    vctrl_points = sorted(float(value) for value in vctrl_points)
    if VCTRL_MID not in vctrl_points:
        raise CharacteriseError(f"the vctrl points must include {VCTRL_MID} V")

    # The temperature nearest the corner's comes first, sized by its pilot, so that its table matches
    # a run at that temperature alone. Every other run is sized from the table next to it.
    first = min(temps, key=lambda temp: abs(temp - corner.temp))
    guide = pilot(corner, first, vctrl_points[0], vctrl_points[-1])
    offsets = range(-MODE_NEAR, MODE_NEAR + 1)
    near = {code_for(guide, period) + offset for period in MODE_PERIODS for offset in offsets}
    mid_only = sorted({int(code) for code in mid_codes} | {code for code in near if 0 <= code < 64})
    mid_only = [code for code in mid_only if code not in codes]
    if mid_only and not codes[0] < mid_only[0] <= mid_only[-1] < codes[-1]:
        raise CharacteriseError("codes taken at mid vctrl alone must lie between the fully swept codes")
    segments = []
    # Up the vctrl points at one code and back down at the next, so every step is small.
    for index, code in enumerate(codes):
        points = vctrl_points if index % 2 == 0 else vctrl_points[::-1]
        segments += [(code, vctrl, TRIM_MID) for vctrl in points]
    segments += [(code, VCTRL_MID, TRIM_MID) for code in mid_only]

    colder = sorted((temp for temp in temps if temp < first), reverse=True)
    warmer = sorted(temp for temp in temps if temp > first)
    order = [(first, None)] + list(zip(colder, [first] + colder)) + list(zip(warmer, [first] + warmer))
    found, runs = {}, {}
    for temp, neighbour in order:
        if neighbour is None:
            guesses = [guess_period(guide, code, vctrl) for code, vctrl, _ in segments]
        else:
            scale = max(1.0, 1 + RING_WARMING * (temp - neighbour))
            guesses = [found[neighbour][code, vctrl] * scale for code, vctrl, _ in segments]
        name = f"bands_t{temp:g}"
        measured = run_segments(corner, name, "ring bands", temp, segments, guesses, BAND_PERIODS)
        if np.any(measured > GUESS_MARGIN * np.asarray(guesses)):
            raise CharacteriseError(f"{name}: a period exceeds its guess by over {(GUESS_MARGIN - 1) * 100:.0f} %")
        found[temp] = {(code, vctrl): float(period) for (code, vctrl, _), period in zip(segments, measured)}
        runs[temp] = f"characterise {name}, {corner.name} at {temp:g} C, schematic"

    every = sorted(codes + mid_only)
    middle = vctrl_points.index(VCTRL_MID)
    table = []
    for temp in temps:
        full = np.array([[found[temp][code, vctrl] for vctrl in vctrl_points] for code in codes])
        shapes = full / full[:, [middle]]
        block = [[float(found[temp][code, VCTRL_MID] * np.interp(code, codes, shapes[:, column]))
                  for column in range(len(vctrl_points))] for code in every]
        for code in codes:
            block[every.index(code)] = [float(value) for value in full[codes.index(code)]]
        table.append(block)
    for temp, block in zip(temps, table):
        print(f"band table from bands_t{temp:g}, {temp:g} C, trim {TRIM_MID}, period in ps "
              f"(* taken at {VCTRL_MID:g} V, shaped from the full curves):")
        print("  code  " + " ".join(f"{vctrl:8.3f}V" for vctrl in vctrl_points))
        for code, row in zip(every, block):
            mark = "*" if code in mid_only else " "
            print(f"  {code:4d}{mark} " + " ".join(f"{period * 1e12:9.2f}" for period in row))
    result = Bands(temps=temps, codes=every, vctrl=vctrl_points, period=table, runs=runs)
    check_bands(result)
    return result


def check_bands(result):
    period = np.asarray(result.period, dtype=float)
    if period.shape != (len(result.temps), len(result.codes), len(result.vctrl)):
        raise CharacteriseError(f"band table has shape {period.shape}")
    if not np.all(np.isfinite(period)) or np.any(period <= 0):
        raise CharacteriseError("band table holds a missing or non-positive period")
    if np.any(np.diff(period, axis=2) >= 0):
        raise CharacteriseError("a band's period does not fall as vctrl rises")
    if np.any(np.diff(period, axis=1) <= 0):
        raise CharacteriseError("the period does not grow with the coarse code")


def band_near(result, temp, period=RING_TARGET, vctrl=VCTRL_MID):
    """Whole code whose period at vctrl is nearest to period, and the vctrl that gives period there."""
    index = int(np.argmin(np.abs(np.asarray(result.temps) - temp)))
    table = np.asarray(result.period[index])
    at_vctrl = np.array([np.interp(vctrl, result.vctrl, row) for row in table])
    code = int(round(np.interp(period, at_vctrl, result.codes)))
    curve = np.array([np.interp(code, result.codes, table[:, column]) for column in range(len(result.vctrl))])
    # Period falls with vctrl, so the curve is reversed for interpolation.
    if not curve[-1] <= period <= curve[0]:
        raise CharacteriseError(f"code {code} does not reach {period * 1e12:.1f} ps inside the vctrl points")
    return code, float(np.interp(period, curve[::-1], np.asarray(result.vctrl)[::-1]))


def band_period(result, temp, code, vctrl):
    """Period the band table gives at one code and vctrl, linear in both, at the nearest temperature."""
    index = int(np.argmin(np.abs(np.asarray(result.temps) - temp)))
    table = np.asarray(result.period[index])
    curve = [np.interp(code, result.codes, table[:, column]) for column in range(len(result.vctrl))]
    return float(np.interp(vctrl, result.vctrl, curve))


def check_band_miss(result, temp, trims):
    """Miss of the band table against the period measured at trim mid, as a share of it."""
    miss = band_period(result, temp, trims.coarse, trims.vctrl) / trims.period_mid - 1
    if abs(miss) > BAND_MISS:
        raise CharacteriseError(f"the band table gives {miss * 100:+.2f} % at coarse {trims.coarse}, "
                                f"vctrl {trims.vctrl:.3f} V against the trim run (more codes needed?)")
    return miss


def trim(corner, coarse=None, vctrl=VCTRL_MID, codes=TRIM_CODES, temp=None, period_guess=None):
    """Period at each trim code over the period at trim mid, at one band near 4 GHz, and along the gate of
    the unit that turns on next from mid, as the delay-line bench measures it.

    period_guess is the period expected at trim mid; without a coarse code a pilot run finds both."""
    codes = sorted(int(code) for code in codes)
    if TRIM_MID not in codes:
        raise CharacteriseError(f"trim codes must include {TRIM_MID}")
    guide = pilot(corner, temp, BAND_VCTRL[0], BAND_VCTRL[-1]) if coarse is None else None
    if coarse is None:
        coarse = code_for(guide, RING_TARGET, vctrl)
    guess = period_guess or (RING_TARGET if guide is None else guess_period(guide, coarse, vctrl))
    # Mid along the moving unit's gate first, then the other codes from the fastest down. Trim 0 runs up
    # to twice the period at mid, so each segment is sized from its own code.
    levels = dline_bench.gate_levels(corner.vdd)
    others = sorted((code for code in codes if code != TRIM_MID), reverse=True)
    segments = [(coarse, vctrl, TRIM_MID, gate) for gate in levels] + [(coarse, vctrl, code) for code in others]
    guesses = [guess * 1.1 * (1 + dline_bench.TRIM_SLOPE * max(TRIM_MID - segment[2], 0)) for segment in segments]
    name = "trim"
    measured = run_segments(corner, name, "ring trim", temp, segments, guesses, TRIM_PERIODS)
    try:
        gate_ratio = dline_bench.gate_ratios(levels, measured[:len(levels)])
    except dline_bench.MeasurementError as error:
        raise CharacteriseError(str(error)) from None
    found = dict(zip(others, measured[len(levels):]))
    found[TRIM_MID] = measured[0]
    mid = measured[0]
    measured = [found[code] for code in codes]
    ratios = [float(period / mid) for period in measured]
    if not ratios[0] > 1 > ratios[-1]:
        raise CharacteriseError("trim does not speed the ring up (ratio at code 0 not above 1, "
                                f"at {codes[-1]} not below 1)")
    if np.any(np.diff(ratios) >= 0):
        raise CharacteriseError("the period does not fall steadily with the trim code")
    return Trim(coarse=coarse, vctrl=vctrl, codes=codes, ratio=ratios, period_mid=float(mid),
                run=label(corner, name, temp, f"coarse {coarse}, vctrl {vctrl:.3f} V"),
                gate_v=[float(level) for level in levels], gate_ratio=[float(ratio) for ratio in gate_ratio])


SLEW_POINTS = 121                      # samples of the stored gate waveform


def slew(corner):
    """Gate of one trimdrv cell after a rising line step with fast low, from the step on.

    The fall is the mirror image, because the slew is an ideal R and C."""
    name = "trimdrv"
    text, switch = dline_bench.trimdrv_deck(corner, corner.folder, name)
    runner.run(corner.folder, name, text, raw=False)
    try:
        time_axis, gate = dline_bench.read_wave(str(Path(corner.folder) / f"{name}.raw"), f"v(gate{TRIM_MID})")
        (rise_time, rise_gate), _ = dline_bench.slew_waves(time_axis, gate, switch)
    except dline_bench.MeasurementError as error:
        raise CharacteriseError(str(error)) from None
    grid = np.linspace(0.0, rise_time[-1], SLEW_POINTS)
    return Slew(time=[float(value) for value in grid], gate=[float(value) for value in np.interp(grid, rise_time, rise_gate)],
                run=label(corner, name, None, "one slew cell, fast low"))


# PHASE DETECTOR AND PUMP

SOURCED = {"vdd", "step", "vctrl", "vdline", "pd", "en", "preset", "icp1", "icp0", "ring_src", "sel_src", "ref_src"}
TAIL_STAGES = 2                        # delay line stages copied to make the ring node's edge
CHARGE_TRACES = ("v(ring)", "v(ref_pfd)", "v(ref_inj)", "v(sel)", "v(outw)", "v(xpfd.idle)", "v(xpfd.clk_p)",
                 "v(xpfd.sel_d)", "v(xpfd.hit)", "i(vhold)")


def pump_levels(vdd, icp):
    if not 0 <= icp <= 3:
        raise CharacteriseError(f"icp code {icp} outside 0 to 3")
    return [f"vicp1 icp1 0 {vdd if icp >> 1 & 1 else 0}", f"vicp0 icp0 0 {vdd if icp & 1 else 0}"]


def subcircuit(netlist_text, name):
    """Ports, parameters and elements (name, nodes, line) of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError(f"no {name} subcircuit in the netlist")
    first, *body = match.group(1).splitlines()
    ports = [word for word in first.split() if "=" not in word]
    settings = [word for word in first.split() if "=" in word]
    elements = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise CharacteriseError(f"continued line in the {name} subcircuit")
        kind = words[0].upper().lstrip("N")[:1]
        if kind not in "MCR":
            raise CharacteriseError(f"unexpected element {words[0]} in the {name} subcircuit")
        elements.append((words[0], words[1:5] if kind == "M" else words[1:3], line))
    return ports, settings, elements


def channel(elements, start, stops):
    """Elements reached from start through drains, sources and passive terminals, not crossing stops."""
    found, nodes, queue = set(), {start}, [start]
    while queue:
        node = queue.pop()
        for index, (name, terminals, _) in enumerate(elements):
            through = [terminals[0], terminals[2]] if name.upper().lstrip("N").startswith("M") else terminals
            if node in through:
                found.add(index)
                for other in through:
                    if other not in nodes and other not in stops:
                        nodes.add(other)
                        queue.append(other)
    return found


def dline_tail(netlist_text, stages=TAIL_STAGES):
    """The last stages of the delay line as subcircuit dline_tail, with the first copied stage's input on port in.

    Complement nets inside the copy keep their own inverters, and ports the copy leaves unused are dropped."""
    ports, settings, elements = subcircuit(netlist_text, "dline")
    if not {"vdd", "vss", "in", "out"} <= set(ports):
        raise CharacteriseError("the dline subcircuit lacks one of the ports vdd, vss, in and out")
    stops = set(ports)
    kept, output = set(), "out"
    for _ in range(stages):
        if output == "in":
            raise CharacteriseError(f"the dline has fewer than {stages} stages")
        stage = channel(elements, output, stops)
        pull_up = [elements[index][1][1] for index in stage
                   if elements[index][0].upper().lstrip("N").startswith("M")
                   and {elements[index][1][0], elements[index][1][2]} == {output, "vdd"}]
        if len(pull_up) != 1:
            raise CharacteriseError(f"no single pull-up device on dline node {output}")
        kept |= stage
        output = pull_up[0]

    # control nets the copied stages switch on
    while True:
        gates = {elements[index][1][1] for index in kept if elements[index][0].upper().lstrip("N").startswith("M")}
        extra = set().union(set(), *(channel(elements, node, stops) for node in gates - stops - {output})) - kept
        if not extra:
            break
        kept |= extra

    lines = [re.sub(rf"(?<!\S){re.escape(output)}(?!\S)", "in", elements[index][2]) for index in sorted(kept)]
    used = {"vdd", "vss", "in"} | {node for line in lines for node in line.split()[1:]}
    tail_ports = [port for port in ports if port in used]
    return tail_ports, "\n".join([".subckt dline_tail " + " ".join(tail_ports + settings), *lines, ".ends dline_tail"])


def charge_circuit(corner, coarse, vctrl, sources, icp=ICP_DEFAULT):
    """PFD, bias, pump and loop capacitor with vctrl held by vhold, fed by the refbuf and by the last
    delay line stages, which give the ring node its own edge and loads."""
    vdd = corner.vdd
    tail_ports, tail = dline_tail(Path(corner.netlist).read_text())
    nets = {"vss": "0", "in": "ring_in", "vctrl": "vdline", "out": "ring"}
    lines = ["", kit_cell(DRIVER_SMALL), kit_cell(DRIVER_LARGE), "", tail, "",
             "* SUPPLY AND LEVELS", f"vsupply vdd 0 {sources.get('vdd', vdd)}", "vpd pd 0 0", f"ven en 0 {vdd}",
             "vpreset preset 0 0", *pump_levels(vdd, icp),
             f"vhold vctrl 0 {vctrl}",
             # The delay line gets its own copy of vctrl so that its gate kicks stay out of i(vhold).
             f"vdline vdline 0 {vctrl}"]
    lines += [f"vcoarse{bit} coarse{bit} 0 {level}" for bit, level in coarse_levels(coarse, vdd).items()]
    lines += [f"vgate{unit} gate{unit} 0 {level}" for unit, level in trim_levels(TRIM_MID, vdd).items()]
    # A 50 ohm source on a 20 fF route makes a 1 ps node that stalled these runs. Kit inverters
    # drive the reference instead, and the error is read at ref_pfd anyway.
    lines += ["", "* REFERENCE", f"vref ref_src 0 {sources['ref']}",
              f"xrefa ref_src vdd 0 ref_a {DRIVER_SMALL}", f"xrefb ref_a vdd 0 ref_in {DRIVER_SMALL}",
              "cref ref_in 0 20f", "xrefbuf vdd 0 ref_in ref_inj ref_pfd ref_clk refbuf",
              "NMrefclkp ref_clk_b ref_clk vdd vdd pmos_rvt l=20n nfin=2",
              "NMrefclkn ref_clk_b ref_clk 0 0 nmos_rvt l=20n nfin=2",
              "cw_ref_clk_b ref_clk_b 0 {0.15f*cscale}"]
    lines += ["", "* RING EDGE", f"vring ring_src 0 {sources['ring']}",
              f"xringa ring_src vdd 0 ring_a {DRIVER_SMALL}", f"xringb ring_a vdd 0 ring_in {DRIVER_LARGE}",
              "xtail " + " ".join(nets.get(port, port) for port in tail_ports) + " dline_tail",
              "xmux vdd 0 ring ref_inj sel mux_out mux",
              "* First delay line stage as the mux load",
              "NMmuxloadp mux_load mux_out vdd vdd pmos_rvt l=40n nfin=16",
              "NMmuxloadn mux_load mux_out 0 0 nmos_rvt l=40n nfin=16",
              "cw_mux_load mux_load 0 {0.15f*cscale}",
              "xoutbuf vdd 0 ring clk_fabric outbuf", "cspine clk_fabric 0 50f"]
    lines += ["NMcntclk1p cnt_clk_a ring vdd vdd pmos_rvt l=20n nfin=2",
              "NMcntclk1n cnt_clk_a ring 0 0 nmos_rvt l=20n nfin=2",
              "NMcntclk2p cnt_clk_b cnt_clk_a vdd vdd pmos_rvt l=20n nfin=4",
              "NMcntclk2n cnt_clk_b cnt_clk_a 0 0 nmos_rvt l=20n nfin=4",
              "cw_cnt_clk_a cnt_clk_a 0 {0.15f*cscale}", "cw_cnt_clk_b cnt_clk_b 0 {0.15f*cscale}"]
    lines += ["", "* SEL", f"vsel sel_src 0 {sources['sel']}", f"xsela sel_src vdd 0 sel_a {DRIVER_SMALL}",
              f"xselb sel_a vdd 0 sel {DRIVER_SMALL}"]
    lines += ["", "* PHASE DETECTOR, PUMP AND LOOP CAPACITOR",
              "xpfd vdd 0 ref_pfd ring sel en up upb dn dnb early outw pfd",
              "xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias",
              "xpump vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump",
              "xlf vdd 0 vctrl preset lf", "cearly early 0 0.5f", "coutw outw 0 0.5f"]
    return lines


@dataclass
class Plan:
    start: float                       # first period, idle
    errors: list                       # planned error of each injection at the pins
    ring_period: float
    sel_rise_t: float
    sel_fall_t: float
    spacing: float = SPACING
    idle: bool = True                  # period 0 has no sel window and gives the baseline
    tail: float = 0.0                  # run on past the last period

    def period_start(self, index):
        return self.start + index * self.spacing

    def ring_edge(self, index):
        return self.period_start(index) + self.spacing / 2

    @property
    def periods(self):
        return len(self.errors) + int(self.idle)

    @property
    def stop(self):
        return self.period_start(self.periods) + self.tail


def charge_sources(vdd, plan, delays):
    """Source waveforms that put the edges of every period where the plan wants them at the pins."""
    ring, sel, ref = [], [], []
    half = plan.ring_period / 2
    for index in range(plan.periods):
        edge = plan.ring_edge(index)
        # One whole ring cycle ahead of the compared edge, so the ring node arrives at it as in the loop
        for shift in (-plan.ring_period, 0.0):
            ring += [(edge + shift - delays["ring_rise"], True), (edge + shift + half - delays["ring_fall"], False)]
        injected = index >= int(plan.idle)
        error = plan.errors[index - int(plan.idle)] if injected else 0.0
        ref += [(edge - error - delays["ref_rise"], True),
                (edge - error + plan.spacing / 2 - delays["ref_fall"], False)]
        if injected:
            sel += [(edge + plan.sel_rise_t * plan.ring_period - delays["sel_rise"], True),
                    (edge + plan.sel_fall_t * plan.ring_period - delays["sel_fall"], False)]
    return {"ring": edges_pwl(ring, vdd, SOURCE_EDGE), "sel": edges_pwl(sel, vdd, SOURCE_EDGE),
            "ref": edges_pwl(ref, vdd, SOURCE_EDGE)}


def static_sources(vdd):
    return {"ring": "0", "sel": "0", "ref": "0", "vdd": f"pwl(0 0 2n {vdd})"}


def settle_deck(corner, coarse, vctrl, temp, circuit=charge_circuit, ramp_end=SETTLE_RAMP_END):
    lines = header(corner, "pfd and pump settling", temp)
    lines += circuit(corner, coarse, vctrl, static_sources(corner.vdd))
    # The supply ramp stalls at ff unless the step stays short, so a source with a corner every
    # SETTLE_RAMP_STEP holds it there and the quiet rest of the run strides. Gear damps the ringing
    # that long trapezoidal steps leave on stiff nodes.
    corners = " ".join(f"{round(index * SETTLE_RAMP_STEP * 1e12)}p 0"
                       for index in range(int(round(ramp_end / SETTLE_RAMP_STEP)) + 1))
    lines += ["", f"vstep step 0 pwl({corners})", "rstep step 0 1k", ".options method=gear", ".save all",
              f".tran {SETTLE_RAMP_STEP:g} {SETTLE_TIME:g} {SETTLE_TIME - 2 * SETTLE_STEP:g} {SETTLE_STEP:g} uic",
              ".end"]
    return "\n".join(lines) + "\n"


def settled_state(corner, coarse, vctrl, temp, name, circuit=charge_circuit):
    """Every node voltage at the end of a quiet settling run, as .ic lines.

    The charge runs hold every node at this state while ngspice finds the operating point, and then
    let go. A plain operating point leaves the PFD latches undecided and, at ff, does not converge."""
    # At ff with slow passives the reference driver still stalls just after the short steps end at
    # 3 ns, so a stalled run is made again with them held twice as long.
    try:
        raw = run_spice(corner.folder, name, settle_deck(corner, coarse, vctrl, temp, circuit))
    except runner.SpiceError as error:
        if not runner.stalled(error):
            raise
        print(f"{name}: stalled after the supply ramp, rerun with short steps to {2 * SETTLE_RAMP_END * 1e9:g} ns")
        raw = run_spice(corner.folder, name, settle_deck(corner, coarse, vctrl, temp, circuit, 2 * SETTLE_RAMP_END))
    names = [trace for trace in measure.trace_names(raw)
             if trace.lower().startswith("v(") and "#" not in trace and trace.lower()[2:-1] not in SOURCED]
    if not names:
        raise CharacteriseError(f"{name}: no node voltages in the settling run")
    waves = measure.read_raw(raw, names)
    return [f".ic {trace}={waves[trace][-1]:.6g}" for trace in names]


def charge_deck(corner, coarse, vctrl, temp, plan, delays, state, step=CHARGE_STEP, circuit=charge_circuit,
                traces=CHARGE_TRACES):
    lines = header(corner, "pfd and pump charge against error", temp)
    lines += circuit(corner, coarse, vctrl, charge_sources(corner.vdd, plan, delays))
    lines += ["", *state, ".options method=trap", ".save " + " ".join(traces),
              f".tran {step:g} {plan.stop:.6g} 0 {step:g}", ".end"]
    return "\n".join(lines) + "\n"


def run_charge(corner, name, build, steps=CHARGE_STEPS):
    """Run the deck build(step) at the first of steps that does not stall.

    At ff and -40 C an injection stalls ngspice at a 2 ps step, with either integration method."""
    for step in steps:
        try:
            return run_spice(corner.folder, name, build(step)), step
        except runner.SpiceError as error:
            if not runner.stalled(error) or step == steps[-1]:
                raise
            print(f"{name}: stalled at a {step * 1e12:g} ps step, rerun at the next")


def injection_steps(corner_name, probe_step):
    """Steps the injection run tries, from the edge placement run's own step on.

    At ff the injection run stalls at a 2 ps step even where the placement run passes, so it starts
    at 1 ps there rather than failing first."""
    first = CHARGE_FIRST_STEP.get(corner_name, probe_step)
    return CHARGE_STEPS[max(CHARGE_STEPS.index(probe_step), CHARGE_STEPS.index(first)):]


def read_charge(path, names=CHARGE_TRACES):
    try:
        return measure.read_raw(path, names)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def one_edge(edges, low, high, what):
    inside = edges[(edges >= low) & (edges <= high)]
    if len(inside) != 1:
        raise CharacteriseError(f"{len(inside)} {what} edges from {low * 1e9:.4f} to {high * 1e9:.4f} ns, expected one")
    return float(inside[0])


def integral(time_axis, values, start, stop):
    # The simulator's last point can fall a rounding error short of the planned stop.
    if time_axis[-1] < stop <= time_axis[-1] + 1e-15:
        stop = time_axis[-1]
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise CharacteriseError(f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the record")
    inside = (time_axis > start) & (time_axis < stop)
    grid = np.concatenate(([start], time_axis[inside], [stop]))
    samples = np.interp(grid, time_axis, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def edge_delays(waves, vdd, plan):
    """Pin edge minus source edge for ring, sel and ref, from a run whose sources sit where the plan wants the pins."""
    level = vdd / 2
    time_axis = waves["time"]
    edge = plan.ring_edge(int(plan.idle))
    reach = plan.spacing / 4
    found = {}
    for name, trace, planned in (("ring", "v(ring)", (edge, edge + plan.ring_period / 2)),
                                 ("sel", "v(sel)", (edge + plan.sel_rise_t * plan.ring_period,
                                                    edge + plan.sel_fall_t * plan.ring_period)),
                                 ("ref", "v(ref_pfd)", (edge, edge + plan.spacing / 2))):
        for kind, when in zip(("rise", "fall"), planned):
            crossing = measure.crossings(time_axis, waves[trace], level, kind)
            found[f"{name}_{kind}"] = one_edge(crossing, when, when + reach, f"{name} {kind}") - when
    return found


def injections(waves, vdd, plan):
    """Error at the pins, charge into vctrl and the outw level of every injection, and the idle period's charge."""
    level = vdd / 2
    time_axis = waves["time"]
    if time_axis[-1] < plan.stop - 1e-15:
        raise CharacteriseError(f"charge record ends at {time_axis[-1] * 1e9:.3f} ns, "
                                f"short of {plan.stop * 1e9:.3f} ns")
    current = waves["i(vhold)"]
    rises = {trace: measure.crossings(time_axis, waves[trace], level, "rise")
             for trace in ("v(ring)", "v(ref_pfd)", "v(ref_inj)", "v(sel)")}
    ring_low = measure.crossings(time_axis, waves["v(ring)"], 0.2 * vdd, "rise")
    ring_high = measure.crossings(time_axis, waves["v(ring)"], 0.8 * vdd, "rise")
    falls = measure.crossings(time_axis, waves["v(sel)"], level, "fall")
    gates = measure.crossings(time_axis, waves["v(xpfd.sel_d)"], level, "rise")
    samples = measure.crossings(time_axis, waves["v(xpfd.clk_p)"], level, "rise")
    idle = integral(time_axis, current, plan.period_start(0), plan.period_start(1))
    rows = []
    for index, planned in enumerate(plan.errors, start=1):
        begin, end = plan.period_start(index), plan.period_start(index + 1)
        opens = one_edge(rises["v(sel)"], begin, end, "sel rising")
        closes = one_edge(falls, begin, end, "sel falling")
        ring = one_edge(rises["v(ring)"], opens, closes, "ring rising inside the sel window")
        ref = one_edge(rises["v(ref_pfd)"], begin, end, "ref_pfd rising")
        mux_ref = one_edge(rises["v(ref_inj)"], begin, end, "ref_inj rising")
        error = ring - ref
        if abs(error - planned) > PLACEMENT:
            raise CharacteriseError(f"injection {index}: error {error * 1e12:.2f} ps at the pins, "
                                    f"planned {planned * 1e12:.2f} ps")
        outw = float(np.interp(end - 0.05e-9, time_axis, waves["v(outw)"])) > level
        edge = ring_high[ring_high > ring][0] - ring_low[ring_low < ring][-1]
        gate = one_edge(gates, opens, closes, "sel_d rising")
        # hit as the window flip-flop samples it, low for a reference that was not counted after arm
        sample = samples[(samples > opens) & (samples < end)]
        if not len(sample):
            raise CharacteriseError(f"injection {index}: no window sample (clk_p rising) after sel rises")
        hit = float(np.interp(sample[0], time_axis, waves["v(xpfd.hit)"])) > level
        if not hit and not outw:
            raise CharacteriseError(f"injection {index}: hit low at the window sample but outw low, "
                                    f"error {error * 1e12:.2f} ps")
        if ref < gate and hit:
            raise CharacteriseError(f"injection {index}: the reference was high when the gates opened "
                                    f"({(gate - ref) * 1e12:.2f} ps before), but hit rose")
        rows.append({"error": error, "charge": integral(time_axis, current, begin, end), "outw": outw, "edge": edge,
                     "skew": mux_ref - ref, "hit": hit, "gate_open": gate - opens,
                     "window": (opens - ring, closes - ring),
                     "tail": integral(time_axis, current, end - TAIL * plan.spacing, end)})
    return rows, idle


def window_margins(waves, vdd, plan, rows):
    """Time from the window sample (clk_p rising) to the end of the up or dn pulse (idle rising), each injection.

    Positive means the pulse was still on when outw sampled it."""
    level = vdd / 2
    time_axis = waves["time"]
    idle_falls = measure.crossings(time_axis, waves["v(xpfd.idle)"], level, "fall")
    idle_rises = measure.crossings(time_axis, waves["v(xpfd.idle)"], level, "rise")
    samples = measure.crossings(time_axis, waves["v(xpfd.clk_p)"], level, "rise")
    margins = []
    for index, row in enumerate(rows, start=1):
        begin, end = plan.period_start(index), plan.period_start(index + 1)
        falls = one_edge(idle_falls, begin, end, "idle falling")
        sample = one_edge(samples, falls, end, "clk_p rising")
        rises = one_edge(idle_rises, falls, end, "idle rising")
        margins.append(rises - sample)
    return np.array(margins)


def zero_crossing(x, y, what):
    """x where y, rising with x, first passes zero, by linear interpolation between the bracketing points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = np.nonzero(y > 0)[0]
    below = np.nonzero(y < 0)[0]
    if not len(above) or not len(below):
        raise CharacteriseError(f"{what} does not take both signs")
    if below[-1] > above[0]:
        raise CharacteriseError(f"{what} is not monotonic: it changes sign more than once")
    low, high = below[-1], above[0]
    return float(x[low] + (0 - y[low]) * (x[high] - x[low]) / (y[high] - y[low]))


def outw_thresholds(errors, outw, margins, centre, hits=None):
    """Errors on either side of centre at which outw rises.

    The window flop flips at some margin between its last low and first high sample, the same on
    both sides. That margin is taken midway between the tightest bracket of the two sides, and the
    error that gives it is interpolated on each side. A side whose pulse the sel window clips short
    of the flip never raises outw, and its threshold is taken as its largest error. Injections with
    hit low raise outw whatever their margin; they are left out, must lie beyond the others of their
    side, and close that side's window at its largest error left in if it has not flipped before."""
    errors, outw, margins = (np.asarray(values) for values in (errors, outw, margins))
    hits = np.ones(errors.shape, dtype=bool) if hits is None else np.asarray(hits, dtype=bool)
    sides = []
    for side in (errors < centre, errors > centre):
        missed = side & ~hits
        side = side & hits
        if np.any(missed) and np.any(np.abs(errors[missed] - centre) < np.max(np.abs(errors[side] - centre))):
            raise CharacteriseError("hit is low at an error closer to the pin offset than one with hit high")
        order = np.argsort(np.abs(errors[side] - centre))
        x, flag, y = errors[side][order], outw[side][order], margins[side][order]
        clipped = (len(y) > 2 and abs(y[-1] - y[-2]) < CLIPPED) or bool(np.any(missed))
        if flag[0] or not (flag[-1] or clipped):
            raise CharacteriseError("outw must be low near the pin offset and high at the ends of the error range")
        first = int(np.argmax(flag)) if flag[-1] else len(flag)
        if not np.all(flag[first:]):
            raise CharacteriseError("outw falls again at a larger error")
        # Near the centre the pulse is mostly the reset overlap, and beyond the sel window the error is
        # clipped, so the margin is only required to grow across the flip.
        if first < len(flag) and not y[first] > y[first - 1]:
            raise CharacteriseError("the window sample margin does not grow across the outw flip")
        sides.append((x, y, first))
    if all(first == len(x) for x, y, first in sides):
        raise CharacteriseError("outw never rises on either side")
    low = max(np.max(y[:first]) for x, y, first in sides)
    high = min(y[first] for x, y, first in sides if first < len(x))
    if not low < high:
        raise CharacteriseError("outw flips at different sample margins on the two sides")
    flip = (low + high) / 2
    thresholds = []
    for x, y, first in sides:
        if first == len(x):
            print(f"outw stays low up to {x[-1] * 1e12:.2f} ps, where hit falls or the sel window holds the "
                  f"sample margin at {y[-1] * 1e12:.2f} ps against a flip at {flip * 1e12:.2f} ps")
            thresholds.append(float(x[-1]))
            continue
        a, b = first - 1, first
        thresholds.append(float(x[a] + (flip - y[a]) * (x[b] - x[a]) / (y[b] - y[a])))
    return thresholds[0], thresholds[1]


def charge(corner, coarse, vctrl, temp=None, errors_ps=ERRORS_PS, sel_rise_t=SEL_RISE_T, sel_fall_t=SEL_FALL_T,
           ring_period=RING_TARGET, icp=ICP_DEFAULT):
    """Net charge into vctrl per injection against the error at the PFD pins, with the pin offset and outw window."""
    if len(errors_ps) < 7 or min(errors_ps) >= 0 or max(errors_ps) <= 0:
        raise CharacteriseError("the charge run needs at least seven errors of both signs")
    state = settled_state(corner, coarse, vctrl, temp, "charge_settle")
    zero = {f"{name}_{kind}": 0.0 for name in ("ring", "sel", "ref") for kind in ("rise", "fall")}
    start = 0.1e-9

    # EDGE PLACEMENT
    probe = Plan(start=start, errors=[0.0], ring_period=ring_period, sel_rise_t=sel_rise_t, sel_fall_t=sel_fall_t,
                 idle=False, tail=0.3e-9)
    raw, step = run_charge(corner, "charge_delays",
                           lambda step: charge_deck(corner, coarse, vctrl, temp, probe, zero, state, step))
    delays = edge_delays(read_charge(raw), corner.vdd, probe)

    # INJECTIONS
    plan = Plan(start=start, errors=[value * 1e-12 for value in errors_ps], ring_period=ring_period,
                sel_rise_t=sel_rise_t, sel_fall_t=sel_fall_t)
    raw, step = run_charge(corner, "charge",
                           lambda step: charge_deck(corner, coarse, vctrl, temp, plan, delays, state, step),
                           injection_steps(corner.name, step))
    waves = read_charge(raw)
    rows, idle = injections(waves, corner.vdd, plan)
    margins = window_margins(waves, corner.vdd, plan, rows)
    order = np.argsort([row["error"] for row in rows])
    errors = np.array([rows[k]["error"] for k in order])
    charges = np.array([rows[k]["charge"] - idle for k in order])
    outw = np.array([rows[k]["outw"] for k in order])
    hits = np.array([rows[k]["hit"] for k in order])
    margins = margins[order]
    if np.any(np.diff(errors) <= 0):
        raise CharacteriseError("two injections landed on the same error")
    if not charges[0] < 0 < charges[-1]:
        raise CharacteriseError("charge is not negative for an early ring and positive for a late one "
                                "(up and dn swapped?)")
    if np.any(np.diff(charges) < -0.02 * np.max(np.abs(charges))):
        raise CharacteriseError("charge does not grow with the error")
    offset = zero_crossing(errors, charges, "charge against error")
    low, high = outw_thresholds(errors, outw, margins, offset, hits)
    edge = float(np.median([row["edge"] for row in rows]))
    gate_open = float(np.median([row["gate_open"] for row in rows]))
    skew = float(np.mean([row["skew"] for row in rows]))

    tails = np.array([rows[k]["tail"] - idle * TAIL for k in order])
    print(f"charge run {plan.spacing * 1e9:g} ns apart, idle period {idle * 1e18:.3f} aC:")
    for k, charge_k, tail in zip(order, charges, tails):
        row = rows[k]
        print(f"  injection {k + 1:2d}: error {row['error'] * 1e12:7.2f} ps, charge {charge_k * 1e15:8.4f} fC, "
              f"last {TAIL * 100:.0f} % {tail * 1e18:6.2f} aC, outw {int(row['outw'])}, hit {int(row['hit'])}, "
              f"sel {row['window'][0] * 1e12:.1f} to {row['window'][1] * 1e12:.1f} ps from the ring edge")
    if np.max(np.abs(tails)) > TAIL_LIMIT * np.max(np.abs(charges)):
        raise CharacteriseError("the pump is still moving charge at the end of an injection's period")
    return Charge(error=[float(value) for value in errors], charge=[float(value) for value in charges],
                  outw=[bool(value) for value in outw], pin_offset_s=offset, outw_window_s=(high - low) / 2,
                  outw_low_s=low, outw_high_s=high, leak_a=idle / plan.spacing, coarse=coarse, vctrl=vctrl,
                  ring_edge_s=edge, ref_skew_s=skew, gate_open_s=gate_open,
                  run=label(corner, "charge", temp, f"coarse {coarse}, vctrl {vctrl:.3f} V, {step * 1e12:g} ps step"))


def pump_deck(corner, vctrl, temp):
    vdd = corner.vdd
    lines = header(corner, "pump currents", temp)
    lines += ["", kit_cell(DRIVER_SMALL), "", f"vsupply vdd 0 {vdd}", "vpd pd 0 0", "vpreset preset 0 0",
              "vicp1 icp1 0 0", "vicp0 icp0 0 0", f"vhold vctrl 0 {vctrl}",
              "xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias",
              "xpump vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump", "xlf vdd 0 vctrl preset lf"]
    # Every pump input is driven through two kit inverters from its own source.
    for pin, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)):
        lines += [f"v{pin}src {pin}src 0 {level}", f"x{pin}inv {pin}src vdd 0 {pin}mid {DRIVER_SMALL}",
                  f"x{pin}buf {pin}mid vdd 0 {pin} {DRIVER_SMALL}"]
    # At ff one of these operating points needs over 500 Newton iterations from the zero start; with
    # 2000 it converges to the same currents without gmin or source stepping.
    lines += [".options itl1=2000 itl2=500", ".control"]
    cases = [(code, state) for code in ICP_CODES for state in ("up", "dn")] + [(ICP_DEFAULT, "off")]
    for code, state in cases:
        lines += [f"alter vicp1 dc={vdd if code >> 1 & 1 else 0}", f"alter vicp0 dc={vdd if code & 1 else 0}",
                  f"alter vupsrc dc={vdd if state == 'up' else 0}", f"alter vupbsrc dc={0 if state == 'up' else vdd}",
                  f"alter vdnsrc dc={vdd if state == 'dn' else 0}", f"alter vdnbsrc dc={0 if state == 'dn' else vdd}",
                  "op", f"let {state}_{code} = i(vhold)", f"print {state}_{code}"]
    lines += ["echo pump_currents_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump(corner, vctrl, temp=None):
    """Pump current at each icp code and the off current into vctrl, from operating points at vctrl."""
    name = "pump"
    log = run_spice(corner.folder, name, pump_deck(corner, vctrl, temp), raw=False)
    text = Path(log).read_text(errors="replace")
    if "pump_currents_done" not in text:
        raise CharacteriseError(f"{name}: ngspice stopped before the end of its control block")
    names = [f"{state}_{code}" for code in ICP_CODES for state in ("up", "dn")] + [f"off_{ICP_DEFAULT}"]
    return pump_currents(runner.printed(text, names), vctrl,
                         label(corner, name, temp, f"vctrl {vctrl:.3f} V"))


def pump_currents(values, vctrl, run):
    """Pump figures from i(vhold) printed as up_CODE, dn_CODE and off_CODE."""
    # i(vhold) counts current from vctrl into the source, so up reads positive and dn negative.
    try:
        up = [values[f"up_{code}"] for code in ICP_CODES]
        dn = [-values[f"dn_{code}"] for code in ICP_CODES]
        leak = values[f"off_{ICP_DEFAULT}"]
    except KeyError as missing:
        raise CharacteriseError(f"no pump current {missing}") from None
    if min(up) <= 0 or min(dn) <= 0:
        raise CharacteriseError("pump current has the wrong sign (up and dn swapped?)")
    if np.any(np.diff(up) <= 0) or np.any(np.diff(dn) <= 0):
        raise CharacteriseError("pump current does not grow with the icp code")
    if abs(leak) > 0.01 * min(up):
        raise CharacteriseError(f"off current {leak:.3g} A is over 1 % of the pump current (pump stuck on?)")
    icp = [(a + b) / 2 for a, b in zip(up, dn)]
    return Pump(icp_a=icp, up_a=up, dn_a=dn, leak_a=leak, vctrl=vctrl, run=run)


# LOOP CAPACITOR

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_value(text, names):
    """Value of a SPICE number or {expression} of numbers and the names given."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?|\.\d+)(?:e([-+]?\d+))?(meg|[fpnumkg])?(?![\w(])",
                  lambda match: repr(float(match.group(1) + (f"e{match.group(2)}" if match.group(2) else ""))
                                     * SCALE.get((match.group(3) or "").lower(), 1.0)), text, flags=re.I)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise CharacteriseError(f"unknown name {node.id} in {text!r}")
            return float(names[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise CharacteriseError(f"cannot read the value {text!r}")

    try:
        return value(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise CharacteriseError(f"cannot read the value {text!r}") from None


def loop_capacitor(netlist_text, scales):
    """Capacitance from vctrl to vss inside the lf subcircuit, wire load included."""
    match = re.search(r"^\.subckt\s+lf\s+(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError("no lf subcircuit in the netlist")
    first, *body = match.group(1).splitlines()
    names = {key.lower(): value for key, value in scales.items()}
    for word in first.split():
        if "=" in word:
            key, text = word.split("=", 1)
            names[key.lower()] = spice_value(text, names)
    total, found = 0.0, []
    for line in body:
        words = line.split()
        if (len(words) >= 4 and words[0].lower().startswith("c")
                and {words[1].lower(), words[2].lower()} == {"vctrl", "vss"}):
            total += spice_value(" ".join(words[3:]), names)
            found.append(words[0])
    if not found:
        raise CharacteriseError("the lf subcircuit has no capacitor from vctrl to vss")
    return total, found


# OTHER BLOCKS

# Used only when a caller allows it, for runs made before the capture and vmon characterisations exist.
FALLBACK = {"capture": 1.0, "sel_rise_t": SEL_RISE_T, "sel_fall_t": SEL_FALL_T, "fb_delay_s": 100e-12,
            "capture_error_t": [], "capture_shift_t": [],
            "vhi_v": 0.42, "vlo_v": 0.28, "vmon_step_v": 0.0}
CAPTURE_FIELDS = ("capture", "sel_rise_t", "sel_fall_t", "fb_delay_s", "capture_error_t", "capture_shift_t")
VMON_FIELDS = ("vhi_v", "vlo_v", "vmon_step_v")


def borrowed(corner, module_name, fields, allow_fallback, rows=False):
    """Fields measured by another model module, or the labelled fallback where that is allowed.

    With rows the module's own report() prints its figures as soon as the measurement ends."""
    try:
        module = __import__(f"model.{module_name}", fromlist=["measure"])
        measure_part = getattr(module, "measure")
    except (ImportError, AttributeError):
        if not allow_fallback:
            raise CharacteriseError(f"model/{module_name}.py has no measure(corner) yet, and fallbacks "
                                    "are not allowed") from None
        return {name: FALLBACK[name] for name in fields}, "FALLBACK, not measured"
    values = measure_part(corner)
    missing = [name for name in fields if name not in values]
    if missing:
        raise CharacteriseError(f"model/{module_name}.py gave no {', '.join(missing)}")
    if rows:
        module.report(values)
    return ({name: [float(item) for item in values[name]] if isinstance(values[name], (list, tuple))
             else float(values[name]) for name in fields}, values.get("run", f"model.{module_name}"))


def capture_curves(corner, divides, allow_fallback, rows=False):
    """Capture curves at the other divide ratios, keyed by N as text, each with its run.

    The loop model takes the curve of the N it simulates, because the sel edge lands at a different
    share of the ring period at 3, 4 and 5 GHz."""
    try:
        from model import capture
    except ImportError:
        if not allow_fallback:
            raise CharacteriseError("model/capture.py is missing, and fallbacks are not allowed") from None
        return {}, "FALLBACK, not measured"
    curves, runs = {}, []
    for divide in divides:
        found = capture.measure(corner, divide)
        if rows:
            capture.report(found)
        curves[str(divide)] = [found["capture_error_t"], found["capture_shift_t"]]
        runs.append(found["run"])
        report(f"capture_n{divide}", found["capture"], found["run"])
    return curves, "; ".join(runs)


def vmon_levels(corner):
    """vhi_v and vlo_v from the vmon ramp run, and vmon_step_v as zero.

    The loop model leaves out the comparators' kick on vctrl, so the hold runs that measure it are
    not made here. The vmon bench still measures the kick at every corner."""
    from model import vmon

    found = vmon.measure_levels(corner)
    return {"vhi_v": float(found["vhi_v"]), "vlo_v": float(found["vlo_v"]), "vmon_step_v": 0.0}, found["run"]


# PARAMETERS

def cpu_seconds():
    spent = os.times()
    return spent.user + spent.system + spent.children_user + spent.children_system


def params(corner, temps=None, parts=None, allow_fallback=False, divides=(12, 20), capture_rows=False):
    """Every loop parameter at the corner, each printed with the run that gave it, as a validated Params.

    parts can hold results already measured (bands, trim, charge, pump, and (values, run) pairs for
    capture and vmon), which are then not rerun. capture_rows prints the capture bench's rows of
    each ratio as its capture run ends."""
    parts = dict(parts or {})
    temps = sorted({float(temp) for temp in (temps if temps is not None else [corner.temp])})
    runs, spent = {}, {}

    def timed(name, work):
        started = cpu_seconds()
        result = work()
        spent[name] = cpu_seconds() - started
        return result

    # The capture runs come first and need nothing from the others, so a later failure leaves their rows.
    capture, capture_run = parts.get("capture") or timed(
        "capture", lambda: borrowed(corner, "capture", CAPTURE_FIELDS, allow_fallback, capture_rows))
    curves, curves_run = parts.get("capture_curves") or timed(
        "capture_curves", lambda: capture_curves(corner, divides, allow_fallback, capture_rows))
    if capture["capture_error_t"]:
        curves["16"] = [capture["capture_error_t"], capture["capture_shift_t"]]

    ring = parts.get("bands") or timed("bands", lambda: bands(corner, temps))
    coarse, vlock = band_near(ring, corner.temp)
    print(f"band near 4 GHz at {corner.temp:g} C: coarse {coarse}, free-running lock at vctrl {vlock:.4f} V")
    trims = parts.get("trim") or timed("trim", lambda: trim(corner, coarse, vlock, period_guess=RING_TARGET))
    band_miss = check_band_miss(ring, corner.temp, trims)
    drive = parts.get("slew") or timed("slew", lambda: slew(corner))
    # The charge run opens sel where the counter places it.
    pfd = parts.get("charge") or timed("charge", lambda: charge(corner, coarse, vlock, sel_rise_t=capture["sel_rise_t"],
                                                                 sel_fall_t=capture["sel_fall_t"]))
    currents = parts.get("pump") or timed("pump", lambda: pump(corner, vlock))
    c_loop, capacitors = loop_capacitor(Path(corner.netlist).read_text(), corner.params)
    vmon, vmon_run = parts.get("vmon") or timed("vmon", lambda: vmon_levels(corner))

    runs["band_period"] = "; ".join(ring.runs[temp] for temp in ring.temps)
    runs.update({"trim_ratio": trims.run, "trim_gate_ratio": trims.run, "slew_gate_v": drive.run, "pfd_charge": pfd.run, "pin_offset_s": pfd.run,
                 "outw_window_s": pfd.run, "outw_centre_s": pfd.run, "gate_open_s": pfd.run, "icp_a": currents.run, "leak_a": currents.run,
                 "c_loop": f"netlist lf {' + '.join(capacitors)} x cscale {corner.params.get('cscale', 1.0):g}"})
    runs.update({name: capture_run for name in CAPTURE_FIELDS})
    runs["capture_curves"] = "; ".join(run for run in (curves_run, f"N = 16 from {capture_run}") if run)
    runs.update({name: vmon_run for name in VMON_FIELDS})
    if "vmon" not in parts:
        runs["vmon_step_v"] = "not measured, the loop model leaves out the kick on vctrl (vmon bench measures it)"

    result = Params(corner=corner.name, vdd=corner.vdd, temp_c=corner.temp,
                    band_codes=list(ring.codes), band_temps_c=list(ring.temps), band_vctrl=list(ring.vctrl),
                    band_period=ring.period, trim_codes=list(trims.codes), trim_ratio=list(trims.ratio),
                    trim_gate_v=list(trims.gate_v), trim_gate_ratio=list(trims.gate_ratio),
                    slew_time_s=list(drive.time), slew_gate_v=list(drive.gate),
                    pfd_error=list(pfd.error), pfd_charge=list(pfd.charge), c_loop=c_loop, leak_a=currents.leak_a,
                    icp_a=list(currents.icp_a), outw_window_s=pfd.outw_window_s, pin_offset_s=pfd.pin_offset_s,
                    **capture, **vmon, capture_curves=curves, runs=runs,
                    outw_centre_s=(pfd.outw_low_s + pfd.outw_high_s) / 2, gate_open_s=pfd.gate_open_s)

    # FIGURES
    print("trim ratio (" + trims.run + "): " + ", ".join(f"{code}: {ratio:.5f}"
                                                          for code, ratio in zip(trims.codes, trims.ratio)))
    print("trim gate ratio (" + trims.run + "): " + ", ".join(f"{gate:.4f} V: {ratio:.5f}"
                                                               for gate, ratio in zip(trims.gate_v, trims.gate_ratio)))
    print("pfd charge (" + pfd.run + "): " + ", ".join(f"{error * 1e12:.2f} ps: {charge * 1e15:.4f} fC"
                                                        for error, charge in zip(pfd.error, pfd.charge)))
    figures = [("c_loop_f", c_loop, runs["c_loop"]), ("leak_a", currents.leak_a, currents.run),
               ("pin_offset_s", pfd.pin_offset_s, pfd.run), ("outw_window_s", pfd.outw_window_s, pfd.run),
               ("outw_early_s", pfd.outw_low_s, pfd.run), ("outw_late_s", pfd.outw_high_s, pfd.run),
               ("outw_centre_s", result.outw_centre_s, pfd.run), ("gate_open_s", pfd.gate_open_s, pfd.run),
               ("ring_edge_s", pfd.ring_edge_s, pfd.run), ("ref_skew_s", pfd.ref_skew_s, pfd.run),
               ("idle_current_a", pfd.leak_a, pfd.run),
               ("trim_ratio_0", trims.ratio[0], trims.run), ("trim_ratio_32", trims.ratio[-1], trims.run),
               ("band_miss_pct", band_miss * 100, trims.run),
               ("coarse_4g", coarse, runs["band_period"]), ("vctrl_4g_v", vlock, runs["band_period"])]
    figures += [(f"icp_a_{code}", value, currents.run) for code, value in zip(ICP_CODES, currents.icp_a)]
    # The capture rows print sel_rise_t and sel_fall_t from the same run at four decimals, and a
    # name printed twice must read the same, so they are left out here.
    printed = {"sel_rise_t", "sel_fall_t"} if capture_rows else set()
    figures += [(name, getattr(result, name), runs[name]) for name in CAPTURE_FIELDS + VMON_FIELDS
                if name not in printed]
    for name, value, run in figures:
        report(name, value, run)
    for name, seconds in spent.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return result


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = runner.corner()
    temps = [float(value) for value in os.environ.get("ONEFOLD_CHARACTERISE_TEMPS", "").split(",") if value.strip()]
    started = time.time()
    result = params(corner, temps or None, allow_fallback=os.environ.get("ONEFOLD_ALLOW_FALLBACK") == "1")
    result.save(corner.folder / f"params_{corner.name}.json")
    print(f"characterise_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, ParamsError, runner.SpiceError, measure.MeasureError, OSError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        sys.exit(1)
