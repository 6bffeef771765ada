"""tuning: the converter, the replica bias and the line free-running, 8 bands x 11 control voltages.

First a dc sweep of vi + rbias over the control range (`bias_table`: I_line, I_ref, vbn, vbp are
logged, and every node of vi and rbias is kept), then a delay run (`delays`: sel = 1, band 3,
vc 0.225 V, ref at 500 MHz; delays from ref's rising edge to fb and the taps are logged), then one
transient a point: vc from an ideal source into vi, vi's iline into rbias, rbias's vbp/vbn into
the line, icp_ref into 0.3 V (where the pump's NMOS diode holds it), fb and each tap loaded by a
2-fin inverter on its own supply (the PFD's gate, div8, the output buffer). Each transient starts
(uic) from the dc node voltages of vi and rbias at its vc and the static state of the open line,
because ngspice's own operating point of this circuit is not reliable. sel starts high with ref
low and falls at T_START: the ring starts from the edge the mux then passes. The first
SKIP_EDGES rising edges of fb after that are skipped; the frequency is the mean over N_PERIODS
periods after them. trap, 1 ps steps (at least 100 steps a cycle at 10 GHz). Each band runs vc
from the top down, each run sized from the one before; a run that saw too few periods is rerun
longer, never used.

Figures (the architecture's definitions; spans over the central 80 %, vc 0.125 to 0.325 V):
  f_low_ghz, f_high_ghz  ends of the gap-free union of band spans that holds 4 GHz
  overlap_min_pct        least shared span of adjacent bands over the narrower band's span
  gain_dev_pct           gain = df/dvc between adjacent points inside the central 80 %; worst
                         |gain / band mean - 1|
  vc_min_v, vc_max_v     the control range swept
The f(vc) table goes to the log and to tuning_table.csv in the run folder (tools/plot_tuning.py).
"""
import math
import os

import numpy as np

import common

BANDS = list(range(8))
VC = [round(0.100 + 0.025 * i, 3) for i in range(11)]
CENTRAL = (0.125, 0.325)
N_PERIODS = 4
MARGIN = 0.6              # periods run past the last one needed
T_START = 0.3e-9          # sel falls here: vi and rbias start at their dc point (uic) and settle by then
SKIP_EDGES = 2
STEP = 1e-12


def bits(band):
    return [(band >> k) & 1 for k in (2, 1, 0)]


LOADS = """.subckt tuning_load a vdd vss
* a 2-fin inverter: the gate each output drives in the loop (PFD, div8, output buffer)
Nlp o a vdd vdd pmos_lvt l=21n nfin=2
Nln o a vss vss nmos_lvt l=21n nfin=2
.ends
* the loads have their own supply, so that the line's supply power is the line's
Vload vload 0 {vdd}
Xlfb fb vload vss tuning_load
Xlt1 tap1 vload vss tuning_load
Xlt2 tap2 vload vss tuning_load
Xlt3 tap3 vload vss tuning_load
Xlt4 tap4 vload vss tuning_load
"""


SEL_RING = f"pwl(0 {{vdd}} {T_START:.4g} {{vdd}} {T_START + 10e-12:.4g} 0)"


def line_body(band, bias, ic, sel=SEL_RING, ref="0"):
    """The line with its loads at a band; `bias` holds the lines that make vbp and vbn, `ic` the
    .ic lines of the transient (run with uic). sel holds the line open until T_START."""
    b2, b1, b0 = bits(band)
    return f"""{common.supply()}
{bias}
Vsel sel 0 {sel}
Vref ref 0 {ref}
Vb2 band2 0 {{{b2}*vdd}}
Vb1 band1 0 {{{b1}*vdd}}
Vb0 band0 0 {{{b0}*vdd}}
{ic}
Xline ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss line
{LOADS}
.options method=trap klu
"""


def vi_bias(vc):
    return f"""Vvc vc 0 {vc}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3"""


def est_ghz(corner, band, vc):
    """A low estimate of the frequency, to size the first run of a band (a short run is rerun
    longer, never used)."""
    f0 = 5.5 + 8.0 * (vc - 0.125)
    k = {"ss": 0.70, "ff": 1.15}.get(corner.name, 0.95)
    return max(0.8, 0.8 * k * f0 / (1 + 0.2 * band))


def whole_10ps(t):
    """ngspice 45 can stop with 'timestep too small' at a tstop between two 1 ps steps."""
    return math.ceil(t / 10e-12 - 1e-6) * 10e-12


