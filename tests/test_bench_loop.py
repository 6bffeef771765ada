# ----------------------------------------------------------------------
# test_bench_loop.py: the loop bench's measurements on known signals
# ----------------------------------------------------------------------
import numpy as np
import pytest

import bench_loop
from common import BenchError

T = 2e-9


# phase error

def test_phase_errors_take_the_nearest_fb_edge_with_its_sign():
    ref = np.array([10e-9, 12e-9, 14e-9])
    fb = 9.5e-9 + np.arange(22) * 0.25e-9
    fb[2] += 3e-12           # 3 ps after REF at 10 ns
    fb[18] -= 4e-12          # 4 ps before REF at 14 ns
    err = bench_loop.phase_errors(ref, fb)
    assert err == pytest.approx([-3e-12, 0.0, 4e-12], abs=1e-16)


def test_phase_locked_needs_every_cycle_inside():
    inside = [1e-12, -9.9e-12, 3e-12]
    assert bench_loop.phase_locked(inside) == 1
    assert bench_loop.phase_locked(inside + [10.5e-12]) == 0
    assert bench_loop.phase_locked([-10.5e-12] + inside) == 0


def test_phase_errors_refuse_garbled_edges():
    with pytest.raises(BenchError):
        bench_loop.phase_errors([1e-9, 3e-9], [])
    with pytest.raises(BenchError):
        bench_loop.phase_errors([3e-9, 1e-9], [1e-9, 3e-9])
    with pytest.raises(BenchError):
        bench_loop.phase_locked([1e-12, np.nan])


# deterministic jitter against a best-fit clock

def test_dj_of_a_clean_clock_with_an_offset_and_drift_is_zero():
    k = np.arange(160)
    edges = 3e-9 + k * 250.3e-12
    assert bench_loop.dj_pp(edges, expected=160) == pytest.approx(0.0, abs=1e-16)


def test_dj_of_a_sawtooth_is_its_peak_to_peak():
    # every 8th edge 4 ps early, the rest on time: a best-fit line leaves a span of about 4 ps
    # (4.12 ps, as the line tilts a little towards the early edges)
    k = np.arange(160)
    edges = k * 250e-12 - np.where(k % 8 == 0, 4e-12, 0.0)
    assert bench_loop.dj_pp(edges) == pytest.approx(4e-12, rel=0.05, abs=0)
    # the same step the other way round gives the same figure
    edges = k * 250e-12 + np.where(k % 8 == 0, 4e-12, 0.0)
    assert bench_loop.dj_pp(edges) == pytest.approx(4e-12, rel=0.05, abs=0)


def test_dj_refuses_a_lost_edge_and_a_wrong_count():
    edges = np.delete(np.arange(160) * 250e-12, 80)
    with pytest.raises(BenchError):
        bench_loop.dj_pp(edges)
    with pytest.raises(BenchError):
        bench_loop.dj_pp(np.arange(150) * 250e-12, expected=160)
    with pytest.raises(BenchError):
        bench_loop.dj_pp([1e-9, np.nan, 2e-9, 3e-9])


# power

def test_power_of_a_constant_current():
    t = np.linspace(0, 40e-9, 4001)
    i = np.full_like(t, -1.0e-3)
    assert bench_loop.power_mw(t, i, 0.7, 0, 40e-9) == pytest.approx(0.7, rel=1e-9)


def test_power_averages_pulses_over_the_judged_span_only():
    t = np.linspace(0, 40e-9, 40001)
    i = np.where((t % T) < T / 4, -4e-3, 0.0)
    i[t > 30e-9] = -100e-3
    assert bench_loop.power_mw(t, i, 0.7, 2e-9, 22e-9) == pytest.approx(0.7, rel=2e-3)


def test_power_refuses_a_supply_that_sinks_and_garbled_samples():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(BenchError):
        bench_loop.power_mw(t, np.full_like(t, 1e-3), 0.7, 0, 40e-9)
    i = np.full_like(t, -1e-3)
    i[5] = np.nan
    with pytest.raises(BenchError):
        bench_loop.power_mw(t, i, 0.7, 0, 40e-9)


# the lock flag

