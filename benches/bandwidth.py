import sys
from functools import partial
from pathlib import Path

import numpy as np

# The model package sits at the root, and benches/model.py would shadow it.
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import measure  # noqa: E402
import runner  # noqa: E402
from model import bandwidth, characterise  # noqa: E402
from model.characterise import CharacteriseError, Plan  # noqa: E402
from model.params import T_REF, TRIM_MID, Params, ParamsError  # noqa: E402

NSEL = {12: 0, 16: 1, 20: 2}
CHARGE_DIVIDE = 16                     # the charge and step runs sit on this N's code and lock
CANDIDATES = 2                         # codes either side of the pilot's guess
SWEEP_POINTS = 7
FIT_DEGREE = 3

# CHARGE AND STEP RUNS
# The errors rise in even steps across the lock point of every corner (-6 to -8 ps at the pins). Each
# injection follows a nearby error of its own sign or a small one, as in the loop's own step response,
# so the 3 % memory of the last injection scales the slope as it does in the loop. The step run
# repeats the charge run's order, so that each of its injections has the same predecessor.
ERRORS_PS = (-16, -12, -8, -4, 0, 4)
START = 0.1e-9
READ_BEFORE = 0.05e-9                  # vctrl read this long before each period ends, ahead of any reference fall
STEP_TRACES = characterise.CHARGE_TRACES + ("v(vctrl)",)

# MODEL
MODEL_SPACING = 4e-3                   # V between the points of the model's band curve
PHASE_STEP = 2e-12
STEP_ROOM = 0.8                        # share of the charge segment's room the step may take
INJECTIONS = 30
AGREEMENT = 0.05
ICP = characterise.ICP_DEFAULT
# Fields that set only the flags and fb times, which the step response leaves unread
UNREAD = {"outw_window_s": 25e-12, "fb_delay_s": 100e-12}


class BenchError(Exception):
    pass


def figure(name, value, run, digits=4, style="f"):
    print(f"{name} = {value:.{digits}{style}}")
    print(f"figure run: {name} from {run}")


# RING

def lock_codes(corner, low, high):
    """Coarse code, tuning curve and lock vctrl of each N, from the pilot and two ring runs."""
    middle = (low + high) / 2
    guide = characterise.pilot(corner, None, low, high)
    guesses = {divide: characterise.code_for(guide, T_REF / divide, middle) for divide in NSEL}
    codes = sorted({guess + offset for guess in guesses.values() for offset in range(-CANDIDATES, CANDIDATES + 1)
                    if 0 <= guess + offset < 2 ** characterise.COARSE_BITS})

    # CODES AT MID BAND
    segments = [(code, middle, TRIM_MID) for code in codes]
    sizes = [characterise.guess_period(guide, code, middle) for code in codes]
    mid = characterise.run_segments(corner, "codes", "ring codes", None, segments, sizes, characterise.BAND_PERIODS)
    if np.any(mid > characterise.GUESS_MARGIN * np.asarray(sizes)) or np.any(np.diff(mid) <= 0):
        raise BenchError("codes run: a period exceeds its guess, or the period does not grow with the code")
    print(f"codes run, {corner.name}, trim {TRIM_MID}, vctrl {middle:.4f} V (middle of vlo to vhi), period in ps: "
          + ", ".join(f"{code}: {period * 1e12:.2f}" for code, period in zip(codes, mid)))

    # The code whose period at the middle of the band is nearest T_ref/N, so that its lock voltage
    # lies nearest the middle. A target beyond the end codes by more than half a code step could have
    # a nearer code outside them.
    chosen = {}
    for divide, guess in guesses.items():
        target = T_REF / divide
        near = [index for index, code in enumerate(codes) if abs(code - guess) <= CANDIDATES]
        first, last = mid[near[0]], mid[near[-1]]
        if not (1.5 * first - 0.5 * mid[near[1]] < target < 1.5 * last - 0.5 * mid[near[-2]]):
            raise BenchError(f"n{divide}: codes {codes[near[0]]} to {codes[near[-1]]} ({first * 1e12:.2f} to "
                             f"{last * 1e12:.2f} ps at {middle:.3f} V) miss {target * 1e12:.2f} ps by over half a code")
        chosen[divide] = codes[min(near, key=lambda index: abs(mid[index] - target))]

    # SWEEP OF EACH LOCK CODE
    points = np.linspace(low, high, SWEEP_POINTS)
    segments = []
    for index, divide in enumerate(NSEL):
        ordered = points if index % 2 == 0 else points[::-1]
        segments += [(chosen[divide], float(vctrl), TRIM_MID) for vctrl in ordered]
    scale = {code: period / characterise.guess_period(guide, code, middle) for code, period in zip(codes, mid)}
    sizes = [characterise.guess_period(guide, code, vctrl) * scale[code] for code, vctrl, _ in segments]
    swept = characterise.run_segments(corner, "sweep", "ring sweep", None, segments, sizes, characterise.BAND_PERIODS)
    found = {(code, vctrl): period for (code, vctrl, _), period in zip(segments, swept)}

    result = {}
    for divide, code in chosen.items():
        curve = np.array([found[code, float(vctrl)] for vctrl in points])
        table = characterise.Bands(temps=[corner.temp], codes=[code], vctrl=list(points), period=[[list(curve)]])
        _, lock = characterise.band_near(table, corner.temp, T_REF / divide, middle)
        print(f"lock code for n{divide}: coarse {code}, whose period at {middle:.4f} V is nearest to "
              f"T_ref/{divide} ({T_REF / divide * 1e12:.2f} ps, pilot's guess {guesses[divide]}); lock at "
              f"{lock:.4f} V; sweep periods in ps: " + ", ".join(f"{period * 1e12:.2f}" for period in curve))
        result[divide] = (code, points, curve, lock)
    return result