def ring_freq(corner, tag, body, f_est_ghz, extra_wr=""):
    """Run the ring, return (f in Hz, folder). Reruns longer when too few periods were seen."""
    # the first rising edge of fb comes about one period after sel falls
    tstop = T_START + (1 + SKIP_EDGES + N_PERIODS + MARGIN) / (f_est_ghz * 1e9)
    for attempt in range(3):
        tstop = whole_10ps(tstop)
        control = f"tran {STEP:.3g} {tstop:.5g} uic\nwrdata wave.txt v(fb){extra_wr}"
        d, _ = common.run(corner, tag, body, control, tstop=tstop)
        w = common.read_wrdata(os.path.join(d, "wave.txt"))
        t, fb = w[0], w[1]
        r = common.crossings(t, fb, corner.vdd / 2, True)
        r = r[r > T_START][SKIP_EDGES:]
        if len(r) >= N_PERIODS + 1:
            return (len(r) - 1) / (r[-1] - r[0]), d, w
        tstop = T_START + 1.5 * (tstop - T_START)
    raise common.BenchError(f"{tag}: fewer than {N_PERIODS} periods after {tstop:.3g} s: the ring "
                            f"does not oscillate")


def band_sweep(args):
    """One band, vc from the top down: each run is sized from the frequency of the one before."""
    corner, band, ics = args
    out = []
    f_est = est_ghz(corner, band, VC[-1])
    for vc in reversed(VC):
        f, _, _ = ring_freq(corner, f"b{band}_vc{vc:.3f}",
                            line_body(band, vi_bias(vc), ic_lines(ics[round(vc, 3)], band)), f_est)
        out.append((band, vc, f / 1e9))
        f_est = 0.93 * f / 1e9      # the next vc is 25 mV lower: about 3 % slower
    return out[::-1]


def spans(table):
    """Per band: (low, high) of f over the central 80 %."""
    out = {}
    for b in BANDS:
        fs = [f for (bb, vc), f in table.items() if bb == b and CENTRAL[0] - 1e-9 <= vc <= CENTRAL[1] + 1e-9]
        out[b] = (min(fs), max(fs))
    return out


def coverage(sp, f_ghz=4.0):
    """Ends of the gap-free union of spans that holds f_ghz, or None."""
    iv = sorted(sp.values())
    merged = []
    for lo, hi in iv:
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= f_ghz <= hi:
            return lo, hi
    return None


def overlap_min(sp):
    worst = None
    for b in BANDS[:-1]:
        (l0, h0), (l1, h1) = sp[b], sp[b + 1]
        shared = max(0.0, min(h0, h1) - max(l0, l1))
        pct = 100.0 * shared / min(h0 - l0, h1 - l1)
        common.note(f"overlap band {b}/{b + 1}: {pct:.1f} %")
        worst = pct if worst is None else min(worst, pct)
    return worst


def gain_dev(table):
    worst = 0.0
    for b in BANDS:
        vs = [vc for vc in VC if CENTRAL[0] - 1e-9 <= vc <= CENTRAL[1] + 1e-9]
        g = [(table[(b, vs[i + 1])] - table[(b, vs[i])]) / (vs[i + 1] - vs[i]) for i in range(len(vs) - 1)]
        m = sum(g) / len(g)
        dev = max(abs(x / m - 1) for x in g) * 100
        common.note(f"band {b}: gain mean {m:.3f} GHz/V, worst deviation {dev:.1f} %")
        worst = max(worst, dev)
    return worst


def bias_table(corner):
    """vi + rbias at DC over the control range: I_line, I_ref, vbn, vbp (for the other blocks)."""
    body = f"""{common.supply()}
Vvc vc 0 0.225
Xvi vc il vdd vss vi
Vil il iline 0
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
"""
    nodes = " ".join(f"v({n})" for n in IC_NODES)
    control = ("dc Vvc 0.1 0.35 0.025\n"
               "wrdata bias.txt i(Vil) i(Vicp) v(vbn) v(vbp) v(iline)\n"
               f"wrdata nodes.txt {nodes}")
    d, _ = common.run(corner, "bias", body, control)
    vc, il, iref, vbn, vbp, vil = common.read_wrdata(os.path.join(d, "bias.txt"))
    w = common.read_wrdata(os.path.join(d, "nodes.txt"))
    if len(vc) != len(VC) or len(w) != len(IC_NODES) + 1:
        raise common.BenchError("bias: the dc sweep did not give every point and node")
    common.note("vc_V  I_line_uA  I_ref_uA  vbn_V  vbp_V  v(iline)_V")
    for k in range(len(vc)):
        common.note(f"{vc[k]:.3f}  {il[k]*1e6:7.1f}  {iref[k]*1e6:6.2f}  {vbn[k]:.3f}  {vbp[k]:.3f}  {vil[k]:.3f}")
    return {round(vc[k], 3): {n: w[j + 1][k] for j, n in enumerate(IC_NODES)} for k in range(len(vc))}


