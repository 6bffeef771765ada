# ------------------------------------------------------------------
# model_spo.py: static phase error under mismatch, before and after trim
# ------------------------------------------------------------------
import os
import re
import time

import numpy as np

import bench_cp
import bench_loop
import bench_pfd
import common
import model_fit
import model_run
from common import BenchError, note

T = bench_pfd.T
VC_STEP = 0.015            # the seed's line at the nominal lock vc +- this
RAW_CYCLES = 3             # REF cycles at code 0
TRIM_CYCLES = 3            # REF cycles at the picked code, the first one's window holds the change
SWITCH_AFTER = 0.75 * T    # after the last code-0 cycle's REF edge the code changes
SERVO_GAIN = 0.85          # of the estimated charge a ps; the charge rose twice as steeply near the flip
NULL_REACH = 2e-12         # the null lies this near the last cycle's skew
MIN_SPAN = 1e-12           # skews that span less give no slope of their own
START_LIMIT = 30e-12       # the servo starts inside the PFD's capture range
SKEW_LIMIT = 50e-12        # sel opens 60 ps before REF's edge
EDGE_TAU = 9e-12           # tanh edge: about the 20 ps 10-90 % of bench_pfd's starved edge
SAMPLE_AT = T / 4          # the skew is sampled this long after REF's edge, when the pump is idle
HOLD_SAMPLE = 100e-12
STEP_MAX = "10p"           # at 20 ps some runs stopped on a time step too small


# ------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------

def servo_null(skews, charges, slope_guess, reach=NULL_REACH):
    """The skew where the charge a cycle is zero, from the last cycles of a run that steers each
    cycle's skew by the charge of the one before, as the loop does (so it settles only on a
    crossing where the charge rises with the skew). The last skew is moved by its charge over
    the segment's slope (least squares; slope_guess, C/s, where the skews span under
    MIN_SPAN). Raises when that move exceeds `reach` or the slope is not positive."""
    s = np.asarray(skews, dtype=float)
    q = np.asarray(charges, dtype=float)
    if s.shape != q.shape or len(s) < 2 or not np.all(np.isfinite(s + q)):
        raise BenchError("null: skews and charges garbled")
    slope = float(np.polyfit(s, q, 1)[0]) if np.ptp(s) >= MIN_SPAN else slope_guess
    listed = ", ".join(f"{x * 1e12:+.2f} ps: {y * 1e18:+.1f} aC" for x, y in zip(s, q))
    if not slope > 0:
        raise BenchError(f"null: the charge does not rise with the skew ({listed})")
    move = -q[-1] / slope
    if abs(move) > reach:
        raise BenchError(f"null: {move * 1e12:+.2f} ps from the last cycle, the servo has not "
                         f"settled ({listed})")
    return float(s[-1] + move)


# ------------------------------------------------------------------
# runs of one seed
# ------------------------------------------------------------------

def line_ratio(corner, netlist, band, vc0, tag):
    """f of the line free-running in band at vc0 +- VC_STEP: (vcs, [Hz, Hz])."""
    vcs = (vc0 - VC_STEP, vc0 + VC_STEP)
    freqs = bench_loop.free_running(corner, netlist, tag, [(band, v) for v in vcs])
    if any(f is None for f in freqs) or not freqs[1] > freqs[0]:
        raise BenchError(f"{tag}: band {band} gave {freqs} Hz at vc {vcs}")
    return vcs, freqs


def seed_lock(params, vcs, nominal, seed_freqs):
    """(band, vc) where the seed's line gives F_RING. The fitted f table is scaled by the seed's
    frequency over the nominal netlist's at two vc points of the nominal band (the same deck, so
    the deck's own bias cancels), linear in vc and the same in every band; the band is then the
    logic's pick and vc is read off the scaled table."""
    ratio = [f / g for f, g in zip(seed_freqs, nominal)]
    scale = lambda v: ratio[0] + (ratio[1] - ratio[0]) * (v - vcs[0]) / (vcs[1] - vcs[0])
    table = {(b, v): params[model_fit.table_name(b, v)] * scale(v)
             for b in model_fit.BANDS for v in model_fit.VC_GRID}
    best = bench_loop.pick_band(table)
    if best is None:
        raise BenchError(f"no band holds {bench_loop.F_RING / 1e9:.1f} GHz with the seed's line "
                         f"({ratio[0]:.3f} of the nominal frequency)")
    band = best[0]
    fs = [table[(band, v)] for v in model_fit.VC_GRID]
    if np.any(np.diff(fs) <= 0):
        raise BenchError(f"band {band}: the scaled table is not monotonic in vc")
    return band, float(np.interp(bench_loop.F_RING, fs, model_fit.VC_GRID)), ratio


