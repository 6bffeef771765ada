# ------------------------------------------------------------------
# bench_line.py: replica bias and delay line on an ideal current
# ------------------------------------------------------------------
# rbias runs on an ideal current swept over the span vi gives over vc 0.125 to 0.325 V; the line
# runs free at each band and current with its drivers and loads as in the top (bench_tuning).
# Each band runs the currents from the top down, each run sized from the frequency of the one
# before, and every figure of a run is read over its first bench_tuning.N_PERIODS periods.
import os
import re

import numpy as np

import common
import bench_tuning as bt

N_POINTS = 5
VC_RANGE = (0.125, 0.325)
RB_NODES = ["iline", "vbn", "vbp", "xrb.pc", "xrb.nc", "xrb.pr"]
MATCH_BANDS = (0, 7)
MATCH_REF_PERIOD = 0.6e-9
MATCH_EDGES = 4
# the next current down runs 5 to 9 % slower (every band and corner, clean-clone CI run of 04:27
# on 2026-12-25), so its run is sized for 0.85 of the frequency before
STEP_DOWN = 0.85
# The points step with their band's period (bench_tuning.band_steps), except in MATCH_BANDS:
# fb - n0 goes into match_ps to a hundredth of a picosecond, and a band's currents keep one step
# so that its df/dI is not tilted, so those bands stay at 1 ps.


# ---- measurement ----

def slope_dev(xs, ys):
    """Slopes between adjacent points and the worst |slope / mean - 1| in %. Every slope must be
    positive: a falling or flat curve is a broken circuit, not a small deviation."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if len(xs) < 3 or len(xs) != len(ys) or not np.all(np.isfinite(ys)) or np.any(np.diff(xs) <= 0):
        raise common.BenchError("slope: need three or more finite points on a rising axis")
    sl = np.diff(ys) / np.diff(xs)
    if np.any(sl <= 0):
        raise common.BenchError(f"slope not positive: {sl}")
    return sl, float(np.max(np.abs(sl / sl.mean() - 1)) * 100)


def edge_delays(t, a, b, level, t0=0.0):
    """For every rising edge of a after t0, the delay to the first rising edge of b after it and
    before a's next rising edge (the last edge of a is left out)."""
    ra = common.crossings(t, a, level, True)
    rb = common.crossings(t, b, level, True)
    ra = ra[ra > t0]
    if len(ra) < 2:
        raise common.BenchError("edge delays: fewer than two rising edges to measure from")
    out = []
    for x, nxt in zip(ra[:-1], ra[1:]):
        hit = rb[(rb > x) & (rb < nxt)]
        if len(hit) != 1:
            raise common.BenchError(f"edge delays: {len(hit)} edges of b between edges of a at {x:.4g} s")
        out.append(hit[0] - x)
    return np.array(out)


def delay_fraction(t, a, b, level, t0=0.0):
    """Delays from a's rising edges to b's, each over a's period that starts there."""
    ra = common.crossings(t, a, level, True)
    ra = ra[ra > t0]
    d = edge_delays(t, a, b, level, t0)
    return d / np.diff(ra)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise common.BenchError("no finite values to pick a worst from")
    return float(v[np.argmax(np.abs(v))])


def match_ps(ref_side, ring_side):
    """refr - fb at the mux's own null, in ps. ref_side: refr's rise minus n0's rise, both after
    one REF edge in the open line; ring_side: fb's rise minus n0's rise after one n5 edge in the
    running ring. At the null both edges reach n0 at the same time, so refr - fb is their
    difference."""
    ref_side, ring_side = np.asarray(ref_side, float), np.asarray(ring_side, float)
    if ref_side.size == 0 or ring_side.size == 0:
        raise common.BenchError("match: no edges on one side")
    return float((ref_side.mean() - ring_side.mean()) * 1e12)


# ---- circuits ----

