import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runner  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import capture  # noqa: E402


def main():
    corner = runner.corner()
    result = capture.measure(corner, 16)

    for offset, move in zip(result["offsets_s"], result["moves_s"]):
        print(f"reference {offset * 1e12:+.1f} ps from the ring edge: injected edge {move * 1e12:.2f} ps after it")
    ordered = sorted(result["offsets_s"])
    for start, stop, share in zip(ordered, ordered[1:], result["shares"]):
        print(f"step {start * 1e12:+.1f} to {stop * 1e12:+.1f} ps: share {share:.3f}")
    print(f"capture_min = {result['capture_min']:.4f}")
    print(f"capture_max = {result['capture_max']:.4f}")
    print(f"capture_reach_early_t = {result['reach_early_t']:.4f}")
    print(f"capture_reach_late_t = {result['reach_late_t']:.4f}")
    print(f"sel_rise_t = {result['sel_rise_t']:.4f}")
    print(f"sel_fall_t = {result['sel_fall_t']:.4f}")
    print(f"fb_delay_ps = {result['fb_delay_s'] * 1e12:.2f}")
    print(f"ring_ghz = {result['ring_hz'] * 1e-9:.4f}")
    print(f"run: {result['run']}")


if __name__ == "__main__":
    try:
        main()
    except (capture.CaptureError, runner.SpiceError, MeasureError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
