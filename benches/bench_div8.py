"""div8 block bench: the select counter on an ideal tap clock at 1.5, 3.2, 4.8 and 8 GHz.

One transient a frequency: rst_n low for 3 clocks, then inj_en high and the counter free; at least
8 windows follow. A frequency counts as an error unless, after the first window, every window is
followed by exactly 8 rising clock edges before the next, holds exactly one rising edge of div_clk,
and at least 6 such windows were seen. sel's width and its delays from the clock edges that open
and close it (the tap's fall and rise) are logged, not judged: the align bench judges the timing in
the loop.

A further run at 4.8 GHz checks the modes, logged and printed as mode_errors (no row yet): with
inj_en low no window opens and div_clk still rises once every 8 clocks; align high forces sel high
within T/4; after align falls (once in the clock's high phase, once in its low phase), sel falls
within T/4 of the first clock rise that follows a clock fall with align low, and the first window
opens at the 8th clock fall after that rise; with the clock stopped low inside a window, sel falls
within 2 ns (the time-out, DR8) and stays low.

The clock stands for tap1 of the line: 0 to vdd, 8 ps edges (a tap buffer's edge at tt), or T/10
when shorter. sel carries 2 fF (the line's mux gate and the PFD's gates, with wiring), div_clk 1 fF.
"""
import os

import numpy as np

import common

FREQS_GHZ = [1.5, 3.2, 4.8, 8.0]
N_WINDOWS = 7          # windows simulated after the first
MIN_WINDOWS = 6        # windows that must be checked


def deck(f_ghz):
    t = 1e-9 / f_ghz
    edge = min(8e-12, t / 10)
    t_rst = 3 * t + t / 4                # rst_n and inj_en rise in the clock's high phase
    tstop = t_rst + (N_WINDOWS + 2) * 8 * t
    body = f"""{common.supply()}
Vclk clk 0 pulse(0 {{vdd}} {t/2:.6g} {edge:.4g} {edge:.4g} {t/2 - edge:.6g} {t:.6g})
Vrst rst_n 0 pwl(0 0 {t_rst:.6g} 0 {t_rst + 10e-12:.6g} {{vdd}})
Vinj inj_en 0 pwl(0 0 {t_rst:.6g} 0 {t_rst + 10e-12:.6g} {{vdd}})
Valign align 0 0
Xd clk rst_n inj_en align sel div_clk vdd vss div8
Csel sel 0 2f
Cdiv div_clk 0 1f
.options method=trap
"""
    step = min(1e-12, t / 200)
    control = (f"tran {step:.4g} {tstop:.6g}\n"
               "wrdata wave.txt v(clk) v(sel) v(div_clk)")
    return body, control, tstop, t, t_rst


def check(corner, f_ghz):
    body, control, tstop, t, t_rst = deck(f_ghz)
    d, _ = common.run(corner, f"div8_{f_ghz:g}ghz", body, control, tstop=tstop)
    tt, clk, sel, dclk = common.read_wrdata(os.path.join(d, "wave.txt"))
    half = corner.vdd / 2
    cr = common.crossings(tt, clk, half, True)
    cf = common.crossings(tt, clk, half, False)
    sr = common.crossings(tt, sel, half, True)
    sf = common.crossings(tt, sel, half, False)
    dr = common.crossings(tt, dclk, half, True)
    sr = sr[sr > t_rst]
    problems = []
    checked = 0
    widths, d_open, d_close = [], [], []
    # from the first window on: each window to the next holds 8 clock rises and one div_clk rise
    for k in range(len(sr) - 1):
        a, b = sr[k], sr[k + 1]
        n_clk = int(np.sum((cr > a) & (cr <= b)))
        n_div = int(np.sum((dr > a) & (dr <= b)))
        n_fall = int(np.sum((sf > a) & (sf <= b)))
        if n_clk != 8 or n_div != 1 or n_fall != 1:
            problems.append(f"window {k}: {n_clk} clock rises, {n_div} div_clk rises, "
                            f"{n_fall} sel falls to the next window")
        checked += 1
    if checked < MIN_WINDOWS:
        problems.append(f"only {checked} windows checked (at least {MIN_WINDOWS} needed)")
    for a in sr:
        fall = sf[sf > a]
        opened = cf[cf < a]
        if len(fall) == 0 or len(opened) == 0:
            continue
        closed = cr[(cr < fall[0]) & (cr > a)]
        widths.append(fall[0] - a)
        d_open.append(a - opened[-1])
        if len(closed):
            d_close.append(fall[0] - closed[-1])
    if widths:
        common.note(f"{f_ghz:g} GHz: sel width {np.mean(widths)*1e12:.1f} ps = {np.mean(widths)/t:.3f} T; "
                    f"clock fall to sel rise {np.mean(d_open)*1e12:.1f} ps, "
                    f"clock rise to sel fall {np.mean(d_close)*1e12 if d_close else float('nan'):.1f} ps; "
                    f"{checked} windows checked")
    for p in problems:
        common.note(f"{f_ghz:g} GHz: {p}")
    return 1 if problems else 0


