import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/onefold.toml")
WORK = Path("build/crossings")
REPORT = Path("doc/crossings.md")
BEGIN = "<!-- crossings table -->"
END = "<!-- end of crossings table -->"

# CROSSINGS
# A crossing keeps its process corner's other parameters and moves supply, temperature and passives.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40, "passives": 1.2},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125, "passives": 0.8},
    "ss_fast_passives": {"process": "ss", "vdd": 0.665, "temp": 125, "passives": 0.8},
    "ff_slow_passives": {"process": "ff", "vdd": 0.735, "temp": -40, "passives": 1.2},
}

BENCHES = ["pump", "pump_settle", "pump_overlap", "refbuf", "pfd", "pfd_late", "outbuf", "counter", "vmon",
           "capture", "dline"]

# Longest first, so that three at a time finish close together
RUN_ORDER = ["dline", "counter", "pump_settle", "capture", "pfd", "pfd_late", "pump", "pump_overlap", "vmon",
             "refbuf", "outbuf"]


class CrossingError(Exception):
    pass


# CONFIGURATION

def read_config(path=CONFIG):
    """The configuration with its included files, as tomllib reads them (paths from the project root)."""
    path = ROOT / path
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": []}
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, entries in read_config(Path(other)).items():
            merged.setdefault(key, []).extend(entries)
    for key in merged:
        merged[key].extend(config.get(key, []))
    return merged


def crossing_config(config, crossings=CROSSINGS):
    """A configuration for build/ that includes ours and adds one corner for each crossing."""
    corners = {corner["name"]: corner for corner in config["corner"]}
    lines = [f'include = "{CONFIG.as_posix()}"', ""]
    for name, crossing in crossings.items():
        params = dict(corners[crossing["process"]].get("params", {}))
        params.update(rscale=crossing["passives"], cscale=crossing["passives"])
        table = ", ".join(f"{key} = {value}" for key, value in params.items())
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{crossing["process"]}"',
                  f'vdd = {crossing["vdd"]}', f'temp = {crossing["temp"]}', f"params = {{ {table} }}", ""]
    return "\n".join(lines)


def rows_of(config, bench):
    """Rows judged on this bench's figures. Rows held at named corners alone are not crossing rows."""
    found = []
    for row in config["spec"]:
        source, _, figure = row.get("figure", "").partition(".")
        if source == bench and "corners" not in row:
            found.append({"name": row["name"], "figure": figure, "min": row.get("min"), "max": row.get("max"),
                          "unit": row.get("unit", ""), "stretch": bool(row.get("stretch", False))})
    return found


# FIGURES AND JUDGING

def printed_figures(text):
    """Every 'name = number' line of a bench log, as {name: [values]}.

    A measure that failed, or a value that is not one finite number, is kept as None so that its
    rows fail. A log with no figure at all is an error."""
    figures = {}
    for line in text.splitlines():
        found = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not found:
            continue
        try:
            number = float(found.group(2).rstrip(","))
        except ValueError:
            if found.group(2).lower() != "failed":
                continue
            number = None
        if number is not None and not math.isfinite(number):
            number = None
        figures.setdefault(found.group(1).lower(), []).append(number)
    if not figures:
        raise CrossingError("the bench printed no figures")
    return figures


def margin(value, low=None, high=None):
    """Distance inside the limits, negative outside."""
    inside = []
    if low is not None:
        inside.append(value - low)
    if high is not None:
        inside.append(high - value)
    if not inside:
        raise CrossingError("a row with neither min nor max")
    return min(inside)


def judge(values, row):
    """The worst of the printed values against the row, as (value, 'met' or 'missed').

    A figure that was not printed, or printed as no number, is missing, which fails."""
    if not values or any(value is None for value in values):
        return None, "missing"
    worst = min(values, key=lambda value: margin(value, row["min"], row["max"]))
    return worst, "met" if margin(worst, row["min"], row["max"]) >= 0 else "missed"


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        if row["min"] == row["max"]:
            return f"{row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def failure_line(text):
    """The line of a run's output that says why it failed, or its last line."""
    for line in text.splitlines():
        if re.search(r"bench failed|SIGNOFF ERROR|error|cannot run|no value|aborted|convergence", line, re.I):
            return line.strip()[:300]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:300] if lines else "no output"


