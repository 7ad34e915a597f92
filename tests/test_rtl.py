import shutil
import subprocess
from pathlib import Path

import pytest

import rtl_sim

LOGIC = Path(__file__).parent / "logic"


def run_bench(folder, name, parameters=None, rtl=None):
    log = rtl_sim.run(folder, LOGIC / f"{name}.sv", name, rtl=rtl, parameters=parameters, include=[LOGIC])
    return log, rtl_sim.printed(log, ["cases", "failures"])


def patched(folder, name, old, new):
    """Copies of the RTL sources with one text replaced in one file."""
    copies = []
    for source in rtl_sim.sources():
        target = Path(folder) / "rtl" / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        text = source.read_text()
        if source.name == name:
            assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
            text = text.replace(old, new)
        target.write_text(text)
        copies.append(target)
    return copies


# RESET

def test_reset_leaves_no_unknown_output(tmp_path):
    assert rtl_sim.reset_unknowns(tmp_path) == 0
    figures = rtl_sim.printed((tmp_path / "reset_tb.log").read_text(), ["reset_checks", "reset_mismatches"])
    assert figures == {"reset_checks": 6, "reset_mismatches": 0}


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    rtl = patched(tmp_path, "registers.sv", "      icp         <= 2'd2;\n", "")
    assert rtl_sim.reset_unknowns(tmp_path / "run", rtl=rtl) > 0


def test_compile_error_fails(tmp_path):
    rtl = patched(tmp_path, "sequencer.sv", "  state_t after_loss;", "  state_t after_loss")
    with pytest.raises(rtl_sim.RtlError, match="iverilog failed"):
        rtl_sim.reset_unknowns(tmp_path / "run", rtl=rtl)


def test_missing_source_and_figure_fail(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("rtl/no_such_block.sv\n")
    with pytest.raises(rtl_sim.RtlError, match="does not exist"):
        rtl_sim.sources(listing)
    with pytest.raises(rtl_sim.RtlError, match="unknown_outputs"):
        rtl_sim.printed("reset_checks = 6\n", ["unknown_outputs"])


# SYNTHESIS

def test_yosys_synthesis_is_clean(tmp_path):
    cells = rtl_sim.synthesise(tmp_path)
    assert not any("LATCH" in name.upper() for name in cells)
    assert sum(count for name, count in cells.items() if "DFF" in name) > 100


def test_synthesis_check_catches_a_latch(tmp_path):
    rtl = patched(tmp_path, "sequencer.sv", "    else           after_loss = HOLD;\n", "")
    with pytest.raises(rtl_sim.RtlError):
        rtl_sim.synthesise(tmp_path / "run", rtl=rtl)


# BEHAVIOUR

@pytest.mark.parametrize("table, code, fail", [
    (0, 38, 0),    # exact hit
    (1, 40, 0),    # upper neighbour nearer
    (2, 39, 0),    # lower neighbour nearer
    (3, 0, 1),     # too slow at every code
    (4, 63, 1),    # too fast at every code
    (5, 0, 0),     # only code 0 fast, reached by the extra gate
    (6, 63, 0),    # one count fast at the top code, inside a band
])
def test_band_search(tmp_path, table, code, fail):
    log, figures = run_bench(tmp_path, "search_tb", parameters={"TABLE": table})
    assert figures["failures"] == 0, log
    found = rtl_sim.printed(log, ["search_code", "search_fail", "search_cycles"])
    assert found["search_code"] == code
    assert found["search_fail"] == fail
    assert found["search_cycles"] < 320


def test_lock_timing_and_harmonics(tmp_path):
    log, figures = run_bench(tmp_path, "lock_tb")
    assert figures == {"cases": 21, "failures": 0}, log


def test_gray_sampler_at_the_reference_edge(tmp_path):
    log, figures = run_bench(tmp_path, "gray_tb")
    assert figures == {"cases": 3, "failures": 0}, log


def test_gray_test_catches_rising_edge_sampling(tmp_path):
    rtl = patched(tmp_path, "fb_count.sv", "always_ff @(negedge clk", "always_ff @(posedge clk")
    log, figures = run_bench(tmp_path / "run", "gray_tb", rtl=rtl)
    assert figures["failures"] == 1
    assert rtl_sim.printed(log, ["edge_jittered_wrong_gates"])["edge_jittered_wrong_gates"] > 10


def test_reference_loss(tmp_path):
    log, figures = run_bench(tmp_path, "ref_lost_tb")
    assert figures == {"cases": 14, "failures": 0}, log


def test_invalid_nsel(tmp_path):
    log, figures = run_bench(tmp_path, "nsel_tb")
    assert figures == {"cases": 7, "failures": 0}, log


def test_registers(tmp_path):
    log, figures = run_bench(tmp_path, "registers_tb")
    assert figures == {"cases": 32, "failures": 0}, log


def test_drift_tracking(tmp_path):
    log, figures = run_bench(tmp_path, "track_tb")
    assert figures == {"cases": 12, "failures": 0}, log


def test_verilator_lint_is_clean(tmp_path):
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not on PATH")
    result = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "onefold_logic"]
                            + [str(path) for path in rtl_sim.sources()],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
