# ----------------------------------------------------------------------
# test_bench_tuning.py: band spans, coverage, overlap, gain, top loads
# ----------------------------------------------------------------------
import numpy as np
import pytest

import bench_tuning as bt
import common

CENTRAL_VC = [vc for vc in bt.VC if bt.CENTRAL[0] - 1e-9 <= vc <= bt.CENTRAL[1] + 1e-9]


def linear_table(f0=None, slope=None):
    """Band b runs f0[b] + slope[b] * (vc - 0.1) GHz over every swept vc."""
    f0 = f0 or [6.0 - 0.5 * b for b in bt.BANDS]
    slope = slope or [4.0] * len(bt.BANDS)
    return {(b, vc): f0[b] + slope[b] * (vc - 0.1) for b in bt.BANDS for vc in bt.VC}


# spans and coverage

def test_spans_use_the_central_range_only():
    sp = bt.spans(linear_table())
    assert sp[0] == pytest.approx((6.0 + 4 * 0.025, 6.0 + 4 * 0.225))
    assert sp[7] == pytest.approx((2.5 + 0.1, 2.5 + 0.9))


def test_spans_fail_on_a_missing_band():
    table = {k: v for k, v in linear_table().items() if k[0] != 3}
    with pytest.raises(common.BenchError):
        bt.spans(table)


def test_coverage_of_a_gap_free_set():
    sp = {0: (5.0, 7.0), 1: (4.5, 6.0), 2: (3.0, 4.8)}
    assert bt.coverage(sp) == pytest.approx((3.0, 7.0))


def test_coverage_stops_at_a_hole():
    sp = {0: (5.0, 7.0), 1: (3.0, 4.5)}
    assert bt.coverage(sp) == pytest.approx((3.0, 4.5))
    assert bt.coverage({0: (5.0, 7.0)}) is None


# overlap

def test_overlap_known_answer_and_worst_pair():
    sp = {b: (10.0 - b, 11.5 - b) for b in bt.BANDS}          # each pair shares 0.5 of 1.5
    assert bt.overlap_min(sp) == pytest.approx(100 / 3)
    sp[4] = (6.3, 7.5)                                        # 3/4 shares 0.5 of 1.2, 4/5 0.2
    assert bt.overlap_min(sp) == pytest.approx(100 * 0.2 / 1.2)
    sp = {b: (10.0 - b, 11.5 - b) for b in bt.BANDS}
    sp[3] = (7.3, 8.4)                                        # 2/3 shares 0.4 of 1.1, 3/4 0.2
    assert bt.overlap_min(sp) == pytest.approx(100 * 0.2 / 1.1)


def test_overlap_of_disjoint_bands_is_zero():
    sp = {b: (10.0 - 2 * b, 11.0 - 2 * b) for b in bt.BANDS}
    assert bt.overlap_min(sp) == 0.0


def test_overlap_of_a_band_with_no_span_fails():
    sp = {b: (10.0 - b, 11.5 - b) for b in bt.BANDS}
    sp[2] = (8.0, 8.0)
    with pytest.raises(common.BenchError):
        bt.overlap_min(sp)


# gain

def test_gain_dev_of_straight_bands_is_zero():
    assert bt.gain_dev(linear_table()) == pytest.approx(0.0, abs=1e-9)


def test_gain_dev_known_bend_in_either_band():
    for band in (0, 6):
        table = linear_table()
        # one step of band `band` raised by half a step: slopes 6 and 2 around a mean of 4
        vc = CENTRAL_VC[3]
        table[(band, vc)] += 0.5 * 4.0 * 0.025
        assert bt.gain_dev(table) == pytest.approx(50.0)


def test_gain_not_positive_fails():
    table = linear_table(slope=[4.0] * 7 + [-4.0])
    with pytest.raises(common.BenchError):
        bt.gain_dev(table)
    table = linear_table()
    table[(2, CENTRAL_VC[4])] = table[(2, CENTRAL_VC[3])]
    with pytest.raises(common.BenchError):
        bt.gain_dev(table)


# top loads read from a netlist

NETLIST = """* two cells
.subckt blk a b vdd vss
Np1 x a vdd vdd pmos_lvt l=21n nfin=12 ; a comment
Nn1 x a m vss nmos_lvt l=21n nfin=12
Nn2 m b vss vss nmos_lvt l=21n nfin=3
Np3 y a vdd vdd pmos_lvt l=42n nfin=2
.ends
.subckt other a vdd vss
Nn9 z a vss vss nmos_lvt l=21n nfin=99
.ends
"""


