# ------------------------------------------------------------------
# test_bench_cp.py: the pump bench's measurement functions
# ------------------------------------------------------------------
import numpy as np
import pytest

import bench_cp as cp
import common


# ---- plateau averages ----

def test_averages_of_plateaus():
    t = np.linspace(0, 30e-9, 3001)
    y = np.where(t < 10e-9, 1.0, np.where(t < 20e-9, 3.0, 2.0 + (t - 25e-9) * 1e8))
    out = cp.averages(t, y, [9.9e-9, 19.9e-9, 30e-9], 4e-9)
    assert out == pytest.approx([1.0, 3.0, 2.3], abs=1e-3)


def test_averages_refuses_too_few_points_and_garbage():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(common.BenchError):
        cp.averages(t, np.ones_like(t), [10e-9], 0.5e-9)
    y = np.ones_like(t)
    y[5] = np.nan
    with pytest.raises(common.BenchError):
        cp.averages(t, y, [10e-9], 5e-9)
    with pytest.raises(common.BenchError):
        cp.averages(t, np.ones(5), [10e-9], 5e-9)


# ---- current flatness ----

def test_flatness_known_droop_at_either_end():
    v = np.array(cp.LEVELS)
    top = 20e-6 * (1 - 0.04 * np.clip((v - cp.VMID) / 0.125, 0, None))
    assert cp.flat_dev_pct(v, top) == pytest.approx(4.0, rel=1e-6)
    low = 20e-6 * (1 - 0.03 * np.clip((cp.VMID - v) / 0.125, 0, None))
    assert cp.flat_dev_pct(v, low) == pytest.approx(3.0, rel=1e-6)
    x = (v - cp.VMID) / 0.125
    lows = 20e-6 * (1 - 0.03 * np.clip(-x, 0, None) + 0.01 * np.clip(x, 0, None))
    assert cp.flat_dev_pct(v, lows) == pytest.approx(3.0, rel=1e-6)
    highs = 20e-6 * (1 + 0.01 * np.clip(-x, 0, None) - 0.04 * np.clip(x, 0, None))
    assert cp.flat_dev_pct(v, highs) == pytest.approx(4.0, rel=1e-6)


def test_flatness_refuses_wrong_sign_and_garbage():
    v = np.array(cp.LEVELS)
    with pytest.raises(common.BenchError):
        cp.flat_dev_pct(v, -20e-6 * np.ones_like(v))
    with pytest.raises(common.BenchError):
        cp.flat_dev_pct(v[::-1], 20e-6 * np.ones_like(v))
    with pytest.raises(common.BenchError):
        cp.flat_dev_pct(v, 20e-6 * np.ones(5))
    with pytest.raises(common.BenchError):
        cp.flat_dev_pct(v[:3] + 0.2, 20e-6 * np.ones(3))


# ---- trim steps ----

def _dn(icp=15e-6, lsb=0.008):
    return icp * (1 + lsb * np.array(cp.CODES, float))


def test_trim_steps_of_the_ideal_trim():
    smin, smax = cp.trim_steps_pct(cp.CODES, _dn(), 15e-6)
    assert smin == pytest.approx(0.8, rel=1e-9)
    assert smax == pytest.approx(0.8, rel=1e-9)
    smin, smax = cp.trim_steps_pct(cp.CODES, _dn(lsb=0.016), 15e-6)
    assert smax == pytest.approx(1.6, rel=1e-9)


def test_trim_steps_worst_in_both_orders():
    for k in (3, 60):
        dn = _dn()
        dn[k:] += 0.003 * 15e-6         # one step of 1.1 %, early or late
        smin, smax = cp.trim_steps_pct(cp.CODES, dn, 15e-6)
        assert smax == pytest.approx(1.1, rel=1e-6)
        assert smin == pytest.approx(0.8, rel=1e-6)
    dn = _dn()
    dn[40:] -= 0.004 * 15e-6            # one step of 0.4 %, late
    assert cp.trim_steps_pct(cp.CODES, dn, 15e-6)[0] == pytest.approx(0.4, rel=1e-6)
    dn = _dn()
    dn[2:] -= 0.004 * 15e-6             # the same, early
    assert cp.trim_steps_pct(cp.CODES, dn, 15e-6)[0] == pytest.approx(0.4, rel=1e-6)


