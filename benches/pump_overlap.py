import sys

import numpy as np

import runner
from measure import MeasureError, read_raw

HOLDS = (0.275, 0.39)
PERIOD = 4e-9
# The periods between the first and the last agree to 1e-4 ps, so four give the mean of eight to 1e-3 ps
PERIODS = 4
WIDTH = 30e-12
EDGE = 20e-12
START = 1e-9
STEP = 1e-12
TMAX = 2e-12
DONE = "overlap_done"


class OverlapError(Exception):
    pass


# MEASUREMENTS

def charge_per_period(time, current, period=PERIOD, periods=PERIODS):
    """Net charge into vctrl in each period, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise OverlapError("transient is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise OverlapError("transient time axis is not increasing")
    if time[-1] < periods * period * (1 - 1e-6):
        raise OverlapError(f"transient stops at {time[-1] * 1e9:.3f} ns, before {periods} periods")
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
        raise OverlapError(f"pump current {i_cp!r} is not positive")
    return float(np.mean(charges) / i_cp * 1e12)


def tag(hold):
    return f"{round(hold * 1000)}"


def hold_current(hold):
    return f"i(vhold_{tag(hold)})"


def read_transient(path, holds=HOLDS):
    try:
        traces = read_raw(path, [hold_current(hold) for hold in holds])
    except MeasureError as error:
        raise OverlapError(str(error)) from None
    return traces["time"], [traces[hold_current(hold)] for hold in holds]


# DECK

def hold_cell():
    """Bias, pump and their input drivers, with the pins fed from shared sources."""
    lines = [".subckt hold vdd upsrc upbsrc dnsrc dnbsrc vctrl"]
    for pin in ("up", "upb", "dn", "dnb"):
        lines += [f"x{pin}inv {pin}src vdd 0 {pin}mid {runner.DRIVER}",
                  f"x{pin}buf {pin}mid vdd 0 {pin} {runner.DRIVER}"]
    lines += ["xbias vdd 0 0 ibn_cp vbn vbp vbcn vbcp vbota bias",
              "xdut vdd 0 up upb dn dnb ibn_cp vbota vdd 0 vctrl pump",
              ".ends hold"]
    return lines


def level(pin, on, vdd):
    true = vdd if on else 0
    return [f"alter v{pin}src dc={true}", f"alter v{pin}bsrc dc={vdd - true}"]


def deck(corner, drivers, holds=HOLDS):
    vdd = corner.vdd
    stop = PERIODS * PERIOD
    rising = f"dc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {WIDTH - EDGE} {PERIOD})"
    falling = f"dc {vdd} pulse({vdd} 0 {START} {EDGE} {EDGE} {WIDTH - EDGE} {PERIOD})"
    lines = ["* pump overlap transient", *corner.includes(), f".include {drivers}", *hold_cell(),
             "* The net charge of a pulse is near 1e-17 C against switching charges a hundred times larger",
             ".options method=trap reltol=1e-5 vntol=1e-6 abstol=1e-13 itl1=500 itl2=500",
             f"vsup vdd 0 {vdd}",
             f"vupsrc upsrc 0 {rising}", f"vupbsrc upbsrc 0 {falling}",
             f"vdnsrc dnsrc 0 {rising}", f"vdnbsrc dnbsrc 0 {falling}"]
    for hold in holds:
        lines += [f"xhold{tag(hold)} vdd upsrc upbsrc dnsrc dnbsrc vctrl_{tag(hold)} hold",
                  f"vhold_{tag(hold)} vctrl_{tag(hold)} 0 {hold}"]

    # DC currents of up and dn alone, then the pulses
    lines += [".control", *level("up", True, vdd), *level("dn", False, vdd), "op"]
    for hold in holds:
        lines += [f"let i_up_{tag(hold)} = {hold_current(hold)}", f"print i_up_{tag(hold)}"]
    lines += [*level("up", False, vdd), *level("dn", True, vdd), "op"]
    for hold in holds:
        lines += [f"let i_dn_{tag(hold)} = -{hold_current(hold)}", f"print i_dn_{tag(hold)}"]
    lines += [*level("dn", False, vdd),
              f"tran {STEP} {stop} 0 {TMAX}",
              "write tran.raw " + " ".join(hold_current(hold) for hold in holds),
              f"echo {DONE} = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = runner.corner()
    work = corner.folder
    drivers = work / "drivers.sp"
    drivers.write_text(runner.kit_cell(runner.DRIVER))

    log = runner.run(work, "overlap", deck(corner, drivers), raw=False).read_text(errors="replace")
    names = [f"i_{side}_{tag(hold)}" for hold in HOLDS for side in ("up", "dn")]
    values = runner.printed(log, names + [DONE])
    time, currents = read_transient(work / "tran.raw")

    for hold, current in zip(HOLDS, currents):
        i_up, i_dn = values[f"i_up_{tag(hold)}"], values[f"i_dn_{tag(hold)}"]
        if i_up <= 0 or i_dn <= 0:
            raise OverlapError(f"hold {hold} V: up or dn current has the wrong sign")
        i_cp = (i_up + i_dn) / 2
        charges = charge_per_period(time, current)
        print(f"overlap_offset_ps_{tag(hold)} = {offset_ps(charges, i_cp):.4f}")
        print(f"overlap_spread_ps_{tag(hold)} = {np.ptp(charges) / i_cp * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OverlapError, runner.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pump overlap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