def flag_wave(t_rise, t_fall=None):
    t = np.linspace(0, 100e-9, 10001)
    v = np.where(t >= t_rise, 0.7, 0.0)
    if t_fall is not None:
        v[t >= t_fall] = 0.0
    return t, v


def test_lock_flag_rise_is_its_last_rise():
    t, v = flag_wave(40e-9)
    assert bench_loop.flag_rise(t, v, 0.35) == pytest.approx(40e-9, abs=0.02e-9)
    v[(t > 50e-9) & (t < 52e-9)] = 0.0
    assert bench_loop.flag_rise(t, v, 0.35) == pytest.approx(52e-9, abs=0.02e-9)


def test_lock_flag_that_falls_again_never_rose():
    t, v = flag_wave(40e-9, 90e-9)
    assert bench_loop.flag_rise(t, v, 0.35) is None
    assert bench_loop.flag_high(t, v, 0.35, 50e-9, 80e-9) == 1
    assert bench_loop.flag_high(t, v, 0.35, 50e-9, 95e-9) == 0
    assert bench_loop.flag_high(t, v, 0.35, 30e-9, 60e-9) == 0


def test_lock_flag_refuses_garbled_samples():
    t, v = flag_wave(40e-9)
    with pytest.raises(BenchError):
        bench_loop.flag_rise(t[::-1], v, 0.35)
    with pytest.raises(BenchError):
        bench_loop.flag_rise(t, v[:-3], 0.35)
    with pytest.raises(BenchError):
        bench_loop.flag_high(t, v, 0.35, 200e-9, 300e-9)


def test_judged_cycles_start_at_the_flag_or_end_with_the_record():
    edges = 1e-9 + np.arange(60) * T
    span = bench_loop.judged_cycles(edges, 40.5e-9)
    assert len(span) == 21 and span[0] == pytest.approx(41e-9)
    span = bench_loop.judged_cycles(edges, 200e-9)
    assert span[-1] == pytest.approx(edges[-1])
    with pytest.raises(BenchError):
        bench_loop.judged_cycles(edges[:15], 0.0)


# loop gain and the code it needs

def test_gain_code_from_the_pump_slope():
    # g(32) = Kvco * S / (N f^2) = 5e9 * 1.28e8 / (8 * 2.5e17) = 0.32, so G = round(32 * 0.27 / 0.32)
    code, g32 = bench_loop.gain_code(5e9, 1.28e8, 1.28e8)
    assert g32 == pytest.approx(0.32)
    assert code == 27
    code, _ = bench_loop.gain_code(5e9, 0.64e8, 0.64e8)
    assert code == 54
    with pytest.raises(BenchError):
        bench_loop.gain_code(5e9, -1e8, 1e8)


def test_pump_slopes_and_their_signs():
    t = np.linspace(0, 1e-9, 1001)
    vc = 0.2 + np.where(t < 500e-12, 1e8 * t, 1e8 * 500e-12 - 2e8 * (t - 500e-12))
    s_up, s_dn = bench_loop.slopes(t, vc)
    assert s_up == pytest.approx(1e8, rel=1e-6)
    assert s_dn == pytest.approx(2e8, rel=1e-6)
    with pytest.raises(BenchError):
        bench_loop.slopes(t, 0.4 - (vc - 0.2))


def test_band_pick_takes_the_largest_margin():
    f = {(0, 0.125): 5.5e9, (0, 0.325): 7e9, (3, 0.125): 3.6e9, (3, 0.325): 4.6e9,
         (4, 0.125): 3.3e9, (4, 0.325): 4.1e9}
    assert bench_loop.pick_band(f)[0] == 3
    f[(3, 0.325)] = 4.05e9
    assert bench_loop.pick_band(f)[0] == 4
    assert bench_loop.pick_band({(0, 0.125): 5e9, (0, 0.325): 6e9}) is None


# the stand-in switch

