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
    ratios = (12, 16, 20) if wire_scale == 1 else (16, 20)
    for n in ratios:
        result = capture.measure(corner, n, code=code if n == 16 else None, wire_scale=wire_scale)
        capture.report(result)


if __name__ == "__main__":
    try:
        main()
    except (capture.CaptureError, runner.SpiceError, MeasureError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
