# ------------------------------------------------------------------
# bench_cp.py: charge pump and loop filter at the real bias
# ------------------------------------------------------------------
import os

import numpy as np

import common

VMID = 0.225
VTOP = 0.35
TARGETS = {1: 0.125, 2: 0.225, 3: 0.325}
LEVELS = [0.10 + 0.025 * k for k in range(11)]
CODES = list(range(-32, 32))
TRIM_BITS = 6

# plateau timing
FIRST, STEP, RAMP, AVG = 20e-9, 25e-9, 1e-9, 5e-9
TRIM_STEP, TRIM_AVG = 8e-9, 3e-9

# trim step case: t from -1 to 0 at T_STEP, DN judged against its level over the last FINAL_WIN
T_STEP, T_AFTER, FINAL_WIN = 10e-9, 10e-9, 4e-9
SETTLE_TOL = 0.01

EDGE = 20e-12


# ---- measurement ----

def averages(t, y, ends, avg=AVG):
    """Mean of y over the window avg long that ends at each of ends."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or not np.all(np.isfinite(y)):
        raise common.BenchError("averages: garbled waveform")
    out = []
    for e in ends:
        m = (t >= e - avg) & (t <= e)
        if m.sum() < 3:
            raise common.BenchError(f"too few points to average the plateau ending at {e:.4g} s")
        out.append(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    return np.array(out)


def flat_dev_pct(levels, current, vmid=VMID):
    """Worst |I(vc)/I(vmid) - 1| in %, the current positive in its own direction."""
    levels, current = np.asarray(levels, float), np.asarray(current, float)
    if levels.shape != current.shape or len(levels) < 3 or not np.all(np.isfinite(current)):
        raise common.BenchError("flatness: garbled sweep")
    if np.any(np.diff(levels) <= 0) or not levels[0] <= vmid <= levels[-1]:
        raise common.BenchError("flatness: levels not ascending around vmid")
    imid = float(np.interp(vmid, levels, current))
    if imid <= 0:
        raise common.BenchError(f"flatness: current at vmid is {imid:.3g} A (wrong sign or none)")
    return float(np.max(np.abs(current / imid - 1))) * 100


def trim_steps_pct(codes, current, icp):
    """Smallest and largest step of the DN current from one code to the next, in % of Icp.

    A step the wrong way is negative, so a non-monotonic trim fails the smallest step's row."""
    codes, current = list(codes), np.asarray(current, float)
    if codes != CODES or len(current) != len(CODES) or not np.all(np.isfinite(current)):
        raise common.BenchError("trim: the sweep must hold every code -32..31 in order")
    if not icp > 0:
        raise common.BenchError(f"trim: Icp is {icp:.3g} A")
    steps = np.diff(current) / icp * 100
    return float(steps.min()), float(steps.max())


def settle_time(t, y, t_step, final_win=FINAL_WIN, tol=SETTLE_TOL):
    """Time from t_step until y stays within tol of its final level (the mean of the last
    final_win); y must be positive there."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or not np.all(np.isfinite(y)):
        raise common.BenchError("settling: garbled waveform")
    if t[-1] - final_win <= t_step or t[0] > t_step:
        raise common.BenchError("settling: the record does not hold the step and its final window")
    final = averages(t, y, [t[-1]], final_win)[0]
    if final <= 0:
        raise common.BenchError(f"settling: final level {final:.3g}")
    after = t >= t_step
    out = np.abs(y - final) > tol * final
    bad = np.where(after & out)[0]
    if len(bad) == 0:
        return 0.0
    k = bad[-1]
    if k == len(t) - 1 or t[k] > t[-1] - final_win:
        raise common.BenchError("settling: still outside the band in the final window")
    return float(t[k + 1] - t_step)


def code_bits(code, bits=TRIM_BITS):
    """Two's complement bits of code, least significant first."""
    if not -(1 << (bits - 1)) <= code < (1 << (bits - 1)):
        raise common.BenchError(f"trim code {code} out of range")
    u = code & ((1 << bits) - 1)
    return [(u >> i) & 1 for i in range(bits)]


# ---- deck ----

DRIVEN = ("up", "dn", "t5", "t4", "t3", "t2", "t1", "t0")


