"""align (DR2): ALIGN from 5 ring phases; the first window after the release must hold REF's edge.

Cells: pfd, vi, rbias, line, div8. vc from an ideal source into vi, vi's iline into rbias, rbias's
vbp/vbn into the line, icp_ref into 0.3 V (where the pump's diode holds it). div8 takes tap1 and
drives the line's and the PFD's sel; fb goes to the PFD; tap2, tap3, tap4 carry a 2-fin inverter each
(tap4: obuf's first stage). kick_req1/0 low, rst_n high.

Start: vi and rbias from their operating point (.ic, uic: see below), align high at t = 0 with ref
low, so the line settles as a delay line; align falls at 0.2 ns, a kick on ref from 0.3 to 0.45 ns
gives div8 a tap1 fall with align low, and a second from 0.6 ns releases the ring (its rising edge);
inj_en low: the ring runs free.

1. Frequency: the ring must run within 0.3 % of 8 x 500 MHz, as the FLL leaves it (+-1 %) and better,
   so that the bench judges the alignment and not a frequency error. Short free-running runs of this
   deck (f from tap1's rising edges after 1 ns): every band at vc 0.225 V, the band nearest 4 GHz, then secant steps on vc inside 0.10 to
   0.35 V until |f / 4 GHz - 1| < 0.3 % (at most 5 steps; more fails the bench).
2. Five runs, REF (500 MHz, 10 ps edges) starting at 1.2 ns + k T/5 (k = 0..4, T the ring period):
   the ring free-runs at 5 phases against REF; align rises a delay d after REF's 2nd falling edge
   (the logic runs on REF's falling edge), falls d after its 4th, and inj_en rises with align's fall;
   d = 20 ps in runs 0, 2, 4 and 100 ps in runs 1, 3. The release is the first rise of sel's forced state after
   that; the first window is the first rise of sel after the release. A run misses unless exactly one
   REF rising edge lies inside that window, at least T/8 from both of its edges.
   The release waits for a tap1 fall seen with align low (div8): with d = 20 ps, align falls before
   the tap1 fall that REF's fall makes and the release comes with the next REF rise; with 100 ps,
   after it, and the release comes one REF period later. Both must give a window on REF.
   misses = the number of the 5 runs that miss. Each run logs the window's edges against REF's edge
   and against the edges of the ring's own input at the mux (n5 of the line), in units of T.
"""
import os
import re
import threading

import numpy as np

import common

F_REF = 500e6
N = 8
T_REF = 1 / F_REF
F_RING = N * F_REF
VC_MID = 0.225
VC_RANGE = (0.10, 0.35)
TOL = 0.003
STEP = 1e-12
EDGE = 10e-12
LOGIC_DELAY = 100e-12       # align's fall after REF's fall: the logic's clock-to-output, typical
# per phase: 20 ps (align falls before the tap1 fall that REF's fall makes: release at the next REF
# rise) or 100 ps (after it: release one REF period later); both must work
PHASE_DELAYS = [20e-12, 100e-12, 20e-12, 100e-12, 20e-12]

# Start. ngspice's operating point of vi together with the line fails now and then (gmin and source
# stepping), and the PFD's netlist has none it finds (its own bench starts from zero). So the
# converter and the replica bias get their operating point alone (vi + rbias, vc and icp_ref from
# sources: it converges), and every transient starts from it as .ic with uic; the line, div8 and
# the PFD start from 0 V with align high and ref low, and settle before the kick at 0.3 ns.

def bits(band):
    return [(band >> k) & 1 for k in (2, 1, 0)]


def pwl(points):
    """A PWL source from (time, level) pairs; levels are fractions of vdd."""
    return "pwl(" + " ".join(f"{t:.6g} {{{lv}*vdd}}" for t, lv in points) + ")"


def ref_points(ref_edges):
    """REF as PWL points from a list of (t_rise, t_fall) pulses, the kick first."""
    pts = [(0.0, 0)]
    for r, f in ref_edges:
        pts += [(r, 0), (r + EDGE, 1), (f, 1), (f + EDGE, 0)]
    return pts


def body(band, vc, options, ref_edges, align_pts, inj_pts, init=""):
    b2, b1, b0 = bits(band)
    return f"""{common.supply()}
Vvc vc 0 {vc:.5f}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
Vref ref 0 {pwl(ref_points(ref_edges))}
Valign align 0 {pwl(align_pts)}
Vinj inj_en 0 {pwl(inj_pts)}
Vrst rst_n 0 {{vdd}}
Vk1 kick_req1 0 0
Vk0 kick_req0 0 0
Vb2 band2 0 {{{b2}*vdd}}
Vb1 band1 0 {{{b1}*vdd}}
Vb0 band0 0 {{{b0}*vdd}}
Xline ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss line
Xdiv tap1 rst_n inj_en align sel div_clk vdd vss div8
Xpfd ref fb sel up dn late inwin miss kick_req1 kick_req0 kick_up kick_dn vdd vss pfd
.subckt align_load a vdd vss
* a 2-fin inverter: the gate a spare tap drives (tap4: obuf's first stage)
Nlp o a vdd vdd pmos_lvt l=21n nfin=2
Nln o a vss vss nmos_lvt l=21n nfin=2
.ends
Xlt2 tap2 vdd vss align_load
Xlt3 tap3 vdd vss align_load
Xlt4 tap4 vdd vss align_load
Cdiv div_clk 0 1f
.options {options}
{init}
"""


