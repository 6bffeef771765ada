# ----------------------------------------------------------------------
# test_bench_times.py: the README's bench-time table
# ----------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import bench_times  # noqa: E402


def write_log(root, bench, corner, text):
    d = root / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_reads_wall_and_core(tmp_path):
    write_log(tmp_path, "loop", "ff", "x = 1\n# bench time: loop at ff, 1800 s wall, 2400 core-seconds\n")
    write_log(tmp_path, "loop", "tt", "# bench time: loop at tt, 1200 s wall, 1500 core-seconds\n")
    write_log(tmp_path, "vi", "tt", "# bench time: vi at tt, 60 s wall, 30 core-seconds\n")
    times = bench_times.read_times(str(tmp_path))
    assert times["loop"]["ff"] == (1800, 2400)
    assert times["vi"]["tt"] == (60, 30)
    text = bench_times.table(times, "run")
    assert "| `loop` | 20.0 / 25.0 |  | 30.0 / 40.0 |" in text
    # longest first
    assert text.index("`loop`") < text.index("`vi`")


def test_garbled_or_missing_fails(tmp_path):
    write_log(tmp_path, "vi", "tt", "# bench time: vi at tt, sixty s wall\n")
    with pytest.raises(SystemExit):
        bench_times.table(bench_times.read_times(str(tmp_path)), "run")