def test_standins_are_refused_outside_a_signoff_sim_folder(monkeypatch):
    monkeypatch.delenv("VARCLK_STANDINS", raising=False)
    assert bench_loop.standins() == []
    monkeypatch.setenv("VARCLK_STANDINS", "cp")
    monkeypatch.setenv("SIGNOFF_DIR", "/work/main/build/signoff/varclk/spec/loop/tt")
    with pytest.raises(BenchError):
        bench_loop.standins()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(BenchError):
        bench_loop.standins()
    monkeypatch.setenv("SIGNOFF_DIR", "/work/main/build/signoff/varclk.sim.loop/spec/loop/tt")
    assert bench_loop.standins() == ["cp"]
    monkeypatch.setenv("VARCLK_STANDINS", "line")
    with pytest.raises(BenchError):
        bench_loop.standins()


def test_register_writes_put_the_codes_before_ctrl():
    writes = bench_loop.register_writes(3, 26, -2, 4)
    addrs = [a for a, _ in writes]
    ctrl = addrs.index(bench_loop.REG_CTRL)
    assert {bench_loop.REG_BAND, bench_loop.REG_GAIN, bench_loop.REG_TRIM} <= set(addrs[:ctrl])
    assert dict(writes)[bench_loop.REG_TRIM] == 0xFFFE
    assert dict(writes)[bench_loop.REG_CTRL] == 0x0003
    assert dict(writes)[bench_loop.REG_SETTLE] == 4
    assert dict(writes)[bench_loop.REG_TRIM_N] % 2 == 1


# entry timing

def test_settle_covers_five_time_constants():
    # g = 0.27: tau = 2 ns / 0.3147 = 6.36 ns, 5 tau = 31.8 ns, 4 ticks of 8 ns
    assert bench_loop.settle_ticks(0.27) == 4
    # g = 0.26: tau = 6.64 ns, 5 tau = 33.2 ns, 5 ticks
    assert bench_loop.settle_ticks(0.26) == 5
    # g = 0.5: tau = 2.89 ns, 5 tau = 14.4 ns, 2 ticks
    assert bench_loop.settle_ticks(0.5) == 2
    for g in (0.0, 1.0, -0.1, float("nan")):
        with pytest.raises(BenchError):
            bench_loop.settle_ticks(g)


def test_cap_holds_six_decisions_the_half_step_and_one_tick():
    # SETTLE 4, six decisions of 3 samples and 4 skipped ticks, the half-step decision as long,
    # LOCK_N 3: the flag 56 ticks after CLOSE (523.6 ns), the cap one tick later
    assert bench_loop.t_cap(4) == pytest.approx(531.6e-9, abs=1e-12)
    assert bench_loop.t_cap(5) - bench_loop.t_cap(4) == pytest.approx(8e-9, abs=1e-12)


def test_step_edge_after_vc_settles_and_the_judged_cycles():
    # g = 0.27: 3 tau = 9.5 REF periods after CLOSE, then the 20 judged cycles
    assert bench_loop.step_edge(0.27) == 4 + 10 + 20
    # a pump from the supply ramp (40 ns) waits longer than vc
    assert bench_loop.step_edge(0.27, 40e-9) == 4 + 20 + 20
    # g = 0.1: tau = 19.0 ns, 3 tau = 28.5 REF periods, before and after the judged cycles' start
    assert bench_loop.step_edge(0.1) == 4 + 29 + 29
    for g, pump in ((0.0, 0.0), (1.0, 0.0), (0.27, -1e-9), (float("nan"), 0.0)):
        with pytest.raises(BenchError):
            bench_loop.step_edge(g, pump)


def test_judged_drift_of_a_settling_vc_and_a_replica_offset():
    edges = [0.5e-9 + i * T for i in range(30)]
    t = np.linspace(0, 62e-9, 6201)
    vc = 0.2 - 1e-3 * np.exp(-t / 10e-9)            # rising, slower and slower
    q = vc - 0.5e-3 + 0.2e-3 * (t > 30e-9)
    change, largest, balance = bench_loop.judged_drift(t, vc, q, edges, 25)
    at = np.array(edges[5:25]) + 0.4 * T
    assert change == pytest.approx(1e-3 * (np.exp(-at[0] / 10e-9) - np.exp(-at[-1] / 10e-9)), rel=1e-3)
    assert change > 0
    assert largest == pytest.approx(1e-3 * np.exp(-at[0] / 10e-9) * (1 - np.exp(-T / 10e-9)), rel=1e-2)
    assert balance == pytest.approx((-0.5e-3, -0.3e-3), abs=1e-6)
    # falling: the change keeps its sign
    assert bench_loop.judged_drift(t, 2 * 0.2 - vc, q, edges, 25)[0] == pytest.approx(-change, rel=1e-6)


