import math
from dataclasses import dataclass, replace

import numpy as np
from numba import njit

from .params import ParamsError
from .ring import (TEMP_TOLERANCE, VCTRL_REACH, along, band_curves, check_temperature, clipped, period_at,
                   temperature_range)

DIVIDE = (12, 16, 20, 20)                 # N for nsel 0 to 3
ICP_NOMINAL = 2                           # icp code at which the charge curve is measured
FB_MATCH = 5e-12                          # fb edges this close count as the same pattern
MAX_FB = 16                               # fb edges pending at once

RESPONSE_INJECTIONS = 20
SETTLED_INJECTIONS = 8
MIN_STEP = 0.1e-12


@dataclass
class Controls:
    pd: bool
    preset: bool
    en: bool
    inj_en: bool
    restart: bool
    nsel: int
    icp: int
    coarse: int
    trim: float                           # units on, fractional while a unit slews
    trim_fast: bool = True                # slew cells bypassed


@dataclass
class Cycle:
    fb_times: tuple                       # fb rising edges after this cycle's reference edge, s
    early: bool
    outw: bool
    vhi: bool
    vlo: bool
    error_s: float                        # ring node minus ref_pfd at this cycle's injection, nan if none
    vctrl: float


# STATE LAYOUT

EDGE, VCTRL, EARLY, OUTW, HELD, COUNT, PENDING, FB = range(8)
STATE_SIZE = FB + MAX_FB

OUT_COUNT, OUT_FB = 0, 1
OUT_EARLY, OUT_OUTW, OUT_VHI, OUT_VLO, OUT_ERROR, OUT_VCTRL = range(OUT_FB + MAX_FB, OUT_FB + MAX_FB + 6)
OUT_SIZE = OUT_VCTRL + 1

PD, PRESET, EN, INJ_EN, RESTART, DIVIDER = range(6)

(T_REF, VDD, C_LOOP, LEAK, CAPTURE, SEL_RISE, SEL_FALL, WINDOW, SHIFT, FB_DELAY, VHI, VLO, REACH,
 I_NOMINAL, HANDOVER, OUTW_CENTRE, GATE_OPEN) = range(17)

CAPTURED, PASSED, LATE, STALLED = range(4)
HOLDING, LAUNCHING = 1.0, 2.0            # HELD after restart, and from restart low to the launch


# INJECTION RULES

@njit(cache=True)
def injection(edge, ring_period, settings, capture_error, capture_shift_t):
    """Launch of the next count, error at the ring node, the error the PFD's pulse stands for, the rule,
    and whether a reference edge reached the open gates."""
    t_ref = settings[T_REF]
    rise = edge + settings[SEL_RISE] * ring_period
    fall = edge + settings[SEL_FALL] * ring_period
    opening = rise + settings[GATE_OPEN]
    reference = math.ceil(rise / t_ref) * t_ref
    previous = reference - t_ref
    high = rise - previous < t_ref / 2
    handed = rise + settings[HANDOVER]

    # reference edge inside the sel window
    if reference <= fall:
        error = edge - reference
        # The capture curve is in ring periods, with its end segments extended.
        shift = along(capture_shift_t, capture_error, error / ring_period) * ring_period
        # A reference between sel rise and the gates opening is counted at the opening.
        if reference < opening:
            return reference + shift, error, edge - opening, CAPTURED, False
        return reference + shift, error, error, CAPTURED, True

    # ring edge ahead of the handover: it passes, and the PFD pulse ends at the window edge
    if edge < handed:
        if high:
            return edge, edge - previous, edge - opening, PASSED, False
        return edge, edge - reference, edge - fall, PASSED, False

    # reference high at the handover: the mux follows it, and UP runs from the gates opening to the ring edge
    if high:
        return handed, edge - previous, edge - opening, LATE, False

    # reference low: the mux holds the ring, and DN runs until the reference rises
    return reference, edge - reference, edge - reference, STALLED, True


@njit(cache=True)
def charge(pfd_input, rule, pfd_error, pfd_charge, settings):
    q = clipped(pfd_charge, pfd_error, pfd_input)

    # No sel fall ends a stalled DN pulse, so it can run past the curve at the pump current.
    if rule == STALLED:
        q = min(q, settings[I_NOMINAL] * pfd_input)
    return q


@njit(cache=True)
def add_fb(state, time):
    pending = int(state[PENDING])
    if pending == MAX_FB:
        return False
    state[FB + pending] = time
    state[PENDING] = pending + 1
    return True


# ONE REFERENCE PERIOD