def bench_log(bench, crossing):
    """The log that the bench itself wrote: the command's output, or the deck's ngspice log."""
    folder = WORK / "runs" / bench / crossing / "spec" / bench / crossing
    for name in ("command.log", "run.log"):
        if (ROOT / folder / name).is_file():
            return folder / name
    return None


def log_reason(text):
    """Why a bench failed, from its own log, or ''."""
    found = re.search(r"^.*(bench failed|error|aborted|too small|no convergence).*$", text, re.M | re.I)
    return found.group(0).strip()[:300] if found else ""


def outcome(bench, crossing, output, log_text, code, cpu_min, rows):
    """A run's record: its state, figures, CPU minutes and each row's verdict.

    OUTPUT is what signoff sim printed and LOG_TEXT the bench's own log (None if there is none)."""
    record = {"bench": bench, "crossing": crossing, "code": code, "cpu_min": round(cpu_min, 3),
              "figures": {}, "rows": {}, "state": "ran", "reason": ""}
    figures = {}
    if log_text is None:
        record["state"], record["reason"] = "failed", f"no bench log; {failure_line(output)}"
    else:
        try:
            figures = printed_figures(log_text)
        except CrossingError as error:
            record["state"], record["reason"] = "failed", str(error)
    if record["state"] == "ran" and re.search(r"SIGNOFF ERROR|ngspice failed|exited with|not measured", output):
        record["state"], record["reason"] = "failed", failure_line(output)
    record["figures"] = figures
    for row in rows:
        value, verdict = judge(figures.get(row["figure"].lower()), row)
        record["rows"][row["name"]] = {"value": value, "verdict": verdict, "stretch": row["stretch"]}

    # signoff sim exits 1 when a row is missed, so only an exit that no missed row explains is a failure
    missed = any(row["verdict"] != "met" and not row["stretch"] for row in record["rows"].values())
    if code != 0 and record["state"] == "ran" and not missed:
        record["state"], record["reason"] = "failed", f"exit code {code} with every row met"
    if record["state"] != "ran":
        record["reason"] = log_reason(log_text or "") or f"{record['reason']}; {failure_line(output)}"
    return record


# RUNS

def judged(bench, crossing, log, code, cpu_min, rows):
    own = bench_log(bench, crossing)
    own_text = (ROOT / own).read_text(errors="replace") if own else None
    return outcome(bench, crossing, (ROOT / log).read_text(errors="replace"), own_text, code, cpu_min, rows)