def test_judged_drift_refuses_short_records_and_garbled_samples():
    edges = [0.5e-9 + i * T for i in range(30)]
    t = np.linspace(0, 62e-9, 6201)
    vc = np.full_like(t, 0.2)
    with pytest.raises(BenchError):
        bench_loop.judged_drift(t, vc, vc, edges, 10)            # fewer than 20 cycles before
    with pytest.raises(BenchError):
        bench_loop.judged_drift(t[:2000], vc[:2000], vc[:2000], edges, 25)
    bad = vc.copy()
    bad[100] = np.nan
    with pytest.raises(BenchError):
        bench_loop.judged_drift(t, bad, vc, edges, 25)


def test_settle_steps_start_where_each_corner_passed():
    steps = bench_loop.SETTLE_STEPS
    assert bench_loop.settle_steps("ss") == steps
    assert bench_loop.settle_steps("tt") == steps[2:] and bench_loop.settle_steps("tt")[0] == 2.5e-12
    assert bench_loop.settle_steps("ff")[0] == 2e-12 and bench_loop.settle_steps("ff")[-1] == 1.25e-12
    assert bench_loop.settle_steps("fs") == steps


OP_LOG = """Node                                  Voltage
xcp.q = 1.993550e-01
xcp.vgn = 1.778770e-01
xcp.dump = 2.015400e-01
vbn = 2.869330e-01
vbp = 4.157760e-01
vc = 2.000000e-01
g5 = 7.000000e-01
vdd#branch = -1.2e-05
"""


def test_op_ic_names_the_nodes_inside_the_top_and_leaves_driven_nets_out():
    lines = bench_loop.op_ic(OP_LOG, "xdut.").splitlines()
    assert ".ic v(xdut.xcp.vgn)=0.177877" in lines
    assert ".ic v(xdut.vbn)=0.286933" in lines
    assert len(lines) == 5
    assert not any("v(xdut.vc)" in x or "g5" in x or "branch" in x for x in lines)


def test_op_ic_refuses_a_log_without_the_replica_nodes():
    with pytest.raises(BenchError):
        bench_loop.op_ic(OP_LOG.replace("xcp.vgn", "xcp.vgx"), "xdut.")
    with pytest.raises(BenchError):
        bench_loop.op_ic("", "xdut.")
    with pytest.raises(BenchError):
        bench_loop.op_ic(OP_LOG.replace("1.778770e-01", "nan"), "xdut.")


# the trim's null

def test_null_code_of_a_linear_charge():
    # q = a + b t + c s with a = 40 aC, b = -5 aC a step, c = 20 aC/ps; the flip at -0.5 ps
    a, b, c = 40e-18, -5e-18, 20e-18 / 1e-12
    trims = (-8, 0, 8)
    q0 = [a + b * t for t in trims]
    q1 = [a + b * t + c * 1e-12 for t in trims]
    null, slope, gain = bench_loop.null_code(trims, q0, q1, 1e-12, -0.5e-12)
    assert null == pytest.approx((40 - 10) / 5)
    assert slope == pytest.approx(b)
    assert gain == pytest.approx(c)
    # the flip on the other side moves the null the other way
    assert bench_loop.null_code(trims, q0, q1, 1e-12, 0.5e-12)[0] == pytest.approx(10.0)


def test_null_code_refuses_wrong_signs_and_garbled_charges():
    trims = (-8, 0, 8)
    rising = [0.0, 1e-18, 2e-18]
    with pytest.raises(BenchError):
        bench_loop.null_code(trims, rising, [q + 1e-18 for q in rising], 1e-12, 0.0)
    falling = [2e-18, 1e-18, 0.0]
    with pytest.raises(BenchError):
        bench_loop.null_code(trims, falling, [q - 1e-18 for q in falling], 1e-12, 0.0)
    with pytest.raises(BenchError):
        bench_loop.null_code(trims, falling, [np.nan] * 3, 1e-12, 0.0)
    with pytest.raises(BenchError):
        bench_loop.null_code(trims, falling[:2], falling[:2], 1e-12, 0.0)


