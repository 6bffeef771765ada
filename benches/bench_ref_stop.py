# ------------------------------------------------------------------
# bench_ref_stop.py: REF stopped low and high with the loop closed
# ------------------------------------------------------------------
# The align bench's deck (bench_align.py) with the pump, the filter and obuf into its pad, at
# 3.2 GHz in the band the band search would pick (4.8 GHz gave the same windows, misses and flags
# with smaller vc steps, so it is not run). Each run: ALIGN, then the loop closed (hold released)
# for the window before the stop, then REF stops low (after a falling edge) or high (after a
# rising edge: the next window opens with REF high). After two missed windows the logic raises
# hold and drops inj_en; the bench does the same at a fixed time (a stimulus standing for the
# logic) and runs on a little.
#
# The band search runs on the align bench's free-running decks (bench_align.free_lines: the PFD's
# input load in place of the PFD, KLU). They take less than half of this deck's time a nanosecond
# and gave the same frequencies to the printed 1 MHz at every point that both benches ran in the
# clean-clone CI run of 04:27 on 2026-12-25. The tuning to 3.2 GHz runs on this bench's own deck.
#
# A run fails when miss is high after a window before the stop, is not high after each of the two
# missed windows, a window before the stop is not closed by the tap or a missed one not by fbd,
# or the ring stalls (no tap1 edge for 2 ring periods). Runts on n0 (the mux output) and CLKOUT
# are counted from the release on. vc is reported over each missed window and from the stop to
# hold.
import numpy as np

import bench_align as al
import common

FREQS_GHZ = [3.2]
GAIN = 32
LOGIC_DELAY = 20e-12        # align's fall after REF's fall
SETTLE = 0.2e-9             # run on after hold rises
# With the pump in, a 1 ps maximum step stalled ("timestep too small") at fixed times in three of
# the four runs at tt, with trap, gear and klu alike, while 0.8, 1.5 and 2 ps passed the same
# point. A run that stalls is run again with the next step; the last one's failure stands.
STEPS = [2e-12, 1.5e-12, 0.8e-12]
# At tt and ss the runs start at 3 ps, which took 31 % less CPU than 2 ps (REF stopped low, tt)
# and moved vc_miss_mv by +0.04 / -0.00 mV and vc_hold_mv by -0.21 / -0.28 mV at tt / ss (runs of
# 13:26 and 13:33 on 2026-12-25 against the clean-clone CI run of 10:18). At ff 3 ps stalled on
# vi's node y 3.3 ns into the run, so ff starts at 2 ps.
CORNER_STEPS = {"tt": [3e-12] + STEPS, "ss": [3e-12] + STEPS}


def runts(t, v, vdd, min_width):
    """Times of runts in a logic waveform: an excursion past 25 % of the swing from a settled
    level that returns without reaching 75 %, or a full pulse (between vdd/2 crossings of settled
    transitions) narrower than min_width."""
    if len(t) != len(v) or len(t) < 2:
        raise common.BenchError("runts: waveform of unequal length or empty")
    lo, hi = 0.25 * vdd, 0.75 * vdd
    state = "low" if v[0] < lo else "high" if v[0] > hi else None
    out, trans, start = [], [], None
    for i in range(1, len(v)):
        x = v[i]
        if state is None:
            state = "low" if x < lo else "high" if x > hi else None
            continue
        if state == "low":
            if start is None and x > lo:
                start = t[i]
            elif start is not None and x < lo:
                out.append(start)
                start = None
            elif x > hi:
                trans.append(i)
                state, start = "high", None
        else:
            if start is None and x < hi:
                start = t[i]
            elif start is not None and x > hi:
                out.append(start)
                start = None
            elif x < lo:
                trans.append(i)
                state, start = "low", None
    mids = []
    for i in trans:
        j = i
        rising = v[i] > v[i - 1]
        while j > 0 and ((v[j] > vdd / 2) == rising):
            j -= 1
        mids.append(t[j] + (vdd / 2 - v[j]) / (v[j + 1] - v[j]) * (t[j + 1] - t[j]))
    for a, b in zip(mids[:-1], mids[1:]):
        if b - a < min_width:
            out.append(a)
    return sorted(out)


def vc_over(t, vc, a, b):
    """vc's change from time a to time b, in mV."""
    if not (t[0] <= a < b <= t[-1]):
        raise common.BenchError(f"vc_over: {a:.4g} to {b:.4g} s outside the record")
    return (np.interp(b, t, vc) - np.interp(a, t, vc)) * 1e3


def level_at(t, v, at, vdd):
    return 1 if np.interp(at, t, v) > vdd / 2 else 0