def pwl(v, points):
    """A logic line as PWL text from (time, level 0/1) points, EDGE-long edges."""
    out, last = [f"0 {v * points[0][1]}"], points[0][1]
    for t, b in points[1:]:
        if b != last:
            out += [f"{t:.6e} {v * last}", f"{t + EDGE:.6e} {v * b}"]
            last = b
    return "PWL(" + " ".join(out) + ")"


def deck(corner, up=0, dn=0, hold=0, g=32, t=0, preset=0, vc=VMID, bias=None):
    """Pump, filter, converter and replica bias. vi's input is vc (the loop's own wiring) unless
    bias names a held level; vc is held unless None. up, dn and t may be PWL text or (for t) a list
    of PWL texts a bit. The inputs in DRIVEN pass through the bench driver (two inverters)."""
    v = corner.vdd
    # pump on vdd; vi and rbias (vddb), the filter's ladder (vddlf), the drivers (vddd) apart
    lines = [common.supply(), "Vddb vddb 0 {vdd}", "Vddlf vddlf 0 {vdd}", "Vddd vddd 0 {vdd}", common.DRIVER]
    # vbp and vbn carry the line's starving gates, as in the top
    line = common.netlist_of(corner, "line")
    for port in ("vbp", "vbn"):
        lines.append(common.gate_load(f"load_{port}", common.gate_devices(line, "line", port)))
        lines.append(f"Xload_{port} {port} vddb vss load_{port}")
    level = {"up": up, "dn": dn}
    bits = t if isinstance(t, list) else [v * b for b in code_bits(t)]
    for i in range(TRIM_BITS):
        level[f"t{i}"] = bits[i]
    for name in DRIVEN:
        val = level[name]
        if not isinstance(val, str):
            val = v * val if name in ("up", "dn") else val
        # the driver inverts twice: its input carries the wanted level
        lines.append(common.driven(name, val, "vddd"))
    for name, val in (("kick_up", 0), ("kick_dn", 0), ("hold", hold)):
        lines.append(f"V{name} {name} 0 {v * val}")
    for i in range(6):
        lines.append(f"Vg{i} g{i} 0 {v * ((g >> i) & 1)}")
    lines.append(f"Vp1 preset1 0 {v * ((preset >> 1) & 1)}")
    lines.append(f"Vp0 preset0 0 {v * (preset & 1)}")
    if vc is not None:
        lines.append(f"Vvc vc 0 {vc}")
    vin = "vc"
    if bias is not None:
        lines.append(f"Vb vb 0 {bias}")
        vin = "vb"
    lines.append(f"Xvi {vin} iline vddb vss vi")
    lines.append("Xrb iline vbp vbn icp_ref vddb vss rbias")
    lines.append("Xcp up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss cp")
    lines.append("Xlf vc preset1 preset0 vddlf vss lf")
    lines.append(".options method=trap")
    return "\n".join(lines) + "\n"


# Every transient starts from ngspice's operating point: started from zero with the supplies on
# (uic), vi and rbias stop on a time step too small within the first 0.2 ns.

def plateau_pwl(levels):
    """vc held at each level for STEP (the first for FIRST), RAMP between; returns PWL, plateau ends."""
    pts, t = [f"0 {levels[0]}"], FIRST
    ends = [t]
    for prev, v in zip(levels, levels[1:]):
        pts += [f"{t:.5e} {prev}", f"{t + RAMP:.5e} {v}"]
        t += STEP
        ends.append(t)
    return "PWL(" + " ".join(pts) + ")", ends


def sweep(corner, tag, sign, **kw):
    """Current the circuit pushes into vc at each level, times sign (UP: +1, DN: -1), and dump."""
    src, ends = plateau_pwl(LEVELS)
    body = deck(corner, vc=src, **kw)
    control = (f"tran 10p {ends[-1]:.5e} 0 100p\n"
               "let ivc = i(Vvc)\n"
               "wrdata sweep.txt ivc v(xcp.dump)")
    d, _ = common.run(corner, tag, body, control, tstop=ends[-1])
    t, i, dump = common.read_wrdata(os.path.join(d, "sweep.txt"))
    return averages(t, sign * i, ends), averages(t, dump, ends)


def held(corner, tag, **kw):
    """UP current into vc, I_line and I_ref (rbias's diode, the pump's diode), settled at vmid."""
    body = deck(corner, **kw)
    control = ("save all @n.xrb.nna[ids] @n.xcp.nm1[ids]\n"
               f"tran 10p {FIRST:.5e} 0 100p\n"
               "let ivc = i(Vvc)\n"
               "wrdata held.txt ivc @n.xrb.nna[ids] @n.xcp.nm1[ids]")
    d, _ = common.run(corner, tag, body, control, tstop=FIRST)
    t, i, iline, iref = common.read_wrdata(os.path.join(d, "held.txt"))
    return tuple(float(averages(t, y, [FIRST])[0]) for y in (i, iline, iref))


