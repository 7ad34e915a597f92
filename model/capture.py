import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, crossings, read_raw  # noqa: E402
import runner  # noqa: E402

# ring frequency for each division ratio, and nsel1, nsel0
RATIOS = {12: (3.0e9, 0, 0), 16: (4.0e9, 0, 1), 20: (5.0e9, 1, 0)}
VCTRL = 0.35
BAND_CODES = (0, 31)
BAND_CODES_WIRE2X = (0, 15)                       # doubled wire at ss runs below 1 GHz at code 31
BAND_CYCLES = 4
PROBE_CYCLES = 9
RESTART_END = 0.4e-9
LAUNCH = 0.6e-9
REF_EDGE = 30e-12
STEP_TIME = 2.5e-12
STALL_STEPS = (1.25e-12, 1e-12)                   # reruns after a timestep-too-small stop
CYCLES_AFTER = 2                                  # injected edge read this many ring cycles later

# Reference against the ring's own edge, in ring periods. The early references come last, because a
# ring late by T/8 is pulled past the reference by up to 0.07 T and every later step inherits that
# shift. -9/64 lands near -0.12 T, just inside the window, where the loop bench's first injection
# falls, so the model's shift curve is measured there and not interpolated across the knee. The last
# step is aimed at -3/16 to land near -0.14 T, T/64 outside the window after the shift it inherits
# from -9/64 (about 0.05 T). A step that still lands inside the window is placed again.
STEPS = (9 / 64, 1 / 16, 0.0, -1 / 16, -9 / 64, -3 / 16)
WINDOW = 1 / 8
REACH_MARGIN = 1 / 128                            # the ends must land this far outside the window
WIRE = 0.15e-15                                   # default wire load of a delay-line and mux net, F

TRACES = ("v(ring)", "v(ref_in)", "v(ref_inj)", "v(sel)", "v(fb)", "v(mux_out)")


class CaptureError(Exception):
    pass


# DECKS

def trim_mid():
    return (1 << 16) - 1


def levels(prefix, value, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in reversed(range(width))]


def reference_source(vdd, rises, high):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - REF_EDGE / 2:.6e} 0", f"{rise + REF_EDGE / 2:.6e} {vdd}",
                   f"{rise + high - REF_EDGE / 2:.6e} {vdd}", f"{rise + high + REF_EDGE / 2:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


def inverter(output, node, flavour, fins):
    return [f"NMl{output}p {output} {node} vdd vdd pmos_{flavour} l=20n nfin={fins}",
            f"NMl{output}n {output} {node} 0 0 nmos_{flavour} l=20n nfin={fins}",
            f"cl{output} {output} 0 1f"]


