"""ref_stop (DR8): REF stops low in one run and high in another while it is injected; the ring must
keep running and the PFD must flag the missing edge.

The deck is the align bench's (bench_align.py: pfd, vi, rbias, line, div8; the same start, the same
frequency calibration to within 0.3 % of 8 x 500 MHz, computed afresh here). Each run: REF at 500 MHz
from 1.2 ns; ALIGN from 100 ps after REF's 2nd falling edge to 100 ps after its 3rd (the logic's
typical delay: the release then comes with REF's 5th rise), inj_en rising with align's fall, so REF
is injected in every window from its 6th rise on (locked-style running, open loop: vc is a source).
After three injected windows REF stops: low after the falling edge of its 8th pulse, or high after
the rising edge of its 9th. The run goes on 3 REF periods + 1 ns past the
stop (its last edge).

A run stalls when, after the stop, tap1 makes no edge for 2 ns (or none in the last 2 ns of the run),
or when pfd's miss does not rise within 3 REF periods of the stop. stalls = the number of the two runs
that stall. The log gives the longest gap between tap1's edges and when miss rose.
"""
import numpy as np

import bench_align as al
import common

GAP_MAX = 2e-9


def stop_run(corner, band, vc, t_ring, level):
    t0 = 1.2e-9
    T = al.T_REF
    n_pulses = 8 if level == "low" else 9
    edges = [(t0 + i * T, t0 + i * T + T / 2) for i in range(n_pulses)]
    if level == "low":
        t_stop = edges[-1][1]
    else:
        t_stop = edges[-1][0]
        edges[-1] = (edges[-1][0], 1.0)          # stays high past the end of the run
    ref_edges = al.KICKS + edges
    t_a1 = t0 + 1 * T + T / 2 + al.LOGIC_DELAY
    t_a0 = t0 + 2 * T + T / 2 + al.LOGIC_DELAY
    align_pts = al.START_ALIGN + [(t_a1, 0), (t_a1 + al.EDGE, 1), (t_a0, 1), (t_a0 + al.EDGE, 0)]
    inj_pts = [(0.0, 0), (t_a0, 0), (t_a0 + al.EDGE, 1)]
    tstop = t_stop + 3 * T + 1e-9
    t, tap1, miss, sel = al.sim(corner, f"stop_{level}", band, vc, tstop, ref_edges, align_pts,
                                inj_pts, ["tap1", "miss", "sel"])
    half = corner.vdd / 2
    e = np.sort(np.concatenate([common.crossings(t, tap1, half, True),
                                common.crossings(t, tap1, half, False)]))
    e = e[e > t_stop]
    stalled = False
    if len(e) < 2:
        gap = tstop - t_stop
        stalled = True
    else:
        gap = max(np.max(np.diff(e)), e[0] - t_stop, tstop - e[-1])
        stalled = gap > GAP_MAX
    mr = common.crossings(t, miss, half, True)
    mr = mr[(mr > t_stop) & (mr <= t_stop + 3 * T)]
    pre = miss[(t > t_stop - T) & (t < t_stop)]
    common.note(f"REF stopped {level} at {t_stop * 1e9:.3f} ns: longest gap between tap1 edges "
                f"{gap * 1e9:.3f} ns; miss {'rose %.3f ns after the stop' % ((mr[0] - t_stop) * 1e9) if len(mr) else 'did not rise within 3 REF periods'}"
                f"; miss before the stop: {'high' if np.any(pre > half) else 'low'}")
    n_win = len(common.crossings(t, sel, half, True)[common.crossings(t, sel, half, True) > t_stop])
    common.note(f"REF stopped {level}: {n_win} windows opened after the stop")
    return 1 if (stalled or len(mr) == 0) else 0


def run(corner):
    band, vc, f = al.calibrate(corner)
    common.note(f"ring: band {band}, vc {vc:.4f} V, free-running {f / 1e9:.4f} GHz")
    res = common.pmap(lambda lv: stop_run(corner, band, vc, 1 / f, lv), ["low", "high"])
    common.emit("stalls", sum(res), "{:d}")