def modes(corner):
    """The mode run at 4.8 GHz; returns the number of failed checks."""
    t = 1e-9 / 4.8
    edge = 8e-12
    t_rst, t_inj = 3.25 * t, 27.25 * t           # in the clock's high phase
    t_a1, t_a0 = 45.6 * t, 51.75 * t             # align high for about 6 clocks, falls: clock high
    t_b1, t_b0 = 61.6 * t, 64.25 * t             # again, falling while the clock is low
    t_stop = 81.25 * t                           # the clock stops low inside the window at 81 T
    tstop = t_stop + 3e-9
    rise = lambda t0: f"{t0:.6g} 0 {t0 + 10e-12:.6g} {{vdd}}"
    body = f"""{common.supply()}
Vck ck0 0 pulse(0 {{vdd}} {t/2:.6g} {edge:.4g} {edge:.4g} {t/2 - edge:.6g} {t:.6g})
Bclk clk 0 V = v(ck0) * (time < {t_stop:.6g} ? 1 : 0)
Vrst rst_n 0 pwl(0 0 {rise(t_rst)})
Vinj inj_en 0 pwl(0 0 {rise(t_inj)})
Valign align 0 pwl(0 0 {rise(t_a1)} {t_a0:.6g} {{vdd}} {t_a0 + 10e-12:.6g} 0 {rise(t_b1)} {t_b0:.6g} {{vdd}} {t_b0 + 10e-12:.6g} 0)
Xd clk rst_n inj_en align sel div_clk vdd vss div8
Csel sel 0 2f
Cdiv div_clk 0 1f
.options method=trap
"""
    control = f"tran 1e-12 {tstop:.6g}\nwrdata wave.txt v(clk) v(sel) v(div_clk)"
    d, _ = common.run(corner, "div8_modes", body, control, tstop=tstop)
    tt, clk, sel, dclk = common.read_wrdata(os.path.join(d, "wave.txt"))
    half = corner.vdd / 2
    cr = common.crossings(tt, clk, half, True)
    cf = common.crossings(tt, clk, half, False)
    sr = common.crossings(tt, sel, half, True)
    sf = common.crossings(tt, sel, half, False)
    dr = common.crossings(tt, dclk, half, True)
    bad = []
    # inj_en low: no window, div_clk every 8 clocks
    if np.any((sr > t_rst) & (sr < t_inj)):
        bad.append("a window opened with inj_en low")
    gaps = [int(np.sum((cr > a) & (cr <= b))) for a, b in zip(dr[:-1], dr[1:]) if b < t_a1]
    if len(gaps) < 2 or any(g != 8 for g in gaps):
        bad.append(f"div_clk before align: clock rises between its rises {gaps}")
    # align: sel high within T/4 and held until the release: the first clock rise after a clock
    # fall that saw align low; the first window then opens at the 8th clock fall after it
    for n, (a1, a0) in enumerate([(t_a1, t_a0), (t_b1, t_b0)]):
        if not np.all(sel[(tt > a1 + t / 4) & (tt < a0)] > half):
            bad.append(f"align {n}: sel did not follow align high")
        if np.any((sf > a1 + t / 4) & (sf < a0)):
            bad.append(f"align {n}: sel fell while align was high")
        f0 = cf[cf > a0][0]
        r0 = cr[cr > f0][0]
        rel = sf[sf > a0]
        if len(rel) == 0 or not (r0 < rel[0] < r0 + t / 4):
            bad.append(f"align {n}: sel not released within T/4 of the first clock rise after a "
                       f"fall with align low")
        else:
            common.note(f"4.8 GHz: align {n} released {1e12 * (rel[0] - r0):.1f} ps after the clock rise")
        f8 = cf[cf > r0][7]
        first = sr[sr > r0]
        if len(first) == 0 or abs(first[0] - f8) > t / 4:
            bad.append(f"align {n}: the first window after the release did not open at the 8th clock fall")
    # clock stopped low inside a window: sel falls by the time-out within 2 ns and stays low
    w = sr[(sr > t_stop - t) & (sr < t_stop)]
    if len(w) != 1:
        bad.append("no window open when the clock stopped")
    else:
        end = sf[sf > w[0]]
        if len(end) == 0 or end[0] - w[0] > 2e-9:
            bad.append("sel stayed high over 2 ns with the clock stopped")
        else:
            common.note(f"4.8 GHz: clock stopped, sel fell {1e9 * (end[0] - w[0]):.2f} ns after it rose")
            if np.any(sr > end[0]):
                bad.append("sel rose again with the clock stopped")
    for b in bad:
        common.note("modes: " + b)
    return len(bad)


def run(corner):
    jobs = [("count", f) for f in FREQS_GHZ] + [("modes", None)]
    res = common.pmap(lambda j: check(corner, j[1]) if j[0] == "count" else modes(corner), jobs)
    common.emit("count_errors", sum(res[:-1]), "{:d}")
    common.emit("mode_errors", res[-1], "{:d}")
