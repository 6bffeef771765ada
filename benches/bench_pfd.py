"""Bench pfd: the phase detector alone, with the loop's timing (REF 500 MHz, a sel window of 120 ps
around REF's rising edge, fb a 4 GHz square wave whose rising edge sits at a chosen skew from REF's).

Skew s is fb's edge minus ref's edge: s > 0 means ref came first (the ring is late, UP wider).
One transient (max step 0.5 ps) holds a sequence of REF cycles, each with its own skew, then a
missing and a stuck-high REF edge and two kick requests. Others (max step 2 ps) sweep the skew one
cycle a value: 4 ps steps on each side, then 0.5 ps steps across the 4 ps where inwin changed, and
-3..3 ps for late. Every run starts from zero with the supply on (uic); its first cycle is a warm-up.

Figures:
  reset_ps    overlap of up and dn (both above vdd/2) at zero skew
  gain_1ps    ((UP - DN width at +1 ps) - (UP - DN width at -1 ps)) / 2 ps
  offset_ps   |UP width - DN width| at zero skew
  window_ps   skew at which inwin changes state, mean of the two sides
  power_uw    average supply power over three REF periods at zero skew (500 MHz)
and, for the loop (no rows): window_pos_ps, window_neg_ps (each side), gain_10ps (as gain_1ps at
+-10 ps), late_ok (late right at +-1 ps), late_offset_ps (skew where late flips,
found within 0.25 ps), miss_ok (miss after a missing and after a stuck-high REF edge, and not
after normal windows), kick_up_ps, kick_dn_ps (pump pulse widths of one kick request each).
"""
import os

import numpy as np

import common

T = 2000e-12        # REF period (500 MHz)
TR = 10e-12         # 0-100 % edge time of every stimulus
HALF_WIN = 60e-12   # sel opens 60 ps before REF's edge and closes 60 ps after it
TFB = 250e-12       # fb runs at 4 GHz
T0 = 1000e-12       # first REF edge


def ramp_pwl(events, v0):
    """PWL text from (time, new level) events with TR ramps; v0 the level at t = 0."""
    pts = [(0.0, v0)]
    lvl = v0
    for t, v in events:
        if v == lvl:
            continue
        pts.append((t - TR / 2, lvl))
        pts.append((t + TR / 2, v))
        lvl = v
    if len(pts) == 1:  # a constant: ngspice's PWL of one point stalls the time step at the end
        return f"DC {v0}"
    return "PWL(" + " ".join(f"{t:.5e} {v}" for t, v in pts) + ")"


def stimulus(cycles, vdd):
    """cycles: list of dicts {skew, ref: 'edge'|'low'|'high', req1, req0}. Returns PWL texts and edges."""
    ref_ev, sel_ev, fb_ev, r1_ev, r0_ev = [], [], [], [], []
    edges = []
    for k, c in enumerate(cycles):
        te = T0 + k * T
        edges.append(te)
        sel_ev += [(te - HALF_WIN, vdd), (te + HALF_WIN, 0.0)]
        kind = c.get("ref", "edge")
        if kind == "edge":
            ref_ev += [(te, vdd), (te + T / 2, 0.0)]
        elif kind == "high":  # REF rose half a period early and stays high through this window
            ref_ev += [(te - T / 2 + 2 * TR, vdd), (te + T / 2, 0.0)]
        s = c.get("skew", 0.0)
        for j in range(-3, 5):
            tf = te + s + j * TFB
            fb_ev += [(tf, vdd), (tf + TFB / 2, 0.0)]
        # kick requests change in mid-period before this cycle's edge, as the logic does
        r1_ev.append((te - T / 2, vdd if c.get("req1") else 0.0))
        r0_ev.append((te - T / 2, vdd if c.get("req0") else 0.0))
    ref_ev.sort()
    fb_ev.sort()
    return (ramp_pwl(ref_ev, 0.0), ramp_pwl(sel_ev, 0.0), ramp_pwl(fb_ev, 0.0),
            ramp_pwl(r1_ev, 0.0), ramp_pwl(r0_ev, 0.0), edges)