def run_one(config_path, bench, crossing, rows):
    """One signoff sim on one core. Its CPU time, ngspice included, comes from wait4 on the process."""
    out = WORK / "runs" / bench / crossing
    command = ["signoff", "sim", str(config_path), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    log = WORK / "logs" / f"{bench}.{crossing}.out"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CrossingError("signoff is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = judged(bench, crossing, log, process.returncode, (usage.ru_utime + usage.ru_stime) / 60, rows)
    record["log"] = log.as_posix()
    record["tree"] = tree()
    result = ROOT / WORK / "results" / f"{bench}.{crossing}.json"
    result.parent.mkdir(parents=True, exist_ok=True)
    result.write_text(json.dumps(record, indent=1))
    print(f"{bench} at {crossing}: {record['state']}, {record['cpu_min']:.2f} CPU min"
          + "".join(f", {name} {row['verdict']}" for name, row in record["rows"].items() if row["verdict"] != "met"),
          flush=True)
    return record


def load_results(config, benches, crossings):
    """Every recorded run, judged again from its saved output, so that the table follows the rows."""
    records = {}
    for bench in benches:
        for crossing in crossings:
            path = ROOT / WORK / "results" / f"{bench}.{crossing}.json"
            if not path.is_file():
                continue
            saved = json.loads(path.read_text())
            log = ROOT / saved["log"]
            if not log.is_file():
                raise CrossingError(f"{log} is gone, so {bench} at {crossing} must be run again")
            record = judged(bench, crossing, saved["log"], saved["code"], saved["cpu_min"], rows_of(config, bench))
            records[bench, crossing] = record | {"log": saved["log"], "tree": saved.get("tree", "an unrecorded tree")}
    return records


# REPORT

def cell(record, name):
    if record is None:
        return "not run"
    if name not in record["rows"]:
        return "missing"
    row = record["rows"][name]
    if row["value"] is None:
        return "**missing**" if record["state"] == "ran" else "**failed**"
    text = f"{row['value']:.4g}"
    return text if row["verdict"] == "met" else f"**{text} missed**"


def table(config, records, benches, crossings, description):
    lines = [description, "",
             "| Bench | Row | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for bench in benches:
        for row in rows_of(config, bench):
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            cells = [cell(records.get((bench, crossing)), row["name"]) for crossing in crossings]
            lines.append(f"| {bench} | {name} | {limit_text(row)} | " + " | ".join(cells) + " |")

    lines += ["", "| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    totals = dict.fromkeys(crossings, 0.0)
    for bench in benches:
        cells = []
        for crossing in crossings:
            record = records.get((bench, crossing))
            if record is None:
                cells.append("not run")
                continue
            totals[crossing] += record["cpu_min"]
            cells.append(f"{record['cpu_min']:.2f}" + ("" if record["state"] == "ran" else " (failed)"))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("| Sum | " + " | ".join(f"{totals[crossing]:.1f}" for crossing in crossings) + " |")

    failed = [record for record in records.values() if record["state"] != "ran"]
    if failed:
        lines += ["", "Runs that failed:", ""]
        lines += [f"- {record['bench']} at {record['crossing']}: {record['reason']}" for record in failed]
    return "\n".join(lines)


def tree():
    """The commit the circuits come from, marked when spice/, model/ or a bench differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "model", "benches",
                                  ":!benches/crossings.py"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown tree"
    return f"commit {commit}" + (" with local changes" if changed else "")


def describe(records):
    trees = sorted({record.get("tree", "an unrecorded tree") for record in records.values()}) or ["no tree"]
    return (f"Schematic runs of {', '.join(trees)}, one `signoff sim` on one core for each bench and crossing, "
            "from `make crossings`. CPU minutes are those of the signoff process and every ngspice run it waited for.")


def write_report(text, path=REPORT):
    path = ROOT / path
    block = f"{BEGIN}\n{text}\n{END}"
    if path.is_file():
        old = path.read_text()
        if BEGIN in old and END in old:
            start, stop = old.index(BEGIN), old.index(END) + len(END)
            path.write_text(old[:start] + block + old[stop:])
            return
        raise CrossingError(f"{path} lacks the table markers")
    path.write_text(f"# Crossings\n\n{block}\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    crossings = args.crossing or list(CROSSINGS)
    config = read_config()

    if not args.report_only:
        config_path = WORK / "crossings.toml"
        (ROOT / WORK).mkdir(parents=True, exist_ok=True)
        (ROOT / config_path).write_text(crossing_config(config))
        jobs = [(bench, crossing) for bench in RUN_ORDER if bench in benches for crossing in crossings]
        with ThreadPoolExecutor(max_workers=args.parallel) as pool:
            done = list(pool.map(lambda job: run_one(config_path, *job, rows_of(config, job[0])), jobs))
    else:
        done = []

    # The table always covers every bench and crossing, so a run left out shows as not run.
    records = load_results(config, BENCHES, list(CROSSINGS))
    write_report(table(config, records, BENCHES, list(CROSSINGS), describe(records)))
    failed = [record for record in records.values()
              if record["state"] != "ran" or any(row["verdict"] != "met" and not row["stretch"]
                                                   for row in record["rows"].values())]
    print(f"{len(done)} runs now, {len(records)} recorded, {len(failed)} with a failure or a missed row")
    return 1 if failed or len(records) < len(BENCHES) * len(CROSSINGS) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
