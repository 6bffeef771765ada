# ------------------------------------------------------------------
# bench_pfd.py: gated phase detector deck, pulse widths and power
# ------------------------------------------------------------------
# Skew s is fb's edge minus ref's at the PFD pins: s > 0 means ref came first (the ring is late,
# UP wider). ref stands for the line's refr (REF at 500 MHz), fb for the line's fb (4 GHz); each
# comes out of a copy of the line's output buffer (2 then 8 fins) from a starved-edge source. sel
# (120 ps around REF's edge) and selr (sel 10 ps later, absent when REF is high at the opening)
# come out of drivers as strong as div8's and carry the line's gates. The drivers have a supply
# of their own, so power_uw is the PFD's alone.
import os

import numpy as np

import common

T = 2000e-12        # REF period (500 MHz)
TR = 10e-12         # 0-100 % edge time of the controls (kick requests)
TR_STARVED = 25e-12 # edge of the starved replica node ahead of the line's ref and fb buffers
TR_SEL = 15e-12     # edge ahead of the sel and selr drivers
SELR_LAG = 10e-12   # selr follows sel by div8's NAND and driver
HALF_WIN = 60e-12   # sel opens 60 ps before REF's edge and closes 60 ps after it
TFB = 250e-12       # fb runs at 4 GHz
T0 = 1000e-12       # first REF edge
STEP_PULSE = 1e-12  # max step of the pulse run
STEP_LOGIC = 2e-12  # max step of runs read as logic levels

# pulse run: a warm-up window, two at zero skew, then +-1 and +-10 ps
PULSE_CYCLES = [dict(skew=0.0)] * 3 + [dict(skew=s) for s in (1e-12, -1e-12, 10e-12, -10e-12)]

# The pulse run stops 200 ps after its last REF fall. Stopping 3T/4 after the edge left 360 quiet
# steps of 1 ps, whose rounding put the last point 2e-22 s (115 ulps) short of tstop, and ngspice
# then aborted on the step left over ("timestep too small").
PULSE_TAIL = T / 2 + 200e-12


def stimulus(cycles, vdd, fb_pulses=range(-3, 5)):
    """cycles: list of dicts {skew, ref: 'edge'|'low'|'high', req1, req0, fine}. fb_pulses: the
    fb periods around each REF edge that are played. Returns the events of ref, fb, sel, selr, the
    kick requests and kick_fine (time, level at the PFD pin) and REF's edge times."""
    ref_ev, sel_ev, selr_ev, fb_ev, r1_ev, r0_ev, fine_ev = [], [], [], [], [], [], []
    edges = []
    for k, c in enumerate(cycles):
        te = T0 + k * T
        edges.append(te)
        sel_ev += [(te - HALF_WIN, vdd), (te + HALF_WIN, 0.0)]
        kind = c.get("ref", "edge")
        if kind == "edge":
            ref_ev += [(te, vdd), (te + T / 2, 0.0)]
        elif kind == "high":  # REF rose half a period early and stays high through this window
            ref_ev += [(te - T / 2 + 2 * TR_STARVED, vdd), (te + T / 2, 0.0)]
        if kind != "high":    # div8 saw REF low at the opening
            selr_ev += [(te - HALF_WIN + SELR_LAG, vdd), (te + HALF_WIN + SELR_LAG, 0.0)]
        s = c.get("skew", 0.0)
        for j in fb_pulses:
            tf = te + s + j * TFB
            fb_ev += [(tf, vdd), (tf + TFB / 2, 0.0)]
        # kick requests change in mid-period before this cycle's edge, as the logic does
        r1_ev.append((te - T / 2, vdd if c.get("req1") else 0.0))
        r0_ev.append((te - T / 2, vdd if c.get("req0") else 0.0))
        fine_ev.append((te - T / 2, vdd if c.get("fine") else 0.0))
    return ref_ev, fb_ev, sel_ev, selr_ev, r1_ev, r0_ev, fine_ev, edges