def test_gate_devices_of_a_port(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    devs = common.gate_devices(str(path), "blk", "a")
    assert sorted(devs) == [("n", "21n", 12.0), ("p", "21n", 12.0), ("p", "42n", 2.0)]
    assert common.gate_devices(str(path), "blk", "b") == [("n", "21n", 3.0)]


def test_gate_load_sums_fins_by_kind_and_length():
    text = common.gate_load("ld", [("p", "21n", 12), ("n", "21n", 12), ("p", "21n", 6), ("p", "42n", 2)])
    assert "nmos_lvt l=21n nfin=12" in text
    assert "pmos_lvt l=21n nfin=18" in text
    assert "pmos_lvt l=42n nfin=2" in text
    assert text.startswith(".subckt ld a vdd vss") and text.endswith(".ends")


def test_gate_devices_fail_on_a_missing_port_or_cell(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    with pytest.raises(common.BenchError):
        common.gate_devices(str(path), "blk", "fbd")
    with pytest.raises(common.BenchError):
        common.gate_devices(str(path), "nocell", "a")
    path.write_text(NETLIST.replace(".ends\n.subckt other", ".subckt other"))
    with pytest.raises(common.BenchError):
        common.gate_devices(str(path), "other", "zz")


# a failed first time point is repeated once with a lower shunt

def test_run_line_repeats_a_failed_first_time_point(monkeypatch):
    calls = []

    def fake_run(corner, tag, body, control, tstop=None, netlist=None):
        calls.append(body)
        if len(calls) == 1:
            raise common.BenchError("Timestep too small; initial timepoint: trouble with node x")
        return "dir", "log"

    monkeypatch.setattr(common, "run", fake_run)
    assert bt.run_line(None, "t", ".options rshunt=1e12", "tran", 1e-9) == ("dir", "log")
    assert len(calls) == 2 and "rshunt=1e11" in calls[1]


def test_run_line_raises_other_failures_and_a_second_failure(monkeypatch):
    def fails(message):
        def fake_run(corner, tag, body, control, tstop=None, netlist=None):
            raise common.BenchError(message)
        return fake_run

    monkeypatch.setattr(common, "run", fails("no convergence in the middle of the run"))
    with pytest.raises(common.BenchError):
        bt.run_line(None, "t", ".options rshunt=1e12", "tran", 1e-9)
    monkeypatch.setattr(common, "run", fails("Timestep too small; initial timepoint"))
    with pytest.raises(common.BenchError):
        bt.run_line(None, "t", ".options rshunt=1e12", "tran", 1e-9)


def test_ring_freq_reads_only_the_first_periods(monkeypatch):
    # fb's rising edges 200 ps apart for five periods after the skipped one, then 300 ps apart
    edges = [bt.T_START + 150e-12 + k * 200e-12 for k in range(6)]
    edges += [edges[-1] + k * 300e-12 for k in range(1, 4)]
    t = np.arange(0, edges[-1] + 200e-12, 1e-12)
    fb = np.zeros_like(t)
    for e in edges:
        fb[(t >= e) & (t < e + 100e-12)] = 0.7

    class Corner:
        vdd = 0.7
    monkeypatch.setattr(bt, "run_line", lambda corner, tag, body, control, tstop: ("d", ""))
    monkeypatch.setattr(bt.common, "read_wrdata", lambda path: [t, fb])
    f, _, _ = bt.ring_freq(Corner(), "x", "", 5.0, periods=bt.N_PERIODS)
    assert f == pytest.approx(5e9, rel=5e-3)
    f_all, _, _ = bt.ring_freq(Corner(), "x", "", 5.0)
    assert f_all < 4.5e9


# steps

def test_band_steps_scale_with_the_period_and_fall_back_to_1ps():
    assert bt.band_steps(0) == (bt.STEP,)
    assert bt.band_steps(7) == pytest.approx((2.4e-12, bt.STEP))
    firsts = [bt.band_steps(b)[0] for b in bt.BANDS]
    assert all(b > a for a, b in zip(firsts, firsts[1:]))


def test_run_stepped_repeats_a_stall_at_the_next_step(monkeypatch):
    calls = []

    def fake_run_line(corner, tag, body, control, tstop):
        calls.append((tag, control))
        if len(calls) == 1:
            raise common.BenchError("x: ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return "d", ""
    monkeypatch.setattr(bt, "run_line", fake_run_line)
    assert bt.run_stepped(None, "p", "", lambda s: f"tran {s:.3g}", 1e-9, (2e-12, 1e-12)) == ("d", "")
    assert calls == [("p", "tran 2e-12"), ("p_s10", "tran 1e-12")]


def test_run_stepped_raises_other_failures_and_the_last_stall(monkeypatch):
    def fails(message):
        def fake_run_line(corner, tag, body, control, tstop):
            raise common.BenchError(message)
        return fake_run_line

    monkeypatch.setattr(bt, "run_line", fails("no convergence"))
    with pytest.raises(common.BenchError):
        bt.run_stepped(None, "p", "", lambda s: "tran", 1e-9, (2e-12, 1e-12))
    monkeypatch.setattr(bt, "run_line", fails("timestep too small"))
    with pytest.raises(common.BenchError):
        bt.run_stepped(None, "p", "", lambda s: "tran", 1e-9, (2e-12, 1e-12))


def test_band_sweep_takes_steps_from_the_run_before(monkeypatch):
    seen = []

    def fake_ring_freq(corner, tag, body, f_est, periods=None, steps=None):
        seen.append((tag, steps))
        return 4e9 + len(seen) * 1e8, "d", None
    monkeypatch.setattr(bt, "ring_freq", fake_ring_freq)
    monkeypatch.setattr(bt, "line_body", lambda *a, **k: "")
    monkeypatch.setattr(bt, "ic_lines", lambda *a, **k: "")
    ics = {0.3: None, 0.325: None}
    corner = type("Corner", (), {"name": "tt"})()
    out = bt.band_sweep((corner, 2, ics), [0.3, 0.325], 3, lambda f: (1e-12,) if f is None else (f * 1e-21,))
    assert [s for _, s in seen] == [(1e-12,), (pytest.approx(4.1e-12),)]
    assert [t for t, _ in seen] == ["b2_vc0.325", "b2_vc0.300"]
    assert out == [(2, 0.3, pytest.approx(4.2)), (2, 0.325, pytest.approx(4.1))]
