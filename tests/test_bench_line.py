# ----------------------------------------------------------------------
# test_bench_line.py: slopes, edge delays and the refr - fb match
# ----------------------------------------------------------------------
import numpy as np
import pytest

import bench_line as bl
import common


def square(t, period, delay, vdd=0.7, edge=2e-12):
    """A square wave of 50 % duty, rising at delay + k * period, with linear edges."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (up - down)


T = np.arange(0, 2e-9, 0.1e-12)


# df/dI slopes

def test_slope_dev_of_a_straight_line_is_zero():
    sl, dev = bl.slope_dev([1, 2, 3, 4], [2, 4, 6, 8])
    assert sl == pytest.approx([2, 2, 2])
    assert dev == pytest.approx(0, abs=1e-9)


def test_slope_dev_known_bow():
    # slopes 1, 2, 3: mean 2, worst deviation 50 %
    _, dev = bl.slope_dev([0, 1, 2, 3], [0, 1, 3, 6])
    assert dev == pytest.approx(50.0)


def test_slope_dev_worst_in_either_order():
    _, a = bl.slope_dev([0, 1, 2, 3], [0, 1, 2, 4])
    _, b = bl.slope_dev([0, 1, 2, 3], [0, 2, 3, 4])
    assert a == pytest.approx(50.0) and b == pytest.approx(50.0)


@pytest.mark.parametrize("ys", [[4, 3, 2, 1], [1, 2, 2, 3], [1, 2, 1.5, 3]])
def test_slope_not_positive_fails(ys):
    with pytest.raises(common.BenchError):
        bl.slope_dev([0, 1, 2, 3], ys)


def test_slope_garbled_input_fails():
    with pytest.raises(common.BenchError):
        bl.slope_dev([0, 1, 2], [0, 1, float("nan")])
    with pytest.raises(common.BenchError):
        bl.slope_dev([0, 1], [0, 1])


# edge delays and delay fractions

def test_edge_delays_known_delay():
    a = square(T, 200e-12, 50e-12)
    b = square(T, 200e-12, 50e-12 + 37e-12)
    d = bl.edge_delays(T, a, b, 0.35)
    assert len(d) >= 8
    assert d == pytest.approx(37e-12, abs=0.05e-12)


def test_edge_delays_take_the_first_edge_after_each():
    # b rises 150 ps after a: not 50 ps before the next edge of a
    a = square(T, 200e-12, 50e-12)
    b = square(T, 200e-12, 50e-12 + 150e-12)
    assert bl.edge_delays(T, a, b, 0.35) == pytest.approx(150e-12, abs=0.05e-12)


def test_edge_delays_fail_without_edges():
    a = square(T, 200e-12, 50e-12)
    with pytest.raises(common.BenchError):
        bl.edge_delays(T, a, np.zeros_like(T), 0.35)
    with pytest.raises(common.BenchError):
        bl.edge_delays(T, np.zeros_like(T), a, 0.35)


def test_edge_delays_fail_on_two_edges_in_a_period():
    a = square(T, 200e-12, 50e-12)
    b = square(T, 100e-12, 60e-12)
    with pytest.raises(common.BenchError):
        bl.edge_delays(T, a, b, 0.35)


def test_delay_fraction_of_the_period():
    a = square(T, 200e-12, 50e-12)
    b = square(T, 200e-12, 50e-12 + 110e-12)
    assert bl.delay_fraction(T, a, b, 0.35) == pytest.approx(0.55, abs=1e-3)


# the match and the worst of several

def test_match_ps_is_ref_side_minus_ring_side():
    assert bl.match_ps([17e-12, 17e-12], [16.2e-12]) == pytest.approx(0.8)
    assert bl.match_ps([16.2e-12], [17e-12, 17e-12]) == pytest.approx(-0.8)


def test_match_ps_fails_without_edges():
    with pytest.raises(common.BenchError):
        bl.match_ps([], [1e-12])


def test_signed_worst_in_both_orders():
    assert bl.signed_worst([0.3, -0.9]) == pytest.approx(-0.9)
    assert bl.signed_worst([-0.9, 0.3]) == pytest.approx(-0.9)
    assert bl.signed_worst([0.2, 0.7]) == pytest.approx(0.7)


def test_signed_worst_garbled_fails():
    with pytest.raises(common.BenchError):
        bl.signed_worst([])
    with pytest.raises(common.BenchError):
        bl.signed_worst([0.1, float("nan")])
