import csv
import math
import os
import re
import subprocess
import sys

import numpy as np
from spicelib import RawRead

VCTRL_LOW = 0.25
VCTRL_HIGH = 0.45
VCTRL_MID = 0.35
SENS_STEP = 0.05                      # vctrl offset either side of mid for the sensitivity
CODES = 64
TRIM_MID = 32
TRIM_POINTS = [0, 1, 2, 3, 4, 31, 32, 33, 62, 63]
TARGETS_GHZ = {3: 3.0, 4: 4.0, 5: 5.0}

PILOT_CODES = [0, 16, 32, 48, 63]
FIRST_PERIOD_GUESS = 250e-12
MARGIN = 1.15                         # headroom on a period guessed from a faster run
CODE_GROWTH = 0.07                    # largest relative period growth per code, for pilot guesses
EDGE = 10e-12                         # control edges in the sweeps
SETTLED = 0.02                        # largest spread of the periods kept in one run

# Crossings skipped while the ring starts, and periods kept after them
PILOT_SKIP, PILOT_PERIODS = 1, 2
BAND_WINDOW = 3.3                     # guessed periods a band is held, one to settle and one measured
TRIM_PERIODS = 6

LOG_ERRORS = re.compile(r'error|abort|timestep too small|singular|no convergence|fatal', re.IGNORECASE)


class MeasurementError(Exception):
    pass


# WAVEFORMS

def read_wave(path, trace='v(ring)'):
    if not os.path.isfile(path):
        raise MeasurementError(f'{path}: raw file missing')
    try:
        raw = RawRead(path)
        values = np.asarray(raw.get_trace(trace).get_wave(), dtype=float)
        time = np.abs(np.asarray(raw.get_axis(), dtype=float))
    except Exception as error:
        raise MeasurementError(f'{path}: unreadable raw file ({error})') from error
    if len(time) < 2 or len(time) != len(values):
        raise MeasurementError(f'{path}: truncated raw file')
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f'{path}: non-finite samples')
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f'{path}: time axis not increasing')
    return time, values


