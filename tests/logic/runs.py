import sys
from pathlib import Path

# The simulator's Python puts benches/ first, whose model.py would hide the model package.
ROOT = str(Path(__file__).resolve().parents[2])
sys.path[:] = [ROOT] + [entry for entry in sys.path if entry != ROOT]

import cocotb  # noqa: E402

from model import cosim  # noqa: E402


@cocotb.test()
async def every_n(dut):
    settings = cosim.job()
    params = cosim.load_params(settings["params"])
    for nsel in settings.get("nsel", [0, 1, 2]):
        figures, _ = await cosim.lock_run(dut, settings, params, nsel)
        cosim.record(f"n{cosim.DIVIDE[nsel]}", **figures)


@cocotb.test()
async def temperature_ramp(dut):
    settings = cosim.job()
    figures = await cosim.ramp_run(dut, settings, cosim.load_params(settings["params"]))
    cosim.record("ramp", **figures)
    if not figures["locked"]:
        raise AssertionError("no lock from reset at the cold end")
