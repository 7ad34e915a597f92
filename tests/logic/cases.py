import math
import sys
from dataclasses import replace
from pathlib import Path

# The simulator's Python puts benches/ first, whose model.py would hide the model package.
ROOT = str(Path(__file__).resolve().parents[2])
sys.path[:] = [ROOT] + [entry for entry in sys.path if entry != ROOT]

import numpy as np  # noqa: E402

import cocotb  # noqa: E402
from cocotb.triggers import First, RisingEdge, Timer  # noqa: E402

from model import cosim, ring  # noqa: E402
from model.cosim import (DIVIDE, GATE, LOCK_LIMIT, periods, read_register, record, resolved,  # noqa: E402
                         write_register)

CTRL, STATUS, LOL, COARSE, TRIM, ICP, LOCKCNT = range(7)
CTRL_RESET = 0x07
BAND_OVERRIDE = 0x08
STATE_RESET, STATE_LOCKED, STATE_CAL_FAIL = 0, 4, 5
CAL_FAIL_BIT, BAD_NSEL_BIT, REF_LOST_BIT = 4, 6, 7
OUTPUTS = ("reg_rdata", "pd", "preset", "en", "inj_en", "restart", "nsel_core", "icp", "coarse", "trim", "lock", "lol")
LOSS_FORCED = 6                          # periods of forced outw, over the four that drop lock
LOSS_DELAY = 4                           # periods for the flag synchroniser and the loss counter
FAIL_WAIT = 1500                         # periods for the search and ACQUIRE timeout to end in CAL_FAIL
FB_JITTER = 5e-12                        # rms jitter put on every fb edge in the sweep
SWEEP_PERIODS = 400


class CaseFailure(AssertionError):
    pass


def expect(condition, message):
    if not condition:
        raise CaseFailure(message)


def setup():
    settings = cosim.job()
    return settings, cosim.load_params(settings["params"])


def scaled(params, factor):
    """The parameter set with every band period multiplied by factor."""
    return replace(params, band_period=(np.asarray(params.band_period) * factor).tolist())


def status_state(status):
    return (status >> 1) & 0x7


async def locked(dut, settings, params, nsel=1, fast=True):
    """A loop locked from reset at nsel, with its co-simulation running."""
    run = await cosim.aligned(dut, settings, params, fast=fast)
    await cosim.reset_release(dut, nsel)
    lock_ps = await cosim.wait_lock(dut, run)
    if lock_ps is None:
        await run.close()
        raise CaseFailure(f"no lock within {LOCK_LIMIT} periods of reset at N = {DIVIDE[nsel]}")
    return run


async def held(dut, run, count, lol=0):
    """Run count periods and fail if lock falls or LOL moves from its level meanwhile."""
    falls = resolved(dut.lock_falls)
    await periods(count)
    run.check()
    expect(resolved(dut.lock_falls) == falls, f"lock fell {resolved(dut.lock_falls) - falls} times")
    expect(resolved(dut.lol) == lol, f"LOL at {resolved(dut.lol)} while locked")


# LOCK AT EVERY N

async def lock_case(dut, nsel):
    settings, params = setup()
    figures, run = await cosim.lock_run(dut, settings, params, nsel)
    record(f"lock_n{DIVIDE[nsel]}", **figures)
    expect(figures["lock_time_us"] is not None, f"no lock within {LOCK_LIMIT} periods")
    expect(figures["held"], "lock did not hold for two gates")
    expect(figures["cycles_per_ref"] == DIVIDE[nsel],
           f"{figures['cycles_per_ref']:g} fabric cycles per reference period in lock")
    expect(run.clamped == 0 and run.overlaps == 0, "harness could not place every fb edge")


@cocotb.test()
async def lock_n12(dut):
    await lock_case(dut, 0)


@cocotb.test()
async def lock_n16(dut):
    await lock_case(dut, 1)


@cocotb.test()
async def lock_n20(dut):
    await lock_case(dut, 2)


# CALIBRATION THAT CANNOT SUCCEED

