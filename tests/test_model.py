import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import synthetic_params as synthetic  # noqa: E402
from model import ring  # noqa: E402
from model.loop import Controls, Loop, ResponseError, model_error_pct, settled_response  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

CASES = Path(__file__).parent / "cases"
T_REF = 4e-9
DIVIDE = {0: 12, 1: 16, 2: 20}
CODE_FOR = {0: 37, 1: 16, 2: 5}       # coarse code that reaches 4 ns near mid window at each N


def controls(**changes):
    fields = dict(pd=False, preset=False, en=True, inj_en=True, restart=False, nsel=1, icp=2, coarse=16, trim=32)
    fields.update(changes)
    return Controls(**fields)


def vctrl_for(code, period):
    """Control voltage that gives the period on the linear synthetic ring at 25 degC and mid trim."""
    return 0.35 - (period / synthetic.code_period(code) - 1) / synthetic.SENSITIVITY


def hold(loop, setting):
    """Restart and the counter's hold cycle with the pump off, as the sequencer runs them."""
    loop.step(replace(setting, restart=True, en=False))
    return loop.step(replace(setting, en=False))


def injection_errors(loop, setting, count):
    hold(loop, setting)
    errors = []
    for _ in range(count * 3):
        error = loop.step(setting).error_s
        if not math.isnan(error):
            errors.append(error)
        if len(errors) == count:
            return np.array(errors)
    raise AssertionError(f"only {len(errors)} injections")


def loop_beta(params, divide, code, icp):
    """beta = N K_T I / C, from the tables: K_T from the band ends, I from the charge curve's ends."""
    temp = params.band_temps_c.index(25.0)
    lower, upper = params.band_codes[0], params.band_codes[-1]
    share = (code - lower) / (upper - lower)
    periods = np.array(params.band_period[temp])
    curve = (1 - share) * periods[0] + share * periods[-1]
    k_t = (curve[0] - curve[-1]) / (params.band_vctrl[-1] - params.band_vctrl[0])
    gain = (params.pfd_charge[-1] - params.pfd_charge[0]) / (params.pfd_error[-1] - params.pfd_error[0])
    return divide * k_t * gain * (params.icp_a[icp] / params.icp_a[2]) / params.c_loop


# LOOP GAIN

@pytest.mark.parametrize("nsel", [0, 1, 2])
@pytest.mark.parametrize("icp", [2, 3])
def test_error_falls_by_one_minus_beta(nsel, icp):
    params = synthetic.params()
    divide, code = DIVIDE[nsel], CODE_FOR[nsel]
    loop = Loop(params, vctrl=vctrl_for(code, (T_REF + 20e-12) / divide))
    errors = injection_errors(loop, controls(nsel=nsel, icp=icp, coarse=code), 10)

    beta = loop_beta(params, divide, code, icp)
    assert 0.15 < beta < 0.3
    assert errors[0] == pytest.approx(20e-12, rel=1e-9)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(9, 1 - beta), rel=1e-9)


def test_partial_capture_keeps_part_of_the_last_error():
    capture = 0.6
    params = synthetic.params(capture=capture)
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF + 20e-12) / 16))
    errors = injection_errors(loop, controls(), 12)

    beta = loop_beta(params, 16, 16, 2)
    expected = [20e-12]
    free = 20e-12
    for _ in range(11):
        free -= beta * expected[-1]
        expected.append((1 - capture) * expected[-1] + free)
    assert errors == pytest.approx(np.array(expected), rel=0, abs=20e-12 * 1e-9)


def test_linear_capture_curve_equals_the_share():
    share = 0.6
    linear_curve = synthetic.params(capture=share, capture_error_t=[-0.25, 0.25],
                                    capture_shift_t=[-(1 - share) * 0.25, (1 - share) * 0.25])
    start = vctrl_for(16, (T_REF + 20e-12) / 16)
    by_curve = injection_errors(Loop(linear_curve, vctrl=start), controls(), 12)
    by_share = injection_errors(Loop(synthetic.params(capture=share), vctrl=start), controls(), 12)
    assert by_curve == pytest.approx(by_share, rel=0, abs=1e-18)