def trim_sweep(corner):
    """DN current into vc at every trim code, stepped upward one code every TRIM_STEP."""
    v = corner.vdd
    starts = [0.0] + [FIRST + TRIM_STEP * (k - 1) for k in range(1, len(CODES))]
    ends = [FIRST + TRIM_STEP * k for k in range(len(CODES))]
    bits = []
    for i in range(TRIM_BITS):
        bits.append(pwl(v, [(s, code_bits(c)[i]) for s, c in zip(starts, CODES)]))
    body = deck(corner, dn=1, t=bits)
    control = (f"tran 10p {ends[-1]:.5e} 0 100p\n"
               "let ivc = -i(Vvc)\n"
               "wrdata trim.txt ivc")
    d, _ = common.run(corner, "trim", body, control, tstop=ends[-1])
    t, i = common.read_wrdata(os.path.join(d, "trim.txt"))
    return averages(t, i, ends, TRIM_AVG)


def trim_step(corner):
    """DN current into vc as t steps from -1 to 0 at T_STEP; returns the settling time."""
    v = corner.vdd
    bits = [pwl(v, [(0.0, a), (T_STEP, b)]) for a, b in zip(code_bits(-1), code_bits(0))]
    body = deck(corner, dn=1, t=bits)
    tstop = T_STEP + T_AFTER
    control = (f"tran 1p {tstop:.5e} 0 2p\n"
               "let ivc = -i(Vvc)\n"
               "wrdata step.txt ivc v(xcp.vgn)")
    d, _ = common.run(corner, "trim_step", body, control, tstop=tstop)
    t, i, vgn = common.read_wrdata(os.path.join(d, "step.txt"))
    m = t >= T_STEP - 5e-9
    before = averages(t, i, [T_STEP], 3e-9)[0]
    ts = settle_time(t[m], i[m], T_STEP)
    common.note(f"trim -1 to 0: DN {before * 1e6:.4f} -> {averages(t, i, [tstop], FINAL_WIN)[0] * 1e6:.4f} uA, "
                f"extremes after the step {i[t >= T_STEP].min() * 1e6:.3f} .. {i[t >= T_STEP].max() * 1e6:.3f} uA, "
                f"vgn moved {(vgn[t >= T_STEP] - averages(t, vgn, [T_STEP], 3e-9)[0]).min() * 1e3:.2f} .. "
                f"{(vgn[t >= T_STEP] - averages(t, vgn, [T_STEP], 3e-9)[0]).max() * 1e3:.2f} mV")
    return ts


def preset_level(corner, code):
    """vc released (pump in hold) and tied by the preset code: its level after 50 ns."""
    body = deck(corner, hold=1, preset=code, vc=None)
    tstop = 50e-9
    control = (f"tran 10p {tstop:.5e} 0 100p\n"
               "wrdata lvl.txt v(vc)")
    d, _ = common.run(corner, f"preset{code}", body, control, tstop=tstop)
    t, v = common.read_wrdata(os.path.join(d, "lvl.txt"))
    return averages(t, v, [tstop])[0]


def power(corner):
    """UP and DN pulses of 50 ps every 2 ns (zero skew, as at lock) from T0, after the biases have
    settled; average pump and ladder power over the last 5 periods."""
    v = corner.vdd
    T, W, N, T0 = 2e-9, 50e-12, 15, 10e-9
    pts = [(0.0, 0)]
    for k in range(N):
        pts += [(T0 + k * T, 1), (T0 + k * T + W + EDGE, 0)]
    src = pwl(v, pts)
    body = deck(corner, up=src, dn=src)
    tstop = T0 + N * T
    control = (f"tran 1p {tstop:.5e} 0 5p\n"
               "let pdd = -v(vdd)*i(Vdd)\n"
               "let plf = -v(vddlf)*i(Vddlf)\n"
               "wrdata pw.txt pdd plf v(xcp.upswb) v(xcp.dnsw)")
    d, _ = common.run(corner, "power", body, control, tstop=tstop)
    t, p, plf, upswb, dnsw = common.read_wrdata(os.path.join(d, "pw.txt"))
    h = v / 2
    if len(common.crossings(t, upswb, h, False)) != N or len(common.crossings(t, dnsw, h, True)) != N:
        raise common.BenchError("power: the up/dn pulses did not reach the pump's switches")
    t1 = T0 + (N - 5) * T
    p_avg, plf_avg = averages(t, np.asarray(p), [t1 + 5 * T], 5 * T)[0], \
        averages(t, np.asarray(plf), [t1 + 5 * T], 5 * T)[0]
    return p_avg, plf_avg


