import importlib
import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import deque
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
for folder in (ROOT / "benches", ROOT / "tests" / "logic"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event as TriggerEvent

from model.params import Params
from model.trim import Move, Slew

T_REF_PS = 4000
SLOTS = 8
TRIM_UNITS = 32
GATE = 32
SETTLE = 64                     # periods stepped one at a time after every control change
MAX_ADVANCE = 1 << 22
LOCK_LIMIT = 2500               # periods from reset release to the lock flag before a case gives up
DIVIDE = {0: 12, 1: 16, 2: 20}
HARNESS = ROOT / "tests" / "logic" / "harness.sv"
FILE_LIST = ROOT / "rtl" / "files.f"
TOP = "onefold_harness"

# Bit fields of the harness's controls vector, least significant first
FIELDS = (("trim", TRIM_UNITS), ("trim_fast", 1), ("coarse", 6), ("icp", 2), ("nsel", 2), ("restart", 1),
          ("inj_en", 1), ("en", 1), ("preset", 1), ("pd", 1))
FLAGS = ("vlo", "vhi", "outw", "early")


class CosimError(Exception):
    pass


def trim_code(lines, units=TRIM_UNITS):
    """The trim code as the count of units on, which the thermometer lines must give from unit 0 up."""
    lines &= (1 << units) - 1
    code = bin(lines).count("1")
    if lines != (1 << code) - 1:
        raise CosimError(f"trim lines {lines:#010x} are not a thermometer code")
    return code


def resolved(handle):
    value = handle.value
    if not value.is_resolvable:
        raise CosimError(f"{handle._name} is {value}")
    return int(value)


def decode(word, kind):
    values = {}
    for name, width in FIELDS:
        values[name] = word & ((1 << width) - 1)
        word >>= width
    values["trim"] = trim_code(values["trim"])
    for name in ("pd", "preset", "en", "inj_en", "restart", "trim_fast"):
        values[name] = bool(values[name])
    return kind(**values)


def loop_classes(spec):
    """Loop class and its Controls class from 'module:Class'."""
    module_name, _, class_name = spec.partition(":")
    module = importlib.import_module(module_name)
    return getattr(module, class_name or "Loop"), getattr(module, "Controls")


def searching(controls):
    return not controls.pd and controls.preset and not controls.en and not controls.inj_en


def injecting(controls):
    return controls.en and controls.inj_en and not controls.restart and not controls.preset


# CO-SIMULATION

class Cosim:
    """Steps the loop model against the RTL in the harness.

    Busy stretches are played one reference period at a time. While lock is up and no control
    has moved for SETTLE periods, the model's fast path finds how long one pattern lasts and
    the harness repeats it by itself."""

    def __init__(self, dut, loop, controls_type, fast=True, fb_shift=None, settle=SETTLE, max_advance=MAX_ADVANCE,
                 slew=None):
        self.dut = dut
        self.slew = slew                   # the trim drive's move, None for moves that land at once
        self.move = None
        self.loop = loop
        self.controls_type = controls_type
        self.fast = fast
        self.fb_shift = fb_shift           # callable giving a shift in seconds for each fb edge
        self.settle = settle
        self.max_advance = max_advance
        self.period = 0                    # model periods consumed
        self.previous = None
        self.quiet = 0
        self.load_level = 0
        self.saved = None
        self.carried = []
        self.last_rise_ps = None           # absolute time of the last fb rise played
        self.runs = deque()                # (fb edges a period, periods), newest last
        self.changes = []                  # (period, controls) at every change of the controls
        self.trace = []                    # (period, fb edges, error_s, vctrl) of stepped periods
        self.tracing = True
        self.trim_moves = []               # (period, old, new) while locked
        self.move_errors = []              # largest error change over the settle periods after each move
        self.move_baseline = math.nan
        self.move_left = 0
        self.last_error = math.nan
        self.due = []
        self.waiters = []
        self.steps = 0
        self.advances = 0
        self.rewinds = 0
        self.clamped = 0
        self.overlaps = 0                  # fb rises placed before the previous pulse fell
        self.last_fall_ps = -T_REF_PS
        self.task = None
        self.stopped = False
        self.written = {}

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        # The task is left to return at its next wake-up, because cancelling it while it waits on
        # First() leaves cocotb with a task that runs on after the cancel.
        self.stopped = True
        self.dut.repeat_left.value = 0
        self.dut.repeating.value = 0

    async def close(self):
        self.stop()
        await periods(2)
        self.check()

    def check(self):
        """Raise what the background task raised."""
        if self.task is not None and self.task.done() and not self.task.cancelled():
            error = self.task.exception()
            if error is not None:
                raise error

    # SCHEDULE

    def call_at(self, period, action):
        if period < self.period:
            raise CosimError(f"period {period} is already played (the model is at {self.period})")
        self.due.append((period, action))
        self.due.sort(key=lambda item: item[0])

    async def reach(self, period):
        event = TriggerEvent()
        self.waiters.append((period, event))
        await event.wait()

    def _room(self):
        marks = [period for period, _ in self.due] + [period for period, _ in self.waiters]
        return max(1, min(marks) - self.period) if marks else self.max_advance

    def _run_due(self):
        while self.due and self.due[0][0] <= self.period:
            self.due.pop(0)[1](self.loop)
        ready = [item for item in self.waiters if item[0] <= self.period]
        for item in ready:
            self.waiters.remove(item)
            item[1].set()

    # HISTORY

    def fb_over(self, periods=GATE):
        """fb edges in the last periods played."""
        total, left = 0, periods
        for count, length in reversed(self.runs):
            take = min(length, left)
            total += count * take
            left -= take
            if left == 0:
                return total
        raise CosimError(f"only {periods - left} periods played, {periods} asked for")

    def _remember(self, count, length):
        self.runs.append((count, length))
        while len(self.runs) > 2 and sum(length for _, length in list(self.runs)[1:]) >= 4 * GATE:
            self.runs.popleft()

    def _forget(self, length):
        count, played = self.runs.pop()
        if played > length:
            self.runs.append((count, played - length))

    # ONE PERIOD

    def _controls(self):
        controls = decode(resolved(self.dut.controls), self.controls_type)
        if controls != self.previous:
            locked = resolved(self.dut.lock) == 1
            if self.previous is not None and controls.trim != self.previous.trim:
                seen = self.move.trim(self.period) if self.move is not None else self.previous.trim
                self.move = None
                if self.slew is not None and not controls.trim_fast:
                    self.move = Move(self.slew, self.period, seen, controls.trim)
                if locked:
                    self.trim_moves.append((self.period, self.previous.trim, controls.trim))
                    # A slewed move takes the first period played after the change as its baseline,
                    # because its ring still runs at the old code there.
                    self.move_baseline = math.nan if self.move is not None else self.last_error
                    self.move_errors.append(0.0)
                    self.move_left = self.settle + (self.slew.length if self.move is not None else 0)
            elif self.previous is not None and controls.trim_fast and not self.previous.trim_fast:
                self.move = None
            self.changes.append((self.period, controls))
            self.previous = controls
            self.quiet = self.settle
        return controls

    def _next(self, controls):
        if self.move is not None:
            if self.move.done(self.period):
                self.move = None
            else:
                controls = replace(controls, trim=self.move.trim(self.period))
        steady = (self.fast and self.quiet == 0 and self.fb_shift is None and self.move_left == 0
                  and self.move is None and not self.carried and resolved(self.dut.lock) == 1)
        room = min(self.max_advance, self._room())
        if steady and room > 1:
            self.saved = self.loop.save()
            count, cycle = self.loop.advance(controls, room)
            if not 1 <= count <= room:
                raise CosimError(f"advance consumed {count} periods of {room}")
            if count > 1 and len(cycle.fb_times) != 1:
                raise CosimError(f"advance repeated a pattern with {len(cycle.fb_times)} fb edges")
            self.advances += 1
            return count, cycle
        self.quiet = max(0, self.quiet - 1)
        self.steps += 1
        return 1, self.loop.step(controls)

    def _edges(self, cycle):
        """fb rising edges of this period in ps after the reference edge."""
        times = [float(time) for time in cycle.fb_times]
        if self.fb_shift is not None:
            times = [time + self.fb_shift() for time in times]
        times = [time * 1e12 for time in times] + self.carried
        self.carried = []
        edges = []
        for time in sorted(times):
            if time >= T_REF_PS:
                self.carried.append(time - T_REF_PS)
                continue
            if time < 0:
                self.clamped += 1
                time = 0
            edges.append(int(round(time)))
        edges = [min(edge, T_REF_PS - 1) for edge in edges]
        if len(edges) > SLOTS:
            raise CosimError(f"{len(edges)} fb edges in one period, the harness holds {SLOTS}")
        return edges

    def _load(self, cycle, count):
        dut = self.dut
        edges = self._edges(cycle)
        start_ps = self.period * T_REF_PS
        rises = ([self.last_rise_ps] if self.last_rise_ps is not None else []) + [start_ps + edge for edge in edges]
        spacing = min(np.diff(rises)) if len(rises) > 1 else T_REF_PS
        width = int(max(1, min(T_REF_PS // 2, 0.3 * spacing)))
        for edge in edges:
            if start_ps + edge < self.last_fall_ps:
                self.overlaps += 1
            self.last_fall_ps = start_ps + edge + width
        if edges:
            self.last_rise_ps = start_ps + (count - 1) * T_REF_PS + edges[-1]
            self.last_fall_ps = self.last_rise_ps + width

        # Only changed fields are written, because every write costs a simulator call.
        pattern = {"fb_rise": sum(edge << (16 * slot) for slot, edge in enumerate(edges)), "fb_count": len(edges),
                   "fb_width": width, "repeat_left": count - 1, "repeating": int(count > 1),
                   "flags": sum(int(bool(getattr(cycle, name))) << bit for bit, name in enumerate(FLAGS))}
        for name, value in pattern.items():
            if self.written.get(name) != value:
                getattr(dut, name).value = value
                self.written[name] = value
        self.load_level ^= 1
        dut.load.value = self.load_level

        self._remember(len(edges), count)
        error = float(cycle.error_s)
        if self.move_left and math.isfinite(error) and not math.isfinite(self.move_baseline):
            self.move_baseline = error
        if self.move_left and math.isfinite(error) and math.isfinite(self.move_baseline):
            self.move_errors[-1] = max(self.move_errors[-1], abs(error - self.move_baseline))
        if math.isfinite(error):
            self.last_error = error
        self.move_left = max(0, self.move_left - count)
        if self.tracing and count == 1:
            self.trace.append((self.period, len(edges), error, float(cycle.vctrl)))
        self.period += count

    def _rewind(self, controls, count, elapsed):
        """Replay the repeated pattern for exactly the periods the harness played."""
        if not 1 <= elapsed <= count:
            raise CosimError(f"harness played {elapsed} periods of a {count}-period pattern")
        if elapsed == count:
            return
        self.loop.restore(self.saved)
        if elapsed > 0:
            again, _ = self.loop.advance(controls, elapsed)
            if again != elapsed:
                raise CosimError(f"model replayed {again} periods, the harness played {elapsed}")
        self._forget(count - elapsed)
        self.period -= count - elapsed
        if self.last_rise_ps is not None:
            self.last_rise_ps -= (count - elapsed) * T_REF_PS
            self.last_fall_ps -= (count - elapsed) * T_REF_PS
        self.rewinds += 1

    async def run(self):
        dut = self.dut
        await dut.tick.value_change
        self.load_level = resolved(dut.load)
        while not self.stopped:
            controls = self._controls()
            self._run_due()
            count, cycle = self._next(controls)
            start = resolved(dut.period)
            self._load(cycle, count)
            if count == 1:
                await dut.tick.value_change
                continue
            wake = dut.wake.value_change
            change = dut.controls.value_change
            fired = await First(wake, change)
            if fired is wake or self.stopped:
                self.written.update(repeat_left=0, repeating=0)
                continue
            dut.repeat_left.value = 0
            dut.repeating.value = 0
            self.written.update(repeat_left=0, repeating=0)
            await dut.tick.value_change
            if self.stopped:
                break
            self._rewind(controls, count, resolved(dut.period) - start)


# BUS AND SEQUENCES

async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await FallingEdge(dut.ref_clk)
    return resolved(dut.reg_rdata)


async def periods(count):
    await Timer(count * T_REF_PS, unit="ps")


def now_ps():
    return get_sim_time("ps")


async def reset_release(dut, nsel, hold=4):
    """Assert reset, then release it at a falling reference edge; returns the release time in ps."""
    dut.reset.value = 1
    dut.nsel.value = nsel
    for _ in range(hold):
        await FallingEdge(dut.ref_clk)
    dut.reset.value = 0
    return now_ps()


async def aligned(dut, settings, params, temp_c=None, fast=None):
    """A co-simulation started at a falling reference edge, so that every run counts its periods alike."""
    await FallingEdge(dut.ref_clk)
    return new_cosim(dut, settings, params, temp_c, fast)


async def wait_lock(dut, cosim, limit=LOCK_LIMIT):
    """Lock time in ps from now, or None when the flag has not risen within limit periods."""
    start = now_ps()
    if resolved(dut.lock) == 1:
        return 0
    timeout = Timer(limit * T_REF_PS, unit="ps")
    rise = RisingEdge(dut.lock)
    fired = await First(rise, timeout)
    cosim.check()
    return now_ps() - start if fired is rise else None


def search_record(cosim, since=0):
    """Trial coarse codes of the last search after period since, and the code it left."""
    trials, final = [], None
    for period, controls in cosim.changes:
        if period < since:
            continue
        if searching(controls):
            if not trials or trials[-1] != controls.coarse:
                trials.append(controls.coarse)
        elif trials and (controls.en or controls.inj_en):
            final = controls.coarse
            break
    return trials, final


def slips(cosim, divide, since=0, until=None):
    """Periods between the first injection and the lock flag with a fb count other than one or an error jump
    of over half a ring period."""
    start = next((period for period, controls in cosim.changes if period >= since and injecting(controls)), None)
    if start is None:
        return None
    ring = T_REF_PS * 1e-12 / divide
    found, last = 0, None
    for period, edges, error, _ in cosim.trace:
        if period < start + 2 or (until is not None and period >= until):
            continue
        if edges != 1:
            found += 1
        if last is not None and math.isfinite(error) and abs(error - last) > ring / 2:
            found += 1
        if math.isfinite(error):
            last = error
    return found


# JOBS

def job():
    path = os.environ.get("ONEFOLD_JOB")
    if not path:
        raise CosimError("ONEFOLD_JOB is not set")
    return json.loads(Path(path).read_text())


def record(name, **values):
    """Append one case's record to the job's results file."""
    with open(job()["results"], "a") as stream:
        stream.write(json.dumps({"case": name, **values}) + "\n")


def rtl_sources(file_list=FILE_LIST):
    file_list = Path(file_list)
    if not file_list.is_file():
        raise CosimError(f"{file_list} is missing")
    sources = []
    for line in file_list.read_text().splitlines():
        line = line.split("//")[0].split("#")[0].strip()
        if not line or line.startswith("+") or line.startswith("-"):
            continue
        path = ROOT / line
        if not path.is_file():
            raise CosimError(f"{file_list} lists {line}, which does not exist")
        sources.append(path)
    if not sources:
        raise CosimError(f"{file_list} lists no sources")
    return sources


def results(xml_path):
    """Name, pass and message of every cocotb test in a results file."""
    if not Path(xml_path).is_file():
        raise CosimError(f"no cocotb results in {xml_path}")
    found = []
    for case in ElementTree.parse(xml_path).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed").strip()
        found.append({"name": case.get("name"), "passed": failure is None, "message": message})
    return found


def simulate(folder, module, settings, testcases=None, simulator="icarus"):
    """Build the RTL with the harness and run the cocotb tests of module.

    Returns the tests' results and the records the tests wrote."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "records.jsonl"
    records.unlink(missing_ok=True)
    job_path = folder / "job.json"
    job_path.write_text(json.dumps({**settings, "results": str(records)}, indent=1) + "\n")

    runner = get_runner(simulator)
    # Verilator needs its timing support for the harness's delays, and warns on the RTL's unused bits.
    options = ["--timing", "-Wno-fatal", "-O2"] if simulator == "verilator" else []
    build = folder / "sim_build"
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    # The simulator's Python takes this process's path, so the root must be on it.
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    path = list(sys.path)
    sys.path[:] = [str(ROOT)] + [entry for entry in path if entry != str(ROOT)]
    try:
        runner.build(sources=[*rtl_sources(), HARNESS], hdl_toplevel=TOP, build_dir=build, build_args=options,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcases, build_dir=build,
                    test_dir=folder, results_xml=str(xml), extra_env={"ONEFOLD_JOB": str(job_path)},
                    timescale=("1ps", "1ps"), log_file=folder / "sim.log")
    except SystemExit as error:
        raise CosimError(f"{simulator} or cocotb stopped with code {error.code}; see {folder}/build.log "
                         f"and {folder}/sim.log") from None
    except subprocess.CalledProcessError as error:
        raise CosimError(f"{simulator} build failed ({error}); see {folder}/build.log") from None
    finally:
        sys.path[:] = path
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden
    found = results(xml)
    if not found:
        raise CosimError(f"cocotb ran no test; see {folder}/sim.log")
    written = [json.loads(line) for line in records.read_text().splitlines()] if records.is_file() else []
    return found, written


def load_params(path):
    return Params.load(path)


# RUNS OF THE MODEL AND RAMP BENCHES

def new_cosim(dut, settings, params, temp_c=None, fast=None):
    loop_type, controls_type = loop_classes(settings.get("loop", "model.loop:Loop"))
    loop = loop_type(params, temp_c=temp_c, seed=settings.get("seed", 0))
    fast = settings.get("fast", True) if fast is None else fast
    slew = Slew(params) if params is not None and settings.get("slew", True) else None
    return Cosim(dut, loop, controls_type, fast=fast, max_advance=settings.get("max_advance", MAX_ADVANCE),
                 slew=slew).start()


async def lock_run(dut, settings, params, nsel, temp_c=None, hold=2 * GATE):
    """Lock from reset at one divide ratio; returns the figures of that run."""
    divide = DIVIDE[nsel]
    cosim = await aligned(dut, settings, params, temp_c)
    release = await reset_release(dut, nsel)
    since = cosim.period
    rises = resolved(dut.lock_rises)
    lock_ps = await wait_lock(dut, cosim)
    locked_at = cosim.period
    figures = {"n": divide, "lock_time_us": None if lock_ps is None else (now_ps() - release) / 1e6}
    if lock_ps is not None:
        await periods(hold)
        cosim.check()
        figures["held"] = resolved(dut.lock) == 1 and resolved(dut.lock_rises) == rises + 1
        figures["cycles_per_ref"] = divide * cosim.fb_over(GATE) / GATE
    trials, final = search_record(cosim, since)
    figures.update(trials=trials, final=final, slips=slips(cosim, divide, since, locked_at))
    if final is not None:
        from model import ring
        controls = next(c for p, c in cosim.changes if p >= since and c.coarse == final and (c.en or c.inj_en))
        period = ring.period(params, final, controls.trim, params.vdd / 2, temp_c)
        figures["residual_pct"] = 100 * (params.t_ref / (divide * period) - 1)
    figures.update(steps=cosim.steps, advances=cosim.advances, rewinds=cosim.rewinds, overlaps=cosim.overlaps,
                   clamped=cosim.clamped)
    await cosim.close()
    return figures, cosim


async def ramp_run(dut, settings, params):
    """Lock at the cold end, then ramp to the hot end and back; returns the run's figures."""
    low, high = settings.get("temps", (-40.0, 125.0))
    half = int(settings.get("half_periods", 5_000_000))
    rate = (high - low) / (half * T_REF_PS * 1e-12)

    cosim = await aligned(dut, settings, params, temp_c=low)
    release = await reset_release(dut, 1)
    lock_ps = await wait_lock(dut, cosim)
    if lock_ps is None:
        await cosim.close()
        return {"locked": False}

    # The model has played exactly the periods before the lock edge here, in either path.
    lock_time_us = (now_ps() - release) / 1e6
    locked = cosim.previous
    vctrl = cosim.trace[-1][3]
    start = cosim.period + 2 * SETTLE
    falls = resolved(dut.lock_falls)
    moves = len(cosim.trim_moves)
    cosim.call_at(start, lambda model: model.set_temperature(low, rate))
    cosim.call_at(start + half, lambda model: model.set_temperature(high, -rate))
    cosim.call_at(start + 2 * half, lambda model: model.set_temperature(low, 0.0))
    await cosim.reach(start)
    cosim.tracing = False
    await cosim.reach(start + 2 * half)
    cosim.check()
    figures = dict(locked=True, lock_time_us=lock_time_us, coarse=locked.coarse, trim=locked.trim, vctrl=vctrl,
                   lock_drops=resolved(dut.lock_falls) - falls, band_moves=len(cosim.trim_moves) - moves,
                   moves=[list(move) for move in cosim.trim_moves[moves:]],
                   trim_move_error_ps=max(cosim.move_errors[moves:], default=0.0) * 1e12,
                   move_errors_ps=[error * 1e12 for error in cosim.move_errors[moves:]],
                   lock_at_end=resolved(dut.lock), steps=cosim.steps, advances=cosim.advances,
                   rewinds=cosim.rewinds)
    await cosim.close()
    return figures
