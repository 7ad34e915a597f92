import argparse
import os
import sys
import tempfile
from dataclasses import fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import runner  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

DIVIDES = {0: 12, 1: 16, 2: 20}
FIT_CYCLES = 10
WRITE_VARIABLE = "ONEFOLD_WRITE_PARAMS"


class BenchError(Exception):
    pass


def show_params(params):
    """Every field of the parameter set, numbers as figures and tables by their shape."""
    for item in fields(params):
        value = getattr(params, item.name)
        if item.name == "runs":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            if isinstance(value, list):
                shape = []
                while isinstance(value, list):
                    shape.append(len(value))
                    value = value[0] if value else None
                print(f"param {item.name}: table of {' x '.join(str(size) for size in shape)}")
            else:
                print(f"param {item.name}: {value}")
            continue
        print(f"param_{item.name} = {value:.6g}")


def lock_figures(records):
    """Figures of the every-N run, and the divide ratios that missed."""
    found = {record["n"]: record for record in records if record.get("case", "").startswith("n")}
    figures, misses, times = {}, [], []
    for divide in DIVIDES.values():
        record = found.get(divide)
        if record is None:
            misses.append(f"N = {divide}: no record")
            continue
        if record["lock_time_us"] is None:
            misses.append(f"N = {divide}: no lock from reset")
        else:
            times.append(record["lock_time_us"])
            figures[f"lock_time_us_n{divide}"] = record["lock_time_us"]
        if "cycles_per_ref" in record:
            figures[f"cycles_per_ref_n{divide}"] = record["cycles_per_ref"]
        if record.get("final") is not None:
            figures[f"final_code_n{divide}"] = record["final"]
        if "residual_pct" in record:
            figures[f"residual_pct_n{divide}"] = record["residual_pct"]
        captured = record["lock_time_us"] is not None and record.get("slips") == 0
        figures[f"captured_n{divide}"] = int(captured)
        print(f"search at N = {divide}: trials {' '.join(str(code) for code in record.get('trials', []))}, "
              f"final {record.get('final')}, slips {record.get('slips')}, "
              f"{record.get('steps')} stepped and {record.get('advances')} repeated stretches")
    locked = sum(1 for divide in DIVIDES.values() if divide in found and found[divide]["lock_time_us"] is not None
                 and found[divide].get("held") and found[divide].get("cycles_per_ref") == divide)
    figures["locked_modes"] = locked
    figures["pull_in_modes"] = sum(figures.get(f"captured_n{divide}", 0) for divide in DIVIDES.values())
    if times and not misses:
        figures["lock_time_us"] = max(times)
    return figures, misses


def band_fit(corner, params):
    """The band table against the whole core's tuning ramp at the table's own 4 GHz band, over the
    lock range, in bands (the period step of one coarse code there) and as a share of the period."""
    import loop as loop_bench
    from model import characterise, ring

    table = characterise.Bands(temps=params.band_temps_c, codes=params.band_codes, vctrl=params.band_vctrl,
                               period=params.band_period)
    coarse, _ = characterise.band_near(table, corner.temp)
    voltages, periods = loop_bench.tuning(corner, coarse)
    low, high = loop_bench.LOCK_RANGE
    inside = (voltages >= low) & (voltages <= high)
    if np.count_nonzero(inside) < FIT_CYCLES:
        raise BenchError(f"the tuning ramp holds {np.count_nonzero(inside)} cycles inside the lock range")

    # One band is the step to the next code either side, and one side alone at the ends of the bank.
    lower, upper = max(coarse - 1, params.band_codes[0]), min(coarse + 1, params.band_codes[-1])
    model, band = [], []
    for vctrl in voltages[inside]:
        model.append(ring.period(params, coarse, params.trim_mid, vctrl))
        band.append((ring.period(params, upper, params.trim_mid, vctrl)
                     - ring.period(params, lower, params.trim_mid, vctrl)) / (upper - lower))
    model, band, core = np.array(model), np.array(band), periods[inside]
    miss = (model - core) / band
    worst = int(np.argmax(np.abs(miss)))
    run = f"bands_t{corner.temp:g} and tuning_c{coarse} at {corner.name}, schematic"
    print(f"band table against the whole core at coarse {coarse}, {low:g} to {high:g} V "
          f"({np.count_nonzero(inside)} cycles): worst at {voltages[inside][worst]:.3f} V, table "
          f"{model[worst] * 1e12:.2f} ps, core {core[worst] * 1e12:.2f} ps, band {band[worst] * 1e12:.2f} ps")
    figures = {"band_fit_bands": float(np.max(np.abs(miss))), "band_fit_mean_bands": float(np.mean(miss)),
               "band_fit_pct": float(np.max(np.abs(model / core - 1))) * 100}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
        print(f"figure run: {name} from {run}")


