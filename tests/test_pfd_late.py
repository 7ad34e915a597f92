from pathlib import Path

import numpy as np
import pytest

import pfd_late
import runner
from measure import MeasureError, read_raw
from pfd_late import LateError

VDD = 0.7
UA = 1e-6
PS = 1e-12
NS = 1e-9


@pytest.fixture(scope="session")
def pulses_raw(tmp_path_factory, run_deck):
    """Ideal pins and a known pump current, run by ngspice into a fresh raw file."""
    return run_deck("pfd_late_pulses", tmp_path_factory.mktemp("pfd_late"))


# SYNTHETIC PINS

def levels(time, edges, high=VDD, ramp=2 * PS):
    """Square wave from (start, stop) high intervals with short linear edges."""
    corners, values = [0.0], [0.0]
    for start, stop in edges:
        corners += [start - ramp / 2, start + ramp / 2, stop - ramp / 2, stop + ramp / 2]
        values += [0.0, high, high, 0.0]
    corners.append(time[-1])
    values.append(0.0)
    return np.interp(time, corners, values)


def pins(late_width=90 * PS, late_sign=-1, late_offset=10 * PS, error=-40 * PS, i_cp=40 * UA,
         held=True, sign=1):
    """Pins and pump current as the bench expects them, with the late dn pulse and its charge set."""
    time = np.arange(0, pfd_late.STOP + 0.25 * PS, 0.5 * PS)
    half = pfd_late.WINDOW / 2
    inwindow, late, held_at = pfd_late.INWINDOW_AT, pfd_late.LATE_AT, pfd_late.HELD_AT
    ref_late = late + half + late_offset
    ring = [(k * 250 * PS, k * 250 * PS + 125 * PS) for k in range(1, int(pfd_late.STOP / (250 * PS)))]
    sel = [(inwindow - half, inwindow + half), (late - half, late + half),
           (held_at - half, held_at - half + pfd_late.HELD)]
    ref = [(inwindow - error, inwindow - error + 2 * NS), (ref_late, ref_late + 2 * NS)]
    up = [(inwindow - error, inwindow + half)]
    dn = [(inwindow, inwindow + half), (late, late + late_width)]
    if held:
        dn.append((held_at, held_at + 2 * NS))

    # Net current into vctrl: dn alone in the first window, then the late pulse, then the held dn
    steps = levels(time, [(inwindow, inwindow - error)], 1.0)
    late_pulse = levels(time, [(late, late + late_width)], 1.0)
    held_pulse = levels(time, [(held_at, held_at + 2 * NS)], 1.0) if held else 0.0
    current = i_cp * (-steps + late_sign * late_pulse - held_pulse) * sign
    return {
        "time": time,
        "v(ring)": levels(time, ring),
        "v(sel)": levels(time, sel),
        "v(ref)": levels(time, ref),
        "v(up)": levels(time, up),
        "v(dn)": levels(time, dn),
        "i(vhold)": current,
    }


# CHARGE

def test_charge_of_a_known_rectangle():
    time = np.linspace(0, 4 * NS, 8001)
    current = -40 * UA * ((time >= 1 * NS) & (time < 1.1 * NS))
    assert pfd_late.charge(time, current, 0, 4 * NS) == pytest.approx(-4e-15, rel=0.01)
    assert pfd_late.charge(time, current, 1.05 * NS, 4 * NS) == pytest.approx(-2e-15, rel=0.01)


def test_charge_outside_the_record_fails():
    time = np.linspace(0, 4 * NS, 101)
    with pytest.raises(LateError, match="outside"):
        pfd_late.charge(time, np.zeros_like(time), 2 * NS, 5 * NS)


def test_charge_of_a_bad_record_fails():
    time = np.linspace(0, 4 * NS, 101)
    with pytest.raises(LateError, match="increasing"):
        pfd_late.charge(time[::-1], np.zeros_like(time), 0, 4 * NS)
    current = np.zeros_like(time)
    current[50] = np.nan
    with pytest.raises(LateError, match="non-finite"):
        pfd_late.charge(time, current, 0, 4 * NS)
    with pytest.raises(LateError, match="length"):
        pfd_late.charge(time, current[:-1], 0, 4 * NS)


