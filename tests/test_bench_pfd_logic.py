# ------------------------------------------------------------------
# test_bench_pfd_logic.py: PFD decision and kick measurements
# ------------------------------------------------------------------
import pytest

import common
from bench_pfd_logic import kick_dev_pct, logic_errors

PS = 1e-12


def test_logic_errors_counts_each_wrong_decision():
    assert logic_errors([1, 0, 1, 0], [0, 1, 0, 1, 0], 0.0) == 0
    assert logic_errors([0, 1, 1, 0], [0, 1, 0, 1, 0], 0.0) == 2    # late swapped
    assert logic_errors([1, 0, 1, 0], [1, 1, 1, 1, 1], 0.0) == 3    # miss every window
    assert logic_errors([1, 0, 1, 0], [0, 1, 0, 0, 0], 0.0) == 1    # REF high unseen
    assert logic_errors([1, 0, 1, 0], [0, 1, 0, 1, 0], 55 * PS) == 1
    with pytest.raises(common.BenchError):
        logic_errors([1, 0], [0, 1, 0, 1, 0], 0.0)


def test_kick_dev_pct_worst_of_both():
    assert kick_dev_pct([2004 * PS, 2000 * PS], 2000 * PS) == pytest.approx(0.2)
    assert kick_dev_pct([2000 * PS, 1960 * PS], 2000 * PS) == pytest.approx(2.0)
    assert kick_dev_pct([1000 * PS, 2000 * PS], 2000 * PS) == pytest.approx(50.0)
    assert kick_dev_pct([0.0, 2000 * PS], 2000 * PS) == pytest.approx(100.0)
    with pytest.raises(common.BenchError):
        kick_dev_pct([], 2000 * PS)
