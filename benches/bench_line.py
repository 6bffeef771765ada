"""line: the replica bias and the line on an ideal I_line, free-running, every band.

An ideal current source (from ground, so rbias's supply carries only rbias) drives rbias's iline;
rbias's vbp/vbn starve the line; fb and the taps drive a 2-fin inverter each, icp_ref goes into
0.3 V. The current is swept over the corner's I_line range: the span vi gives over vc 0.125 to
0.325 V at that corner (I_RANGE_UA, from `signoff sim ... vi --corner C`; 5 points). rbias and the
line have their own supplies so that each one's power is measured apart. Transients start at the
dc point of rbias (uic) with sel = 1, and sel falls at 0.3 ns (as in the tuning bench).

Figures:
  dfdi_dev_pct        df/dI between adjacent points; worst |slope/band mean - 1| over every band, %
  unstarved_share_pct fit T(I) = a/I + b in band 0 (least squares); b/T at the top current, %
  power_mw            line supply power at 4.8 GHz, interpolated in I, worst band that reaches it
  rbias_match_pct     a replica of a line stage (sizes read from the line's netlist) on vbp/vbn,
                      output held at vdd/2: |I_pull-up / I_pull-down - 1| worst over the range, %
  rbias_power_mw      rbias supply power at the top current
"""
import os
import re

import numpy as np

import common
import bench_tuning as bt

# I_line over vc 0.125..0.325 V, from the vi bench (vi's dc sweep) at each corner, in uA
I_RANGE_UA = {"tt": (151.0, 216.0), "ss": (104.0, 155.0), "ff": (214.0, 298.0)}
N_POINTS = 5
RB_NODES = ["iline", "vbn", "vbp", "xrb.pc", "xrb.nc", "xrb.pr"]


def currents(corner):
    lo, hi = I_RANGE_UA[corner.name]
    return [round(lo + (hi - lo) * k / (N_POINTS - 1), 2) for k in range(N_POINTS)]


def bias(i_ua):
    return f"""Iin 0 iline {i_ua}u
Vddr vddr 0 {{vdd}}
Xrb iline vbp vbn icp_ref vddr vss rbias
Vicp icp_ref 0 0.3"""


def stage_sizes(corner):
    """l and nfin of the first starved inverter's four devices, from the line's netlist."""
    text = open(corner.netlist).read()
    sub = text[text.lower().index(".subckt line "):]
    out = {}
    for dev in ("PS1", "PW1", "NW1", "NS1"):
        m = re.search(rf"^N{dev}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=(\S+)\s+nfin=(\d+)", sub, re.M)
        if not m:
            raise common.BenchError(f"line netlist: no device N{dev}")
        out[dev] = (m.group(1), m.group(2), int(m.group(3)))
    return out


def rbias_dc(corner):
    """rbias on the ideal current: node voltages (for .ic), supply power, replica stage match."""
    lo, hi = I_RANGE_UA[corner.name]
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
    ics = {round(i_in[k] * 1e6, 2): {n: w[j + 1][k] for j, n in enumerate(RB_NODES)}
           for k in range(len(i_in))}
    # the pull-up sources current into Vup's + node, the pull-down draws it out of Vdn's
    match = [abs(iup[k] / -idn[k] - 1) * 100 for k in range(len(i_in))]
    for k in range(len(i_in)):
        common.note(f"I_line {i_in[k]*1e6:.1f} uA: replica stage pull-up {iup[k]*1e6:.2f} uA, "
                    f"pull-down {-idn[k]*1e6:.2f} uA, vbn {w[2][k]:.3f} V, vbp {w[3][k]:.3f} V, "
                    f"rbias supply {-iddr[k]*1e6:.1f} uA")
    return ics, max(match), -iddr[-1] * corner.vdd * 1e3


def point(args):
    corner, band, i_ua, ic = args
    body = bt.line_body(band, bias(i_ua), bt.ic_lines(ic, band))
    f_est = bt.est_ghz(corner, band, 0.125 + 0.2 * (i_ua - currents(corner)[0])
                       / (currents(corner)[-1] - currents(corner)[0]))
    f, d, w = bt.ring_freq(corner, f"line_b{band}_i{i_ua:g}", body, f_est, extra_wr=" i(Vdd)")
    t, fb, idd = w[0], w[1], w[2]
    r = common.crossings(t, fb, corner.vdd / 2, True)
    r = r[r > bt.T_START][bt.SKIP_EDGES:]
    m = (t >= r[0]) & (t <= r[-1])
    p_line = -np.trapezoid(idd[m], t[m]) / (r[-1] - r[0]) * corner.vdd
    return band, i_ua, f, p_line


def run(corner):
    ics, match, rb_power = rbias_dc(corner)
    cur = currents(corner)
    jobs = [(corner, b, i, ics[i]) for b in bt.BANDS for i in cur]
    res = common.pmap(point, jobs)
    f = {(b, i): fr for b, i, fr, _ in res}
    p = {(b, i): pw for b, i, _, pw in res}
    common.note("I_line (uA): " + " ".join(f"{i:g}" for i in cur))
    worst = 0.0
    for b in bt.BANDS:
        fs = [f[(b, i)] for i in cur]
        sl = [(fs[k + 1] - fs[k]) / (cur[k + 1] - cur[k]) for k in range(len(cur) - 1)]
        mean = sum(sl) / len(sl)
        dev = max(abs(x / mean - 1) for x in sl) * 100
        worst = max(worst, dev)
        common.note(f"band {b}: f (GHz) " + " ".join(f"{x/1e9:.3f}" for x in fs)
                    + f"; df/dI worst deviation {dev:.1f} %; line power (mW) "
                    + " ".join(f"{p[(b, i)]*1e3:.3f}" for i in cur))
    # T(I) = a/I + b in band 0
    I = np.array(cur) * 1e-6
    T = np.array([1 / f[(0, i)] for i in cur])
    A = np.vstack([1 / I, np.ones_like(I)]).T
    (a, b0), *_ = np.linalg.lstsq(A, T, rcond=None)
    share = b0 / T[-1] * 100
    common.note(f"band 0: T = a/I + b with a = {a:.4g} A.s, b = {b0*1e12:.1f} ps; at the top "
                f"current T = {T[-1]*1e12:.1f} ps")
    # power at 4.8 GHz: worst band whose range holds it
    p48 = []
    for b in bt.BANDS:
        fs = np.array([f[(b, i)] for i in cur])
        if fs[0] <= 4.8e9 <= fs[-1]:
            ps = np.array([p[(b, i)] for i in cur])
            p48.append(float(np.interp(4.8e9, fs, ps)))
            common.note(f"band {b} reaches 4.8 GHz: line power {p48[-1]*1e3:.3f} mW there")
    if not p48:
        raise common.BenchError("no band reaches 4.8 GHz over the current range")
    common.emit("dfdi_dev_pct", worst)
    common.emit("unstarved_share_pct", share)
    common.emit("power_mw", max(p48) * 1e3)
    common.emit("rbias_match_pct", match)
    common.emit("rbias_power_mw", rb_power)
