from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    pass


# RAW FILES

def _parse_header(path, data, start):
    markers = [data.find(marker, start) for marker in (b"Binary:\n", b"Values:\n")]
    found = [position for position in markers if position >= 0]
    if not found:
        raise MeasureError(f"{path}: raw header at byte {start} has no Binary: or Values: line")
    end = min(found)
    binary = end == markers[0]
    try:
        lines = data[start:end].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: raw header at byte {start} is not text") from None

    fields = {}
    variables = []
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("\t"):
            columns = line.split()
            if len(columns) < 3:
                raise MeasureError(f"{path}: bad variable line {line.strip()!r}")
            variables.append(columns[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
        else:
            raise MeasureError(f"{path}: bad raw header line {line!r}")

    for key in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables"):
        if key not in fields:
            raise MeasureError(f"{path}: raw header has no {key!r} line")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise MeasureError(f"{path}: raw header has a non-numeric count") from None
    if count != len(variables):
        raise MeasureError(f"{path}: header gives {count} variables but lists {len(variables)}")
    if points < 1:
        raise MeasureError(f"{path}: raw file holds no points (interrupted run?)")
    complex_values = "complex" in fields["Flags"]
    if "real" not in fields["Flags"] and not complex_values:
        raise MeasureError(f"{path}: unknown raw flags {fields['Flags']!r}")

    return {
        "name": fields["Plotname"],
        "variables": variables,
        "points": points,
        "complex": complex_values,
        "binary": binary,
        "data_start": end + len(b"Binary:\n"),
    }


def _scan_plots(path, data):
    plots = []
    position = 0
    while position < len(data):
        if not data.startswith(b"Title:", position):
            where = f"{len(data) - position} bytes after the {plots[-1]['name']} data" if plots else "start"
            raise MeasureError(f"{path}: no raw header at {where}")
        plot = _parse_header(path, data, position)
        start = plot["data_start"]

        if plot["binary"]:
            width = 16 if plot["complex"] else 8
            end = start + plot["points"] * len(plot["variables"]) * width
            if end > len(data):
                raise MeasureError(f"{path}: truncated, {plot['name']} needs {end} bytes, file has {len(data)}")
        else:
            next_title = data.find(b"\nTitle:", start)
            end = len(data) if next_title < 0 else next_title + 1
            values = data[start:end].split()
            expected = plot["points"] * (len(plot["variables"]) + 1)
            if len(values) != expected or not data[:end].endswith(b"\n"):
                raise MeasureError(f"{path}: truncated, {plot['name']} holds {len(values)} ASCII fields, header implies {expected}")

        plots.append(plot)
        position = end
    return plots


def _transient_header(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    data = path.read_bytes()
    if not data:
        raise MeasureError(f"{path}: raw file is empty")
    plots = _scan_plots(path, data)
    transient = [index for index, plot in enumerate(plots) if plot["variables"][0].lower() == "time"]
    if len(transient) != 1:
        raise MeasureError(f"{path}: expected one transient plot, found {len(transient)}")
    return transient[0], plots[transient[0]]


def trace_names(path):
    """Names of the traces in the transient plot of a raw file, time excluded."""
    return list(_transient_header(path)[1]["variables"][1:])


def read_raw(path, names):
    """Traces of the transient plot in an ngspice raw file, keyed 'time' and by the names asked for."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    index, header = _transient_header(path)

    lookup = {name.lower(): name for name in header["variables"]}
    missing = [name for name in names if name.lower() not in lookup]
    if missing:
        raise MeasureError(f"{path}: no trace {', '.join(missing)} (file has {', '.join(header['variables'])})")
    if header["complex"]:
        raise MeasureError(f"{path}: transient plot holds complex values")

    try:
        plot = RawRead(path, verbose=False).plots[index]
        traces = {"time": np.asarray(plot.get_trace(header["variables"][0]).get_wave(), dtype=float)}
        for name in names:
            traces[name] = np.asarray(plot.get_trace(lookup[name.lower()]).get_wave(), dtype=float)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error

    for name, values in traces.items():
        if len(values) != header["points"]:
            raise MeasureError(f"{path}: read {len(values)} points of {name}, header gives {header['points']}")
    try:
        _check_wave(traces["time"], *(values for name, values in traces.items() if name != "time"))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return traces


# INPUT CHECKS

def _check_wave(t, *waves):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("time axis must be one-dimensional with at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis holds NaN or infinity")
    steps = np.diff(t)
    if np.any(steps <= 0):
        at = int(np.argmax(steps <= 0))
        raise MeasureError(f"time axis does not increase at point {at + 1} (t = {t[at + 1]:.6g} s)")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape:
            raise MeasureError(f"trace has {wave.size} points, time axis has {len(t)}")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("trace holds NaN or infinity")
        checked.append(wave)
    return t, checked


def _check_level(level):
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level must be a finite number")
    return level


def _check_count(value, what):
    if int(value) != value or value < 1:
        raise MeasureError(f"{what} must be a positive whole number, got {value}")
    return int(value)


def _need(edges, count, what):
    if len(edges) < count:
        raise MeasureError(f"too few edges: {what} needs {count}, found {len(edges)}")


def _nearest(edges, targets):
    after = np.searchsorted(edges, targets)
    before = np.clip(after - 1, 0, len(edges) - 1)
    after = np.clip(after, 0, len(edges) - 1)
    closer_before = np.abs(edges[before] - targets) <= np.abs(edges[after] - targets)
    return np.where(closer_before, before, after)


# EDGES AND PERIODS

def crossings(t, v, level, edge):
    """Linearly interpolated times at which v crosses level, rising ('rise') or falling ('fall')."""
    t, (v,) = _check_wave(t, v)
    level = _check_level(level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    below = v < level
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a one-dimensional array of finite times")
    _need(edges, 2, "a period")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasureError("edge times do not increase")
    return result


def frequency(t, v, level, skip=0):
    """Mean frequency (Hz) over the rising edges after the first skip."""
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"skip must be a whole number of edges, got {skip}")
    edges = crossings(t, v, level, "rise")[int(skip):]
    _need(edges, 2, f"frequency after skipping {skip}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def skew(t, a, b, level, edge):
    """b edge minus a edge for every a edge, NaN where no b edge lies within half a period."""
    a_edges = crossings(t, a, level, edge)
    b_edges = crossings(t, b, level, edge)
    _need(a_edges, 2, "skew (edges of a)")
    _need(b_edges, 1, "skew (edges of b)")
    half_period = 0.5 * np.median(np.diff(a_edges))

    nearest = _nearest(b_edges, a_edges)
    result = b_edges[nearest] - a_edges
    result[np.abs(result) >= half_period] = np.nan
    return result


def duty_pct(t, v, level):
    """High time over whole cycles, from the first to the last rising edge, in percent."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    _need(rises, 2, "a whole cycle")

    # one fall in each whole cycle, because crossings alternate
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.sum(inside - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


# LOOP MEASUREMENTS

def phase_errors(t, ring, ref, sel, level):
    """First ring rise minus first ref rise in every whole sel-high interval (positive: ring late)."""
    t, (ring, ref, sel) = _check_wave(t, ring, ref, sel)
    opens = crossings(t, sel, level, "rise")
    closes = crossings(t, sel, level, "fall")
    ring_edges = crossings(t, ring, level, "rise")
    ref_edges = crossings(t, ref, level, "rise")

    # Intervals cut by either end of the record are left out, so the held window of a restart is never compared.
    if len(opens):
        closes = closes[closes > opens[0]]
        opens = opens[:len(closes)]
    if not len(opens):
        raise MeasureError("no whole sel-high interval in the record")

    errors = np.full(len(opens), np.nan)
    for k in range(len(opens)):
        ring_in = ring_edges[(ring_edges >= opens[k]) & (ring_edges <= closes[k])]
        ref_in = ref_edges[(ref_edges >= opens[k]) & (ref_edges <= closes[k])]
        if len(ring_in) and len(ref_in):
            errors[k] = ring_in[0] - ref_in[0]
    return errors


def cycles_per_ref(t, clk, ref, level, last):
    """Mean count of clk rising edges per ref period over the last whole ref periods."""
    last = _check_count(last, "last")
    t, (clk, ref) = _check_wave(t, clk, ref)
    ref_edges = crossings(t, ref, level, "rise")
    clk_edges = crossings(t, clk, level, "rise")
    _need(ref_edges, last + 1, f"{last} ref periods")
    start, stop = ref_edges[-last - 1], ref_edges[-1]

    inside = clk_edges[(clk_edges >= start) & (clk_edges < stop)]
    _need(inside, 2, "a clk period inside the counted ref periods")

    # In lock a clk edge falls on each ref edge, and a count that starts there flips with a
    # picosecond of phase error. Count between points half a clk period earlier instead.
    shift = 0.5 * np.median(np.diff(inside))
    if start - shift < t[0]:
        raise MeasureError("record starts too close to the first counted ref edge")
    counted = np.count_nonzero((clk_edges >= start - shift) & (clk_edges < stop - shift))
    return counted / last


def injected_cycle_error(t, clk, ref, level, n, last, offset=0.0):
    """Length of the clk cycle ending at each of the last injected edges, minus the ref period over n.

    The injected edge is the clk rising edge nearest to a ref rising edge plus offset (the
    buffer delay from ref to clk). Only that cycle absorbs the static phase offset.
    """
    n = _check_count(n, "n")
    last = _check_count(last, "last")
    t, (clk, ref) = _check_wave(t, clk, ref)
    ref_edges = crossings(t, ref, level, "rise")
    clk_edges = crossings(t, clk, level, "rise")
    _need(ref_edges, max(last, 2), f"{last} injections and a ref period")
    _need(clk_edges, 2, "an injected cycle")
    ref_period = np.mean(np.diff(ref_edges))

    targets = ref_edges[-last:] + float(offset)
    injected = _nearest(clk_edges, targets)
    if np.any(injected < 1):
        raise MeasureError("an injected edge has no clk edge before it")
    if np.any(np.abs(clk_edges[injected] - targets) > 0.5 * ref_period / n):
        raise MeasureError("no clk edge within half a clk period of an injection (check offset)")
    return clk_edges[injected] - clk_edges[injected - 1] - ref_period / n


# FIGURES

def worst(values):
    """Entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity (a missing edge?)")
    return float(values[np.argmax(np.abs(values))])


def mean_power_mw(t, i, vdd, t0, t1):
    """Time-weighted mean of -i*vdd over [t0, t1] in mW (a delivering supply source reads negative)."""
    t, (i,) = _check_wave(t, i)
    t0, t1 = float(t0), float(t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is empty or outside the record {t[0]:.6g} to {t[-1]:.6g} s")

    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    current = np.concatenate(([np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]))
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    return -charge * float(vdd) / (t1 - t0) * 1e3