SOURCED = {"vdd", "vss", "vc", "icp_ref"}
# ngspice's gmin stepping on vi + rbias passes through a singular matrix for a few mismatch seeds
# (common.run counts that as a failed run); these option sets are tried in turn, each the same
# circuit (rshunt: 1 TOhm from every node to ground)
BIAS_OPTIONS = ["", ".options rshunt=1e12", ".options noopiter"]
_IC = {}
_LOCK = threading.Lock()


def bias_ic(corner, vc, netlist=None, tag=None):
    """.ic lines for vi's and rbias's nodes at vc: their operating point alone. Computed once a vc
    (and netlist) within this bench's run."""
    key = (round(vc, 6), netlist)
    with _LOCK:
        if key in _IC:
            return _IC[key]
    for k, opt in enumerate(BIAS_OPTIONS):
        body = f"""{common.supply()}
Vvc vc 0 {vc:.5f}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
{opt}
"""
        try:
            _, log = common.run(corner, tag or f"bias_vc{vc:.4f}", body, "op\nprint all",
                                netlist=netlist)
            break
        except common.BenchError as e:
            if k == len(BIAS_OPTIONS) - 1:
                raise
            common.note(f"{tag or 'bias'}: operating point with '{opt}' failed "
                        f"({str(e)[-60:]}), next option set")
    lines = []
    for m in re.finditer(r"^([\w.]+) = ([-+0-9.eE]+)$", log, re.M):
        name = m.group(1)
        if name.lower() in SOURCED or name.startswith("n."):
            continue
        lines.append(f".ic v({name})={float(m.group(2)):.6g}")
    if not any("vbn" in l for l in lines) or not any("vbp" in l for l in lines):
        raise common.BenchError("bias: vbn and vbp missing from the operating point")
    with _LOCK:
        _IC[key] = "\n".join(lines)
        return _IC[key]


START_ALIGN = [(0.0, 1), (0.2e-9, 1), (0.2e-9 + EDGE, 0)]
# two kicks on ref: the first gives div8 a tap1 fall seen with align low, the second's rise releases
KICKS = [(0.3e-9, 0.45e-9), (0.6e-9, 0.8e-9)]


def sim(corner, tag, band, vc, tstop, ref_edges, align_pts, inj_pts, signals):
    """One transient of the full deck from vi's and rbias's operating point; returns the waveforms."""
    init = bias_ic(corner, vc)
    tstop = round(tstop * 1e12) * 1e-12      # a tstop off the picosecond grid can end in "timestep too small"
    control = (f"tran {STEP:.3g} {tstop:.6g} uic\nwrdata wave.txt "
               + " ".join(f"v({s})" for s in signals))
    d, _ = common.run(corner, tag, body(band, vc, "method=trap", ref_edges, align_pts, inj_pts, init),
                      control, tstop=tstop)
    return common.read_wrdata(os.path.join(d, "wave.txt"))


def free_freq(corner, band, vc, tstop):
    """Free-running frequency from tap1's rising edges after 0.6 ns."""
    t, tap1 = sim(corner, f"f_b{band}_vc{vc:.4f}", band, vc, tstop, KICKS, START_ALIGN,
                  [(0.0, 0)], ["tap1"])
    r = common.crossings(t, tap1, corner.vdd / 2, True)
    r = r[r > 1.0e-9]
    if len(r) < 3:
        raise common.BenchError(f"band {band}, vc {vc:.4f}: the ring did not run (fewer than 3 "
                                f"edges after 1 ns)")
    return (len(r) - 1) / (r[-1] - r[0])


def calibrate(corner):
    """(band, vc, f) with the free-running ring within TOL of F_RING."""
    bands = list(range(8))
    res = common.pmap(lambda b: free_freq(corner, b, VC_MID, 2.6e-9), bands)
    for b, f in zip(bands, res):
        common.note(f"band {b}, vc {VC_MID} V: {f / 1e9:.3f} GHz")
    order = sorted(bands, key=lambda b: abs(res[b] - F_RING))
    for band in order[:2]:
        pts = [(VC_MID, res[band])]
        vc = VC_MID + (0.05 if res[band] < F_RING else -0.05)
        for _ in range(5):
            vc = min(max(vc, VC_RANGE[0]), VC_RANGE[1])
            f = free_freq(corner, band, vc, 3.6e-9)
            common.note(f"band {band}, vc {vc:.4f} V: {f / 1e9:.4f} GHz")
            if abs(f / F_RING - 1) < TOL:
                return band, vc, f
            pts.append((vc, f))
            (v1, f1), (v2, f2) = pts[-2], pts[-1]
            if f2 == f1:
                break
            nxt = v2 + (F_RING - f2) * (v2 - v1) / (f2 - f1)
            if (nxt < VC_RANGE[0] and vc == VC_RANGE[0]) or (nxt > VC_RANGE[1] and vc == VC_RANGE[1]):
                break
            vc = nxt
    raise common.BenchError(f"no band and vc within {TOL * 100:.1f} % of {F_RING / 1e9:g} GHz")


