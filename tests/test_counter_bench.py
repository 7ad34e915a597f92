import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "counter.sp"
STANDIN = ROOT / "tests" / "cases" / "counter_standin.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)\s*$")

# name suffix and N of every window run the bench makes after the reference case
RUNS = [("_n12_4g0", 12), ("_n20_4g0", 20), ("_n16_3g0", 16), ("_n16_5g0", 16), ("_n20_5g5", 20)]


# DECK ASSEMBLY

def standin_deck(**params):
    """The bench's sources and measurements around the stand-in, without its devices, cells and node loads."""
    bench = BENCH.read_text()
    netlist, control = bench.split(".control", 1)
    control = ".control" + control.split(".endc", 1)[0] + ".endc\n"

    lines = [".param vdd=0.7"]
    for line in netlist.splitlines()[1:]:
        if line[:1] in ("N", "x", "c") or line.strip() == ".end":
            continue
        lines.append(line)
    lines += ["rref ref_src ref 1"]

    standin = STANDIN.read_text()
    for name, value in params.items():
        standin, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", standin, count=1)
        assert count == 1, name
    return "counter bench on a stand-in\n" + "\n".join(lines) + "\n" + standin + control + ".end\n"


def run(tmp_path, **params):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "standin.sp"
    deck.write_text(standin_deck(**params))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return result.returncode, log, figures


def number(figures, name):
    return float(figures[name])


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    code, log, figures = run(tmp_path_factory.mktemp("reference"))
    assert code == 0 and "error" not in log.lower(), log[-2000:]
    return figures


# KNOWN WINDOWS

def test_ratio_and_first_window(reference):
    assert number(reference, "ratio") == 16
    assert number(reference, "first_window") == 16
    assert number(reference, "stray_sel") == 0
    for suffix, n in RUNS:
        assert number(reference, "ratio" + suffix) == n
        assert number(reference, "first_window" + suffix) == n
        assert number(reference, "stray_sel" + suffix) == 0


def test_edge_positions(reference):
    assert number(reference, "sel_rise_pos") == pytest.approx(-0.2, abs=0.005)
    assert number(reference, "sel_fall_pos") == pytest.approx(0.3, abs=0.005)
    for suffix, _ in RUNS:
        assert number(reference, "sel_rise_pos" + suffix) == pytest.approx(-0.2, abs=0.005)
        assert number(reference, "sel_fall_pos" + suffix) == pytest.approx(0.3, abs=0.005)


def test_restart_and_free_run(reference):
    assert number(reference, "sel_launch_pos") == pytest.approx(0.25, abs=0.005)
    assert number(reference, "sel_restart_min") == pytest.approx(1.0, abs=0.01)
    assert number(reference, "sel_free_max") == pytest.approx(0.0, abs=0.01)
    assert number(reference, "fb_free_swing") == pytest.approx(1.0, abs=0.01)
    assert number(reference, "fb_ratio") == pytest.approx(16, abs=0.01)


def test_tap_phase_and_supply(reference):
    assert number(reference, "tap_fall_pos") == pytest.approx(-0.36, abs=0.005)
    assert number(reference, "idd_ua") == pytest.approx(25.0, rel=0.01)
    assert number(reference, "power_uw") == pytest.approx(17.5, rel=0.01)


# WORST OF TWO WINDOWS

@pytest.mark.parametrize("first, second", [((-0.32, 0.27), (-0.22, 0.36)), ((-0.22, 0.36), (-0.32, 0.27))])
def test_worst_window_either_order(tmp_path, first, second):
    code, log, figures = run(tmp_path, r1=first[0], f1=first[1], r2=second[0], f2=second[1])
    assert code == 0 and "error" not in log.lower(), log[-2000:]
    assert number(figures, "sel_rise_pos") == pytest.approx(-0.32, abs=0.005)
    assert number(figures, "sel_fall_pos") == pytest.approx(0.36, abs=0.005)


def test_late_launch_is_reported(tmp_path):
    code, log, figures = run(tmp_path, launchfall=0.45)
    assert code == 0
    assert number(figures, "sel_launch_pos") == pytest.approx(0.45, abs=0.005)


# WRONG COUNT

def test_half_spacing_is_caught(tmp_path):
    code, log, figures = run(tmp_path, m="{n/2}")
    assert code == 0
    assert number(figures, "ratio") == 8
    assert number(figures, "first_window") == 8
    assert number(figures, "stray_sel") == 2


# MISSING WINDOWS

@pytest.mark.parametrize("windows", [0, 0.4])
def test_missing_windows_fail(tmp_path, windows):
    # a sel that never reaches half swing leaves the edge measures empty, which voids the run
    code, log, figures = run(tmp_path, windows=windows)
    assert re.search(r"meas.* failed", log)
    assert figures.get("sel_rise_pos", "") == ""
    assert number(figures, "ratio") == 0


# RELEASE OF A STALLED RING

def test_release_and_free_run(reference):
    assert number(reference, "stall_tap_edges") == 0
    assert number(reference, "inj_release_ps") == pytest.approx(40, abs=0.5)
    assert number(reference, "free_edges_after_release") == 5
    assert number(reference, "sel_after_release_max") == pytest.approx(0.0, abs=0.01)


def test_slow_release_is_reported(tmp_path):
    code, log, figures = run(tmp_path, release="90p")
    assert code == 0
    assert number(figures, "inj_release_ps") == pytest.approx(90, abs=0.5)
    assert number(figures, "free_edges_after_release") == 5


def test_ring_that_never_stalled_is_caught(tmp_path):
    # the ring still runs when inj_en drops, so the case tests nothing and says so
    code, log, figures = run(tmp_path, nstall=40)
    assert number(figures, "stall_tap_edges") > 0


def test_sel_held_high_fails(tmp_path):
    code, log, figures = run(tmp_path, release="5n")
    assert re.search(r"meas.* failed", log)
    assert figures.get("inj_release_ps", "") == ""
