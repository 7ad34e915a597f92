import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from pump import DONE, DRIVER, PumpError, check_log, drivers_lines, kit_cell, log_values, logic

HOLDS = (0.275, 0.39)
PERIOD = 4e-9
PERIODS = 8
WIDTH = 30e-12
EDGE = 20e-12
START = 1e-9
STEP = 1e-12


# MEASUREMENTS

def charge_per_period(time, current, period=PERIOD, periods=PERIODS):
    """Net charge into vctrl in each period, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise PumpError("transient is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise PumpError("transient time axis is not increasing")
    if time[-1] < periods * period * (1 - 1e-6):
        raise PumpError(f"transient stops at {time[-1] * 1e9:.3f} ns, before {periods} periods")
    charges = []
    for index in range(periods):
        start, stop = index * period, (index + 1) * period
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(np.trapezoid(values, grid))
    return np.array(charges)


def offset_ps(charges, i_cp):
    if not i_cp > 0:
        raise PumpError(f"pump current {i_cp!r} is not positive")
    return float(np.mean(charges) / i_cp * 1e12)


def read_transient(path):
    path = Path(path)
    if not path.is_file():
        raise PumpError(f"{path}: missing")
    try:
        raw = RawRead(str(path), verbose=False)
        time = np.abs(np.real(np.asarray(raw.get_trace("time").get_wave(), dtype=float)))
        current = np.real(np.asarray(raw.get_trace("i(vhold)").get_wave(), dtype=float))
    except Exception as error:
        raise PumpError(f"{path}: unreadable raw file ({error})") from None
    return time, current


# DECK

def deck(header, netlist, drivers, vdd, hold):
    stop = PERIODS * PERIOD
    rising = f"dc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {WIDTH - EDGE} {PERIOD})"
    falling = f"dc {vdd} pulse({vdd} 0 {START} {EDGE} {EDGE} {WIDTH - EDGE} {PERIOD})"
    drivers_text = drivers_lines(vdd, rising, falling)
    on_up = "\n".join(logic("up", True, vdd))
    off_up = "\n".join(logic("up", False, vdd))
    on_dn = "\n".join(logic("dn", True, vdd))
    off_dn = "\n".join(logic("dn", False, vdd))
    return f"""* pump overlap transient
.include {header}
.include {netlist}
.include {drivers}
* The net charge of a pulse is near 1e-17 C against switching charges a hundred times larger
.options method=trap reltol=1e-5 vntol=1e-6 abstol=1e-13 itl1=500 itl2=500
vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias
xdut vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump
{drivers_text}
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vhold vctrl 0 {hold}
.control
{on_up}
op
let i_up_op = i(vhold)
print i_up_op
{off_up}
{on_dn}
op
let i_dn_op = -i(vhold)
print i_dn_op
{off_dn}
tran {STEP} {stop} 0 {STEP}
write tran.raw i(vhold)
echo {DONE}
.endc
.end
"""


def run_hold(work, header, netlist, drivers, vdd, hold):
    label = f"hold{round(hold * 1000)}"
    folder = Path(work) / label
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "overlap.sp").write_text(deck(header, netlist, drivers, vdd, hold))
    result = subprocess.run(["ngspice", "-b", "overlap.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    log = result.stdout + result.stderr
    (folder / "overlap.log").write_text(log)
    if result.returncode != 0:
        raise PumpError(f"{label}: ngspice exited with {result.returncode}")
    check_log(log, label)
    values = log_values(log)
    try:
        i_up, i_dn = values["i_up_op"], values["i_dn_op"]
    except KeyError as missing:
        raise PumpError(f"{label}: log lacks {missing}") from None
    if i_up <= 0 or i_dn <= 0:
        raise PumpError(f"{label}: up or dn current has the wrong sign")
    time, current = read_transient(folder / "tran.raw")
    return charge_per_period(time, current), (i_up + i_dn) / 2


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    drivers = work / "drivers.sp"
    drivers.write_text(kit_cell(DRIVER))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda hold: run_hold(work, header, netlist, drivers, vdd, hold), HOLDS))

    for hold, (charges, i_cp) in zip(HOLDS, results):
        tag = round(hold * 1000)
        print(f"overlap_offset_ps_{tag} = {offset_ps(charges, i_cp):.4f}")
        print(f"overlap_spread_ps_{tag} = {np.ptp(charges) / i_cp * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PumpError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"pump overlap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
