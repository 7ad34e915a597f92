import os
import stat

import pytest

import crossings
from crossings import CrossingError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
SKEW = "gated ring less gated reference (PFD bench, schematic)"
RESET = "up and dn overlap at zero error (PFD bench, schematic)"
LABELS = {SKEW: ["pfd_gate_skew"], RESET: ["pfd_reset"]}


def run_folder(path, table=None, values=None):
    spec = path / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        (spec / "table.md").write_text(HEADER + table)
    if values is not None:
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return path


def judged_folder(path):
    return run_folder(
        path,
        f"| {SKEW} | at least -0.5, at most 0.5 | -0.0013961 | ps | ss_cold | -0.0013961 | -0.0013961 | met on the schematic |\n"
        f"| {RESET} | at least 20, at most 30 | 32.163 | ps | ss_cold | 32.163 | 32.163 | missed on the schematic |\n",
        "pfd_gate_skew,ss_cold,-0.00139608,ps,schematic\npfd_reset,ss_cold,32.1629,ps,schematic\n")


def empty_report():
    return {"rows": {}, "runs": {}, "failures": {}}


def record(bench, crossing, rows, problems=(), code=0):
    return {"bench": bench, "crossing": crossing, "commit": "abc1234", "code": code, "cpu_min": 0.5,
            "rows": rows, "problems": list(problems)}


# CONFIGURATION

def test_crossing_config_moves_only_supply_temperature_and_passives():
    config = {"corner": [{"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
                          "params": {"rscale": 1.2, "cscale": 1.2, "vt_sigma_fin": 0.03}}]}
    text = crossings.crossing_config(config, {"cold": {"process": "ss", "vdd": 0.665, "temp": -40, "passives": 0.8}})
    assert 'include = "signoff/onefold.toml"' in text
    assert "temp = -40" in text
    assert "params = { rscale = 0.8, cscale = 0.8, vt_sigma_fin = 0.03 }" in text


def test_run_order_holds_every_bench_once():
    assert sorted(crossings.RUN_ORDER) == sorted(crossings.BENCHES)
    assert "capture" not in crossings.BENCHES and "bandwidth" in crossings.BENCHES


def test_labels_of_a_bench():
    config = {"spec": [{"name": "pfd_reset", "figure": "pfd.reset_ps", "about": RESET},
                       {"name": "pump_leakage", "figure": "pump.leak_na", "about": "leakage"},
                       {"name": "bare", "figure": "pfd.bare_ps"}]}
    assert crossings.row_labels(config, "pfd") == {RESET: ["pfd_reset"], "bare": ["bare"]}


# SIGNOFF'S TABLES

def test_rows_of_a_judged_run(tmp_path):
    rows, problems = crossings.read_run(judged_folder(tmp_path), LABELS)
    assert problems == []
    assert rows["pfd_reset"] == {"limit": "at least 20, at most 30 ps", "value": "32.163",
                                 "status": "missed on the schematic"}
    assert rows["pfd_gate_skew"]["status"] == "met on the schematic"


def test_unmeasured_row_keeps_the_status_without_a_value(tmp_path):
    folder = run_folder(tmp_path, f"| {RESET} | at least 20, at most 30 |  | ps |  |  |  | not measured |\n", "")
    rows, problems = crossings.read_run(folder, LABELS)
    assert problems == []
    assert crossings.cell_text(rows["pfd_reset"]) == "not measured"


def test_missing_table_fails(tmp_path):
    rows, problems = crossings.read_run(run_folder(tmp_path, values="pfd_reset,ss_cold,32.1,ps,schematic\n"), LABELS)
    assert rows == {} and problems == ["signoff left no table"]


def test_missing_values_fail(tmp_path):
    rows, problems = crossings.read_run(run_folder(tmp_path, f"| {RESET} | at most 30 | 32.1 | ps | ss_cold | 32.1 | 32.1 | missed |\n"),
                                        LABELS)
    assert rows == {} and "values.csv" in problems[0]


def test_row_without_a_verdict_fails(tmp_path):
    folder = run_folder(tmp_path, f"| {RESET} | at most 30 | 32.163 | ps | ss_cold | 32.163 | 32.163 |  |\n",
                        "pfd_reset,ss_cold,32.1629,ps,schematic\n")
    rows, problems = crossings.read_run(folder, LABELS)
    assert problems == ["pfd_reset has no verdict"]
    assert crossings.cell_text(rows["pfd_reset"]) == "32.163, no verdict"


def test_value_missing_from_the_table_fails(tmp_path):
    folder = run_folder(tmp_path, f"| {RESET} | at most 30 | 32.163 | ps | ss_cold | 32.163 | 32.163 | missed |\n",
                        "pfd_reset,ss_cold,32.1629,ps,schematic\npfd_gate_skew,ss_cold,0.001,ps,schematic\n")
    rows, problems = crossings.read_run(folder, LABELS)
    assert problems == ["pfd_gate_skew has a value but no verdict"]
    assert rows["pfd_gate_skew"]["value"] == "0.001"


def test_unknown_row_and_empty_table_fail(tmp_path):
    _, problems = crossings.read_run(run_folder(tmp_path / "a", "| something else | at most 1 | 0.5 |  | tt | 0.5 | 0.5 | met |\n", ""),
                                     LABELS)
    assert "no row of the bench" in problems[0]
    _, problems = crossings.read_run(run_folder(tmp_path / "b", "", ""), LABELS)
    assert problems == ["signoff judged no row"]