def test_capture_curve_pulls_a_late_ring_further():
    # Full capture up to 10 ps, and 0.3 of any further error pulled beyond the reference.
    period = synthetic.code_period(16)
    knee = 10e-12 / period
    curved = synthetic.params(capture_error_t=[-0.25, knee, 0.25], capture_shift_t=[0.0, 0.0, -0.3 * (0.25 - knee)])
    loop = Loop(curved, vctrl=vctrl_for(16, (T_REF + 20e-12) / 16))
    errors = injection_errors(loop, controls(), 2)

    beta = loop_beta(curved, 16, 16, 2)
    free = 20e-12 - beta * errors[0]
    assert errors[0] == pytest.approx(20e-12, rel=1e-6)
    assert errors[1] == pytest.approx(free - 0.3 * (errors[0] - 10e-12), rel=1e-3)


def test_leakage_sets_the_settled_error():
    params = synthetic.params(leak_a=2e-9)
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF + 10e-12) / 16))
    errors = injection_errors(loop, controls(), 150)
    # Up leakage is cancelled by a DN charge, so the ring settles early.
    assert errors[-1] == pytest.approx(-2e-9 * T_REF / synthetic.GAIN, rel=1e-6)


def test_loop_nulls_the_charge_at_the_pin_offset():
    params = synthetic.params(pin_offset_s=5e-12)
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF + 20e-12) / 16))
    errors = injection_errors(loop, controls(), 150)
    assert errors[-1] == pytest.approx(5e-12, rel=1e-6)


# UP AND DN SWAPPED

def test_swapped_pump_is_rejected():
    errors = np.linspace(-200e-12, 200e-12, 9)
    with pytest.raises(ParamsError, match="swapped"):
        synthetic.params(pfd_error=list(errors), pfd_charge=list(-synthetic.GAIN * errors))


def test_swapped_pump_diverges():
    params = synthetic.params()
    params.pfd_charge = [-charge for charge in params.pfd_charge]
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF + 10e-12) / 16))
    errors = injection_errors(loop, controls(), 4)
    beta = loop_beta(synthetic.params(), 16, 16, 2)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(3, 1 + beta), rel=1e-9)


# GARBLED CHARACTERISATION

def garble(text, how):
    if how == "truncated":
        return text[: len(text) // 2]
    data = json.loads(text)
    if how == "missing field":
        del data["c_loop"]
    elif how == "unknown field":
        data["c_loops"] = 1e-12
    elif how == "ragged band table":
        data["band_period"][1].pop()
    elif how == "missing temperature":
        data["band_period"].pop()
    elif how == "non-monotonic band":
        row = data["band_period"][0][2]
        row[2], row[3] = row[3], row[2]
    elif how == "inverted control":
        data["band_period"] = [[row[::-1] for row in table] for table in data["band_period"]]
    elif how == "nan":
        data["leak_a"] = float("nan")
    elif how == "nan in table":
        data["pfd_charge"][3] = float("nan")
    elif how == "text in table":
        data["band_vctrl"][0] = "0.2"
    elif how == "negative handover":
        data["handover_s"] = -1e-12
    return json.dumps(data)


@pytest.mark.parametrize("how", ["truncated", "missing field", "unknown field", "ragged band table",
                                 "missing temperature", "non-monotonic band", "inverted control", "nan",
                                 "nan in table", "text in table", "negative handover"])
def test_garbled_parameters_fail(tmp_path, how):
    path = tmp_path / "params.json"
    synthetic.params().save(path)
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "params.json")


def test_parameters_survive_a_round_trip(tmp_path):
    params = synthetic.realistic()
    params.save(tmp_path / "params.json")
    assert asdict(Params.load(tmp_path / "params.json")) == asdict(params)


