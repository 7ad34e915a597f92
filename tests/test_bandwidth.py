import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import bandwidth as bench  # noqa: E402
from model import bandwidth, characterise  # noqa: E402
from model.params import T_REF  # noqa: E402

F_REF = 250e6


def geometric(beta, start=2e-12, settled=-6.7e-12, count=30):
    return settled + start * (1 - beta) ** np.arange(count)


# -3 DB FREQUENCY

@pytest.mark.parametrize("beta, mhz", [(0.2, 8.9), (0.42, 22.2), (0.5, 28.8)])
def test_bandwidth_of_known_betas(beta, mhz):
    assert bandwidth.bandwidth_hz(beta, F_REF) / 1e6 == pytest.approx(mhz, abs=0.05)


def test_bandwidth_is_the_half_power_point():
    beta = 0.3
    frequency = bandwidth.bandwidth_hz(beta, F_REF)
    z = np.exp(-2j * np.pi * frequency / F_REF)
    assert abs(beta * z / (1 - (1 - beta) * z)) ** 2 == pytest.approx(0.5, rel=1e-9)


def test_bandwidth_keeps_its_digits_at_a_small_beta():
    # A loop capacitor 1000 times too large
    beta = 3e-4
    assert bandwidth.bandwidth_hz(beta, F_REF) == pytest.approx(F_REF * beta / (2 * np.pi), rel=1e-3)


@pytest.mark.parametrize("beta", [0.9, 0.83, 1.5])
def test_no_half_power_point_above_the_limit(beta):
    with pytest.raises(bandwidth.BandwidthError, match="no -3 dB point"):
        bandwidth.bandwidth_hz(beta, F_REF)


def test_limit_reaches_half_the_reference():
    assert bandwidth.BETA_LIMIT == pytest.approx(0.83, abs=0.002)
    assert bandwidth.bandwidth_hz(bandwidth.BETA_LIMIT - 1e-12, F_REF) / 1e6 == pytest.approx(125, abs=0.01)


@pytest.mark.parametrize("beta", [0.0, -0.1, float("nan")])
def test_no_correction_fails(beta):
    with pytest.raises(bandwidth.BandwidthError, match="does not correct"):
        bandwidth.bandwidth_hz(beta, F_REF)


# BETA FROM THE ERRORS

@pytest.mark.parametrize("beta", [0.17, 0.3023, 0.42, 3e-4])
@pytest.mark.parametrize("start", [1.82e-12, -2e-12])
def test_beta_of_a_geometric_sequence(beta, start):
    found, settled = bandwidth.beta_from_errors(geometric(beta, start))
    assert found == pytest.approx(beta, rel=1e-9)
    assert settled == pytest.approx(-6.7e-12, abs=1e-18)


def test_beta_of_an_oscillating_sequence():
    found, _ = bandwidth.beta_from_errors(geometric(1.3))
    assert found == pytest.approx(1.3, rel=1e-9)


def test_sequence_without_a_steady_ratio_fails():
    errors = geometric(0.3)
    errors[5:] = geometric(0.5, errors[5] + 6.7e-12, count=25)
    with pytest.raises(bandwidth.BandwidthError, match="steady ratio"):
        bandwidth.beta_from_errors(errors)