# ---- run ----

def run(corner):
    jobs = [("trim", lambda: trim_sweep(corner)),
            ("up32", lambda: sweep(corner, "flat_up_g32", 1, up=1, bias=VTOP)),
            ("dn32", lambda: sweep(corner, "flat_dn_g32", -1, dn=1, bias=VTOP)),
            ("up63", lambda: sweep(corner, "flat_up_g63", 1, up=1, g=63, bias=VTOP)),
            ("dn63", lambda: sweep(corner, "flat_dn_g63", -1, dn=1, g=63, bias=VTOP)),
            ("hold", lambda: sweep(corner, "hold", 1, hold=1)),
            ("step", lambda: trim_step(corner)),
            ("icp", lambda: held(corner, "icp", up=1)),
            ("power", lambda: power(corner))] + \
           [(f"preset{c}", (lambda c=c: preset_level(corner, c))) for c in (1, 2, 3)]
    res = dict(zip([j[0] for j in jobs], common.pmap(lambda j: j[1](), jobs)))

    # bias and unit for the loop's gain
    icp, iline, iref = res["icp"]
    if not (icp > 0 and iline > 0 and iref > 0):
        raise common.BenchError(f"no pump or bias current at vmid: {icp:.3g} {iline:.3g} {iref:.3g} A")
    common.note(f"at vc 0.225 V and G = 32: Icp {icp * 1e6:.3f} uA, I_line {iline * 1e6:.2f} uA, "
                f"I_ref {iref * 1e6:.3f} uA; Icp/I_line {icp / iline:.5f} "
                f"({icp / iline / 32:.6f} a unit of G), Icp/I_ref {icp / iref:.4f}")

    # flatness at G = 32 and at the top code
    dev = {}
    for g in (32, 63):
        worst = 0.0
        for side in ("up", "dn"):
            cur = res[f"{side}{g}"][0]
            worst = max(worst, flat_dev_pct(LEVELS, cur))
            common.note(f"{side.upper()} at G = {g}, vi at {VTOP} V, vc 0.10..0.35 V: "
                        + " ".join(f"{x * 1e6:.3f}" for x in cur) + " uA")
        dev[g] = worst

    leak, dump = res["hold"]
    common.note("hold: current into vc over 0.10..0.35 V: " + " ".join(f"{x * 1e12:.2f}" for x in leak)
                + " pA; dump - vc at 0.225 V " + f"{(np.interp(VMID, LEVELS, dump) - VMID) * 1e3:.2f} mV")

    # trim
    trim = res["trim"]
    smin, smax = trim_steps_pct(CODES, trim, icp)
    k0 = CODES.index(0)
    common.note(f"DN at t = -32, 0, 31: {trim[0] * 1e6:.3f}, {trim[k0] * 1e6:.3f}, {trim[-1] * 1e6:.3f} uA; "
                f"DN/UP - 1 at t = 0: {(trim[k0] / icp - 1) * 100:.2f} %")

    # presets
    errs = []
    for c in (1, 2, 3):
        errs.append(abs(res[f"preset{c}"] - TARGETS[c]) * 1e3)
    common.note("presets 1, 2, 3: " + ", ".join(f"{res[f'preset{c}'] * 1e3:.1f}" for c in (1, 2, 3)) + " mV")
    common.note(f"filter ladder power {res['power'][1] * 1e6:.2f} uW")

    # figures
    common.emit("icp_dev_pct", dev[32])
    common.emit("icp_dev_top_pct", dev[63])
    common.emit("leak_na", float(np.max(np.abs(leak))) * 1e9)
    common.emit("trim_step_min_pct", smin)
    common.emit("trim_step_max_pct", smax)
    common.emit("trim_settle_ns", res["step"] * 1e9)
    common.emit("power_uw", res["power"][0] * 1e6)
    common.emit("preset_err_mv", max(errs))