@njit(cache=True)
def cycle(state, controls, settings, pump_scale, curves, temps, grid, pfd_error, pfd_charge, capture_error,
          capture_shift_t, profile, out):
    t_ref = settings[T_REF]
    divide = controls[DIVIDER]
    temp_c = profile[0] + profile[1] * (state[COUNT] - profile[2]) * t_ref
    reach = settings[REACH]
    vctrl = state[VCTRL]
    if controls[PRESET] != 0:
        vctrl = settings[VDD] / 2
    pumping = controls[EN] != 0 and controls[PD] == 0 and controls[PRESET] == 0
    error = np.nan

    # restart, hold and launch
    # The counter keeps the ring held until the reference falls after restart drops, so the launch is
    # the reference edge after that. A held ring follows the inverted reference through the open mux,
    # and its rising edge, half a ring period after the reference falls, starts a DN pulse that the
    # next reference edge ends, if the pump is on.
    held = state[HELD]
    if controls[RESTART] != 0:
        state[HELD] = HOLDING
    elif held == HOLDING:
        state[HELD] = LAUNCHING
    elif held == LAUNCHING:
        state[HELD] = 0.0
        state[EDGE] = divide * period_at(curves, temps, grid, reach, temp_c, vctrl)
    if held != 0 and state[HELD] != 0 and controls[INJ_EN] != 0 and pumping:
        ring_period = period_at(curves, temps, grid, reach, temp_c, vctrl)
        pfd_input = (t_ref + ring_period) / 2 - t_ref - settings[SHIFT]
        q = charge(pfd_input, STALLED, pfd_error, pfd_charge, settings)
        vctrl = min(max(vctrl + pump_scale * q / settings[C_LOOP], 0.0), settings[VDD])
        state[EARLY] = 1.0
        state[OUTW] = 1.0

    # injection
    if state[HELD] == 0 and controls[INJ_EN] != 0:
        ring_period = period_at(curves, temps, grid, reach, temp_c, vctrl)
        while state[EDGE] + settings[SEL_RISE] * ring_period < t_ref / 2:
            launch, error, pulse, rule, inside = injection(state[EDGE], ring_period, settings, capture_error,
                                                           capture_shift_t)
            pfd_input = pulse - settings[SHIFT]
            if pumping:
                q = charge(pfd_input, rule, pfd_error, pfd_charge, settings)
                vctrl = min(max(vctrl + pump_scale * q / settings[C_LOOP], 0.0), settings[VDD])
            state[EARLY] = 1.0 if pfd_input < 0 else 0.0
            # The PFD flags a comparison without a reference edge at its open gates, whatever the pulse.
            outside = abs(pfd_input - settings[OUTW_CENTRE]) > settings[WINDOW]
            state[OUTW] = 1.0 if outside or not inside else 0.0
            if not add_fb(state, launch + settings[FB_DELAY]):
                return False
            ring_period = period_at(curves, temps, grid, reach, temp_c, vctrl)
            state[EDGE] = launch + divide * ring_period

    # free run
    elif state[HELD] == 0:
        while state[EDGE] + settings[FB_DELAY] < t_ref:
            if not add_fb(state, state[EDGE] + settings[FB_DELAY]):
                return False
            state[EDGE] += divide * period_at(curves, temps, grid, reach, temp_c, vctrl)

    # leakage
    if controls[EN] != 0 and controls[PRESET] == 0:
        vctrl = min(max(vctrl + settings[LEAK] * t_ref / settings[C_LOOP], 0.0), settings[VDD])
    state[VCTRL] = vctrl

    # fb edges of this period
    count = 0
    keep = 0
    for index in range(int(state[PENDING])):
        time = state[FB + index]
        if time < t_ref:
            # A passed or partly captured early edge can launch before the reference edge. The
            # previous period has already been handed out, so its fb is reported at the edge.
            out[OUT_FB + count] = max(time, 0.0)
            count += 1
        else:
            state[FB + keep] = time - t_ref
            keep += 1
    state[PENDING] = keep
    out[OUT_COUNT] = count

    # levels at the next reference edge
    out[OUT_EARLY] = state[EARLY]
    out[OUT_OUTW] = state[OUTW]
    out[OUT_VHI] = 1.0 if vctrl > settings[VHI] else 0.0
    out[OUT_VLO] = 1.0 if vctrl < settings[VLO] else 0.0
    out[OUT_ERROR] = error
    out[OUT_VCTRL] = vctrl

    state[EDGE] -= t_ref
    state[COUNT] += 1
    return True


@njit(cache=True)
def same_pattern(first, latest):
    # Only a period with exactly one fb edge repeats.
    if first[OUT_COUNT] != 1 or latest[OUT_COUNT] != 1:
        return False
    if abs(first[OUT_FB] - latest[OUT_FB]) > FB_MATCH:
        return False
    return (first[OUT_EARLY] == latest[OUT_EARLY] and first[OUT_OUTW] == latest[OUT_OUTW]
            and first[OUT_VHI] == latest[OUT_VHI] and first[OUT_VLO] == latest[OUT_VLO])