def dn_table(corner, netlist, vc, gain=model_fit.G_CHARGE):
    """The pump's DN at every trim code -32..31 and UP, at vc and G (A): one operating point a
    code in one deck of vi, rbias and the pump, the trim bits altered between them. Each point
    needs gmin stepping, so direct iteration is left out (noopiter)."""
    v = corner.vdd
    gl = " ".join(bench_loop.level(x) for x in bench_loop.bits(gain, 6))
    body = "\n".join([common.supply(), "Vhi hi 0 {vdd}", "Vup up 0 0", f"Vdn dn 0 {v}"]
                     + [f"Vt{i} t{i} 0 0" for i in range(6)]
                     + [f"Vvc vc 0 {vc:.6f}",
                        "Xvi vc il vdd vss vi",
                        "Xrb il vbp vbn icp vdd vss rbias",
                        f"Xcp up dn 0 0 0 {gl} t5 t4 t3 t2 t1 t0 icp vc vdd vss cp",
                        ".options klu noopiter"])
    steps = []
    for code in model_fit.TRIMS:
        for i, b in enumerate(bench_cp.code_bits(code)):
            steps.append(f"alter Vt{i} dc = {v * b}")
        steps += ["op", f"echo POINT dn {code}", "print i(Vvc)"]
    steps += [f"alter Vt{i} dc = 0" for i in range(6)]
    steps += ["alter Vdn dc = 0", f"alter Vup dc = {v}", "op", "echo POINT up", "print i(Vvc)"]
    _, log = common.run(corner, "dn_table", body, "\n".join(steps), netlist=netlist)
    points = model_fit.parse_points(log)

    def one(label):
        vals = points.get(label)
        if vals is None or len(vals) != 1:
            raise BenchError(f"dn table: point {label} has {vals!r}")
        return vals[0]

    # i(Vvc) is the current the circuit pushes into vc; DN pulls it out
    return [-one(f"dn {c}") for c in model_fit.TRIMS], one("up")


def servo_deck(corner, vc, gain, trim, start, scale):
    """PFD, pump, vi and rbias with vc held, code 0 for RAW_CYCLES, then `trim` for TRIM_CYCLES.
    fb's edge comes from a tanh source whose skew is a node x (ps as volts). The pump's current
    into vc is integrated into x, so each cycle's skew follows the charge of the cycle before
    at SERVO_GAIN of `scale` (C/s), as the loop does; x is sampled into xh SAMPLE_AT after each
    REF edge, when the pump is idle, and xh sets the next edge. x starts at `start`. The code
    changes after the last code-0 cycle's charge window, so the first trimmed cycle runs at the
    code-0 null and its charge steps the skew towards the trimmed one."""
    cycles = [dict(skew=0.0)] * (RAW_CYCLES + TRIM_CYCLES)
    body, _, tstop, edges = bench_pfd.deck(corner, cycles, 0.0, fb_pulses=())
    t0 = edges[0]
    if not re.search(r"(?m)^Vfb fb_s 0 DC 0", body):
        raise BenchError("pfd deck: its fb source changed, the servo cannot replace it")
    phase = f"(time - {t0:.6e} - {T:.6e}*floor((time - {t0:.6e} + {T / 2:.6e})/{T:.6e}))"
    edge = f"({phase} - v(xh)*1e-12)"
    fb = (f"Bfb fb_s 0 V = {{vdd}}*0.5*(tanh({edge}/{EDGE_TAU:.3e}) "
          f"- tanh(({edge} - {bench_pfd.TFB / 2:.6e})/{EDGE_TAU:.3e}))")
    body = re.sub(r"(?m)^Vfb fb_s 0 DC 0.*$", fb, body)
    body = body.replace("Cup up 0 1f\n", "").replace("Cdn dn 0 1f\n", "")
    v = corner.vdd
    t_switch = edges[RAW_CYCLES - 1] + SWITCH_AFTER
    trim_bits = []
    for b0, b1 in zip(bench_loop.bits(0, 6), bench_loop.bits(trim & 0x3F, 6)):
        trim_bits.append(f"PWL(0 {v * b0} {t_switch:.6e} {v * b0} {t_switch + 10e-12:.6e} {v * b1})")
    gl = " ".join(bench_loop.level(x) for x in bench_loop.bits(gain, 6))
    sample = " ".join(f"{te + SAMPLE_AT + d:.6e} {level}" for te in edges
                      for d, level in ((0, 0), (10e-12, 1), (HOLD_SAMPLE, 1),
                                       (HOLD_SAMPLE + 10e-12, 0)))
    body += f"""Vhi hi 0 {{vdd}}
Vvc vc 0 {vc:.6f}
Xvi vc il vdd vss vi
Xrb il vbp vbn icp vdd vss rbias
""" + "\n".join(f"Vt{5 - i} t{5 - i} 0 {src}" for i, src in enumerate(trim_bits)) + f"""
Xcp up dn 0 0 0 {gl} t5 t4 t3 t2 t1 t0 icp vc vdd vss cp
Cw_il il vss {{cwire*cscale}}
Cw_vbp vbp vss {{cwire*cscale}}
Cw_vbn vbn vss {{cwire*cscale}}
Cw_icp icp vss {{cwire*cscale}}
* servo: x in ps on 1 pF, steered by the pump's charge
Cx x 0 1p
Rx x 0 1e12
Fx x 0 Vvc {SERVO_GAIN / scale:.6e}
Ebuf xb 0 x 0 1
Vsamp samp 0 PWL(0 0 {sample})
Ssh xb xh samp 0 sample_switch
Chold xh 0 1p
Rh xh xb 1e12
.model sample_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
.ic v(x)={start * 1e12:.6f} v(xh)={start * 1e12:.6f} v(xb)={start * 1e12:.6f}
.options klu chgtol=1e-17
"""
    control = f"tran 1p {tstop:.6e} 0 {STEP_MAX}\nwrdata servo.txt i(Vvc) v(ref) v(fb) v(late)"
    return body, control, tstop, edges