# RING PERIOD

def test_period_interpolates_code_trim_vctrl_and_temperature():
    params = synthetic.params()
    ratio = 1 - synthetic.TRIM_STEP * (40 - 32)
    expected = synthetic.linear_period(37, 0.31, 60.0) * ratio
    assert ring.period(params, 37, 40, 0.31, 60.0) == pytest.approx(expected, rel=1e-12)


def test_period_is_held_beyond_the_reach():
    params = synthetic.params()
    reach = ring.VCTRL_REACH * 0.3
    edge = synthetic.linear_period(16, 0.5 + reach, 25.0)
    assert ring.period(params, 16, 32, 0.5 + reach) == pytest.approx(edge, rel=1e-12)
    assert ring.period(params, 16, 32, 0.7) == pytest.approx(edge, rel=1e-12)
    assert ring.period(params, 16, 32, 0.0) == pytest.approx(synthetic.linear_period(16, 0.2 - reach, 25.0),
                                                            rel=1e-12)


def test_single_temperature_has_no_drift():
    params = synthetic.params(band_temps_c=[25.0], band_period=synthetic.params().band_period[1:2])
    assert ring.period(params, 16, 32, 0.35, 125.0) == ring.period(params, 16, 32, 0.35, -40.0)


@pytest.mark.parametrize("coarse, trim, temp", [(64, 32, 25.0), (-1, 32, 25.0), (16, 64, 25.0), (16, 32, 126.0)])
def test_codes_and_temperatures_outside_the_tables_fail(coarse, trim, temp):
    with pytest.raises(ValueError):
        ring.period(synthetic.params(), coarse, trim, 0.35, temp)


def test_invalid_controls_fail():
    loop = Loop(synthetic.params())
    with pytest.raises(ValueError):
        loop.step(controls(nsel=4))
    with pytest.raises(ValueError):
        loop.step(controls(coarse=64))


# SEARCH AND FREE RUN

@pytest.mark.parametrize("nsel, code", [(0, 0), (1, 40), (2, 9), (3, 63)])
def test_free_run_fb_count(nsel, code):
    params = synthetic.params()
    loop = Loop(params, seed=3)
    setting = controls(preset=True, en=False, inj_en=False, nsel=nsel, coarse=code)
    for _ in range(8):
        loop.step(setting)
    times = []
    for index in range(32):
        times += [index * T_REF + time for time in loop.step(setting).fb_times]

    spacing = DIVIDE.get(nsel, 20) * synthetic.linear_period(code, 0.35, 25.0)
    assert abs(len(times) - 32 * T_REF / spacing) <= 1
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, spacing), rel=1e-9)


def test_restart_launches_the_count_from_the_reference_edge():
    params = synthetic.params()
    loop = Loop(params, vctrl=0.35)
    assert loop.step(controls(restart=True, en=False)).fb_times == ()
    # The counter holds the ring until the reference falls, so the launch is one edge later.
    assert loop.step(controls(en=False, inj_en=False)).fb_times == ()
    launch = loop.step(controls(en=False, inj_en=False))
    period = synthetic.linear_period(16, 0.35, 25.0)
    assert launch.fb_times == ()
    first = 16 * period + params.fb_delay_s - T_REF
    assert loop.step(controls(en=False, inj_en=False)).fb_times == pytest.approx((first, first + 16 * period),
                                                                                 abs=1e-18)