# CHARGE AND STEP RUNS

def vctrl_circuit(corner, coarse, vctrl, sources, held):
    """charge_circuit with the pump's output through a 0 V source (vhold), and vctrl held by vset or
    left on its loads.

    The loads on vctrl are the loop filter (capacitor, wire and preset switch), the pump's own output,
    vmon with its clock on ref_clk, and the fine devices of the two delay-line stages in the charge
    circuit's copy. The two stages left out carry about 0.6 fF of gate, under 0.1 % of C."""
    lines = characterise.charge_circuit(corner, coarse, vctrl, sources)
    replaced = {f"vhold vctrl 0 {vctrl}": ["vhold vpump vctrl 0"] + ([f"vset vctrl 0 {vctrl}"] if held else []),
                f"vdline vdline 0 {vctrl}": ["vdline vdline vctrl 0"],
                "xpump vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump":
                    ["xpump vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vpump pump"]}
    result = []
    for line in lines:
        result += replaced.pop(line, [line])
    if replaced:
        raise BenchError("charge_circuit no longer holds the lines " + "; ".join(replaced))
    return result + ["xvmon vdd 0 vctrl ref_clk vhi vlo vmon", "cvhi vhi 0 0.5f", "cvlo vlo 0 0.5f"]


def injection_rows(corner, raw, plan, traces=characterise.CHARGE_TRACES):
    waves = characterise.read_charge(raw, traces)
    rows, idle = characterise.injections(waves, corner.vdd, plan)
    return waves, rows, idle


def vctrl_steps(waves, plan):
    """Change of vctrl over every period of the plan, each read READ_BEFORE before the period ends."""
    time_axis = waves["time"]
    reads = np.array([plan.period_start(index + 1) - READ_BEFORE for index in range(-1, plan.periods)])
    reads[0] = max(reads[0], time_axis[0])
    if reads[-1] > time_axis[-1]:
        raise BenchError(f"step record ends at {time_axis[-1] * 1e9:.3f} ns, short of {reads[-1] * 1e9:.3f} ns")
    return np.diff(np.interp(reads, time_axis, waves["v(vctrl)"]))


def read_steps(path, plan):
    try:
        waves = characterise.read_charge(path, STEP_TRACES)
    except (CharacteriseError, OSError) as error:
        raise BenchError(f"step run: {error}") from None
    return waves, vctrl_steps(waves, plan)


