# ------------------------------------------------------------------
# model_fit.py: model parameters from the corner's block runs
# ------------------------------------------------------------------
import math
import os
import re

import numpy as np

import bench_cp
import bench_div8
import bench_loop
import bench_pfd
import bench_pfd_logic
import bench_tuning
import bench_vi
import common

BANDS = list(range(8))
VC_GRID = [round(0.100 + 0.025 * k, 3) for k in range(11)]
TRIMS = list(range(-32, 32))
F_RING = bench_loop.F_RING
G_CHARGE = bench_loop.G_NOM
CHARGE_TRIMS = bench_loop.NULL_TRIMS
VMID = bench_cp.VMID
CENTRAL = (0.125, 0.325)

# Band sweep steps: a band's first run takes the tuning bench's 1 ps, and each later run the
# longest step of BAND_STEPS that leaves BAND_PERIOD_STEPS steps in a period of the run before
# (every step divides the 10 ps grid of the runs' ends). The period error of the step grows with
# its square: at 2 ps f read 0.06 % low at 4.5 GHz and 0.24 % low at 7.4 GHz (tt, run of 13:16 on 2026-12-25).
# At tt band 7 took 13 734 timepoints at 2 ps and 20 358 at 1.25 ps, against 24 774 at 1 ps.
BAND_STEPS = (2e-12, 1.25e-12)
BAND_PERIOD_STEPS = 105

# The runs next to F_RING keep 1 ps, because the lock vc interpolated between them sets the pump's
# dc and charge runs. A lock vc 0.4 mV higher moved CP_LEAKAGE, a few pA in hold, by 21 % (tt).
LOCK_F_BEFORE = (3.9e9, 4.6e9)

# names in the order of model/varclk_params.sv
SCALARS = ["VDD", "VI_I0", "VI_GM", "RBIAS_RATIO", "CP_UNIT_PER_IREF", "CP_VC_SLOPE",
           "CP_VC_CENTRE", "CP_DN_OFFSET", "CP_TAIL", "CP_PULSE_GAIN", "CP_LEAKAGE", "LF_C_LOOP",
           "LF_VLO", "LF_VMID", "LF_VHI", "LF_PRESET_TAU", "MUX_REF_SHARE", "MUX_RING_SHARE", "TAP1_SHARE",
           "TAP4_SHARE", "FBD_SHARE", "REPLICA_BUFFER_DELAY", "REPLICA_SKEW", "PFD_DELAY",
           "PFD_RESET", "PFD_WINDOW", "PFD_LATE_OFFSET", "PFD_DN_SKEW", "PFD_FINE_KICK",
           "PFD_ARBITER_DELAY",
           "DIV8_OPEN_DELAY", "DIV8_CLOSE_DELAY", "DIV8_RELEASE_DELAY", "DIV8_CLOCK_DELAY",
           "OBUF_DELAY"]


def trim_name(code):
    return f"CP_DN_{'M' if code < 0 else 'P'}{abs(code)}"


def table_name(band, vc):
    return f"F_BAND{band}_VC{round(vc * 1000):03d}"


NAMES = (SCALARS + [trim_name(c) for c in TRIMS]
         + [table_name(b, v) for b in BANDS for v in VC_GRID])

# physical ranges: a fitted value outside its range fails the fit
RANGES = {
    "VDD": (0.5, 0.9), "VI_I0": (-1e-3, 1e-3), "VI_GM": (1e-5, 1e-2),
    "RBIAS_RATIO": (2.0, 100.0), "CP_UNIT_PER_IREF": (1e-3, 1.0), "CP_VC_SLOPE": (-2.0, 2.0),
    "CP_VC_CENTRE": (0.1, 0.35), "CP_DN_OFFSET": (-0.2, 0.2), "CP_TAIL": (0.0, 1e-9),
    "CP_PULSE_GAIN": (0.5, 2.0),
    "CP_LEAKAGE": (-1e-9, 1e-9), "LF_C_LOOP": (1e-14, 1e-11), "LF_VLO": (0.05, 0.2),
    "LF_VMID": (0.15, 0.3), "LF_VHI": (0.25, 0.4), "LF_PRESET_TAU": (1e-11, 1e-7),
    "MUX_REF_SHARE": (0.01, 1.0), "MUX_RING_SHARE": (0.01, 1.0), "TAP1_SHARE": (0.01, 1.0),
    "TAP4_SHARE": (0.1, 2.0), "FBD_SHARE": (0.1, 2.0), "REPLICA_BUFFER_DELAY": (0.0, 1e-10),
    "REPLICA_SKEW": (-1e-11, 1e-11), "PFD_DELAY": (1e-12, 1e-10), "PFD_RESET": (5e-12, 1e-10),
    "PFD_WINDOW": (1e-12, 5e-11), "PFD_LATE_OFFSET": (-5e-12, 5e-12),
    "PFD_DN_SKEW": (-5e-11, 5e-11),
    "PFD_FINE_KICK": (5e-11, 2e-9), "PFD_ARBITER_DELAY": (1e-12, 2e-10),
    "DIV8_OPEN_DELAY": (1e-12, 1e-10), "DIV8_CLOSE_DELAY": (1e-12, 1e-10),
    "DIV8_RELEASE_DELAY": (1e-12, 1e-10), "DIV8_CLOCK_DELAY": (1e-12, 1e-10),
    "OBUF_DELAY": (1e-12, 2e-10)}
TRIM_RANGE = (-0.6, 0.6)
F_RANGE = (0.5e9, 20e9)


# ------------------------------------------------------------------
# fitting arithmetic
# ------------------------------------------------------------------