def aligned_run(corner, k, band, vc, t_ring, extra_time=1e-9):
    """One ALIGN run from REF phase k; returns a dict of edges and the waveforms."""
    t0 = 1.2e-9 + k * t_ring / 5
    n_ref = 8
    ref_edges = KICKS + [(t0 + i * T_REF, t0 + i * T_REF + T_REF / 2) for i in range(n_ref)]
    t_a1 = t0 + 1 * T_REF + T_REF / 2 + PHASE_DELAYS[k]   # after REF's 2nd fall
    t_a0 = t0 + 3 * T_REF + T_REF / 2 + PHASE_DELAYS[k]   # after REF's 4th fall
    align_pts = START_ALIGN + [(t_a1, 0), (t_a1 + EDGE, 1), (t_a0, 1), (t_a0 + EDGE, 0)]
    inj_pts = [(0.0, 0), (t_a0, 0), (t_a0 + EDGE, 1)]
    tstop = t0 + 7 * T_REF + extra_time
    sig = ["ref", "sel", "tap1", "xline.n5"]
    t, ref, sel, tap1, n5 = sim(corner, f"align_phase{k}", band, vc, tstop, ref_edges,
                                align_pts, inj_pts, sig)
    return t, ref, sel, tap1, n5, t_a1, t_a0


def judge(corner, k, t, ref, sel, tap1, n5, t_a1, t_a0, t_ring):
    """Returns 1 for a miss, 0 for a hit, and logs the window's timing."""
    half = corner.vdd / 2
    rr = common.crossings(t, ref, half, True)
    sr = common.crossings(t, sel, half, True)
    sf = common.crossings(t, sel, half, False)
    nr = common.crossings(t, n5, half, True)
    nf = common.crossings(t, n5, half, False)
    rel = sf[sf > t_a0]
    if len(rel) == 0:
        common.note(f"phase {k}: sel never released after align fell")
        return 1
    release = rel[0]
    ref_rel = rr[rr < release][-1]
    n5_fall = nf[nf > ref_rel]
    common.note(f"phase {k}: release {(release - t_a0) * 1e9:.3f} ns after align fell, "
                f"{(release - ref_rel) / t_ring:.3f} T after REF's rise, "
                f"{(n5_fall[0] - release) / t_ring if len(n5_fall) else float('nan'):.3f} T before "
                f"n5 falls (the ring's input at the mux; REF and n5 both high at the release)")
    opened = sr[sr > release]
    if len(opened) == 0:
        common.note(f"phase {k}: no window after the release")
        return 1
    w0 = opened[0]
    closed = sf[sf > w0]
    if len(closed) == 0:
        common.note(f"phase {k}: the first window never closed")
        return 1
    w1 = closed[0]
    inside = rr[(rr > w0) & (rr < w1)]
    edges_n5 = np.concatenate([nr, nf])
    near = lambda x: np.min(np.abs(edges_n5 - x)) / t_ring if len(edges_n5) else float("nan")
    common.note(f"phase {k}: first window {(w1 - w0) / t_ring:.3f} T wide, "
                f"{len(inside)} REF rise(s) inside; n5 edges at least {near(w0):.3f} T from its "
                f"opening and {near(w1):.3f} T from its closing")
    if len(inside) != 1:
        return 1
    m_open, m_close = (inside[0] - w0) / t_ring, (w1 - inside[0]) / t_ring
    common.note(f"phase {k}: REF rise {m_open:.3f} T after the opening, {m_close:.3f} T before "
                f"the closing (at least 0.125 T each)")
    return 0 if min(m_open, m_close) >= 0.125 else 1


def run(corner):
    band, vc, f = calibrate(corner)
    t_ring = 1 / f
    common.note(f"ring: band {band}, vc {vc:.4f} V, free-running {f / 1e9:.4f} GHz "
                f"({(f / F_RING - 1) * 100:+.2f} % from {F_RING / 1e9:g} GHz)")

    def one(k):
        t, ref, sel, tap1, n5, t_a1, t_a0 = aligned_run(corner, k, band, vc, t_ring)
        return judge(corner, k, t, ref, sel, tap1, n5, t_a1, t_a0, t_ring)

    misses = common.pmap(one, range(5))
    common.emit("misses", sum(misses), "{:d}")
