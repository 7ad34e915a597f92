import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T_REF = 4e-9
N_DIVIDE = 16
INJECTIONS = 60
LAUNCH = 1e-9                # ref rising edge that launches the ring after restart
SETTLE = 200e-9              # pre-run with restart held and the reference low
TARGET_ERROR = 37e-12        # start error aimed at, inside the 25 to 50 ps the row asks
SETTLED_WINDOWS = 8
RAMP = (0.25, 0.45)
LOCK_RANGE = (0.28, 0.42)    # lock voltage wanted for the chosen band
STEP_LOOP = 1.25e-12         # 200 points a cycle at 4 GHz
STEP_FREE = 1.25e-12        # a coarser step stalls at a reference edge at ff
STEP_SETTLE = 10e-12        # 20 ps stalls during the supply ramp at ff

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"unable to open|no such command|undefined parameter", re.I | re.M)


class BenchError(Exception):
    pass


def corner():
    return {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "wire_line": os.environ.get("ONEFOLD_WIRE_LINE", "0.15f"),
    }


def code_levels(prefix, value, width, vdd):
    """Static logic levels for a bus, MSB first, as sources on nets PREFIX<bit>."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
            for bit in reversed(range(width))]


def trim_mid():
    """Stage codes of 8 in all four stages: one bit of each 5-bit group."""
    return sum(1 << (5 * stage + 3) for stage in range(4))


def deck(setup, coarse, body, ref_delay):
    vdd = setup["vdd"]
    core_pins = ("ref_in nsel1 nsel0 restart inj_en en preset pd icp1 icp0 "
                 + " ".join(f"coarse{bit}" for bit in reversed(range(6))) + " "
                 + " ".join(f"trim{bit}" for bit in reversed(range(20)))
                 + " clk vctrl ref_clk fb early outw")
    lines = [
        "onefold loop",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        ".include spice/onefold_core.sp",
        ".options method=trap",
        f"xcore vdd 0 {core_pins} onefold_core wire_line={setup['wire_line']}",
        "cspine clk 0 50f",
        "",
        "* REFERENCE THROUGH 50 OHM",
        # The route to the buffer is given 20 fF. Without it ref_in is a 15 fs node, which stops
        # the timestep at a reference edge.
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay} 30p 30p {T_REF / 2 - 30e-12} {T_REF})",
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
    lines += code_levels("trim", trim_mid(), 20, vdd)
    return "\n".join(lines + body + [".end"]) + "\n"


def simulate(setup, name, text):
    folder = setup["folder"]
    (folder / f"{name}.sp").write_text(text)
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-r", str(raw), "-o", str(log), f"{name}.sp"],
                          cwd=folder, capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    found = ERROR_PATTERN.search(text)
    if done.returncode != 0 or found or not raw.exists():
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return raw


def tuning(setup, coarse):
    """Free-running period against vctrl at one coarse code, from a slow vctrl ramp after power-up."""
    vdd = setup["vdd"]
    hold, ramp = 1.5e-9, 4e-9
    body = [
        f"vsupply vdd 0 pwl(0 0 200p {vdd})",
        "vrestart restart 0 0", "vinj inj_en 0 0", "ven en 0 0",
        f"vvctrl vctrl 0 pwl(0 {RAMP[0]} {hold} {RAMP[0]} {hold + ramp} {RAMP[1]})",
        ".ic v(xcore.ring)=0",
        ".save v(xcore.ring) v(vctrl)",
        f".tran {STEP_FREE} {hold + ramp} 0 {STEP_FREE} uic",
    ]
    raw = simulate(setup, f"tuning_c{coarse}", deck(setup, coarse, body, 1e-9))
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


def choose_band(setup):
    """Coarse code that locks inside LOCK_RANGE, from two codes and at most three tries.

    The period grows about linearly with the code. Code 31 rather than 63 is the second point,
    because the slowest codes run near 1 GHz at ss and give too few cycles in the ramp."""
    target = T_REF / N_DIVIDE
    centre = sum(RAMP) / 2
    ends = {code: period_at(tuning(setup, code), centre) for code in (0, 31)}
    code = int(round(31 * (target - ends[0]) / (ends[31] - ends[0])))
    for _ in range(3):
        code = min(63, max(0, code))
        curve = tuning(setup, code)
        lock = voltage_for(curve, target)
        if lock is not None and LOCK_RANGE[0] <= lock <= LOCK_RANGE[1]:
            return code, curve, lock
        # Faster ring than wanted means too little capacitance: step the code up.
        step = 1 if period_at(curve, centre) < target else -1
        code += step * max(1, int(abs(period_at(curve, centre) - target) / target / 0.03))
    raise BenchError(f"no coarse code locks between {LOCK_RANGE[0]} and {LOCK_RANGE[1]} V")


def settled_state(setup, coarse, vctrl0):
    """Node voltages after power-up with restart held and the reference low, as .ic lines.

    The bias and pump settle over tens of nanoseconds with nothing switching, so this run takes
    large steps and keeps only its last points. The loop run holds every node at this state while
    it finds its operating point, which sets the devices' internal nodes, and then lets go. A plain
    .nodeset start fails at ff, where leakage alone sets the counter's latch nodes."""
    vdd = setup["vdd"]
    body = [
        f"vsupply vdd 0 pwl(0 0 2n {vdd})",
        f"vrestart restart 0 {vdd}", f"vinj inj_en 0 {vdd}", "ven en 0 0",
        f".ic v(vctrl)={vctrl0}",
        ".save all",
        f".tran {STEP_SETTLE} {SETTLE} {SETTLE - 0.2e-9} {STEP_SETTLE} uic",
    ]
    raw = simulate(setup, "settle", deck(setup, coarse, body, 2 * SETTLE))
    names = [name for name in measure.trace_names(raw)
             if name.lower().startswith("v(") and "#" not in name and name.lower() not in ("v(vdd)", "v(vctrl)")]
    waves = measure.read_raw(raw, names)
    return [f".ic {name}={waves[name][-1]:.6g}" for name in names]