def deck(corner, n, coarse, body, wire=WIRE):
    vdd = corner.vdd
    _, nsel1, nsel0 = RATIOS[n]
    coarse_pins = " ".join(f"coarse{bit}" for bit in reversed(range(6)))
    gate_pins = " ".join(f"gate{unit}" for unit in reversed(range(32)))
    if isinstance(coarse, int):
        coarse_sources = levels("coarse", coarse, 6, vdd)
    else:
        coarse_sources = coarse
    lines = [
        "onefold injection capture",
        *corner.includes(),
        ".options method=trap",
        "",
        "* SUPPLY AND CONTROLS",
        f"vdd vdd 0 pwl(0 0 200p {vdd})",
        f"vvctrl vctrl 0 {VCTRL}",
        f"vnsel1 nsel1 0 {nsel1 * vdd}",
        f"vnsel0 nsel0 0 {nsel0 * vdd}",
        *coarse_sources,
        *levels("gate", trim_mid(), 32, vdd),
        "",
        "* REFERENCE THROUGH 50 OHM",
        "* The reference buffer's mux and clock branches, without its replica loads",
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        *inverter("ref_a", "ref_in", "rvt", 3),
        *inverter("ref_b", "ref_a", "rvt", 8),
        *inverter("inj_c", "ref_b", "rvt", 8),
        *inverter("ref_inj", "inj_c", "rvt", 24),
        *inverter("clk_c", "ref_b", "rvt", 4),
        *inverter("ref_clk", "clk_c", "rvt", 12),
        "",
        "* RING AND COUNTER",
        f"xmux vdd 0 ring ref_inj sel mux_out mux wire={wire:.4g}",
        f"xdline vdd 0 mux_out vctrl {coarse_pins} {gate_pins} tap ring dline wire={wire:.4g}",
        "xcounter vdd 0 ring tap ref_clk nsel1 nsel0 restart inj_en sel fb counter",
        "",
        "* LOADS",
        "* PFD gates on ring, ref_pfd and sel, the output buffer on ring, one logic input each on fb and",
        "* ref_clk",
        *inverter("pfd_ring", "ring", "lvt", 2),
        *inverter("pfd_ref", "ref_inj", "lvt", 2),
        *inverter("pfd_sel", "sel", "lvt", 2),
        *inverter("pfd_reset", "sel", "lvt", 3),
        *inverter("buffer_in", "ring", "rvt", 2),
        *inverter("fb_in", "fb", "rvt", 2),
        *inverter("clock_in", "ref_clk", "rvt", 4),
        "",
        *body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(corner, name, build):
    """Run the deck build(step) at STEP_TIME, or at the first of STALL_STEPS that does not stall.

    At ss the capture run stopped at an injection with a timestep too small at 2.5 ps."""
    steps = (STEP_TIME, *STALL_STEPS)
    for step in steps:
        try:
            return runner.run(corner.folder, name, build(step))
        except runner.SpiceError as error:
            if not runner.stalled(error) or step == steps[-1]:
                raise CaptureError(str(error)) from None
            print(f"{name}: stalled at a {step * 1e12:g} ps step, rerun at the next")


def controls(corner, inj_en=True):
    vdd = corner.vdd
    return [f"vrestart restart 0 pwl(0 {vdd} {RESTART_END:.4e} {vdd} {RESTART_END + 20e-12:.4e} 0)",
            f"vinj inj_en 0 {vdd if inj_en else 0}"]


def transient(stop, step, traces=TRACES):
    return [".save " + " ".join(traces), f".tran {step} {stop:.6e} 0 {step} uic"]


# RUNS

def ring_edges(raw, vdd):
    waves = read_raw(raw, ["v(ring)", "v(ref_inj)"])
    rises = crossings(waves["time"], waves["v(ring)"], vdd / 2, "rise")
    launch = crossings(waves["time"], waves["v(ref_inj)"], vdd / 2, "rise")
    if len(launch) < 1:
        raise CaptureError(f"{raw.name}: no reference edge launched the ring")
    return rises[rises > launch[0]], launch[0]


def band(corner, n, wire=WIRE, codes=BAND_CODES):
    """Coarse code nearest the ring frequency for N, from a free run at two codes."""
    vdd = corner.vdd
    slow = codes[1]
    switch = LAUNCH + (BAND_CYCLES + 0.5) / 5.5e9
    sources = [f"vcoarse{bit} coarse{bit} 0 pwl(0 0 {switch:.4e} 0 {switch + 20e-12:.4e} {vdd if (slow >> bit) & 1 else 0})"
               for bit in range(6)]
    stop = switch + 0.3e-9 + BAND_CYCLES / 2e9
    body = controls(corner, inj_en=False) + [reference_source(vdd, [LAUNCH], stop)]
    raw = run_deck(corner, f"band_n{n}",
                   lambda step: deck(corner, n, sources, body + transient(stop, step, ("v(ring)", "v(ref_inj)")), wire))
    rises, _ = ring_edges(raw, vdd)

    fast = np.diff(rises[(rises > LAUNCH + 1e-10) & (rises < switch)])
    settled = rises[rises > switch + 3e-10]
    if len(fast) < 2 or len(settled) < 3:
        raise CaptureError(f"band_n{n}: the ring ran {len(fast)} and {len(settled) - 1} whole cycles at codes {codes}")
    periods = (float(np.median(fast)), float(np.median(np.diff(settled))))
    target = 1 / RATIOS[n][0]
    code = codes[0] + (target - periods[0]) / (periods[1] - periods[0]) * (slow - codes[0])
    code = int(min(63, max(0, round(code))))
    return code, periods


def probe(corner, n, code, wire=WIRE):
    """Free-running period at the chosen code, and the first ring edge after the launch less that period."""
    vdd = corner.vdd
    stop = LAUNCH + (PROBE_CYCLES + 1) / RATIOS[n][0] * 1.15
    body = controls(corner) + [reference_source(vdd, [LAUNCH], stop)]
    raw = run_deck(corner, f"probe_n{n}",
                   lambda step: deck(corner, n, code, body + transient(stop, step, ("v(ring)", "v(ref_inj)", "v(sel)")), wire))
    rises, launch = ring_edges(raw, vdd)
    if len(rises) < PROBE_CYCLES:
        raise CaptureError(f"probe_n{n}: {len(rises)} ring cycles after the launch, {PROBE_CYCLES} expected")
    period = float(np.mean(np.diff(rises[2:PROBE_CYCLES])))
    delay = float(rises[0] - launch - period)
    return period, delay


def schedule(period, delay, n, steps=STEPS):
    """Reference source edges: the launch, then one injection for each step."""
    rises = [LAUNCH]
    for step in steps:
        rises.append(rises[-1] + delay + n * period + step * period)
    return rises


def capture_run(corner, n, code, period, delay, steps=STEPS, name=None, wire=WIRE):
    vdd = corner.vdd
    rises = schedule(period, delay, n, steps)
    stop = rises[-1] + (CYCLES_AFTER + 1.5) * period
    body = controls(corner) + [reference_source(vdd, rises, n * period / 2)]
    return run_deck(corner, name or f"capture_n{n}", lambda step: deck(corner, n, code, body + transient(stop, step), wire))


# MEASUREMENT

@dataclass
class Injections:
    offsets: np.ndarray       # reference less the ring's own edge at the mux inputs, s
    moves: np.ndarray         # injected edge less the ring's own edge, s
    shares: np.ndarray        # share of each reference step, in order of offset
    period: float
    sel_rise_t: float
    sel_fall_t: float
    fb_delay_s: float


def analyse(waves, vdd, centre=None, resolve=True):
    """Offsets, moves and shares of every injection in a capture record.

    The first reference edge is the launch. Each later one is an injection, compared with the
    ring's own rising edge nearest to it, which the ring makes whatever the mux does. centre is the
    injection whose sel edges and fb edge are reported (default: the one nearest zero offset).
    Without resolve, steps shorter than T/64 are let through, for a run that only places the next."""
    level = vdd / 2
    time = waves["time"]
    ring = crossings(time, waves["v(ring)"], level, "rise")
    ref = crossings(time, waves["v(ref_inj)"], level, "rise")
    pins = crossings(time, waves["v(ref_in)"], level, "rise")
    opens = crossings(time, waves["v(sel)"], level, "rise")
    closes = crossings(time, waves["v(sel)"], level, "fall")
    fb = crossings(time, waves["v(fb)"], level, "rise")
    if len(ref) < 3 or len(pins) != len(ref):
        raise CaptureError(f"{len(ref)} reference edges at the mux and {len(pins)} at the pin, need a launch and two injections")
    if len(ring) < 4:
        raise CaptureError("the ring made fewer than four rising edges")
    period = float(np.median(np.diff(ring)))

    offsets, moves, own_edges = [], [], []
    for edge in ref[1:]:
        own = int(np.argmin(np.abs(ring - edge)))
        if abs(ring[own] - edge) > period / 2:
            raise CaptureError(f"no ring edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        if own + CYCLES_AFTER >= len(ring):
            raise CaptureError(f"the record ends before the injected edge of the reference edge at {edge * 1e9:.3f} ns")
        offsets.append(edge - ring[own])
        moves.append(ring[own + CYCLES_AFTER] - ring[own])
        own_edges.append(ring[own])
    offsets, moves = np.array(offsets), np.array(moves)

    order = np.argsort(offsets)
    steps = np.diff(offsets[order])
    if resolve and np.any(steps < period / 64):
        raise CaptureError("two injections lie less than T/64 apart, so their share is not resolved")
    shares = np.diff(moves[order]) / steps

    index = int(np.argmin(np.abs(offsets))) if centre is None else centre
    own = own_edges[index]
    before = opens[(opens < own) & (opens > own - period)]
    after = closes[(closes > own) & (closes < own + period)]
    if not len(before) or not len(after):
        raise CaptureError(f"sel does not open and close within a period of the ring edge at {own * 1e9:.3f} ns")
    if not len(fb):
        raise CaptureError("no fb rising edge in the record")
    pin = pins[index + 1]
    reference_period = float(np.median(np.diff(pins)))
    nearest = fb[np.argmin(np.abs(fb - pin))]
    fb_delay = (nearest - pin) % reference_period
    return Injections(offsets=offsets, moves=moves, shares=shares, period=period,
                      sel_rise_t=float((before[-1] - own) / period), sel_fall_t=float((after[0] - own) / period),
                      fb_delay_s=float(fb_delay))


def window_shares(result, window=WINDOW):
    """Shares of the steps that reach into the window of +-window ring periods."""
    ordered = np.sort(result.offsets)
    limit = window * result.period
    inside = (ordered[1:] > -limit) & (ordered[:-1] < limit)
    if not np.any(inside):
        raise CaptureError("no reference step lies inside the window")
    return result.shares[inside]


def shift_curve(result):
    """Start of the next count less the reference edge, against the ring-node error, both in ring periods.

    A share of exactly one gives a flat curve. The shift is taken as zero at zero error, where the
    injected edge is the reference edge delayed through the mux."""
    order = np.argsort(result.offsets)
    offsets = result.offsets[order]
    delays = result.moves[order] - offsets
    shifts = delays - np.interp(0.0, offsets, delays)
    errors = -offsets[::-1] / result.period
    return errors.tolist(), (shifts[::-1] / result.period).tolist()


def reaches(result, window=WINDOW + REACH_MARGIN):
    offsets = result.offsets / result.period
    return bool(np.min(offsets) <= -window and np.max(offsets) >= window)


def placed(steps, result):
    """Steps for a second run, each moved by the amount its injection missed by in the first."""
    landed = result.offsets / result.period
    if len(landed) != len(steps):
        raise CaptureError(f"{len(landed)} injections for {len(steps)} steps")
    return tuple(float(2 * step - value) for step, value in zip(steps, landed))


def read(raw, vdd, centre=None, resolve=True):
    return analyse(read_raw(raw, list(TRACES)), vdd, centre, resolve)


def resolved(result):
    return bool(np.all(np.diff(np.sort(result.offsets)) >= result.period / 64))


def measure(corner, n=16, code=None, wire_scale=1.0):
    """Capture figures of the mux, delay line and counter at one corner and division ratio.

    capture is the worst share over the steps that reach into the +-T/8 window. The model follows
    the whole shift curve. Without a coarse code the run picks the one nearest the ring frequency."""
    if n not in RATIOS:
        raise CaptureError(f"no ring frequency for N = {n}")
    if wire_scale <= 0:
        raise CaptureError(f"wire scale {wire_scale:g} must be positive")
    wire = WIRE * wire_scale
    band_periods = None
    if code is None:
        code, band_periods = band(corner, n, wire, BAND_CODES if wire_scale == 1 else BAND_CODES_WIRE2X)
    period, delay = probe(corner, n, code, wire)
    raw = capture_run(corner, n, code, period, delay, wire=wire)
    result = read(raw, corner.vdd, centre=STEPS.index(0.0), resolve=False)

    # Each injection's shift carries into the next, so the steps can land short of the window's ends
    # or closer than T/64 to each other. They are then placed once more, each corrected by its own
    # miss in the first run.
    if not reaches(result) or not resolved(result):
        steps = placed(STEPS, result)
        print(f"capture_n{n}: steps landed at {', '.join(f'{value:+.4f}' for value in result.offsets / result.period)} T, "
              f"rerun from {', '.join(f'{value:+.4f}' for value in steps)} T")
        raw = capture_run(corner, n, code, period, delay, steps, f"capture_n{n}_placed", wire)
        result = read(raw, corner.vdd, centre=STEPS.index(0.0))
    shares = window_shares(result)
    errors, shifts = shift_curve(result)
    return {
        "n": n,
        "capture": float(np.min(shares)),
        "sel_rise_t": result.sel_rise_t,
        "sel_fall_t": result.sel_fall_t,
        "fb_delay_s": result.fb_delay_s,
        "run": (f"{Path(raw).stem} at {corner.name}, coarse {code}, {1e-9 / result.period:.3f} GHz"
                + (f", wire loads x{wire_scale:g}" if wire_scale != 1 else "") + ", schematic"),
        "capture_min": float(np.min(shares)),
        "capture_max": float(np.max(shares)),
        "reach_early_t": float(np.min(result.offsets) / result.period),
        "reach_late_t": float(np.max(result.offsets) / result.period),
        "ring_hz": 1 / result.period,
        "code": code,
        "band_periods_s": band_periods,
        "probe_period_s": period,
        "offsets_s": result.offsets.tolist(),
        "moves_s": result.moves.tolist(),
        "shares": result.shares.tolist(),
        "capture_error_t": errors,
        "capture_shift_t": shifts,
    }


# FIGURES

def report(result):
    """The capture rows of one measure() result, plain at N = 16 and with their N at the other ratios."""
    suffix = "" if result["n"] == 16 else f"_n{result['n']}"
    for offset, move in zip(result["offsets_s"], result["moves_s"]):
        print(f"reference {offset * 1e12:+.1f} ps from the ring edge: injected edge {move * 1e12:.2f} ps after it")
    ordered = sorted(result["offsets_s"])
    for start, stop, share in zip(ordered, ordered[1:], result["shares"]):
        print(f"step {start * 1e12:+.1f} to {stop * 1e12:+.1f} ps: share {share:.3f}")
    print(f"capture_min{suffix} = {result['capture_min']:.4f}")
    print(f"capture_max{suffix} = {result['capture_max']:.4f}")
    print(f"capture_reach_early_t{suffix} = {result['reach_early_t']:.4f}")
    print(f"capture_reach_late_t{suffix} = {result['reach_late_t']:.4f}")
    print(f"sel_rise_t{suffix} = {result['sel_rise_t']:.4f}")
    print(f"sel_fall_t{suffix} = {result['sel_fall_t']:.4f}")
    print(f"fb_delay_ps{suffix} = {result['fb_delay_s'] * 1e12:.2f}")
    print(f"ring_ghz{suffix} = {result['ring_hz'] * 1e-9:.4f}")
    # Flushed, so that a later failure or time-out of the caller leaves the rows in its log.
    print(f"run{suffix}: {result['run']}", flush=True)