def loop_gain_runs(corner, coarse, vctrl):
    """Charge against error with vctrl held, and the vctrl step per charge with it free."""
    held = partial(vctrl_circuit, held=True)
    free = partial(vctrl_circuit, held=False)
    # vpump sits on vctrl through vhold, so only vctrl keeps its start.
    state = [line for line in characterise.settled_state(corner, coarse, vctrl, None, "step_settle", held)
             if not line.startswith(".ic v(vpump)=")]
    zero = {f"{name}_{kind}": 0.0 for name in ("ring", "sel", "ref") for kind in ("rise", "fall")}
    ring_period = characterise.RING_TARGET

    # EDGE PLACEMENT
    probe = Plan(start=START, errors=[0.0], ring_period=ring_period, sel_rise_t=characterise.SEL_RISE_T,
                 sel_fall_t=characterise.SEL_FALL_T, idle=False, tail=0.3e-9)
    raw, step = characterise.run_charge(corner, "step_delays", lambda step: characterise.charge_deck(
        corner, coarse, vctrl, None, probe, zero, state, step, held))
    delays = characterise.edge_delays(characterise.read_charge(raw), corner.vdd, probe)
    steps = characterise.injection_steps(corner.name, step)

    # CHARGE, VCTRL HELD
    plan = Plan(start=START, errors=[value * 1e-12 for value in ERRORS_PS], ring_period=ring_period,
                sel_rise_t=characterise.SEL_RISE_T, sel_fall_t=characterise.SEL_FALL_T)
    raw, used = characterise.run_charge(corner, "charge", lambda step: characterise.charge_deck(
        corner, coarse, vctrl, None, plan, delays, state, step, held), steps)
    _, rows, idle = injection_rows(corner, raw, plan)
    order = np.argsort([row["error"] for row in rows])
    errors = np.array([rows[k]["error"] for k in order])
    charges = np.array([rows[k]["charge"] - idle for k in order])
    tails = np.array([rows[k]["tail"] - idle * characterise.TAIL for k in order])
    if np.max(np.abs(tails)) > characterise.TAIL_LIMIT * np.max(np.abs(charges)):
        raise BenchError("charge run: the pump is still moving charge at the end of an injection's period")
    charge_run = label(corner, "charge", coarse, vctrl, used)
    print(f"charge run ({charge_run}), idle period {idle * 1e18:.3f} aC:")
    for error, charge, tail in zip(errors, charges, tails):
        print(f"  error {error * 1e12:7.2f} ps, charge {charge * 1e15:8.4f} fC, last "
              f"{characterise.TAIL * 100:.0f} % {tail * 1e18:6.2f} aC")

    # STEP, VCTRL FREE
    state = state + [f".ic v(vctrl)={vctrl}"]
    raw, used = characterise.run_charge(corner, "step", lambda step: characterise.charge_deck(
        corner, coarse, vctrl, None, plan, delays, state, step, free, STEP_TRACES), steps)
    waves, moved = read_steps(raw, plan)
    free_rows, free_idle = characterise.injections(waves, corner.vdd, plan)
    free_errors = np.array([row["error"] for row in free_rows])
    # The held run's charge at each error, since the pump's own output takes part of the port charge
    # when vctrl moves
    free_charges = np.interp(free_errors, errors, charges)
    port = np.array([row["charge"] - free_idle for row in free_rows])
    step_run = label(corner, "step", coarse, vctrl, used)
    print(f"step run ({step_run}), vctrl step of the idle period {moved[0] * 1e6:.2f} uV:")
    for error, charge, through, change in zip(free_errors, free_charges, port, moved[1:]):
        print(f"  error {error * 1e12:7.2f} ps, held charge {charge * 1e15:8.4f} fC, through the pump's port "
              f"{through * 1e15:8.4f} fC, vctrl step {change * 1e6:8.2f} uV")
    return {"errors": errors, "charges": charges, "idle": idle, "charge_run": charge_run,
            "gate_open_s": float(np.median([row["gate_open"] for row in rows])),
            "step_charges": free_charges, "port_charges": port, "steps": moved[1:], "step_run": step_run}


def label(corner, name, coarse, vctrl, step):
    return f"{name}, {corner.name}, coarse {coarse}, vctrl {vctrl:.3f} V, {step * 1e12:g} ps step, schematic"


