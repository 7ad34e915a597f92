import pytest

import crossings
from crossings import CrossingError

WINDOW = {"name": "window", "figure": "skew_ps", "min": -0.5, "max": 0.5, "unit": "ps", "stretch": False}
CEILING = {"name": "ceiling", "figure": "edge_ps", "min": None, "max": 20, "unit": "ps", "stretch": False}
FLOOR = {"name": "floor", "figure": "share", "min": 0.98, "max": None, "unit": "", "stretch": False}

LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
skew_ps             =  2.810160e-03
r_inj               =  5.817900e-12 targ=  4.547800e-09 trig=  4.542000e-09
sel_rise_pos = -0.243424
sel_rise_pos = -0.272856
bench_cpu_min = 1.304
"""
OUTPUT = "refbuf ss_cold: skew_ps=0.0028102, r_inj=5.8179e-12\nNot a sign-off.\n"


# PRINTED FIGURES

def test_figures_of_a_log():
    figures = crossings.printed_figures(LOG)
    assert figures["skew_ps"] == [2.81016e-3]
    assert figures["r_inj"] == [5.8179e-12]
    assert figures["sel_rise_pos"] == [-0.243424, -0.272856]
    assert "temp" not in figures


def test_log_without_figures_fails():
    with pytest.raises(CrossingError):
        crossings.printed_figures("doAnalyses: TRAN:  Timestep too small\n")


def test_failed_measure_and_nan_are_kept_as_missing():
    figures = crossings.printed_figures("reset_ps = failed\ngate_skew_ps = nan\n")
    assert figures == {"reset_ps": [None], "gate_skew_ps": [None]}


# JUDGING

def test_known_verdicts():
    assert crossings.judge([0.2], WINDOW) == (0.2, "met")
    assert crossings.judge([0.6], WINDOW) == (0.6, "missed")
    assert crossings.judge([20.0], CEILING) == (20.0, "met")
    assert crossings.judge([0.97], FLOOR) == (0.97, "missed")


@pytest.mark.parametrize("values", [[0.1, -0.45], [-0.45, 0.1]])
def test_worst_of_a_window_in_either_order(values):
    assert crossings.judge(values, WINDOW) == (-0.45, "met")


@pytest.mark.parametrize("values", [[12.0, 25.0], [25.0, 12.0]])
def test_worst_under_a_ceiling_in_either_order(values):
    assert crossings.judge(values, CEILING) == (25.0, "missed")


@pytest.mark.parametrize("values", [[1.02, 0.31], [0.31, 1.02]])
def test_worst_over_a_floor_in_either_order(values):
    assert crossings.judge(values, FLOOR) == (0.31, "missed")


@pytest.mark.parametrize("values", [None, [], [0.1, None]])
def test_missing_figure_fails(values):
    assert crossings.judge(values, WINDOW) == (None, "missing")


def test_row_without_limits_fails():
    with pytest.raises(CrossingError):
        crossings.margin(1.0)


# RUN RECORDS

def test_clean_run_is_judged():
    rows = [dict(WINDOW, name="refbuf_skew", figure="skew_ps")]
    record = crossings.outcome("refbuf", "ss_cold", OUTPUT, LOG, 0, 0.3, rows)
    assert record["state"] == "ran"
    assert record["rows"]["refbuf_skew"]["verdict"] == "met"


def test_crashed_run_is_a_failure_with_every_row_missing():
    rows = [dict(WINDOW, figure="mismatch_pct")]
    log = "pump bench failed: no convergence\nbench_cpu_min = 0.5\n"
    record = crossings.outcome("pump", "ss_cold", "the command of bench pump exited with 1", log, 1, 0.5, rows)
    assert record["state"] == "failed"
    assert "no convergence" in record["reason"]
    assert record["rows"]["window"]["verdict"] == "missing"


def test_run_without_a_log_is_a_failure():
    record = crossings.outcome("pfd", "ss_cold", "SIGNOFF ERROR: no such corner\n", None, 1, 0.0,
                               [dict(WINDOW, figure="gate_skew_ps")])
    assert record["state"] == "failed"
    assert record["rows"]["window"]["verdict"] == "missing"


def test_non_zero_exit_with_every_row_met_is_a_failure():
    rows = [dict(WINDOW, figure="skew_ps")]
    record = crossings.outcome("refbuf", "ss_cold", OUTPUT, LOG, 2, 0.3, rows)
    assert record["state"] == "failed"
    assert record["rows"]["window"]["verdict"] == "met"


def test_non_zero_exit_of_a_missed_row_is_a_run_with_a_miss():
    rows = [dict(CEILING, figure="skew_ps", max=0.001)]
    record = crossings.outcome("refbuf", "ss_cold", OUTPUT, LOG, 1, 0.3, rows)
    assert record["state"] == "ran"
    assert record["rows"]["ceiling"]["verdict"] == "missed"


def test_ngspice_failure_reported_by_signoff_is_a_failure():
    text = OUTPUT + "ngspice failed at ss_cold: timestep too small; see run.log\n"
    record = crossings.outcome("refbuf", "ss_cold", text, LOG, 0, 0.3, [dict(WINDOW, figure="skew_ps")])
    assert record["state"] == "failed"


def test_crossing_config_moves_only_supply_temperature_and_passives():
    config = {"corner": [{"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
                          "params": {"rscale": 1.2, "cscale": 1.2, "vt_sigma_fin": 0.03}}]}
    text = crossings.crossing_config(config, {"cold": {"process": "ss", "vdd": 0.665, "temp": -40, "passives": 0.8}})
    assert 'include = "signoff/onefold.toml"' in text
    assert "temp = -40" in text
    assert "params = { rscale = 0.8, cscale = 0.8, vt_sigma_fin = 0.03 }" in text
