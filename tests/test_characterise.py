import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise  # noqa: E402
from model.characterise import CharacteriseError, Plan  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
import synthetic_params as synthetic  # noqa: E402

VDD = 0.7
PS = 1e-12
NS = 1e-9
UA = 1e-6
CASE_ERRORS = [20 * PS, -10 * PS, 5 * PS]
CASE_PLAN = Plan(start=0.5 * NS, errors=CASE_ERRORS, ring_period=250 * PS, sel_rise_t=-0.25, sel_fall_t=0.25,
                 spacing=1.25 * NS)
CASE_TRACES = ("v(ring)", "v(ref_pfd)", "v(ref_inj)", "v(sel)", "v(outw)", "v(xpfd.sel_d)", "v(xpfd.clk_p)",
               "v(xpfd.hit)", "i(vhold)")


@pytest.fixture(scope="session")
def pulses_raw(tmp_path_factory, run_deck):
    """Ideal pins and a known pump current, run by ngspice into a fresh raw file."""
    return run_deck("characterise_pulses", tmp_path_factory.mktemp("characterise"))


# CHARGE PER INJECTION

def test_charge_of_known_pulses(pulses_raw):
    waves = characterise.read_charge(pulses_raw, CASE_TRACES)
    rows, idle = characterise.injections(waves, VDD, CASE_PLAN)

    # 1 nA of leak over an idle period, and 40 uA for exactly the error, into vctrl with the ring late
    assert idle == pytest.approx(1e-9 * 1.25 * NS, rel=1e-3)
    assert [row["error"] for row in rows] == pytest.approx(CASE_ERRORS, abs=0.05 * PS)
    assert [row["charge"] - idle for row in rows] == pytest.approx([40 * UA * error for error in CASE_ERRORS],
                                                                    rel=2e-3)
    assert [row["outw"] for row in rows] == [True, False, False]
    assert rows[0]["window"] == pytest.approx((-62.5 * PS, 62.5 * PS), abs=0.1 * PS)
    assert [row["skew"] for row in rows] == pytest.approx([0.4 * PS] * 3, abs=0.02 * PS)
    assert [row["gate_open"] for row in rows] == pytest.approx([10 * PS] * 3, abs=0.1 * PS)
    assert all(row["hit"] for row in rows)


def test_charge_refuses_outw_low_without_a_hit(pulses_raw):
    waves = dict(characterise.read_charge(pulses_raw, CASE_TRACES))
    waves["v(xpfd.hit)"] = np.zeros_like(waves["time"])
    with pytest.raises(CharacteriseError, match="hit low"):
        characterise.injections(waves, VDD, CASE_PLAN)


def test_charge_refuses_a_misplaced_edge(pulses_raw):
    waves = characterise.read_charge(pulses_raw, CASE_TRACES)
    shifted = Plan(**{**CASE_PLAN.__dict__, "errors": [20 * PS, -10 * PS, 10 * PS]})
    with pytest.raises(CharacteriseError, match="planned"):
        characterise.injections(waves, VDD, shifted)


def test_charge_refuses_a_missing_injection(pulses_raw):
    waves = characterise.read_charge(pulses_raw, CASE_TRACES)
    waves = dict(waves)
    late = waves["time"] > 4.0 * NS
    waves["v(sel)"] = np.where(late, 0.0, waves["v(sel)"])
    with pytest.raises(CharacteriseError, match="sel rising"):
        characterise.injections(waves, VDD, CASE_PLAN)


def test_charge_refuses_a_short_record(pulses_raw):
    waves = characterise.read_charge(pulses_raw, CASE_TRACES)
    keep = waves["time"] < 4.5 * NS
    with pytest.raises(CharacteriseError, match="short"):
        characterise.injections({name: values[keep] for name, values in waves.items()}, VDD, CASE_PLAN)


def test_truncated_raw_file_fails(pulses_raw, tmp_path):
    data = pulses_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) - 1000])
    with pytest.raises(CharacteriseError, match="truncated"):
        characterise.read_charge(cut, CASE_TRACES)