def current_range(corner):
    """I_line from vi + rbias at the ends of the central control range, in uA."""
    vi = common.netlist_of(corner, "vi")
    body = f"""{"" if vi == corner.netlist else ".include " + vi}
{common.supply()}
Vvc vc 0 {VC_RANGE[0]}
Xvi vc il vdd vss vi
Vil il iline 0
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
"""
    d, _ = common.run(corner, "range", body,
                      f"dc Vvc {VC_RANGE[0]} {VC_RANGE[1]} {VC_RANGE[1] - VC_RANGE[0]}\n"
                      "wrdata range.txt i(Vil)")
    vc, il = common.read_wrdata(os.path.join(d, "range.txt"))
    if len(vc) != 2 or not np.all(il > 0) or il[1] <= il[0]:
        raise common.BenchError(f"range: I_line {il} over vc {vc}: not a rising current")
    lo, hi = il[0] * 1e6, il[1] * 1e6
    common.note(f"I_line from vi + rbias: {lo:.1f} uA at vc {VC_RANGE[0]} V, {hi:.1f} uA at "
                f"{VC_RANGE[1]} V")
    return [round(lo + (hi - lo) * k / (N_POINTS - 1), 2) for k in range(N_POINTS)]


def bias(i_ua):
    return f"""Iin 0 iline {i_ua}u
Vddr vddr 0 {{vdd}}
Xrb iline vbp vbn icp_ref vddr vss rbias
Vicp icp_ref 0 0.3"""


def stage_sizes(corner):
    """l and nfin of the first starved inverter's four devices, from the line's netlist."""
    lines = common.subckt_lines(common.netlist_of(corner, "line"), "line")
    out = {}
    for dev in ("PS1", "PW1", "NW1", "NS1"):
        m = [re.match(rf"N{dev}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=(\S+)\s+nfin=(\d+)", l) for l in lines]
        m = [x for x in m if x]
        if len(m) != 1:
            raise common.BenchError(f"line netlist: no device N{dev}")
        out[dev] = (m[0].group(1), m[0].group(2), int(m[0].group(3)))
    return out


def rbias_dc(corner, cur):
    """rbias on the ideal current: node voltages (for .ic), supply power, replica stage match."""
    lo, hi = cur[0], cur[-1]
    s = stage_sizes(corner)
    rep = "\n".join([
        "* a replica of one line stage on vbp/vbn, output held at vdd/2: pull-up and pull-down",
        f"Nps sp vbp vdd vdd {s['PS1'][0]} l={s['PS1'][1]} nfin={s['PS1'][2]}",
        f"Npw oup 0 sp vdd {s['PW1'][0]} l={s['PW1'][1]} nfin={s['PW1'][2]}",
        "Vup oup 0 {vdd/2}",
        f"Nnw odn vdd sn 0 {s['NW1'][0]} l={s['NW1'][1]} nfin={s['NW1'][2]}",
        f"Nns sn vbn 0 0 {s['NS1'][0]} l={s['NS1'][1]} nfin={s['NS1'][2]}",
        "Vdn odn 0 {vdd/2}"])
    body = f"""{common.supply()}
{bias(lo)}
{rep}
"""
    step = (hi - lo) / (N_POINTS - 1)
    nodes = " ".join(f"v({n})" for n in RB_NODES)
    control = (f"dc Iin {lo}u {hi + step / 2}u {step}u\n"
               "wrdata rb.txt i(Vddr) i(Vup) i(Vdn)\n"
               f"wrdata rbn.txt {nodes}")
    d, _ = common.run(corner, "rbias_dc", body, control)
    i_in, iddr, iup, idn = common.read_wrdata(os.path.join(d, "rb.txt"))
    w = common.read_wrdata(os.path.join(d, "rbn.txt"))
    if len(i_in) != N_POINTS:
        raise common.BenchError(f"rbias_dc: {len(i_in)} points of {N_POINTS}")
    ics = {k: {n: w[j + 1][k] for j, n in enumerate(RB_NODES)} for k in range(len(i_in))}
    # the pull-up sources current into Vup's + node, the pull-down draws it out of Vdn's
    match = [abs(iup[k] / -idn[k] - 1) * 100 for k in range(len(i_in))]
    for k in range(len(i_in)):
        common.note(f"I_line {i_in[k]*1e6:.1f} uA: replica stage pull-up {iup[k]*1e6:.2f} uA, "
                    f"pull-down {-idn[k]*1e6:.2f} uA, vbn {w[2][k]:.3f} V, vbp {w[3][k]:.3f} V, "
                    f"rbias supply {-iddr[k]*1e6:.1f} uA")
    return ics, max(match), -iddr[-1] * corner.vdd * 1e3


