import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import runner  # noqa: E402
from model import ring  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

TEMPS = (-40.0, 25.0, 125.0)
DIVIDE = 16
RAMP = 20e-3                             # each way, s


class BenchError(Exception):
    pass


def range_figures(params, coarse, vctrl, temp_c=TEMPS[0]):
    """Drift at fixed codes and the two halves of the tracking range, as shares of the locked period."""
    mid = params.trim_mid
    ends = (params.trim_codes[0], params.trim_codes[-1])
    locked = ring.period(params, coarse, mid, vctrl, temp_c)
    hot = ring.period(params, coarse, mid, vctrl, TEMPS[-1])
    drift = abs(hot - locked) / locked

    # vctrl's share counts half the band between vlo and vhi in each direction.
    band = (ring.period(params, coarse, mid, params.vlo_v, temp_c)
            - ring.period(params, coarse, mid, params.vhi_v, temp_c)) / locked / 2
    up = (locked - ring.period(params, coarse, ends[1], vctrl, temp_c)) / locked + band
    down = (ring.period(params, coarse, ends[0], vctrl, temp_c) - locked) / locked + band
    return {"drift_pct": 100 * drift, "track_half_up_pct": 100 * up, "track_half_down_pct": 100 * down,
            "drift_margin_pct": 100 * (min(up, down) - drift)}


def main():
    parser = argparse.ArgumentParser(description="Lock at -40 C, then -40 to 125 C and back with drift tracking")
    parser.add_argument("--params", metavar="PATH", help="take a stored parameter set in place of the block runs")
    parser.add_argument("--periods", type=int, default=round(RAMP / 4e-9), help="reference periods each way")
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"))
    arguments = parser.parse_args()

    # PARAMETERS
    if arguments.params:
        params = Params.load(arguments.params)
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="onefold_ramp_"))
        folder.mkdir(parents=True, exist_ok=True)
    else:
        from model import characterise
        corner = runner.corner()
        folder = corner.folder
        # The ramp runs at N = 16 alone, so it needs no capture curves at other ratios.
        params = characterise.params(corner, temps=TEMPS, divides=())
    if (params.band_temps_c[0], params.band_temps_c[-1]) != (TEMPS[0], TEMPS[-1]):
        raise BenchError(f"band curves span {params.band_temps_c[0]:g} to {params.band_temps_c[-1]:g} C, "
                         f"the ramp needs {TEMPS[0]:g} to {TEMPS[-1]:g} C")
    params.save(folder / "params.json")

    # RAMP
    # The ramp runs on Verilator. Icarus takes about 90 us a reference period with this logic, so the
    # ten million periods of the two ramps would take about 15 CPU minutes. The harness plays the same
    # edges on both simulators, and a short ramp gave the same trim moves on each.
    from model import cosim
    found, records = cosim.simulate(folder / "cosim", "runs",
                                    {"params": str(folder / "params.json"), "temps": [TEMPS[0], TEMPS[-1]],
                                     "half_periods": arguments.periods},
                                    testcases=["temperature_ramp"], simulator=arguments.simulator)
    record = next((item for item in records if item.get("case") == "ramp"), None)
    if record is None or not record.get("locked"):
        messages = "; ".join(result["message"] or "" for result in found if not result["passed"])
        raise BenchError(f"no lock at {TEMPS[0]:g} C to start the ramp from ({messages})")
    print(f"locked at {TEMPS[0]:g} C in {record['lock_time_us']:.3f} us at coarse {record['coarse']}, "
          f"trim {record['trim']}, vctrl {record['vctrl']:.4f} V")
    print(f"ramp of {arguments.periods} periods each way: {record['steps']} stepped periods, "
          f"{record['advances']} repeated stretches, {record['rewinds']} cut short by the logic")
    trims = [move[2] for move in record["moves"]]
    if trims:
        print(f"trim moved {len(trims)} times, from {record['moves'][0][1]} over {min(trims)} to {max(trims)}, "
              f"ending at {trims[-1]}")
    # WORST MOVE
    # Each move is also played on the model alone, next to mid and at both ends of the trim, at both
    # ends of the temperature range, so that the figure does not hang on the moves the ramp happened to make.
    from model import trim
    slew = trim.Slew(params)
    worst, tried = trim.worst_move(params, slew, record["coarse"], [TEMPS[0], TEMPS[-1]])
    for temp_c, old, new, error in tried:
        shown = "no lock voltage in the band table" if error is None else f"{error * 1e12:.3f} ps"
        print(f"move {old} to {new} at {temp_c:g} C, coarse {record['coarse']}: {shown}")
    print(f"trim drive: 10 to 90 % of a move in {slew.span():.0f} reference periods, "
          f"largest share in one period {slew.largest_step() * 100:.2f} %")

    figures = {"lock_drops": record["lock_drops"], "band_moves": record["band_moves"],
               **range_figures(params, record["coarse"], record["vctrl"]),
               "trim_move_error_ps": max(record["trim_move_error_ps"], worst * 1e12),
               "ramp_move_error_ps": record["trim_move_error_ps"], "model_move_error_ps": worst * 1e12,
               "trim_slew_cycles": slew.span(), "lock_at_end": record["lock_at_end"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not all(result["passed"] for result in found):
        raise BenchError("the co-simulation did not finish; see cosim/sim.log")


if __name__ == "__main__":
    try:
        main()
    except ParamsError as error:
        print(f"ramp bench: bad parameter set: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"ramp bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