def servo_run(corner, netlist, tag, vc, gain, trim, start, scale):
    """The servo's cycles as (pin skew fb - ref, charge into vc over the REF period, late after
    the cycle), the code-0 cycles and then the trimmed ones after the first."""
    body, control, tstop, edges = servo_deck(corner, vc, gain, trim, start, scale)
    d, _ = common.run(corner, tag, body, control, tstop=tstop, netlist=netlist)
    t, i, ref, fb, late = common.read_wrdata(os.path.join(d, "servo.txt"))
    h = corner.vdd / 2
    r_ref, r_fb = common.crossings(t, ref, h, True), common.crossings(t, fb, h, True)
    cycles = []
    for te in edges:
        near = lambda r: r[(r > te - 100e-12) & (r < te + 100e-12)]
        a, b = near(r_ref), near(r_fb)
        if len(a) != 1 or len(b) != 1:
            raise BenchError(f"{tag}: no single ref and fb edge near {te:.4g} s ({d})")
        m = (t >= te - 0.3 * T) & (t <= te + 0.7 * T)
        cycles.append((float(b[0] - a[0]), float(np.trapezoid(i[m], t[m])),
                       bench_pfd.level_after(t, late, te + T / 2, corner.vdd)))
    if any(abs(c[0]) > SKEW_LIMIT for c in cycles):
        raise BenchError(f"{tag}: the skew left the window ("
                         + ", ".join(f"{c[0] * 1e12:+.1f}" for c in cycles) + f" ps) in {d}")
    return cycles[:RAW_CYCLES], cycles[RAW_CYCLES + 1:]


# ------------------------------------------------------------------
# the bench's figures
# ------------------------------------------------------------------

def seed_params(base, down, up, path, seed):
    """The fitted parameter file with the seed's DN table and DN offset in place."""
    table = model_fit.trim_table(model_fit.TRIMS, down)
    offset = down[model_fit.TRIMS.index(0)] / up - 1
    lo, hi = model_fit.RANGES["CP_DN_OFFSET"]
    if not lo <= offset <= hi:
        raise BenchError(f"seed {seed}: DN/UP - 1 at code 0 is {offset:+.3f}, outside {lo} .. {hi}")
    overrides = {model_fit.trim_name(c): table[c] for c in model_fit.TRIMS}
    overrides["CP_DN_OFFSET"] = offset
    return model_run.write_overridden(base, overrides, path, f"mismatch seed {seed}, dc")


