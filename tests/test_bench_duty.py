# ------------------------------------------------------------------
# test_bench_duty.py: band nearest 4 GHz by bisection
# ------------------------------------------------------------------
import pytest

import bench_duty
import common


class Corner:
    name = "tt"


def with_bands(monkeypatch, ghz):
    """freq stand-in: band b runs at ghz[b] at vc_mid and 10 % faster per 0.05 V above it."""
    runs = []

    def freq(corner, band, vc):
        runs.append((band, vc))
        return ghz[band] * 1e9 * (1 + 2 * (vc - bench_duty.VC_MID))
    monkeypatch.setattr(bench_duty, "freq", freq)
    monkeypatch.setattr(common, "note", lambda text: None)
    return runs


@pytest.mark.parametrize("ghz, band", [
    ([7.0, 6.2, 5.4, 4.7, 4.1, 3.6, 3.2, 2.9], 4),     # 4.1 nearer than 3.6
    ([7.0, 6.2, 5.4, 4.7, 4.3, 3.95, 3.2, 2.9], 5),    # 3.95 nearer than 4.3
    ([9.0, 8.5, 8.0, 7.5, 7.0, 6.5, 6.0, 5.5], 7),     # every band faster
    ([3.9, 3.5, 3.1, 2.8, 2.5, 2.2, 2.0, 1.8], 0),     # every band slower
])
def test_band_nearest_the_target(monkeypatch, ghz, band):
    runs = with_bands(monkeypatch, ghz)
    got, vc = bench_duty.operating_point(Corner())
    assert got == band
    assert len({b for b, v in runs if v == bench_duty.VC_MID}) <= 5
    assert bench_duty.CENTRAL[0] <= vc <= bench_duty.CENTRAL[1]


def test_vc_lands_on_the_target(monkeypatch):
    with_bands(monkeypatch, [7.0, 6.2, 5.4, 4.7, 4.1, 3.6, 3.2, 2.9])
    band, vc = bench_duty.operating_point(Corner())
    assert 4.1 * (1 + 2 * (vc - bench_duty.VC_MID)) == pytest.approx(4.0, rel=1e-9)


def test_a_seed_that_stalls_runs_again_at_1_ps(monkeypatch):
    tried = []

    def ring(corner, tag, band, vc, netlist=None, tstop=None, step=None):
        tried.append(step)
        if len(tried) == 1:
            raise common.BenchError("seed1: doAnalyses: TRAN:  Timestep too small")
        return "wave"
    monkeypatch.setattr(bench_duty, "ring", ring)
    monkeypatch.setattr(common, "mismatch_netlist", lambda corner, seed: "net")
    monkeypatch.setattr(common, "note", lambda text: None)
    assert bench_duty.seed_ring(Corner(), 1, 4, 0.2) == "wave"
    assert tried == [2e-12, 1e-12]

    def broken(corner, tag, band, vc, netlist=None, tstop=None, step=None):
        raise common.BenchError("no waveform file")
    monkeypatch.setattr(bench_duty, "ring", broken)
    with pytest.raises(common.BenchError):
        bench_duty.seed_ring(Corner(), 1, 4, 0.2)
