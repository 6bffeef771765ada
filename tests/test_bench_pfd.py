# ------------------------------------------------------------------
# test_bench_pfd.py: pulse, threshold and decision measurements
# ------------------------------------------------------------------
import re
import types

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


def test_stimulus_keeps_selr_out_of_a_window_ref_holds_high():
    ref, fb, sel, selr, r1, r0, fine, edges = bench_pfd.stimulus([dict(), dict(ref="high"), dict()], V)
    assert len(sel) == 6 and len(selr) == 4
    # selr trails sel by div8's lag in the windows it opens
    assert selr[0][0] - sel[0][0] == pytest.approx(bench_pfd.SELR_LAG)


def test_pulse_run_stops_within_a_hundred_steps_of_its_last_edge():
    corner = types.SimpleNamespace(vdd=V)
    step = bench_pfd.STEP_PULSE
    body, control, tstop, edges = bench_pfd.deck(corner, bench_pfd.PULSE_CYCLES, step,
                                                 tail=bench_pfd.PULSE_TAIL)
    breaks = [float(x) for pwl in re.findall(r"PWL\(([^)]*)\)", body) for x in pwl.split()[::2]]
    assert max(breaks) < tstop < max(breaks) + 100 * step
    assert f"{tstop:.6e}" in control