def rising_crossings(time, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_periods(edges, what):
    each = np.diff(edges)
    mean = (edges[-1] - edges[0]) / len(each)
    if len(each) > 1 and np.max(np.abs(each - mean)) > SETTLED * mean:
        raise MeasurementError(f'{what} not settled')
    return mean


def ring_period(time, values, level, skip, periods):
    edges = rising_crossings(time, values, level)[skip:]
    if len(edges) < periods + 1:
        raise MeasurementError(f'only {max(len(edges) - 1, 0)} settled periods, {periods} needed')
    return check_periods(edges[-(periods + 1):], 'ring period')


def segment_period(edges, start, stop, guess, minimum):
    """Mean period of the rising edges inside one segment, after settling for one guessed period."""
    inside = edges[(edges >= start + guess) & (edges <= stop)]
    if len(inside) < minimum + 1:
        raise MeasurementError(f'segment at {start * 1e9:.3f} ns holds {max(len(inside) - 1, 0)} '
                               f'settled periods, {minimum} needed')
    return check_periods(inside, f'segment at {start * 1e9:.3f} ns')


# BANDS

def check_bands(bands):
    codes = [row[0] for row in bands]
    if codes != list(range(len(bands))) or len(bands) < 2:
        raise MeasurementError(f'band table must hold codes 0 to n-1 in order, got {codes}')
    for code, f_low, f_high in bands:
        if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low <= 0 or f_high <= 0:
            raise MeasurementError(f'code {code}: missing or invalid frequency')
        if f_high <= f_low:
            raise MeasurementError(f'code {code}: frequency at {VCTRL_HIGH} V is not above {VCTRL_LOW} V '
                                   '(columns swapped or control inverted)')


def band_overlap_pct(bands):
    check_bands(bands)
    worst = math.inf
    for (_, low_a, high_a), (_, low_b, high_b) in zip(bands, bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, max(shared, 0.0) / narrower * 100.0)
    return worst


def nearest_code(bands, target):
    check_bands(bands)
    centres = [(abs((f_low + f_high) / 2 - target), code) for code, f_low, f_high in bands]
    return min(centres)[1]


# TRIM

def stage_codes(trim):
    # Each unit goes to one stage in turn, the last stage first
    return [(trim + stage) // 4 for stage in range(4)]


def trim_step_max_pct(periods):
    """Largest relative period change between adjacent trim codes present in periods (trim -> s)."""
    codes = sorted(periods)
    for code in codes:
        if not (math.isfinite(periods[code]) and periods[code] > 0):
            raise MeasurementError(f'trim {code}: invalid period')
    pairs = [(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not pairs:
        raise MeasurementError('no adjacent trim codes')
    return max(abs(periods[b] - periods[a]) / min(periods[a], periods[b]) * 100.0 for a, b in pairs)


def trim_range_pct(periods):
    for code in (0, 63, TRIM_MID):
        if code not in periods or not (math.isfinite(periods[code]) and periods[code] > 0):
            raise MeasurementError(f'trim {code}: period missing')
    if periods[0] <= periods[63]:
        raise MeasurementError('trim does not speed the ring up')
    return (periods[0] - periods[63]) / periods[TRIM_MID] * 100.0


def fine_sensitivity(period_low, period_mid, period_high, step):
    """s = -(1/T) dT/dvctrl from periods at mid - step, mid and mid + step."""
    for value in (period_low, period_mid, period_high):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError('invalid period for the sensitivity')
    return -(period_high - period_low) / (2 * step) / period_mid


# DECKS

def trim_levels(trim, vdd):
    levels = {}
    for stage, code in enumerate(stage_codes(trim)):
        for bit in range(5):
            levels[5 * stage + bit] = vdd if code >> bit & 1 else 0.0
    return levels


def pwl(values, starts, edge=EDGE):
    # A control that never moves is a plain DC source, which alter can then set between runs
    if all(value == values[0] for value in values):
        return f'dc {values[0]:.4g}'
    # Breakpoints sit on whole picoseconds, because ngspice can stall on one that falls a hair off its step
    points = [f'0 {values[0]:.4g}']
    for value, previous, start in zip(values[1:], values, starts[1:]):
        if value != previous:
            start = round(start * 1e12)
            points.append(f'{start}p {previous:.4g} {start + round(edge * 1e12)}p {value:.4g}')
    return 'pwl(' + ' '.join(points) + ')'


def circuit(title, segments, starts, vdd):
    """The ring and its loads, with each control held at segments[k] (code, vctrl, trim) from starts[k]."""
    coarse = ' '.join(f'coarse{bit}' for bit in range(5, -1, -1))
    trim = ' '.join(f'trim{bit}' for bit in range(19, -1, -1))
    lines = [title,
             f'.include {os.environ["SIGNOFF_HEADER"]}',
             f'.include {os.environ["SIGNOFF_NETLIST"]}',
             '',
             '* CONTROLS',
             'vdd vdd 0 {vdd}',
             'vctrl vctrl 0 ' + pwl([segment[1] for segment in segments], starts)]
    for bit in range(6):
        lines.append(f'vcoarse{bit} coarse{bit} 0 '
                     + pwl([vdd if segment[0] >> bit & 1 else 0.0 for segment in segments], starts))
    levels = [trim_levels(segment[2], vdd) for segment in segments]
    for bit in range(20):
        lines.append(f'vtrim{bit} trim{bit} 0 ' + pwl([level[bit] for level in levels], starts))
    lines += ['',
              '* RING',
              'xmux vdd 0 ring 0 0 muxout mux',
              f'xdline vdd 0 muxout vctrl {coarse} {trim} tap ring dline',
              '',
              '* LOADS',
              'xoutbuf vdd 0 ring spine outbuf',
              'cspine spine 0 50f',
              '* Two-fin gates stand in for the clock inputs of the PFD and counter, and for the counter on tap']
    for name, node in (('pfd', 'ring'), ('counter', 'ring'), ('tapa', 'tap'), ('tapb', 'tap')):
        lines += [f'NMloadp{name} load{name} {node} vdd vdd pmos_rvt l=20n nfin=2',
                  f'NMloadn{name} load{name} {node} 0 0 nmos_rvt l=20n nfin=2',
                  f'cload{name} load{name} 0 {{0.15f*cscale}}']
    lines += ['',
              '* A low ring node against a high first stage input kicks the ring at once',
              '.ic v(ring)=0 v(muxout)={vdd}',
              '.options method=trap']
    return lines


def pilot_deck(runs, vdd, directory):
    """Separate short runs, each guessed from the run it names, or else from the run before, stretched
    by the codes between them."""
    lines = circuit('dline pilot bands', [runs[0][1:4]], [0.0], vdd)
    lines += ['', '.control', 'save ring', f'let period = {FIRST_PERIOD_GUESS}']
    cycles = PILOT_SKIP + PILOT_PERIODS + 1
    previous = runs[0][1]
    for name, code, vctrl, trim_code, guess in runs:
        lines.append(f'* {name}')
        lines += [f'alter vcoarse{bit} dc={vdd if code >> bit & 1 else 0}' for bit in range(6)]
        lines += [f'alter vtrim{bit} dc={level}' for bit, level in trim_levels(trim_code, vdd).items()]
        lines.append(f'alter vctrl dc={vctrl}')
        if guess is None:
            source = f'{1 + CODE_GROWTH * abs(code - previous):.4g} * period'
        else:
            source = f'$period_{guess}'
        previous = code
        lines += [f'let stop = {cycles * MARGIN} * {source}',
                  'tran 1p $&stop 0 1p uic',
                  f'write {directory}/{name}.raw v(ring)',
                  f'meas tran first when v(ring)={vdd / 2} rise={PILOT_SKIP + 1}',
                  f'meas tran last when v(ring)={vdd / 2} rise={PILOT_SKIP + PILOT_PERIODS + 1}',
                  f'let period = (last - first) / {PILOT_PERIODS}',
                  f'set period_{name} = "$&period"']
    lines += ['quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def sweep_deck(title, segments, durations, vdd, directory, name):
    starts = np.round(np.concatenate([[0.0], np.cumsum(durations)[:-1]]) * 1e12) * 1e-12
    lines = circuit(title, segments, starts, vdd)
    lines += ['', '.control', 'save ring', f'tran 1p {sum(durations):.6g} 0 1p uic',
              f'write {directory}/{name}.raw v(ring)', 'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n', starts


def run_deck(text, name, directory):
    path = os.path.join(directory, name + '.sp')
    log = os.path.join(directory, name + '.log')
    with open(path, 'w') as handle:
        handle.write(text)
    result = subprocess.run(['ngspice', '-b', '-o', log, path], cwd=directory)
    if not os.path.isfile(log):
        raise MeasurementError(f'{name}: no ngspice log')
    with open(log, errors='replace') as handle:
        bad = [line.strip() for line in handle if LOG_ERRORS.search(line)]
    if result.returncode != 0 or bad:
        raise MeasurementError(f'{name}: ngspice failed: ' + '; '.join(bad[:5]))


def sweep_periods(directory, name, starts, durations, expected, minimum, level):
    time, values = read_wave(os.path.join(directory, name + '.raw'))
    edges = rising_crossings(time, values, level)
    return [segment_period(edges, start, start + duration, guess, minimum)
            for start, duration, guess in zip(starts, durations, expected)]


# MAIN

def main():
    directory = os.environ['SIGNOFF_DIR']
    vdd = float(os.environ['SIGNOFF_VDD'])
    level = vdd / 2

    # Pilot codes from fast to slow at the low end, then at the high end
    runs = [(f'pilot_{code}_low', code, VCTRL_LOW, TRIM_MID, None) for code in PILOT_CODES]
    runs += [(f'pilot_{code}_high', code, VCTRL_HIGH, TRIM_MID, f'pilot_{code}_low') for code in PILOT_CODES]
    run_deck(pilot_deck(runs, vdd, directory), 'pilot', directory)
    pilot = {}
    for name, *_ in runs:
        time, values = read_wave(os.path.join(directory, name + '.raw'))
        try:
            pilot[name] = ring_period(time, values, level, PILOT_SKIP, PILOT_PERIODS)
        except MeasurementError as error:
            raise MeasurementError(f'{name}: {error}') from error

    # Every band in one run, up the codes at the low end and back down at the high end
    segments = [(code, VCTRL_LOW, TRIM_MID) for code in range(CODES)]
    segments += [(code, VCTRL_HIGH, TRIM_MID) for code in reversed(range(CODES))]
    expected = [float(np.interp(code, PILOT_CODES, [pilot[f'pilot_{point}_{"low" if vctrl == VCTRL_LOW else "high"}']
                                                    for point in PILOT_CODES]))
                for code, vctrl, _ in segments]
    durations = [BAND_WINDOW * period for period in expected]
    text, starts = sweep_deck('dline coarse bands', segments, durations, vdd, directory, 'bands')
    run_deck(text, 'bands', directory)
    measured = sweep_periods(directory, 'bands', starts, durations, expected, 1, level)
    found = {(code, vctrl): period for (code, vctrl, _), period in zip(segments, measured)}
    bands = [(code, 1e-9 / found[code, VCTRL_LOW], 1e-9 / found[code, VCTRL_HIGH]) for code in range(CODES)]
    with open(os.path.join(directory, 'bands.csv'), 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['code', f'f_ghz_at_{VCTRL_LOW}', f'f_ghz_at_{VCTRL_HIGH}'])
        for code, f_low, f_high in bands:
            writer.writerow([code, f'{f_low:.5f}', f'{f_high:.5f}'])

    # Trim and sensitivity at the codes nearest 3, 4 and 5 GHz, each bounded by its band's low end
    chosen = {key: nearest_code(bands, target) for key, target in TARGETS_GHZ.items()}
    segments = [(chosen[key], VCTRL_MID, trim) for key in TARGETS_GHZ for trim in TRIM_POINTS]
    segments += [(chosen[4], VCTRL_MID + sign * SENS_STEP, TRIM_MID) for sign in (-1, 1)]
    expected = [found[code, VCTRL_LOW] for code, _, _ in segments]
    durations = [(TRIM_PERIODS + 2) * period for period in expected]
    text, starts = sweep_deck('dline trim and sensitivity', segments, durations, vdd, directory, 'trim')
    run_deck(text, 'trim', directory)
    measured = sweep_periods(directory, 'trim', starts, durations, expected, TRIM_PERIODS, level)

    count = len(TRIM_POINTS)
    trim = {key: dict(zip(TRIM_POINTS, measured[index * count:(index + 1) * count]))
            for index, key in enumerate(TARGETS_GHZ)}
    steps = [trim_step_max_pct(trim[key]) for key in TARGETS_GHZ]
    sensitivity = fine_sensitivity(measured[-2], trim[4][TRIM_MID], measured[-1], SENS_STEP)

    print(f'overlap_pct = {band_overlap_pct(bands):.2f}')
    print(f'fmin_ghz = {min(row[1] for row in bands):.4f}')
    print(f'fmax_ghz = {max(row[2] for row in bands):.4f}')
    print(f'trim_step_max_pct = {max(steps):.4f}')
    print(f'trim_range_pct = {trim_range_pct(trim[4]):.3f}')
    print(f'fine_sens_per_v = {sensitivity:.4f}')
    for key in TARGETS_GHZ:
        print(f'code_{key}g = {chosen[key]}')
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f'dline bench failed: {error}', file=sys.stderr)
        sys.exit(1)