def deck(corner, cycles, tmax):
    ref, sel, fb, r1, r0, edges = stimulus(cycles, corner.vdd)
    tstop = T0 + len(cycles) * T - T / 4  # ends in mid-period: a run ending on a sel edge stalled
    body = f"""{common.supply()}
Vref ref 0 {ref}
Vsel sel 0 {sel}
Vfb fb 0 {fb}
Vr1 kick_req1 0 {r1}
Vr0 kick_req0 0 {r0}
Xpfd ref fb sel up dn late inwin miss kick_req1 kick_req0 kick_up kick_dn vdd vss pfd
* loads: the pump's inputs on up, dn and the kicks, the logic's on late, inwin, miss
Cup up 0 1f
Cdn dn 0 1f
Cku kick_up 0 1f
Ckd kick_dn 0 1f
Cla late 0 0.5f
Ciw inwin 0 0.5f
Cms miss 0 0.5f
.options method=trap
* no operating point: the run starts from zero with the supply on (uic); the first window is a warm-up
"""
    control = f"""tran 1p {tstop:.6e} 0 {tmax:.3e} uic
let pdd = -v(vdd)*i(Vdd)
wrdata wave.txt v(up) v(dn) v(late) v(inwin) v(miss) v(kick_up) v(kick_dn) pdd"""
    return body, control, tstop, edges


def pulses(t, v, level, t1, t2):
    """(rise, fall) of the first pulse of v above level inside [t1, t2]; None when there is none."""
    m = (t >= t1) & (t <= t2)
    tt, vv = t[m], v[m]
    r = common.crossings(tt, vv, level, True)
    f = common.crossings(tt, vv, level, False)
    if len(r) == 0:
        if vv[0] > level:
            raise common.BenchError(f"output already high at {t1:.4g} s")
        return None
    f = f[f > r[0]]
    if len(f) == 0:
        raise common.BenchError(f"pulse at {r[0]:.4g} s does not end before {t2:.4g} s")
    return r[0], f[0]


def width(p):
    return 0.0 if p is None else p[1] - p[0]


def level_after(t, v, at, vdd):
    """Logic level of v at time at (1 above vdd/2)."""
    return 1 if np.interp(at, t, v) > vdd / 2 else 0


def main_run(corner):
    cyc = ([dict(skew=0.0)] * 4 + [dict(skew=1e-12), dict(skew=-1e-12), dict(skew=10e-12), dict(skew=-10e-12),
           dict(ref="low"), dict(), dict(ref="high"), dict()] +
           [dict(req1=1), dict(req1=1), dict(), dict(req0=1), dict(req0=1), dict(), dict()])
    body, control, tstop, edges = deck(corner, cyc, 0.5e-12)  # fine max step: 1 ps skews resolved
    d, _ = common.run(corner, "main", body, control, tstop=tstop)
    t, up, dn, late, inwin, miss, kup, kdn, pdd = common.read_wrdata(os.path.join(d, "wave.txt"))
    h = corner.vdd / 2
    out = {}

    def wins(k):
        te = edges[k]
        return te - HALF_WIN, te + T / 2

    pu = [pulses(t, up, h, *wins(k)) for k in range(8)]
    pd = [pulses(t, dn, h, *wins(k)) for k in range(8)]
    for k in range(4):
        if pu[k] is None or pd[k] is None:
            raise common.BenchError(f"no up or dn pulse at zero skew in cycle {k}")
    k = 1
    out["reset_ps"] = (min(pu[k][1], pd[k][1]) - max(pu[k][0], pd[k][0])) * 1e12
    out["offset_ps"] = abs(width(pu[k]) - width(pd[k])) * 1e12
    net = [width(pu[k]) - width(pd[k]) for k in range(8)]
    out["gain_1ps"] = (net[4] - net[5]) / 2 / 1e-12
    out["gain_10ps"] = (net[6] - net[7]) / 2 / 10e-12
    # power over cycles 1..3 (zero skew)
    m = (t >= edges[1] - T / 2) & (t <= edges[3] + T / 2)
    out["power_uw"] = np.trapezoid(pdd[m], t[m]) / (t[m][-1] - t[m][0]) * 1e6
    # late after +1 ps (ref first) must be 1, after -1 ps 0
    lt = [level_after(t, late, edges[k] + T / 2, corner.vdd) for k in range(8)]
    out["late_ok"] = 1 if (lt[4], lt[5], lt[6], lt[7]) == (1, 0, 1, 0) else 0
    # miss: after the missing edge (8) and the stuck-high REF (10), not after 7, 9, 11
    ms = [level_after(t, miss, edges[k] + T / 2, corner.vdd) for k in range(7, 12)]
    out["miss_ok"] = 1 if ms == [0, 1, 0, 1, 0] else 0
    common.note(f"late after cycles 4..7 = {lt[4:8]}, miss after cycles 7..11 = {ms}")
    # kicks: one pulse from REF edge 12 to 13 (UP), 15 to 16 (DN)
    ku = pulses(t, kup, h, edges[11] + T / 2, edges[14] + T / 2)
    kd = pulses(t, kdn, h, edges[14] + T / 2, edges[17] + T / 2)
    out["kick_up_ps"] = width(ku) * 1e12
    out["kick_dn_ps"] = width(kd) * 1e12
    return out