def point(args):
    """The free-running ring at one band and current: f, line power, fbd's delay over T, and
    fb's rise minus n0's rise after each n5 rise."""
    corner, band, k, i_ua, ic, f_est = args
    body = bt.line_body(corner, band, bias(i_ua), bt.ic_lines(ic, band), ref=bt.REF_HELD)
    steps = (bt.STEP,) if band in MATCH_BANDS else bt.band_steps(band)
    f, d, w = bt.ring_freq(corner, f"line_b{band}_i{i_ua:g}", body, f_est,
                           extra_wr=" i(Vdd) v(xline.n5) v(fbd) v(xline.n0)", periods=bt.N_PERIODS,
                           steps=steps)
    t, fb, idd, n5, fbd, n0 = w
    half = corner.vdd / 2
    r = common.crossings(t, fb, half, True)
    r = r[r > bt.T_START][bt.SKIP_EDGES:][:bt.N_PERIODS + 1]
    m = (t >= r[0]) & (t <= r[-1])
    p_line = -np.trapezoid(idd[m], t[m]) / (r[-1] - r[0]) * corner.vdd
    t0 = r[0] - 1.0 / f
    frac = delay_fraction(t, n5, fbd, half, t0)
    ring_side = edge_delays(t, n5, fb, half, t0) - edge_delays(t, n5, n0, half, t0)
    return band, k, f, p_line, frac, ring_side


def band_points(args):
    """point at every current of one band, from the top down: the first run is sized from the low
    estimate, each next one from the frequency before."""
    corner, band, cur, ics = args
    out = []
    f_est = bt.est_ghz(corner, band, VC_RANGE[1])
    for k in reversed(range(N_POINTS)):
        out.append(point((corner, band, k, cur[k], ics[k], f_est)))
        f_est = STEP_DOWN * out[-1][2] / 1e9
    return out[::-1]


def open_line(args):
    """sel and selr held high: the line follows REF. refr's rise minus n0's rise after each REF
    rise."""
    corner, band, i_ua, ic = args
    per = MATCH_REF_PERIOD
    ref = f"pulse(0 {{vdd}} {bt.T_START:.4g} 10p 10p {per / 2 - 10e-12:.4g} {per:.4g})"
    body = bt.line_body(corner, band, bias(i_ua), bt.ic_lines(ic, band), sel="{vdd}", selr="{vdd}",
                        ref=ref)
    tstop = bt.whole_10ps(bt.T_START + (MATCH_EDGES + 0.3) * per)
    control = f"tran {bt.STEP:.3g} {tstop:.5g}\nwrdata open.txt v(ref) v(xline.n0) v(refr)"
    d, _ = bt.run_line(corner, f"open_b{band}", body, control, tstop)
    t, ref_v, n0, refr = common.read_wrdata(os.path.join(d, "open.txt"))
    half = corner.vdd / 2
    # the first REF edge starts the line from its initial state: measure after it
    t0 = bt.T_START + per / 2
    return edge_delays(t, ref_v, refr, half, t0) - edge_delays(t, ref_v, n0, half, t0)


