# ------------------------------------------------------------------
# bench_div8.py: select counter counts from 1.5 to 8 GHz
# ------------------------------------------------------------------
import os
import re

import numpy as np

import common

FREQS_GHZ = [1.5, 3.2, 4.8, 8.0]
N_WINDOWS = 6          # windows simulated after the first
MIN_WINDOWS = 6        # windows that must be checked
SELR_DELAY = 40e-12    # selr follows sel's rise within this when REF is low at the opening
SELR_LATE = 100e-12    # and REF's fall inside a window (ALIGN) within this: long before REF rises
GUARD = 15e-12         # REF edges this close to sel's rise are left unjudged

# Top loads (line and pfd netlists of this cut): sel drives the line's selb inverter (2 fins) and
# the PFD's local buffer (2 fins); selr the mux's REF NAND (4 fins) and the PFD's buffer (2 fins).
# tap1 comes out of the line's 4-fin buffer from the starved node n1, fbd out of a 4-fin driver,
# REF through the pad's source resistance into the line's receiver (2 fins) and div8.
TAP_FINS, FBD_FINS = 4, 4
SEL_LOADS = [2, 2]
SELR_LOADS = [4, 2]
REF_RX_FINS = 2
R_SOURCE = 50.0
STARVED_EDGE = 25e-12  # n1's edge, which the tap buffer sharpens


def circuit(corner, clk_events, fbd_events, ref_events, rst_events, inj_events, align_events,
            ramp=None):
    """The bench deck's body: div8 with its inputs driven and its outputs loaded as in the top.
    Events are (time, level) for the logic levels the top's nets take; clk and fbd are the
    outputs of inverters, so their drives are the inverse. ramp: supply rise time, or None."""
    v = corner.vdd
    inv = lambda ev: [(t, v - x) for t, x in ev]
    ctl = lambda ev: common.pwl_events(ev, 0.0, 10e-12)
    vdd = f"Vdd vdd 0 PWL(0 0 {ramp:.4g} {v})\nVss vss 0 0" if ramp else common.supply()
    lines = [vdd, common.BENCH_INV,
             f"Vn1 n1 0 {common.pwl_events(inv(clk_events), v, STARVED_EDGE)}",
             f"Xtap n1 clk vdd vss bench_inv nf={TAP_FINS}",
             f"Vd5 d5 0 {common.pwl_events(inv(fbd_events), v, STARVED_EDGE)}",
             f"Xfbd d5 fbd vdd vss bench_inv nf={FBD_FINS}",
             f"Vrs ref_src 0 {common.pwl_events(ref_events, 0.0, 20e-12)}",
             f"Rrs ref_src ref {R_SOURCE}",
             f"Xrx ref ref_rx vdd vss bench_inv nf={REF_RX_FINS}",
             f"Vrst rst_n 0 {ctl(rst_events)}",
             f"Vinj inj_en 0 {ctl(inj_events)}",
             f"Valign align 0 {ctl(align_events)}",
             "Xd clk rst_n inj_en align fbd ref sel selr div_clk vdd vss div8"]
    lines += [f"Xls{k} sel sel_l{k} vdd vss bench_inv nf={n}" for k, n in enumerate(SEL_LOADS)]
    lines += [f"Xlr{k} selr selr_l{k} vdd vss bench_inv nf={n}" for k, n in enumerate(SELR_LOADS)]
    lines += ["Cdiv div_clk 0 1f", ".options method=trap"]
    return "\n".join(lines)


def clock(t, t_end, t_first=None, stop=None):
    """(time, level) events of a clock of period t rising at t_first + k t; with stop, the clock
    stays low from the rise that would come at or after stop."""
    t_first = t / 2 if t_first is None else t_first
    ev = []
    k = 0
    while t_first + k * t < t_end:
        r = t_first + k * t
        if stop is not None and r >= stop:
            break
        ev += [(r, 1), (r + t / 2, 0)]
        k += 1
    return ev


