from pathlib import Path

import numpy as np
import pytest

import loop
import measure


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    return {"vdd": 0.7, "folder": tmp_path_factory.mktemp("loop")}


@pytest.fixture(scope="module")
def late_raw(tmp_path_factory, run_deck):
    return run_deck("loop_waves", tmp_path_factory.mktemp("late"), params={"err": "5p"})


@pytest.fixture(scope="module")
def early_raw(tmp_path_factory, run_deck):
    return run_deck("loop_waves", tmp_path_factory.mktemp("early"), params={"err": "-5p"})


# FIGURES

@pytest.mark.parametrize("error_ps, raw", [(5, "late_raw"), (-5, "early_raw")])
def test_figures_of_a_known_loop(setup, error_ps, raw, request):
    figures = loop.figures(setup, request.getfixturevalue(raw))
    assert figures["initial_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert figures["static_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert figures["settled_error_ps"] == pytest.approx(abs(error_ps), abs=0.01)
    assert figures["gated_error_ps"] == pytest.approx(abs(error_ps), abs=0.01)
    assert figures["cycles_per_ref"] == pytest.approx(16)
    assert figures["vctrl_v"] == pytest.approx(0.33)
    assert figures["dj_ps"] == pytest.approx(0, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.49, rel=1e-6)


def test_injection_errors_are_written(setup, late_raw):
    loop.figures(setup, late_raw)
    rows = (setup["folder"] / "injections.csv").read_text().splitlines()
    # One window at every reference edge from 1 ns to 241 ns
    assert rows[0] == "injection,error_ps"
    assert len(rows) == 1 + 61
    assert rows[1] == "1,5.000"


def test_truncated_raw_fails(setup, late_raw, tmp_path):
    data = late_raw.read_bytes()
    cut = tmp_path / "loop.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(measure.MeasureError):
        loop.figures({**setup, "folder": tmp_path}, cut)


def test_missing_raw_fails(setup, tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.figures({**setup, "folder": tmp_path}, tmp_path / "loop.raw")


# START VOLTAGE

def curve():
    voltages = np.linspace(0.25, 0.45, 21)
    return voltages, 270e-12 - 100e-12 * (voltages - 0.25)


def test_voltage_for_a_period():
    assert loop.voltage_for(curve(), 260e-12) == pytest.approx(0.35)
    assert loop.voltage_for(curve(), 250e-12) == pytest.approx(0.45)


def test_voltage_outside_the_curve_is_none():
    assert loop.voltage_for(curve(), 240e-12) is None
    assert loop.voltage_for(curve(), 280e-12) is None


def test_period_at_a_voltage():
    assert loop.period_at(curve(), 0.30) == pytest.approx(265e-12)


# CODE LEVELS

def test_trim_mid_sets_eight_in_each_stage():
    word = loop.trim_mid()
    for stage in range(4):
        assert (word >> (5 * stage)) & 0b11111 == 8


def test_code_levels_msb_first():
    lines = loop.code_levels("coarse", 0b100001, 6, 0.7)
    assert lines[0] == "vcoarse5 coarse5 0 0.7"
    assert lines[4] == "vcoarse1 coarse1 0 0"
    assert lines[5] == "vcoarse0 coarse0 0 0.7"