def test_edge_near_needs_exactly_one_edge():
    time = np.linspace(0, 1 * NS, 2001)
    wave = levels(time, [(0.2 * NS, 0.3 * NS), (0.4 * NS, 0.5 * NS)])
    assert pfd_late.edge_near(time, wave, VDD / 2, "rise", 0.21 * NS, 50 * PS) == pytest.approx(0.2 * NS)
    assert pfd_late.edge_near(time, wave, VDD / 2, "fall", 0.21 * NS, 100 * PS) == pytest.approx(0.3 * NS)
    with pytest.raises(LateError, match="2 rise"):
        pfd_late.edge_near(time, wave, VDD / 2, "rise", 0.3 * NS, 150 * PS)
    with pytest.raises(LateError, match="0 rise"):
        pfd_late.edge_near(time, wave, VDD / 2, "rise", 0.7 * NS, 50 * PS)


# FIGURES

def test_figures_of_known_pins():
    result = pfd_late.figures(pins(), VDD)
    assert result["icp_ua"] == pytest.approx(40, rel=1e-3)
    assert result["sel_window_ps"] == pytest.approx(125, abs=0.1)
    assert result["late_offset_ps"] == pytest.approx(10, abs=0.1)
    assert result["inwindow_error_ps"] == pytest.approx(-40, abs=0.1)
    assert result["late_dn_ps"] == pytest.approx(90, abs=0.1)
    assert result["late_up_max_mv"] == pytest.approx(0)
    assert result["inwindow_charge_fc"] == pytest.approx(-1.6, abs=0.01)
    assert result["late_charge_fc"] == pytest.approx(3.6, abs=0.01)
    assert result["late_charge_sign"] == -1
    assert result["window_charge_fc"] == pytest.approx(5.0, abs=0.01)
    assert result["late_ratio"] == pytest.approx(0.72, abs=0.002)
    assert result["idle_charge_fc"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("width_ps, ratio", [(60, 0.48), (180, 1.44)])
def test_ratio_follows_the_late_pulse(width_ps, ratio):
    result = pfd_late.figures(pins(late_width=width_ps * PS), VDD)
    assert result["late_ratio"] == pytest.approx(ratio, abs=0.003)


def test_window_charge_follows_the_pump_current():
    result = pfd_late.figures(pins(i_cp=80 * UA), VDD)
    assert result["window_charge_fc"] == pytest.approx(10.0, abs=0.02)
    assert result["late_ratio"] == pytest.approx(0.72, abs=0.002)


def test_late_up_pulse_has_the_wrong_sign():
    result = pfd_late.figures(pins(late_sign=1), VDD)
    assert result["late_charge_sign"] == 1
    assert result["late_charge_fc"] == pytest.approx(3.6, abs=0.01)


def test_swapped_current_sign_fails():
    with pytest.raises(LateError, match="swapped"):
        pfd_late.figures(pins(sign=-1), VDD)


def test_clear_that_never_comes_is_cut_at_the_period_end():
    # A dn pulse held to the end of the period is a design failure, so it must give a figure
    width = pfd_late.PERIOD / 2 - 10 * PS
    result = pfd_late.figures(pins(late_width=width), VDD)
    assert result["late_dn_ps"] == pytest.approx(width / PS, abs=0.1)
    assert result["late_ratio"] == pytest.approx(width / pfd_late.WINDOW, abs=0.01)


def test_dn_not_held_fails():
    with pytest.raises(LateError, match="not held"):
        pfd_late.figures(pins(held=False), VDD)


@pytest.mark.parametrize("offset_ps", [5, 15])
def test_misplaced_late_reference_fails(offset_ps):
    with pytest.raises(LateError, match="late reference"):
        pfd_late.figures(pins(late_offset=offset_ps * PS), VDD)


def test_misplaced_inwindow_reference_fails():
    with pytest.raises(LateError, match="in-window error"):
        pfd_late.figures(pins(error=-30 * PS), VDD)


# RAW FILES

def test_figures_from_an_ngspice_raw_file(pulses_raw):
    result = pfd_late.figures(read_raw(pulses_raw, pfd_late.TRACES), VDD)
    assert result["icp_ua"] == pytest.approx(40, rel=1e-3)
    assert result["late_charge_sign"] == -1
    assert result["late_charge_fc"] == pytest.approx(3.6, abs=0.01)
    assert result["inwindow_charge_fc"] == pytest.approx(-1.6, abs=0.01)
    assert result["late_ratio"] == pytest.approx(0.72, abs=0.002)


def test_final_voltages_leave_out_sourced_nodes(pulses_raw):
    values = pfd_late.final_voltages(pulses_raw)
    assert "v(vctrl)" not in values
    assert values["v(dn)"] == pytest.approx(0, abs=1e-9)
    # The run stops half-way up a ring edge
    assert values["v(ring)"] == pytest.approx(VDD / 2, abs=1e-6)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_raw(tmp_path / "late.raw", pfd_late.TRACES)
    with pytest.raises(MeasureError):
        pfd_late.final_voltages(tmp_path / "settle.raw")


def test_truncated_raw_file_fails(pulses_raw, tmp_path):
    data = pulses_raw.read_bytes()
    cut = tmp_path / "late.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(cut, pfd_late.TRACES)


def test_garbled_raw_file_fails(tmp_path):
    garbled = tmp_path / "late.raw"
    garbled.write_bytes(b"Title: nothing useful\n\x00\x01\x02 not a raw file")
    with pytest.raises(MeasureError):
        read_raw(garbled, pfd_late.TRACES)
    with pytest.raises(MeasureError):
        pfd_late.final_voltages(garbled)


def test_raw_file_without_the_hold_current_fails(pulses_raw):
    with pytest.raises(MeasureError, match="no trace"):
        read_raw(pulses_raw, [*pfd_late.TRACES, "i(vnone)"])


# DECKS

def transitions(source):
    """Mid-points of the edges of a pwl source, with their direction."""
    numbers = [float(word) for word in source.removeprefix("pwl(").removesuffix(")").split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [((t0 + t1) / 2, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_stimulus_places_the_late_reference_after_sel():
    sources = pfd_late.stimulus(VDD)
    sel = transitions(sources["sel"])
    ref = transitions(sources["ref"])
    assert [rising for _, rising in sel] == [True, False] * 3
    assert [rising for _, rising in ref] == [True, False] * 2
    assert sel[3][0] - sel[2][0] == pytest.approx(pfd_late.WINDOW, abs=1e-15)
    assert ref[2][0] - sel[3][0] == pytest.approx(pfd_late.LATE, abs=1e-15)
    assert pfd_late.INWINDOW_AT - ref[0][0] == pytest.approx(pfd_late.ERROR, abs=1e-15)


CORNER = runner.Corner(name="tt", process="tt", vdd=VDD, temp=25, header="h.sp", netlist="n.sp",
                       folder=Path("."))


def test_late_deck_starts_from_the_settled_state():
    text = pfd_late.late_deck(CORNER, "d.sp", {"v(xpfd.u1)": 0.0, "v(xpump.nsnk)": 0.12})
    assert ".include h.sp" in text and ".include n.sp" in text
    assert ".nodeset v(xpump.nsnk)=0.12" in text
    assert f"tran {pfd_late.STEP} {pfd_late.STOP} 0 {pfd_late.STEP}\n" in text
    assert "uic" not in text
    settle = pfd_late.settle_deck(CORNER, "d.sp")
    assert "uic" in settle and f"pwl(0 0 {pfd_late.RAMP} {VDD})" in settle
