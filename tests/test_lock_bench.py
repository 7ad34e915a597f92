import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import lock  # noqa: E402


def records(residuals):
    return [{"case": f"n{divide}", "n": divide, "lock_time_us": 2.0, "held": True, "cycles_per_ref": divide,
             "final": 10, "slips": 0, "residual_pct": residual} for divide, residual in residuals.items()]


@pytest.mark.parametrize("residuals, smallest", [
    ({12: 3.9, 16: -1.5, 20: 5.7}, -1.5),
    ({12: -1.5, 16: 3.9, 20: 5.7}, -1.5),
    ({12: 5.7, 16: 3.9, 20: 2.4}, 2.4),
])
def test_smallest_residual_keeps_its_sign(residuals, smallest):
    figures, misses = lock.lock_figures(records(residuals))
    assert misses == []
    assert figures["residual_min_pct"] == smallest
    assert figures["residual_pct_n16"] == residuals[16]


def test_residual_side_is_printed(capsys):
    lock.lock_figures(records({12: 3.9, 16: -1.5, 20: 5.7}))
    out = capsys.readouterr().out
    assert "N = 12: ring 3.900 % fast" in out
    assert "N = 16: ring 1.500 % slow" in out


def test_missing_residual_is_a_miss():
    found = records({12: 3.9, 16: 2.5, 20: 5.7})
    del found[1]["residual_pct"]
    figures, misses = lock.lock_figures(found)
    assert "residual_min_pct" not in figures
    assert "lock_time_us" not in figures
    assert any("N = 16" in miss for miss in misses)