def test_trim_preset_is_the_second_code_on_the_late_side():
    b, c = -5e-18, 20e-18 / 1e-12
    assert bench_loop.trim_preset(3.4, b, c) == 5
    assert bench_loop.trim_preset(-3.4, b, c) == -2
    assert bench_loop.trim_preset(-33.5, b, c) == -32
    with pytest.raises(BenchError):
        bench_loop.trim_preset(30.2, b, c)
    with pytest.raises(BenchError):
        bench_loop.trim_preset(-34.5, b, c)
    with pytest.raises(BenchError):
        bench_loop.trim_preset(3.4, -b, c)       # codes below the null read late
    with pytest.raises(BenchError):
        bench_loop.trim_preset(float("nan"), b, c)
    with pytest.raises(BenchError):
        bench_loop.trim_preset(3.4, 0.0, c)


def test_trim_residual_in_steps_from_the_flip():
    # a step is |b / c| = 1 ps; late flips with fb 0.3 ps after REF, which is refr - fb = -0.3 ps
    b, c = -20e-18, 20e-18 / 1e-12
    errors = [-0.9e-12, -0.5e-12]
    assert bench_loop.trim_residual(errors, 0.3e-12, b, c) == pytest.approx(0.4)
    assert bench_loop.trim_residual([0.25e-12], 0.3e-12, b, c) == pytest.approx(0.55)
    assert bench_loop.trim_residual([0.25e-12], 0.3e-12, 2 * b, c) == pytest.approx(0.275)


def test_trim_residual_of_a_loop_at_rest_is_its_distance_from_the_null():
    # q = a + b t + c s; a code t rests where its charge balances, s = -(a + b t) / c (fb after
    # REF), so refr - fb = (a + b t) / c and the residual is |t - null|
    a, b, c, flip = 40e-18, -5e-18, 20e-18 / 1e-12, 0.2e-12
    trims = (-8, 0, 8)
    q0 = [a + b * t for t in trims]
    q1 = [a + b * t + c * 1e-12 for t in trims]
    null, slope, gain = bench_loop.null_code(trims, q0, q1, 1e-12, flip)
    for code in (7, 8, 9):
        rest = [(a + b * code) / c] * 20
        assert bench_loop.trim_residual(rest, flip, slope, gain) == pytest.approx(abs(code - null))


def test_trim_residual_refuses_garbled_input():
    b, c = -20e-18, 20e-18 / 1e-12
    with pytest.raises(BenchError):
        bench_loop.trim_residual([], 0.0, b, c)
    with pytest.raises(BenchError):
        bench_loop.trim_residual([0.1e-12, np.nan], 0.0, b, c)
    with pytest.raises(BenchError):
        bench_loop.trim_residual([0.1e-12], 0.0, 0.0, c)
    with pytest.raises(BenchError):
        bench_loop.trim_residual([0.1e-12], float("nan"), b, c)


def test_replay_plays_each_stretch_at_its_time_and_zero_between():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1.0e-9) & (t < 1.05e-9), 0.7, 0.0)
    text = bench_loop.replay(t, v, [(1.0e-9, 3.0e-9)], 0.5e-9)
    pts = np.array([float(x) for x in text[4:-1].split()]).reshape(-1, 2)
    assert pts[0].tolist() == [0.0, 0.0]
    high = pts[pts[:, 1] > 0.35, 0]
    assert high.min() == pytest.approx(3.001e-9, abs=2e-12)
    assert high.max() == pytest.approx(3.049e-9, abs=2e-12)
    with pytest.raises(BenchError):
        bench_loop.replay(t, v, [(10e-9, 3e-9)], 0.5e-9)


