# ------------------------------------------------------------------
# test_bench_arbiter.py: fine sweep from the coarse window edge
# ------------------------------------------------------------------
import pytest

import bench_arbiter
import common

PS = bench_arbiter.PS


def fake_sweep(edge, runs):
    """sweep_run stand-in: inwin high while |skew| is below edge; records the skews run."""
    def sweep(corner, tag, skews):
        runs.append(list(skews))
        return [1 if abs(s) < edge else 0 for s in skews], [0] * len(skews)
    return sweep


@pytest.mark.parametrize("sign", [1, -1])
def test_fine_sweep_finds_the_edge_and_runs_only_the_inner_skews(monkeypatch, sign):
    runs = []
    monkeypatch.setattr(bench_arbiter, "sweep_run", fake_sweep(9.3 * PS, runs))
    coarse = [sign * s for s in bench_arbiter.COARSE]
    states = [1 if abs(s) < 9.3 * PS else 0 for s in coarse]
    w = bench_arbiter.fine_sweep(None, "f", coarse, states)
    assert w == pytest.approx(sign * 9.375 * PS)
    assert len(runs[0]) == bench_arbiter.FINE_STEPS - 2
    assert runs[0][0] == pytest.approx(sign * 8.25 * PS) and runs[0][-1] == pytest.approx(sign * 9.75 * PS)


def test_fine_sweep_refuses_an_edge_outside_the_coarse_sweep(monkeypatch):
    monkeypatch.setattr(bench_arbiter, "sweep_run", fake_sweep(20 * PS, []))
    with pytest.raises(common.BenchError):
        bench_arbiter.fine_sweep(None, "f", bench_arbiter.COARSE, [1] * len(bench_arbiter.COARSE))


def test_fine_sweep_refuses_a_state_that_changes_back(monkeypatch):
    monkeypatch.setattr(bench_arbiter, "sweep_run", lambda c, t, s: ([1, 0, 1, 0, 0, 0, 0], [0] * 7))
    states = [1, 1, 1, 1, 0, 0, 0]
    with pytest.raises(common.BenchError):
        bench_arbiter.fine_sweep(None, "f", bench_arbiter.COARSE, states)
