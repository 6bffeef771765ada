"""Bench loop: the whole loop (spice/mdll.spice, the eight leaves) closed at REF = 500 MHz.

At the corner it first finds its own operating point (benches share no results):
  1. free-running runs of vi + rbias + line: every band at vlo and vhi (0.125, 0.325 V); the band
     whose span holds 8 x 500 MHz with the largest margin (the logic's rule, DR7); then three vc
     points around the estimate, a quadratic through them: the lock vc and Kvco = df/dvc there;
  2. a pump run of vi + rbias + cp + lf at G = 32 from the lock vc: vc's slope under a held UP and
     a held DN gives Icp/C_loop, so g(32) = Kvco*(Icp/C_loop)/(N*f_ref^2) (architecture, Loop), and
     G = round(32*0.27/g(32)): the code that gives the plan's g = 0.27; outside 1..63 the nearest
     code, logged (the logic would raise cal_err), and the run goes on with the g it gives;
  3. the closed loop: trim t = 0, kick requests 0, presets released, rst_n = 1, inj_en = 1; vc
     starts 10 mV above its lock value: a preset-like start, the bench holding vc there through
     100 ohm from power-up to CLOSE. The run starts from a supply ramp (no operating point: a ring
     and dynamic TSPC flops have none worth solving); the bench holds the pump (hold = 1) and
     pulses align as the logic's ALIGN state does, releases align at a REF falling edge (sel then
     falls on the tap edge of the next REF rising edge), and releases hold and vc at the REF
     falling edge after (CLOSE). It runs until the last 20 reference cycles start at least 5 tau after
     CLOSE, tau = T_ref/-ln(1 - g) from step 2, in one run with a 1.25 ps maximum step (200 steps
     a ring cycle at 4 GHz). One step size throughout: the ring's simulated period depends on the
     step (0.15 % between 3 ps and 1 ps at tt), so a coarser start re-locked at the change of step
     and was still settling in the cycles judged (doc/failures-loop.md).
Figures over the last 20 reference cycles: phase_locked (1 when |REF - fb| < 10 ps at each REF
rising edge), dj_pp_ps (peak-to-peak time-interval error of CLKOUT's rising edges against their
best-fit ideal clock), power_mw (average power from the loop's vdd; REF and the static logic inputs
have sources of their own). `locked` and `step_error_pct` need the logic and the model: not printed.

Development switch: VARCLK_STANDINS=pfd,cp (or "all") replaces the named cells by their behavioural
stand-ins in spice/behavioural/ (their subcircuits are dropped from a copy of the netlist and the
stand-ins included). Under signoff the default is every block as transistors; a run on stand-ins
says so in its log, and its figures are not the design's.
The waveforms tools/plot_lock.py reads are written to the run folder's loop/lock.dat.
"""
import math
import os
import time

import numpy as np

import common
from common import BenchError, emit, note

CELLS = ["pfd", "cp", "lf", "vi", "rbias", "line", "div8", "obuf"]
F_REF = 500e6
T_REF = 1.0 / F_REF
N = 8
F_RING = N * F_REF
G_TARGET = 0.27            # architecture, Loop: g_target at 500 MHz
G_NOM = 32
VLO, VMID, VHI = 0.125, 0.225, 0.325   # ends and middle of the central 80 % of vc
VC_MIN, VC_MAX = 0.10, 0.35
VC_OFFSET = 0.010          # the loop starts 10 mV from its lock value (DR1)
PHASE_TOL = 10e-12
LAST = 20                  # reference cycles judged at the end
STANDIN_DIR = os.path.join(common.ROOT, "spice", "behavioural")
TOP = os.path.join(common.ROOT, "spice", "mdll.spice")


# ---- the netlist: transistor cells, or some of them replaced by stand-ins ----

def standins():
    raw = os.environ.get("VARCLK_STANDINS", "").strip()
    if not raw:
        return []
    names = CELLS if raw == "all" else [s.strip() for s in raw.split(",") if s.strip()]
    bad = [s for s in names if s not in CELLS]
    if bad:
        raise BenchError(f"VARCLK_STANDINS names no cell of the loop: {bad}")
    return names