@pytest.mark.parametrize("en", [False, True])
def test_held_ring_pumps_dn_until_the_launch(en):
    # The held ring node rises half a ring period after the reference falls, and the launch edge ends DN.
    params = synthetic.params()
    loop = Loop(params, vctrl=0.35)
    restart = loop.step(controls(restart=True, en=en))
    held = loop.step(controls(en=en))
    launch = loop.step(controls(en=en))
    period = synthetic.linear_period(16, 0.35, 25.0)
    assert restart.vctrl == 0.35
    drop = 40e-6 * (T_REF / 2 - period / 2) / params.c_loop if en else 0.0
    assert 0.35 - held.vctrl == pytest.approx(drop, rel=1e-9, abs=1e-15)
    assert (held.early, held.outw) == (en, en)
    assert launch.vctrl == held.vctrl
    assert held.fb_times == launch.fb_times == ()


# SEL WINDOW

def test_ring_in_the_reference_low_half_stalls():
    params = synthetic.params()
    vctrl = vctrl_for(0, 3e-9 / 16)
    loop = Loop(params, vctrl=vctrl)
    assert hold(loop, controls(coarse=0)).fb_times == ()
    assert loop.step(controls(coarse=0, en=False)).fb_times == ()

    stalled = loop.step(controls(coarse=0))
    assert stalled.error_s == pytest.approx(-1e-9, rel=1e-9)
    assert stalled.fb_times == pytest.approx((params.fb_delay_s,), abs=1e-18)
    assert stalled.early and stalled.outw
    # DN stays on for the whole nanosecond, far beyond the charge curve's end.
    assert stalled.vctrl - vctrl == pytest.approx(-40e-6 * 1e-9 / params.c_loop, rel=1e-9)


def test_slow_ring_stalls_every_other_period():
    # N T of 7.5 ns puts every counted edge 0.5 ns before a reference edge, so every vote reads early.
    params = synthetic.params()
    loop = Loop(params, vctrl=vctrl_for(46, 7.5e-9 / 20))
    hold(loop, controls(nsel=2, coarse=46))
    cycles = [loop.step(controls(nsel=2, coarse=46, en=False)) for _ in range(13)]
    injected = [cycle for cycle in cycles if not math.isnan(cycle.error_s)]
    assert len(injected) == 6
    assert all(cycle.early and cycle.outw for cycle in injected)
    assert [cycle.error_s for cycle in injected] == pytest.approx([-0.5e-9] * 6, rel=1e-9)
    assert sum(len(cycle.fb_times) for cycle in cycles) == 6


def test_free_ring_passes_the_reference_low_half():
    params = synthetic.params()
    loop = Loop(params, vctrl=vctrl_for(0, 3e-9 / 16))
    hold(loop, controls(coarse=0))
    launch = loop.step(controls(coarse=0, en=False, inj_en=False))
    assert launch.fb_times == pytest.approx((3e-9 + params.fb_delay_s,), abs=1e-18)


def test_late_ring_is_injected_at_sel_rise():
    params = synthetic.params()
    period = (T_REF + 100e-12) / 16
    loop = Loop(params, vctrl=vctrl_for(16, period))
    errors = injection_errors(loop, controls(en=False), 2)
    rise = params.sel_rise_t * period
    assert errors[0] == pytest.approx(100e-12, rel=1e-9)
    assert errors[1] == pytest.approx(100e-12 + rise + 100e-12, rel=1e-9)


def first_injection_100ps_late(params):
    """Ring period, start vctrl and the first injection after restart, for a ring 100 ps late a reference period."""
    period = (T_REF + 100e-12) / 16
    vctrl = vctrl_for(16, period)
    loop = Loop(params, vctrl=vctrl)
    hold(loop, controls())
    loop.step(controls())
    return period, vctrl, loop.step(controls())


def test_late_ring_gets_a_window_limited_pulse():
    params = synthetic.params()
    period, vctrl, late = first_injection_100ps_late(params)
    assert late.outw and not late.early
    assert late.fb_times == pytest.approx((100e-12 + params.sel_rise_t * period + params.fb_delay_s,), abs=1e-18)
    # UP runs from sel rise to the ring edge, not from the reference edge.
    width = -params.sel_rise_t * period
    assert late.vctrl - vctrl == pytest.approx(synthetic.GAIN * width / params.c_loop, rel=1e-9)


