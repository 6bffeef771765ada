# ----------------------------------------------------------------------
# test_bench_vi.py: the converter's slope deviation
# ----------------------------------------------------------------------
import numpy as np
import pytest

import bench_vi
import common

VC = np.array(bench_vi.VC)


def test_a_straight_line_has_no_deviation():
    slopes, mean, dev = bench_vi.slope_dev(VC, 1e-4 + 3e-4 * VC)
    assert mean == pytest.approx(3e-4) and dev == pytest.approx(0, abs=1e-9)


def test_one_steep_step_is_the_worst_in_either_place():
    base = 3e-4 * VC
    for k in (2, 7):
        il = base.copy()
        il[k + 1:] += 3e-4 * 0.025 * 0.8          # one step of the central range 80 % steeper
        _, mean, dev = bench_vi.slope_dev(VC, il)
        assert mean == pytest.approx(3e-4 * 1.1)
        assert dev == pytest.approx((1.8 / 1.1 - 1) * 100, rel=1e-6)


def test_a_falling_step_fails():
    il = 3e-4 * VC
    il[5] = il[4] - 1e-6
    with pytest.raises(common.BenchError):
        bench_vi.slope_dev(VC, il)


def test_a_short_sweep_fails():
    with pytest.raises(common.BenchError):
        bench_vi.slope_dev(VC[:5], 3e-4 * VC[:5])
