import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import synthetic_params  # noqa: E402
from model import cosim  # noqa: E402

SYNC_STAGES = 2                          # flag synchroniser in front of the lock counter
LOCK_CYCLES = 32
RAMP_PERIODS = 9000


# PURE PARTS

def test_trim_code_counts_the_units():
    assert cosim.trim_code((1 << 17) - 1) == 17
    assert cosim.trim_code(0) == 0
    assert cosim.trim_code((1 << 32) - 1) == 32


def test_trim_lines_out_of_order_fail():
    with pytest.raises(cosim.CosimError, match="thermometer"):
        cosim.trim_code(0b1011)


def test_controls_decode_in_field_order():
    from model.loop import Controls
    word = ((1 << 47) | (0 << 46) | (1 << 45) | (1 << 44) | (0 << 43) | (2 << 41) | (3 << 39) | (45 << 33)
            | (0 << 32) | 0xff)
    controls = cosim.decode(word, Controls)
    assert (controls.pd, controls.preset, controls.en, controls.inj_en, controls.restart) == (True, False, True, True, False)
    assert (controls.nsel, controls.icp, controls.coarse, controls.trim, controls.trim_fast) == (2, 3, 45, 8, False)


def test_missing_file_list_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.rtl_sources(tmp_path / "files.f")


# HARNESS AGAINST KNOWN ANSWERS

@pytest.fixture(scope="module")
def decay_runs(tmp_path_factory):
    found, records = cosim.simulate(tmp_path_factory.mktemp("decay"), "loops", {"factors": [0.9, 0.7]},
                                    testcases=["decay_lock"])
    assert all(result["passed"] for result in found), found
    return records


def test_lock_follows_a_known_decay(decay_runs):
    # 300 ps falling by 0.9 an injection is inside 30 ps after 22 injections, by 0.7 after 7.
    assert [record["expected_window"] for record in decay_runs] == [22, 7]
    for record in decay_runs:
        assert record["locked"]
        taken = record["lock_period"] - record["first_injection"]
        # Lock also waits for the end of the first gate with outw low throughout.
        earliest = record["expected_window"] + LOCK_CYCLES + SYNC_STAGES
        assert earliest <= taken < earliest + cosim.GATE, record


def test_fast_path_matches_period_by_period(tmp_path):
    found, records = cosim.simulate(tmp_path, "loops", {"half_periods": RAMP_PERIODS},
                                    testcases=["ramp_both_paths"])
    assert all(result["passed"] for result in found), found
    fast, slow = (next(record for record in records if record["fast"] is mode) for mode in (True, False))
    assert fast["locked"] and slow["locked"]
    assert fast["band_moves"] >= 3, "the ramp made too few trim moves to compare"
    assert fast["advances"] > 0 and slow["advances"] == 0
    for name in ("lock_time_us", "lock_drops", "band_moves", "moves", "coarse"):
        assert fast[name] == slow[name], name


# BENCH INPUTS

def garbled(tmp_path, change):
    data = json.loads(json.dumps(synthetic_params.params().__dict__))
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, field", [
    (lambda data: data.update(pfd_charge=[-value for value in data["pfd_charge"]]), "pfd_charge"),
    (lambda data: data.pop("band_period"), "band_period"),
])
def test_model_bench_rejects_a_garbled_parameter_set(tmp_path, change, field):
    path = garbled(tmp_path, change)
    done = subprocess.run([sys.executable, "benches/lock.py", "--params", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "bad parameter set" in done.stderr and field in done.stderr, done.stderr


def test_model_bench_rejects_a_truncated_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "vdd": 0.7,')
    done = subprocess.run([sys.executable, "benches/lock.py", "--params", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "unreadable" in done.stderr, done.stderr
