import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runner  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import capture  # noqa: E402
from loop import COARSE_WIRE2X  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="factor on the wire load of the delay line and mux; 2 runs the doubled-wire capture")
    wire_scale = parser.parse_args().wire_scale
    corner = runner.corner()
    # With doubled wire loads the slowest band can run below 1 GHz at ss, too slow for the band
    # search, so the capture is measured at the band that the doubled-wire loop locks on.
    code = None if wire_scale == 1 else COARSE_WIRE2X.get(corner.name)
    if wire_scale != 1 and code is None:
        raise capture.CaptureError(f"no doubled-wire coarse code for corner {corner.name}")
    # The N = 16 figures keep their plain names, the other ratios carry their N.
    ratios = (12, 16, 20) if wire_scale == 1 else (16, 20)
    for n in ratios:
        suffix = "" if n == 16 else f"_n{n}"
        result = capture.measure(corner, n, code=code if n == 16 else None, wire_scale=wire_scale)
        report(result, suffix)


def report(result, suffix):
    for offset, move in zip(result["offsets_s"], result["moves_s"]):
        print(f"reference {offset * 1e12:+.1f} ps from the ring edge: injected edge {move * 1e12:.2f} ps after it")
    ordered = sorted(result["offsets_s"])
    for start, stop, share in zip(ordered, ordered[1:], result["shares"]):
        print(f"step {start * 1e12:+.1f} to {stop * 1e12:+.1f} ps: share {share:.3f}")
    print(f"capture_min{suffix} = {result['capture_min']:.4f}")
    print(f"capture_max{suffix} = {result['capture_max']:.4f}")
    print(f"capture_reach_early_t{suffix} = {result['reach_early_t']:.4f}")
    print(f"capture_reach_late_t{suffix} = {result['reach_late_t']:.4f}")
    print(f"sel_rise_t{suffix} = {result['sel_rise_t']:.4f}")
    print(f"sel_fall_t{suffix} = {result['sel_fall_t']:.4f}")
    print(f"fb_delay_ps{suffix} = {result['fb_delay_s'] * 1e12:.2f}")
    print(f"ring_ghz{suffix} = {result['ring_hz'] * 1e-9:.4f}")
    print(f"run{suffix}: {result['run']}")

if __name__ == "__main__":
    try:
        main()
    except (capture.CaptureError, runner.SpiceError, MeasureError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
