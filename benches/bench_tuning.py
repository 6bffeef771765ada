# ------------------------------------------------------------------
# bench_tuning.py: vi, rbias and line free-running, 8 bands x 9 vc
# ------------------------------------------------------------------
# Each transient starts from an operating point in which .ic holds vi's and rbias's nodes at their
# dc solution at its vc (bias_table) and the line at its static state with sel high: ngspice's own
# operating point of this circuit is not reliable, and with uic the devices' charges start from
# zero, which threw vbp 0.6 V high for the first 0.5 ns at ss. 1 TOhm from every node to ground
# (rshunt) lets the first time point converge where rbias runs on an ideal current. sel falls at T_START and the ring starts from the edge the mux then
# passes; selr and REF stay low, each through its source resistance, and the line's outputs carry
# the gates the top hangs on them (top_loads). The first SKIP_EDGES rising edges of fb are skipped
# and the frequency is the mean over the N_PERIODS periods after them. Each band runs the central
# vc (0.125 to 0.325 V, where every figure is read) from the top down, each run sized from the one
# before; a run that saw too few periods is rerun longer.
# f_low_ghz and f_high_ghz are the ends of the gap-free union of band spans (vc 0.125 to 0.325 V)
# that holds 4 GHz; the f(vc) table goes to tuning_table.csv in the run folder (tools/plot_tuning.py).
import math
import os

import numpy as np

import common

BANDS = list(range(8))
VC = [round(0.100 + 0.025 * i, 3) for i in range(11)]
CENTRAL = (0.125, 0.325)
VC_CENTRAL = [vc for vc in VC if CENTRAL[0] - 1e-9 <= vc <= CENTRAL[1] + 1e-9]
N_PERIODS = 3
MARGIN = 0.4              # periods run past the last one needed
T_START = 0.2e-9          # sel falls here
SKIP_EDGES = 1
STEP = 1e-12
# A frequency read at a maximum step s runs low by about 13 % x (s / T)^2 (band 3 at 0.225 V, tt,
# scratch runs of 13:07 on 2026-12-25: 0.07 % at 2 ps and 0.19 % at 3 ps against 1 ps, and 5 ps
# stalled), and one step held while the period changes across a band tilts its gain: 2 ps in
# every band raised gain_dev_pct from 13.93 to 14.30 % at tt (run of 13:10 on 2026-12-25). So
# each band steps in proportion to its period, band 0 (the worst gain and f_high at every corner)
# at 1 ps as before and band 7 at 2.4 ps. A run that stalls is run again at 1 ps.
BAND_STEP_SCALE = 0.2


def with_fallback(step):
    """step, then STEP for a run that stalls on a longer one."""
    return (step, STEP) if step > STEP else (step,)


def band_steps(band):
    """Maximum time steps of a band's frequency runs, tried in turn while ngspice stalls."""
    return with_fallback(round(STEP * (1 + BAND_STEP_SCALE * band) * 1e13) * 1e-13)


# The bench is among the first commands signoff starts, and the loop at ff waits for its slot, so
# CI gives it a pool of its own (VARCLK_TUNING_JOBS); unset, it takes the benches' pool.
TUNING_JOBS = int(os.environ.get("VARCLK_TUNING_JOBS", "0")) or None


def bits(band):
    return [(band >> k) & 1 for k in (2, 1, 0)]


REF_PERIOD = 2e-9         # REF at 500 MHz
REF_CLOCK = f"pulse(0 {{vdd}} 1.1n 10p 10p {REF_PERIOD / 2 - 10e-12:.4g} {REF_PERIOD:.4g})"
# Each REF edge moves the ring's next edge by up to about 1 ps through vbp and vbn (the receiver
# and the refr replica are starved stages), and the next period gives it back. A frequency taken
# over a few periods then depends on where the REF edges fall in its window (gain_dev_pct moved
# 15.7 to 18.2 % at tt between two REF timings), so the frequency runs hold REF low.
REF_HELD = "0"
SEL_RING = f"pwl(0 {{vdd}} {T_START:.4g} {{vdd}} {T_START + 10e-12:.4g} 0)"


