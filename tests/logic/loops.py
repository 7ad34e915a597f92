import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# The simulator's Python puts benches/ first, whose model.py would hide the model package.
ROOT = str(Path(__file__).resolve().parents[2])
sys.path[:] = [ROOT] + [entry for entry in sys.path if entry != ROOT]

import cocotb  # noqa: E402
import numpy as np  # noqa: E402

from model import cosim, ring  # noqa: E402
from model.loop import Controls, Cycle, Loop  # noqa: E402

T_REF = 4e-9
FB_DELAY = 100e-12
SEARCH_CODE = 40                         # code at which the free-running fb period equals T_REF
SEARCH_SLOPE = 0.01                      # relative fb period change a code


@dataclass
class Decay:
    start_s: float = 300e-12
    factor: float = 0.9
    window_s: float = 30e-12


class DecayLoop:
    """A loop whose injected error falls by a fixed factor every injection, for known-answer checks."""

    decay = Decay()

    def __init__(self, params=None, temp_c=None, vctrl=None, seed=0):
        self.phase = 0.0
        self.injections = 0

    def save(self):
        return self.phase, self.injections

    def restore(self, saved):
        self.phase, self.injections = saved

    def set_temperature(self, temp_c, rate_c_per_s=0.0):
        pass

    def step(self, controls):
        decay = self.decay
        if controls.en and controls.inj_en and not controls.restart and not controls.preset:
            error = decay.start_s * decay.factor ** self.injections
            self.injections += 1
            return Cycle(fb_times=(FB_DELAY,), early=False, outw=abs(error) > decay.window_s, vhi=False, vlo=False,
                         error_s=error, vctrl=0.35)
        self.injections = 0
        spacing = T_REF * (1 + SEARCH_SLOPE * (controls.coarse - SEARCH_CODE))
        times = []
        while self.phase < T_REF:
            times.append(self.phase)
            self.phase += spacing
        self.phase -= T_REF
        return Cycle(fb_times=tuple(times), early=False, outw=False, vhi=False, vlo=False, error_s=math.nan,
                     vctrl=0.35)

    def advance(self, controls, max_cycles):
        return 1, self.step(controls)


class DriftLoop(DecayLoop):
    """A decaying loop whose control voltage follows temperature and trim, for comparing the two paths."""

    decay = Decay(start_s=100e-12, factor=0.7)
    vctrl_mid = 0.35
    per_degree = 2e-3                    # V a degree C
    per_trim = 10e-3                     # V a trim step
    vhi = 0.42
    vlo = 0.28

    def __init__(self, params=None, temp_c=None, vctrl=None, seed=0):
        super().__init__()
        self.count = 0
        self.profile = (0.0 if temp_c is None else temp_c, 0.0, 0)
        self.reference = self.profile[0]

    def temp_c(self):
        temp, rate, start = self.profile
        return temp + rate * (self.count - start) * T_REF

    def save(self):
        return self.phase, self.injections, self.count, self.profile

    def restore(self, saved):
        self.phase, self.injections, self.count, self.profile = saved

    def set_temperature(self, temp_c, rate_c_per_s=0.0):
        self.profile = (temp_c, rate_c_per_s, self.count)

    def step(self, controls):
        cycle = super().step(controls)
        self.count += 1
        if math.isnan(cycle.error_s):
            return cycle
        vctrl = (self.vctrl_mid + self.per_degree * (self.temp_c() - self.reference)
                 - self.per_trim * (controls.trim - 16))
        return Cycle(fb_times=cycle.fb_times, early=cycle.early, outw=cycle.outw, vhi=vctrl > self.vhi,
                     vlo=vctrl < self.vlo, error_s=cycle.error_s, vctrl=vctrl)

    def advance(self, controls, max_cycles):
        first = self.step(controls)
        count = 1
        while count < max_cycles:
            saved = self.save()
            latest = self.step(controls)
            if (len(latest.fb_times) != 1 or len(first.fb_times) != 1
                    or abs(latest.fb_times[0] - first.fb_times[0]) > 5e-12
                    or (latest.early, latest.outw, latest.vhi, latest.vlo)
                    != (first.early, first.outw, first.vhi, first.vlo)):
                self.restore(saved)
                break
            count += 1
        return count, first


class LateRingLoop(Loop):
    """The model loop whose ring runs slow of the target by a fixed share from the first injection on,
    at whatever code the band search left, as if the search had ended on the slow side."""

    slow = 1.02

    def __init__(self, params, temp_c=None, vctrl=None, seed=0):
        super().__init__(params, temp_c=temp_c, vctrl=vctrl, seed=seed)
        self.slow_params = None

    def prepare(self, controls):
        # The cache key holds inj_en, so the slowed curves never mix with the search's.
        if not controls.inj_en:
            return super().prepare(controls)
        if self.slow_params is None:
            target = self.params.t_ref / cosim.DIVIDE[controls.nsel]
            period = ring.period(self.params, controls.coarse, controls.trim, self.params.vdd / 2, self.temp_c)
            scale = self.slow * target / period
            self.slow_params = replace(self.params,
                                       band_period=(np.asarray(self.params.band_period) * scale).tolist())
        searched = self.params
        self.params = self.slow_params
        try:
            return super().prepare(controls)
        finally:
            self.params = searched


def injections_to_window(decay):
    """Injections until the error is inside the window, counted from the first."""
    return math.ceil(math.log(decay.window_s / decay.start_s) / math.log(decay.factor))


# COCOTB CASES

@cocotb.test()
async def decay_lock(dut):
    for factor in cosim.job()["factors"]:
        DecayLoop.decay = Decay(factor=factor)
        run = cosim.Cosim(dut, DecayLoop(), Controls, fast=False).start()
        await cosim.reset_release(dut, 1)
        lock_ps = await cosim.wait_lock(dut, run)
        first = next((period for period, controls in run.changes if cosim.injecting(controls)), None)
        locked_at = run.period
        await run.close()
        cosim.record("decay", factor=factor, first_injection=first, lock_period=locked_at,
                     expected_window=injections_to_window(DecayLoop.decay), locked=lock_ps is not None)


@cocotb.test()
async def ramp_both_paths(dut):
    settings = cosim.job()
    for fast in (True, False):
        record = await cosim.ramp_run(dut, {**settings, "fast": fast, "loop": "loops:DriftLoop"}, None)
        cosim.record("ramp", fast=fast, **record)
