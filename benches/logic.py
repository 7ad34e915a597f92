import atexit
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import rtl_sim  # noqa: E402
import runner  # noqa: E402
from model import cosim  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "params_tt.json"
UNREACHABLE = ("cal_fail_too_fast", "cal_fail_too_slow")


def main():
    atexit.register(runner.print_cpu)
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="onefold_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    params = Params.load(PARAMS)
    print(f"parameter set {PARAMS.relative_to(ROOT)} ({params.runs.get('generator', 'no generator recorded')})")

    found, records = cosim.simulate(folder / "cases", "cases", {"params": str(PARAMS)})
    by_case = {record["case"]: record for record in records}
    failures = [result for result in found if not result["passed"]]
    for result in found:
        state = "passed" if result["passed"] else f"FAILED: {result['message']}"
        print(f"case {result['name']}: {state}")

    flagged = sum(1 for name in UNREACHABLE if by_case.get(name, {}).get("cal_fail") == 1
                  and any(result["name"] == name and result["passed"] for result in found))
    print(f"failures = {len(failures)}")
    print(f"cases = {len(found)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"unknown_outputs = {rtl_sim.reset_unknowns(folder / 'reset')}")


if __name__ == "__main__":
    try:
        main()
    except ParamsError as error:
        print(f"logic bench: bad parameter set: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
