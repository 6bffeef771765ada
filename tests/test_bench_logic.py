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


# ---- corners and listed misses ----

def corner_log(failed=()):
    lines, text = [], []
    for name in ("bring-up at 500 MHz", "relock at 400 MHz with the reset values"):
        verdict = "FAIL" if name in failed else "pass"
        if verdict == "FAIL":
            text += [f"FAIL [{name}] relock took 2.5 us (t = 1 us)"] * 2
        text.append(f"scenario {name}: {verdict}")
    text += [f"failures = {2 * len(failed)}", "scenarios = 2"]
    return "\n".join(text) + "\n"


def results_of(logs):
    out = {}
    for corner, text in logs.items():
        count, total, lines = bench_logic.parse_log(text)
        out[corner] = (count, total, lines, bench_logic.failed_checks(text))
    return out


def test_a_listed_miss_is_not_counted_and_others_are():
    failing = ("relock at 400 MHz with the reset values",)
    logs = {"tt": corner_log(failing), "ss": corner_log(failing), "ff": corner_log()}
    misses = {("tt", failing[0])}
    failures, scenarios, missed, passed = bench_logic.judge(results_of(logs), misses)
    assert (failures, scenarios) == (2, 6)
    assert missed == ["tt: " + failing[0]] and passed == []


def test_a_listed_miss_that_passes_is_reported():
    logs = {"tt": corner_log(), "ss": corner_log(), "ff": corner_log()}
    misses = {("ff", "bring-up at 500 MHz")}
    failures, _, missed, passed = bench_logic.judge(results_of(logs), misses)
    assert failures == 0 and missed == [] and passed == ["ff: bring-up at 500 MHz"]


def test_misses_file(tmp_path):
    listing = tmp_path / "misses.txt"
    listing.write_text("# reason\ntt: relock at 400 MHz  # why\n\nff: bring-up at 500 MHz\n")
    assert bench_logic.read_misses(str(listing)) == {("tt", "relock at 400 MHz"),
                                                     ("ff", "bring-up at 500 MHz")}


@pytest.mark.parametrize("line", ["nokit: bring-up at 500 MHz\n", "tt bring-up\n", "tt:\n"])
def test_a_garbled_misses_line_fails(tmp_path, line):
    listing = tmp_path / "misses.txt"
    listing.write_text(line)
    with pytest.raises(common.BenchError):
        bench_logic.read_misses(str(listing))


def test_a_missing_misses_file_fails(tmp_path):
    with pytest.raises(common.BenchError):
        bench_logic.read_misses(str(tmp_path / "none.txt"))


def test_the_project_misses_file_reads():
    assert all(corner in bench_logic.CORNERS for corner, _ in bench_logic.read_misses())