@njit(cache=True)
def copy(source, target):
    # Element by element, because slice assignment costs seconds of compile time.
    for index in range(source.size):
        target[index] = source[index]


@njit(cache=True)
def run(state, controls, settings, pump_scale, curves, temps, grid, pfd_error, pfd_charge, capture_error,
        capture_shift_t, profile, max_cycles, out):
    trial = np.empty(state.size)
    first = np.empty(out.size)
    latest = np.empty(out.size)
    consumed = 0
    while consumed < max_cycles:
        copy(state, trial)
        if not cycle(trial, controls, settings, pump_scale, curves, temps, grid, pfd_error, pfd_charge,
                     capture_error, capture_shift_t, profile, latest):
            return -1
        if consumed == 0:
            copy(latest, first)
        elif not same_pattern(first, latest):
            break
        copy(trial, state)
        copy(latest, out)
        consumed += 1
    return consumed


# LOOP

def charge_zero(pfd_error, pfd_charge):
    """Input error at which the charge curve crosses zero (the crossing nearest zero error)."""
    roots = []
    for index in range(len(pfd_error) - 1):
        q0, q1 = pfd_charge[index], pfd_charge[index + 1]
        if q0 <= 0 < q1 or q0 >= 0 > q1:
            e0, e1 = pfd_error[index], pfd_error[index + 1]
            roots.append(e0 - q0 * (e1 - e0) / (q1 - q0))
    if not roots:
        raise ParamsError("pfd_charge: no zero crossing")
    return min(roots, key=abs)