def test_late_ring_pulse_starts_when_the_gates_open():
    params = synthetic.params(gate_open_s=10e-12)
    period, vctrl, late = first_injection_100ps_late(params)
    width = -params.sel_rise_t * period - params.gate_open_s
    assert late.vctrl - vctrl == pytest.approx(synthetic.GAIN * width / params.c_loop, rel=1e-9)


def test_late_ring_with_a_short_pulse_is_out_of_window():
    # sel leads the ring edge by 12.5 ps, so the late ring's pulse is well inside the 30 ps window.
    params = synthetic.params(sel_rise_t=-0.05)
    period, _, late = first_injection_100ps_late(params)
    assert -params.sel_rise_t * period < params.outw_window_s
    assert late.outw and not late.early


def test_reference_before_the_gates_open_is_out_of_window():
    # The reference comes 5 ps after sel rises and 5 ps before the gates open, and is counted there.
    params = synthetic.params(sel_rise_t=-0.1, gate_open_s=10e-12)
    period = (T_REF + 20e-12) / 16
    vctrl = vctrl_for(16, period)
    loop = Loop(params, vctrl=vctrl)
    hold(loop, controls())
    loop.step(controls())
    cycle = loop.step(controls())
    assert cycle.error_s == pytest.approx(20e-12, rel=1e-9)
    assert cycle.outw and not cycle.early
    width = -params.sel_rise_t * period - params.gate_open_s
    assert cycle.vctrl - vctrl == pytest.approx(synthetic.GAIN * width / params.c_loop, rel=1e-9)


@pytest.mark.parametrize("start", [-100e-12, 100e-12])
def test_ring_ahead_of_the_handover_passes(start):
    # sel leads the ring edge by 62.5 ps here, so an 80 ps handover lets the ring through.
    params = synthetic.params(handover_s=80e-12)
    period = (T_REF + start) / 16
    vctrl = vctrl_for(16, period)
    errors = injection_errors(Loop(params, vctrl=vctrl), controls(en=False), 3)
    assert errors == pytest.approx(start * np.arange(1, 4), rel=1e-9)

    loop = Loop(params, vctrl=vctrl)
    first = injection_errors(loop, controls(), 1)
    width = params.sel_fall_t * period if start < 0 else -params.sel_rise_t * period
    assert first[0] == pytest.approx(start, rel=1e-9)
    assert loop.vctrl - vctrl == pytest.approx(np.sign(start) * synthetic.GAIN * width / params.c_loop, rel=1e-9)


def test_late_ring_is_injected_at_the_handover():
    params = synthetic.params(handover_s=20e-12)
    period = (T_REF + 100e-12) / 16
    errors = injection_errors(Loop(params, vctrl=vctrl_for(16, period)), controls(en=False), 2)
    assert errors[1] == pytest.approx(100e-12 + params.sel_rise_t * period + 20e-12 + 100e-12, rel=1e-9)


def test_early_ring_in_window_is_captured():
    params = synthetic.params()
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF - 20e-12) / 16))
    hold(loop, controls(en=False))
    loop.step(controls(en=False))
    cycle = loop.step(controls(en=False))
    assert cycle.error_s == pytest.approx(-20e-12, rel=1e-9)
    assert cycle.early and not cycle.outw
    assert cycle.fb_times == pytest.approx((params.fb_delay_s,), abs=1e-18)


# CONTROLS

def test_preset_pd_and_enable():
    params = synthetic.params(leak_a=1e-9)
    loop = Loop(params, vctrl=0.2)
    assert loop.step(controls(preset=True)).vctrl == pytest.approx(0.35)
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF + 20e-12) / 16))
    loop.step(controls(restart=True, en=False))
    start = loop.vctrl
    loop.step(controls(pd=True))
    held = loop.step(controls(pd=True))
    assert held.vctrl - start == pytest.approx(2 * 1e-9 * T_REF / params.c_loop, rel=1e-9)
    assert loop.step(controls(en=False)).vctrl == held.vctrl


