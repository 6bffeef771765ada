# ----------------------------------------------------------------------
# test_model_noise.py: the random jitter estimate's arithmetic
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

import model_noise as mn
from common import BenchError

F_REF = 500e6
T_REF = 1 / F_REF
F_OUT = 8 * F_REF
GRID = np.logspace(math.log10(mn.F_LO), math.log10(mn.F_HI), 4000)


# integration

def test_flat_spectrum_integrates_to_its_closed_form():
    L0 = 1e-12
    expect = math.sqrt(2 * L0 * (mn.F_HI - mn.F_LO)) / (2 * math.pi * F_OUT) * 1e12
    assert mn.rms_ps(GRID, np.full_like(GRID, L0), F_OUT) == pytest.approx(expect, rel=1e-6)


def test_one_over_f_squared_integrates_to_its_closed_form():
    a = 1e3                        # L = a / f^2: -90 dBc/Hz at 1 MHz
    expect = math.sqrt(2 * a * (1 / mn.F_LO - 1 / mn.F_HI)) / (2 * math.pi * F_OUT) * 1e12
    assert mn.rms_ps(GRID, a / GRID ** 2, F_OUT) == pytest.approx(expect, rel=1e-3)


def test_integration_keeps_to_the_band():
    f = np.logspace(3, 10, 3000)
    L = np.where((f >= mn.F_LO) & (f <= mn.F_HI), 1e-12, 1e-6)
    expect = math.sqrt(2 * 1e-12 * (mn.F_HI - mn.F_LO)) / (2 * math.pi * F_OUT) * 1e12
    assert mn.rms_ps(f, L, F_OUT) == pytest.approx(expect, rel=0.01)


def test_integration_refuses_garbled_spectra():
    L = np.full_like(GRID, 1e-12)
    with pytest.raises(BenchError):
        mn.rms_ps(GRID[::-1], L, F_OUT)
    with pytest.raises(BenchError):
        mn.rms_ps(GRID, np.where(GRID > 1e7, np.nan, L), F_OUT)
    with pytest.raises(BenchError):
        mn.rms_ps(GRID, -L, F_OUT)
    with pytest.raises(BenchError):
        mn.rms_ps(GRID[GRID < 1e8], L[GRID < 1e8], F_OUT)
    with pytest.raises(BenchError):
        mn.rms_ps(GRID, L[:-1], F_OUT)


# ISF from a kick record

def kick_record(steps, period=250e-12, drift=2e-18):
    """Edges of a ring whose period creeps by `drift` an edge, each kick delaying the later edges."""
    kicks = 2e-9 + (np.arange(len(steps)) * 5 + (np.arange(len(steps)) * 0.618) % 1) * period
    i = np.arange(int((kicks[-1] + 4e-9) / period))
    edges = 0.1e-9 + i * period + drift * i ** 2
    for tk, dt in zip(kicks, steps):
        edges[edges > tk] += dt
    return edges, kicks


def test_kick_steps_come_back_from_a_known_record():
    steps = 1e-12 * np.sin(np.arange(24))
    edges, kicks = kick_record(steps)
    phases, got = mn.kick_steps(edges, kicks, 250e-12)
    assert got == pytest.approx(steps, abs=1e-17)
    assert np.all((phases >= 0) & (phases < 1))


def test_kick_phase_is_taken_after_the_last_edge():
    edges = 1e-9 + np.arange(60) * 100e-12
    kicks = np.array([2.025e-9, 2.575e-9, 3.150e-9, 3.790e-9])
    phases, _ = mn.kick_steps(edges, kicks, 100e-12)
    assert phases == pytest.approx([0.25, 0.75, 0.5, 0.9], abs=1e-9)


def test_isf_sign_and_scale():
    # a 1 ps delay from 10 aC at a 250 ps period: -2 pi / 250 / 10 aC = -2.513 rad/fC
    x, s = mn.isf([0.7, 0.2], [-0.5e-12, 1e-12], 10e-18, 250e-12)
    assert list(x) == [0.2, 0.7]
    assert s[0] == pytest.approx(-2 * math.pi / 250 / 10e-18, rel=1e-9)
    assert s[1] == pytest.approx(+math.pi / 250 / 10e-18, rel=1e-9)


def test_kick_steps_refuse_garbled_records():
    edges, kicks = kick_record(1e-12 * np.ones(8))
    with pytest.raises(BenchError):
        mn.kick_steps(edges, kicks[::-1], 250e-12)
    with pytest.raises(BenchError):
        mn.kick_steps(edges[edges < kicks[-1]], kicks, 250e-12)
    with pytest.raises(BenchError):
        mn.kick_steps(edges, kicks[:2], 250e-12)
    with pytest.raises(BenchError):
        mn.isf([0.1], [1e-12], 0.0, 250e-12)


# the free-running ring from the ISF and the stage noise

FS = np.logspace(4, 10, 61)
PH = (np.arange(20) + 0.5) / 20


