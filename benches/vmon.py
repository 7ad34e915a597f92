import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import runner  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import vmon as monitor  # noqa: E402


def main():
    corner = runner.corner()
    result = monitor.measure(corner)
    found = result["thresholds"]

    for side in ("vhi", "vlo"):
        print(f"{side}_threshold_v = {found[side]['mean']:.5f}")
        print(f"{side}_rising_v = {found[side]['up']:.5f}")
        print(f"{side}_falling_v = {found[side]['down']:.5f}")
        print(f"{side}_hysteresis_mv = {found[side]['hysteresis'] * 1e3:.3f}")
    print(f"threshold_gap_mv = {(found['vhi']['mean'] - found['vlo']['mean']) * 1e3:.3f}")
    print(f"vmon_step_mv = {result['vmon_step_v'] * 1e3:.6f}")
    for side, hold in result["holds"].items():
        print(f"vmon_step_{side}_mv = {hold['step'] * 1e3:.6f}")
        print(f"vmon_ripple_{side}_mv = {hold['ripple'] * 1e3:.6f}")
    print(f"vmon_power_uw = {result['power_w'] * 1e6:.3f}")
    steps = {found["max_step"]} | {hold["max_step"] for hold in result["holds"].values()}
    print(f"vmon_max_step_ps = {max(steps) * 1e12:g}")


if __name__ == "__main__":
    try:
        main()
    except (runner.SpiceError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"vmon bench failed: {error}", file=sys.stderr)
        sys.exit(1)