def test_garbled_table_fails(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("| Row | Value |\n|---|---|\n| x | 1 |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    rows, problems = crossings.read_run(tmp_path, LABELS)
    assert rows == {} and "Status" in problems[0]


# REPORT

def test_rerun_replaces_only_its_own_cells():
    report = empty_report()
    crossings.merge(report, record("pfd", "ss_cold", {"pfd_reset": {"limit": "at most 30 ps", "value": "32.1", "status": "missed"}}))
    crossings.merge(report, record("pfd", "ff_hot_low", {"pfd_reset": {"limit": "at most 30 ps", "value": "23.2", "status": "met"}}))
    crossings.merge(report, record("outbuf", "ss_cold", {"outbuf_edge": {"limit": "at most 20 ps", "value": "14.2", "status": "met"}}))
    rerun = record("pfd", "ss_cold", {"pfd_reset": {"limit": "at most 30 ps", "value": "29.0", "status": "met"}})
    rerun["commit"] = "def5678"
    crossings.merge(report, rerun)
    assert report["rows"]["pfd", "pfd_reset"]["cells"] == {"ss_cold": "29.0, met", "ff_hot_low": "23.2, met"}
    assert report["rows"]["outbuf", "outbuf_edge"]["cells"] == {"ss_cold": "14.2, met"}
    assert report["runs"]["pfd", "ss_cold"] == "0.50, def5678"
    assert report["runs"]["pfd", "ff_hot_low"] == "0.50, abc1234"


def test_report_reads_back_what_it_wrote():
    report = empty_report()
    crossings.merge(report, record("pfd", "ss_cold", {"pfd_reset": {"limit": "at most 30 ps", "value": "32.1", "status": "missed"}},
                                   code=1))
    crossings.merge(report, record("bandwidth", "ss_cold", {}, ["signoff left no table (SIGNOFF ERROR: no bench)"], code=2))
    text = f"# Crossings\n\n{crossings.BEGIN}\n{crossings.render(report)}\n{crossings.END}\n"
    assert crossings.parse_report(text) == report
    assert "| pfd | 0.50, abc1234, exit 1 | not run |" in text
    assert "- bandwidth at ss_cold: signoff left no table (SIGNOFF ERROR: no bench)" in text


def test_run_without_a_table_blanks_the_bench_and_is_listed():
    report = empty_report()
    crossings.merge(report, record("pfd", "ss_cold", {"pfd_reset": {"limit": "at most 30 ps", "value": "32.1", "status": "missed"}}))
    crossings.merge(report, record("pfd", "ss_cold", {}, ["signoff left no table (killed)"], code=1))
    assert report["rows"]["pfd", "pfd_reset"]["cells"] == {"ss_cold": "no table"}
    assert report["failures"] == {("pfd", "ss_cold"): "signoff left no table (killed)"}


def test_garbled_report_fails():
    with pytest.raises(CrossingError):
        crossings.parse_report("# Crossings\n")
    with pytest.raises(CrossingError):
        crossings.parse_report(f"{crossings.BEGIN}\n| Bench | Row | Limit | ss_cold |\n{crossings.END}\n")
    with pytest.raises(CrossingError):
        crossings.parse_report(f"{crossings.BEGIN}\nsome words\n{crossings.END}\n")


# WHOLE RUN

def fake_project(tmp_path, monkeypatch, script):
    """A project whose signoff is a shell script, so that main() runs end to end without a simulator."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "onefold.toml").write_text(
        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.665\ntemp = 125\nparams = { rscale = 1.2 }\n'
        '[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 0.735\ntemp = -40\nparams = { rscale = 0.8 }\n'
        f'[[spec]]\nname = "pfd_reset"\nfigure = "pfd.reset_ps"\nabout = "{RESET}"\n'
        f'[[spec]]\nname = "pfd_gate_skew"\nfigure = "pfd.gate_skew_ps"\nabout = "{SKEW}"\n')
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "crossings.md").write_text(f"# Crossings\n\n{crossings.BEGIN}\n{crossings.END}\n")
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "doc" / "crossings.md"


@pytest.mark.parametrize("code", [0, 1])
def test_whole_run_of_a_judged_bench(tmp_path, monkeypatch, code):
    # the fake signoff copies a judged run into its --out folder, the ninth argument
    judged_folder(tmp_path / "judged")
    doc = fake_project(tmp_path, monkeypatch, f'mkdir -p "$9" && cp -r {tmp_path}/judged/spec "$9"\nexit {code}\n')
    assert crossings.main(["--bench", "pfd", "--crossing", "ss_cold"]) == code
    text = doc.read_text()
    assert "| pfd | pfd_reset | at least 20, at most 30 ps | 32.163, missed on the schematic |  |  |  |" in text
    assert "| pfd | 0.00, an unknown tree" + (", exit 1" if code else "") + " | not run | not run | not run |" in text
    assert crossings.FAILURES_CAPTION not in text


def test_whole_run_without_a_table_fails_after_writing(tmp_path, monkeypatch):
    doc = fake_project(tmp_path, monkeypatch, 'echo "SIGNOFF ERROR: there is no bench pfd"\nexit 2\n')
    stale = tmp_path / "build" / "crossings" / "runs" / "pfd" / "ss_cold"
    judged_folder(stale)
    assert crossings.main(["--bench", "pfd", "--crossing", "ss_cold"]) == 1
    text = doc.read_text()
    assert "- pfd at ss_cold: signoff left no table (SIGNOFF ERROR: there is no bench pfd)" in text
    assert ", exit 2 |" in text