def sweep_run(corner, tag, skews):
    """inwin and late after each window, one cycle a skew (after a warm-up cycle)."""
    cyc = [dict(skew=0.0)] + [dict(skew=s) for s in skews]
    body, control, tstop, edges = deck(corner, cyc, 2e-12)
    d, _ = common.run(corner, tag, body, control, tstop=tstop)
    t, up, dn, late, inwin, miss, kup, kdn, pdd = common.read_wrdata(os.path.join(d, "wave.txt"))
    iw = [level_after(t, inwin, edges[k + 1] + T / 2, corner.vdd) for k in range(len(skews))]
    lt = [level_after(t, late, edges[k + 1] + T / 2, corner.vdd) for k in range(len(skews))]
    return iw, lt


def threshold(skews, states, inside):
    """Midpoint between the last skew whose state is `inside` and the next one that is not (skews
    ordered away from the centre). Raises when the state never changes or changes back."""
    change = [i for i in range(1, len(states)) if states[i] != states[i - 1]]
    if len(change) != 1 or states[0] != inside:
        raise common.BenchError(f"no single change of state over skews {skews}: {states}")
    i = change[0]
    return (skews[i - 1] + skews[i]) / 2


def run(corner):
    ps = 1e-12
    coarse = [s * ps for s in range(4, 44, 4)]   # 4 .. 40 ps
    jobs = [("main", None), ("win_pos", coarse), ("win_neg", [-s for s in coarse]),
            ("late_c", [s * ps for s in (-3, -2, -1.5, -1, -0.5, -0.25, 0, 0.25, 0.5, 1, 1.5, 2, 3)])]

    def work(job):
        tag, skews = job
        return main_run(corner) if tag == "main" else sweep_run(corner, tag, skews)

    res = common.pmap(work, jobs)
    out = res[0]
    # coarse window edges, then a fine sweep (0.5 ps steps) across each 4 ps interval
    wp = threshold(coarse, res[1][0], 1)
    wn = threshold([-s for s in coarse], res[2][0], 1)
    fp = [wp - 2 * ps + i * 0.5 * ps for i in range(9)]
    fn = [wn + 2 * ps - i * 0.5 * ps for i in range(9)]
    fine = common.pmap(lambda job: sweep_run(corner, *job), [("win_pos_f", fp), ("win_neg_f", fn)])
    wp = threshold(fp, fine[0][0], 1)
    wn = threshold(fn, fine[1][0], 1)
    out["window_pos_ps"] = wp / ps
    out["window_neg_ps"] = -wn / ps
    out["window_ps"] = (wp - wn) / 2 / ps
    # late: 0 for fb first (negative skew), 1 for ref first; its flip point is the arbiter's offset
    lskews = jobs[3][1]
    lt = res[3][1]
    change = [i for i in range(1, len(lt)) if lt[i] != lt[i - 1]]
    if len(change) != 1 or lt[0] != 0:
        raise common.BenchError(f"late does not flip once over skews -3..3 ps: {lt}")
    out["late_offset_ps"] = (lskews[change[0] - 1] + lskews[change[0]]) / 2 / ps
    for name in ("reset_ps", "gain_1ps", "offset_ps", "window_ps", "power_uw", "window_pos_ps",
                 "window_neg_ps", "gain_10ps", "late_ok", "late_offset_ps", "miss_ok", "kick_up_ps",
                 "kick_dn_ps"):
        common.emit(name, out[name])