class Loop:
    """The loop at one corner. The ring starts free-running at a phase drawn from seed."""

    def __init__(self, params, temp_c=None, vctrl=None, seed=0):
        self.params = params
        self.seed = seed
        self.temps = np.asarray(params.band_temps_c, dtype=float)
        self.grid = np.asarray(params.band_vctrl, dtype=float)
        self.pfd_error = np.asarray(params.pfd_error, dtype=float)
        self.pfd_charge = np.asarray(params.pfd_charge, dtype=float)
        self.icp_a = np.asarray(params.icp_a, dtype=float)
        if self.icp_a[ICP_NOMINAL] <= 0:
            raise ParamsError("icp_a: the nominal pump current must be positive")

        # Without a measured capture curve the share is the same at every error.
        if params.capture_error_t:
            self.capture_error = np.asarray(params.capture_error_t, dtype=float)
            self.capture_shift = np.asarray(params.capture_shift_t, dtype=float)
        else:
            self.capture_error = np.array([-1.0, 1.0])
            self.capture_shift = (1 - params.capture) * self.capture_error

        # The curve is moved so that its zero falls at pin_offset_s on the ring node.
        shift = params.pin_offset_s - charge_zero(self.pfd_error, self.pfd_charge)

        self.settings = np.array([
            params.t_ref, params.vdd, params.c_loop, params.leak_a, params.capture, params.sel_rise_t,
            params.sel_fall_t, params.outw_window_s, shift, params.fb_delay_s, params.vhi_v, params.vlo_v,
            VCTRL_REACH * (self.grid[-1] - self.grid[0]), self.icp_a[ICP_NOMINAL], params.handover_s,
            params.outw_centre_s, params.gate_open_s])
        self.temperature_range = temperature_range(params)
        self.prepared = {}

        self.state = np.zeros(STATE_SIZE)
        self.state[EDGE] = np.random.default_rng(seed).uniform(0, params.t_ref)
        self.state[VCTRL] = params.vdd / 2 if vctrl is None else float(vctrl)
        temp_c = params.temp_c if temp_c is None else float(temp_c)
        check_temperature(params, temp_c)
        self.profile = np.array([temp_c, 0.0, 0.0])

    @property
    def cycles(self):
        return int(self.state[COUNT])

    @property
    def vctrl(self):
        return float(self.state[VCTRL])

    @property
    def temp_c(self):
        return float(self.profile[0] + self.profile[1] * (self.state[COUNT] - self.profile[2]) * self.params.t_ref)

    def set_temperature(self, temp_c, rate_c_per_s=0.0):
        check_temperature(self.params, temp_c)
        self.profile = np.array([float(temp_c), float(rate_c_per_s), self.state[COUNT]])

    def save(self):
        return self.state.copy(), self.profile.copy()

    def restore(self, saved):
        state, profile = saved
        self.state = state.copy()
        self.profile = profile.copy()

    def step(self, controls):
        return self.advance(controls, 1)[1]

    def launch(self, controls):
        """restart, the counter's hold cycle and the launch, with the pump off, as the sequencer runs
        them. Returns the launch cycle, which has no injection."""
        settings = replace(controls, en=False, restart=False)
        self.step(replace(settings, restart=True))
        self.step(settings)
        return self.step(settings)

    def advance(self, controls, max_cycles):
        """Cycles consumed and the last of them, whose flags and fb edges stand for all of them."""
        if max_cycles < 1:
            raise ValueError("advance needs at least one cycle")
        max_cycles = min(int(max_cycles), self.cycles_in_range())
        inputs, pump_scale, curves, (capture_error, capture_shift) = self.prepare(controls)
        out = np.zeros(OUT_SIZE)
        consumed = run(self.state, inputs, self.settings, pump_scale, curves, self.temps, self.grid,
                       self.pfd_error, self.pfd_charge, capture_error, capture_shift, self.profile,
                       max_cycles, out)
        if consumed < 0:
            raise ValueError(f"more than {MAX_FB} fb edges in one reference period: ring period too short for N")
        count = int(out[OUT_COUNT])
        return consumed, Cycle(
            fb_times=tuple(float(time) for time in out[OUT_FB:OUT_FB + count]),
            early=bool(out[OUT_EARLY]), outw=bool(out[OUT_OUTW]), vhi=bool(out[OUT_VHI]),
            vlo=bool(out[OUT_VLO]), error_s=float(out[OUT_ERROR]), vctrl=float(out[OUT_VCTRL]))

    def prepare(self, controls):
        key = (controls.pd, controls.preset, controls.en, controls.inj_en, controls.restart, controls.nsel,
               controls.icp, controls.coarse, controls.trim)
        if key not in self.prepared:
            if controls.nsel not in range(4):
                raise ValueError(f"nsel {controls.nsel} outside 0 to 3")
            if controls.icp not in range(4):
                raise ValueError(f"icp {controls.icp} outside 0 to 3")
            inputs = np.array([controls.pd, controls.preset, controls.en, controls.inj_en, controls.restart,
                               DIVIDE[controls.nsel]], dtype=np.int64)
            pump_scale = self.icp_a[controls.icp] / self.icp_a[ICP_NOMINAL]
            self.prepared[key] = (inputs, pump_scale, band_curves(self.params, controls.coarse, controls.trim),
                                  self.capture_curve(DIVIDE[controls.nsel]))
        return self.prepared[key]

    def capture_curve(self, divide):
        """Capture curve measured at this N, or the corner's own curve where none was."""
        curve = self.params.capture_curves.get(str(divide))
        if curve is None:
            return self.capture_error, self.capture_shift
        return np.asarray(curve[0], dtype=float), np.asarray(curve[1], dtype=float)

    def cycles_in_range(self):
        """Cycles left before a temperature ramp leaves the band curves."""
        temp_c = self.temp_c
        low, high = self.temperature_range
        if not low - TEMP_TOLERANCE <= temp_c <= high + TEMP_TOLERANCE:
            check_temperature(self.params, temp_c)
        rate = self.profile[1] * self.params.t_ref
        if rate == 0 or not math.isfinite(low):
            return 2**62
        bound = high + TEMP_TOLERANCE if rate > 0 else low - TEMP_TOLERANCE
        return int((bound - temp_c) / rate) + 1


# RESPONSE COMPARISON

class ResponseError(ValueError):
    pass


def settled_response(errors, settled=None, count=RESPONSE_INJECTIONS):
    """Normalised response (e(k) - e_settled)/(e(0) - e_settled) over the first count injections.

    Without settled, e_settled is the mean of the last SETTLED_INJECTIONS errors, which must come after
    the first count."""
    errors = np.asarray(errors, dtype=float)
    needed = count if settled is not None else count + SETTLED_INJECTIONS
    if errors.ndim != 1 or errors.size < needed:
        raise ResponseError(f"{errors.size} injections, at least {needed} needed")
    if not np.all(np.isfinite(errors)):
        raise ResponseError("an injection error is missing (nan)")
    if settled is None:
        settled = float(np.mean(errors[-SETTLED_INJECTIONS:]))
    step = errors[0] - settled
    if abs(step) < MIN_STEP:
        raise ResponseError(f"start error {errors[0] * 1e12:.3f} ps is within {MIN_STEP * 1e12:g} ps "
                            f"of the settled {settled * 1e12:.3f} ps")
    return (errors[:count] - settled) / step


def model_error_pct(transistor, model, transistor_settled=None, model_settled=None):
    """Largest difference of the two normalised responses, in percent of the start step."""
    difference = settled_response(transistor, transistor_settled) - settled_response(model, model_settled)
    return float(100 * np.max(np.abs(difference)))