def loop_run(setup, coarse, state, vctrl0, injections=INJECTIONS, pump=True, name="loop"):
    vdd = setup["vdd"]
    stop = LAUNCH + injections * T_REF + 0.5e-9
    # restart falls while ref is low, so the next ref rising edge launches the ring. The pump is
    # enabled after the launch so that the restart window puts no charge on vctrl.
    enable = f"pwl(0 0 2n 0 2.03n {vdd})" if pump else "0"
    body = [
        f"vsupply vdd 0 {vdd}",
        f"vrestart restart 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)",
        f"vinj inj_en 0 {vdd}",
        f"ven en 0 {enable}",
        *state,
        f".ic v(vctrl)={vctrl0}",
        ".save v(ref_in) v(xcore.ref_pfd) v(xcore.ring) v(xcore.sel) v(clk) v(vctrl) i(vsupply)"
        " v(xcore.xpfd.gref) v(xcore.xpfd.gring)",
        f".tran {STEP_LOOP} {stop} 0 {STEP_LOOP}",
    ]
    return simulate(setup, name, deck(setup, coarse, body, LAUNCH))


def first_error(setup, raw):
    waves = measure.read_raw(raw, ["v(xcore.ref_pfd)", "v(xcore.ring)", "v(xcore.sel)"])
    errors = measure.phase_errors(waves["time"], waves["v(xcore.ring)"], waves["v(xcore.ref_pfd)"],
                                  waves["v(xcore.sel)"], setup["vdd"] / 2)
    if len(errors) < 1 or np.isnan(errors[0]):
        raise BenchError("the probe run shows no first injection")
    return float(errors[0])