def fbd_of(clk_ev, t, last_rise=None):
    """fbd as the line makes it from the ring: tap1 delayed 0.2 T (n5 delayed T/2); with
    last_rise, fbd rises there after the ring stopped with n5 high and stays high."""
    ev = [(x + 0.2 * t, lv) for x, lv in clk_ev]
    if last_rise is not None:
        ev = [e for e in ev if e[0] < last_rise] + [(last_rise, 1)]
    return ev


def levels(ev, v):
    return [(x, lv * v) for x, lv in ev]


def selr_errors(t, sel, ref, selr, level, t_from=0.0, max_delay=SELR_DELAY, late_delay=SELR_LATE,
                guard=GUARD):
    """selr against sel and REF: in each window, selr must rise within max_delay of sel's rise
    when REF is low at the opening, or within late_delay of REF's first fall inside the window
    (ALIGN's forced windows), and fall within max_delay of sel's fall;
    it stays low in a window REF holds high throughout, and never rises outside a window. Windows
    whose opening lies within guard of a REF edge are not judged. Returns (problems, judged)."""
    if not (len(t) == len(sel) == len(ref) == len(selr)) or len(t) < 2:
        raise common.BenchError("selr check: waveforms of unequal length or empty")
    opens, closes = common.windows(t, sel, level, t_from)
    ref_edges = np.concatenate([common.crossings(t, ref, level, True),
                                common.crossings(t, ref, level, False)])
    ref_falls = common.crossings(t, ref, level, False)
    sr = common.crossings(t, selr, level, True)
    sf = common.crossings(t, selr, level, False)
    problems, judged, matched = [], 0, set()
    for a, b in zip(opens, closes):
        near = sr[(sr >= a) & (sr <= b + max(max_delay, late_delay))]
        matched.update(near.tolist())
        if np.any(np.abs(ref_edges - a) < guard):
            continue
        judged += 1
        if np.interp(a, t, ref) < level:
            t_low = a
        else:
            fl = ref_falls[(ref_falls > a) & (ref_falls < b - guard)]
            t_low = fl[0] if len(fl) else None
        if t_low is None:
            if len(near) or np.any(selr[(t >= a) & (t <= b + max_delay)] > level):
                problems.append(f"window at {a * 1e9:.3f} ns: REF high throughout but selr rose")
            continue
        limit = max_delay if t_low == a else late_delay
        if len(near) != 1 or not (t_low <= near[0] <= t_low + limit):
            problems.append(f"window at {a * 1e9:.3f} ns: selr rose at "
                            f"{[round(x * 1e9, 4) for x in near]} ns, REF low from "
                            f"{t_low * 1e9:.3f} ns")
            continue
        fall = sf[sf > near[0]]
        if len(fall) == 0 or not (b <= fall[0] <= b + max_delay):
            problems.append(f"window at {a * 1e9:.3f} ns: selr did not fall within "
                            f"{max_delay * 1e12:.0f} ps of sel's fall")
    stray = [x for x in sr[sr > t_from] if x not in matched]
    if stray:
        problems.append(f"selr rose outside a window at {[round(x * 1e9, 4) for x in stray]} ns")
    return problems, judged


# ---- counting: 1.5 to 8 GHz ----

# Maximum step of the counting runs: steps a cycle and longest step, tried in turn
# At T/50 alone the 1.5 GHz runs stalled on clk ("timestep too small") at tt, ss and ff, at a
# 6.7 or 13 ps step, in an edge before or just after the reset: ngspice's charge tolerance (10 fC)
# is far above these nodes' charge, so the truncation error never shortens the step through an
# edge. A run that stalls is run again with the next pair, the last being the former step; the
# last one's failure stands.
COUNT_STEPS = [(50, 2.5e-12), (200, 1e-12)]


