import math
from types import SimpleNamespace

import numpy as np
import pytest

import dline
from dline import MeasurementError


@pytest.fixture(scope='module')
def case_raw(tmp_path_factory, run_deck):
    return run_deck('dline_ring', tmp_path_factory.mktemp('dline'))


def square_wave(period, cycles, step=1e-12, vdd=0.7):
    samples = int(round(period / step))
    index = np.arange(cycles * samples)
    return index * step, np.where(index % samples < samples // 2, vdd, 0.0)


def linear_bands(count=64, top=6.0, step=0.05, width=0.125):
    return [(code, top - step * code, top - step * code + width) for code in range(count)]


# WAVEFORMS

def test_period_of_known_raw(case_raw):
    time, values = dline.read_wave(str(case_raw), 'v(fast)')
    assert dline.ring_period(time, values, 0.35, 2, 12) == pytest.approx(250e-12, abs=0.01e-12)
    time, values = dline.read_wave(str(case_raw), 'v(slow)')
    assert dline.ring_period(time, values, 0.35, 2, 10) == pytest.approx(333.333e-12, abs=0.01e-12)


def test_rising_edges_only():
    time, values = square_wave(200e-12, 6)
    edges = dline.rising_crossings(time, values, 0.35)
    assert np.allclose(np.diff(edges), 200e-12, atol=1e-14)
    assert np.all(values[np.searchsorted(time, edges[1:] + 20e-12)] > 0.35)


def test_period_not_halved_or_doubled():
    time, values = square_wave(250e-12, 12)
    period = dline.ring_period(time, values, 0.35, 2, 6)
    assert period == pytest.approx(250e-12, rel=1e-3)


def test_unsettled_ring_fails():
    time_a, values_a = square_wave(200e-12, 5)
    time_b, values_b = square_wave(300e-12, 5)
    time = np.concatenate([time_a, time_a[-1] + 1e-12 + time_b])
    values = np.concatenate([values_a, values_b])
    with pytest.raises(MeasurementError, match='not settled'):
        dline.ring_period(time, values, 0.35, 1, 6)


def test_too_few_periods_fail():
    time, values = square_wave(250e-12, 4)
    with pytest.raises(MeasurementError, match='settled periods'):
        dline.ring_period(time, values, 0.35, 2, 3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match='missing'):
        dline.read_wave(str(tmp_path / 'none.raw'))


def test_truncated_raw_fails(case_raw, tmp_path):
    data = case_raw.read_bytes()
    cut = tmp_path / 'cut.raw'
    cut.write_bytes(data[:len(data) // 2])
    with pytest.raises(MeasurementError):
        dline.read_wave(str(cut), 'v(fast)')


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / 'bad.raw'
    bad.write_bytes(b'Title: nothing\nPlotname: \x00\x01garbage\n')
    with pytest.raises(MeasurementError):
        dline.read_wave(str(bad))


def test_missing_trace_fails(case_raw):
    with pytest.raises(MeasurementError):
        dline.read_wave(str(case_raw), 'v(ring)')


def two_segment_edges():
    # 200 ps edges up to 2 ns, then 300 ps edges to 5 ns
    return np.concatenate([np.arange(10e-12, 2e-9, 200e-12), np.arange(2.11e-9, 5e-9, 300e-12)])


def test_segment_periods_in_order():
    edges = two_segment_edges()
    assert dline.segment_period(edges, 0.0, 2e-9, 200e-12, 3) == pytest.approx(200e-12)
    assert dline.segment_period(edges, 2e-9, 5e-9, 300e-12, 3) == pytest.approx(300e-12)


def test_segment_skips_settling():
    edges = two_segment_edges()
    # the first 300 ps of the second segment would bring in the 110 ps gap at the switch
    assert dline.segment_period(edges, 1.9e-9, 5e-9, 300e-12, 2) == pytest.approx(300e-12)


def test_segment_too_short_fails():
    edges = two_segment_edges()
    with pytest.raises(MeasurementError, match='settled periods'):
        dline.segment_period(edges, 2e-9, 2.6e-9, 300e-12, 1)


def test_segment_not_settled_fails():
    edges = two_segment_edges()
    with pytest.raises(MeasurementError, match='not settled'):
        dline.segment_period(edges, 1.0e-9, 5e-9, 200e-12, 3)


def test_band_period_from_falling_edges_only_where_allowed():
    # one rising edge after settling, two falling ones
    rising = np.array([100e-12, 300e-12, 500e-12])
    falling = np.array([190e-12, 390e-12, 590e-12])
    assert dline.band_period(rising, falling, 0.0, 600e-12, 350e-12, True) == pytest.approx(200e-12)
    with pytest.raises(MeasurementError, match='settled periods'):
        dline.band_period(rising, falling, 0.0, 600e-12, 350e-12, False)
    # rising edges are used whenever they suffice
    assert dline.band_period(rising, falling + 5e-12, 0.0, 600e-12, 50e-12, True) == pytest.approx(200e-12)


def test_pwl_controls():
    assert dline.pwl([0.35, 0.35, 0.35], [0.0, 1e-9, 2e-9]) == 'dc 0.35'
    text = dline.pwl([0.0, 0.7, 0.7, 0.0], [0.0, 1e-9, 2e-9, 3e-9], edge=5e-12)
    assert text == 'pwl(0 0 1000p 0 1005p 0.7 3000p 0.7 3005p 0)'


# BANDS

def test_overlap_of_uniform_family():
    # every pair shares 0.075 of a 0.125 GHz band
    assert dline.band_overlap_pct(linear_bands()) == pytest.approx(60.0)


@pytest.mark.parametrize('worst', [0, 62])
def test_overlap_minimum_found_at_either_end(worst):
    bands = linear_bands()
    # move every band after the worst pair 0.05 GHz lower, so that pair shares 0.025 GHz
    bands = [(code, low - 0.05, high - 0.05) if code > worst else (code, low, high) for code, low, high in bands]
    assert dline.band_overlap_pct(bands) == pytest.approx(20.0)


def test_overlap_uses_narrower_band():
    bands = [(0, 5.0, 5.4), (1, 4.9, 5.1)]
    # shared 0.1 GHz of the 0.2 GHz band
    assert dline.band_overlap_pct(bands) == pytest.approx(50.0)
    assert dline.band_overlap_pct([(0, 4.9, 5.1), (1, 5.0, 5.4)]) == pytest.approx(50.0)


def test_gap_gives_zero_overlap():
    bands = [(0, 5.0, 5.2), (1, 4.7, 4.9)]
    assert dline.band_overlap_pct(bands) == 0.0


def test_missing_band_fails():
    bands = linear_bands()
    del bands[17]
    with pytest.raises(MeasurementError, match='codes'):
        dline.band_overlap_pct(bands)


def test_nan_band_fails():
    bands = linear_bands()
    bands[30] = (30, math.nan, 3.2)
    with pytest.raises(MeasurementError, match='invalid'):
        dline.band_overlap_pct(bands)


def test_swapped_columns_fail():
    bands = [(code, high, low) for code, low, high in linear_bands()]
    with pytest.raises(MeasurementError, match='swapped'):
        dline.band_overlap_pct(bands)


def test_nearest_code():
    bands = linear_bands()
    # centre of code k is 6.0625 - 0.05 k
    assert dline.nearest_code(bands, 4.0) == 41
    assert dline.nearest_code(bands, 3.0) == 61
    assert dline.nearest_code(bands, 9.0) == 0
    assert dline.nearest_code(bands, 0.5) == 63


# GUESSES AND WINDOWS

def test_pilot_guesses_use_earlier_runs_only():
    runs = dline.pilot_runs()
    names = [run[0] for run in runs]
    assert runs[0][4] == f'{dline.FIRST_PERIOD_GUESS}'
    for index, (name, code, vctrl, trim, guess) in enumerate(runs):
        assert trim == dline.TRIM_MID
        for used in set(word.strip('()$') for word in guess.split() if word.startswith(('$', '($'))):
            assert used.removeprefix('period_') in names[:index]
    assert sorted((code, vctrl) for _, code, vctrl, _, _ in runs) == sorted(
        (code, vctrl) for code in dline.PILOT_CODES for vctrl in (dline.VCTRL_LOW, dline.VCTRL_HIGH))


def test_pilot_extrapolation_is_linear():
    runs = {run[0]: run[4] for run in dline.pilot_runs()}
    guess = runs['pilot_63_low']
    for name, value in (('pilot_32_low', 375e-12), ('pilot_0_low', 137e-12)):
        guess = guess.replace(f'$period_{name}', f'{value}')
    assert eval(guess, {'__builtins__': {}}) == pytest.approx(375e-12 + (375e-12 - 137e-12) * 31 / 32, rel=1e-3)


def edges_after(window, settle, period, phase, high):
    # rising edges at phase + k T, falling edges a share HIGH of a period later
    rising = phase + period * np.arange(-1, 20)
    falling = rising + high * period
    kept = [edges[(edges >= settle) & (edges <= window)] for edges in (rising, falling)]
    return [len(edges) for edges in kept]


@pytest.mark.parametrize('phase', np.linspace(0, 1, 41)[:-1])
def test_windows_hold_the_periods_at_any_phase(phase):
    period = 300e-12
    settle = dline.SETTLE * period
    rising_only = dline.windows([period], [dline.SETTLE], [dline.BAND_PERIODS], 1.0)[0]
    assert edges_after(rising_only, settle, period, phase * period, 0.47)[0] >= dline.BAND_PERIODS + 1
    either = dline.windows([period], [dline.SETTLE], [dline.BAND_PERIODS], 1.0, [dline.HIGH_SHARE])[0]
    for high in (0.45, 0.5, 0.55):
        assert max(edges_after(either, settle, period, phase * period, high)) >= dline.BAND_PERIODS + 1
    trim = dline.windows([period], [dline.SETTLE], [dline.TRIM_PERIODS], 1.0)[0]
    assert edges_after(trim, settle, period, phase * period, 0.47)[0] >= dline.TRIM_PERIODS + 1


def test_window_grows_with_margin_and_settling():
    assert dline.windows([100e-12], [0.5], [1], 1.04) == [pytest.approx(100e-12 * (0.5 + 2 * 1.04))]
    assert dline.windows([100e-12], [1.5], [6], 1.02, [0.6]) == [pytest.approx(100e-12 * (1.5 + 6.6 * 1.02))]


def test_period_at_control_voltage():
    found = {(5, dline.VCTRL_LOW): 250e-12, (5, dline.VCTRL_HIGH): 200e-12}
    assert dline.period_at(found, 5, dline.VCTRL_LOW) == pytest.approx(250e-12)
    assert dline.period_at(found, 5, dline.VCTRL_HIGH) == pytest.approx(200e-12)
    # frequency midway, 4.5 GHz
    assert dline.period_at(found, 5, dline.VCTRL_MID) == pytest.approx(1 / 4.5e9)


def test_trim_guess_covers_the_slow_trims():
    assert dline.trim_guess(250e-12, dline.TRIM_MID) == 250e-12
    assert dline.trim_guess(250e-12, 32) == 250e-12
    # trim 0 runs up to 102 % slower than mid (ff, 5 GHz code)
    assert dline.trim_guess(250e-12, 0) >= 250e-12 * 2.02
    assert dline.trim_guess(250e-12, 1) < dline.trim_guess(250e-12, 0)


def test_band_groups_by_step():
    expected = [200e-12, 450e-12, 520e-12, 900e-12, 480e-12]
    groups = dline.band_groups(expected, SimpleNamespace(process='ss'))
    assert [(name, indices) for _, name, indices in groups] == [('bands', [0, 1, 4]), ('bands_slow', [2, 3])]
    assert [step for step, _, _ in groups] == [dline.TMAX['ss'], dline.SLOW_TMAX['ss']]
    groups = dline.band_groups(expected, SimpleNamespace(process='tt'))
    assert groups == [(dline.TMAX['tt'], 'bands', [0, 1, 2, 3, 4])]


# TRIM AND SENSITIVITY

def test_trim_levels_turn_on_units_in_order():
    levels = dline.trim_levels(17, 0.7)
    assert sorted(unit for unit, level in levels.items() if level > 0) == list(range(17))
    assert len(levels) == dline.UNITS
    # stage j mod 4 holds unit j, so the stages differ by at most one unit
    counts = [sum(1 for unit in range(17) if unit % 4 == stage) for stage in range(4)]
    assert counts == [5, 4, 4, 4]


def test_trim_levels_partial_gate():
    levels = dline.trim_levels(16, 0.7, 0.35)
    assert levels[16] == 0.35 and levels[15] == 0.7 and levels[17] == 0.0
    assert dline.trim_levels(32, 0.7, 0.35)[31] == 0.7
    with pytest.raises(MeasurementError, match='outside'):
        dline.trim_levels(33, 0.7)


def test_trim_range():
    up, down = dline.trim_range_pct({0: 400e-12, 16: 250e-12, 32: 200e-12})
    assert up == pytest.approx(20.0)
    assert down == pytest.approx(60.0)
    with pytest.raises(MeasurementError, match='speed'):
        dline.trim_range_pct({0: 240e-12, 16: 250e-12, 32: 260e-12})
    with pytest.raises(MeasurementError, match='missing'):
        dline.trim_range_pct({0: 260e-12, 32: 240e-12})


# SLEW

LEVELS = [0.7 * index / 8 for index in range(9)]
RATIOS = [1 - 0.02 * index / 8 for index in range(9)]        # linear in the gate, 2 % in all


def rc_wave(tau, stop, rising=True):
    time = np.linspace(0.0, stop, 20001)
    gate = 0.7 * (1 - np.exp(-time / tau)) if rising else 0.7 * np.exp(-time / tau)
    return time, gate


@pytest.mark.parametrize('rising', [True, False])
def test_slew_of_a_linear_unit_is_the_rc_time(rising):
    tau = 1e-6
    cycles, settle, step = dline.slew_figures(LEVELS, RATIOS, *rc_wave(tau, 10 * tau, rising), rising=rising)
    assert cycles == pytest.approx(math.log(9) * tau / dline.T_REF, rel=2e-3)
    assert settle == pytest.approx(math.log(100) * tau / dline.T_REF, rel=2e-3)
    # steepest at the start: 2 % times T_REF / tau, over the smallest ratio
    assert step == pytest.approx(2 * (1 - math.exp(-dline.T_REF / tau)) / 0.98, rel=1e-2)


def test_slew_threshold_unit_falls_faster_than_it_rises():
    ratios = [1.0, 1.0, 1.0, 1.0, 0.996, 0.99, 0.985, 0.982, 0.98]
    on = dline.slew_figures(LEVELS, ratios, *rc_wave(1e-6, 10e-6, True), rising=True)
    off = dline.slew_figures(LEVELS, ratios, *rc_wave(1e-6, 10e-6, False), rising=False)
    assert off[0] < on[0]


def test_slew_unfinished_or_garbled_fails():
    with pytest.raises(MeasurementError, match='only'):
        dline.slew_figures(LEVELS, RATIOS, *rc_wave(1e-6, 3e-6), rising=True)
    time, gate = rc_wave(1e-6, 10e-6)
    with pytest.raises(MeasurementError, match='garbled'):
        dline.slew_figures(LEVELS, RATIOS, time[::-1], gate, rising=True)
    with pytest.raises(MeasurementError, match='garbled'):
        dline.slew_figures(LEVELS, RATIOS, time, gate[:-5], rising=True)
    with pytest.raises(MeasurementError, match='non-finite'):
        dline.slew_figures(LEVELS, RATIOS, time, np.where(time > 5e-6, np.nan, gate), rising=True)


def test_slew_waves_split_at_the_switch():
    time = np.linspace(0, 2e-6, 201)
    gate = np.where(time < 1e-6, time, 2e-6 - time)
    (up_time, up_gate), (down_time, down_gate) = dline.slew_waves(time, gate, 1e-6)
    assert up_time[0] == 0 and up_time[-1] < 1e-6
    assert down_time[0] > 0 and down_time[-1] == pytest.approx(1e-6)
    with pytest.raises(MeasurementError, match='shorter'):
        dline.slew_waves(time, gate, 3e-6)


def test_gate_ratios():
    periods = [250e-12 * ratio for ratio in RATIOS]
    assert dline.gate_ratios(LEVELS, periods) == pytest.approx(RATIOS)
    with pytest.raises(MeasurementError, match='speed'):
        dline.gate_ratios(LEVELS, periods[::-1])
    with pytest.raises(MeasurementError, match='one period'):
        dline.gate_ratios(LEVELS, periods[:-1])
    with pytest.raises(MeasurementError, match='invalid'):
        dline.gate_ratios(LEVELS, [math.nan] + periods[1:])
    with pytest.raises(MeasurementError, match='unit off'):
        dline.gate_ratios([0.05] + LEVELS[1:], periods)


def test_fine_sensitivity_sign_and_size():
    def period(vctrl):
        return 250e-12 * (1 - 0.8 * (vctrl - 0.35))
    s = dline.fine_sensitivity(period(0.30), period(0.35), period(0.40), 0.05)
    assert s == pytest.approx(0.8)
    assert dline.fine_sensitivity(period(0.40), period(0.35), period(0.30), 0.05) == pytest.approx(-0.8)
    with pytest.raises(MeasurementError):
        dline.fine_sensitivity(math.nan, period(0.35), period(0.40), 0.05)


# LOADS

CELL = """.subckt gate vdd vss a en y wire=0.15f
NMp1 y a vdd vdd pmos_lvt l=20n nfin=2
NMn1 y a x vss nmos_lvt l=20n nfin=2
NMn2 x en vss vss nmos_lvt l=20n nfin=2
NMp9 z y vdd vdd pmos_lvt l=20n nfin=9
cw_y y vss {wire*cscale}
cw_x x vss {wire*cscale}
cw_z z vss {wire*cscale}
.ends gate
"""


def test_input_gates_copy_the_named_devices():
    lines = dline.input_gates(CELL, 'gate', ('a',), ('mp1', 'mn1', 'mn2'), {'en': 'vss'})
    assert lines[0] == '.subckt gate_in vdd vss a wire=0.15f'
    assert 'NMn2 x vss vss vss nmos_lvt l=20n nfin=2' in lines
    assert 'NMp1 y a vdd vdd pmos_lvt l=20n nfin=2' in lines
    # wire loads follow the copied nets only
    assert [line.split()[0] for line in lines if line.startswith('cw_')] == ['cw_y', 'cw_x']
    assert lines[-1] == '.ends gate_in'


def test_input_gates_of_a_missing_device_fail():
    with pytest.raises(MeasurementError, match='lacks mp2'):
        dline.input_gates(CELL, 'gate', ('a',), ('mp1', 'mp2'), {})
    with pytest.raises(MeasurementError, match='not in the netlist'):
        dline.input_gates(CELL, 'pfd', ('ring',), ('mpgr1',), {})