def figures(setup, raw):
    vdd = setup["vdd"]
    level = vdd / 2
    waves = measure.read_raw(raw, ["v(xcore.ref_pfd)", "v(xcore.ring)", "v(xcore.sel)", "v(clk)",
                                   "v(vctrl)", "i(vsupply)", "v(xcore.xpfd.gref)", "v(xcore.xpfd.gring)"])
    time = waves["time"]
    errors = measure.phase_errors(time, waves["v(xcore.ring)"], waves["v(xcore.ref_pfd)"],
                                  waves["v(xcore.sel)"], level)
    # The gated nodes fall as their inputs rise, so inverting them gives the edges the latches see.
    gated = measure.phase_errors(time, vdd - waves["v(xcore.xpfd.gring)"], vdd - waves["v(xcore.xpfd.gref)"],
                                 waves["v(xcore.sel)"], level)
    # The restart window opens at t = 0, so phase_errors leaves it out and the first entry is the
    # first injection.
    injections = errors
    if len(injections) < INJECTIONS - 2 or np.isnan(injections[-SETTLED_WINDOWS:]).any():
        raise BenchError(f"only {len(injections)} injections with both edges; the loop did not hold the window")
    stop = time[-1]
    if stop < LAUNCH + INJECTIONS * T_REF:
        raise BenchError(f"the run ended at {stop * 1e9:.1f} ns, short of its {INJECTIONS} injections")
    start = stop - SETTLED_WINDOWS * T_REF
    clk_edges = measure.crossings(time, waves["v(clk)"], level, "rise")
    settled = clk_edges[clk_edges >= start]
    periods = np.diff(settled)
    result = {
        "initial_error_ps": injections[0] * 1e12,
        "settled_error_ps": np.max(np.abs(injections[-SETTLED_WINDOWS:])) * 1e12,
        "static_error_ps": np.mean(injections[-SETTLED_WINDOWS:]) * 1e12,
        "gated_error_ps": np.max(np.abs(gated[-SETTLED_WINDOWS:])) * 1e12,
        "cycles_per_ref": measure.cycles_per_ref(time, waves["v(clk)"], waves["v(xcore.ref_pfd)"], level,
                                                 SETTLED_WINDOWS),
        "vctrl_v": float(waves["v(vctrl)"][-1]),
        "dj_ps": np.max(np.abs(periods - T_REF / N_DIVIDE)) * 1e12,
        "duty_pct": measure.duty_pct(time[time >= start], waves["v(clk)"][time >= start], level),
        "power_mw": measure.mean_power_mw(time, waves["i(vsupply)"], vdd, start, stop),
    }
    with open(setup["folder"] / "injections.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["injection", "error_ps"])
        writer.writerows((index + 1, f"{value * 1e12:.3f}") for index, value in enumerate(injections))
    return result


def main():
    setup = corner()
    coarse, curve, lock = choose_band(setup)
    guess = voltage_for(curve, (T_REF + TARGET_ERROR) / N_DIVIDE)
    if guess is None:
        raise BenchError(f"coarse {coarse} cannot start {TARGET_ERROR * 1e12:.0f} ps late inside the ramp")
    voltages, periods = curve
    near = np.abs(voltages - lock) < 0.03
    slope = np.polyfit(voltages[near], periods[near], 1)[0]
    print(f"coarse_code = {coarse}")
    print(f"fine_sens_per_v = {-slope / (T_REF / N_DIVIDE):.3f}")
    print(f"vctrl_lock_free_v = {lock:.4f}")
    state = settled_state(setup, coarse, guess)

    # The free-running ring sees the reference only through the mux, so the first injection of a
    # pump-off run sets the start voltage.
    probe = first_error(setup, loop_run(setup, coarse, state, guess, injections=1, pump=False, name="probe"))
    vctrl0 = guess + (TARGET_ERROR - probe) / (N_DIVIDE * slope)
    print(f"probe_error_ps = {probe * 1e12:.2f}")
    print(f"vctrl_start_v = {vctrl0:.4f}")
    raw = loop_run(setup, coarse, state, vctrl0)
    for name, value in figures(setup, raw).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
