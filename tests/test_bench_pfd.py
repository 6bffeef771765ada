# ------------------------------------------------------------------
# test_bench_pfd.py: pulse, threshold and decision measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

import bench_pfd
import common

V = 0.7
PS = 1e-12
T = np.arange(0, 2000) * 0.5 * PS


def square(intervals):
    v = np.zeros_like(T)
    for a, b in intervals:
        v += V * np.clip((T - a) / PS + 0.5, 0, 1) * np.clip((b - T) / PS + 0.5, 0, 1)
    return v


def test_pulses_and_width():
    p = bench_pfd.pulses(T, square([(100 * PS, 132 * PS), (400 * PS, 410 * PS)]), V / 2, 0, 300 * PS)
    assert bench_pfd.width(p) == pytest.approx(32 * PS, abs=0.1 * PS)
    assert bench_pfd.pulses(T, square([]), V / 2, 0, 300 * PS) is None
    assert bench_pfd.width(None) == 0.0


def test_pulses_garbled_fail():
    with pytest.raises(common.BenchError):       # high at the start of the span
        bench_pfd.pulses(T, square([(0, 900 * PS)]), V / 2, 100 * PS, 300 * PS)
    with pytest.raises(common.BenchError):       # never ends inside the span
        bench_pfd.pulses(T, square([(200 * PS, 900 * PS)]), V / 2, 100 * PS, 300 * PS)


def test_threshold_both_sides():
    skews = [2, 4, 6, 8, 10]
    assert bench_pfd.threshold(skews, [1, 1, 1, 0, 0], 1) == 7
    assert bench_pfd.threshold([-s for s in skews], [1, 1, 0, 0, 0], 1) == -5


def test_threshold_garbled_fail():
    with pytest.raises(common.BenchError):
        bench_pfd.threshold([2, 4, 6], [1, 1, 1], 1)        # never changes
    with pytest.raises(common.BenchError):
        bench_pfd.threshold([2, 4, 6, 8], [1, 0, 1, 0], 1)  # changes back
    with pytest.raises(common.BenchError):
        bench_pfd.threshold([2, 4, 6], [0, 1, 1], 1)        # starts outside


def test_threshold_of_late_is_the_midpoint_of_its_one_change():
    skews = [-1e-12, -0.5e-12, 0.0, 0.5e-12, 1e-12]
    assert bench_pfd.threshold(skews, [0, 0, 0, 1, 1], 0) == pytest.approx(0.25e-12)
    assert bench_pfd.threshold(skews, [0, 1, 1, 1, 1], 0) == pytest.approx(-0.75e-12)


def test_threshold_of_late_refuses_no_change_a_wrong_way_and_two_changes():
    skews = [-1e-12, 0.0, 1e-12]
    for lates in ([1, 1, 1], [0, 0, 0], [1, 1, 0], [0, 1, 0]):
        with pytest.raises(common.BenchError):
            bench_pfd.threshold(skews, lates, 0)


def test_logic_errors_counts_each_wrong_decision():
    assert bench_pfd.logic_errors([1, 0, 1, 0], [0, 1, 0, 1, 0], 0.0) == 0
    assert bench_pfd.logic_errors([0, 1, 1, 0], [0, 1, 0, 1, 0], 0.0) == 2    # late swapped
    assert bench_pfd.logic_errors([1, 0, 1, 0], [1, 1, 1, 1, 1], 0.0) == 3    # miss every window
    assert bench_pfd.logic_errors([1, 0, 1, 0], [0, 1, 0, 0, 0], 0.0) == 1    # REF high unseen
    assert bench_pfd.logic_errors([1, 0, 1, 0], [0, 1, 0, 1, 0], 55 * PS) == 1
    with pytest.raises(common.BenchError):
        bench_pfd.logic_errors([1, 0], [0, 1, 0, 1, 0], 0.0)


def test_kick_dev_pct_worst_of_both():
    assert bench_pfd.kick_dev_pct([2004 * PS, 2000 * PS], 2000 * PS) == pytest.approx(0.2)
    assert bench_pfd.kick_dev_pct([2000 * PS, 1960 * PS], 2000 * PS) == pytest.approx(2.0)
    assert bench_pfd.kick_dev_pct([1000 * PS, 2000 * PS], 2000 * PS) == pytest.approx(50.0)
    assert bench_pfd.kick_dev_pct([0.0, 2000 * PS], 2000 * PS) == pytest.approx(100.0)
    with pytest.raises(common.BenchError):
        bench_pfd.kick_dev_pct([], 2000 * PS)


def test_stimulus_keeps_selr_out_of_a_window_ref_holds_high():
    ref, fb, sel, selr, r1, r0, edges = bench_pfd.stimulus([dict(), dict(ref="high"), dict()], V)
    assert len(sel) == 6 and len(selr) == 4
    # selr trails sel by div8's lag in the windows it opens
    assert selr[0][0] - sel[0][0] == pytest.approx(bench_pfd.SELR_LAG)
