import math

import numpy as np

from .params import ParamsError

PROGRESS_STEPS = 512            # a slewing unit's progress is held to this grid, to bound the model's band cache


class Slew:
    """One slewed trim move: the unit's gate follows the drive, and the ring follows the gate.

    The progress of a move is the share of the unit's full period change that the ring sees, measured
    on one unit (trim_gate_v, trim_gate_ratio) and one drive (slew_time_s, slew_gate_v). Every unit is
    equal, so the same progress serves every move. A unit turned off sees the drive's rising wave
    mirrored, because the drive is a linear RC."""

    def __init__(self, params):
        self.t_ref = params.t_ref
        time = np.asarray(params.slew_time_s, dtype=float)
        gate = np.asarray(params.slew_gate_v, dtype=float)
        levels = np.asarray(params.trim_gate_v, dtype=float)
        ratio = np.asarray(params.trim_gate_ratio, dtype=float)
        if time.ndim != 1 or time.size < 2 or time.shape != gate.shape or np.any(np.diff(time) <= 0):
            raise ParamsError("slew_time_s and slew_gate_v: one gate voltage a time, times ascending")
        if levels.ndim != 1 or levels.size < 2 or levels.shape != ratio.shape or np.any(np.diff(levels) <= 0):
            raise ParamsError("trim_gate_v and trim_gate_ratio: one ratio a gate voltage, voltages ascending")
        change = ratio[-1] - ratio[0]
        if change == 0:
            raise ParamsError("trim_gate_ratio: the unit does not move the period")
        start, end = gate[0], gate[-1]
        if end <= start:
            raise ParamsError("slew_gate_v: the gate must rise after the line steps up")

        self.periods = time / self.t_ref
        self.up = (np.interp(gate, levels, ratio) - ratio[0]) / change
        self.down = 1 - (np.interp(end - (gate - start), levels, ratio) - ratio[0]) / change
        self.length = int(math.ceil(self.periods[-1] - 1e-6))

    def progress(self, elapsed, rising):
        """Share of the move that the ring sees elapsed reference periods after the line changed."""
        table = self.up if rising else self.down
        share = float(np.interp(elapsed, self.periods, table))
        return round(share * PROGRESS_STEPS) / PROGRESS_STEPS

    def span(self, low=0.1, high=0.9):
        """Reference periods from low to high of the move, the slower of the two directions."""
        spans = []
        for table in (self.up, self.down):
            spans.append(np.interp(high, table, self.periods) - np.interp(low, table, self.periods))
        return max(spans)

    def largest_step(self):
        """Largest share of the move in one reference period."""
        grid = np.arange(0, self.periods[-1] + 1)
        return max(float(np.max(np.diff(np.interp(grid, self.periods, table)))) for table in (self.up, self.down))


class Move:
    """A move in progress, from the trim the ring sees now to a new code."""

    def __init__(self, slew, start_period, old_trim, new_code):
        self.slew = slew
        self.start_period = start_period
        self.old = float(old_trim)
        self.new = int(new_code)

    def trim(self, period):
        share = self.slew.progress(period - self.start_period, self.new > self.old)
        return self.old + (self.new - self.old) * share

    def done(self, period):
        return period - self.start_period >= self.slew.length


# WORST MOVE

SETTLE_PERIODS = 3000           # reference periods to settle at the old code before a move
AFTER_PERIODS = 400             # reference periods watched after the drive has finished


def lock_vctrl(params, coarse, trim, temp_c, divide=16):
    """vctrl at which N ring periods fill one reference period, or None outside the band's vctrl grid."""
    from scipy.optimize import brentq

    from .ring import period

    def miss(vctrl):
        return divide * period(params, coarse, trim, vctrl, temp_c) - params.t_ref

    low, high = params.band_vctrl[0], params.band_vctrl[-1]
    if miss(low) * miss(high) > 0:
        return None
    return brentq(miss, low, high, xtol=1e-7)


def move_error(params, slew, coarse, old, new, temp_c, divide=16, nsel=1, icp=2):
    """Largest change of the injected-cycle error while one slewed move reaches the ring, s.

    The loop settles at the old code from its lock voltage first, so the error before the move is
    the loop's own static error."""
    from dataclasses import replace

    from .loop import Controls, Loop

    vctrl = lock_vctrl(params, coarse, old, temp_c, divide)
    if vctrl is None:
        return None
    loop = Loop(params, temp_c=temp_c, vctrl=vctrl)
    fixed = dict(pd=False, preset=False, inj_en=True, nsel=nsel, icp=icp, coarse=coarse, trim_fast=False)
    held = Controls(en=True, restart=False, trim=old, **fixed)
    loop.launch(held)
    for _ in range(SETTLE_PERIODS):
        baseline = loop.step(held).error_s

    move = Move(slew, 0, old, new)
    worst = 0.0
    for elapsed in range(slew.length + AFTER_PERIODS):
        trim = new if move.done(elapsed) else move.trim(elapsed)
        error = loop.step(replace(held, trim=trim)).error_s
        if not math.isfinite(error):
            raise ValueError(f"no injection {elapsed} periods into the move from {old} to {new}")
        worst = max(worst, abs(error - baseline))
    return worst


def worst_move(params, slew, coarse, temps_c, divide=16):
    """Largest injected-cycle error change over the moves next to mid and at both ends of the trim, at each temperature.

    Returns the worst error in s and a list of (temperature, old, new, error or None) for every move tried;
    None marks a move whose old code has no lock voltage inside the band table at that temperature."""
    top = int(params.trim_codes[-1])
    mid = int(params.trim_mid)
    moves = [(mid, mid + 1), (mid + 1, mid), (mid, mid - 1), (mid - 1, mid), (top - 1, top), (1, 0)]
    tried = []
    for temp_c in temps_c:
        for old, new in moves:
            tried.append((temp_c, old, new, move_error(params, slew, coarse, old, new, temp_c, divide)))
    errors = [error for *_, error in tried if error is not None]
    if not errors:
        raise ValueError("no trim move could be tried: no code locks inside the band table")
    return max(errors), tried
