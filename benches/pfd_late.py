import sys

import numpy as np

import runner
from measure import MeasureError, crossings, read_raw, trace_names

HOLD = 0.35
RAMP = 2e-9
# The settling run stalls at ff with 50 ps steps, and the late run's operating point fails at ff
# from a state settled for 120 ns.
SETTLE = 150e-9
SETTLE_STEP = 20e-12
SETTLE_STEP_STALLED = 5e-12
SETTLE_SAMPLE = 1e-9
STEP = 2e-12                            # 4 ps stalls at ff
EDGE = 20e-12

# STIMULUS
# Ring at 4 GHz with sel a quarter period either side of the compared ring edge, as the counter
# places it. Each compared edge sits in the middle of its own reference period.
PERIOD = 4e-9
RING = 250e-12
WINDOW = RING / 2
IDLE_AT = 2e-9
INWINDOW_AT = 6e-9
LATE_AT = 10e-9
HELD_AT = 14e-9
ERROR = -40e-12                         # ring minus reference, so the ring is early
LATE = 10e-12                           # reference after sel falls
HELD = 2e-9                             # sel high time that holds dn on
HELD_SKIP = 0.5e-9
HELD_SPAN = 1e-9
STOP = HELD_AT + HELD + 0.5e-9

# A stimulus edge that lands more than this far from its place at the PFD pins spoils the case
PLACEMENT = 3e-12
# Nodes that a source sets are left out of the nodeset
SOURCED = {f"v({name})" for name in ("vdd", "pd", "icp1", "icp0", "vctrl", "ringsrc", "selsrc", "refsrc")}
TRACES = ("v(ring)", "v(ref)", "v(sel)", "v(up)", "v(dn)", "i(vhold)")


class LateError(Exception):
    pass


# MEASUREMENTS