def finite(values, what):
    a = np.asarray(values, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise common.BenchError(f"{what}: missing or garbled values")
    return a


def line_fit(x, y, what):
    """(intercept, slope) of the least-squares line through (x, y)."""
    x, y = finite(x, what), finite(y, what)
    if x.shape != y.shape or len(x) < 2 or np.ptp(x) == 0:
        raise common.BenchError(f"{what}: {len(x)} points cannot fix a line")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def vi_line(vc, iline):
    """VI_I0, VI_GM: I_line = I0 + GM*vc fitted over the central range."""
    vc, iline = finite(vc, "vi"), finite(iline, "vi")
    m = (vc >= CENTRAL[0] - 1e-9) & (vc <= CENTRAL[1] + 1e-9)
    i0, gm = line_fit(vc[m], iline[m], "vi")
    if not gm > 0:
        raise common.BenchError(f"vi: I_line does not rise with vc ({gm:.3g} A/V)")
    return i0, gm


def trim_table(codes, down):
    """{code: DN(t)/DN(0) - 1} from the DN current at every code -32..31."""
    codes = list(codes)
    down = finite(down, "trim table")
    if codes != TRIMS or len(down) != len(TRIMS):
        raise common.BenchError("trim table: every code -32..31 is needed, in order")
    d0 = down[TRIMS.index(0)]
    if not d0 > 0:
        raise common.BenchError(f"trim table: DN at code 0 is {d0:.3g} A")
    table = {c: float(x / d0 - 1) for c, x in zip(codes, down)}
    if not table[31] > table[-32]:
        raise common.BenchError("trim table: DN does not rise from code -32 to 31")
    return table


def trim_slope(table, codes):
    """Mean change of DN/DN(0) a code over `codes` (least squares)."""
    return line_fit(list(codes), [table[c] for c in codes], "trim slope")[1]


def pump_tail(b, c, dn_slope, dn_offset, reset):
    """CP_TAIL such that the model's charge a trim step over its charge a second of skew equals
    the transistors' b / c. In the model UP and DN each conduct for the reset pulse plus the tail
    at zero skew, so a trim step moves the charge by -I (1 + offset) dn_slope (reset + tail) and a
    second of skew by I."""
    for v, what in ((b, "charge a step"), (c, "charge a second"), (dn_slope, "DN step"),
                    (reset, "reset")):
        if not math.isfinite(v):
            raise common.BenchError(f"pump tail: {what} is not finite")
    if not b < 0:
        raise common.BenchError(f"pump tail: the charge does not fall with the trim ({b:.3g} C)")
    if not c > 0:
        raise common.BenchError(f"pump tail: a later fb does not raise the charge ({c:.3g} C/s)")
    if not dn_slope > 0:
        raise common.BenchError(f"pump tail: DN does not rise with the trim ({dn_slope:.3g})")
    width = -b / c / ((1 + dn_offset) * dn_slope)
    return width - reset


def exp_tau(t, v, t0, v_end):
    """Time constant of v approaching v_end from its value at t0: the time to 1 - 1/e of the way."""
    t, v = finite(t, "preset"), finite(v, "preset")
    v0 = float(np.interp(t0, t, v))
    if abs(v_end - v0) < 1e-3:
        raise common.BenchError("preset: the step is under 1 mV")
    target = v_end - (v_end - v0) / math.e
    m = t >= t0
    s = (v[m] - target) * np.sign(v_end - v0)
    k = np.where(s >= 0)[0]
    if len(k) == 0 or k[0] == 0:
        raise common.BenchError("preset: vc never came within 1/e of its level")
    i = k[0]
    tt, ss = t[m], s
    return float(tt[i - 1] - ss[i - 1] * (tt[i] - tt[i - 1]) / (ss[i] - ss[i - 1]) - t0)


def next_after(starts, targets):
    """For each start, the delay to the first target edge after it (starts with none are left out)."""
    targets = np.asarray(targets, dtype=float)
    out = []
    for a in starts:
        later = targets[targets > a]
        if len(later):
            out.append(float(later[0] - a))
    if not out:
        raise common.BenchError("no edge follows the reference edges")
    return np.array(out)


def lock_band(table):
    """(band, vc) where the table gives F_RING in the band with the largest share of its span
    over the central range on either side (the plant test's rule)."""
    best = None
    for b in BANDS:
        lo, hi = table[(b, CENTRAL[0])], table[(b, CENTRAL[1])]
        if not hi > lo:
            raise common.BenchError(f"band {b}: f does not rise with vc")
        margin = min(F_RING - lo, hi - F_RING) / (hi - lo)
        if best is None or margin > best[1]:
            best = (b, margin)
    band = best[0]
    if best[1] < 0:
        raise common.BenchError(f"no band holds {F_RING / 1e9:.1f} GHz over vc {CENTRAL}")
    fs = [table[(band, v)] for v in VC_GRID]
    if np.any(np.diff(fs) <= 0):
        raise common.BenchError(f"band {band}: f is not monotonic in vc")
    return band, float(np.interp(F_RING, fs, VC_GRID))


def check(params, sources):
    """Every name present once with a source, finite and inside its range."""
    missing = [n for n in NAMES if n not in params or n not in sources]
    extra = [n for n in params if n not in NAMES]
    if missing or extra:
        raise common.BenchError(f"parameters missing {missing[:5]}, unknown {extra[:5]}")
    for name in NAMES:
        v = params[name]
        if name.startswith("F_BAND"):
            lo, hi = F_RANGE
        elif name.startswith("CP_DN_") and name != "CP_DN_OFFSET":
            lo, hi = TRIM_RANGE
        else:
            lo, hi = RANGES[name]
        if not (isinstance(v, float) and math.isfinite(v) and lo <= v <= hi):
            raise common.BenchError(f"{name} = {v!r} is outside {lo:g} .. {hi:g}")


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def tagged(corner, prefix):
    """A copy of the corner whose run folder is a subfolder, so that reused deck builders that name
    their own runs land under a fit_ folder."""
    c = object.__new__(common.Corner)
    c.__dict__.update(corner.__dict__)
    c.dir = os.path.join(corner.dir, prefix)
    os.makedirs(c.dir, exist_ok=True)
    return c


def with_netlist(corner, netlist):
    if netlist is None:
        return corner
    c = object.__new__(common.Corner)
    c.__dict__.update(corner.__dict__)
    c.netlist = netlist
    return c


def band_step(f_before):
    """Step of a band sweep's run after one at f_before (Hz); 1 ps for a band's first run."""
    if f_before is not None and not LOCK_F_BEFORE[0] <= f_before <= LOCK_F_BEFORE[1]:
        for step in BAND_STEPS:
            if step * f_before * BAND_PERIOD_STEPS <= 1:
                return step
    return bench_tuning.STEP


def band_steps(f_before):
    """band_step and then 1 ps: a run that stalls on the longer step runs again at 1 ps (three
    bands of eight stopped on vi at 2 ps at ff in the run of 14:33 on 2026-12-25)."""
    return bench_tuning.with_fallback(band_step(f_before))


def run_pump_dc(corner, vc):
    """The pump at G = 32 from one deck of operating points: DN at every trim code at vc, UP at vc,
    the current into vc in hold, UP at the levels of the grid with vi's input held at VMID, and
    I_line and I_ref at VMID."""
    v = corner.vdd
    body = bench_cp.deck(corner, dn=1, t=0, vc=vc)
    steps = []

    def point(label, extra=""):
        steps.extend(["op", f"echo POINT {label}", "print i(Vvc)" + extra])

    for code in TRIMS:
        for i, b in enumerate(bench_cp.code_bits(code)):
            steps.append(f"alter Vt{i}_src dc = {v * b}")
        point(f"dn {code}")
    for i in range(bench_cp.TRIM_BITS):
        steps.append(f"alter Vt{i}_src dc = 0")
    steps += ["alter Vdn_src dc = 0", f"alter Vup_src dc = {v}"]
    point("up lock")
    steps += [f"alter Vhold dc = {v}", "alter Vup_src dc = 0"]
    point("hold lock")
    steps += ["alter Vhold dc = 0", f"alter Vup_src dc = {v}"]
    for level in VC_GRID:
        steps.append(f"alter Vvc dc = {level}")
        point(f"up {level:.3f}", "\nprint @n.xcp.nm1[ids]")
    steps += [f"alter Vvc dc = {VMID}", "op", "echo POINT bias",
              "print @n.xrb.nna[ids] @n.xcp.nm1[ids]"]
    control = "save all @n.xrb.nna[ids] @n.xcp.nm1[ids]\n" + "\n".join(steps)
    _, log = common.run(corner, "fit_pump_dc", body, control)
    return parse_points(log)


def parse_points(log):
    """{label: [numbers printed after it]} from 'POINT label' echoes and ngspice's print lines."""
    out, label = {}, None
    for line in log.splitlines():
        m = re.match(r"^POINT (.+)$", line.strip())
        if m:
            label = m.group(1)
            if label in out:
                raise common.BenchError(f"point {label} printed twice")
            out[label] = []
            continue
        m = re.match(r"^\S+\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if m and label is not None:
            out[label].append(float(m.group(1)))
    return out


def pump_points(points, vc_levels=VC_GRID):
    """The dc deck's numbers: DN at each code, UP and hold at the lock vc, UP over the grid, and
    (I_line, I_ref) at VMID. Raises when a point is missing."""
    def one(label, n=1):
        vals = points.get(label)
        if vals is None or len(vals) != n:
            raise common.BenchError(f"pump dc: point {label} has {vals!r}")
        return vals if n > 1 else vals[0]
    # i(Vvc) is the current the circuit pushes into vc; DN pulls it out
    down = [-one(f"dn {c}") for c in TRIMS]
    up = one("up lock")
    leak_out = -one("hold lock")
    up_grid = [one(f"up {x:.3f}", 2) for x in vc_levels]
    iline, iref = one("bias", 2)
    return down, up, leak_out, up_grid, iline, iref


def run_presets(corner):
    """The filter's ladder (pump in hold): preset 1 from the operating point, 3 from T1, 2 from T2.
    Returns time, vc and the switching times."""
    t1, t2, tstop = 5e-9, 45e-9, 85e-9
    v = corner.vdd
    body = bench_cp.deck(corner, hold=1, preset=1, vc=None)
    p1 = f"PWL(0 0 {t1:.4e} 0 {t1 + 20e-12:.4e} {v} {t2:.4e} {v} {t2 + 20e-12:.4e} {v})"
    p0 = f"PWL(0 {v} {t1:.4e} {v} {t1 + 20e-12:.4e} {v} {t2:.4e} {v} {t2 + 20e-12:.4e} 0)"
    body = re.sub(r"(?m)^Vp1 preset1 0 .*$", f"Vp1 preset1 0 {p1}", body)
    body = re.sub(r"(?m)^Vp0 preset0 0 .*$", f"Vp0 preset0 0 {p0}", body)
    control = f"tran 10p {tstop:.5e} 0 50p\nwrdata lvl.txt v(vc)"
    d, _ = common.run(corner, "fit_presets", body, control, tstop=tstop)
    t, vc = common.read_wrdata(os.path.join(d, "lvl.txt"))
    return t, vc, t1, t2, tstop


def presets_fit(t, vc, t1, t2, tstop, avg=3e-9):
    lo = bench_cp.averages(t, vc, [t1], avg)[0]
    hi = bench_cp.averages(t, vc, [t2], avg)[0]
    mid = bench_cp.averages(t, vc, [tstop], avg)[0]
    if not lo < mid < hi:
        raise common.BenchError(f"presets out of order: {lo:.4f}, {mid:.4f}, {hi:.4f} V")
    tau = 0.5 * (exp_tau(t, vc, t1, hi) + exp_tau(t, vc, t2, mid))
    return lo, mid, hi, tau


def run_line(corner, ics):
    """The open line's delays from REF (band 3, vc VMID) and the free ring's edges at the same point:
    (delays {name: s}, f, ring waves t, n5, n0, fb, fbd)."""
    delays = bench_tuning.delays(corner, ics, band=3, vc=VMID)
    body = bench_tuning.line_body(corner, 3, bench_tuning.vi_bias(VMID),
                                  bench_tuning.ic_lines(ics[VMID], 3), ref=bench_tuning.REF_HELD)
    f, _, w = bench_tuning.ring_freq(corner, "ring_b3", body, 4.0,
                                     extra_wr=" v(xline.n5) v(xline.n0) v(fbd)")
    return delays, f, w


def line_fit_shares(delays, f, t, fb, n5, n0, fbd, vdd):
    """Shares of the half period 1/(2f) and the replica delays, from the open line's delays after
    REF's rise and the free ring's edges."""
    half = 0.5 / f
    for name in ("mux_out", "tap1", "tap4", "refr"):
        if name not in delays:
            raise common.BenchError(f"line: no delay of {name}")
    n0_delay = delays["mux_out"][1]
    h = vdd / 2
    edges = lambda v: np.sort(np.concatenate([common.crossings(t, v, h, True),
                                              common.crossings(t, v, h, False)]))
    skip = bench_tuning.T_START + 0.3e-9
    n5_rise = common.crossings(t, n5, h, True)
    n5_rise = n5_rise[n5_rise > skip]
    n5_all = edges(n5)
    n5_all = n5_all[n5_all > skip]
    if len(n5_rise) < 2:
        raise common.BenchError("line: the ring's n5 rose fewer than twice")
    ring_mux = float(np.mean(next_after(n5_all, edges(n0))))
    ring_fb = float(np.mean(next_after(n5_all, edges(fb))))
    fbd_delay = float(np.mean(next_after(n5_rise, common.crossings(t, fbd, h, True))))
    replica = delays["refr"][1] - n0_delay
    return {"MUX_REF_SHARE": n0_delay / half,
            "MUX_RING_SHARE": ring_mux / half,
            "TAP1_SHARE": (delays["tap1"][1] - n0_delay) / half,
            "TAP4_SHARE": (delays["tap4"][1] - n0_delay) / half,
            "FBD_SHARE": fbd_delay / half,
            "REPLICA_BUFFER_DELAY": replica,
            "REPLICA_SKEW": ring_fb - ring_mux - replica}


PFD_EXTRA = " v(ref) v(fb) v(sel)"
LATE_SKEWS = [k * 0.25e-12 for k in range(-3, 4)]
WINDOW_SKEWS = [k * 1e-12 for k in range(5, 14)]

# a warm-up, a quiet cycle, then the fine-kick cycles of the pfd_logic bench's run
FINE_CYCLES = [dict(skew=0.0), dict(), dict(fine=1), dict(fine=1, req1=1), dict(fine=1, req1=1),
               dict(fine=1, req0=1), dict(fine=1, req0=1)]


def pfd_run(corner, tag, cycles, tmax):
    """bench_pfd's deck with the PFD's input pins written after its own columns."""
    body, control, tstop, edges = bench_pfd.deck(corner, cycles, tmax)
    control = control.replace("kick_dn) pdd", "kick_dn) pdd" + PFD_EXTRA)
    if PFD_EXTRA not in control:
        raise common.BenchError("pfd deck: its wrdata line changed, the input pins are not written")
    d, _ = common.run(corner, tag, body, control, tstop=tstop)
    return common.read_wrdata(os.path.join(d, "wave.txt")), edges


def fine_run(corner):
    """The fine UP pulse (kick_fine with req1, from REF edge 3) and the fine DN pulse (with req0,
    from edge 5): (UP width, DN width) in s."""
    body, control, tstop, edges = bench_pfd.deck(corner, FINE_CYCLES, bench_pfd.STEP_LOGIC)
    d, _ = common.run(corner, "fit_pfd_fine", body, control, tstop=tstop)
    t, up, dn, late, inwin, miss, kup, kdn, pdd = common.read_wrdata(os.path.join(d, "wave.txt"))
    half = bench_pfd.T / 2
    fu, fd = bench_pfd_logic.fine_pulses(t, kup, kdn, corner.vdd / 2,
                                         (edges[2] + half, edges[4] + half),
                                         (edges[4] + half, edges[6] + half))
    return bench_pfd.width(fu), bench_pfd.width(fd)


def pfd_pulse_fit(cols, edges, vdd, k=1):
    """PFD_DELAY (input pin to up or dn, mean of both) and PFD_RESET (later rise to the falls) in
    window k at zero skew."""
    t, up, dn = cols[0], cols[1], cols[2]
    ref, fb = cols[9], cols[10]
    h = vdd / 2
    a, b = edges[k] - bench_pfd.HALF_WIN, edges[k] + bench_pfd.T / 2
    pu, pd = bench_pfd.pulses(t, up, h, a, b), bench_pfd.pulses(t, dn, h, a, b)
    if pu is None or pd is None:
        raise common.BenchError(f"pfd: no up or dn pulse in window {k}")
    r_ref = common.crossings(t, ref, h, True)
    r_fb = common.crossings(t, fb, h, True)
    r_ref, r_fb = r_ref[(r_ref > a) & (r_ref < b)], r_fb[(r_fb > a) & (r_fb < b)]
    if len(r_ref) == 0 or len(r_fb) == 0:
        raise common.BenchError(f"pfd: no ref or fb edge in window {k}")
    delay = 0.5 * ((pu[0] - r_ref[0]) + (pd[0] - r_fb[0]))
    reset = 0.5 * (pu[1] + pd[1]) - max(pu[0], pd[0])
    return delay, reset


def pfd_decisions(cols, edges, skews, vdd, first):
    """late and inwin after each cycle from index `first`, and the delays from sel's fall to every
    change of late or inwin."""
    t, late, inwin, sel = cols[0], cols[3], cols[4], cols[11]
    h = vdd / 2
    lt = [bench_pfd.level_after(t, late, edges[first + k] + bench_pfd.T / 2, vdd)
          for k in range(len(skews))]
    iw = [bench_pfd.level_after(t, inwin, edges[first + k] + bench_pfd.T / 2, vdd)
          for k in range(len(skews))]
    sel_fall = common.crossings(t, sel, h, False)
    changes = np.sort(np.concatenate([common.crossings(t, late, h, True),
                                      common.crossings(t, late, h, False),
                                      common.crossings(t, inwin, h, True),
                                      common.crossings(t, inwin, h, False)]))
    delays = []
    for x in changes:
        before = sel_fall[sel_fall < x]
        if len(before) and x - before[-1] < bench_pfd.T / 4:
            delays.append(x - before[-1])
    return lt, iw, delays


def run_obuf(corner):
    """obuf into the 150 fF pad, its input from a tap-like inverter at 4 GHz: tap4 fall to clkout
    rise."""
    period, tstop = 250e-12, 2e-9
    body = f"""{common.supply()}
{common.BENCH_INV}
Vin in_s 0 PULSE(0 {{vdd}} 0.3n 25p 25p {period / 2 - 25e-12:.4g} {period:.4g})
Xtap in_s in vdd vss bench_inv nf=2
Xob in out vdd vss obuf
Cpad out 0 150f
.options method=trap
"""
    control = f"tran 1p {tstop:.4e} 0 1p\nwrdata obuf.txt v(in) v(out)"
    d, _ = common.run(corner, "fit_obuf", body, control, tstop=tstop)
    t, vin, vout = common.read_wrdata(os.path.join(d, "obuf.txt"))
    h = corner.vdd / 2
    falls = common.crossings(t, vin, h, False)
    rises = common.crossings(t, vout, h, True)
    falls = falls[falls > 1.0e-9]
    return float(np.mean(next_after(falls, rises)))


def run_div8(corner, f_ghz=4.0):
    """div8 counting at f_ghz (the div8 bench's deck), then ALIGN held from the start and released:
    (open, close, clock, release) delays."""
    t = 1e-9 / f_ghz
    t_rst = t + t / 4
    tstop = t_rst + 6 * 8 * t
    clk = bench_div8.clock(t, tstop)
    v = corner.vdd
    t_align = t_rst + 3 * 8 * t + 3 * t
    body = bench_div8.circuit(corner, bench_div8.levels(clk, v),
                              bench_div8.levels(bench_div8.fbd_of(clk, t), v), [],
                              [(t_rst, v)], [(t_rst, v)], [(t_rst / 2, v), (t_align, 0.0)])
    d = bench_div8.count_run(corner, "fit_div8", body, t, tstop)
    tt, ck, sel, dclk, fbd, selr, ref = common.read_wrdata(os.path.join(d, "wave.txt"))
    return div8_fit(tt, ck, sel, dclk, v, t_rst, t_align)


def div8_fit(tt, ck, sel, dclk, v, t_rst, t_align):
    h = v / 2
    cr = common.crossings(tt, ck, h, True)
    cf = common.crossings(tt, ck, h, False)
    opens, closes = common.windows(tt, sel, h, t_align)
    if len(opens) < 2:
        raise common.BenchError("div8: fewer than two windows after ALIGN's release")
    d_open = [a - cf[cf < a][-1] for a in opens[1:]]
    d_close = [b - cr[cr < b][-1] for b in closes[1:]]
    dr = common.crossings(tt, dclk, h, True)
    dr = dr[dr > t_align]
    d_clock = [x - cr[cr < x][-1] for x in dr]
    # ALIGN held sel open; its release is the first close after ALIGN fell, on a tap1 rise
    first = common.crossings(tt, sel, h, False)
    first = first[first > t_align]
    if len(first) == 0 or not d_clock:
        raise common.BenchError("div8: sel never closed or div_clk never rose after ALIGN fell")
    d_release = first[0] - cr[cr < first[0]][-1]
    return float(np.mean(d_open)), float(np.mean(d_close)), float(np.mean(d_clock)), float(d_release)


def loop_capacitor(corner):
    """LF_C_LOOP from the filter's netlist: C1's value in pF times cscale."""
    text = open(common.netlist_of(corner, "lf")).read()
    m = re.search(r"(?im)^C1\s+vc\s+vss\s+\{([0-9.eE+-]+)p\s*\*\s*cscale\}", text)
    if not m:
        raise common.BenchError("lf netlist: no 'C1 vc vss {Xp*cscale}' line")
    return float(m.group(1)) * 1e-12 * corner.cscale, f"C1 {m.group(1)} pF x cscale {corner.cscale:g}"


# ------------------------------------------------------------------
# fit
# ------------------------------------------------------------------

def fit(corner, netlist=None, pool=common.pmap):
    """Every parameter the model loads, from runs made here in corner.dir (tags fit_...).
    Returns (params, sources)."""
    c = with_netlist(corner, netlist)
    sub = tagged(c, "fit_runs")
    ics = bench_tuning.bias_table(sub)

    # longest first, so that the pool ends together
    jobs = [("pfd_c", None), ("pfd_b", None), ("pfd_fine", None)] + [("band", b) for b in BANDS] + [
        ("pfd_a", None), ("pfd_sweep", None), ("div8", None), ("line", None), ("presets", None),
        ("vi", None), ("obuf", None)]
    cycles_a = [dict(skew=0.0), dict(skew=0.0), dict(skew=1e-12)]
    half = len(WINDOW_SKEWS)

    def one(job):
        kind, arg = job
        if kind == "band":
            args = (tagged(c, f"fit_band{arg}"), arg, ics)
            return bench_tuning.band_sweep(args, steps=band_steps)
        if kind == "pfd_a":
            return pfd_run(c, "fit_pfd_pulse", cycles_a, bench_loop.NULL_STEP)
        if kind == "pfd_b":
            return pfd_run(c, "fit_pfd_late", [dict(skew=0.0)] + [dict(skew=s) for s in LATE_SKEWS],
                           bench_pfd.STEP_LOGIC)
        if kind == "pfd_c":
            skews = WINDOW_SKEWS + [-s for s in WINDOW_SKEWS]
            return pfd_run(c, "fit_pfd_window", [dict(skew=0.0)] + [dict(skew=s) for s in skews],
                           bench_pfd.STEP_LOGIC)
        if kind == "pfd_fine":
            return fine_run(c)
        if kind == "pfd_sweep":
            return bench_loop.sweep_windows(c, None, tag="fit_pfd_sweep")
        if kind == "line":
            return run_line(tagged(c, "fit_line"), ics)
        if kind == "div8":
            return run_div8(c)
        if kind == "presets":
            return run_presets(c)
        if kind == "vi":
            return bench_vi.dc_sweep(tagged(c, "fit_vi"))
        if kind == "obuf":
            return run_obuf(c)
        raise common.BenchError(f"unknown job {kind}")

    res = dict(zip([j[0] + ("" if j[1] is None else str(j[1])) for j in jobs], pool(one, jobs)))
    p, s = {}, {}

    # construction
    p["VDD"], s["VDD"] = corner.vdd, "corner supply"
    p["LF_C_LOOP"], text = loop_capacitor(c)
    s["LF_C_LOOP"] = f"by construction: {text} (lf netlist)"
    p["CP_VC_CENTRE"], s["CP_VC_CENTRE"] = VMID, "by construction: vc of the pump's fit [fit_pump_dc]"

    # f table
    table = {}
    for b in BANDS:
        for band, vc, f_ghz in res[f"band{b}"]:
            table[(band, round(vc, 3))] = f_ghz * 1e9
    for b in BANDS:
        for v in VC_GRID:
            name = table_name(b, v)
            p[name] = float(table[(b, v)])
            s[name] = f"vi + rbias + line free-running, top loads [fit_band{b}]"
    band, vc_lock = lock_band(table)
    common.note(f"model fit: lock at band {band}, vc {vc_lock:.4f} V from the table")

    # vi
    vc, il = res["vi"][0], res["vi"][1]
    p["VI_I0"], p["VI_GM"] = vi_line(vc, il)
    s["VI_I0"] = "least squares of I_line over vc 0.125..0.325 V [fit_vi/vi_dc]"
    s["VI_GM"] = "same fit, slope [fit_vi/vi_dc]"

    # pump at the lock vc, and its charge with replayed PFD windows
    pfd_a = res["pfd_a"]
    # the dc deck and the skew sweep share the pool with the charge runs
    dc = {}

    def side(x, fn):
        if x == "dc":
            return run_pump_dc(c, vc_lock)
        if x == "sweep":
            return bench_loop.sweep_charge(tagged(c, "fit_sweep"), netlist, res["pfd_sweep"],
                                           vc_lock, G_CHARGE, 0)
        return fn(x)

    def joint(fn, items):
        out = pool(lambda x: side(x, fn), ["dc", "sweep"] + list(items))
        dc["points"], dc["sweep"] = out[0], out[1]
        return out[2:]

    q0, q1 = bench_loop.pump_charges(tagged(c, "fit_charge"), netlist, pfd_a[0], pfd_a[1],
                                     vc_lock, G_CHARGE, pool=joint)
    down, up, leak_out, up_grid, iline, iref = pump_points(dc["points"])
    ratio = np.array([u / r for u, r in up_grid])
    if not (up > 0 and iline > 0 and iref > 0 and np.all(ratio > 0)):
        raise common.BenchError(f"pump dc: UP {up:.3g}, I_line {iline:.3g}, I_ref {iref:.3g} A, "
                                f"UP/I_ref {ratio}")
    trims = trim_table(TRIMS, down)
    for code in TRIMS:
        p[trim_name(code)] = trims[code]
        s[trim_name(code)] = f"DN({code})/DN(0) - 1, dc at vc {vc_lock:.3f} V [fit_pump_dc]"
    p["CP_DN_OFFSET"] = down[TRIMS.index(0)] / up - 1
    s["CP_DN_OFFSET"] = f"DN/UP - 1 at code 0, dc at vc {vc_lock:.3f} V [fit_pump_dc]"
    p["CP_LEAKAGE"] = leak_out
    s["CP_LEAKAGE"] = f"current out of vc in hold, dc at vc {vc_lock:.3f} V [fit_pump_dc]"
    ratio_mid = float(np.interp(VMID, VC_GRID, ratio))
    p["RBIAS_RATIO"] = iline / iref
    s["RBIAS_RATIO"] = f"I_line / I_ref at vc {VMID} V [fit_pump_dc]"
    p["CP_UNIT_PER_IREF"] = ratio_mid / G_CHARGE
    s["CP_UNIT_PER_IREF"] = f"UP / I_ref / 32 at G = 32, vc {VMID} V [fit_pump_dc]"
    p["CP_VC_SLOPE"] = line_fit(VC_GRID, ratio / ratio_mid, "pump slope")[1]
    s["CP_VC_SLOPE"] = "least squares of (UP/I_ref) over its value at 0.225 V, vc 0.10..0.35 V [fit_pump_dc]"

    # PFD
    delay, reset = pfd_pulse_fit(pfd_a[0], pfd_a[1], corner.vdd)
    p["PFD_DELAY"], s["PFD_DELAY"] = delay, "input pin to up and dn, mean [fit_pfd_pulse]"
    p["PFD_RESET"], s["PFD_RESET"] = reset, "later rise to the falls of up and dn [fit_pfd_pulse]"
    cols_b, edges_b = res["pfd_b"]
    lt, _, dl_b = pfd_decisions(cols_b, edges_b, LATE_SKEWS, corner.vdd, 1)
    flip = bench_pfd.threshold(LATE_SKEWS, lt, 0)
    p["PFD_LATE_OFFSET"] = -flip
    s["PFD_LATE_OFFSET"] = (f"minus the skew where late turns, 0.25 ps steps over +-"
                            f"{LATE_SKEWS[-1] * 1e12:g} ps [fit_pfd_late]")
    p["PFD_DN_SKEW"] = 0.0
    s["PFD_DN_SKEW"] = "by construction: UP's and DN's paths alike; a mismatch seed's is set apart"
    cols_c, edges_c = res["pfd_c"]
    _, iw, dl_c = pfd_decisions(cols_c, edges_c, WINDOW_SKEWS * 2, corner.vdd, 1)
    w_late = bench_pfd.threshold(WINDOW_SKEWS, iw[:half], 1)
    w_early = bench_pfd.threshold(WINDOW_SKEWS, iw[half:], 1)
    p["PFD_WINDOW"] = 0.5 * (w_late + w_early)
    s["PFD_WINDOW"] = (f"inwin half-width, mean of {w_late * 1e12:.1f} (fb late) and "
                       f"{w_early * 1e12:.1f} ps (fb early), 1 ps steps [fit_pfd_window]")
    if not dl_b + dl_c:
        raise common.BenchError("pfd: late and inwin never changed after sel fell")
    p["PFD_ARBITER_DELAY"] = float(np.mean(dl_b + dl_c))
    s["PFD_ARBITER_DELAY"] = "sel fall to a change of late or inwin, mean [fit_pfd_late, fit_pfd_window]"
    p["PFD_FINE_KICK"] = float(np.mean(res["pfd_fine"]))
    s["PFD_FINE_KICK"] = "fine kick width, mean of UP and DN [fit_pfd_fine]"

    # pump tail from the charge runs
    intercept, b_step = line_fit(CHARGE_TRIMS, q0, "charge")
    c_skew = float(np.mean((np.asarray(q1) - np.asarray(q0)) / 1e-12))
    dn_slope = trim_slope(trims, CHARGE_TRIMS)
    tail = pump_tail(b_step, c_skew, dn_slope, p["CP_DN_OFFSET"], reset)
    p["CP_TAIL"] = tail
    s["CP_TAIL"] = (f"{-b_step * 1e18:.2f} aC a trim step over {c_skew * 1e6:.2f} aC/ps at G = 32, "
                    f"trims {CHARGE_TRIMS}, less the reset [fit_charge, fit_pump_dc, fit_pfd_pulse]")
    # the charge a second of skew over +-10 ps (DR53), over the mean of UP and DN held at code 0
    c_sweep = dc["sweep"]
    held = 0.5 * (up + down[TRIMS.index(0)])
    p["CP_PULSE_GAIN"] = c_sweep / held
    s["CP_PULSE_GAIN"] = (f"{c_sweep * 1e6:.2f} aC/ps of skew over +-10 ps at G = 32, code 0, over "
                          f"the mean held UP and DN {held * 1e6:.2f} uA [fit_sweep, fit_pump_dc]")
    common.note(f"model fit: charge {b_step * 1e18:.3f} aC a trim step, {c_skew * 1e6:.3f} aC/ps "
                f"from 0 to 1 ps, {c_sweep * 1e6:.3f} aC/ps over +-10 ps, "
                f"DN step {dn_slope * 100:.4f} %, reset {reset * 1e12:.2f} ps, tail {tail * 1e12:.1f} ps")

    # filter presets
    lo, mid, hi, tau = presets_fit(*res["presets"])
    p["LF_VLO"], s["LF_VLO"] = lo, "preset 1, pump in hold [fit_presets]"
    p["LF_VMID"], s["LF_VMID"] = mid, "preset 2 [fit_presets]"
    p["LF_VHI"], s["LF_VHI"] = hi, "preset 3 [fit_presets]"
    p["LF_PRESET_TAU"], s["LF_PRESET_TAU"] = tau, "1 - 1/e time of the steps 1 to 3 and 3 to 2, mean [fit_presets]"

    # line
    delays, f3, w = res["line"]
    t, fb, n5, n0, fbd = w[0], w[1], w[2], w[3], w[4]
    shares = line_fit_shares(delays, f3, t, fb, n5, n0, fbd, corner.vdd)
    where = f"band 3, vc {VMID} V, T/2 {0.5e12 / f3:.1f} ps"
    text = {"MUX_REF_SHARE": "REF -> n0, open line [fit_line/delays_b3]",
            "MUX_RING_SHARE": "n5 -> n0, free ring [fit_line/ring_b3]",
            "TAP1_SHARE": "n0 -> tap1, open line [fit_line/delays_b3]",
            "TAP4_SHARE": "n0 -> tap4, open line [fit_line/delays_b3]",
            "FBD_SHARE": "n5 rise -> fbd rise, free ring [fit_line/ring_b3]",
            "REPLICA_BUFFER_DELAY": "REF -> refr less REF -> n0, open line [fit_line/delays_b3]",
            "REPLICA_SKEW": "n5 -> fb less n5 -> n0 and the replica delay, free ring [fit_line/ring_b3]"}
    for name, value in shares.items():
        p[name] = float(value)
        s[name] = text[name] + (f" ({where})" if name.endswith("SHARE") else "")

    # div8 and obuf
    d_open, d_close, d_clock, d_release = res["div8"]
    p["DIV8_OPEN_DELAY"], s["DIV8_OPEN_DELAY"] = d_open, "tap1 fall -> sel rise at 4 GHz [fit_div8]"
    p["DIV8_CLOSE_DELAY"], s["DIV8_CLOSE_DELAY"] = d_close, "tap1 rise -> sel fall [fit_div8]"
    p["DIV8_CLOCK_DELAY"], s["DIV8_CLOCK_DELAY"] = d_clock, "tap1 rise -> div_clk rise [fit_div8]"
    p["DIV8_RELEASE_DELAY"] = d_release
    s["DIV8_RELEASE_DELAY"] = "tap1 rise -> sel fall after ALIGN fell [fit_div8]"
    p["OBUF_DELAY"] = res["obuf"]
    s["OBUF_DELAY"] = "tap4 fall -> clkout rise into 150 fF at 4 GHz [fit_obuf]"

    p = {k: float(v) for k, v in p.items()}
    check(p, s)
    return p, s


# ------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------

RULE = "# " + "-" * 68
GROUPS = [("supply", ["VDD"]),
          ("vi: I_line = VI_I0 + VI_GM*vc", ["VI_I0", "VI_GM"]),
          ("rbias: I_ref = I_line/RBIAS_RATIO", ["RBIAS_RATIO"]),
          ("cp: Icp = G*I_ref*CP_UNIT_PER_IREF*(1 + CP_VC_SLOPE*(vc - CP_VC_CENTRE))",
           ["CP_UNIT_PER_IREF", "CP_VC_SLOPE", "CP_VC_CENTRE", "CP_DN_OFFSET", "CP_TAIL",
            "CP_PULSE_GAIN", "CP_LEAKAGE"]),
          ("cp: DN(t)/DN(0) - 1 by trim code", [trim_name(c) for c in TRIMS]),
          ("lf", ["LF_C_LOOP", "LF_VLO", "LF_VMID", "LF_VHI", "LF_PRESET_TAU"]),
          ("line: delays as shares of the half period 1/(2f)",
           ["MUX_REF_SHARE", "MUX_RING_SHARE", "TAP1_SHARE", "TAP4_SHARE", "FBD_SHARE",
            "REPLICA_BUFFER_DELAY", "REPLICA_SKEW"]),
          ("pfd", ["PFD_DELAY", "PFD_RESET", "PFD_WINDOW", "PFD_LATE_OFFSET", "PFD_DN_SKEW",
                   "PFD_FINE_KICK", "PFD_ARBITER_DELAY"]),
          ("div8", ["DIV8_OPEN_DELAY", "DIV8_CLOSE_DELAY", "DIV8_RELEASE_DELAY", "DIV8_CLOCK_DELAY"]),
          ("obuf", ["OBUF_DELAY"]),
          ("line: f(vc, band) in Hz", [table_name(b, v) for b in BANDS for v in VC_GRID])]


def write_params(path, params, sources, corner_name, generator="benches/model_fit.py",
                 runs="the model bench"):
    """The parameter file in the format varclk_params.sv's load() reads; `runs` names the bench
    whose block runs it holds."""
    check(params, sources)
    listed = [n for _, names in GROUPS for n in names]
    if sorted(listed) != sorted(NAMES):
        raise common.BenchError("parameter file groups do not hold every name once")
    for name in NAMES:
        if "\n" in sources[name] or "#" in sources[name] or not sources[name].strip():
            raise common.BenchError(f"{name}: its source is empty or spans lines")
    width = max(len(n) for n in NAMES) + 2
    out = [RULE, f"# {os.path.basename(path)}: varclk model parameters at {corner_name}", RULE, "",
           f"# Written by {generator} from the block runs of {runs} at {corner_name}.", ""]
    for title, names in GROUPS:
        out.append(f"# {title}")
        for name in names:
            out.append(f"{name:<{width}} {params[name]:<13.6g} # {sources[name]}")
        out.append("")
    with open(path, "w") as f:
        f.write("\n".join(out))


def read_params(path):
    """{NAME: value} from a parameter file; a garbled, repeated or unknown line fails."""
    if not os.path.exists(path):
        raise common.BenchError(f"no parameter file {path}")
    out = {}
    for number, raw in enumerate(open(path).read().splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[1]):
            raise common.BenchError(f"{path}:{number}: not 'NAME value': {raw}")
        name = words[0]
        if name not in NAMES:
            raise common.BenchError(f"{path}:{number}: unknown name {name}")
        if name in out:
            raise common.BenchError(f"{path}:{number}: {name} given twice")
        out[name] = float(words[1])
    missing = [n for n in NAMES if n not in out]
    if missing:
        raise common.BenchError(f"{path}: missing {', '.join(missing[:5])}")
    return out


# ------------------------------------------------------------------
# drift from a committed set
# ------------------------------------------------------------------

# the entries the logic's decisions rest on: the f tables, the pump unit, the PFD window and the
# fine kick width
DRIFT_NAMES = ([table_name(b, v) for b in BANDS for v in VC_GRID]
               + ["CP_UNIT_PER_IREF", "PFD_WINDOW", "PFD_FINE_KICK"])


def drift_pct(fitted, committed, names=DRIFT_NAMES):
    """(largest |fitted / committed - 1| in %, its name) over `names`; a name missing from either
    set, or a committed value of zero, fails."""
    worst = None
    for name in names:
        if name not in fitted or name not in committed:
            raise common.BenchError(f"drift: no {name} in the "
                                    f"{'fitted' if name not in fitted else 'committed'} set")
        a, b = float(fitted[name]), float(committed[name])
        if not (math.isfinite(a) and math.isfinite(b) and b != 0):
            raise common.BenchError(f"drift: {name} is {a!r} fitted against {b!r} committed")
        pct = abs(a / b - 1) * 100
        if worst is None or pct > worst[0]:
            worst = (pct, name)
    if worst is None:
        raise common.BenchError("drift: no entries to compare")
    return worst