# MODEL

def model_curve(fit, steep, low, high, lock_period):
    """Band curve for the model, sampled MODEL_SPACING apart with steep midway between two points and
    moved by a constant so that the period there is lock_period."""
    half = MODEL_SPACING / 2
    first = int(np.floor((low - half - steep) / MODEL_SPACING))
    last = int(np.ceil((high - half - steep) / MODEL_SPACING))
    grid = steep + half + MODEL_SPACING * np.arange(first, last + 1)
    grid = grid[(grid >= low - half - 1e-12) & (grid <= high + half + 1e-12)]
    return grid, np.polyval(fit, grid) + lock_period - np.polyval(fit, steep)


def model_params(corner, divide, code, grid, curve, gains, capacitance, offset):
    runs = {"band_period": f"sweep at coarse {code}, moved to lock at the steepest vctrl", "pfd_charge": gains["charge_run"],
            "c_loop": gains["step_run"], "leak_a": gains["charge_run"], "icp_a": "charge slope, see the bench",
            **{name: "not measured, unread by the step response" for name in UNREAD}}
    slope = gains["slope"]
    return Params(
        corner=corner.name, vdd=corner.vdd, temp_c=corner.temp,
        band_codes=[code], band_temps_c=[corner.temp], band_vctrl=[float(value) for value in grid],
        band_period=[[[float(value) for value in curve]]], trim_codes=[TRIM_MID], trim_ratio=[1.0],
        pfd_error=[float(value) for value in gains["errors"]], pfd_charge=[float(value) for value in gains["charges"]],
        c_loop=capacitance, leak_a=gains["idle"] / characterise.SPACING,
        # The model scales the curve by icp_a[code] over icp_a[2] and bounds a stalled pulse by icp_a[2].
        # Neither happens at icp 2 near lock, so the curve's slope (a current) stands for every code.
        icp_a=[slope] * 4,
        # A full capture, as the first-order equation takes it
        capture=1.0, sel_rise_t=characterise.SEL_RISE_T, sel_fall_t=characterise.SEL_FALL_T,
        pin_offset_s=offset, gate_open_s=gains["gate_open_s"],
        vhi_v=gains["vhi"], vlo_v=gains["vlo"], vmon_step_v=0.0, runs=runs, **UNREAD)


def step_response(params, divide, code, vctrl0):
    """Errors of the model launched by restart from vctrl0, with the pump on after the launch."""
    from model.loop import Controls, Loop

    model = Loop(params, temp_c=params.temp_c, vctrl=vctrl0)
    fixed = {"pd": False, "preset": False, "inj_en": True, "nsel": NSEL[divide], "icp": ICP, "coarse": code,
             "trim": TRIM_MID}
    injecting = Controls(en=True, restart=False, **fixed)
    model.launch(injecting)
    return np.array([model.step(injecting).error_s for _ in range(INJECTIONS)])


def phase_step(offset, segment):
    """Start error less the lock error, toward the further end of the charge segment around the lock."""
    above, below = segment[1] - offset, offset - segment[0]
    if above >= below:
        return min(PHASE_STEP, STEP_ROOM * above)
    return -min(PHASE_STEP, STEP_ROOM * below)


# MAIN

