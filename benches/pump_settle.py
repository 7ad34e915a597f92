import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from pump import DONE, DRIVER, PumpError, check_log, drivers_lines, kit_cell

HOLD = 0.35
RAMP = 2e-9
RELEASE = 10e-9
EDGE = 100e-12
STOP = 1e-6
STEP = 20e-12
TOLERANCE_PCT = 1.0
DRIFT_START = 300e-9
# The ramp run powers up with pd held low and counts from the start of the supply ramp
RUNS = ("up", "dn", "ramp")
PROBES = ("vgn", "gupcas", "gfeedcas", "gdncas", "gdnrefcas", "dump", "vgt")
BIAS_PROBES = ("ibn_cp", "vbota", "vbn", "vbp")


# MEASUREMENTS

def final_value(time, values, stop=STOP):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise PumpError("transient is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise PumpError("transient time axis is not increasing")
    if time[-1] < stop * (1 - 1e-6):
        raise PumpError(f"transient stops at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    if not np.all(np.isfinite(values)):
        raise PumpError("non-finite value in the transient")
    return float(np.interp(stop, time, values))


def settle_time(time, current, release=RELEASE, tolerance_pct=TOLERANCE_PCT, stop=STOP):
    """Time from release until the current last leaves the band around its value at stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = final_value(time, current, stop)
    if not final > 0:
        raise PumpError(f"final current {final!r} is not positive")
    outside = np.flatnonzero((np.abs(current - final) > final * tolerance_pct / 100) & (time <= stop))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise PumpError("current is outside its band at the end of the run")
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
        raise PumpError(f"final current {final!r} is not positive")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise PumpError("too few points in the drift window")
    return float(100 * np.max(np.abs(current[inside] - final)) / final)


def node_drift_mv(time, values, start=DRIFT_START, stop=STOP):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise PumpError("too few points in the drift window")
    return float(1000 * np.ptp(values[inside]))


def read_transient(path, names):
    path = Path(path)
    if not path.is_file():
        raise PumpError(f"{path}: missing")
    try:
        raw = RawRead(str(path), verbose=False)
        traces = {"time": np.abs(np.real(np.asarray(raw.get_trace("time").get_wave(), dtype=float)))}
        for name in names:
            traces[name] = np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=float))
    except Exception as error:
        raise PumpError(f"{path}: unreadable raw file ({error})") from None
    return traces


# DECK

def deck(header, netlist, drivers, vdd, run):
    supply = f"pwl(0 0 {RAMP} {vdd})"
    release = f"pwl(0 0 {RAMP} {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)" if run in ("up", "dn") else "0"
    on, off = (("dn", "up") if run == "dn" else ("up", "dn"))
    sources = {on: f"{vdd}", on + "b": "0", off: "0", off + "b": f"{vdd}"}
    lines = []
    for pin, level in sources.items():
        lines += [f"v{pin}src {pin}src 0 {level}",
                  f"x{pin}inv {pin}src vdd 0 {pin}mid {DRIVER}",
                  f"x{pin}buf {pin}mid vdd 0 {pin} {DRIVER}"]
    saved = " ".join([f"v(xdut.{name})" for name in PROBES] + [f"v({name})" for name in BIAS_PROBES])
    return f"""* pump settling after power-down release
.include {header}
.include {netlist}
.include {drivers}
.options method=trap reltol=1e-4 itl4=100
vsup vdd 0 {supply}
vpd pd 0 {release}
xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias
xdut vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump
{chr(10).join(lines)}
vicp1 icp1 0 {supply}
vicp0 icp0 0 0
vhold vctrl 0 {HOLD}
.control
tran {STEP} {STOP} 0 {STEP} uic
write settle.raw i(vhold) {saved}
echo {DONE}
.endc
.end
"""


def run_case(work, header, netlist, drivers, vdd, run):
    folder = Path(work) / run
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "settle.sp").write_text(deck(header, netlist, drivers, vdd, run))
    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / "settle.log").write_text(log)
    if result.returncode != 0:
        raise PumpError(f"{run}: ngspice exited with {result.returncode}")
    check_log(log, run)
    names = ["i(vhold)"] + [f"v(xdut.{name})" for name in PROBES] + [f"v({name})" for name in BIAS_PROBES]
    traces = read_transient(folder / "settle.raw", names)
    sign = -1.0 if run == "dn" else 1.0
    traces["icp"] = sign * traces["i(vhold)"]
    return traces


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    drivers = work / "drivers.sp"
    drivers.write_text(kit_cell(DRIVER))

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(RUNS, pool.map(
            lambda run: run_case(work, header, netlist, drivers, vdd, run), RUNS)))

    settles, drifts = [], []
    for run, traces in runs.items():
        time, current = traces["time"], traces["icp"]
        settles.append(settle_time(time, current, release=RELEASE if run in ("up", "dn") else 0.0))
        drifts.append(drift_pct(time, current))
        print(f"icp_final_{run}_ua = {1e6 * final_value(time, current):.4f}")
        print(f"settle_{run}_ns = {1e9 * settles[-1]:.2f}")
        print(f"drift_{run}_pct = {drifts[-1]:.4f}")
    print(f"settle_ns = {1e9 * max(settles):.2f}")
    print(f"drift_pct = {max(drifts):.4f}")

    # Node drift after 300 ns, to expose a slow local loop that the current hides
    for name in PROBES:
        key = f"v(xdut.{name})"
        print(f"node_drift_{name}_mv = {max(node_drift_mv(t['time'], t[key]) for t in runs.values()):.3f}")
    for name in BIAS_PROBES:
        key = f"v({name})"
        print(f"node_drift_{name}_mv = {max(node_drift_mv(t['time'], t[key]) for t in runs.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (PumpError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"pump settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