def stop_run(corner, f_ghz, band, vc0, f_ring, level):
    t_ring, t_ref = 1 / f_ring, al.N / f_ring
    t0 = al.T_REF0
    # align from REF's first fall to its third (+20 ps): the release comes with REF's rise 3
    t_a1, t_a0 = t0 + 0.5 * t_ref + LOGIC_DELAY, t0 + 2.5 * t_ref + LOGIC_DELAY
    t_close = t0 + 3.5 * t_ref                      # hold falls: the loop closes
    pulses = [(t0 + i * t_ref, t0 + (i + 0.5) * t_ref) for i in range(4)]
    if level == "low":                              # window 4 sees REF, 5 and 6 miss
        pulses.append((t0 + 4 * t_ref, t0 + 4.5 * t_ref))
        t_stop = pulses[-1][1]
    else:                                           # window 4 sees REF's last rise, 5 and 6 miss
        pulses.append((t0 + 4 * t_ref, None))
        t_stop = pulses[-1][0]
    first_missed = 5
    # two ring periods after the second missed window's REF time, past fbd's close
    t_hold = t0 + (first_missed + 1) * t_ref + 2 * t_ring
    tstop = t_hold + SETTLE
    align_pts = al.START_ALIGN + [(t_a1, 0), (t_a1 + al.EDGE, 1), (t_a0, 1), (t_a0 + al.EDGE, 0)]
    inj_pts = [(0.0, 0), (t_a0, 0), (t_a0 + al.EDGE, 1), (t_hold, 1), (t_hold + al.EDGE, 0)]
    hold = [(0.0, 1), (t_close, 1), (t_close + al.EDGE, 0), (t_hold, 0), (t_hold + al.EDGE, 1)]
    tag = f"stop_{f_ghz:g}ghz_{level}"
    sig = ["sel", "tap1", "fbd", "miss", "vc", "xline.n0", "clkout"]
    steps = CORNER_STEPS.get(corner.name, STEPS)
    for k, step in enumerate(steps):
        try:
            t, sel, tap1, fbd, miss, vc, n0, clkout = al.sim(
                corner, f"{tag}_s{step * 1e13:.0f}", band, vc0, tstop, al.KICKS + pulses,
                align_pts, inj_pts, sig, pump=dict(gain=GAIN, hold=hold), step=step)
            break
        except common.BenchError as e:
            if k == len(steps) - 1 or "timestep too small" not in str(e).lower():
                raise
            common.note(f"{tag}: stalled at a {step * 1e12:g} ps step ({str(e)[-120:]}), next step")
    h = corner.vdd / 2
    rel = al.release_of(t, sel, h, t_a0)
    if rel is None:
        raise common.BenchError(f"{tag}: sel never released after align fell")
    opens, closes = common.windows(t, sel, h, rel)
    causes = common.close_causes(opens, closes, common.crossings(t, tap1, h, True),
                                 common.crossings(t, fbd, h, True))
    before = [k for k in range(len(opens)) if closes[k] < t_stop + t_ring]
    after = [k for k in range(len(opens)) if opens[k] > t_stop + t_ring and opens[k] < t_hold]
    problems = []
    if len(before) < 1:
        problems.append(f"{len(before)} windows before the stop")
    if len(after) < 2:
        problems.append(f"{len(after)} missed windows before hold")
    for k in before:
        if level_at(t, miss, closes[k] + t_ring / 4, corner.vdd):
            problems.append(f"miss high after the window at {opens[k] * 1e9:.3f} ns, before the stop")
        if causes[k] != "tap":
            problems.append(f"window at {opens[k] * 1e9:.3f} ns before the stop closed by {causes[k]}")
    d_vc = []
    for k in after[:2]:
        if not level_at(t, miss, closes[k] + t_ring / 4, corner.vdd):
            problems.append(f"miss low after the missed window at {opens[k] * 1e9:.3f} ns")
        if causes[k] != "fbd":
            problems.append(f"missed window at {opens[k] * 1e9:.3f} ns closed by {causes[k]}")
        d_vc.append(vc_over(t, vc, opens[k], closes[k] + t_ring / 4))
    e = np.sort(np.concatenate([common.crossings(t, tap1, h, True),
                                common.crossings(t, tap1, h, False)]))
    e = e[e > t_stop]
    gap = max(np.max(np.diff(e)), e[0] - t_stop, tstop - e[-1]) if len(e) > 1 else tstop - t_stop
    if gap > 2 * t_ring:
        problems.append(f"the ring stalled: {gap * 1e12:.0f} ps without a tap1 edge")
    m = t > rel
    bad = (runts(t[m], n0[m], corner.vdd, t_ring / 4)
           + runts(t[m], clkout[m], corner.vdd, t_ring / 4))
    hold_mv = vc_over(t, vc, t_stop, t_hold)
    common.note(f"{tag}: band {band}, windows closed by {causes}; vc over the missed windows "
                f"{[round(x, 2) for x in d_vc]} mV, from the stop to hold {hold_mv:+.2f} mV; "
                f"longest tap1 gap after the stop {gap * 1e12:.0f} ps; runts at "
                f"{[round(x * 1e9, 3) for x in bad]} ns")
    for p in problems:
        common.note(f"{tag}: {p}")
    return dict(failed=1 if problems else 0, runts=len(bad),
                vc_miss=max((abs(x) for x in d_vc), default=float("nan")), vc_hold=abs(hold_mv))


def run(corner):
    probe = al.FreeProbe(corner)
    picks = {}
    for f in FREQS_GHZ:
        fast, slow = al.search_bands(probe, f * 1e9)
        picks[f] = al.centred_band({b: probe.span(b) for b in range(fast, slow + 1)}, f * 1e9)
        common.note(f"{f:g} GHz: bands {fast} to {slow} hold it, band {picks[f]} picked")
    tuned = common.pmap(lambda f: al.tune(corner, picks[f], f * 1e9, probe.span(picks[f])),
                        FREQS_GHZ)
    jobs = [(f, lv) for f in FREQS_GHZ for lv in ("low", "high")]

    def one(job):
        f, lv = job
        vc0, f_ring = tuned[FREQS_GHZ.index(f)]
        return stop_run(corner, f, picks[f], vc0, f_ring, lv)

    res = common.pmap(one, jobs)
    common.emit("failed_runs", sum(r["failed"] for r in res), "{:d}")
    common.emit("runts", sum(r["runts"] for r in res), "{:d}")
    # a run without its two missed windows leaves nan here, and emit refuses it
    common.emit("vc_miss_mv", float(np.max([r["vc_miss"] for r in res])))
    common.emit("vc_hold_mv", float(np.max([r["vc_hold"] for r in res])))