def flat_density(value=1e-23):
    return np.full((20, len(FS)), value)


def test_ring_with_a_constant_isf_takes_all_noise_through_its_dc():
    s0 = 3e14
    got = mn.ring_sy2(np.array([1e6]), PH, np.full(20, s0), PH, FS, flat_density(), F_OUT)
    expect = mn.STAGES * s0 ** 2 * 1e-23 / (2 * (2 * math.pi * F_OUT) ** 2)
    assert got[0] == pytest.approx(expect, rel=1e-6)


def test_ring_with_a_sine_isf_takes_half_its_peak_squared():
    s0 = 3e14
    x = np.linspace(0, 1, 50, endpoint=False)
    got = mn.ring_sy2(np.array([1e6]), x, s0 * np.sin(2 * math.pi * x), PH, FS, flat_density(),
                      F_OUT)
    expect = mn.STAGES * (s0 ** 2 / 2) * 1e-23 / (2 * (2 * math.pi * F_OUT) ** 2)
    assert got[0] == pytest.approx(expect, rel=0.01)


def test_ring_flicker_is_weighted_by_the_isf_dc_only():
    fl = flat_density() * (1 + 1e9 / FS)[None, :]        # corner at 1 GHz
    x = np.linspace(0, 1, 50, endpoint=False)
    sine = 3e14 * np.sin(2 * math.pi * x)
    low, high = mn.ring_sy2(np.array([1e5, 1e9 * 4]), x, sine, PH, FS, fl, F_OUT)
    assert low == pytest.approx(high, rel=0.05)
    const = mn.ring_sy2(np.array([1e5]), x, np.full(50, 3e14), PH, FS, fl, F_OUT)[0]
    assert const > 1000 * low


def test_ring_refuses_garbled_densities():
    with pytest.raises(BenchError):
        mn.ring_sy2(np.array([1e6]), PH, np.ones(20), PH, FS, flat_density()[:, :-1], F_OUT)
    with pytest.raises(BenchError):
        mn.ring_sy2(np.array([1e6]), PH, np.ones(20), PH, FS, -flat_density(), F_OUT)


# the MDLL's transfer at its limits

def test_windows_hold_their_energy():
    f = np.linspace(-400e9, 400e9, 800001)
    w, m = mn.windows(f, T_REF)
    df = f[1] - f[0]
    t0 = T_REF / 8
    assert np.sum(np.abs(w) ** 2) * df == pytest.approx(T_REF, rel=0.002)
    assert np.sum(np.abs(m) ** 2) * df == pytest.approx(
        t0 * sum(((7 - i) / 8) ** 2 for i in range(8)), rel=0.002)


def test_ring_noise_without_loop_is_reset_every_cycle():
    # g = 0: white y gives independent cycle means of variance S0 * int m^2
    s0 = 1e-18
    t0 = T_REF / 8
    var = s0 * t0 * sum(((7 - i) / 8) ** 2 for i in range(8))
    f = np.array([1e5, 1e6, 100e6])
    got = mn.mdll_from_y(f, lambda x: np.full_like(x, s0), T_REF, 0.0, aliases=400)
    expect = (2 * math.pi * F_OUT) ** 2 * T_REF * var * np.sinc(f * T_REF) ** 2
    assert got == pytest.approx(expect, rel=0.01)


def test_loop_takes_out_slow_ring_noise():
    # y below 50 MHz only, so no alias: open, the cycle mean carries T (n-1)/(2n) of it; closed,
    # the loop's frequency correction leaves a residue that rises as f^2
    s0 = 1e-18
    y = lambda x: np.where(np.abs(x) < 50e6, s0, 0.0)
    f = np.array([1e5])
    open_loop = mn.mdll_from_y(f, y, T_REF, 0.0)[0]
    expect = (2 * math.pi * F_OUT) ** 2 * (T_REF * 7 / 16) ** 2 * s0 * np.sinc(1e5 * T_REF) ** 2
    assert open_loop == pytest.approx(expect, rel=1e-6)
    closed, tenfold = mn.mdll_from_y(np.array([1e5, 1e6]), y, T_REF, 0.27)
    assert closed < 1e-4 * open_loop
    assert tenfold / closed == pytest.approx(100, rel=0.05)


def test_loop_h_limits():
    assert mn.loop_h(np.array([1.0]), T_REF, 0.27)[0] == pytest.approx(1.0, abs=1e-6)
    assert abs(mn.loop_h(np.array([F_REF / 2]), T_REF, 0.27)[0]) == pytest.approx(0.27 / 1.73)


def test_pump_noise_reaches_the_output_through_c_at_low_offsets():
    si2, icp, on = 1e-23, 13e-6, 100e-12
    got = mn.mdll_from_pump(np.array([1e5]), lambda x: np.full_like(x, si2), icp, 1.0, on, T_REF,
                            0.27)
    c = 7 / 16
    expect = (2 * math.pi * F_OUT) ** 2 * T_REF * c ** 2 * si2 * on / icp ** 2
    assert got[0] == pytest.approx(expect, rel=0.03)