def test_vmon_levels():
    params = synthetic.params()
    assert Loop(params, vctrl=0.43).step(controls(en=False, inj_en=False)).vhi
    assert Loop(params, vctrl=0.27).step(controls(en=False, inj_en=False)).vlo
    middle = Loop(params, vctrl=0.35).step(controls(en=False, inj_en=False))
    assert not middle.vhi and not middle.vlo


def test_temperature_profile():
    params = synthetic.params()
    loop = Loop(params)
    loop.set_temperature(25.0, 1e6)
    for _ in range(1000):
        loop.step(controls(preset=True, en=False, inj_en=False))
    assert loop.temp_c == pytest.approx(25.0 + 1e6 * 1000 * T_REF)
    loop.set_temperature(120.0, 1e6)
    with pytest.raises(ValueError):
        for _ in range(2000):
            loop.step(controls(preset=True, en=False, inj_en=False))


# FAST PATH

def schedule():
    """Reset, restart, acquisition, a trim move and a fast temperature ramp."""
    phases = [(controls(preset=True, en=False, inj_en=False, coarse=17), 20),
              (controls(preset=True, en=False, restart=True, coarse=17), 1),
              (controls(en=False, coarse=17), 1),
              (controls(coarse=17), 1500),
              (controls(coarse=17, trim=33), 2500)]
    return phases


def run_steps(loop, phases):
    cycles = []
    for setting, count in phases:
        if setting.trim == 33:
            loop.set_temperature(loop.temp_c, 8e6)
        for _ in range(count):
            cycles.append(loop.step(setting))
    return cycles


def test_advance_equals_step():
    params = synthetic.realistic()
    stepped = Loop(params, seed=5)
    cycles = run_steps(stepped, schedule())

    advanced = Loop(params, seed=5)
    index = 0
    calls = 0
    for setting, count in schedule():
        if setting.trim == 33:
            advanced.set_temperature(advanced.temp_c, 8e6)
        left = count
        while left:
            consumed, pattern = advanced.advance(setting, left)
            calls += 1
            assert 1 <= consumed <= left
            for cycle in cycles[index:index + consumed]:
                assert flags(cycle) == flags(pattern)
                assert consumed == 1 or len(cycle.fb_times) == 1
            assert repr(pattern) == repr(cycles[index + consumed - 1])
            index += consumed
            left -= consumed

    assert index == len(cycles)
    assert calls < len(cycles) / 4
    assert np.array_equal(advanced.state, stepped.state)
    assert advanced.temp_c > 100


def flags(cycle):
    return cycle.early, cycle.outw, cycle.vhi, cycle.vlo


def first_change(loop, setting, limit):
    saved = loop.save()
    first = loop.step(setting)
    for index in range(1, limit):
        cycle = loop.step(setting)
        if flags(cycle) != flags(first) or len(cycle.fb_times) != 1 or \
                abs(cycle.fb_times[0] - first.fb_times[0]) > 5e-12:
            loop.restore(saved)
            return index
    raise AssertionError("no change")


def test_advance_stops_at_the_first_differing_cycle():
    # With the pump current off, leakage drags the injected error out of the window.
    params = synthetic.params(leak_a=10e-9)
    loop = Loop(params, vctrl=vctrl_for(16, (T_REF - 2e-12) / 16))
    setting = controls(pd=True)
    hold(loop, setting)
    loop.step(setting)
    change = first_change(loop, setting, 100000)
    assert change > 100

    saved = loop.save()
    consumed, pattern = loop.advance(setting, 10 * change)
    assert consumed == change
    assert pattern.early and not pattern.outw
    assert loop.step(setting).outw

    loop.restore(saved)
    assert loop.advance(setting, change - 7)[0] == change - 7
    assert loop.advance(setting, 10 * change)[0] == 7