def main():
    corner = runner.corner()
    failures = []

    # VMON BAND
    levels, vmon_run = characterise.vmon_levels(corner)
    low, high = levels["vlo_v"], levels["vhi_v"]
    figure("vlo_v", low, vmon_run)
    figure("vhi_v", high, vmon_run)

    # RING
    rings = lock_codes(corner, low, high)
    code16, _, _, lock16 = rings[CHARGE_DIVIDE]

    # CHARGE AND STEP
    gains = loop_gain_runs(corner, code16, lock16)
    try:
        offset, slope, segment = bandwidth.charge_slope(gains["errors"], gains["charges"])
        capacitance, common, miss = bandwidth.capacitance(gains["step_charges"], gains["steps"])
        port_capacitance, _, _ = bandwidth.capacitance(gains["port_charges"], gains["steps"])
    except bandwidth.BandwidthError as error:
        raise BenchError(str(error)) from None
    gains.update(slope=slope, vhi=high, vlo=low)
    c_netlist, _ = characterise.loop_capacitor(Path(corner.netlist).read_text(), corner.params)
    figure("pin_offset_ps", offset * 1e12, gains["charge_run"], 3)
    figure("charge_slope_fc_per_ps", slope * 1e3, f"{gains['charge_run']}, errors {segment[0] * 1e12:.2f} to "
           f"{segment[1] * 1e12:.2f} ps", 5)
    figure("c_vctrl_pf", capacitance * 1e12, f"{gains['step_run']} against the held charge", 5)
    figure("c_outside_pump_pf", port_capacitance * 1e12, f"{gains['step_run']} against the charge through the pump's port", 5)
    figure("c_lf_netlist_pf", c_netlist * 1e12, "netlist lf, capacitors from vctrl to vss", 5)
    figure("step_common_uv", common * 1e6, gains["step_run"], 3)
    figure("step_fit_miss_uv", miss * 1e6, gains["step_run"], 3)

    # LOOP GAIN AT EACH N
    widths = {}
    for divide, (code, points, curve, lock) in rings.items():
        sweep_run = f"sweep, {corner.name}, coarse {code}, trim {TRIM_MID}, schematic"
        try:
            steep, period_slope, fit, fit_miss = bandwidth.steepest_slope(points, curve, low, high, FIT_DEGREE)
            formula = bandwidth.formula_beta(divide, period_slope, slope, capacitance)
        except bandwidth.BandwidthError as error:
            raise BenchError(f"n{divide}: {error}") from None

        # A constant added to the period moves the lock to the steepest vctrl and changes no slope.
        grid, shifted = model_curve(fit, steep, low, high, (T_REF + offset) / divide)
        params = model_params(corner, divide, code, grid, shifted, gains, capacitance, offset)
        start = phase_step(offset, segment)
        vctrl0 = float(np.interp((T_REF + offset + start) / divide, shifted[::-1], grid[::-1]))
        errors = step_response(params, divide, code, vctrl0)
        model_run = f"model step response, {start * 1e12:+.2f} ps from lock at {steep:.4f} V, {INJECTIONS} injections"
        print(f"model errors for n{divide}, ps: " + " ".join(f"{value * 1e12:.4f}" for value in errors))
        try:
            beta, settled = bandwidth.beta_from_errors(errors)
        except bandwidth.BandwidthError as error:
            raise BenchError(f"n{divide}: {error}") from None

        figure(f"code_n{divide}", code, "codes run", 0)
        figure(f"vctrl_lock_n{divide}_v", lock, sweep_run)
        figure(f"vctrl_steep_n{divide}_v", steep, sweep_run)
        figure(f"period_slope_n{divide}_ps_per_v", abs(period_slope) * 1e12, f"{sweep_run}, cubic fit "
               f"within {fit_miss * 1e15:.0f} fs, steepest over vlo to vhi", 2)
        figure(f"beta_n{divide}", beta, model_run, 4, "g")
        figure(f"beta_formula_n{divide}", formula, "N |dT/dvctrl| (dQ/de) / C from the sweep, charge and step runs", 4, "g")
        figure(f"settled_error_n{divide}_ps", settled * 1e12, model_run, 3)
        if abs(beta / formula - 1) > AGREEMENT:
            failures.append(f"n{divide}: beta {beta:.4f} from the model against {formula:.4f} from the formula")
        try:
            widths[divide] = bandwidth.bandwidth_hz(beta)
        except bandwidth.BandwidthError as error:
            failures.append(f"n{divide}: {error}")
            continue
        figure(f"bandwidth_n{divide}_mhz", widths[divide] / 1e6, f"{model_run}, -3 dB of the sampled loop", 3)

    if len(widths) == len(rings):
        widest = max(widths, key=widths.get)
        figure("bandwidth_max_mhz", widths[widest] / 1e6, f"bandwidth_n{widest}_mhz", 3)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacteriseError, ParamsError, runner.SpiceError, measure.MeasureError, OSError) as error:
        print(f"bandwidth bench failed: {error}", file=sys.stderr)
        sys.exit(1)