async def unreachable(dut, name, params, nsel):
    settings, _ = setup()
    run = await cosim.aligned(dut, settings, params)
    try:
        rises = resolved(dut.lock_rises)
        await cosim.reset_release(dut, nsel)
        await periods(FAIL_WAIT)
        run.check()
        status = await read_register(dut, STATUS)
        flagged = bool(status >> CAL_FAIL_BIT & 1)
        never = resolved(dut.lock_rises) == rises
        record(name, cal_fail=int(flagged and never), status=status, coarse=resolved(dut.coarse))
        expect(flagged, f"cal_fail not raised (STATUS {status:#04x}, coarse {resolved(dut.coarse)})")
        expect(status_state(status) == STATE_CAL_FAIL, f"state {status_state(status)}, not CAL_FAIL")
        expect(never, "lock rose with an unreachable target")
    finally:
        await run.close()


@cocotb.test()
async def cal_fail_too_fast(dut):
    """Every code is slower than 5 GHz at the preset vctrl."""
    _, params = setup()
    target = params.t_ref / DIVIDE[2]
    fastest = np.min(params.band_period) * min(params.trim_ratio)
    await unreachable(dut, "cal_fail_too_fast", scaled(params, 1.3 * target / fastest), 2)


@cocotb.test()
async def cal_fail_too_slow(dut):
    """Every code is faster than 3 GHz at the preset vctrl."""
    _, params = setup()
    target = params.t_ref / DIVIDE[0]
    slowest = np.max(params.band_period) * max(params.trim_ratio)
    await unreachable(dut, "cal_fail_too_slow", scaled(params, 0.75 * target / slowest), 0)


# REFERENCE STOPPED

async def reference_stop(dut, name, level):
    settings, params = setup()
    run = await locked(dut, settings, params)
    try:
        await periods(2 * GATE)
        dut.ref_level.value = level
        dut.ref_run.value = 0
        await Timer(40, unit="ns")
        flags = {signal: resolved(getattr(dut, signal)) for signal in ("ref_lost", "lock", "inj_en", "en", "lol")}
        expect(flags["ref_lost"] == 1, "the harness did not raise ref_lost")
        expect(flags["lock"] == 0 and flags["inj_en"] == 0 and flags["en"] == 0,
               f"with no clock: lock {flags['lock']}, inj_en {flags['inj_en']}, en {flags['en']}")
        expect(flags["lol"] == 1, "LOL not set with no clock")

        dut.ref_run.value = 1
        relock = await cosim.wait_lock(dut, run)
        record(name, relock_us=None if relock is None else relock / 1e6, **flags)
        expect(relock is not None, f"no relock within {LOCK_LIMIT} periods of the reference's return")
        status = await read_register(dut, STATUS)
        expect(not status >> REF_LOST_BIT & 1, "STATUS still shows ref_lost after the return")
        expect(resolved(dut.lol) == 1, "LOL cleared without a write")
    finally:
        await run.close()


@cocotb.test()
async def reference_stopped_high(dut):
    await reference_stop(dut, "reference_stopped_high", 1)


@cocotb.test()
async def reference_stopped_low(dut):
    await reference_stop(dut, "reference_stopped_low", 0)


# FB DELAY SWEEP

@cocotb.test()
async def fb_delay_sweep(dut):
    """fb moved from near the reference edge to a quarter period after it, with jitter on every edge."""
    settings, params = setup()
    run = await locked(dut, settings, params, fast=False)
    rng = np.random.default_rng(1)
    delays = sorted({20e-12, 0.5 * params.fb_delay_s, params.fb_delay_s, 2 * params.fb_delay_s,
                     3 * params.fb_delay_s, 0.5e-9, 1e-9})
    try:
        for delay in delays:
            run.fb_shift = lambda delay=delay: delay - params.fb_delay_s + FB_JITTER * rng.standard_normal()
            await held(dut, run, SWEEP_PERIODS)
        record("fb_delay_sweep", delays_ps=[delay * 1e12 for delay in delays], clamped=run.clamped)
        expect(run.overlaps == 0, "harness fb pulses overlapped")
    finally:
        await run.close()


# INVALID NSEL