# vi's and rbias's nodes, from the dc sweep, start each transient (uic) at its operating point:
# ngspice's own operating point of vi's loops together with the line is not reliable.
IC_NODES = ["xvi.x", "xvi.y", "xvi.gf", "xvi.d", "xvi.g", "xvi.p", "xvi.nb", "xvi.pb",
            "iline", "vbn", "vbp", "xrb.pc", "xrb.nc", "xrb.pr"]
# the line held open by sel = 1 with ref = 0
LINE_IC = ("v(xline.n0)=0 v(xline.n1)={vdd} v(xline.n2)=0 v(xline.n3)={vdd} v(xline.n4)=0 "
           "v(xline.n5)={vdd} v(xline.selb)=0 v(xline.na)={vdd} v(xline.nb)={vdd}")


def ic_lines(ic, band):
    b = bits(band)
    bb = " ".join(f"v(xline.bandb{j})={{vdd}}" if not b[2 - j] else f"v(xline.bandb{j})=0" for j in range(3))
    return (".ic " + " ".join(f"v({n})={v:.5g}" for n, v in ic.items()) + "\n"
            f".ic {LINE_IC} {bb}")


DELAY_PERIOD = 2e-9       # ref at 500 MHz


def delays(corner, ics, band=3, vc=0.225):
    """sel = 1: the line follows ref as an open delay line; delays from ref's rising edge."""
    per = DELAY_PERIOD
    ref = f"pulse(0 {{vdd}} {T_START:.4g} 5p 5p {per/2 - 5e-12:.4g} {per:.4g})"
    body = line_body(band, vi_bias(vc), ic_lines(ics[round(vc, 3)], band), sel="{vdd}", ref=ref)
    tstop = whole_10ps(T_START + 2.6 * per)
    control = (f"tran {STEP:.3g} {tstop:.5g} uic\n"
               "wrdata delays.txt v(ref) v(fb) v(tap1) v(tap2) v(tap3) v(tap4) v(xline.n0)")
    d, _ = common.run(corner, f"delays_b{band}", body, control, tstop=tstop)
    t, *w = common.read_wrdata(os.path.join(d, "delays.txt"))
    half = corner.vdd / 2
    r = common.crossings(t, w[0], half, True)
    if len(r) < 2:
        raise common.BenchError("delays: ref did not rise twice")
    t0 = r[1]                      # the second ref edge: the line has settled
    out = {}
    for name, v in zip(["fb", "tap1", "tap2", "tap3", "tap4", "mux_out"], w[1:]):
        rise = common.crossings(t, v, half, True)
        fall = common.crossings(t, v, half, False)
        rise, fall = rise[rise > t0], fall[fall > t0]
        if len(rise) == 0 or len(fall) == 0:
            raise common.BenchError(f"delays: {name} did not switch after ref's edge")
        first_rise, first_fall = rise[0] - t0, fall[0] - t0
        if first_rise < first_fall:
            out[name] = ("rises", first_rise)
        else:
            out[name] = ("falls", first_fall)
        common.note(f"ref rise -> {name} {out[name][0]} after {out[name][1]*1e12:.1f} ps "
                    f"(band {band}, vc {vc} V, sel = 1)")
    return out


def run(corner):
    ics = bias_table(corner)
    delays(corner, ics)
    res = [p for band in common.pmap(band_sweep, [(corner, b, ics) for b in BANDS]) for p in band]
    table = {(b, vc): f for b, vc, f in res}
    path = os.path.join(corner.dir, "tuning_table.csv")
    with open(path, "w") as fh:
        fh.write(f"# tuning at {corner.name}: f in GHz of vi + rbias + line free-running\nband,vc_v,f_ghz\n")
        for b, vc, f in res:
            fh.write(f"{b},{vc:.3f},{f:.5f}\n")
    common.note("f (GHz) by band (rows) and vc (columns): " + " ".join(f"{v:.3f}" for v in VC))
    for b in BANDS:
        common.note(f"band {b}: " + " ".join(f"{table[(b, vc)]:.3f}" for vc in VC))
    common.note(f"table written to {path}")
    sp = spans(table)
    for b in BANDS:
        common.note(f"band {b} span over vc 0.125..0.325: {sp[b][0]:.3f} .. {sp[b][1]:.3f} GHz")
    cov = coverage(sp)
    if cov is None:
        raise common.BenchError("no gap-free union of band spans holds 4 GHz: the bands leave a hole")
    common.emit("f_low_ghz", cov[0])
    common.emit("f_high_ghz", cov[1])
    common.emit("overlap_min_pct", overlap_min(sp))
    common.emit("gain_dev_pct", gain_dev(table))
    common.emit("vc_min_v", min(VC))
    common.emit("vc_max_v", max(VC))
