from types import SimpleNamespace

import numpy as np
import pytest

from model.params import ParamsError
from model.trim import PROGRESS_STEPS, Move, Slew

T_REF = 4e-9


def drive(periods=1000, ratio_end=0.985, times=None, gate=None, levels=None, ratio=None):
    """A gate that rises linearly over periods reference periods, and a unit whose ratio is linear in the gate."""
    times = np.linspace(0, periods * T_REF, 11) if times is None else times
    gate = np.linspace(0, 0.7, 11) if gate is None else gate
    levels = np.linspace(0, 0.7, 9) if levels is None else levels
    ratio = np.linspace(1, ratio_end, 9) if ratio is None else ratio
    return SimpleNamespace(t_ref=T_REF, slew_time_s=list(times), slew_gate_v=list(gate),
                           trim_gate_v=list(levels), trim_gate_ratio=list(ratio))


def test_linear_drive_gives_linear_progress():
    slew = Slew(drive(1000))
    assert slew.progress(250, rising=True) == pytest.approx(0.25, abs=1 / PROGRESS_STEPS)
    assert slew.progress(250, rising=False) == pytest.approx(0.25, abs=1 / PROGRESS_STEPS)
    assert slew.span() == pytest.approx(800)
    assert slew.largest_step() == pytest.approx(1 / 1000)
    assert slew.length == 1000


def test_progress_follows_the_period_not_the_gate():
    # The unit conducts only above 0.35 V, so a linear gate moves the ring in the second half alone.
    ratio = np.where(np.linspace(0, 0.7, 9) <= 0.35, 1.0, 1 - 0.03 * (np.linspace(0, 0.7, 9) - 0.35))
    slew = Slew(drive(1000, ratio=ratio))
    assert slew.progress(500, rising=True) == pytest.approx(0, abs=1 / PROGRESS_STEPS)
    assert slew.progress(750, rising=True) == pytest.approx(0.5, abs=1 / PROGRESS_STEPS)
    # Turning off, the same gate wave mirrored takes the ring through its change first.
    assert slew.progress(250, rising=False) == pytest.approx(0.5, abs=1 / PROGRESS_STEPS)
    assert slew.span() == pytest.approx(400)


def test_rising_and_falling_ratio_both_run_from_zero_to_one():
    for end in (0.98, 1.02):
        slew = Slew(drive(1000, ratio_end=end))
        assert slew.progress(0, rising=True) == 0
        assert slew.progress(1000, rising=True) == 1
        assert slew.progress(1000, rising=False) == 1


def test_exponential_drive_span():
    tau = 500
    times = np.linspace(0, 10 * tau, 2001)
    slew = Slew(drive(times=times * T_REF, gate=0.7 * (1 - np.exp(-times / tau))))
    assert slew.span() == pytest.approx(tau * np.log(9), rel=1e-3)
    assert slew.largest_step() == pytest.approx(1 - np.exp(-1 / tau), rel=1e-2)


def test_move_runs_from_old_to_new_code():
    slew = Slew(drive(1000))
    move = Move(slew, 100, 16, 17)
    assert move.trim(100) == 16
    assert move.trim(600) == pytest.approx(16.5, abs=1 / PROGRESS_STEPS)
    assert move.done(1100) and not move.done(1099)
    down = Move(slew, 0, 17, 16)
    assert down.trim(500) == pytest.approx(16.5, abs=1 / PROGRESS_STEPS)


@pytest.mark.parametrize("change, message", [
    ({"times": np.array([0, 2, 1, 3]) * T_REF, "gate": np.linspace(0, 0.7, 4)}, "ascending"),
    ({"gate": np.linspace(0.7, 0, 11)}, "rise"),
    ({"ratio": np.ones(9)}, "does not move"),
    ({"levels": np.linspace(0, 0.7, 5)}, "one ratio a gate voltage"),
])
def test_garbled_tables_fail(change, message):
    with pytest.raises(ParamsError, match=message):
        Slew(drive(**change))