@cocotb.test()
async def invalid_nsel(dut):
    settings, params = setup()
    run = await cosim.aligned(dut, settings, params)
    try:
        await cosim.reset_release(dut, 3)
        await periods(300)
        run.check()
        unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
        expect(not unknown, f"unknown outputs with nsel 3: {', '.join(unknown)}")
        status = await read_register(dut, STATUS)
        expect(status >> BAD_NSEL_BIT & 1, f"bad_nsel not set (STATUS {status:#04x})")
        expect(status_state(status) == STATE_RESET, f"state {status_state(status)} with nsel 3")
        expect(resolved(dut.pd) == 1 and resolved(dut.en) == 0 and resolved(dut.inj_en) == 0
               and resolved(dut.lock) == 0, "nsel 3 did not hold the loop in reset")

        dut.nsel.value = 1
        lock_ps = await cosim.wait_lock(dut, run)
        record("invalid_nsel", status=status, relock_us=None if lock_ps is None else lock_ps / 1e6)
        expect(lock_ps is not None, "no lock after nsel became valid")
        status = await read_register(dut, STATUS)
        expect(not status >> BAD_NSEL_BIT & 1, "bad_nsel still set with a valid nsel")
    finally:
        await run.close()


# LOSS OF LOCK AND RELOCK

async def force_loss(dut):
    dut.outw_force.value = 1
    await periods(LOSS_FORCED)
    dut.outw_force.value = 0
    await periods(LOSS_DELAY)


@cocotb.test()
async def relock_after_loss(dut):
    settings, params = setup()
    run = await locked(dut, settings, params)
    try:
        await periods(2 * GATE)
        falls = resolved(dut.lock_falls)
        await force_loss(dut)
        expect(resolved(dut.lock_falls) == falls + 1, "forced outw did not drop lock")
        expect(resolved(dut.lol) == 1, "LOL not set by the loss")
        relock = await cosim.wait_lock(dut, run)
        record("relock_after_loss", relock_us=None if relock is None else relock / 1e6)
        expect(relock is not None, f"no relock within {LOCK_LIMIT} periods")
        await held(dut, run, 2 * GATE, lol=1)
    finally:
        await run.close()


# REGISTERS

@cocotb.test()
async def register_access(dut):
    settings, params = setup()
    run = await locked(dut, settings, params)
    problems = []

    async def check(address, expected, what):
        value = await read_register(dut, address)
        if value != expected:
            problems.append(f"{what}: read {value:#04x}, expected {expected:#04x}")
        return value

    try:
        await periods(2 * GATE)
        coarse, trim = resolved(dut.coarse), cosim.trim_code(resolved(dut.trim))

        # RESET VALUES
        await check(CTRL, CTRL_RESET, "CTRL after reset")
        await check(ICP, 2, "ICP after reset")
        await check(LOCKCNT, 32, "LOCKCNT after reset")
        await check(COARSE, coarse, "COARSE")
        await check(TRIM, trim, "TRIM")
        await check(LOL, 0, "LOL before any loss")
        await check(7, 0, "unused address 7")
        status = await read_register(dut, STATUS)
        if status & 1 != 1 or status_state(status) != STATE_LOCKED:
            problems.append(f"STATUS {status:#04x} in lock")

        # READ AND WRITE FIELDS
        for address, value, restore, what in ((ICP, 3, 2, "ICP"), (LOCKCNT, 40, 32, "LOCKCNT")):
            await write_register(dut, address, value)
            await check(address, value, what)
            await write_register(dut, address, restore)
        if resolved(dut.icp) != 2:
            problems.append(f"icp output {resolved(dut.icp)} after ICP was restored")

        # READ-ONLY FIELDS
        await write_register(dut, STATUS, ~status & 0xFF)
        await check(STATUS, status, "STATUS after a write")
        await write_register(dut, COARSE, coarse ^ 1)
        await check(COARSE, coarse, "COARSE written without band_override")

        # BAND OVERRIDE
        await write_register(dut, CTRL, CTRL_RESET | BAND_OVERRIDE)
        await check(CTRL, CTRL_RESET | BAND_OVERRIDE, "CTRL with band_override")
        await write_register(dut, COARSE, coarse)
        await check(COARSE, coarse, "COARSE under band_override")
        moved = trim + 1 if trim < 32 else trim - 1
        await write_register(dut, TRIM, moved)
        await check(TRIM, moved, "TRIM under band_override")
        await periods(2)
        if cosim.trim_code(resolved(dut.trim)) != moved:
            problems.append(f"trim lines sum to {cosim.trim_code(resolved(dut.trim))} after TRIM {moved}")
        await write_register(dut, TRIM, trim)
        await write_register(dut, CTRL, CTRL_RESET)
        await check(CTRL, CTRL_RESET, "CTRL restored")

        # LOSS OF LOCK FLAG
        await force_loss(dut)
        await check(LOL, 1, "LOL after a loss")
        await write_register(dut, LOL, 0)
        await check(LOL, 1, "LOL after writing zero")
        await write_register(dut, LOL, 1)
        await check(LOL, 0, "LOL after writing one")
        if resolved(dut.lol) != 0:
            problems.append("lol output still set after the clear")
        run.check()
        record("register_access", problems=problems)
        expect(not problems, "; ".join(problems))
    finally:
        await run.close()