def test_vc_force_is_zero_at_a_buffers_low_level_and_full_at_vdd():
    # the expression is ngspice's; evaluated here with v(hold,vss) replaced by a number
    def gain(v_hold, vdd=0.665):
        expr = bench_loop.force_gain(vdd).replace("v(hold,vss)", repr(v_hold))
        return eval(expr, {"min": min, "max": max})
    assert gain(28e-6) == 0.0          # the kit buffer's low level at ss
    assert gain(0.0) == 0.0
    assert gain(0.3) == 0.0            # below vdd/2
    assert gain(0.665) == 1.0
    assert 0.4 < gain(0.5) < 0.6


# the settling run's behavioural oscillator and dividers

def test_osc_fit_recovers_the_quadratic_through_the_free_running_points():
    vcs = [0.18, 0.195, 0.21]
    fs = [4e9 + 5.9e9 * (v - 0.195) - 3e9 * (v - 0.195) ** 2 for v in vcs]
    f0, k1, k2, vm = bench_loop.osc_fit((vcs, fs))
    assert (f0, k1, k2, vm) == pytest.approx((4e9, 5.9e9, -3e9, 0.195), rel=1e-6)
    with pytest.raises(BenchError):
        bench_loop.osc_fit((vcs, fs[::-1]))


def test_settle_top_swaps_line_and_div8_for_the_oscillator(tmp_path):
    class Corner:
        name, dir = "tt", str(tmp_path)
    path = bench_loop.settle_top(Corner(), (4e9, 5.9e9, 0.0, 0.195))
    text = open(path).read()
    first = [l.split()[0] for l in text.splitlines() if l.strip() and not l.startswith(("*", "+"))]
    assert not {"Xline", "Xdiv8", "Xobuf", "Cw_tap1", "Cw_tap4", "Cw_fbd"} & set(first)
    assert first.count("Xosc") == 1 and "Rclkout" in first and "Xpfd" in first and "Xcp" in first
    assert ".subckt mdll_settle ref band2" in text and ".ends mdll_settle" in text
    assert "f0=4.000000e+09 k1=5.900000e+09" in text


