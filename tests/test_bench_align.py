# ------------------------------------------------------------------
# test_bench_align.py: band choice, margins and window judging
# ------------------------------------------------------------------
import numpy as np
import pytest

import bench_align
import common

PS = 1e-12
SPANS = {0: (5.0e9, 7.0e9), 1: (4.4e9, 6.2e9), 2: (3.9e9, 5.4e9), 3: (3.4e9, 4.7e9),
         4: (3.0e9, 4.1e9), 5: (2.7e9, 3.6e9), 6: (2.4e9, 3.25e9), 7: (2.2e9, 3.0e9)}


def test_bands_for_fastest_and_slowest():
    assert bench_align.bands_for(SPANS, 4.8e9) == (1, 2)
    assert bench_align.bands_for(SPANS, 3.2e9) == (4, 6)
    with pytest.raises(common.BenchError):
        bench_align.bands_for(SPANS, 8e9)


def probe_of(spans, calls=None):
    def probe(band, i):
        if calls is not None:
            calls.add((band, i))
        return spans[band][i]
    return probe


def test_search_bands_matches_full_table():
    for f in (4.8e9, 3.2e9, 5.5e9, 2.3e9, 3.05e9):
        calls = set()
        assert bench_align.search_bands(probe_of(SPANS, calls), f) == bench_align.bands_for(SPANS, f)
        assert len(calls) <= 10
    with pytest.raises(common.BenchError):
        bench_align.search_bands(probe_of(SPANS), 8e9)
    with pytest.raises(common.BenchError):
        bench_align.search_bands(probe_of(SPANS), 2.0e9)


def test_search_bands_gap_and_garbled():
    gap = {0: (5.0e9, 7.0e9), 1: (3.0e9, 4.5e9)}
    with pytest.raises(common.BenchError):
        bench_align.search_bands(probe_of(gap), 4.8e9, n_bands=2)
    nan = {b: (float("nan"), float("nan")) for b in range(8)}
    with pytest.raises(common.BenchError):
        bench_align.search_bands(probe_of(nan), 4.8e9)


def test_first_true():
    assert bench_align.first_true(lambda k: k >= 5, 0, 7) == 5
    assert bench_align.first_true(lambda k: k >= 0, 0, 7) == 0
    assert bench_align.first_true(lambda k: False, 0, 7) is None


def test_centred_band_largest_margin():
    assert bench_align.centred_band(SPANS, 4.8e9) == 2      # margins 0.091 (band 1), 0.111 (band 2)
    spans = {0: (4.0e9, 5.0e9), 1: (4.5e9, 6.0e9)}
    assert bench_align.centred_band(spans, 4.9e9) == 1
    assert bench_align.centred_band({1: spans[1], 0: spans[0]}, 4.9e9) == 1
    assert bench_align.centred_band(spans, 4.3e9) == 0


def test_edge_margin_nearest_edge_in_periods():
    sel = [100 * PS, 300 * PS]
    other = [130 * PS, 280 * PS, 600 * PS]
    assert bench_align.edge_margin(sel, other, 200 * PS) == pytest.approx(0.1)
    assert bench_align.edge_margin(other, sel, 200 * PS) == pytest.approx(0.1)
    with pytest.raises(common.BenchError):
        bench_align.edge_margin([], other, 200 * PS)


def test_judge_windows_counts_empty_and_double():
    opens, closes = np.array([0, 1000, 2000]) * PS, np.array([120, 1120, 2120]) * PS
    bad, m = bench_align.judge_windows(opens, closes, np.array([60, 2010, 2100]) * PS, 0)
    assert bad == 2 and m == pytest.approx((60 * PS, 60 * PS))
    bad, m = bench_align.judge_windows(opens, closes, np.array([30, 1050, 2060]) * PS, 0)
    assert bad == 0 and m == pytest.approx((30 * PS, 90 * PS))


def test_release_of():
    t = np.arange(0, 1000) * PS
    sel = np.where((t > 100 * PS) & (t < 500 * PS), 0.7, 0.0)
    assert bench_align.release_of(t, sel, 0.35, 200 * PS) == pytest.approx(500 * PS, abs=PS)
    assert bench_align.release_of(t, sel, 0.35, 600 * PS) is None