# LATE RING AFTER THE SEARCH

@cocotb.test()
async def late_ring_start(dut):
    """The ring runs 2 % slower than the target from the search's code at N = 20, so no reference edge
    falls inside sel until the pump has pulled it back; lock must come only after capture."""
    settings, params = setup()
    nsel = 2
    run = await cosim.aligned(dut, {**settings, "loop": "loops:LateRingLoop"}, params, fast=False)
    try:
        since = run.period
        await cosim.reset_release(dut, nsel)
        lock_ps = await cosim.wait_lock(dut, run)
        locked_at = run.period
        expect(lock_ps is not None, f"no lock within {LOCK_LIMIT} periods at N = {DIVIDE[nsel]}")

        # Captured from the first injection after which every error stays within the window.
        start = next(period for period, controls in run.changes if period >= since and cosim.injecting(controls))
        window = params.t_ref / DIVIDE[nsel] / 8
        injected = [(period, error) for period, _, error, _ in run.trace
                    if start <= period < locked_at and math.isfinite(error)]
        outside = [period for period, error in injected if abs(error - params.pin_offset_s) > window]
        captured = max(outside) + 1 if outside else start
        drift = max(abs(error) for _, error in injected)
        record("late_ring_start", first_injection=start, captured=captured, lock_period=locked_at,
               outside=len(outside), drift_ps=drift * 1e12, slips=cosim.slips(run, DIVIDE[nsel], since, locked_at))
        expect(len(outside) >= 4, f"only {len(outside)} injections outside the window, the ring was not late enough")
        expect(locked_at - captured >= GATE,
               f"lock {locked_at - captured} periods after capture, under the {GATE}-period quiet run")
        await held(dut, run, 2 * GATE)
    finally:
        await run.close()


# START NEAR TWICE THE PERIOD

@cocotb.test()
async def harmonic_start(dut):
    """The mid code runs at about half the frequency, so a harmonic lock is within reach."""
    settings, params = setup()
    nsel, divide = 1, DIVIDE[1]
    preset = params.vdd / 2
    params = scaled(params, 2 * params.t_ref / (divide * ring.period(params, 32, params.trim_mid, preset)))
    errors = [abs(divide * ring.period(params, code, params.trim_mid, preset) - params.t_ref) for code in range(64)]
    best = int(np.argmin(errors))

    run = await cosim.aligned(dut, settings, params)
    try:
        since = run.period
        await cosim.reset_release(dut, nsel)
        rise = RisingEdge(dut.lock)
        fired = await First(rise, Timer(LOCK_LIMIT * cosim.T_REF_PS, unit="ps"))
        run.check()
        lock_cycles = divide * run.fb_over(GATE) / GATE if fired is rise else math.nan
        trials, final = cosim.search_record(run, since)
        record("harmonic_start", best=best, final=final, trials=trials, cycles_per_ref=lock_cycles)
        expect(fired is rise, f"no lock within {LOCK_LIMIT} periods (search ended at {final}, best {best})")
        expect(final is not None and abs(final - best) <= 1, f"search ended at {final}, best band {best}")
        expect(lock_cycles == divide, f"lock flagged with {lock_cycles:g} fabric cycles per reference period")
        await held(dut, run, 2 * GATE)
    finally:
        await run.close()