def test_osc_puts_fb_eight_cycles_after_the_injected_edge(tmp_path):
    """The oscillator alone at 4.1 GHz, REF at 500 MHz: after ALIGN every window holds REF's edge,
    fb rises 8 ring cycles after refr's previous edge (and the ring's lag of a few ps behind the
    injection, the same each window), sel closes after both edges and fb falls after sel."""
    deck = f"""* osc alone
.include {bench_loop.OSC}
Vdd vdd 0 0.7
Vss vss 0 0
Vref ref 0 PULSE(0 0.7 0.49n 20p 20p 0.98n 2n)
Vvc vc 0 0.2
Vrst rst_n 0 PWL(0 0 1n 0 1.01n 0.7)
Valign align 0 PWL(0 0 1n 0 1.01n 0.7 5.52n 0.7 5.53n 0)
Vinj inj_en 0 PWL(0 0 5.52n 0 5.53n 0.7)
Xosc ref vc inj_en align rst_n sel selr refr fb div_clk vdd vss osc f0=4.1e9 k1=5e9 k2=0 vm=0.2
Csel sel 0 1f
Cselr selr 0 1f
Crefr refr 0 1f
Cfb fb 0 1f
Cdiv div_clk 0 1f
.control
tran 1p 30n 0 5p uic
wrdata osc.dat v(refr) v(fb) v(sel) v(div_clk)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    import subprocess
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    a = np.loadtxt(tmp_path / "osc.dat")
    t = a[:, 0]
    import common
    refr, fb, sel = (common.crossings(t, a[:, k], 0.35) for k in (1, 3, 5))
    sel_f = common.crossings(t, a[:, 5], 0.35, rising=False)
    fb_f = common.crossings(t, a[:, 3], 0.35, rising=False)
    div = common.crossings(t, a[:, 7], 0.35)
    refr = refr[refr > 6e-9]
    assert len(fb) >= 10 and len(div) >= 10
    lags = []
    for r0, r1 in zip(refr[:-1], refr[1:]):
        f = fb[(fb > r1 - 0.2e-9) & (fb < r1 + 0.2e-9)]
        assert len(f) == 1
        lags.append(f[0] - r0 - 8 / 4.1e9)
        up = sel[(sel > r1 - 0.2e-9) & (sel < r1)]
        down = sel_f[(sel_f > r1) & (sel_f < r1 + 0.2e-9)]
        assert len(up) == 1 and len(down) == 1 and down[0] > f[0]
        # fb outlasts the window, as n5 does: the PFD's arbiters hold their decision until then
        f_down = fb_f[(fb_f > f[0]) & (fb_f < f[0] + 0.3e-9)]
        assert len(f_down) == 1 and f_down[0] > down[0]
    # the first window after ALIGN's release is held by q rather than the window: 0.6 ps apart
    assert 0 < min(lags) and max(lags) < 5e-12 and max(lags[1:]) - min(lags[1:]) < 0.1e-12


def test_top_vc_moves_the_lock_vc_by_the_tops_frequency_error():
    # 20 MHz fast at 5.9 GHz/V: 3.39 mV lower; 20 MHz slow: 3.39 mV higher
    assert bench_loop.top_vc(0.1876, 5.9e9, 4.020e9) == pytest.approx(0.1876 - 3.390e-3, abs=1e-6)
    assert bench_loop.top_vc(0.1876, 5.9e9, 3.980e9) == pytest.approx(0.1876 + 3.390e-3, abs=1e-6)
    assert bench_loop.top_vc(0.2, 5e9, 4.0e9) == pytest.approx(0.2, abs=1e-12)


def test_top_vc_refuses_a_far_frequency_and_garbled_input():
    for vc, kvco, f in ((0.19, 5.9e9, 4.2e9), (0.19, 0.0, 4.02e9), (0.19, 5.9e9, float("nan")),
                        (float("nan"), 5.9e9, 4.02e9), (0.19, -5.9e9, 4.02e9)):
        with pytest.raises(BenchError):
            bench_loop.top_vc(vc, kvco, f)


def test_free_frequency_counts_rising_crossings_after_the_start():
    t = np.linspace(0, 4e-9, 40001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 4.02e9 * t)
    assert bench_loop.free_frequency(t, v, 0.35, 1.5e-9) == pytest.approx(4.02e9, rel=1e-4)
    # a ring that stopped: fewer than three crossings after the start
    assert bench_loop.free_frequency(t, np.where(t < 1e-9, v, 0.0), 0.35, 1.5e-9) is None


def test_cycles_steps_start_at_1_25_ps_at_every_corner():
    for process in ("tt", "ss", "ff", "fs"):
        assert bench_loop.cycles_steps(process)[0] == 1.25e-12
        assert max(bench_loop.cycles_steps(process)) <= 1.25e-12


def test_skew_slope_reads_the_charge_a_second_and_its_halves():
    skews = bench_loop.SWEEP_SKEWS
    q = [3e-18 + 17e-6 * x for x in skews]
    slope, early, late = bench_loop.skew_slope(skews, q)
    assert slope == pytest.approx(17e-6) and early == pytest.approx(17e-6) and late == pytest.approx(17e-6)
    # steeper when fb is late than when fb is first, in either order of the samples
    bent = [17e-6 * x if x < 0 else 20e-6 * x for x in skews]
    for order in (1, -1):
        slope, early, late = bench_loop.skew_slope(skews[::order], bent[::order])
        assert early == pytest.approx(17e-6) and late == pytest.approx(20e-6)
        assert 17e-6 < slope < 20e-6


def test_skew_slope_refuses_garbled_or_backward_charges():
    skews = bench_loop.SWEEP_SKEWS
    with pytest.raises(BenchError):
        bench_loop.skew_slope(skews, [-17e-6 * x for x in skews])
    with pytest.raises(BenchError):
        bench_loop.skew_slope(skews, [float("nan")] * len(skews))
    with pytest.raises(BenchError):
        bench_loop.skew_slope(skews, [1e-18, 2e-18])


def test_read_waves_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("0 1 2\nnot numbers at all\n")
    with pytest.raises(BenchError):
        bench_loop.read_waves(str(path), 2)
    with pytest.raises(BenchError):
        bench_loop.read_waves(str(tmp_path / "none.dat"), 2)