def top_loads(corner, tap4=True):
    """What the top hangs on the line's outputs: the PFD's ref and fb inputs on refr and fb, div8's
    fbd and clock inputs on fbd and tap1, obuf's input on tap4 (tap2 and tap3 carry their wire).
    The gates are read from the blocks' netlists; the loads sit on their own supply."""
    pfd = common.netlist_of(corner, "pfd")
    div8 = common.netlist_of(corner, "div8")
    obuf = common.netlist_of(corner, "obuf")
    return "\n".join([
        common.gate_load("load_pfd_ref", common.gate_devices(pfd, "pfd", "ref")),
        common.gate_load("load_pfd_fb", common.gate_devices(pfd, "pfd", "fb")),
        common.gate_load("load_div8_fbd", common.gate_devices(div8, "div8", "fbd")),
        common.gate_load("load_div8_clk", common.gate_devices(div8, "div8", "clk")),
        common.gate_load("load_obuf_in", common.gate_devices(obuf, "obuf", "in")) if tap4 else "",
        "Vload vload 0 {vdd}",
        "Xlrefr refr vload vss load_pfd_ref",
        "Xlfb fb vload vss load_pfd_fb",
        "Xlfbd fbd vload vss load_div8_fbd",
        "Xlt1 tap1 vload vss load_div8_clk",
        "Xlt4 tap4 vload vss load_obuf_in" if tap4 else ""])


def line_body(corner, band, bias, ic, sel=SEL_RING, selr="0", ref=REF_CLOCK, tap4=True):
    """The line at a band with its drivers and loads as in the top; `bias` holds the lines that make
    vbp and vbn, `ic` the .ic lines of the transient. REF, sel and selr come from
    sources with 10 ps edges through 1 kOhm; sel holds the line open until T_START."""
    b2, b1, b0 = bits(band)
    return f"""{common.supply()}
{bias}
{common.driven_r("ref", ref)}
{common.driven_r("sel", sel)}
{common.driven_r("selr", selr)}
Vb2 band2 0 {{{b2}*vdd}}
Vb1 band1 0 {{{b1}*vdd}}
Vb0 band0 0 {{{b0}*vdd}}
{ic}
{starve_ic(corner)}
Xline ref sel selr band2 band1 band0 vbp vbn refr fb fbd tap1 tap2 tap3 tap4 vdd vss line
{top_loads(corner, tap4)}
.options method=trap klu rshunt=1e12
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


def run_line(corner, tag, body, control, tstop, netlist=None):
    """common.run for a line deck. The first time point after the operating point can fail to
    converge on a high-impedance node of vi or rbias (one point of 88 at ss); such a run is
    repeated once with 100 GOhm from every node to ground (7 pA) in place of 1 TOhm."""
    try:
        return common.run(corner, tag, body, control, tstop=tstop, netlist=netlist)
    except common.BenchError as e:
        if "initial timepoint" not in str(e):
            raise
        common.note(f"{tag}: first time point failed, repeated with rshunt=1e11")
        return common.run(corner, tag, body.replace("rshunt=1e12", "rshunt=1e11"), control,
                          tstop=tstop, netlist=netlist)


def run_stepped(corner, tag, body, control, tstop, steps=(STEP,)):
    """run_line at the first of steps on which ngspice does not stall; control(step) gives the
    control lines. The last step's failure stands."""
    for k, step in enumerate(steps):
        try:
            return run_line(corner, f"{tag}_s{step * 1e13:.0f}" if k else tag, body, control(step),
                            tstop)
        except common.BenchError as e:
            if k == len(steps) - 1 or "timestep too small" not in str(e).lower():
                raise
            # ngspice's message stays out of the log: signoff reads its words as the bench's own
            common.note(f"{tag}: stalled at a {step * 1e12:g} ps step, run again at "
                        f"{steps[k + 1] * 1e12:g} ps")