def test_pump_charge_is_turned_into_time_by_the_pulse_gain():
    si2, icp, on = 1e-23, 13e-6, 100e-12
    one = lambda gain: mn.mdll_from_pump(np.array([1e5]), lambda x: np.full_like(x, si2), icp,
                                         gain, on, T_REF, 0.27)[0]
    c = 7 / 16
    expect = (2 * math.pi * F_OUT) ** 2 * T_REF * c ** 2 * si2 * on / (1.12 * icp) ** 2
    assert one(1.12) == pytest.approx(expect, rel=0.03)
    assert one(2.0) == pytest.approx(one(1.0) / 4, rel=1e-9)
    assert one(0.5) > one(1.0)
    for bad in (0.0, -1.12, float("nan")):
        with pytest.raises(BenchError):
            one(bad)


def test_relaxation_gain_known_answer():
    assert mn.relaxation_gain(T_REF / math.log(1 / 0.73), T_REF) == pytest.approx(0.27, rel=1e-9)
    assert mn.relaxation_gain(10 * T_REF, T_REF) == pytest.approx(1 - math.exp(-0.1), rel=1e-12)
    assert mn.relaxation_gain(2 * T_REF, T_REF) > mn.relaxation_gain(4 * T_REF, T_REF)
    for bad in (0.0, -5e-9, float("nan")):
        with pytest.raises(BenchError):
            mn.relaxation_gain(bad, T_REF)


def test_pump_refuses_an_on_time_beyond_the_cycle():
    with pytest.raises(BenchError):
        mn.mdll_from_pump(np.array([1e6]), lambda x: x * 0 + 1e-23, 13e-6, 1.0, 3e-9, T_REF, 0.27)
    with pytest.raises(BenchError):
        mn.mdll_from_pump(np.array([1e6]), lambda x: x * 0 + 1e-23, 0.0, 1.0, 1e-10, T_REF, 0.27)


# the whole estimate (DR12)

def inputs():
    x = np.linspace(0, 1, 32, endpoint=False)
    ring = (x, 6e14 * np.sin(2 * math.pi * x) + 1e13, PH, FS, flat_density(7e-24))
    bias = (0.75, FS, np.full(len(FS), 2e-14))
    pump = (FS, np.full(len(FS), 3e-23), 13e-6, 1.1, 100e-12)
    return ring, bias, pump


def test_removing_the_common_bias_source_lowers_rj():
    ring, bias, pump = inputs()
    f, with_bias = mn.estimate(F_REF, 0.27, ring, bias, pump)
    f, without = mn.estimate(F_REF, 0.27, ring, None, pump)
    rj_with, shares, _ = mn.integrate(f, with_bias, F_OUT)
    rj_without, _, _ = mn.integrate(f, without, F_OUT)
    assert set(shares) == {"line", "bias", "pump"}
    assert rj_without < rj_with
    assert rj_with ** 2 == pytest.approx(sum(v ** 2 for v in shares.values()), rel=1e-9)
    assert rj_without ** 2 == pytest.approx(rj_with ** 2 - shares["bias"] ** 2, rel=1e-6)


# fit parameters

def params():
    p = {"VI_I0": 1e-4, "VI_GM": 3e-4, "RBIAS_RATIO": 16.0, "CP_UNIT_PER_IREF": 0.04,
         "CP_PULSE_GAIN": 1.12, "LF_C_LOOP": 0.125e-12}
    for k in range(11):
        vc = 0.1 + 0.025 * k
        p[f"F_BAND3_VC{round(vc * 1000):03d}"] = 3e9 + 5e9 * vc
    return p


def test_loop_gain_and_line_sensitivity_from_the_fit():
    p = params()
    lock = {"band": 3, "vc": 0.2, "g_code": 32, "f_ref": F_REF}
    icp = 32 * (1e-4 + 3e-4 * 0.2) / 16 * 0.04
    assert mn.loop_gain(p, lock) == pytest.approx(5e9 * icp * 1.12 / 0.125e-12 / (8 * F_REF ** 2),
                                                  rel=1e-9)
    assert mn.line_kappa(p, lock) == pytest.approx(5e9 / 3e-4 * 1.6e-4 / 4e9, rel=1e-9)


def test_fit_without_a_parameter_fails():
    p = params()
    del p["VI_GM"]
    with pytest.raises(BenchError):
        mn.line_kappa(p, {"band": 3, "vc": 0.2, "g_code": 32, "f_ref": F_REF})
    with pytest.raises(BenchError):
        mn.loop_gain(params(), {"band": 5, "vc": 0.2, "g_code": 32, "f_ref": F_REF})
    p = params()
    del p["CP_PULSE_GAIN"]
    with pytest.raises(BenchError):
        mn.loop_gain(p, {"band": 3, "vc": 0.2, "g_code": 32, "f_ref": F_REF})