def start_skew(params, down, up):
    """The code-0 null of the model's pump equations with the seed's DN/UP: UP and DN each
    conduct for the reset plus the tail, and the skew makes up the difference."""
    width = params["PFD_RESET"] + params["CP_TAIL"]
    dn0 = down[model_fit.TRIMS.index(0)]
    return float(np.clip(width * (dn0 - up) / up, -START_LIMIT, START_LIMIT))


def one_seed(corner, model, base, params, seed, lock, nominal):
    c = model_fit.tagged(corner, f"spo_seed{seed}")
    netlist = common.mismatch_netlist(corner, seed, path=os.path.join(c.dir, "mismatch.spice"))
    vcs, freqs = line_ratio(c, netlist, lock["band"], lock["vc"], "free")
    band, vc, ratio = seed_lock(params, vcs, nominal, freqs)
    down, up = dn_table(c, netlist, vc)
    path = seed_params(base, down, up, os.path.join(c.dir, "params.txt"), seed)
    values, d = model.run(f"spo_seed{seed}", path, "trim")
    if model_run.number(values, "locked", int) != 1:
        raise BenchError(f"seed {seed}: the model did not lock with the seed's DN table ({d}/run.log)")
    code = model_run.number(values, "trim", int)
    start = start_skew(params, down, up)
    # the servo's scale from the seed's own UP (the table's G) at the loop's G
    scale = params["CP_PULSE_GAIN"] * up * lock["g_code"] / model_fit.G_CHARGE
    raw, trimmed = servo_run(c, netlist, "servo", vc, lock["g_code"], code, start, scale)
    null_raw = servo_null([x[0] for x in raw], [x[1] for x in raw], scale)
    null_trim = servo_null([x[0] for x in trimmed], [x[1] for x in trimmed], scale)
    return {"seed": seed, "band": band, "vc": vc, "ratio": ratio[0], "up": up,
            "offset": down[model_fit.TRIMS.index(0)] / up - 1, "trim": code,
            "trim_err": model_run.number(values, "trim_err", int), "start": start,
            "raw": null_raw, "trimmed": null_trim, "late": trimmed[-1][2]}


def run(corner, model, base, lock, pool):
    """spo_raw_ps and spo_trim_ps: the worst |null| over the corner's seeds at code 0 and at the
    code the model picks from each seed's DN table. lock: the model's band, G and vc at 500 MHz."""
    started, cpu = time.time(), os.times()
    params = model_run.read_values(base)
    seeds = common.seeds(corner)
    _, nominal = line_ratio(model_fit.tagged(corner, "spo_nominal"), None, lock["band"], lock["vc"],
                            "free")
    note(f"static phase error: {len(seeds)} seeds, G {lock['g_code']}; the nominal line in band "
         f"{lock['band']} at vc {lock['vc']:.4f} +- {VC_STEP} V: "
         + ", ".join(f"{f / 1e9:.4f}" for f in nominal) + " GHz")
    results = pool(lambda s: one_seed(corner, model, base, params, s, lock, nominal), seeds)
    for r in results:
        note(f"seed {r['seed']:2d}: line x{r['ratio']:.3f}, band {r['band']} vc {r['vc']:.4f} V, "
             f"UP {r['up'] * 1e6:.2f} uA, DN/UP - 1 {r['offset'] * 100:+.2f} %, null at code 0 "
             f"{r['raw'] * 1e12:+.2f} ps (start {r['start'] * 1e12:+.1f}), the model's trim "
             f"{r['trim']:+d}{' (trim_err)' if r['trim_err'] else ''}, null there "
             f"{r['trimmed'] * 1e12:+.2f} ps, late {r['late']}")
    done = os.times()
    core = (done.children_user + done.children_system + done.user + done.system
            - cpu.children_user - cpu.children_system - cpu.user - cpu.system)
    worst_raw = max(results, key=lambda r: abs(r["raw"]))
    worst_trim = max(results, key=lambda r: abs(r["trimmed"]))
    note(f"static phase error: worst seed {worst_raw['seed']} before trim, {worst_trim['seed']} "
         f"after; {time.time() - started:.0f} s, {core / len(seeds):.1f} core-seconds a seed")
    return abs(worst_raw["raw"]) * 1e12, abs(worst_trim["trimmed"]) * 1e12