def test_changing_fb_count_is_never_repeated():
    loop = Loop(synthetic.params())
    setting = controls(preset=True, en=False, inj_en=False, coarse=63)
    assert [loop.advance(setting, 100)[0] for _ in range(20)] == [1] * 20


def test_save_and_restore_are_exact():
    loop = Loop(synthetic.realistic(), seed=2)
    loop.step(controls(restart=True))
    saved = loop.save()
    first = [loop.step(controls()) for _ in range(50)]
    loop.restore(saved)
    assert repr([loop.step(controls()) for _ in range(50)]) == repr(first)


def test_case_file_matches_the_factory():
    assert asdict(Params.load(CASES / "model_params.json")) == asdict(synthetic.realistic())


def test_realistic_case_locks_at_every_divider():
    params = Params.load(CASES / "model_params.json")
    for nsel, code in CODE_FOR.items():
        loop = Loop(params, vctrl=0.35)
        hold(loop, controls(nsel=nsel, coarse=code))
        cycles = [loop.step(controls(nsel=nsel, coarse=code)) for _ in range(200)]
        assert all(len(cycle.fb_times) == 1 for cycle in cycles[1:])
        assert not any(cycle.outw for cycle in cycles[-32:])
        assert abs(cycles[-1].error_s - params.pin_offset_s) < 1e-12


# RESPONSE COMPARISON

def decay(rate, settled=2e-12, start=30e-12, count=60):
    return settled + (start - settled) * (1 - rate) ** np.arange(count)


def test_settled_response_is_normalised():
    assert settled_response(decay(0.5)) == pytest.approx(0.5 ** np.arange(20), abs=1e-12)
    assert settled_response(decay(0.5)[:20], settled=2e-12) == pytest.approx(0.5 ** np.arange(20), abs=1e-12)


def test_identical_responses_agree():
    assert model_error_pct(decay(0.3), decay(0.3, settled=-5e-12, start=40e-12)) == pytest.approx(0, abs=1e-9)


def test_half_rate_gives_the_known_figure():
    # (1 - 0.25)^k - (1 - 0.5)^k peaks at k = 2: 0.5625 - 0.25
    assert model_error_pct(decay(0.5), decay(0.25)) == pytest.approx(31.25, abs=0.01)
    assert model_error_pct(decay(0.25), decay(0.5)) == pytest.approx(31.25, abs=0.01)


def test_too_few_injections_fail():
    with pytest.raises(ResponseError):
        model_error_pct(decay(0.5)[:27], decay(0.5))
    with pytest.raises(ResponseError):
        settled_response(decay(0.5)[:19], settled=2e-12)


def test_zero_step_fails():
    with pytest.raises(ResponseError):
        settled_response(np.full(40, 3e-12))


def test_missing_injection_fails():
    errors = decay(0.5)
    errors[4] = np.nan
    with pytest.raises(ResponseError):
        settled_response(errors)


def test_capture_curve_follows_divide_ratio():
    curve_20 = [[-0.25, 0.0, 0.25], [0.05, 0.0, -0.05]]
    params = synthetic.params(capture_curves={"20": curve_20})
    loop = Loop(params)

    errors, shifts = loop.capture_curve(20)
    assert errors.tolist() == curve_20[0]
    assert shifts.tolist() == curve_20[1]

    errors, shifts = loop.capture_curve(12)
    assert errors.tolist() == loop.capture_error.tolist()
    assert shifts.tolist() == loop.capture_shift.tolist()


@pytest.mark.parametrize("curves", [{"24": [[-0.2, 0.2], [0.0, 0.0]]}, {"20": [[0.1, 0.2], [0.0, 0.0]]},
                                    {"16": [[-0.2, 0.2], [0.0]]}])
def test_capture_curves_are_checked(curves):
    with pytest.raises(ParamsError):
        synthetic.params(capture_curves=curves)
