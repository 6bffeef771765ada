# ----------------------------------------------------------------------
# test_bench_logic.py: reading the logic testbench's log and file list
# ----------------------------------------------------------------------
import os

import pytest

import bench_logic
import common

LOG = """# [bring-up at 500 MHz] band 4, G 28
scenario bring-up at 500 MHz: pass
FAIL [no valid band] band_err not raised above the top band (t = 1.000 us)
scenario no valid band: FAIL
scenario loss of lock: pass
failures = 1
scenarios = 3
"""


def test_counts_and_verdicts():
    failures, scenarios, lines = bench_logic.parse_log(LOG)
    assert (failures, scenarios) == (1, 3)
    assert lines[1] == ("no valid band", "FAIL")


def test_a_failed_scenario_with_no_failure_counted_is_refused():
    with pytest.raises(common.BenchError):
        bench_logic.parse_log(LOG.replace("failures = 1", "failures = 0"))


def test_scenario_count_must_match_the_lines():
    with pytest.raises(common.BenchError):
        bench_logic.parse_log(LOG.replace("scenarios = 3", "scenarios = 9"))


@pytest.mark.parametrize("cut", ["failures = 1\n", "scenarios = 3\n"])
def test_a_missing_count_fails(cut):
    with pytest.raises(common.BenchError):
        bench_logic.parse_log(LOG.replace(cut, ""))


def test_a_timeout_fails():
    with pytest.raises(common.BenchError):
        bench_logic.parse_log("TIMEOUT: the scenarios did not finish\n" + LOG)


def test_a_garbled_count_fails():
    with pytest.raises(common.BenchError):
        bench_logic.parse_log(LOG.replace("failures = 1", "failures = one"))


def test_file_list_paths(tmp_path, monkeypatch):
    (tmp_path / "a.sv").write_text("")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "b.sv").write_text("")
    monkeypatch.setenv("BENCH_LOGIC_TEST_ROOT", str(tmp_path))
    listing = tmp_path / "plant.f"
    listing.write_text("-I.\na.sv\n${BENCH_LOGIC_TEST_ROOT}/sub/b.sv\n")
    sources, includes = bench_logic.model_files(str(listing))
    assert sources == [str(tmp_path / "a.sv"), str(tmp_path / "sub" / "b.sv")]
    assert includes == [str(tmp_path)]


def test_file_list_with_a_missing_source_fails(tmp_path):
    listing = tmp_path / "plant.f"
    listing.write_text("gone.sv\n")
    with pytest.raises(common.BenchError):
        bench_logic.model_files(str(listing))