def ring_freq(corner, tag, body, f_est_ghz, extra_wr="", periods=None, steps=(STEP,)):
    """Run the ring, return (f in Hz, folder). Reruns longer when too few periods were seen.
    periods: the frequency is taken over the first `periods` after the skipped edges (else over
    every period the run saw), so that it does not depend on how long the run was.
    steps: maximum time steps, each tried in turn while ngspice stalls."""
    # the first rising edge of fb comes about one period after sel falls
    tstop = T_START + (1 + SKIP_EDGES + N_PERIODS + MARGIN) / (f_est_ghz * 1e9)
    for attempt in range(3):
        tstop = whole_10ps(tstop)
        control = lambda step: f"tran {step:.3g} {tstop:.5g}\nwrdata wave.txt v(fb){extra_wr}"
        d, _ = run_stepped(corner, tag, body, control, tstop, steps)
        w = common.read_wrdata(os.path.join(d, "wave.txt"))
        t, fb = w[0], w[1]
        r = common.crossings(t, fb, corner.vdd / 2, True)
        r = r[r > T_START][SKIP_EDGES:]
        if len(r) >= N_PERIODS + 1:
            if periods:
                r = r[:periods + 1]
            return (len(r) - 1) / (r[-1] - r[0]), d, w
        tstop = T_START + 1.5 * (tstop - T_START)
        common.note(f"{tag}: {max(len(r) - 1, 0)} periods seen, rerun to {tstop * 1e9:.2f} ns")
    raise common.BenchError(f"{tag}: fewer than {N_PERIODS} periods after {tstop:.3g} s: the ring "
                            f"does not oscillate")


def band_sweep(args, vcs=VC, periods=None, steps=(STEP,)):
    """One band, vc from the top down: each run is sized from the frequency of the one before.
    periods and steps: as in ring_freq; steps may also be a function that gives them from the
    frequency (Hz) of the run before (None for the band's first run)."""
    corner, band, ics = args
    out = []
    f_est = est_ghz(corner, band, vcs[-1])
    f_before = None
    for vc in reversed(vcs):
        f, _, _ = ring_freq(corner, f"b{band}_vc{vc:.3f}",
                            line_body(corner, band, vi_bias(vc), ic_lines(ics[round(vc, 3)], band),
                                      ref=REF_HELD), f_est, periods=periods,
                            steps=steps(f_before) if callable(steps) else steps)
        out.append((band, vc, f / 1e9))
        f_before = f
        f_est = 0.95 * f / 1e9      # the next vc is 25 mV lower: about 3 % slower
    return out[::-1]


def spans(table):
    """Per band: (low, high) of f over the central 80 %."""
    out = {}
    for b in BANDS:
        fs = [f for (bb, vc), f in table.items() if bb == b and CENTRAL[0] - 1e-9 <= vc <= CENTRAL[1] + 1e-9]
        if len(fs) < 2 or not all(math.isfinite(f) and f > 0 for f in fs):
            raise common.BenchError(f"band {b}: no frequencies over the central range")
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
    """Least shared span of adjacent bands over the narrower band's span, in %."""
    worst = None
    for b in BANDS[:-1]:
        (l0, h0), (l1, h1) = sp[b], sp[b + 1]
        if min(h0 - l0, h1 - l1) <= 0:
            raise common.BenchError(f"band {b} or {b + 1} spans no frequency")
        shared = max(0.0, min(h0, h1) - max(l0, l1))
        pct = 100.0 * shared / min(h0 - l0, h1 - l1)
        common.note(f"overlap band {b}/{b + 1}: {pct:.1f} %")
        worst = pct if worst is None else min(worst, pct)
    return worst


def gain_dev(table):
    """Worst |gain / band mean - 1| in %, gain = df/dvc between adjacent points of the central 80 %.
    A gain that is not positive fails the bench."""
    worst = 0.0
    vs = VC_CENTRAL
    for b in BANDS:
        g = [(table[(b, vs[i + 1])] - table[(b, vs[i])]) / (vs[i + 1] - vs[i]) for i in range(len(vs) - 1)]
        if min(g) <= 0:
            raise common.BenchError(f"band {b}: gain df/dvc not positive: {g}")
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


# vi's and rbias's nodes, from the dc sweep, hold each transient's operating point: ngspice's own
# operating point of vi's loops together with the line is not reliable.
IC_NODES = ["xvi.x", "xvi.y", "xvi.gf", "xvi.d", "xvi.g", "xvi.p", "xvi.nb", "xvi.pb",
            "iline", "vbn", "vbp", "xrb.pc", "xrb.nc", "xrb.pr"]