def deck(corner, cycles, tmax, tail=3 * T / 4, fb_pulses=range(-3, 5)):
    v = corner.vdd
    ref, fb, sel, selr, r1, r0, fine, edges = stimulus(cycles, v, fb_pulses)
    tstop = edges[-1] + tail  # ends in mid-period: a run ending on a sel edge stalled
    same = lambda ev, tr: common.pwl_events(ev, 0.0, tr)      # through two inverters
    inv = lambda ev, tr: common.pwl_events([(t, v - x) for t, x in ev], v, tr)
    body = f"""{common.supply()}
Vddb vddb 0 {{vdd}}
{common.BENCH_INV}
* ref and fb: copies of the line's refr and fb buffers (2 then 8 fins) from starved-edge nodes
Vref ref_s 0 {same(ref, TR_STARVED)}
Xr1 ref_s ref_m vddb vss bench_inv nf=2
Xr2 ref_m ref vddb vss bench_inv nf=8
Vfb fb_s 0 {same(fb, TR_STARVED)}
Xf1 fb_s fb_m vddb vss bench_inv nf=2
Xf2 fb_m fb vddb vss bench_inv nf=8
* sel and selr: drivers as strong as div8's (6 and 5 fins); the line's selb inverter (2 fins) on
* sel, its mux NAND input (4 fins) on selr, and div8's own gates (3 fins) on sel
Vsel sel_s 0 {inv(sel, TR_SEL)}
Xs1 sel_s sel vddb vss bench_inv nf=6
Xsl1 sel sel_l1 vddb vss bench_inv nf=2
Xsl2 sel sel_l2 vddb vss bench_inv nf=3
Vselr selr_s 0 {inv(selr, TR_SEL)}
Xs2 selr_s selr vddb vss bench_inv nf=5
Xsrl1 selr selr_l1 vddb vss bench_inv nf=4
Vr1 kick_req1 0 {common.pwl_events(r1, 0.0, TR)}
Vr0 kick_req0 0 {common.pwl_events(r0, 0.0, TR)}
Vfine kick_fine 0 {common.pwl_events(fine, 0.0, TR)}
Xpfd ref fb sel selr up dn late inwin miss kick_req1 kick_req0 kick_fine kick_up kick_dn vdd vss pfd
* loads: the pump's inputs on up, dn and the kicks, the logic's on late, inwin, miss
Cup up 0 1f
Cdn dn 0 1f
Cku kick_up 0 1f
Ckd kick_dn 0 1f
Cla late 0 0.5f
Ciw inwin 0 0.5f
Cms miss 0 0.5f
.options method=trap
* no operating point: the run starts from zero with the supplies on (uic); the first window is a warm-up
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


def pulse_run(corner):
    """Reset pulse, offset, gains at 1 and 10 ps of skew, and power, from PULSE_CYCLES."""
    body, control, tstop, edges = deck(corner, PULSE_CYCLES, STEP_PULSE, tail=PULSE_TAIL)
    d, _ = common.run(corner, "pulse", body, control, tstop=tstop)
    t, up, dn, late, inwin, miss, kup, kdn, pdd = common.read_wrdata(os.path.join(d, "wave.txt"))
    h = corner.vdd / 2
    out = {}

    # pulses of every window
    wins = [(te - HALF_WIN, te + T / 2) for te in edges]
    pu = [pulses(t, up, h, *w) for w in wins]
    pd = [pulses(t, dn, h, *w) for w in wins]
    for k in range(3):
        if pu[k] is None or pd[k] is None:
            raise common.BenchError(f"no up or dn pulse at zero skew in cycle {k}")

    # reset and offset in the first window after the warm-up
    k = 1
    out["reset_ps"] = (min(pu[k][1], pd[k][1]) - max(pu[k][0], pd[k][0])) * 1e12
    out["offset_ps"] = abs(width(pu[k]) - width(pd[k])) * 1e12

    # gains from the net width at +-1 and +-10 ps
    net = [width(a) - width(b) for a, b in zip(pu, pd)]
    out["gain_1ps"] = (net[3] - net[4]) / 2 / 1e-12
    out["gain_10ps"] = (net[5] - net[6]) / 2 / 10e-12

    # power over the zero-skew windows after the warm-up
    m = (t >= edges[1] - T / 2) & (t <= edges[2] + T / 2)
    out["power_uw"] = np.trapezoid(pdd[m], t[m]) / (t[m][-1] - t[m][0]) * 1e6
    return out


def sweep_run(corner, tag, skews):
    """inwin and late after each window, one cycle a skew (after a warm-up cycle)."""
    cyc = [dict(skew=0.0)] + [dict(skew=s) for s in skews]
    body, control, tstop, edges = deck(corner, cyc, STEP_LOGIC)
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
    """The pulse run's figures; decisions and kicks are bench pfd_logic, the sweeps bench arbiter."""
    out = pulse_run(corner)
    for name in ("reset_ps", "gain_1ps", "gain_10ps", "offset_ps", "power_uw"):
        common.emit(name, out[name])