@pytest.mark.parametrize("errors, message", [
    ([1e-12, 0.5e-12, 0.25e-12], "at least 4"),
    ([1e-12, np.nan, 0.25e-12, 0.1e-12, 0.0], "non-finite"),
    ([1e-12] * 10, "does not move"),
    ([2e-12, 0.0, 0.0, 0.0, 0.0, 0.0], "too fast"),
])
def test_garbled_error_sequence_fails(errors, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.beta_from_errors(errors)


# FORMULA

def test_formula_beta():
    found = bandwidth.formula_beta(16, -215e-12, 5.684e-5, 0.648e-12)
    assert found == pytest.approx(16 * 215e-12 * 5.684e-5 / 0.648e-12, rel=1e-12)
    assert found == pytest.approx(0.3017, abs=1e-4)


@pytest.mark.parametrize("slope, gain, capacitance, message", [
    (215e-12, 5.7e-5, 0.65e-12, "rises with vctrl"),
    (-215e-12, -5.7e-5, 0.65e-12, "swapped"),
    (-215e-12, 5.7e-5, -0.65e-12, "negative"),
    (-215e-12, 5.7e-5, 0.0, "capacitance"),
])
def test_formula_rejects_a_wrong_sign(slope, gain, capacitance, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.formula_beta(16, slope, gain, capacitance)


# CHARGE CURVE

def test_charge_slope_of_a_known_curve():
    errors = np.arange(-16, 5, 4) * 1e-12
    charges = 5.7e-5 * (errors + 6.7e-12) + 1e3 * (errors + 6.7e-12) ** 2
    zero, slope, segment = bandwidth.charge_slope(errors, charges)
    assert segment == pytest.approx((-8e-12, -4e-12))
    assert slope == pytest.approx((charges[3] - charges[2]) / 4e-12, rel=1e-12)
    assert zero == pytest.approx(-6.7e-12, abs=0.05e-12)


@pytest.mark.parametrize("charges, message", [
    ([-5e-16, -4e-16, -3e-16, -2e-16], "no zero crossing"),
    ([3e-16, 2e-16, -1e-16, -2e-16], "does not rise through zero"),
    ([-3e-16, 2e-16, -1e-16, 2e-16], "does not rise through zero"),
    ([-3e-16, np.nan, 1e-16, 2e-16], "non-finite"),
])
def test_garbled_charge_curve_fails(charges, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.charge_slope(np.arange(4) * 4e-12 - 8e-12, charges)


# LOOP CAPACITANCE

def test_capacitance_from_steps():
    charges = np.array([-0.4656, -0.2886, -0.0948, 0.1328, 0.3486, 0.5324]) * 1e-15
    steps = charges / 0.648e-12 + 0.5e-6
    found, common, miss = bandwidth.capacitance(charges, steps)
    assert found == pytest.approx(0.648e-12, rel=1e-9)
    assert common == pytest.approx(0.5e-6, abs=1e-12)
    assert miss < 1e-12


STEP_CHARGES = np.linspace(-0.5, 0.5, 6) * 1e-15
STEPS = STEP_CHARGES / 0.648e-12


@pytest.mark.parametrize("charges, steps, message", [
    (STEP_CHARGES, -STEPS, "does not step"),
    (STEP_CHARGES, STEPS + np.array([0, 0, 100e-6, 0, 0, 0]), "miss a line"),
    (STEP_CHARGES[:2], STEPS[:2], "at least 3"),
    (np.abs(STEP_CHARGES), np.abs(STEPS), "both signs"),
])
def test_garbled_step_run_fails(charges, steps, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.capacitance(charges, steps)


# RING CURVE

def test_steepest_slope_of_a_known_curve():
    vctrl = np.linspace(0.29, 0.41, 7)
    # dT/dv = -215 ps/V + 20 ns/V^3 (v - 0.32)^2, steepest at 0.32 V
    fit = np.array([20e-9 / 3, -20e-9 * 0.32, -215e-12 + 20e-9 * 0.32 ** 2, 0.0])
    fit[-1] = 250e-12 - np.polyval(fit, 0.35)
    steep, slope, found, miss = bandwidth.steepest_slope(vctrl, np.polyval(fit, vctrl), 0.29, 0.41)
    assert steep == pytest.approx(0.32, abs=1e-3)
    assert slope == pytest.approx(-215e-12, rel=1e-6)
    assert miss < 1e-18


@pytest.mark.parametrize("vctrl, period, message", [
    ([0.29, 0.33, 0.37, 0.41], [265e-12, 257e-12, 249e-12, 241e-12], "at least 5"),
    (np.linspace(0.29, 0.41, 7), np.linspace(240e-12, 265e-12, 7), "does not fall"),
    (np.linspace(0.31, 0.41, 7), np.linspace(262e-12, 241e-12, 7), "do not cover"),
    (np.linspace(0.29, 0.41, 7), [265e-12, np.nan, 257e-12, 253e-12, 249e-12, 245e-12, 241e-12], "non-finite"),
])
def test_garbled_ring_run_fails(vctrl, period, message):
    with pytest.raises(bandwidth.BandwidthError, match=message):
        bandwidth.steepest_slope(vctrl, period, 0.29, 0.41)


# BENCH

def test_missing_step_raw_fails(tmp_path):
    plan = characterise.Plan(start=0.1e-9, errors=[-4e-12, 4e-12], ring_period=250e-12, sel_rise_t=-0.25,
                             sel_fall_t=0.25)
    with pytest.raises(bench.BenchError, match="step run"):
        bench.read_steps(tmp_path / "step.raw", plan)
    (tmp_path / "step.raw").write_text("Title: garbled\n")
    with pytest.raises(bench.BenchError, match="step run"):
        bench.read_steps(tmp_path / "step.raw", plan)


def test_vctrl_steps_of_a_known_record():
    plan = characterise.Plan(start=0.1e-9, errors=[-4e-12, 4e-12, 8e-12], ring_period=250e-12, sel_rise_t=-0.25,
                             sel_fall_t=0.25)
    time_axis = np.linspace(0, plan.stop, 4001)
    # vctrl steps by 1, 2 and 3 mV in the middle of periods 1 to 3
    vctrl = 0.35 + sum(step * (time_axis > plan.ring_edge(index)) for index, step in ((1, 1e-3), (2, 2e-3), (3, 3e-3)))
    steps = bench.vctrl_steps({"time": time_axis, "v(vctrl)": vctrl}, plan)
    assert steps == pytest.approx([0.0, 1e-3, 2e-3, 3e-3], abs=1e-12)
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.vctrl_steps({"time": time_axis[:3000], "v(vctrl)": vctrl[:3000]}, plan)


def test_model_curve_puts_the_lock_at_the_steepest_point():
    fit = np.array([-200e-12, 320e-12])
    grid, curve = bench.model_curve(fit, 0.3159, 0.29, 0.41, T_REF / 16)
    assert np.all(np.diff(grid) == pytest.approx(bench.MODEL_SPACING))
    assert grid[0] >= 0.29 - bench.MODEL_SPACING / 2 - 1e-12 and grid[-1] <= 0.41 + bench.MODEL_SPACING / 2 + 1e-12
    assert np.interp(0.3159, grid, curve) == pytest.approx(T_REF / 16, abs=1e-18)
    assert np.diff(curve) / np.diff(grid) == pytest.approx(-200e-12)


@pytest.mark.parametrize("divide", [12, 16, 20])
def test_model_step_response_agrees_with_the_formula(divide):
    errors = np.arange(-16, 5, 4) * 1e-12
    charges = 5.7e-5 * (errors + 6.7e-12)
    offset, gain, segment = bandwidth.charge_slope(errors, charges)
    fit = np.array([-215e-12, 330e-12])
    grid, curve = bench.model_curve(fit, 0.32, 0.29, 0.41, (T_REF + offset) / divide)
    gains = {"errors": errors, "charges": charges, "idle": 0.0, "gate_open_s": 10e-12, "slope": gain,
             "vhi": 0.41, "vlo": 0.29, "charge_run": "charge", "step_run": "step"}
    params = bench.model_params(SimpleNamespace(name="tt", vdd=0.7, temp=25.0), divide, 13, grid, curve, gains,
                                0.648e-12, offset)
    start = bench.phase_step(offset, segment)
    assert 0 < abs(start) <= bench.PHASE_STEP
    vctrl0 = float(np.interp((T_REF + offset + start) / divide, curve[::-1], grid[::-1]))
    found = bench.step_response(params, divide, 13, vctrl0)
    assert found[0] == pytest.approx(offset + start, abs=0.01e-12)
    beta, settled = bandwidth.beta_from_errors(found)
    assert settled == pytest.approx(offset, abs=1e-15)
    assert beta == pytest.approx(bandwidth.formula_beta(divide, -215e-12, gain, 0.648e-12), rel=1e-3)