def run(corner):
    cur = current_range(corner)
    ics, match, rb_power = rbias_dc(corner, cur)
    res = [x for band in common.pmap(band_points, [(corner, b, cur, ics) for b in bt.BANDS])
           for x in band]
    f = {(b, k): x for b, k, x, _, _, _ in res}
    p = {(b, k): x for b, k, _, x, _, _ in res}
    frac = {(b, k): x for b, k, _, _, x, _ in res}
    ring = {(b, k): x for b, k, _, _, _, x in res}
    common.note("I_line (uA): " + " ".join(f"{i:g}" for i in cur))
    worst = 0.0
    for b in bt.BANDS:
        fs = [f[(b, k)] for k in range(N_POINTS)]
        _, dev = slope_dev(cur, fs)
        worst = max(worst, dev)
        common.note(f"band {b}: f (GHz) " + " ".join(f"{x/1e9:.3f}" for x in fs)
                    + f"; df/dI worst deviation {dev:.1f} %; line power (mW) "
                    + " ".join(f"{p[(b, k)]*1e3:.3f}" for k in range(N_POINTS)))
        common.note(f"band {b}: fbd after n5, fraction of T " + " ".join(
            f"{frac[(b, k)].min():.3f}..{frac[(b, k)].max():.3f}" for k in range(N_POINTS)))

    # T(I) = a/I + b in band 0
    I = np.array(cur) * 1e-6
    T = np.array([1 / f[(0, k)] for k in range(N_POINTS)])
    A = np.vstack([1 / I, np.ones_like(I)]).T
    (a, b0), *_ = np.linalg.lstsq(A, T, rcond=None)
    share = b0 / T[-1] * 100
    common.note(f"band 0: T = a/I + b with a = {a:.4g} A.s, b = {b0*1e12:.1f} ps; at the top "
                f"current T = {T[-1]*1e12:.1f} ps")

    # power at 4.8 GHz: worst band whose range holds it
    p48 = []
    for b in bt.BANDS:
        fs = np.array([f[(b, k)] for k in range(N_POINTS)])
        if fs[0] <= 4.8e9 <= fs[-1]:
            ps = np.array([p[(b, k)] for k in range(N_POINTS)])
            p48.append(float(np.interp(4.8e9, fs, ps)))
            common.note(f"band {b} reaches 4.8 GHz: line power {p48[-1]*1e3:.3f} mW there")
    if not p48:
        raise common.BenchError("no band reaches 4.8 GHz over the current range")

    # refr - fb at the mux's null, fastest and slowest band, middle current
    mid = N_POINTS // 2
    ref_sides = common.pmap(open_line, [(corner, b, cur[mid], ics[mid]) for b in MATCH_BANDS])
    matches = []
    for b, rs in zip(MATCH_BANDS, ref_sides):
        matches.append(match_ps(rs, ring[(b, mid)]))
        common.note(f"band {b}, {cur[mid]:g} uA: refr - n0 after REF {rs.mean()*1e12:.2f} ps, "
                    f"fb - n0 after n5 {ring[(b, mid)].mean()*1e12:.2f} ps, refr - fb at the null "
                    f"{matches[-1]:+.2f} ps")

    # figures
    #   dfdi_dev_pct         worst |df/dI / band mean - 1| between adjacent currents, every band
    #   unstarved_share_pct  b / T at the top current, T = a/I + b fitted in band 0
    #   power_mw             line power at 4.8 GHz, worst band whose range holds it
    #   rbias_match_pct      pull-up against pull-down of a stage replica held at vdd/2, worst
    #   rbias_power_mw       rbias supply power at the top current
    #   match_ps             refr - fb at the mux's own null, the larger of bands 0 and 7, signed
    #   fbd_min_t, max_t     fbd's rise after n5's rise over the period, every band and current
    all_frac = np.concatenate([frac[key] for key in frac])
    common.emit("dfdi_dev_pct", worst)
    common.emit("unstarved_share_pct", share)
    common.emit("power_mw", max(p48) * 1e3)
    common.emit("rbias_match_pct", match)
    common.emit("rbias_power_mw", rb_power)
    common.emit("match_ps", signed_worst(matches), "{:.3f}")
    common.emit("fbd_min_t", float(all_frac.min()), "{:.4f}")
    common.emit("fbd_max_t", float(all_frac.max()), "{:.4f}")
