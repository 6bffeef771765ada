# ------------------------------------------------------------------
# test_bench_pfd_logic.py: PFD decision and kick measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

import common
from bench_pfd_logic import fine_kick_ns, fine_pulses, kick_dev_pct, logic_errors

PS = 1e-12
V = 0.7
T = np.arange(0, 6000) * PS
UP_WINDOW = (500 * PS, 3000 * PS)
DN_WINDOW = (3000 * PS, 5500 * PS)


def square(intervals):
    v = np.zeros_like(T)
    for a, b in intervals:
        v += V * np.clip((T - a) / (10 * PS) + 0.5, 0, 1) * np.clip((b - T) / (10 * PS) + 0.5, 0, 1)
    return v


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


def test_fine_pulses_edges_and_widths():
    up, dn = fine_pulses(T, square([(1000 * PS, 1400 * PS)]), square([(3500 * PS, 3850 * PS)]),
                         V / 2, UP_WINDOW, DN_WINDOW)
    assert up == pytest.approx((1000 * PS, 1400 * PS), abs=0.5 * PS)
    assert dn == pytest.approx((3500 * PS, 3850 * PS), abs=0.5 * PS)
    assert fine_kick_ns(up, dn) == pytest.approx((0.400, 0.350), abs=0.001)
    assert fine_kick_ns(dn, up) == pytest.approx((0.400, 0.350), abs=0.001)


def test_fine_pulses_refuse_a_missing_a_double_and_a_crossed_pulse():
    up, dn = square([(1000 * PS, 1400 * PS)]), square([(3500 * PS, 3850 * PS)])
    cases = [(square([]), dn),                                          # no UP
             (up, square([])),                                          # no DN
             (square([(1000 * PS, 1400 * PS), (2000 * PS, 2100 * PS)]), dn),
             (up, square([(1200 * PS, 1300 * PS), (3500 * PS, 3850 * PS)])),
             (square([(1000 * PS, 3200 * PS)]), dn)]                    # never ends
    for kick_up, kick_dn in cases:
        with pytest.raises(common.BenchError):
            fine_pulses(T, kick_up, kick_dn, V / 2, UP_WINDOW, DN_WINDOW)
    with pytest.raises(common.BenchError):
        fine_kick_ns(None, (3500 * PS, 3850 * PS))
