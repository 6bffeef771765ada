# ------------------------------------------------------------------
# test_bench_div8.py: windows, close causes, selr and count runs
# ------------------------------------------------------------------
import numpy as np
import pytest

import bench_div8
import common

V = 0.7
PS = 1e-12


def square(t, intervals):
    """A 0/V waveform, high inside each (start, end) interval, with 2 ps edges."""
    v = np.zeros_like(t)
    for a, b in intervals:
        v += V * np.clip((t - a) / (2 * PS) + 0.5, 0, 1) * np.clip((b - t) / (2 * PS) + 0.5, 0, 1)
    return v


T = np.arange(0, 3000) * PS


def test_windows_pairs_opens_and_closes():
    sel = square(T, [(100 * PS, 400 * PS), (1100 * PS, 1400 * PS), (2900 * PS, 4000 * PS)])
    opens, closes = common.windows(T, sel, V / 2)
    # the last window does not close in the record: left out
    assert np.allclose(opens, [100 * PS, 1100 * PS], atol=0.5 * PS)
    assert np.allclose(closes, [400 * PS, 1400 * PS], atol=0.5 * PS)
    o2, _ = common.windows(T, sel, V / 2, t_from=500 * PS)
    assert np.allclose(o2, [1100 * PS], atol=0.5 * PS)


def test_close_causes_tap_fbd_none_in_both_orders():
    opens, closes = [0.0, 1000 * PS, 2000 * PS], [300 * PS, 1600 * PS, 2300 * PS]
    taps = [290 * PS, 1700 * PS]               # window 0: tap; window 1: the tap comes too late
    fbds = [400 * PS, 1540 * PS]               # window 1: fbd; window 0: fbd after the close
    assert common.close_causes(opens, closes, taps, fbds) == ["tap", "fbd", "none"]
    # both inside: the first one closed it, whichever it is
    assert common.close_causes([0.0], [500 * PS], [200 * PS], [300 * PS]) == ["tap"]
    assert common.close_causes([0.0], [500 * PS], [300 * PS], [200 * PS]) == ["fbd"]


def test_close_causes_rejects_garbled_windows():
    with pytest.raises(common.BenchError):
        common.close_causes([0.0, 1.0], [0.5], [], [])
    with pytest.raises(common.BenchError):
        common.close_causes([1e-9], [0.5e-9], [], [])


def selr_case(ref_iv, selr_iv, sel_iv=((500 * PS, 1000 * PS),)):
    return bench_div8.selr_errors(T, square(T, sel_iv), square(T, ref_iv), square(T, selr_iv), V / 2)


def test_selr_right_when_ref_low_at_the_opening():
    problems, judged = selr_case([(750 * PS, 1800 * PS)], [(510 * PS, 1010 * PS)])
    assert problems == [] and judged == 1


def test_selr_follows_refs_first_low_phase():
    # REF high at the opening, falls at 650 ps: selr rises just after it
    problems, _ = selr_case([(0, 650 * PS)], [(660 * PS, 1010 * PS)])
    assert problems == []
    # rising with sel instead, as if REF's level were ignored: wrong
    problems, _ = selr_case([(0, 650 * PS)], [(510 * PS, 1010 * PS)])
    assert len(problems) == 1
    # after REF's fall inside a window the limit is the longer one: 60 ps passes, 150 ps fails
    assert selr_case([(0, 650 * PS)], [(710 * PS, 1010 * PS)])[0] == []
    assert len(selr_case([(0, 650 * PS)], [(800 * PS, 1010 * PS)])[0]) == 1


def test_selr_must_stay_low_when_ref_is_held_high():
    assert selr_case([(0, 2500 * PS)], [])[0] == []
    assert len(selr_case([(0, 2500 * PS)], [(510 * PS, 1010 * PS)])[0]) == 1


def test_selr_late_or_stuck_or_stray_fails():
    assert len(selr_case([(750 * PS, 1800 * PS)], [(560 * PS, 1010 * PS)])[0]) == 1   # 60 ps late
    assert len(selr_case([(750 * PS, 1800 * PS)], [(510 * PS, 1200 * PS)])[0]) == 1   # falls late
    assert len(selr_case([(750 * PS, 1800 * PS)], [(510 * PS, 1010 * PS),
                                                    (2000 * PS, 2100 * PS)])[0]) == 1  # stray


def test_selr_edge_at_the_opening_is_not_judged():
    problems, judged = selr_case([(0, 505 * PS)], [])
    assert judged == 0 and problems == []


def test_selr_garbled_input_fails():
    with pytest.raises(common.BenchError):
        bench_div8.selr_errors(T, T[:-1], T, T, V / 2)


def test_clock_and_fbd_events():
    ev = bench_div8.clock(100 * PS, 500 * PS, stop=320 * PS)
    assert ev == [(50 * PS, 1), (100 * PS, 0), (150 * PS, 1), (200 * PS, 0), (250 * PS, 1),
                  (300 * PS, 0)]
    fb = bench_div8.fbd_of(ev, 100 * PS, last_rise=370 * PS)
    assert fb[0] == pytest.approx((70 * PS, 1)) and fb[-1] == (370 * PS, 1)


def test_pwl_events_rejects_overlapping_edges():
    assert common.pwl_events([], 0.0, 10 * PS) == "DC 0.0"
    with pytest.raises(common.BenchError):
        common.pwl_events([(10 * PS, V), (15 * PS, 0.0)], 0.0, 10 * PS)


def fake_runs(monkeypatch, errors):
    """common.run replaced: raises the given errors in turn, then succeeds; returns the controls."""
    controls = []

    def run(corner, tag, body, control, tstop=None):
        controls.append(control)
        if len(controls) <= len(errors):
            raise common.BenchError(errors[len(controls) - 1])
        return tag, ""
    monkeypatch.setattr(common, "run", run)
    monkeypatch.setattr(common, "note", lambda text: None)
    return controls


STALL = "div8_1.5ghz: ngspice failed: Timestep too small; time = 2.17727e-09"


def test_count_run_steps_and_retry_on_a_stall(monkeypatch):
    controls = fake_runs(monkeypatch, [])
    assert bench_div8.count_run(None, "c", "", 1e-9 / 8, 8e-9) == "c"
    assert controls[0].startswith("tran 2.5e-12 8000p uic")           # T/50 at 8 GHz
    controls = fake_runs(monkeypatch, [])
    bench_div8.count_run(None, "c", "", 1e-9 / 1.5, 40e-9)
    assert controls[0].startswith("tran 2.5e-12 40000p uic")          # capped at 1.5 GHz
    controls = fake_runs(monkeypatch, [STALL])
    assert bench_div8.count_run(None, "c", "", 1e-9 / 8, 8e-9) == "c_try1"
    assert controls[1].startswith("tran 6.25e-13 8000p uic")          # the former T/200


def test_count_run_other_failures_and_the_last_stall_stand(monkeypatch):
    controls = fake_runs(monkeypatch, ["ngspice failed: no convergence in op"])
    with pytest.raises(common.BenchError):
        bench_div8.count_run(None, "c", "", 1e-9 / 1.5, 40e-9)
    assert len(controls) == 1
    fake_runs(monkeypatch, [STALL] * len(bench_div8.COUNT_STEPS))
    with pytest.raises(common.BenchError):
        bench_div8.count_run(None, "c", "", 1e-9 / 1.5, 40e-9)
