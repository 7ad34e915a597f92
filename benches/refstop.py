import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import refloss  # noqa: E402
import rtl_sim  # noqa: E402
import runner  # noqa: E402
from loop import COARSE, CORE_PINS, trim_mid  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "refstop_logic.sv"

T_REF = 4e-9
EDGE = 30e-12
RELEASE = 1e-9              # logic reset released, after the supply ramp
FIRST = 1.2e-9              # first reference edge
RISES = 3                   # the second launches the ring and the third injects
# 100 points a ring cycle at 4 GHz. At 5 ps the run stalls ngspice (timestep too small, cause
# unrecorded) at tt just after the logic leaves reset, and at ff at the first reference edge through
# the held ring, so every corner takes 2.5 ps, as the loop bench's settling run does.
STEP = 2.5e-12
EDGE_STEP = 5e-12           # corner spacing along each reference edge
EDGE_HOLD = 50e-12
FREE_SKIP = 0.3e-9          # from inj_en falling to the counted free-running window
FREE_WINDOW = 1.5e-9

# vctrl in lock at each corner (loop bench, ten-cycle run), so that the injected ring runs near lock.
LOCK_VCTRL = {"tt": 0.364, "ss": 0.363, "ff": 0.362}

# Time from the stop to the end of the run, less the free-running window: the monitor's assertion at
# the corner (refmon bench) with a nanosecond to spare.
WAIT = {"tt": 10.3e-9, "ss": 14.7e-9, "ff": 6.9e-9}

LOGIC_IN, LOGIC_OUT = rtl_sim.LOGIC_IN, rtl_sim.LOGIC_OUT
TRACES = ["v(ref_clk)", "v(ref_lost)", "v(inj_en)", "v(en)", "v(lock)", "v(lol)", "v(clk)", "v(xcore.sel)",
          "v(xcore.ring)", "v(vctrl)"]


class BenchError(Exception):
    pass


def reference(vdd, fine):
    """RISES periods from FIRST, then low for good, with a corner every fine step along each edge and
    for EDGE_HOLD after it, because the reference buffer stalls ngspice at longer steps while it switches."""
    points = [(0.0, 0.0)]

    def edge(at, start):
        count = round(EDGE / fine)
        for k in range(count + 1):
            points.append((at + EDGE * k / count, start + (vdd - 2 * start) * k / count))
        for k in range(1, round(EDGE_HOLD / fine) + 1):
            points.append((at + EDGE + k * fine, vdd - start))

    for k in range(RISES):
        edge(FIRST + k * T_REF, 0.0)
        edge(FIRST + k * T_REF + T_REF / 2, vdd)
    stop = FIRST + (RISES - 1) * T_REF + T_REF / 2
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points), stop


