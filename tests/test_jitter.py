import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import jitter  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
N = 16


def whole_band(period, points=4000):
    """Frequencies across one Nyquist band, for integrals of a two-sided PSD."""
    return ((np.arange(points) + 0.5) / points - 0.5) / period


def total_variance(frequency, psd):
    return float(np.trapezoid(psd, frequency))


def quiet_inputs(**changes):
    fields = dict(period=PERIOD, n=N, ring_white=0.0, ring_flicker=0.0, reference_white=0.0,
                  reference_flicker=0.0, output_white=0.0, output_flicker=0.0, pump_charge_white=0.0,
                  pump_charge_flicker=0.0, c_loop=0.64e-12, gain=2e-10, beta=0.35)
    fields.update(changes)
    return jitter.Inputs(**fields)


# RING

def test_white_ring_grows_as_root_of_cycles():
    sigma = 50e-15
    rms = np.sqrt(jitter.edge_variance(sigma ** 2, 64))
    assert rms[3] == pytest.approx(2 * sigma)
    assert rms[15] == pytest.approx(4 * sigma)
    assert rms[63] == pytest.approx(8 * sigma)


@pytest.mark.parametrize("n", [1, 4, 16])
def test_cleared_ring_spectrum_holds_the_mean_edge_variance(n):
    sigma = 50e-15
    frequency = whole_band(PERIOD)
    psd = jitter.cleared_psd(frequency, PERIOD, n, sigma ** 2, 0.0)
    assert total_variance(frequency, psd) == pytest.approx(sigma ** 2 * (n + 1) / 2, rel=2e-3)


def test_cleared_ring_does_not_grow_past_n():
    sigma = 50e-15
    frequency = whole_band(PERIOD)
    variance = [total_variance(frequency, jitter.cleared_psd(frequency, PERIOD, N, sigma ** 2, 0.0))]
    # A ring that is never cleared keeps growing, here as the slow end of its 1/f^2 spectrum.
    free = jitter.sequence_psd(frequency, sigma ** 2, 0.0, PERIOD) / np.abs(
        1 - np.exp(-2j * np.pi * frequency * PERIOD)) ** 2
    assert variance[0] <= N * sigma ** 2
    assert total_variance(frequency, free) > 4 * N * sigma ** 2


def test_cleared_ring_is_below_free_running_at_low_offset():
    inputs = quiet_inputs(ring_white=1e-4)
    frequency = jitter.band_grid(100e3, 10e6)
    cleared = jitter.source_psds(inputs, frequency)["ring"]
    free = 2 * inputs.ring_white * PERIOD / 2 * PERIOD / np.abs(1 - np.exp(-2j * np.pi * frequency * PERIOD)) ** 2
    assert np.all(cleared < free)


# REFERENCE AND LOOP

def test_reference_is_not_cleared():
    sigma = 300e-15
    frequency = whole_band(PERIOD)
    block = jitter.sequence_psd(frequency, sigma ** 2, 0.0, N * PERIOD)
    psd = jitter.held_psd(frequency, PERIOD, np.ones(N), block)
    assert total_variance(frequency, psd) == pytest.approx(sigma ** 2, rel=2e-3)


def test_reference_passes_whole_at_low_offset():
    sigma = 300e-15
    inputs = quiet_inputs(reference_white=sigma ** 2)
    frequency = np.array([1e5])
    psd = jitter.source_psds(inputs, frequency)["reference"]
    assert psd[0] == pytest.approx(2 * sigma ** 2 * N * PERIOD, rel=1e-4)


def test_loop_removes_slow_vctrl_error():
    transfer = jitter.loop_psd(np.array([1e3, 125e6]), N * PERIOD, 0.35)
    assert transfer[0] == pytest.approx(1 / 0.35 ** 2, rel=1e-3)
    assert transfer[1] < transfer[0]


# SUMS

def test_sources_add_in_power_in_either_order():
    one = {"ring": 3e-12, "reference": 4e-12}
    other = {"reference": 4e-12, "ring": 3e-12}
    assert jitter.combine(one) == pytest.approx(5e-12)
    assert jitter.combine(other) == pytest.approx(5e-12)


def test_estimate_sums_unequal_sources_in_either_order():
    ring_only = quiet_inputs(ring_white=2e-4)
    output_only = quiet_inputs(output_white=(200e-15) ** 2)
    both = replace(ring_only, output_white=output_only.output_white)
    total, figures, _, _ = jitter.estimate(both)
    separate = [jitter.estimate(inputs)[0] for inputs in (ring_only, output_only)]
    assert total == pytest.approx(np.hypot(*separate), rel=1e-9)
    assert total == pytest.approx(np.hypot(*separate[::-1]), rel=1e-9)
    assert figures["ring"] > 0 and figures["output"] > 0 and figures["pump"] == 0


# NOISE OUTPUT

def test_fit_recovers_white_and_flicker():
    frequency = np.array(jitter.NOISE_POINTS)
    found = jitter.fit_spectrum(frequency, 1e-24 + 1e-18 / frequency, "test")
    assert found.white == pytest.approx(1e-24, rel=1e-6)
    assert found.flicker == pytest.approx(1e-18, rel=1e-6)


def test_noise_log_is_read():
    found = jitter.read_noise((CASES / "noise_points.log").read_text(), range(2))
    spectrum, current = found[1]
    assert current == pytest.approx(-7.83e-6, rel=1e-3)
    assert spectrum.white == pytest.approx((5.66e-12) ** 2, rel=0.02)


def test_missing_noise_point_fails():
    text = (CASES / "noise_points.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("s_1_3"))
    with pytest.raises(jitter.JitterError, match="s_1_3"):
        jitter.read_noise(cut, range(2))


def test_garbled_noise_point_fails():
    text = (CASES / "noise_points.log").read_text().replace("s_0_2 = 5.4404997762e-12", "s_0_2 = nan")
    with pytest.raises(jitter.JitterError, match="s_0_2"):
        jitter.read_noise(text, range(2))


def test_zero_noise_fails():
    frequency = np.array(jitter.NOISE_POINTS)
    with pytest.raises(jitter.JitterError, match="zero or negative"):
        jitter.fit_spectrum(frequency, np.zeros(len(frequency)), "held node")


def test_probe_copy_needs_the_inner_nodes():
    with pytest.raises(jitter.JitterError, match="stage2"):
        jitter.probe_dline(".subckt dline vdd vss in out wire=0.15f\nMp1 out in vdd vdd pmos_rvt\n.ends dline\n")
    text = jitter.probe_dline(".subckt dline vdd vss in out wire=0.15f\nMp1 stage2 in vdd vdd pmos_rvt\n"
                              "Mp2 stage3 stage2 vdd vdd pmos_rvt\nMp3 out stage3 vdd vdd pmos_rvt\n.ends dline\n")
    assert text.splitlines()[0] == ".subckt dline_probe vdd vss in out stage2 stage3 wire=0.15f"