# the line held open by sel = 1 with ref = 0
LINE_IC = ("v(xline.n0)=0 v(xline.n1)={vdd} v(xline.n2)=0 v(xline.n3)={vdd} v(xline.n4)=0 "
           "v(xline.n5)={vdd} v(xline.selb)=0 v(xline.na)={vdd} v(xline.nb)={vdd} "
           "v(xline.refb)={vdd} v(xline.refi)=0 v(xline.nar)={vdd} v(xline.n0r)=0 v(xline.d1r)={vdd} "
           "v(xline.rbm)={vdd} v(xline.nbf)=0 v(xline.n0f)={vdd} v(xline.d1f)=0 v(xline.d2f)={vdd} "
           "v(xline.d3f)=0 v(xline.d4f)={vdd} v(xline.d5f)=0 v(xline.fbm)=0 "
           "v(ref)=0 v(sel)={vdd} v(selr)=0 v(refr)=0 v(fb)={vdd} v(fbd)={vdd}")


def line_ic(band):
    """.ic of the line held open by sel = 1 with ref and selr low."""
    b = bits(band)
    bb = " ".join(f"v(xline.bandb{j})={{vdd}}" if not b[2 - j] else f"v(xline.bandb{j})=0" for j in range(3))
    return f".ic {LINE_IC} {bb}"


def starve_ic(corner):
    """.ic at vdd for the drain of every pull-up starving device of the line (gate on vbp)."""
    nodes = [l.split()[1] for l in common.subckt_lines(common.netlist_of(corner, "line"), "line")[1:]
             if len(l.split()) > 5 and l.split()[2] == "vbp" and l.split()[5].startswith("pmos")]
    if not nodes:
        raise common.BenchError("line netlist: no pull-up starving device on vbp")
    return ".ic " + " ".join(f"v(xline.{n})={{vdd}}" for n in nodes)


def ic_lines(ic, band):
    return ".ic " + " ".join(f"v({n})={v:.5g}" for n, v in ic.items()) + "\n" + line_ic(band)


DELAY_PERIOD = 1.5e-9     # the open line settles well within half a period


def delays(corner, ics, band=3, vc=0.225):
    """sel = 1: the line follows ref as an open delay line; delays from ref's rising edge."""
    per = DELAY_PERIOD
    ref = f"pulse(0 {{vdd}} {T_START:.4g} 5p 5p {per/2 - 5e-12:.4g} {per:.4g})"
    body = line_body(corner, band, vi_bias(vc), ic_lines(ics[round(vc, 3)], band), sel="{vdd}",
                     selr="{vdd}", ref=ref)
    tstop = whole_10ps(T_START + 2.6 * per)
    control = (f"tran {STEP:.3g} {tstop:.5g}\n"
               "wrdata delays.txt v(ref) v(fb) v(tap1) v(tap2) v(tap3) v(tap4) v(xline.n0) v(refr) v(fbd)")
    d, _ = run_line(corner, f"delays_b{band}", body, control, tstop)
    t, *w = common.read_wrdata(os.path.join(d, "delays.txt"))
    half = corner.vdd / 2
    r = common.crossings(t, w[0], half, True)
    if len(r) < 2:
        raise common.BenchError("delays: ref did not rise twice")
    t0 = r[1]                      # the second ref edge: the line has settled
    out = {}
    for name, v in zip(["fb", "tap1", "tap2", "tap3", "tap4", "mux_out", "refr", "fbd"], w[1:]):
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
    # delays() serves no figure here: the model bench runs it for its own fit
    ics = bias_table(corner)
    # The first run of a band is sized from a low estimate and sees more periods than the
    # others, so every run is read over exactly N_PERIODS.
    sweep = lambda args: band_sweep(args, VC_CENTRAL, N_PERIODS, band_steps(args[1]))
    sweeps = common.pmap(sweep, [(corner, b, ics) for b in BANDS], TUNING_JOBS)
    res = [p for band in sweeps for p in band]
    table = {(b, vc): f for b, vc, f in res}
    path = os.path.join(corner.dir, "tuning_table.csv")
    with open(path, "w") as fh:
        fh.write(f"# tuning at {corner.name}: f in GHz of vi + rbias + line free-running\nband,vc_v,f_ghz\n")
        for b, vc, f in res:
            fh.write(f"{b},{vc:.3f},{f:.5f}\n")
    common.note("f (GHz) by band (rows) and vc (columns): " + " ".join(f"{v:.3f}" for v in VC_CENTRAL))
    for b in BANDS:
        common.note(f"band {b}: " + " ".join(f"{table[(b, vc)]:.3f}" for vc in VC_CENTRAL))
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
    common.note(f"control range swept: {min(VC_CENTRAL)} to {max(VC_CENTRAL)} V")