def charge(time, current, start, stop):
    """Integral of current from start to stop, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise LateError("transient is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise LateError("transient time axis is not increasing")
    if not np.all(np.isfinite(current)):
        raise LateError("non-finite current in the transient")
    if not time[0] <= start < stop <= time[-1]:
        raise LateError(f"span {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the record "
                        f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def edge_near(time, wave, level, edge, target, reach):
    """The one crossing within reach of target."""
    try:
        found = crossings(time, wave, level, edge)
    except MeasureError as error:
        raise LateError(str(error)) from None
    near = found[np.abs(found - target) <= reach]
    if near.size != 1:
        raise LateError(f"{near.size} {edge} edges within {reach * 1e12:.0f} ps of {target * 1e9:.4f} ns")
    return float(near[0])


def placed(name, measured, wanted, tolerance=PLACEMENT):
    if abs(measured - wanted) > tolerance:
        raise LateError(f"{name} is {measured * 1e12:.1f} ps at the PFD pins, "
                        f"expected {wanted * 1e12:.1f} ps")
    return measured


def figures(traces, vdd):
    time = traces["time"]
    current = traces["i(vhold)"]
    level = vdd / 2
    reach = RING / 2

    # Stimulus at the pins
    ring_inwindow = edge_near(time, traces["v(ring)"], level, "rise", INWINDOW_AT, reach)
    ref_inwindow = edge_near(time, traces["v(ref)"], level, "rise", INWINDOW_AT - ERROR, reach)
    error = placed("in-window error", ring_inwindow - ref_inwindow, ERROR)
    opens = edge_near(time, traces["v(sel)"], level, "rise", LATE_AT - WINDOW / 2, reach)
    closes = edge_near(time, traces["v(sel)"], level, "fall", LATE_AT + WINDOW / 2, reach)
    ref_late = edge_near(time, traces["v(ref)"], level, "rise", LATE_AT + WINDOW / 2 + LATE, reach)
    ring_late = edge_near(time, traces["v(ring)"], level, "rise", LATE_AT, reach)
    window = placed("sel window", closes - opens, WINDOW)
    late = placed("late reference", ref_late - closes, LATE)
    if not opens < ring_late < closes:
        raise LateError("the late case's ring edge is outside its sel window")

    # Pump current with dn held on
    start = HELD_AT + HELD_SKIP
    stop = start + HELD_SPAN
    span = (time >= start) & (time <= stop)
    if not np.all(traces["v(dn)"][span] > level):
        raise LateError(f"dn is not held on from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    i_cp = -charge(time, current, start, stop) / HELD_SPAN
    if not i_cp > 0:
        raise LateError(f"dn current {i_cp!r} does not flow out of vctrl (swapped up and dn?)")

    # Charge per reference period
    q_idle = charge(time, current, IDLE_AT - PERIOD / 2, IDLE_AT + PERIOD / 2)
    q_inwindow = charge(time, current, INWINDOW_AT - PERIOD / 2, INWINDOW_AT + PERIOD / 2)
    q_late = charge(time, current, LATE_AT - PERIOD / 2, LATE_AT + PERIOD / 2)
    q_window = i_cp * WINDOW

    # Late dn pulse, cut at the end of its period if the clear never comes
    dn_on = edge_near(time, traces["v(dn)"], level, "rise", LATE_AT, reach)
    falls = crossings(time, traces["v(dn)"], level, "fall")
    dn_off = min([fall for fall in falls if fall > dn_on] + [LATE_AT + PERIOD / 2])
    late_period = (time >= LATE_AT - PERIOD / 2) & (time <= LATE_AT + PERIOD / 2)
    up_peak = float(np.max(traces["v(up)"][late_period]))

    return {
        "icp_ua": i_cp * 1e6,
        "sel_window_ps": window * 1e12,
        "late_offset_ps": late * 1e12,
        "inwindow_error_ps": error * 1e12,
        "late_dn_ps": (dn_off - dn_on) * 1e12,
        "late_up_max_mv": up_peak * 1e3,
        "idle_charge_fc": q_idle * 1e15,
        "inwindow_charge_fc": q_inwindow * 1e15,
        "late_charge_fc": abs(q_late) * 1e15,
        "late_charge_sign": float(np.sign(q_late)),
        "window_charge_fc": q_window * 1e15,
        "late_ratio": abs(q_late) / q_window,
    }


# DECKS

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def steps(vdd, edges):
    """Level from (time, rising) pairs, each edge EDGE long and centred on its time."""
    points = [(0.0, 0.0)]
    for time, rising in edges:
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    return pwl(points)


def stimulus(vdd):
    ring = f"pulse(0 {vdd} {RING - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} {RING / 2 - EDGE:.6e} {RING:.6e})"
    sel = steps(vdd, [
        (INWINDOW_AT - WINDOW / 2, True), (INWINDOW_AT + WINDOW / 2, False),
        (LATE_AT - WINDOW / 2, True), (LATE_AT + WINDOW / 2, False),
        (HELD_AT - WINDOW / 2, True), (HELD_AT - WINDOW / 2 + HELD, False)])
    ref = steps(vdd, [
        (INWINDOW_AT - ERROR, True), (INWINDOW_AT - ERROR + PERIOD / 2, False),
        (LATE_AT + WINDOW / 2 + LATE, True), (LATE_AT + WINDOW / 2 + LATE + PERIOD / 2, False)])
    return {"ring": ring, "sel": sel, "ref": ref}


def circuit(corner, drivers, supply, sources):
    # Keep this element order. With the blocks after the drivers the operating point of the late
    # run fails at ff, although the circuit is the same.
    lines = [*corner.includes(), f".include {drivers}",
             f"vsup vdd 0 {supply}",
             "vpd pd 0 0",
             "xpfd vdd 0 ref ring sel vdd up upb dn dnb early outw pfd",
             "xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias",
             "xpump vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump"]
    for pin, source in sources.items():
        lines += runner.driven(pin, source)
    lines += [f"vicp1 icp1 0 {supply}",
              "vicp0 icp0 0 0",
              f"vhold vctrl 0 {HOLD}",
              "cearly early 0 0.5f",
              "coutw outw 0 0.5f"]
    return "\n".join(lines)


def settle_deck(corner, drivers, step=SETTLE_STEP):
    supply = f"pwl(0 0 {RAMP} {corner.vdd})"
    body = circuit(corner, drivers, supply, {"ring": "0", "sel": "0", "ref": "0"})
    return f"""* pfd and pump settling for the late-reference bench
{body}
.options method=trap
.control
tran {SETTLE_SAMPLE} {SETTLE} 0 {step} uic
linearize
write settle.raw
.endc
.end
"""


def nodeset(values):
    return "\n".join(f".nodeset {name}={value:.9g}" for name, value in sorted(values.items()))


def late_deck(corner, drivers, settled, from_state=False):
    """The switching run, its operating point guided by the settled state.

    With from_state the run skips the operating point and starts at the settled node voltages."""
    body = circuit(corner, drivers, f"{corner.vdd}", stimulus(corner.vdd))
    start = "\n".join(f".ic {name}={value:.9g}" for name, value in sorted(settled.items())) if from_state \
        else nodeset(settled)
    return f"""* pfd and pump with a reference that misses the sel window
{body}
* The latches and the pump start from the state the settling run reached
{start}
.options method=trap
.control
tran {STEP} {STOP} 0 {STEP}{" uic" if from_state else ""}
write late.raw {" ".join(TRACES)}
.endc
.end
"""


def from_zero(traces):
    """A run started from given node voltages (uic) writes its first point a few fs in; the state at
    zero is that same state, so the first point is repeated at zero."""
    first = float(traces["time"][0])
    if first <= 0:
        return traces
    if first > STEP:
        raise LateError(f"the run's record starts at {first * 1e12:.3f} ps, after its first step")
    return {name: np.concatenate(([0.0 if name == "time" else values[0]], values)) for name, values in traces.items()}


# SETTLED STATE

def final_voltages(path):
    """Node voltages at the end of a raw file, keyed as .nodeset wants them."""
    names = [name for name in trace_names(path)
             if name.lower().startswith("v(") and "#" not in name and name.lower() not in SOURCED]
    if not names:
        raise LateError(f"{path}: no node voltages")
    traces = read_raw(path, names)
    return {name.lower(): float(traces[name][-1]) for name in names}


def main():
    corner = runner.corner()
    work = corner.folder
    drivers = work / "drivers.sp"
    drivers.write_text(runner.kit_cell(runner.DRIVER))

    # Settle with nothing switching, then start the switching run from that state. A plain
    # operating point finds a dead pump and leaves the PFD latches undecided.
    # Either run can stall where a crossing moves the operating point (ff process with slow passives,
    # ss process at -40 C). The settling run is then made at a quarter of its step, and the switching
    # run starts at the settled node voltages instead of from an operating point.
    try:
        runner.run(work, "settle", settle_deck(corner, drivers), raw=False)
    except runner.SpiceError as error:
        if not runner.stalled(error):
            raise
        print(f"settle stalled at the {SETTLE_STEP * 1e12:g} ps step; run again at {SETTLE_STEP_STALLED * 1e12:g} ps")
        runner.run(work, "settle", settle_deck(corner, drivers, SETTLE_STEP_STALLED), raw=False)
    settled = final_voltages(work / "settle.raw")
    from_state = False
    try:
        runner.run(work, "late", late_deck(corner, drivers, settled), raw=False)
    except runner.SpiceError as error:
        if not runner.stalled(error):
            raise
        print("late run's operating point stalled; run again from the settled node voltages (uic)")
        from_state = True
        runner.run(work, "late", late_deck(corner, drivers, settled, from_state=True), raw=False)

    traces = read_raw(work / "late.raw", TRACES)
    if from_state:
        traces = from_zero(traces)
    for name, value in figures(traces, corner.vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LateError, MeasureError, runner.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pfd_late bench failed: {error}", file=sys.stderr)
        sys.exit(1)
