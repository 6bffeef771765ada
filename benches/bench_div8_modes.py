# ------------------------------------------------------------------
# bench_div8_modes.py: div8's inj_en, ALIGN, selr and reset modes
# ------------------------------------------------------------------
import os

import numpy as np

import common
from bench_div8 import circuit, clock, fbd_of, levels, selr_errors

FBD_CLOSE = 80e-12     # a window left open by the tap closes within this of fbd's rise


# ---- modes at 4.8 GHz: inj_en, ALIGN, selr against a walking REF, the close by fbd ----

def modes(corner):
    t = 1e-9 / 4.8
    v = corner.vdd
    t_rst, t_inj = 3.25 * t, 27.25 * t           # in the clock's high phase
    t_a1, t_a0 = 45.6 * t, 51.75 * t             # align high for about 6 clocks, falls: clock high
    t_b1, t_b0 = 61.6 * t, 64.25 * t             # again, falling while the clock is low
    t_stop = 97.5 * t                            # the ring stops inside the window at 97 T
    tstop = t_stop + 0.6e-9
    clk = clock(t, tstop, stop=t_stop)
    fbd = fbd_of(clk, t, last_rise=t_stop + 0.2 * t)
    # REF walks across the windows: 8.9 T a period, so it is low, high or falling at their openings
    t_ref = 8.9 * t
    ref = []
    k = 0
    while 20 * t + k * t_ref < t_stop - t:
        ref += [(20 * t + k * t_ref, v), (20 * t + (k + 0.5) * t_ref, 0.0)]
        k += 1
    align = [(t_a1, v), (t_a0, 0.0), (t_b1, v), (t_b0, 0.0)]
    body = circuit(corner, levels(clk, v), levels(fbd, v), ref, [(t_rst, v)], [(t_inj, v)], align)
    control = (f"tran 1e-12 {round(tstop * 1e12)}p\n"
               "wrdata wave.txt v(clk) v(sel) v(div_clk) v(fbd) v(selr) v(ref)")
    d, _ = common.run(corner, "div8_modes", body, control, tstop=tstop * 0.999)
    tt, ck, sel, dclk, fbd_w, selr, ref_w = common.read_wrdata(os.path.join(d, "wave.txt"))
    half = v / 2
    cr = common.crossings(tt, ck, half, True)
    cf = common.crossings(tt, ck, half, False)
    sr = common.crossings(tt, sel, half, True)
    sf = common.crossings(tt, sel, half, False)
    dr = common.crossings(tt, dclk, half, True)
    fr = common.crossings(tt, fbd_w, half, True)
    bad = []
    # inj_en low: no window, div_clk every 8 clocks
    if np.any((sr > t_rst) & (sr < t_inj)):
        bad.append("a window opened with inj_en low")
    gaps = [int(np.sum((cr > a) & (cr <= b))) for a, b in zip(dr[:-1], dr[1:]) if b < t_a1]
    if len(gaps) < 2 or any(g != 8 for g in gaps):
        bad.append(f"div_clk before align: clock rises between its rises {gaps}")
    # align: sel high within T/4 and held until the release (the first clock rise after a clock
    # fall that saw align low); the first window then opens at the 8th clock fall after it
    for n, (a1, a0) in enumerate([(t_a1, t_a0), (t_b1, t_b0)]):
        if not np.all(sel[(tt > a1 + t / 4) & (tt < a0)] > half):
            bad.append(f"align {n}: sel did not follow align high")
        f0 = cf[cf > a0][0]
        r0 = cr[cr > f0][0]
        rel = sf[sf > a0]
        if len(rel) == 0 or not (r0 < rel[0] < r0 + t / 4):
            bad.append(f"align {n}: sel not released within T/4 of the first clock rise after a "
                       f"fall with align low")
        else:
            common.note(f"4.8 GHz: align {n} released {1e12 * (rel[0] - r0):.1f} ps after the "
                        f"clock rise")
        f8 = cf[cf > r0][7]
        first = sr[sr > r0]
        if len(first) == 0 or abs(first[0] - f8) > t / 4:
            bad.append(f"align {n}: the first window after the release did not open at the 8th "
                       f"clock fall")
    # every window before the stop closed by the tap (ALIGN's forced windows aside: the release
    # ends those); the one the stop leaves open by fbd
    opens, closes = common.windows(tt, sel, half, t_inj)
    causes = common.close_causes(opens, closes, cr, fr)
    forced = lambda a, b: any(a < a0 and b > a1 for a1, a0 in [(t_a1, t_a0), (t_b1, t_b0)])
    early = [c for a, b, c in zip(opens, closes, causes) if a < t_stop - t and not forced(a, b)]
    if any(c != "tap" for c in early):
        bad.append(f"windows before the stop not closed by the tap: {early}")
    last = [k for k, a in enumerate(opens) if t_stop - t < a < t_stop]
    if len(last) != 1:
        bad.append("no window open when the ring stopped")
    else:
        k = last[0]
        f_close = fr[fr > opens[k]]
        if causes[k] != "fbd" or len(f_close) == 0 or closes[k] - f_close[0] > FBD_CLOSE:
            bad.append(f"stopped ring: window closed by {causes[k]}, "
                       f"{(closes[k] - opens[k]) * 1e9:.3f} ns after it opened")
        else:
            common.note(f"4.8 GHz: ring stopped; fbd rise to sel fall "
                        f"{(closes[k] - f_close[0]) * 1e12:.1f} ps")
        if np.any(sr > closes[k]):
            bad.append("sel rose again with the ring stopped")
    problems, judged = selr_errors(tt, sel, ref_w, selr, half, t_rst)
    common.note(f"4.8 GHz: selr judged in {judged} windows (ALIGN's included)")
    if judged < 6:
        problems.append(f"only {judged} windows judged for selr")
    bad += problems
    for b in bad:
        common.note("modes: " + b)
    return len(bad)


# ---- power-up with rst_n low and no clock (DR22) ----

def power_up(corner):
    """Supply ramp with rst_n low and tap1 still: low for 1 ns, then one rise, high for 1 ns.
    sel and selr must stay below vdd/4 from the end of the ramp. Returns failed checks."""
    v = corner.vdd
    ramp, tstop = 100e-12, 2.2e-9
    body = circuit(corner, [(1.2e-9, v)], [], [], [], [], [], ramp=ramp)
    control = f"tran 1e-12 {tstop:.6g} uic\nwrdata wave.txt v(sel) v(selr) v(clk)"
    d, _ = common.run(corner, "div8_powerup", body, control, tstop=tstop * 0.999)
    tt, sel, selr, ck = common.read_wrdata(os.path.join(d, "wave.txt"))
    m = tt > 2 * ramp
    worst = max(np.max(sel[m]), np.max(selr[m]))
    common.note(f"power-up with rst_n low and no clock: sel and selr at most {worst * 1e3:.1f} mV")
    return 0 if worst < v / 4 else 1


def run(corner):
    res = common.pmap(lambda job: job(corner), [modes, power_up])
    common.emit("mode_errors", sum(res), "{:d}")
