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


def test_for_point_renames_nets_and_instances():
    ic = (".ic v(xvi.y)=0.12 v(iline)=0.38 v(vbp)=0.41 v(icp_ref)=0.3\n"
          ".ic v(xline.n1)={vdd} v(sel)={vdd} v(selr)=0 v(ref)=0 v(fbd)={vdd}")
    out = bench_align.for_point(ic, 3)
    assert "v(xvi_3.y)=0.12" in out and "v(iline_3)=0.38" in out and "v(vbp_3)=0.41" in out
    assert "v(icp_ref)=0.3" in out and "v(xline_3.n1)={vdd}" in out and "v(fbd_3)={vdd}" in out
    assert "sel" not in out and "v(ref)" not in out


def test_input_load_keeps_port_capacitor(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt blk a b vdd vss\nNp1 y a vdd vdd pmos_lvt l=21n nfin=3\n"
                    "Nn1 y a vss vss nmos_lvt l=21n nfin=2\nCw_a a vss {cwire*cscale}\n"
                    "Cw_y y vss {cwire*cscale}\n.ends\n")

    class Corner:
        netlist = str(cell)

    text = bench_align.input_load(Corner(), "blk", "a", "load_blk_a")
    assert "nfin=3" in text and "nfin=2" in text
    assert "CCw_a a vss {cwire*cscale}" in text and "Cw_y" not in text
    assert text.rstrip().endswith(".ends")


def fake_free(spans, calls):
    """free_freqs of rings whose frequency is linear in vc between their span's ends."""
    lo, hi = bench_align.VC_SPAN

    def free(corner, points, f_low):
        calls.append(list(points))
        return [spans[b][0] + (spans[b][1] - spans[b][0]) * (vc - lo) / (hi - lo)
                for b, vc in points]
    return free


def test_free_probe_sizes_slow_end_longer(monkeypatch):
    calls = []
    monkeypatch.setattr(bench_align, "free_freqs", fake_free(SPANS, calls))
    probe = bench_align.FreeProbe(None)
    assert bench_align.search_bands(probe, 3.2e9) == bench_align.bands_for(SPANS, 3.2e9)
    assert probe.span(5) == SPANS[5]
    assert len(calls) == len({tuple(c) for c in calls})          # each point once


def test_free_probe_sized_by_the_probes_that_bound_it(monkeypatch):
    sizes = []

    def free(corner, points, f_low):
        sizes.append(f_low)
        band, vc = points[0]
        return [SPANS[band][0 if vc == bench_align.VC_SPAN[0] else 1]]
    monkeypatch.setattr(bench_align, "free_freqs", free)
    monkeypatch.setattr(common, "note", lambda text: None)
    probe = bench_align.FreeProbe(None)
    low = 0.9 * min(bench_align.FREQS_GHZ) * 1e9
    for band, i in [(3, 0), (2, 0), (4, 0), (3, 1), (5, 1)]:
        probe(band, i)
    # (2, 0) and (3, 1) run no faster than (3, 0); nothing bounds (4, 0) or (5, 1)
    assert sizes == pytest.approx([low / 1.6, SPANS[3][0], low / 1.6, SPANS[3][0], low])


def test_tune_all_secant_to_tolerance(monkeypatch):
    calls = []
    monkeypatch.setattr(bench_align, "free_freqs", fake_free(SPANS, calls))
    targets = [(5, 3.2e9), (2, 4.8e9)]
    res = bench_align.tune_all(None, targets, SPANS)
    assert len(calls) == 1 and len(calls[0]) == 2            # linear rings: one round
    for (band, f), (vc, f_got) in zip(targets, res):
        assert abs(f_got / f - 1) < bench_align.TOL
    flat = {5: (3.0e9, 3.0e9)}
    with pytest.raises(common.BenchError):
        bench_align.tune_all(None, [(5, 3.2e9)], flat)


def test_free_freqs_reruns_short_runs_longer(monkeypatch):
    stops = []

    def lines(corner, tag, points, tstop):
        stops.append(tstop)
        return [None if len(stops) == 1 else 2.5e9]
    monkeypatch.setattr(bench_align, "free_lines", lines)
    assert bench_align.free_freqs(None, [(7, 0.125)], 3e9) == [2.5e9]
    assert stops[1] > stops[0]
    monkeypatch.setattr(bench_align, "free_lines", lambda corner, tag, points, tstop: [None])
    with pytest.raises(common.BenchError):
        bench_align.free_freqs(None, [(7, 0.125)], 3e9)


def test_stepped_moves_on_only_after_a_stall():
    tried = []

    def attempt(tag, step):
        tried.append((tag, step))
        if len(tried) == 1:
            raise common.BenchError(f"{tag}: doAnalyses: TRAN:  Timestep too small; time = 1e-9")
        return step
    assert bench_align.stepped("run", attempt) == bench_align.ALIGN_STEPS[1]
    assert tried[0] == ("run", bench_align.ALIGN_STEPS[0]) and tried[1][0] != "run"

    def crash(tag, step):
        raise common.BenchError("no waveform file")
    with pytest.raises(common.BenchError):
        bench_align.stepped("run", crash)