def count_run(corner, name, body, t, tstop):
    """Run a counting deck at the first step of COUNT_STEPS that does not stall; returns the
    run's folder."""
    for k, (per_cycle, longest) in enumerate(COUNT_STEPS):
        step = min(t / per_cycle, longest)
        # From uic, since the operating point failed gmin and source stepping on the dynamic
        # nodes and took 4 to 8 s a run. rst_n is low from the start and div8 settles in 50 ps.
        control = (f"tran {step:.4g} {round(tstop * 1e12)}p uic\n"
                   "wrdata wave.txt v(clk) v(sel) v(div_clk) v(fbd) v(selr) v(ref)")
        tag = name + (f"_try{k}" if k else "")
        try:
            d, _ = common.run(corner, tag, body, control, tstop=tstop * 0.999)
            return d
        except common.BenchError as e:
            if k == len(COUNT_STEPS) - 1 or "timestep too small" not in str(e).lower():
                raise
            at = re.search(r"time = ([-+0-9.eE]+)", str(e))
            common.note(f"{tag}: stalled at a {step * 1e12:.3g} ps step"
                        + (f" at {float(at.group(1)) * 1e9:.4g} ns" if at else "") + ", run again")


def check(corner, f_ghz):
    t = 1e-9 / f_ghz
    t_rst = t + t / 4                    # rst_n and inj_en rise in the clock's high phase
    tstop = t_rst + (N_WINDOWS + 2) * 8 * t
    clk = clock(t, tstop)
    v = corner.vdd
    body = circuit(corner, levels(clk, v), levels(fbd_of(clk, t), v), [],
                   [(t_rst, v)], [(t_rst, v)], [])
    d = count_run(corner, f"div8_{f_ghz:g}ghz", body, t, tstop)
    tt, ck, sel, dclk, fbd, selr, ref = common.read_wrdata(os.path.join(d, "wave.txt"))
    half = v / 2
    cr = common.crossings(tt, ck, half, True)
    cf = common.crossings(tt, ck, half, False)
    dr = common.crossings(tt, dclk, half, True)
    opens, closes = common.windows(tt, sel, half, t_rst)
    problems = []
    for k in range(len(opens) - 1):
        a, b = opens[k], opens[k + 1]
        n_clk = int(np.sum((cr > a) & (cr <= b)))
        n_div = int(np.sum((dr > a) & (dr <= b)))
        if n_clk != 8 or n_div != 1:
            problems.append(f"window {k}: {n_clk} clock rises and {n_div} div_clk rises to the next")
    if len(opens) - 1 < MIN_WINDOWS:
        problems.append(f"only {len(opens) - 1} windows checked (at least {MIN_WINDOWS} needed)")
    causes = common.close_causes(opens, closes, cr, common.crossings(tt, fbd, half, True))
    if any(c != "tap" for c in causes):
        problems.append(f"windows not closed by the tap: {causes}")
    bad, judged = selr_errors(tt, sel, ref, selr, half, t_rst)
    problems += bad
    d_open = [a - cf[cf < a][-1] for a in opens if np.any(cf < a)]
    d_close = [b - cr[cr < b][-1] for b in closes if np.any(cr < b)]
    sr = common.crossings(tt, selr, half, True)
    d_selr = [sr[sr >= a][0] - a for a in opens if np.any(sr >= a)]
    if d_open and d_close and d_selr:
        common.note(f"{f_ghz:g} GHz: sel width {np.mean(closes - opens) / t:.3f} T; tap1 fall to "
                    f"sel rise {np.mean(d_open) * 1e12:.1f} ps, tap1 rise to sel fall "
                    f"{np.mean(d_close) * 1e12:.1f} ps, sel rise to selr rise "
                    f"{np.mean(d_selr) * 1e12:.1f} ps; {len(opens)} windows, {judged} selr judged")
    for p in problems:
        common.note(f"{f_ghz:g} GHz: {p}")
    return 1 if problems else 0


def run(corner):
    res = common.pmap(lambda f: check(corner, f), FREQS_GHZ)
    common.emit("count_errors", sum(res), "{:d}")