def test_missing_trace_fails(pulses_raw):
    with pytest.raises(CharacteriseError, match="no trace"):
        characterise.read_charge(pulses_raw, CASE_TRACES + ("v(xpfd.idle)",))


# CURVE FIGURES

def test_zero_crossing_of_a_known_line():
    errors = np.array([-30, -10, -2, 4, 20]) * PS
    charges = 40 * UA * (errors + 6 * PS)
    assert characterise.zero_crossing(errors, charges, "line") == pytest.approx(-6 * PS, abs=1e-15)


@pytest.mark.parametrize("charges", [[-1, -2, -3, -4], [1, 2, 3, 4], [-2, 1, -1, 2]])
def test_zero_crossing_needs_one_change_of_sign(charges):
    with pytest.raises(CharacteriseError):
        characterise.zero_crossing(np.arange(4) * PS, np.array(charges) * 1e-16, "curve")


def window_case(centre, half, flip, errors):
    """outw and sample margins of an ideal window: the margin grows by one with the distance from centre."""
    errors = np.asarray(errors)
    margins = np.abs(errors - centre) - half + flip
    return errors, margins > flip, margins


def test_outw_thresholds_of_a_known_window():
    errors = np.array([-60, -35, -30, -25, -15, -5, 3, 15, 20, 25, 35, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 24 * PS, -18 * PS, errors)
    low, high = characterise.outw_thresholds(errors, outw, margins, -6 * PS)
    assert low == pytest.approx(-30 * PS, abs=2.6 * PS)
    assert high == pytest.approx(18 * PS, abs=2.6 * PS)
    assert (high - low) / 2 == pytest.approx(24 * PS, abs=2.6 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_outw_thresholds_refuse_outw_that_falls_again(order):
    errors = np.array([-60, -40, -20, -5, 5, 20, 40, 60]) * PS
    errors, outw, margins = window_case(0.0, 30 * PS, 0.0, errors)
    flip = np.nonzero(np.abs(errors) == 60 * PS)[0][::order][0]
    outw[flip] = False
    with pytest.raises(CharacteriseError):
        characterise.outw_thresholds(errors, outw, margins, 0.0)


def test_outw_thresholds_allow_a_flat_margin_near_the_centre():
    errors = np.array([-60, -35, -25, -9, -5, -1, 3, 15, 25, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 24 * PS, -18 * PS, errors)
    # Close to the centre the pulse is the reset overlap alone, so the margin wanders by a fraction of a ps.
    margins = np.where(np.abs(errors + 6 * PS) < 8 * PS, -40 * PS + 0.2 * PS * np.sign(errors), margins)
    low, high = characterise.outw_thresholds(errors, outw, margins, -6 * PS)
    assert (low, high) == pytest.approx((-30 * PS, 18 * PS), abs=5 * PS)


def test_outw_thresholds_allow_a_clipped_margin_past_the_flip():
    errors = np.array([-60, -45, -35, -25, -15, -5, 5, 15, 25, 45, 60]) * PS
    errors, outw, margins = window_case(0.0, 30 * PS, 0.0, errors)
    # A reference that comes before sel opens is counted from the opening, so the margin stops growing.
    margins = np.where(errors > 40 * PS, 12 * PS - 0.2 * PS * (errors > 50 * PS), margins)
    low, high = characterise.outw_thresholds(errors, outw, margins, 0.0)
    assert (low, high) == pytest.approx((-30 * PS, 30 * PS), abs=5 * PS)


def test_outw_thresholds_with_one_side_clipped_short_of_the_flip():
    errors = np.array([-60, -48, -36, -24, -14, -9, -3, 7, 15, 25, 45, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 40 * PS, -27 * PS, errors)
    # Past 30 ps the sel window holds the late pulse 0.2 ps short of the flip.
    margins = np.where(errors > 30 * PS, -27.2 * PS - 0.01 * (errors - 45 * PS), margins)
    outw = margins > -27 * PS
    low, high = characterise.outw_thresholds(errors, outw, margins, -6 * PS)
    assert low == pytest.approx(-46 * PS, abs=1 * PS)
    assert high == pytest.approx(60 * PS)


def test_outw_thresholds_leave_out_references_without_a_hit():
    errors = np.array([-60, -48, -36, -24, -14, -9, -3, 7, 15, 25, 45, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 40 * PS, -27 * PS, errors)
    # The late side's pulse is clipped short of the flip, and hit falls for the two latest references.
    margins = np.where(errors > 30 * PS, -27.2 * PS - 0.01 * (errors - 45 * PS), margins)
    hits = errors < 40 * PS
    outw = (margins > -27 * PS) | ~hits
    low, high = characterise.outw_thresholds(errors, outw, margins, -6 * PS, hits)
    # Only the early side brackets the flip, from -37 to -25 ps of margin.
    assert low == pytest.approx(-42.5 * PS, abs=0.5 * PS)
    assert high == pytest.approx(25 * PS)


def test_outw_thresholds_refuse_a_missed_reference_inside_the_others():
    errors = np.array([-60, -48, -36, -24, -14, -9, -3, 7, 15, 25, 45, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 30 * PS, -18 * PS, errors)
    hits = errors != 15 * PS
    outw = outw | ~hits
    with pytest.raises(CharacteriseError, match="hit is low"):
        characterise.outw_thresholds(errors, outw, margins, -6 * PS, hits)


def test_outw_thresholds_refuse_a_side_that_never_rises():
    errors = np.array([-60, -48, -36, -24, -9, -3, 7, 15, 25, 45, 60]) * PS
    errors, outw, margins = window_case(-6 * PS, 30 * PS, -18 * PS, errors)
    outw[:] = False
    with pytest.raises(CharacteriseError):
        characterise.outw_thresholds(errors, outw, margins, -6 * PS)


def test_outw_thresholds_need_a_flip_on_both_sides():
    errors = np.array([-20, -10, 10, 20, 40]) * PS
    errors, outw, margins = window_case(0.0, 30 * PS, 0.0, errors)
    with pytest.raises(CharacteriseError, match="outw must be"):
        characterise.outw_thresholds(errors, outw, margins, 0.0)


# RING PERIODS

def ring_record(periods, durations, step=0.5 * PS, edge=20 * PS):
    """Ring wave whose period is periods[k] throughout segment k, with the phase carried across."""
    time = np.arange(0, sum(durations), step)
    starts = np.concatenate([[0.0], np.cumsum(durations)[:-1]])
    period = np.asarray(periods)[np.searchsorted(starts, time, side="right") - 1]
    fraction = np.concatenate([[0.0], np.cumsum(step / period[:-1])]) % 1.0
    ramp = edge / period
    wave = np.where(fraction < 0.5, np.clip(fraction / ramp, 0, 1), np.clip((1 - fraction) / ramp, 0, 1))
    return time, VDD * wave, starts


def test_segment_periods_of_a_known_ring():
    periods = [250 * PS, 180 * PS, 400 * PS]
    durations = [2 * NS, 2 * NS, 3 * NS]
    time, ring, starts = ring_record(periods, durations)
    found = characterise.segment_periods(time, ring, VDD / 2, starts, durations, [0.5 * NS] * 3, 2)
    assert found == pytest.approx(periods, rel=1e-4)


def test_segment_periods_need_enough_edges():
    periods = [250 * PS, 400 * PS]
    durations = [2 * NS, 0.9 * NS]
    time, ring, starts = ring_record(periods, durations)
    with pytest.raises(CharacteriseError, match="fewer than"):
        characterise.segment_periods(time, ring, VDD / 2, starts, durations, [0.3 * NS] * 2, 2)


def test_segment_periods_refuse_an_unsettled_segment():
    periods = [250 * PS, 300 * PS]
    durations = [1.5 * NS, 2 * NS]
    time, ring, starts = ring_record(periods, durations)
    # The first segment is read up to 0.6 ns into the second.
    with pytest.raises(CharacteriseError, match="not settled"):
        characterise.segment_periods(time, ring, VDD / 2, starts, [2.1 * NS, 1.4 * NS], [0.2 * NS] * 2, 2)


def test_segment_periods_refuse_a_short_record():
    time, ring, starts = ring_record([250 * PS], [2 * NS])
    with pytest.raises(CharacteriseError, match="short"):
        characterise.segment_periods(time, ring, VDD / 2, starts, [3 * NS], [0.2 * NS], 2)


def test_band_near_a_target():
    bands = characterise.Bands(temps=[25.0], codes=[0, 32, 63], vctrl=[0.2, 0.35, 0.5],
                               period=[[[140e-12, 130e-12, 120e-12], [360e-12, 340e-12, 320e-12],
                                        [600e-12, 560e-12, 520e-12]]])
    code, vctrl = characterise.band_near(bands, 25.0, period=250e-12)
    # Code 18 gives 263.75 ps at 0.2 V and 248.125 ps at 0.35 V, the nearest to 250 ps at 0.35 V.
    assert code == 18
    assert vctrl == pytest.approx(0.2 + 0.15 * 13.75 / 15.625, abs=1e-6)


def test_band_table_refuses_an_inverted_control():
    bands = characterise.Bands(temps=[25.0], codes=[0, 63], vctrl=[0.2, 0.5],
                               period=[[[130e-12, 140e-12], [500e-12, 560e-12]]])
    with pytest.raises(CharacteriseError, match="vctrl"):
        characterise.check_bands(bands)


# CODES AND PUMP

@pytest.mark.parametrize("trim", [0, 1, 15, 16, 17, 31, 32])
def test_stage_codes_sum_to_the_trim_code(trim):
    codes = characterise.stage_codes(trim)
    assert sum(codes) == trim
    assert max(codes) - min(codes) <= 1


def test_stage_codes_refuse_a_code_out_of_range():
    with pytest.raises(CharacteriseError):
        characterise.stage_codes(64)


def pump_values(up=(20e-6, 30e-6, 40e-6, 50e-6), dn=(20.1e-6, 30.1e-6, 40.2e-6, 50.2e-6), off=2e-11):
    values = {}
    for code, (a, b) in enumerate(zip(up, dn)):
        values[f"up_{code}"], values[f"dn_{code}"], values[f"off_{code}"] = a, -b, off
    return values


def test_pump_currents_of_known_values():
    found = characterise.pump_currents(pump_values(), 0.35, "case")
    assert found.icp_a == pytest.approx([20.05e-6, 30.05e-6, 40.1e-6, 50.1e-6])
    assert found.leak_a == pytest.approx(2e-11)


def test_pump_currents_refuse_swapped_up_and_dn():
    values = pump_values()
    swapped = {name.replace("up", "x").replace("dn", "up").replace("x", "dn"): value for name, value in values.items()}
    with pytest.raises(CharacteriseError, match="swapped"):
        characterise.pump_currents(swapped, 0.35, "case")


def test_pump_currents_refuse_a_missing_value():
    values = pump_values()
    del values["dn_3"]
    with pytest.raises(CharacteriseError, match="dn_3"):
        characterise.pump_currents(values, 0.35, "case")


# LOOP CAPACITOR

LF = """.subckt lf vdd vss vctrl preset wire=0.15f
cloop vctrl vss {0.64p*cscale}
Mnsw vctrl preset mid vss nmos_sram l=40n nfin=2
cw_vctrl vctrl vss {wire*cscale}
cw_mid mid vss {wire*cscale}
.ends lf
"""


@pytest.mark.parametrize("cscale", [0.8, 1.2])
def test_loop_capacitor_follows_cscale(cscale):
    total, names = characterise.loop_capacitor(".subckt other a b\nc1 a b 1p\n.ends other\n" + LF,
                                               {"cscale": cscale, "rscale": 1.0})
    assert total == pytest.approx((0.64e-12 + 0.15e-15) * cscale)
    assert names == ["cloop", "cw_vctrl"]


def test_loop_capacitor_needs_the_lf_cell():
    with pytest.raises(CharacteriseError, match="no lf"):
        characterise.loop_capacitor(LF.replace("lf", "filter"), {"cscale": 1.0})


def test_loop_capacitor_needs_cscale():
    with pytest.raises(CharacteriseError, match="cscale"):
        characterise.loop_capacitor(LF, {})


@pytest.mark.parametrize("text, value", [("20k", 20e3), ("{0.64p*cscale}", 0.768e-12), ("1.5e-3", 1.5e-3),
                                         ("{2*(wire+0.05f)}", 0.4e-15), ("3meg", 3e6)])
def test_spice_values(text, value):
    assert characterise.spice_value(text, {"cscale": 1.2, "wire": 0.15e-15}) == pytest.approx(value)


# SOURCES

def test_control_breakpoints_sit_on_the_step_grid():
    text = characterise.control_pwl([0.2, 0.3, 0.3, 0.4], [0.0, 1.0011e-9, 2e-9, 3.0049e-9], 2e-12)
    assert text == "pwl(0 0.2 1002p 0.2 1012p 0.3 3004p 0.3 3014p 0.4)"
    assert characterise.control_pwl([0.7, 0.7], [0.0, 1e-9], 2e-12) == "dc 0.7"


def test_edges_refuse_overlap():
    with pytest.raises(CharacteriseError, match="overlap"):
        characterise.edges_pwl([(1e-9, True), (1.01e-9, False)], VDD, 20e-12)


# DELAY LINE TAIL

DLINE = """.subckt dline vdd vss in vctrl coarse0 trim1 trim0 tap out wire=0.15f
Mcbp0 coarseb0 coarse0 vdd vdd pmos_rvt l=20n nfin=2
Mcbn0 coarseb0 coarse0 vss vss nmos_rvt l=20n nfin=2
cw_coarseb0 coarseb0 vss {wire*cscale}
* STAGE 1
Mp1 tap in vdd vdd pmos_rvt l=40n nfin=16
Mn1 tap in foot1 vss nmos_rvt l=40n nfin=16
Mfine1 foot1 vctrl vss vss nmos_slvt l=40n nfin=7
cw_tap tap vss {wire*cscale}
* STAGE 2
Mp2 stage2 tap vdd vdd pmos_rvt l=40n nfin=16
Mn2 stage2 tap foot2 vss nmos_rvt l=40n nfin=16
Mtrim2 foot2 trim0 vss vss nmos_rvt l=800n nfin=1
Mbn2 stage2 coarse0 bank2 vss nmos_rvt l=20n nfin=2
Mbp2 stage2 coarseb0 bank2 vdd pmos_rvt l=20n nfin=2
cb2 bank2 vss {0.05f*cscale}
* STAGE 3
Mp3 out stage2 vdd vdd pmos_rvt l=40n nfin=16
Mn3 out stage2 foot3 vss nmos_rvt l=40n nfin=16
Mtrim3 foot3 trim1 vss vss nmos_rvt l=800n nfin=1
cf3 out vss {0.8f*cscale}
.ends dline
"""


def tail_names(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


def test_dline_tail_of_one_stage():
    ports, text = characterise.dline_tail(DLINE, stages=1)
    assert ports == ["vdd", "vss", "in", "trim1", "out"]
    assert text.splitlines()[0] == ".subckt dline_tail vdd vss in trim1 out wire=0.15f"
    assert sorted(tail_names(text)) == ["Mn3", "Mp3", "Mtrim3", "cf3"]
    assert "Mp3 out in vdd vdd" in text


def test_dline_tail_of_two_stages_keeps_its_complement_inverter():
    ports, text = characterise.dline_tail(DLINE, stages=2)
    assert ports == ["vdd", "vss", "in", "coarse0", "trim1", "trim0", "out"]
    assert sorted(tail_names(text)) == sorted(["Mcbp0", "Mcbn0", "cw_coarseb0", "Mp2", "Mn2", "Mtrim2", "Mbn2",
                                               "Mbp2", "cb2", "Mp3", "Mn3", "Mtrim3", "cf3"])
    assert "Mp2 stage2 in vdd vdd" in text and "Mp3 out stage2 vdd vdd" in text


def test_dline_tail_of_the_whole_line():
    ports, text = characterise.dline_tail(DLINE, stages=3)
    assert ports == ["vdd", "vss", "in", "vctrl", "coarse0", "trim1", "trim0", "tap", "out"]
    assert "Mp1 tap in vdd vdd" in text and len(tail_names(text)) == 17


def test_dline_tail_needs_enough_stages():
    with pytest.raises(CharacteriseError, match="fewer than"):
        characterise.dline_tail(DLINE, stages=4)


def test_dline_tail_needs_the_output_port():
    with pytest.raises(CharacteriseError, match="ports"):
        characterise.dline_tail(DLINE.replace(" out", " ring"), stages=1)


def test_dline_tail_needs_the_dline_cell():
    with pytest.raises(CharacteriseError, match="no dline"):
        characterise.dline_tail(LF, stages=1)


# BAND TABLE AGAINST A MEASURED CODE

def band_case():
    return characterise.Bands(temps=[-40.0, 25.0], codes=[0, 8, 32], vctrl=[0.2, 0.5],
                              period=[[[120e-12, 100e-12], [200e-12, 180e-12], [360e-12, 330e-12]],
                                      [[140e-12, 120e-12], [220e-12, 200e-12], [400e-12, 360e-12]]])


def test_band_period_is_linear_in_code_and_vctrl():
    # Code 20 lies midway between 8 and 32: 310 ps at 0.2 V and 280 ps at 0.5 V at 25 C.
    assert characterise.band_period(band_case(), 25.0, 20, 0.35) == pytest.approx(295e-12, rel=1e-9)
    assert characterise.band_period(band_case(), -40.0, 20, 0.35) == pytest.approx(267.5e-12, rel=1e-9)


@pytest.mark.parametrize("measured, miss", [(293e-12, 295 / 293 - 1), (297e-12, 295 / 297 - 1)])
def test_band_miss_against_a_measured_period(measured, miss):
    trims = characterise.Trim(coarse=20, vctrl=0.35, codes=[0, 32, 63], ratio=[1.05, 1.0, 0.96],
                              period_mid=measured)
    assert characterise.check_band_miss(band_case(), 25.0, trims) == pytest.approx(miss, rel=1e-9)


@pytest.mark.parametrize("measured", [280e-12, 310e-12, 147.5e-12])
def test_band_miss_refuses_a_table_off_the_measured_period(measured):
    trims = characterise.Trim(coarse=20, vctrl=0.35, codes=[0, 32, 63], ratio=[1.05, 1.0, 0.96],
                              period_mid=measured)
    with pytest.raises(CharacteriseError, match="band table"):
        characterise.check_band_miss(band_case(), 25.0, trims)


# BAND RUNS

def fake_ring(monkeypatch, warm=0.001):
    """Band runs that return a period linear in code, vctrl and temperature, and record their guesses."""
    calls = {"pilot": [], "runs": []}

    def period(code, vctrl, temp):
        return (120e-12 + 7e-12 * code) * (1.3 - 0.6 * vctrl) * (1 + warm * (temp - 25))

    def pilot(corner, temp, low, high):
        calls["pilot"].append(temp)
        return {"vctrl": (low, high), "fast": period(0, low, temp), "slow": period(63, low, temp),
                "ratio": period(0, high, temp) / period(0, low, temp), "run": "pilot"}

    def run_segments(corner, name, title, temp, segments, guesses, periods):
        calls["runs"].append((temp, list(guesses)))
        return np.array([period(code, vctrl, temp) for code, vctrl, _ in segments])

    monkeypatch.setattr(characterise, "pilot", pilot)
    monkeypatch.setattr(characterise, "run_segments", run_segments)
    return calls, period


def band_segments(found):
    full = list(characterise.BAND_CODES)
    swept = [(code, vctrl) for index, code in enumerate(full)
             for vctrl in (found.vctrl if index % 2 == 0 else found.vctrl[::-1])]
    return swept + [(code, characterise.VCTRL_MID) for code in found.codes if code not in full]


def test_bands_size_other_temperatures_from_their_neighbours(monkeypatch):
    calls, period = fake_ring(monkeypatch)
    found = characterise.bands(SimpleNamespace(name="tt", temp=25.0), temps=[125, -40, 25, 75])
    assert found.temps == [-40.0, 25.0, 75.0, 125.0]
    assert calls["pilot"] == [25.0]
    assert [temp for temp, _ in calls["runs"]] == [25.0, -40.0, 75.0, 125.0]
    segments = band_segments(found)
    guesses = dict(calls["runs"])
    assert guesses[-40.0] == pytest.approx([period(code, vctrl, 25.0) for code, vctrl in segments])
    scale = 1 + characterise.RING_WARMING * 50
    assert guesses[125.0] == pytest.approx([period(code, vctrl, 75.0) * scale for code, vctrl in segments])
    assert found.period[0][found.codes.index(8)][found.vctrl.index(0.35)] == pytest.approx(period(8, 0.35, -40.0))


def test_bands_take_every_code_near_each_mode(monkeypatch):
    fake_ring(monkeypatch)
    found = characterise.bands(SimpleNamespace(name="tt", temp=25.0))
    guide = characterise.pilot(None, 25.0, found.vctrl[0], found.vctrl[-1])
    for period in characterise.MODE_PERIODS:
        code = characterise.code_for(guide, period)
        assert set(range(code - characterise.MODE_NEAR, code + characterise.MODE_NEAR + 1)) <= set(found.codes)


def test_bands_shape_the_codes_taken_at_mid_from_the_full_curves(monkeypatch):
    _, period = fake_ring(monkeypatch)
    found = characterise.bands(SimpleNamespace(name="tt", temp=25.0))
    assert set(found.codes) >= {*characterise.BAND_CODES, *characterise.MID_CODES}
    for code in (7, 12, 59):
        row = found.period[0][found.codes.index(code)]
        assert row == pytest.approx([period(code, vctrl, 25.0) for vctrl in found.vctrl], rel=1e-12)


def test_bands_start_from_the_temperature_nearest_the_corner(monkeypatch):
    calls, _ = fake_ring(monkeypatch)
    characterise.bands(SimpleNamespace(name="ff", temp=-40.0), temps=[-40, 25, 125])
    assert calls["pilot"] == [-40.0]
    assert [temp for temp, _ in calls["runs"]] == [-40.0, 25.0, 125.0]


def test_bands_refuse_a_ring_well_past_its_guess(monkeypatch):
    fake_ring(monkeypatch, warm=0.003)
    with pytest.raises(CharacteriseError, match="exceeds its guess"):
        characterise.bands(SimpleNamespace(name="tt", temp=25.0), temps=[25, 125])


# CHARGE RUN STEPS

@pytest.mark.parametrize("corner, probe, steps", [("tt", 2e-12, (2e-12, 1e-12)), ("tt", 1e-12, (1e-12,)),
                                                   ("ff", 2e-12, (1e-12,)), ("ss", 2e-12, (2e-12, 1e-12))])
def test_injection_steps_skip_a_step_known_to_stall(corner, probe, steps):
    assert characterise.injection_steps(corner, probe) == steps


# VMON FOR THE MODEL

def test_vmon_levels_take_the_thresholds_and_no_kick(monkeypatch):
    from model import vmon

    monkeypatch.setattr(vmon, "measure_levels", lambda corner: {"vhi_v": 0.41, "vlo_v": 0.29, "run": "vmon_ramp"})
    values, run = characterise.vmon_levels(SimpleNamespace(name="tt"))
    assert values == {"vhi_v": 0.41, "vlo_v": 0.29, "vmon_step_v": 0.0}
    assert run == "vmon_ramp"


# CAPTURE FOR THE MODEL

def measured_capture(n):
    return {"n": n, "capture": 1.04, "sel_rise_t": -0.28, "sel_fall_t": 0.21, "fb_delay_s": 233e-12,
            "capture_error_t": [-0.14, 0.0, 0.14], "capture_shift_t": [0.01, 0.0, -0.05], "run": f"capture_n{n}"}


@pytest.fixture
def shown(monkeypatch):
    from model import capture

    rows = []
    monkeypatch.setattr(capture, "measure", lambda corner, n=16: measured_capture(n))
    monkeypatch.setattr(capture, "report", lambda result: rows.append(result["n"]))
    return rows


@pytest.mark.parametrize("rows, expected", [(True, [16, 12, 20]), (False, [])])
def test_capture_rows_only_where_asked(shown, rows, expected):
    corner = SimpleNamespace(name="tt")
    values, run = characterise.borrowed(corner, "capture", characterise.CAPTURE_FIELDS, False, rows)
    curves, _ = characterise.capture_curves(corner, (12, 20), False, rows)
    assert shown == expected
    assert values["capture"] == 1.04 and run == "capture_n16"
    assert curves["20"] == [[-0.14, 0.0, 0.14], [0.01, 0.0, -0.05]]


def test_capture_without_a_field_fails(monkeypatch, shown):
    from model import capture

    monkeypatch.setattr(capture, "measure", lambda corner, n=16: {"n": n, "capture": 1.04, "run": "capture_n16"})
    with pytest.raises(CharacteriseError, match="gave no sel_rise_t"):
        characterise.borrowed(SimpleNamespace(name="tt"), "capture", characterise.CAPTURE_FIELDS, False, True)


def test_stage_codes_follow_unit_order():
    assert characterise.stage_codes(16) == [4, 4, 4, 4]
    assert characterise.stage_codes(17) == [5, 4, 4, 4]
    assert characterise.stage_codes(32) == [8, 8, 8, 8]


# TRIM MOVE TABLES

def move_fields(**changes):
    fields = dict(trim_gate_v=[0.0, 0.35, 0.7], trim_gate_ratio=[1.0, 0.995, 0.98],
                  slew_time_s=[0.0, 1e-6, 2e-6], slew_gate_v=[0.0, 0.44, 0.6])
    fields.update(changes)
    return fields


def test_move_tables_round_trip(tmp_path):
    params = synthetic.params(**move_fields())
    params.save(tmp_path / "params.json")
    loaded = Params.load(tmp_path / "params.json")
    assert loaded.trim_gate_ratio == [1.0, 0.995, 0.98]
    assert loaded.slew_gate_v == [0.0, 0.44, 0.6]


@pytest.mark.parametrize("changes, message", [
    (dict(trim_gate_ratio=[1.0, 0.98]), "one ratio per gate"),
    (dict(trim_gate_ratio=[1.01, 0.995, 0.98]), "1 at gate 0"),
    (dict(trim_gate_ratio=[1.0, 1.0, 1.01]), "speed the ring up"),
    (dict(trim_gate_v=[0.1, 0.35, 0.7]), "from 0"),
    (dict(trim_gate_v=[0.0, 0.7, 0.35]), "ascending"),
    (dict(slew_gate_v=[0.0, "x", 0.6]), "not a regular table"),
    (dict(slew_time_s=[1e-9, 1e-6, 2e-6]), "line step"),
    (dict(slew_gate_v=[0.6, 0.44, 0.0]), "must rise"),
    (dict(slew_gate_v=[0.0, 0.44]), "one voltage per time"),
])
def test_garbled_move_tables_fail(changes, message):
    with pytest.raises(ParamsError, match=message):
        synthetic.params(**move_fields(**changes))
