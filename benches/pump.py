import csv
import re
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

import runner

CELLS = ("pump", "bias")
SEEDS = range(1, 31)
WINDOW = (0.25, 0.45)
STEP = 0.005
MARGIN_POINTS = (0.25, 0.39, 0.45)
STACK = ("upleg0", "upcas", "upsw", "dnleg0", "dncas", "dnsw")
STATES = ("up", "dn")
SOURCED = {"vdd", "pd", "vctrl", "icp1", "icp0", "upsrc", "upbsrc", "dnsrc", "dnbsrc"}
DONE = "pump_done"


class PumpError(Exception):
    pass


# NETLIST AND MISMATCH

def length_m(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise PumpError(f"cannot read length {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def devices(netlist, cells=CELLS):
    found = []
    cell = None
    for index, line in enumerate(netlist.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1] if words[1] in cells else None
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("n"):
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "nfin" not in params or "l" not in params:
                raise PumpError(f"device line without nfin or l: {line.strip()!r}")
            found.append({
                "cell": cell,
                "name": keyword,
                "line": index,
                "nodes": [node.lower() for node in words[1:5]],
                "model": words[5].lower(),
                "nfin": int(params["nfin"]),
                "l": length_m(params["l"]),
            })
    if not found:
        raise PumpError(f"no devices of {', '.join(cells)} in the netlist")
    return found


def device_sigma(vt_sigma_fin, nfin, length):
    return vt_sigma_fin / np.sqrt(nfin * length / 20e-9)


def draw_offsets(found, seed, vt_sigma_fin):
    sigmas = np.array([device_sigma(vt_sigma_fin, device["nfin"], device["l"]) for device in found])
    return np.random.default_rng(seed).normal(0.0, sigmas)


def with_mismatch(netlist, found, offsets):
    lines = netlist.splitlines()
    for device, offset in zip(found, offsets, strict=True):
        lines[device["line"]] += f" delvtrand={offset:.6e}"
    return "\n".join(lines) + "\n"


# RAW FILES

def read_sweep(path, points):
    path = Path(path)
    if not path.is_file():
        raise PumpError(f"{path}: missing")
    try:
        raw = RawRead(str(path), verbose=False)
        current = np.asarray(raw.get_trace("i(vsweep)").get_wave(), dtype=float)
        control = np.asarray(raw.get_trace(raw.get_trace_names()[0]).get_wave(), dtype=float)
    except PumpError:
        raise
    except Exception as error:
        raise PumpError(f"{path}: unreadable raw file ({error})") from None
    if len(current) != points or len(control) != points:
        raise PumpError(f"{path}: {len(current)} points, expected {points}")
    if not np.all(np.isfinite(current)):
        raise PumpError(f"{path}: non-finite current")
    return np.real(control), np.real(current)


def start_point(path):
    """Node voltages at the first point of a sweep saved with every vector, for nodesets."""
    path = Path(path)
    if not path.is_file():
        raise PumpError(f"{path}: missing")
    try:
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()[1:]
        values = {name.lower()[2:-1]: float(np.real(raw.get_trace(name).get_wave()[0])) for name in names
                  if name.lower().startswith("v(") and "#" not in name}
    except Exception as error:
        raise PumpError(f"{path}: unreadable raw file ({error})") from None
    values = {node: value for node, value in values.items() if node not in SOURCED}
    if not any(node.startswith("xdut.") for node in values) or not all(map(np.isfinite, values.values())):
        raise PumpError(f"{path}: no usable pump node voltages")
    return values


# MEASUREMENTS

def pump_currents(into_up, into_dn):
    """Currents into vctrl with up alone and dn alone, returned as positive magnitudes."""
    i_up = np.asarray(into_up, dtype=float)
    i_dn = -np.asarray(into_dn, dtype=float)
    if i_up.shape != i_dn.shape or i_up.size == 0:
        raise PumpError("up and dn sweeps differ in length or are empty")
    if np.any(i_up <= 0):
        raise PumpError("up current does not flow into vctrl (swapped up and dn?)")
    if np.any(i_dn <= 0):
        raise PumpError("dn current does not flow out of vctrl (swapped up and dn?)")
    return i_up, i_dn


def icp(i_up, i_dn):
    return float(np.mean((np.asarray(i_up) + np.asarray(i_dn)) / 2))


def mismatch_pct(i_up, i_dn):
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    return 100 * np.abs(i_up - i_dn) / icp(i_up, i_dn)


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("nothing to take the worst of")
    return float(np.max(np.abs(values)))


def margins_mv(values, points=MARGIN_POINTS, stack=STACK):
    result = {}
    for point in points:
        tag = f"{round(point * 1000)}"
        for device in stack:
            try:
                vds = abs(values[f"vds_{device}_{tag}"])
                vdsat = abs(values[f"vdsat_{device}_{tag}"])
            except KeyError as missing:
                raise PumpError(f"operating point lacks {missing}") from None
            result[f"margin_{device}_{tag}_mv"] = 1000 * (vds - vdsat)
    return result


# DECKS

def drivers_lines(vdd, true_source="0", complement_source=None):
    """Each pump input is driven through two kit inverters from its own source, so true and complement edges line up."""
    complement_source = complement_source or f"{vdd}"
    lines = []
    for pin in ("up", "dn"):
        for name, source in ((pin, true_source), (pin + "b", complement_source)):
            lines += runner.driven(name, source)
    return "\n".join(lines)


def logic(pin, on, vdd):
    return [f"alter v{pin}src dc={vdd if on else 0}", f"alter v{pin}bsrc dc={0 if on else vdd}"]


PORTS = {"vdd": "v(vdd)", "vss": "0", "vctrl": "v(vctrl)"}


def voltage(name):
    return PORTS.get(name, f"v(xdut.{name})")


def margin_block(found, vdd, points=MARGIN_POINTS, stack=STACK):
    by_name = {device["name"]: device for device in found if device["cell"] == "pump"}
    lines = [*logic("up", True, vdd), *logic("dn", True, vdd)]
    for point in points:
        tag = f"{round(point * 1000)}"
        lines += [f"alter vsweep dc={point}", "op"]
        for short in stack:
            device = by_name.get("nm" + short)
            if device is None:
                raise PumpError(f"stack device {short} not in the pump")
            drain, _, source, _ = device["nodes"]
            lines += [
                f"let vds_{short}_{tag} = {voltage(drain)} - {voltage(source)}",
                f"let vdsat_{short}_{tag} = @n.xdut.nm{short}[vdssat]",
                f"print vds_{short}_{tag} vdsat_{short}_{tag}",
            ]
    return lines


def sweep(state, vdd):
    return [*logic(state, True, vdd), f"dc vsweep {WINDOW[0]} {WINDOW[1]} {STEP}",
            f"write {state}.raw i(vsweep)"]


def nominal_control(found, vdd):
    """Up and dn alone, each also saved whole as the seeds' starting point, then off and the margins."""
    return [*sweep("up", vdd), "write up_nodes.raw all", *logic("up", False, vdd),
            *sweep("dn", vdd), "write dn_nodes.raw all", *logic("dn", False, vdd),
            f"dc vsweep {WINDOW[0]} {WINDOW[1]} {STEP}", "write off.raw i(vsweep)",
            *margin_block(found, vdd)]


def deck(corner, cells, drivers, control, start=None):
    vdd = corner.vdd
    body = "\n".join([*control, f"echo {DONE} = 1"])
    nodesets = "".join(f".nodeset v({node})={value:.9e}\n" for node, value in (start or {}).items())
    return f"""* pump dc sweep
.include {corner.header}
.include {cells}
.include {drivers}
* Mismatch is read to 0.01 % of 40 uA, well below the default tolerances
.options reltol=1e-6 vntol=1e-5 itl1=500 itl2=500
vsup vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ibn_cp vbn vbp vbcn vbcp vbota bias
xdut vdd 0 up upb dn dnb ibn_cp vbota icp1 icp0 vctrl pump
{drivers_lines(vdd)}
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vsweep vctrl 0 0.35
{nodesets}.control
{body}
.endc
.end
"""


def points():
    return int(round((WINDOW[1] - WINDOW[0]) / STEP)) + 1


def fresh(work, label):
    folder = Path(work) / label
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    return folder


def run_deck(folder, name, text):
    log = runner.run(folder, name, text, raw=False).read_text(errors="replace")
    return runner.printed(log, [DONE])


def sample(folder, label):
    count = points()
    control, into_up = read_sweep(folder / "up.raw", count)
    _, into_dn = read_sweep(folder / "dn.raw", count)
    i_up, i_dn = pump_currents(into_up, into_dn)
    return {"label": label, "vctrl": control, "up": i_up, "dn": i_dn}


def run_nominal(work, corner, cells, drivers, found):
    folder = fresh(work, "nominal")
    values = run_deck(folder, "pump", deck(corner, cells, drivers, nominal_control(found, corner.vdd)))
    result = sample(folder, "nominal")
    result["off"] = read_sweep(folder / "off.raw", points())[1]
    result["values"] = values
    result["start"] = {state: start_point(folder / f"{state}_nodes.raw") for state in STATES}
    return result


def run_seed(work, label, corner, cells, drivers, start):
    """One deck per state, each started from the nominal solution of that state.

    Without a nodeset every sweep opens with a gmin-stepped operating point that costs over ten times
    the sweep itself. The nodesets are released before the solution converges, so the sweep ends on
    the same currents to within the solver tolerance."""
    folder = fresh(work, label)
    for state in STATES:
        run_deck(folder, state, deck(corner, cells, drivers, sweep(state, corner.vdd), start[state]))
    return sample(folder, label)


def write_curves(path, samples):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["sample", "vctrl_v", "i_up_ua", "i_dn_ua", "mismatch_pct"])
        for each in samples:
            mismatch = mismatch_pct(each["up"], each["dn"])
            for row in zip(each["vctrl"], each["up"], each["dn"], mismatch):
                table.writerow([each["label"], f"{row[0]:.4f}", f"{row[1] * 1e6:.6f}",
                                f"{row[2] * 1e6:.6f}", f"{row[3]:.5f}"])


def main():
    corner = runner.corner()
    work = corner.folder
    vt_sigma_fin = corner.params["vt_sigma_fin"]
    netlist = Path(corner.netlist).read_text()
    found = devices(netlist)
    drivers = work / "drivers.sp"
    drivers.write_text(runner.kit_cell(runner.DRIVER))

    # SAMPLES
    cells = work / "cells_nominal.sp"
    cells.write_text(with_mismatch(netlist, found, np.zeros(len(found))))
    nominal = run_nominal(work, corner, cells, drivers, found)
    seeded = []
    for seed in SEEDS:
        label = f"seed{seed:02d}"
        cells = work / f"cells_{label}.sp"
        cells.write_text(with_mismatch(netlist, found, draw_offsets(found, seed, vt_sigma_fin)))
        seeded.append(run_seed(work, label, corner, cells, drivers, nominal["start"]))

    # FIGURES
    write_curves(work / "pump_curves.csv", [nominal, *seeded])
    if len(seeded) != len(SEEDS):
        raise PumpError("a mismatch sample is missing")
    centre = int(np.argmin(np.abs(nominal["vctrl"] - 0.35)))

    print(f"mismatch_pct = {max(worst(mismatch_pct(s['up'], s['dn'])) for s in seeded):.4f}")
    print(f"samples = {len(seeded)}")
    print(f"icp_ua = {1e6 * (nominal['up'][centre] + nominal['dn'][centre]) / 2:.4f}")
    print(f"leak_na = {1e9 * worst(nominal['off']):.4f}")
    for name, value in margins_mv(nominal["values"]).items():
        print(f"{name} = {value:.1f}")
    print(f"mismatch_nominal_pct = {worst(mismatch_pct(nominal['up'], nominal['dn'])):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PumpError, runner.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