def random_jitter(corner, params):
    """rj_ps and its sources, with the phase noise by source saved for the plot."""
    from model import jitter

    inputs = jitter.measure_inputs(corner, params)
    total, figures, frequency, spectra = jitter.estimate(inputs)
    print(f"rj estimate from .noise and impulse sensitivity (model), runs {', '.join(inputs.runs)} at "
          f"{corner.name}, {jitter.BAND_LOW / 1e3:g} kHz to {jitter.BAND_HIGH / 1e6:g} MHz")
    print(f"rj_ps = {total * 1e12:.4g}")
    for name, value in figures.items():
        print(f"rj_{name}_ps = {value * 1e12:.4g}")
    names = list(spectra)
    with open(corner.folder / "phase_noise.csv", "w") as stream:
        stream.write("frequency_hz," + ",".join(f"{name}_s2_per_hz" for name in names) + "\n")
        for index, value in enumerate(frequency):
            stream.write(f"{value:.6g}," + ",".join(f"{spectra[name][index]:.6g}" for name in names) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Lock from reset at every N, the RTL with the loop model")
    parser.add_argument("--write-params", metavar="PATH", default=os.environ.get(WRITE_VARIABLE),
                        help=f"also write the parameter set to PATH (or set {WRITE_VARIABLE} under signoff)")
    parser.add_argument("--params", metavar="PATH", help="take a stored parameter set in place of the block runs")
    arguments = parser.parse_args()

    # PARAMETERS
    if arguments.params:
        params = Params.load(arguments.params)
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="onefold_model_"))
        folder.mkdir(parents=True, exist_ok=True)
        corner_name = params.corner
        print(f"parameters from {arguments.params} ({params.runs.get('generator', 'no generator recorded')})")
    else:
        from model import characterise
        corner = runner.corner()
        folder, corner_name = corner.folder, corner.name
        params = characterise.params(corner, capture_rows=True)
    params.save(folder / "params.json")
    show_params(params)
    if arguments.write_params:
        command = " ".join(["python3", "benches/lock.py", *sys.argv[1:]])
        if "--write-params" not in sys.argv:
            command = f"{WRITE_VARIABLE}={arguments.write_params} {command}"
        params.runs["generator"] = f"{command}, {corner_name}"
        params.save(arguments.write_params)
        print(f"parameter set written to {arguments.write_params}")

    # RTL WITH THE MODEL
    from model import cosim
    found, records = cosim.simulate(folder / "cosim", "runs",
                                    {"params": str(folder / "params.json"), "nsel": list(DIVIDES)},
                                    testcases=["every_n"])
    for result in found:
        if not result["passed"]:
            print(f"cocotb test {result['name']} failed: {result['message']}")
    figures, misses = lock_figures(records)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for miss in misses:
        print(f"miss: {miss}")

    # BAND TABLE AND RANDOM JITTER
    if not arguments.params:
        band_fit(corner, params)
        random_jitter(corner, params)
    if not all(result["passed"] for result in found):
        raise BenchError("the co-simulation did not finish; see cosim/sim.log")


if __name__ == "__main__":
    try:
        main()
    except ParamsError as error:
        print(f"model bench: bad parameter set: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