def netlist_copy(corner, names):
    """The bench's netlist with the named cells' subcircuits (and their NAME_child) dropped and
    their stand-ins included. Returns the path of the copy, or None when nothing is replaced."""
    if not names:
        return None
    out, skip, found = [], None, set()
    for line in open(corner.netlist).read().splitlines():
        toks = line.split()
        if toks and toks[0].lower() == ".subckt":
            sub = toks[1]
            owner = next((c for c in names if sub == c or sub.startswith(c + "_")), None)
            if owner:
                skip = sub
                if sub == owner:
                    found.add(owner)
                continue
        if skip is not None:
            if toks and toks[0].lower() == ".ends":
                skip = None
            continue
        out.append(line)
    for c in names:
        if c not in found:
            note(f"stand-in {c}: the netlist had no subcircuit {c} to drop")
        path = os.path.join(STANDIN_DIR, c + ".spice")
        if not os.path.exists(path):
            raise BenchError(f"no stand-in {path}")
        out.append(f".include {path}")
    os.makedirs(corner.dir, exist_ok=True)
    path = os.path.join(corner.dir, "cells_standins.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


def bits(value, width):
    """Most significant first, as 1/0."""
    return [(value >> (width - 1 - i)) & 1 for i in range(width)]


def level(b):
    return "hi" if b else "0"


# ---- step 1: free-running vi + rbias + line ----

FREE_T = 4e-9              # run length; the frequency is taken from 1 ns on
FREE_FROM = 1e-9


def free_running(corner, netlist, tag, points):
    """points: [(band, vc)]. One deck, one vi + rbias + line a point, sel high for the first
    50 ps (a defined start), then free-running. Returns the frequency of each point (Hz)."""
    body = [common.supply(), "Vhi hi 0 {vdd}",
            "Vsel sel 0 PWL(0 {vdd} 50p {vdd} 60p 0)", "Vref ref 0 0"]
    vecs = []
    for k, (band, vc) in enumerate(points):
        b = bits(band, 3)
        body += [f"Vvc{k} vc{k} 0 {vc:.6f}",
                 f"Xvi{k} vc{k} il{k} vdd vss vi",
                 f"Xrb{k} il{k} vbp{k} vbn{k} icp{k} vdd vss rbias",
                 # the pump's diode stands as a resistor: about 0.3 V at I_line/16
                 f"Ricp{k} icp{k} vss 12k",
                 f"Xl{k} ref sel {level(b[0])} {level(b[1])} {level(b[2])} vbp{k} vbn{k} fb{k} "
                 f"ta{k} tb{k} tc{k} td{k} vdd vss line"]
        # the top's wire load on every net between blocks
        for n in (f"il{k}", f"vbp{k}", f"vbn{k}", f"fb{k}", f"ta{k}", f"tb{k}", f"tc{k}", f"td{k}"):
            body.append(f"Cw_{n} {n} vss {{cwire*cscale}}")
        vecs.append(f"v(fb{k})")
    body.append(".options method=trap")
    control = f"tran 1p {FREE_T:.4g} 0 2p\nwrdata free.dat {' '.join(vecs)}"
    d, _ = common.run(corner, tag, "\n".join(body), control, tstop=FREE_T, netlist=netlist)
    cols = common.read_wrdata(os.path.join(d, "free.dat"))
    t = cols[0]
    out = []
    for k, (band, vc) in enumerate(points):
        c = common.crossings(t, cols[1 + k], corner.vdd / 2)
        c = c[c >= FREE_FROM]
        # fewer than three rising edges in 3 ns: below 1 GHz or stopped, no frequency to take
        out.append((len(c) - 1) / (c[-1] - c[0]) if len(c) >= 3 else None)
    return out


def find_band_and_vc(corner, netlist):
    pts = [(b, v) for b in range(8) for v in (VLO, VHI)]
    halves = [pts[:8], pts[8:]]
    res = common.pmap(lambda i: free_running(corner, netlist, f"free_bands{i}", halves[i]), [0, 1])
    f = dict(zip(pts, res[0] + res[1]))
    best = None
    for b in range(8):
        if f[(b, VLO)] is None or f[(b, VHI)] is None:
            note(f"band {b}: fb made fewer than 3 rising edges from {FREE_FROM * 1e9:.0f} to "
                 f"{FREE_T * 1e9:.0f} ns at vlo or vhi (below 1 GHz or stopped): not a candidate")
            continue
        lo, hi = sorted((f[(b, VLO)], f[(b, VHI)]))
        note(f"band {b}: {f[(b, VLO)] / 1e9:.3f} GHz at vlo, {f[(b, VHI)] / 1e9:.3f} GHz at vhi")
        if lo <= F_RING <= hi:
            margin = min(math.log(F_RING / lo), math.log(hi / F_RING))
            if best is None or margin > best[1]:
                best = (b, margin)
    if best is None:
        raise BenchError(f"no band holds {F_RING / 1e9:.1f} GHz over vc {VLO} to {VHI} V at this corner")
    band = best[0]
    flo, fhi = f[(band, VLO)], f[(band, VHI)]
    if fhi <= flo:
        raise BenchError(f"band {band}: the frequency does not rise with vc ({flo:.4g}, {fhi:.4g} Hz)")
    vc0 = VLO + (F_RING - flo) / (fhi - flo) * (VHI - VLO)
    note(f"chosen band {band} (margin {100 * best[1]:.1f} % in frequency); vc estimate {vc0:.4f} V")
    # three points around the estimate, a quadratic through them
    step = 0.015
    vcs = [min(max(vc0 + d, VC_MIN), VC_MAX) for d in (-step, 0.0, step)]
    if len(set(round(v, 6) for v in vcs)) < 3:
        raise BenchError(f"the vc estimate {vc0:.4f} V leaves no room for three points in {VC_MIN}..{VC_MAX} V")
    fs = free_running(corner, netlist, "free_vc", [(band, v) for v in vcs])
    if any(x is None for x in fs):
        raise BenchError(f"band {band} did not oscillate at vc {vcs}")
    for v, fv in zip(vcs, fs):
        note(f"band {band}: {fv / 1e9:.4f} GHz at vc {v:.4f} V")
    p = np.polyfit(vcs, np.array(fs) - F_RING, 2)
    roots = [r.real for r in np.roots(p) if abs(r.imag) < 1e-12 and vcs[0] - 0.02 <= r.real <= vcs[-1] + 0.02]
    if not roots:
        raise BenchError(f"band {band}: no vc near {vc0:.4f} V gives {F_RING / 1e9:.1f} GHz")
    vc_lock = min(roots, key=lambda r: abs(r - vc0))
    kvco = float(np.polyval(np.polyder(p), vc_lock))
    if kvco <= 0:
        raise BenchError(f"band {band}: Kvco {kvco:.4g} Hz/V is not positive at vc {vc_lock:.4f} V")
    note(f"lock vc {vc_lock:.4f} V (free-running {F_RING / 1e9:.1f} GHz), Kvco {kvco / 1e9:.3f} GHz/V "
         f"({kvco / F_RING:.3f} /V of f)")
    return band, vc_lock, kvco


# ---- step 2: the pump's current over C_loop, and G ----

def pump_slope(corner, netlist, vc0):
    """vi + rbias + cp + lf at G = 32, vc from vc0: UP held 100 to 400 ps, DN held 600 to 900 ps.
    Returns (S_up, S_dn): vc's slope (V/s) over the last 200 ps of each."""
    g = bits(G_NOM, 6)
    gl = " ".join(level(x) for x in g)
    body = [common.supply(), "Vhi hi 0 {vdd}",
            "Vup up 0 PWL(0 0 100p 0 110p {vdd} 400p {vdd} 410p 0)",
            "Vdn dn 0 PWL(0 0 600p 0 610p {vdd} 900p {vdd} 910p 0)",
            "Xvi vc il vdd vss vi",
            "Xrb il vbp vbn icp vdd vss rbias",
            f"Xcp up dn 0 0 0 {gl} 0 0 0 0 0 0 icp vc vdd vss cp",
            "Xlf vc 0 0 vdd vss lf"]
    for n in ("il", "vbp", "vbn", "icp", "vc", "up", "dn"):
        body.append(f"Cw_{n} {n} vss {{cwire*cscale}}")
    body += [f".ic v(vc)={vc0:.6f}", ".options method=trap"]
    tstop = 1.0e-9
    control = f"tran 1p {tstop:.4g} 0 1p\nwrdata pump.dat v(vc)"
    d, _ = common.run(corner, "pump", "\n".join(body), control, tstop=tstop, netlist=netlist)
    t, vc = common.read_wrdata(os.path.join(d, "pump.dat"))

    def slope(t0, t1):
        m = (t >= t0) & (t <= t1)
        if m.sum() < 20:
            raise BenchError(f"pump: too few points between {t0} and {t1}")
        return float(np.polyfit(t[m], vc[m], 1)[0])
    s_up = slope(200e-12, 400e-12)
    s_dn = -slope(700e-12, 900e-12)
    if s_up <= 0 or s_dn <= 0:
        raise BenchError(f"pump: vc does not move the right way (UP {s_up:.4g} V/s, DN {s_dn:.4g} V/s)")
    return s_up, s_dn


def choose_g(kvco, s_up, s_dn):
    s = 0.5 * (s_up + s_dn)
    g32 = kvco * s / (N * F_REF ** 2)
    code = int(round(G_NOM * G_TARGET / g32))
    note(f"pump at G = {G_NOM}: Icp/C_loop {s_up / 1e6:.2f} V/us (UP), {s_dn / 1e6:.2f} V/us (DN); "
         f"g(32) = Kvco*Icp/(N*f_ref^2*C_loop) = {g32:.3f}")
    if not 1 <= code <= 63:
        want = code
        code = min(max(code, 1), 63)
        note(f"the code for g = {G_TARGET} would be G = {want}, outside 1..63 (the logic would "
             f"raise cal_err): the loop runs at the nearest code, G = {code}")
    g = g32 * code / G_NOM
    if not 0 < g < 0.9:
        raise BenchError(f"g = {g:.3f} at G = {code}: no first-order loop to run")
    note(f"G = {code} (round(32 * {G_TARGET} / {g32:.3f}) within 1..63): g = {g:.3f}, "
         f"tau = {T_REF / -math.log(1 - g) * 1e9:.2f} ns")
    return code, g


# ---- step 3: the closed loop ----

T_FIRST = 1e-9             # REF's first rising edge; REF falls 1 ns after each rising edge
T_ALIGN_OFF = 4e-9         # align falls at a REF falling edge ...
T_HOLD_OFF = 6e-9          # ... and hold at the next: the loop is closed from here (CLOSE)
TMAX = 1.25e-12           # 200 steps a 4 GHz ring cycle, the whole run (see below)
T_PWR = 0.2e-9            # the supply's ramp at power-up


def loop_run(corner, netlist, band, vc_start, gcode, g, names):
    """The closed loop from power-up to the end of the last 20 reference cycles, in one run."""
    tau = T_REF / -math.log(1 - g)
    k0 = math.ceil((T_HOLD_OFF + 5 * tau - T_FIRST) / T_REF - 1e-9)
    t_a = T_FIRST + k0 * T_REF                      # first of the last 20 REF rising edges
    t_b = t_a + LAST * T_REF
    tstop = t_b + 0.1e-9
    note(f"closed loop from {T_HOLD_OFF * 1e9:.1f} ns; last {LAST} reference cycles "
         f"{t_a * 1e9:.1f} to {t_b * 1e9:.1f} ns ({(t_a - T_HOLD_OFF) / tau:.1f} tau after CLOSE); "
         f"max step {TMAX * 1e12:.2f} ps throughout")
    pins = ([level(x) for x in bits(band, 3)] + [level(x) for x in bits(gcode, 6)]
            + ["0"] * 6                                     # trim t = 0
            + ["hold", "0", "0", "0", "0", "hi", "hi", "align"])  # presets 0, kicks 0, rst_n, inj_en
    ramp = f"PWL(0 0 {T_PWR:.4g} {{vdd}}"
    body = [f".include {TOP}",
            # power-up: the supply and every logic-high input ramp from 0 (no operating point)
            f"Vdd vdd 0 {ramp})", "Vss vss 0 0", f"Vhi hi 0 {ramp})",
            f"Vref ref 0 PULSE(0 {{vdd}} {T_FIRST:.4g} 10p 10p {T_REF / 2 - 10e-12:.4g} {T_REF:.4g})",
            f"Valign align 0 {ramp} {T_ALIGN_OFF:.4g} {{vdd}} {T_ALIGN_OFF + 10e-12:.4g} 0)",
            f"Vhold hold 0 {ramp} {T_HOLD_OFF:.4g} {{vdd}} {T_HOLD_OFF + 10e-12:.4g} 0)",
            "Xdut ref " + " ".join(pins) + " late inwin miss div_clk clkout vc vdd vss mdll",
            # the start on vc: held at vc_start through 100 ohm until CLOSE, then released
            f"Vforce force 0 PWL(0 1 {T_HOLD_OFF:.4g} 1 {T_HOLD_OFF + 10e-12:.4g} 0)",
            f"Bforce vc vss I = v(force)*(v(vc,vss) - {vc_start:.6f})/100",
            f".ic v(vc)={vc_start:.6f}",
            ".options method=trap"]
    control = (f"tran 1p {tstop:.6g} 0 {TMAX:.4g} uic\n"
               "wrdata lock.dat v(ref) v(xdut.fb) v(vc) v(clkout) i(Vdd) v(xdut.sel)")
    t0 = time.time()
    d, _ = common.run(corner, "loop", "\n".join(body), control, tstop=tstop, netlist=netlist,
                      timeout=3 * 3600)
    note(f"loop transient: {time.time() - t0:.0f} s of one core")
    with open(os.path.join(d, "lock.txt"), "w") as f:
        f.write(f"t_first {T_FIRST}\nt_ref {T_REF}\nt_close {T_HOLD_OFF}\nt_a {t_a}\nt_b {t_b}\n"
                f"vdd {corner.vdd}\ncorner {corner.name}\nband {band}\ng {gcode}\n"
                f"standins {','.join(names) or 'none'}\n")
    return d, t_a, t_b


def judge(corner, d, t_a, t_b):
    t, ref, fb, vc, clk, idd, sel = common.read_wrdata(os.path.join(d, "lock.dat"))
    half = corner.vdd / 2
    tr = common.crossings(t, ref, half)
    tf = common.crossings(t, fb, half)
    edges = tr[(tr >= t_a - 1e-12) & (tr < t_b - 1e-12)]
    if len(edges) != LAST:
        raise BenchError(f"{len(edges)} REF rising edges in the last {LAST} cycles")
    if len(tf) == 0:
        raise BenchError("fb never rose")
    errs = []
    for x in edges:
        j = int(np.argmin(np.abs(tf - x)))
        errs.append(x - tf[j])
    for k, (x, e) in enumerate(zip(edges, errs)):
        i = min(np.searchsorted(t, x), len(t) - 1)
        note(f"cycle {k + 1:2d}: REF at {x * 1e9:8.3f} ns, REF - fb = {e * 1e12:+7.2f} ps, vc {vc[i]:.4f} V")
    phase_locked = int(all(abs(e) < PHASE_TOL for e in errs))
    # deterministic jitter: CLKOUT's rising edges against their best-fit ideal clock
    tc = common.crossings(t, clk, half)
    tc = tc[(tc >= t_a) & (tc < t_b)]
    if len(tc) < LAST * N - 2:
        raise BenchError(f"CLKOUT rose {len(tc)} times in {LAST} reference cycles (expected {LAST * N})")
    k = np.arange(len(tc))
    fit = np.polyfit(k, tc, 1)
    tie = tc - np.polyval(fit, k)
    note(f"CLKOUT: {len(tc)} rising edges, mean period {fit[0] * 1e12:.3f} ps")
    dj = float(tie.max() - tie.min()) * 1e12
    # power from the loop's supply over the same cycles
    m = (t >= t_a) & (t <= t_b)
    if m.sum() < 100:
        raise BenchError("too few time points in the last cycles")
    p = -corner.vdd * np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
    note(f"vc over the last cycles: {vc[m].min():.4f} to {vc[m].max():.4f} V")
    return phase_locked, dj, p * 1e3, errs


def run(corner):
    t_start = time.time()
    names = standins()
    if names:
        note(f"DEVELOPMENT RUN: stand-ins for {', '.join(names)} (spice/behavioural/): "
             "these figures are not the design's")
    netlist = netlist_copy(corner, names)
    band, vc_lock, kvco = find_band_and_vc(corner, netlist)
    s_up, s_dn = pump_slope(corner, netlist, vc_lock)
    gcode, g = choose_g(kvco, s_up, s_dn)
    vc_start = vc_lock + VC_OFFSET
    note(f"start: band {band}, G {gcode}, trim 0, vc {vc_start:.4f} V "
         f"(held by the bench until CLOSE, {VC_OFFSET * 1e3:.0f} mV above the lock vc {vc_lock:.4f} V)")
    note(f"operating point found in {time.time() - t_start:.0f} s")
    d, t_a, t_b = loop_run(corner, netlist, band, vc_start, gcode, g, names)
    phase_locked, dj, pmw, _ = judge(corner, d, t_a, t_b)
    note(f"bench loop took {time.time() - t_start:.0f} s at {corner.name}")
    emit("phase_locked", phase_locked, "{:d}")
    emit("dj_pp_ps", dj, "{:.3f}")
    emit("power_mw", pmw, "{:.4f}")
