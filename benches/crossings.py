import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/onefold.toml")
WORK = Path("build/crossings")
REPORT = Path("doc/crossings.md")
BEGIN = "<!-- crossings table -->"
END = "<!-- end of crossings table -->"
RUNS_CAPTION = "CPU minutes of each run and the commit it ran at, with the exit code of `signoff sim` when it is not 0:"
FAILURES_CAPTION = "Runs that failed:"
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Status")  # of signoff's table.md

# CROSSINGS
# A crossing keeps its process corner's other parameters and moves supply, temperature and passives.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40, "passives": 1.2},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125, "passives": 0.8},
    "ss_fast_passives": {"process": "ss", "vdd": 0.665, "temp": 125, "passives": 0.8},
    "ff_slow_passives": {"process": "ff", "vdd": 0.735, "temp": -40, "passives": 1.2},
}

BENCHES = ["pump", "pump_settle", "pump_overlap", "refbuf", "pfd", "pfd_late", "outbuf", "counter", "vmon", "dline",
           "bandwidth"]

# Longest first, so that the last two runs finish close together
RUN_ORDER = ["dline", "counter", "pump_settle", "pfd_late", "pfd", "pump", "pump_overlap", "vmon", "bandwidth",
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


def row_labels(config, bench):
    """Names of the bench's rows under the label that signoff's table gives them (the row's about text)."""
    labels = {}
    for row in config["spec"]:
        if row.get("figure", "").partition(".")[0] == bench:
            labels.setdefault(row.get("about", row["name"]), []).append(row["name"])
    return labels


# SIGNOFF'S TABLES

def split_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """The rows of signoff's table.md, each as a dict keyed by the table's header."""
    lines = [line for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise CrossingError(f"{path} holds no table")
    header = split_line(lines[0])
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise CrossingError(f"{path} has no {', '.join(missing)} column")
    rows = []
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}: a line of {len(cells)} cells under {len(header)} columns")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Every value of values.csv, as {row: [values]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
                raise CrossingError(f"{path} has no row and value columns")
            values = {}
            for entry in reader:
                values.setdefault(entry["row"], []).append(entry["value"])
            return values
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None


def read_run(folder, labels):
    """Every row that signoff judged in a run folder, as {name: {limit, value, status}}, and what is wrong there."""
    spec = Path(folder) / "spec"
    if not (spec / "table.md").is_file():
        return {}, ["signoff left no table"]
    try:
        table = read_table(spec / "table.md")
        values = read_values(spec / "values.csv")
    except CrossingError as error:
        return {}, [str(error)]

    rows, problems = {}, []
    unused = {label: list(names) for label, names in labels.items()}
    for entry in table:
        if not unused.get(entry["Row"]):
            problems.append(f"the table's row '{entry['Row']}' is no row of the bench")
            continue
        name = unused[entry["Row"]].pop(0)
        limit = " ".join(text for text in (entry["Limit"], entry["Unit"]) if text)
        rows[name] = {"limit": limit, "value": entry["Worst"], "status": entry["Status"]}
        if not entry["Status"]:
            problems.append(f"{name} has no verdict")

    for name, found in values.items():
        if name not in rows:
            rows[name] = {"limit": "", "value": ", ".join(found), "status": ""}
            problems.append(f"{name} has a value but no verdict")
    if not rows:
        problems.append("signoff judged no row")
    return rows, problems


# RUNS

def tree():
    """The commit the circuits come from, marked when the cells, model, benches or configuration differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "model", "benches", "signoff",
                                  ":!benches/crossings.py"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown tree"
    return commit + (" with local changes" if changed else "")


def first_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0][:300] if lines else "no output"


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:300] if lines else "no output"


def run_one(config_path, bench, crossing, labels):
    """One signoff sim on one core. Its CPU time, ngspice included, comes from wait4 on the process."""
    out = WORK / "runs" / bench / crossing
    log = ROOT / WORK / "logs" / f"{bench}.{crossing}.out"
    command = ["signoff", "sim", str(config_path), bench, "--corner", crossing, "-j", "1", "--out", str(out)]

    # An old table must not outlive a run that stops before writing its own
    shutil.rmtree(ROOT / out, ignore_errors=True)
    commit = tree()
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CrossingError("signoff is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    rows, problems = read_run(ROOT / out, labels)
    output = log.read_text(errors="replace")
    if not (ROOT / out / "spec" / "table.md").is_file():
        problems = [f"signoff left no table ({last_line(output)})"]
    record = {"bench": bench, "crossing": crossing, "commit": commit, "code": process.returncode,
              "cpu_min": (usage.ru_utime + usage.ru_stime) / 60, "rows": rows, "problems": problems}
    if process.returncode and any(not row["value"] for row in rows.values()):
        record["problems"] = problems + [f"signoff: {first_line(output)}"]
    return record


def failed(record):
    return record["code"] != 0 or bool(record["problems"])


# REPORT

def escape(text):
    return text.replace("|", "\\|")


def cell_text(row):
    status = row["status"] or "no verdict"
    return f"{row['value']}, {status}" if row["value"] else status


def run_text(record):
    text = f"{record['cpu_min']:.2f}, {record['commit']}"
    return text + (f", exit {record['code']}" if record["code"] else "")


def parse_report(text):
    """The rows, runs and failures of the table block, as render() writes them."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CrossingError(f"{REPORT} must hold the table markers once each")
    block = text[text.index(BEGIN) + len(BEGIN):text.index(END)]
    crossings = list(CROSSINGS)
    report = {"rows": {}, "runs": {}, "failures": {}}
    columns = None
    for line in block.splitlines():
        line = line.strip()
        if not line or line in (RUNS_CAPTION, FAILURES_CAPTION) or line.startswith("|---"):
            continue
        if line.startswith("- "):
            found = re.fullmatch(r"- (\S+) at (\S+): (.+)", line)
            if not found:
                raise CrossingError(f"{REPORT}: unreadable failure line: {line}")
            report["failures"][found.group(1), found.group(2)] = found.group(3)
            continue
        if not line.startswith("|"):
            raise CrossingError(f"{REPORT}: unreadable line in the table block: {line}")
        cells = split_line(line)
        if cells[0] == "Bench":
            columns = cells
            if columns[1:] not in (["Row", "Limit"] + crossings, crossings):
                raise CrossingError(f"{REPORT}: a table with the columns {', '.join(columns)}")
            continue
        if columns is None or len(cells) != len(columns):
            raise CrossingError(f"{REPORT}: a line outside its table: {line}")
        entry = dict(zip(columns, cells))
        if "Row" in columns:
            report["rows"][entry["Bench"], entry["Row"]] = {
                "limit": entry["Limit"], "cells": {crossing: entry[crossing] for crossing in crossings if entry[crossing]}}
        elif entry["Bench"] != "Sum":
            for crossing in crossings:
                if entry[crossing] != "not run":
                    report["runs"][entry["Bench"], crossing] = entry[crossing]
    return report


def merge(report, record):
    """Put one run into the report, in place of whatever the bench's earlier run at that crossing left."""
    bench, crossing = record["bench"], record["crossing"]
    for (row_bench, _), row in report["rows"].items():
        if row_bench == bench:
            row["cells"].pop(crossing, None)
            if not record["rows"]:
                row["cells"][crossing] = "no table"
    for name, row in record["rows"].items():
        entry = report["rows"].setdefault((bench, name), {"limit": "", "cells": {}})
        entry["limit"] = row["limit"] or entry["limit"]
        entry["cells"][crossing] = cell_text(row)
    report["rows"] = {key: row for key, row in report["rows"].items() if row["cells"]}

    report["runs"][bench, crossing] = run_text(record)
    report["failures"].pop((bench, crossing), None)
    if record["problems"]:
        report["failures"][bench, crossing] = "; ".join(record["problems"])


def render(report):
    crossings = list(CROSSINGS)
    named = [bench for bench, _ in [*report["rows"], *report["runs"], *report["failures"]]]
    benches = BENCHES + sorted(set(named) - set(BENCHES))

    lines = ["| Bench | Row | Limit | " + " | ".join(crossings) + " |", "|---|---|---|" + "---|" * len(crossings)]
    for bench in benches:
        for (row_bench, name), row in report["rows"].items():
            if row_bench == bench:
                cells = [escape(row["cells"].get(crossing, "")) for crossing in crossings]
                lines.append(f"| {bench} | {name} | {escape(row['limit'])} | " + " | ".join(cells) + " |")

    lines += ["", RUNS_CAPTION, "", "| Bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    totals = dict.fromkeys(crossings, 0.0)
    for bench in benches:
        cells = [report["runs"].get((bench, crossing), "not run") for crossing in crossings]
        for crossing, text in zip(crossings, cells):
            minutes = re.match(r"\d+\.\d+", text)
            totals[crossing] += float(minutes.group(0)) if minutes else 0.0
        lines.append(f"| {bench} | " + " | ".join(escape(text) for text in cells) + " |")
    lines.append("| Sum | " + " | ".join(f"{totals[crossing]:.1f}" for crossing in crossings) + " |")

    if report["failures"]:
        lines += ["", FAILURES_CAPTION, ""]
        lines += [f"- {bench} at {crossing}: {reason}" for (bench, crossing), reason in sorted(
            report["failures"].items(), key=lambda item: (benches.index(item[0][0]), crossings.index(item[0][1])))]
    return "\n".join(lines)


def write_report(report, path):
    old = path.read_text()
    start, stop = old.index(BEGIN) + len(BEGIN), old.index(END)
    path.write_text(old[:start] + "\n" + render(report) + "\n" + old[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    crossings = args.crossing or list(CROSSINGS)
    config = read_config()

    # Read the doc before running anything, so that a broken table block costs no simulation
    report_path = ROOT / REPORT
    report = parse_report(report_path.read_text())

    config_path = WORK / "crossings.toml"
    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    (ROOT / config_path).write_text(crossing_config(config))
    jobs = [(bench, crossing) for bench in RUN_ORDER if bench in benches for crossing in crossings]
    records = []
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        futures = [pool.submit(run_one, config_path, bench, crossing, row_labels(config, bench))
                   for bench, crossing in jobs]
        for future in as_completed(futures):
            record = future.result()
            records.append(record)
            merge(report, record)
            write_report(report, report_path)
            print(f"{record['bench']} at {record['crossing']}: exit {record['code']}, {record['cpu_min']:.2f} CPU min"
                  + "".join(f"; {problem}" for problem in record["problems"]), flush=True)

    bad = [record for record in records if failed(record)]
    print(f"{len(records)} runs, {len(bad)} with signoff's exit not 0 or a table that could not be read")
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