def deck(setup, image, step):
    vdd = setup.vdd
    ref, stop = reference(vdd, min(EDGE_STEP, step))
    end = stop + WAIT[setup.name] + FREE_SKIP + FREE_WINDOW
    lines = [
        "onefold reference stop",
        *setup.includes(),
        ".include spice/onefold_core.sp",
        # XSPICE devices cut trtol to 1 for the whole circuit, and the bridges need no such accuracy.
        ".options method=trap xtrtol=7",
        f"xcore {' '.join(CORE_PINS)} onefold_core",
        "cspine clk 0 50f",
        "",
        "* SUPPLY",
        # The ramp starts at a tenth of vdd. From zero the buffer's MOS capacitors leave the first
        # steps singular at ff, and the step after the logic's reset release stalls.
        f"vsupply vdd 0 pwl(0 {0.1 * vdd:.4g} 0.8n {vdd})",
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vref ref_src 0 pwl({ref})",
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "* LOGIC",
        *rtl_sim.cosim_lines(vdd, image),
        "",
        "* START",
        # The run starts from zero with uic, as the loop bench's pre-run does, with the logic in reset
        # until RELEASE. The trim gates start at their lines' levels because their 1 pF slew
        # capacitors would take some 10 ns to charge.
        f".ic v(vctrl)={LOCK_VCTRL[setup.name]}",
        *[f".ic v(xcore.gate{unit})={vdd if trim_mid() >> unit & 1 else 0}" for unit in range(32)],
        ".save " + " ".join(TRACES),
        f".tran {step / 5:.4g} {end:.6g} 0 {step:.4g} uic",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# FIGURES

def figures(vdd, waves, stop):
    used = ["time", "v(ref_clk)", "v(ref_lost)", "v(inj_en)", "v(en)", "v(lock)", "v(lol)", "v(clk)", "v(xcore.sel)"]
    missing = [name for name in used if name not in waves]
    if missing:
        raise MeasureError(f"no trace {', '.join(missing)}")
    t = waves["time"]
    level = vdd / 2
    ref, flag = waves["v(ref_clk)"], waves["v(ref_lost)"]
    found = {"refstop_assert_ns": refloss.assert_delay(t, ref, flag, level, stop, t[-1]) * 1e9}

    asserted = refloss.first_crossing(t, flag, level, "rise", stop)
    for name in ("inj_en", "en", "lock"):
        trace = waves[f"v({name})"]
        if np.interp(asserted, t, trace) < level:
            raise MeasureError(f"{name} was already low when ref_lost rose at {asserted:.6g} s")
        fell = refloss.first_crossing(t, trace, level, "fall", asserted)
        found[f"refstop_{name}_delay_ps"] = (fell - asserted) * 1e12
        found[f"refstop_{name}_low"] = int(np.max(trace[t >= fell + 0.1e-9]) < level)
    found["refstop_lol_high"] = int(np.min(waves["v(lol)"][t >= asserted + 0.1e-9]) > level)

    released = refloss.first_crossing(t, waves["v(inj_en)"], level, "fall", asserted)
    ring, sel = waves["v(clk)"], waves["v(xcore.sel)"]
    free_start = released + FREE_SKIP
    if free_start + FREE_WINDOW > t[-1]:
        raise MeasureError(f"inj_en fell at {released:.6g} s, too late for the free-running window")
    found["refstop_stall_edges"] = refloss.rises_between(t, ring, level, asserted - 2e-9, asserted)
    found["refstop_free_edges"] = refloss.rises_between(t, ring, level, free_start, free_start + FREE_WINDOW)
    found["refstop_sel_after_max"] = float(np.max(sel[t >= released + 0.1e-9]) / vdd)

    # The injected running sets the count expected at the band frequency.
    launched = FIRST + T_REF
    injected = refloss.rises_between(t, ring, level, launched + T_REF / 2, stop - T_REF / 2)
    found["refstop_injected_ghz"] = injected / (stop - launched - T_REF) * 1e-9
    found["refstop_free_expected"] = found["refstop_injected_ghz"] * 1e9 * FREE_WINDOW
    found["refstop_windows"] = refloss.rises_between(t, sel, level, launched, stop)
    return found


def main():
    setup = runner.corner()
    if setup.name not in COARSE or setup.name not in WAIT:
        raise BenchError(f"no preset codes for corner {setup.name}")
    image = rtl_sim.build(setup.folder, WRAPPER, "refstop_logic",
                          parameters={"COARSE": COARSE[setup.name], "RELEASE": round(RELEASE * 1e12)})

    first = STEP
    for step in (first, first / 2):
        text, stop = deck(setup, image, step)
        try:
            raw = runner.run(setup.folder, "refstop" if step == first else "refstop_fine", text)
            break
        except runner.SpiceError as error:
            if not runner.stalled(error) or step != first:
                raise
            print(f"refstop run stalled at {step * 1e12:g} ps, rerun at {step * 0.5e12:g} ps")
    waves = measure.read_raw(raw, TRACES)

    for name, value in figures(setup.vdd, waves, stop).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"time_points = {len(waves['time'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.SpiceError, MeasureError, rtl_sim.RtlError) as error:
        print(f"refstop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
