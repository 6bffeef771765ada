# ------------------------------------------------------------------
# test_bench_ref_stop.py: runts and vc measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

import bench_ref_stop as rs
import common

V = 0.7
PS = 1e-12
T = np.arange(0, 4000) * 0.5 * PS


def trace(points):
    """Piecewise-linear waveform through (time, level) points."""
    tp, vp = zip(*points)
    return np.interp(T, tp, vp)


def test_clean_clock_has_no_runts():
    v = trace([(0, 0), (200 * PS, 0), (210 * PS, V), (700 * PS, V), (710 * PS, 0), (1999 * PS, 0)])
    assert rs.runts(T, v, V, 100 * PS) == []


def test_partial_swing_is_a_runt_either_way():
    up = trace([(0, 0), (300 * PS, 0), (310 * PS, 0.4), (320 * PS, 0), (1999 * PS, 0)])
    assert len(rs.runts(T, up, V, 100 * PS)) == 1
    down = trace([(0, V), (300 * PS, V), (310 * PS, 0.3), (320 * PS, V), (1999 * PS, V)])
    assert len(rs.runts(T, down, V, 100 * PS)) == 1


def test_narrow_full_pulse_is_a_runt():
    v = trace([(0, 0), (300 * PS, 0), (305 * PS, V), (340 * PS, V), (345 * PS, 0), (1999 * PS, 0)])
    r = rs.runts(T, v, V, 100 * PS)
    assert len(r) == 1 and r[0] == pytest.approx(302.5 * PS, abs=PS)
    assert rs.runts(T, v, V, 20 * PS) == []


def test_runts_garbled_fail():
    with pytest.raises(common.BenchError):
        rs.runts(T, T[:10], V, 100 * PS)


def test_vc_over_sign_and_range():
    vc = trace([(0, 0.200), (1999 * PS, 0.220)])
    assert rs.vc_over(T, vc, 0, 1000 * PS) == pytest.approx(10.0, rel=1e-3)
    assert rs.vc_over(T, vc[::-1], 0, 1000 * PS) == pytest.approx(-10.0, rel=1e-3)
    with pytest.raises(common.BenchError):
        rs.vc_over(T, vc, 0, 5000 * PS)