def test_trim_steps_catch_a_non_monotonic_code():
    dn = _dn()
    dn[31], dn[32] = dn[32], dn[31]      # -1 and 0 swapped: a step the wrong way
    smin, _ = cp.trim_steps_pct(cp.CODES, dn, 15e-6)
    assert smin == pytest.approx(-0.8, rel=1e-6)


def test_trim_steps_refuse_garbage():
    with pytest.raises(common.BenchError):
        cp.trim_steps_pct(cp.CODES[::-1], _dn(), 15e-6)
    with pytest.raises(common.BenchError):
        cp.trim_steps_pct(cp.CODES, _dn()[:-1], 15e-6)
    with pytest.raises(common.BenchError):
        cp.trim_steps_pct(cp.CODES, _dn(), 0.0)
    dn = _dn()
    dn[7] = np.inf
    with pytest.raises(common.BenchError):
        cp.trim_steps_pct(cp.CODES, dn, 15e-6)


# ---- settling ----

def test_settling_of_an_exponential():
    t = np.linspace(0, 20e-9, 20001)
    tau = 0.2e-9
    y = 15e-6 * (1 + 0.1 * np.exp(-np.clip(t - 10e-9, 0, None) / tau) * (t >= 10e-9))
    ts = cp.settle_time(t, y, 10e-9, 4e-9, 0.01)
    assert ts == pytest.approx(tau * np.log(10), abs=2e-12)


def test_settling_of_a_glitch_then_a_tail_below():
    t = np.linspace(0, 20e-9, 20001)
    y = np.full_like(t, 15e-6)
    y[(t > 10.02e-9) & (t < 10.05e-9)] = -2e-6
    y[(t >= 10.05e-9) & (t < 10.4e-9)] = 14.7e-6      # 2 % low until 0.4 ns after the step
    assert cp.settle_time(t, y, 10e-9) == pytest.approx(0.4e-9, abs=2e-12)


def test_settling_refuses_what_never_settles_or_lacks_the_step():
    t = np.linspace(0, 20e-9, 20001)
    y = 15e-6 * (1 + 0.05 * np.sin(2 * np.pi * t / 1e-9))
    with pytest.raises(common.BenchError):
        cp.settle_time(t, y, 10e-9)
    with pytest.raises(common.BenchError):
        cp.settle_time(t, np.full_like(t, 15e-6), 18e-9)
    with pytest.raises(common.BenchError):
        cp.settle_time(t, -np.full_like(t, 15e-6), 10e-9)
    with pytest.raises(common.BenchError):
        cp.settle_time(t, np.full(10, 15e-6), 10e-9)


# ---- trim code and stimulus ----

def test_code_bits_twos_complement():
    assert cp.code_bits(0) == [0] * 6
    assert cp.code_bits(-1) == [1] * 6
    assert cp.code_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert cp.code_bits(31) == [1, 1, 1, 1, 1, 0]
    assert cp.code_bits(5) == [1, 0, 1, 0, 0, 0]
    for bad in (32, -33):
        with pytest.raises(common.BenchError):
            cp.code_bits(bad)


def test_pwl_edges_only_where_the_level_changes():
    text = cp.pwl(0.7, [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)])
    pts = [float(x) for x in text[4:-1].split()]
    times, levels = pts[0::2], pts[1::2]
    assert times == pytest.approx([0, 1e-9, 1e-9 + cp.EDGE, 3e-9, 3e-9 + cp.EDGE])
    assert levels == pytest.approx([0, 0, 0.7, 0.7, 0])
