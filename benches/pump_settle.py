import sys

import numpy as np

import runner
from measure import MeasureError, read_raw

HOLD = 0.35
RAMP = 2e-9
RELEASE = 10e-9
EDGE = 100e-12
STOP = 1e-6
TOLERANCE_PCT = 1.0
DRIFT_START = 300e-9
# The ramp run powers up with pd held low and counts from the start of the supply ramp
RUNS = ("up", "dn", "ramp")
# Integration and step of each deck. At 100 ps the held current rings from point to point under trap
# after the pd edge, so the release deck integrates with Gear, whose settling times came within 0.2 ns
# of a 20 ps trap run at every corner. The ramp deck has no pd edge to start that ringing, and on Gear
# at 200 ps it stalled in the supply ramp at ff.
DECKS = {"release": (("up", "dn"), "gear", 200e-12), "ramp": (("ramp",), "trap", 100e-12)}
# A release deck that stalls is run again at 100 ps. At ss, 0.665 V and -40 C it stalled in the supply
# ramp at 200 ps, and 100 ps came within 0.04 ns of a 50 ps run there.
STALLED_STEP = 100e-12
PROBES = ("vgn", "gupcas", "gfeedcas", "gdncas", "gdnrefcas", "dump", "vgt")
BIAS_PROBES = ("ibn_cp", "vbota", "vbn", "vbp")


class SettleError(Exception):
    pass


# MEASUREMENTS

def final_value(time, values, stop=STOP):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise SettleError("transient is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise SettleError("transient time axis is not increasing")
    if time[-1] < stop * (1 - 1e-6):
        raise SettleError(f"transient stops at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    if not np.all(np.isfinite(values)):
        raise SettleError("non-finite value in the transient")
    return float(np.interp(stop, time, values))


def settle_time(time, current, release=RELEASE, tolerance_pct=TOLERANCE_PCT, stop=STOP):
    """Time from release until the current last leaves the band around its value at stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = final_value(time, current, stop)
    if not final > 0:
        raise SettleError(f"final current {final!r} is not positive")
    outside = np.flatnonzero((np.abs(current - final) > final * tolerance_pct / 100) & (time <= stop))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise SettleError("current is outside its band at the end of the run")
    # Linear crossing between the last point outside and the first inside
    bound = final * (1 + np.sign(current[last] - final) * tolerance_pct / 100)
    t0, t1 = time[last], time[last + 1]
    y0, y1 = current[last], current[last + 1]
    crossing = t1 if y1 == y0 else t0 + (bound - y0) * (t1 - t0) / (y1 - y0)
    return max(0.0, float(crossing) - release)


def drift_pct(time, current, start=DRIFT_START, stop=STOP):
    """Largest departure from the value at stop between start and stop, as a share of that value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = final_value(time, current, stop)
    if not final > 0:
        raise SettleError(f"final current {final!r} is not positive")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SettleError("too few points in the drift window")
    return float(100 * np.max(np.abs(current[inside] - final)) / final)


def node_drift_mv(time, values, start=DRIFT_START, stop=STOP):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SettleError("too few points in the drift window")
    return float(1000 * np.ptp(values[inside]))


def probes(run):
    return ([f"v(x{run}.xdut.{name})" for name in PROBES]
            + [f"v(x{run}.{name})" for name in BIAS_PROBES])


def read_transient(path, names):
    try:
        return read_raw(path, names)
    except MeasureError as error:
        raise SettleError(str(error)) from None


# DECK

def run_cell(run):
    """Bias and pump of one run, with the pins held through kit inverters from fixed levels."""
    on, off = ("dn", "up") if run == "dn" else ("up", "dn")
    levels = {on: "high", on + "b": "0", off: "0", off + "b": "high"}
    lines = [f".subckt run_{run} vdd high pd vctrl"]
    for pin, level in levels.items():
        lines += [f"x{pin}inv {level} vdd 0 {pin}mid {runner.DRIVER}",
                  f"x{pin}buf {pin}mid vdd 0 {pin} {runner.DRIVER}"]
    lines += ["xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias",
              "xdut vdd 0 up upb dn dnb ibn_cp vbota vdd 0 vctrl pump",
              f".ends run_{run}"]
    return lines


def deck(corner, drivers, name, runs, method, step):
    vdd = corner.vdd
    lines = ["* pump settling after power-down release", *corner.includes(), f".include {drivers}"]
    for run in runs:
        lines += run_cell(run)
    lines += [f".options method={method} reltol=1e-4 itl4=100",
              f"vsup vdd 0 pwl(0 0 {RAMP} {vdd})",
              f"vhigh high 0 {vdd}",
              # Kept in the ramp deck for its breakpoints, whose first-order steps stop the ringing there
              f"vpd pd 0 pwl(0 0 {RAMP} {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)"]
    saved = []
    for run in runs:
        pd = "0" if run == "ramp" else "pd"
        lines += [f"x{run} vdd high {pd} vctrl_{run} run_{run}", f"vhold_{run} vctrl_{run} 0 {HOLD}"]
        saved += [f"i(vhold_{run})", *probes(run)]
    lines += [f".save {vector}" for vector in saved]
    lines += [".control",
              f"tran {step} {STOP} 0 {step} uic",
              f"write {name}.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = runner.corner()
    work = corner.folder
    drivers = work / "drivers.sp"
    drivers.write_text(runner.kit_cell(runner.DRIVER))

    runs = {}
    points = 0
    for name, (members, method, step) in DECKS.items():
        try:
            runner.run(work, name, deck(corner, drivers, name, members, method, step), raw=False)
        except runner.SpiceError as error:
            if step <= STALLED_STEP or not runner.stalled(error):
                raise
            print(f"{name} stalled at the {step * 1e12:g} ps step; run again at {STALLED_STEP * 1e12:g} ps")
            runner.run(work, name, deck(corner, drivers, name, members, method, STALLED_STEP), raw=False)
        vectors = [vector for run in members for vector in [f"i(vhold_{run})", *probes(run)]]
        traces = read_transient(work / f"{name}.raw", vectors)
        points += len(traces["time"])
        for run in members:
            sign = -1.0 if run == "dn" else 1.0
            runs[run] = {"time": traces["time"], "icp": sign * traces[f"i(vhold_{run})"],
                         **dict(zip(PROBES + BIAS_PROBES, (traces[vector] for vector in probes(run))))}
    if set(runs) != set(RUNS):
        raise SettleError(f"runs {sorted(runs)} do not match {sorted(RUNS)}")

    settles, drifts = [], []
    for run in RUNS:
        time, current = runs[run]["time"], runs[run]["icp"]
        settles.append(settle_time(time, current, release=RELEASE if run in ("up", "dn") else 0.0))
        drifts.append(drift_pct(time, current))
        print(f"icp_final_{run}_ua = {1e6 * final_value(time, current):.4f}")
        print(f"settle_{run}_ns = {1e9 * settles[-1]:.2f}")
        print(f"drift_{run}_pct = {drifts[-1]:.4f}")
    print(f"settle_ns = {1e9 * max(settles):.2f}")
    print(f"drift_pct = {max(drifts):.4f}")

    # Node drift after 300 ns, to expose a slow local loop that the current hides
    for name in PROBES + BIAS_PROBES:
        print(f"node_drift_{name}_mv = {max(node_drift_mv(t['time'], t[name]) for t in runs.values()):.3f}")
    print(f"time_points = {points}")


if __name__ == "__main__":
    try:
        main()
    except (SettleError, runner.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pump settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
