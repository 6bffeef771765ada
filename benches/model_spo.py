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
CYCLES = 3                 # REF cycles of a servo run, its start and two steps
SWITCH_AFTER = 0.75 * T    # after the last code-0 cycle's REF edge the code changes
SERVO_GAIN = 0.85          # of the estimated charge a ps; the charge rose twice as steeply near the flip
NULL_REACH = 2e-12         # the null lies this near the last cycle's skew
MIN_SPAN = 1e-12           # skews that span less give no slope of their own
LINE_REACH = 6e-12         # the reach where the last three cycles lie on a line
LINE_AGREE = 1.35          # slopes of the last two steps within this ratio
REPICK_FROM = 4            # codes nearer 0 move the null too little to measure a shift a code
START_LIMIT = 30e-12       # the servo starts inside the PFD's capture range
SKEW_LIMIT = 50e-12        # the servo's window: sel opens 60 ps before REF's edge
LATE_STEP = 0.25e-12       # the fit's own step of the late sweep
LATE_SPAN = 2              # steps either side of the nominal flip in a seed's first sweep
LATE_MORE = 4              # steps a further sweep adds past the side the flip lies on
LATE_REACH = 5e-12         # the model's range of PFD_LATE_OFFSET
LATE_HALVINGS = 4          # bisection cycles after the code-0 servo: 16 steps around the nominal flip
LATE_MOVE_AT = 0.6 * T     # late has settled by T/2, where the sweep reads it
LATE_MOVE_WIDTH = 100e-12
CONTINUE_LIMIT = 40e-12    # the PFD's early capture edge lay at -25 to -40 ps over the seeds
EDGE_TAU = 9e-12           # tanh edge: about the 20 ps 10-90 % of bench_pfd's starved edge
SAMPLE_AT = T / 4          # the skew is sampled this long after REF's edge, when the pump is idle
HOLD_SAMPLE = 100e-12
# Newton from zero failed at every point of tt seed 1's table: noopiter goes straight to gmin
# stepping, which gave the same currents to the last digit in 12.4 s instead of 14.4 s. Without
# gshunt the gmin steps of some ff tables crawled: ff seeds 5 and 24 took 124 and 113 thousand
# iterations, and 54 and 44 thousand with it, the currents the same within 1e-4.
DC_OPTIONS = (".options klu noopiter gshunt=1e-12", ".options klu rshunt=1e12", ".options klu")
STEP_MAX = ("10p", "4p")   # at 20 ps some runs stopped on a time step too small


# ------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------

def in_words(error):
    """A failed run's message without ngspice's own lines, which stay in its ngspice.log: the
    bench has dealt with the failure, and signoff reads such a line in a bench's output as a run
    that failed."""
    return re.sub(r"(ngspice failed \(exit -?\d+\) in \S+):.*", r"\1 (its ngspice.log has the error)",
                  str(error), flags=re.S)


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
    # a servo still on its way, with the charge on a line through its last three cycles
    steps = np.diff(q[-3:]) / np.diff(s[-3:]) if len(s) >= 3 and np.all(np.diff(s[-3:])) else []
    if len(steps) == 2 and min(steps) > 0 and max(steps) <= LINE_AGREE * min(steps):
        reach = max(reach, LINE_REACH)
    if abs(move) > reach:
        raise Unsettled(f"null: {move * 1e12:+.2f} ps from the last cycle, the servo has not "
                        f"settled ({listed})", float(s[-1] + move))
    return float(s[-1] + move)


class Unsettled(BenchError):
    """A servo still on its way: `target` is where its last cycle's charge points."""

    def __init__(self, message, target):
        super().__init__(message)
        self.target = target


# ------------------------------------------------------------------
# runs of one seed
# ------------------------------------------------------------------

def line_frequency(corner, netlist, band, vc, tag):
    """f of the line free-running in band at vc (Hz)."""
    (f,) = bench_loop.free_running(corner, netlist, tag, [(band, vc)])
    if f is None:
        raise BenchError(f"{corner.dir}/{tag}: band {band} did not oscillate at vc {vc} V")
    return f


def seed_lock(params, ratio):
    """(band, vc) where the seed's line gives F_RING. The fitted f table is scaled by the seed's
    frequency over the nominal netlist's at the nominal lock point (the same deck, so the deck's
    own bias cancels), the same in every band and at every vc; the band is then the logic's pick
    and vc is read off the scaled table. Over 30 mV of vc the ratio moved 0.7 % (seed 2 at tt)."""
    table = {(b, v): params[model_fit.table_name(b, v)] * ratio
             for b in model_fit.BANDS for v in model_fit.VC_GRID}
    best = bench_loop.pick_band(table)
    if best is None:
        raise BenchError(f"no band holds {bench_loop.F_RING / 1e9:.1f} GHz with the seed's line "
                         f"({ratio:.3f} of the nominal frequency)")
    band = best[0]
    fs = [table[(band, v)] for v in model_fit.VC_GRID]
    if np.any(np.diff(fs) <= 0):
        raise BenchError(f"band {band}: the scaled table is not monotonic in vc")
    return band, float(np.interp(bench_loop.F_RING, fs, model_fit.VC_GRID))


def dn_table(corner, netlist, vc, gain=model_fit.G_CHARGE):
    """The pump's DN at every trim code -32..31 and UP, at vc and G (A): one operating point a
    point in a deck of vi, rbias and the pump, the inputs altered between them. An operating
    point fails for a few seeds (seed 4 at tt: one code, and UP after the codes), so the points
    a deck leaves out run again with the next option set of DC_OPTIONS, as common.bias_ic
    does; UP comes first."""
    v = corner.vdd
    gl = " ".join(bench_loop.level(x) for x in bench_loop.bits(gain, 6))
    wanted = [("up", None)] + [(f"dn {c}", c) for c in model_fit.TRIMS]
    points = {}
    for k, options in enumerate(DC_OPTIONS):
        todo = [(label, code) for label, code in wanted if label not in points]
        if not todo:
            break
        steps = []
        for label, code in todo:
            bits = bench_cp.code_bits(code or 0)
            steps += [f"alter Vup dc = {v if code is None else 0}",
                      f"alter Vdn dc = {0 if code is None else v}"]
            steps += [f"alter Vt{i} dc = {v * b}" for i, b in enumerate(bits)]
            steps += ["op", f"echo POINT {label}", "print i(Vvc)"]
        body = "\n".join([common.supply(), "Vhi hi 0 {vdd}", "Vup up 0 0", "Vdn dn 0 0"]
                         + [f"Vt{i} t{i} 0 0" for i in range(6)]
                         + [f"Vvc vc 0 {vc:.6f}",
                            "Xvi vc il vdd vss vi",
                            "Xrb il vbp vbn icp vdd vss rbias",
                            f"Xcp up dn 0 0 0 {gl} t5 t4 t3 t2 t1 t0 icp vc vdd vss cp",
                            options])
        tag = f"dn_table{k}"
        try:
            _, log = common.run(corner, tag, body, "\n".join(steps), netlist=netlist)
        except BenchError as e:
            log = open(os.path.join(corner.dir, tag, "ngspice.log")).read()
            note(f"{corner.dir}/{tag}: some operating points failed, run again with the next "
                 f"options: {in_words(e)}")
        # a point whose operating point failed prints nothing (or an error) after its label
        for label, values in model_fit.parse_points(log).items():
            if len(values) == 1:
                points[label] = values[0]
    missing = [label for label, _ in wanted if label not in points]
    if missing:
        raise BenchError(f"dn table: no operating point for {missing[:4]} with any of {DC_OPTIONS}")

    # i(Vvc) is the current the circuit pushes into vc; DN pulls it out
    return [-points[f"dn {c}"] for c in model_fit.TRIMS], points["up"]


def servo_deck(corner, vc, gain, codes, start, scale, late=None):
    """PFD, pump, vi and rbias with vc held, one REF cycle for each trim code of `codes`.
    fb's edge comes from a tanh source whose skew is a node x (ps as volts). The pump's current
    into vc is integrated into x, so each cycle's skew follows the charge of the cycle before
    at SERVO_GAIN of `scale` (C/s), as the loop does; x is sampled into xh SAMPLE_AT after each
    REF edge, when the pump is idle, and xh sets the next edge. x starts at `start`. A code
    changes SWITCH_AFTER the REF edge of the cycle before, after that cycle's charge window.
    late: (first skew, moves) adds a cycle for the first skew and one after each move (s) in
    which the skew is a node l instead, moved after each cycle by the move, up while late is 0
    and down while it is 1: a bisection of late's flip with the last code held."""
    first, moves = late if late else (0.0, [])
    codes = list(codes) + [codes[-1]] * (len(moves) + 1 if late else 0)
    servo_cycles = len(codes) - (len(moves) + 1 if late else 0)
    cycles = [dict(skew=0.0)] * len(codes)
    body, _, tstop, edges = bench_pfd.deck(corner, cycles, 0.0, fb_pulses=())
    t0 = edges[0]
    if not re.search(r"(?m)^Vfb fb_s 0 DC 0", body):
        raise BenchError("pfd deck: its fb source changed, the servo cannot replace it")
    phase = f"(time - {t0:.6e} - {T:.6e}*floor((time - {t0:.6e} + {T / 2:.6e})/{T:.6e}))"
    edge = f"({phase} - v(xh)*1e-12)"
    pulse = (f"0.5*(tanh({edge}/{EDGE_TAU:.3e}) "
             f"- tanh(({edge} - {bench_pfd.TFB / 2:.6e})/{EDGE_TAU:.3e}))")
    if late:
        # the late cycles' fb has ref's own ramp, so that the pin skew is l's: with the tanh
        # edge the pins lay 0.6 ps early (tt seeds 1, 2 and 5)
        edge = f"({phase} - v(l)*1e-12)"
        ramp = lambda e: f"min(max({e}/{bench_pfd.TR_STARVED:.3e} + 0.5, 0), 1)"
        ramped = f"({ramp(edge)} - {ramp(f'({edge} - {bench_pfd.TFB / 2:.6e})')})"
        pulse = f"(v(servo)*{pulse} + (1 - v(servo))*{ramped})"
    fb = f"Bfb fb_s 0 V = {{vdd}}*{pulse}"
    body = re.sub(r"(?m)^Vfb fb_s 0 DC 0.*$", fb, body)
    body = body.replace("Cup up 0 1f\n", "").replace("Cdn dn 0 1f\n", "")
    v = corner.vdd
    trim_bits = []
    for i in range(6):
        levels = [(0.0, bench_loop.bits(codes[0] & 0x3F, 6)[i])]
        for k in range(1, len(codes)):
            b = bench_loop.bits(codes[k] & 0x3F, 6)[i]
            if b != levels[-1][1]:
                t = edges[k - 1] + SWITCH_AFTER
                levels += [(t, levels[-1][1]), (t + 10e-12, b)]
        trim_bits.append("PWL(" + " ".join(f"{t:.6e} {v * b}" for t, b in levels) + ")")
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
    if late:
        # l in ps on 1 pF, moved by a current pulse after each late cycle, its sign from late
        switch = edges[servo_cycles - 1] + SWITCH_AFTER
        pulses = []
        for k, move in enumerate(moves):
            t = edges[servo_cycles + k] + LATE_MOVE_AT
            height = move * 1e12 / (LATE_MOVE_WIDTH + 10e-12)
            pulses += [(t, 0.0), (t + 10e-12, height), (t + 10e-12 + LATE_MOVE_WIDTH, height),
                       (t + 20e-12 + LATE_MOVE_WIDTH, 0.0)]
        body += f"""Vservo servo 0 PWL(0 1 {switch:.6e} 1 {switch + 10e-12:.6e} 0)
Vmove move 0 PWL(0 0 {" ".join(f"{t:.6e} {h:.6e}" for t, h in pulses)})
Bl 0 l I = 1e-12*v(move)*tanh(({{vdd}}/2 - v(late))/0.01)
Cl l 0 1p
Rl l 0 1e12
.ic v(l)={first * 1e12:.6f}
"""
    control = f"tran 1p {tstop:.6e} 0 STEP_MAX\nwrdata servo.txt i(Vvc) v(ref) v(fb) v(late)"
    return body, control, tstop, edges


def servo_run(corner, netlist, tag, vc, gain, codes, start, scale, late=None):
    """The servo's cycles as (pin skew fb - ref, charge into vc over the REF period, late after
    the cycle), and with `late` (servo_deck) the late cycles' (pin skew, late). Either comes back
    as the BenchError that its cycles gave, so that the late cycles stand when the servo left its
    window. A run that stops on a time step too small runs again with the next step of STEP_MAX
    (seed 26 at tt, 40 ps into its run at 10 ps)."""
    body, control, tstop, edges = servo_deck(corner, vc, gain, codes, start, scale, late)
    for k, step in enumerate(STEP_MAX):
        try:
            d, _ = common.run(corner, tag, body, control.replace("STEP_MAX", step), tstop=tstop,
                              netlist=netlist)
            break
        except BenchError as e:
            if k == len(STEP_MAX) - 1 or "timestep too small" not in str(e).lower():
                raise
            note(f"{corner.dir}/{tag}: time step too small at a maximum of {step}, again shorter")

    def cycle(te):
        near = lambda r: r[(r > te - 100e-12) & (r < te + 100e-12)]
        a, b = near(r_ref), near(r_fb)
        if len(a) != 1 or len(b) != 1:
            raise BenchError(f"{tag}: no single ref and fb edge near {te:.4g} s ({d})")
        m = (t >= te - 0.3 * T) & (t <= te + 0.7 * T)
        return (float(b[0] - a[0]), float(np.trapezoid(i[m], t[m])),
                bench_pfd.level_after(t, late_level, te + T / 2, corner.vdd))

    t, i, ref, fb, late_level = common.read_wrdata(os.path.join(d, "servo.txt"))
    h = corner.vdd / 2
    r_ref, r_fb = common.crossings(t, ref, h, True), common.crossings(t, fb, h, True)
    servo_cycles = len(codes)
    try:
        decided = [(c[0], c[2]) for c in map(cycle, edges[servo_cycles:])]
    except BenchError as e:
        decided = e
    try:
        cycles = [cycle(te) for te in edges[:servo_cycles]]
        if any(abs(c[0]) > SKEW_LIMIT for c in cycles):
            raise BenchError(f"{tag}: the skew left the window ("
                             + ", ".join(f"{c[0] * 1e12:+.1f}" for c in cycles) + f" ps) in {d}")
    except BenchError as e:
        cycles = e
    return cycles, decided


def late_grid(nominal, lo, hi):
    """Skews on the fit's LATE_STEP grid from step lo to step hi (inclusive) around the grid
    point nearest the nominal flip."""
    centre = round(nominal / LATE_STEP)
    return [(centre + k) * LATE_STEP for k in range(lo, hi + 1)]


def late_threshold(skews, states):
    """The flip of late from the states at every skew swept (late 0 below the flip): the
    midpoint of the step where it turns. (None, side) while every state is alike, side -1 when
    the flip lies below the skews and +1 above; a state that turns back raises."""
    order = np.argsort(skews)
    s = [float(skews[i]) for i in order]
    x = [int(states[i]) for i in order]
    if len(set(s)) != len(s) or not set(x) <= {0, 1}:
        raise BenchError(f"late sweep: skews repeated or states garbled ({states})")
    if all(v == 1 for v in x):
        return None, -1
    if all(v == 0 for v in x):
        return None, 1
    return bench_pfd.threshold(s, x, 0), 0


def late_plan(nominal):
    """The first skew and the moves of the bisection cycles: the grid point nearest the nominal
    flip, then half of the remaining span each cycle, down to LATE_STEP."""
    first = late_grid(nominal, 0, 0)[0]
    return first, [LATE_STEP * 2 ** k for k in range(LATE_HALVINGS - 2, -1, -1)]


def bisected_flip(plan, decided):
    """The flip from the bisection cycles' (pin skew, late), None when every state is alike and
    the flip lies outside the span. The skews tried follow from the plan and the states. The pin
    skews must move as the skews tried, within half a step, and lie within a step of them: under
    mismatch the PFD's inputs load ref and fb unequally, which put the pins up to 0.08 ps off
    (ss), as in the fit's deck, and the pins' time grid made a move 7 % short (ff seed 22)."""
    first, moves = plan
    if isinstance(decided, BenchError):
        raise decided
    if len(decided) != len(moves) + 1:
        raise BenchError(f"late bisection: {len(decided)} cycles for {len(moves)} moves")
    skews = [first]
    for move, (_, state) in zip(moves, decided):
        skews.append(skews[-1] + (move if state == 0 else -move))
    pins = [pin for pin, _ in decided]
    if (any(abs(p - x) > LATE_STEP for p, x in zip(pins, skews))
            or np.any(np.abs(np.diff(pins) - np.diff(skews)) > LATE_STEP / 2)):
        raise BenchError("late bisection: pin skews " + ", ".join(f"{p * 1e12:+.3f}" for p in pins)
                         + " ps off the skews tried " + ", ".join(f"{x * 1e12:+.3f}" for x in skews))
    flip, _ = late_threshold(skews, [state for _, state in decided])
    return flip


def late_flip(corner, netlist, nominal):
    """The skew where the seed's late arbiter turns: the fit's late deck (fit_pfd_late) on the
    seed's netlist, over a few skews around the nominal flip, then further steps on the side the
    flip lies on until it turns or lies past LATE_REACH."""
    c = model_fit.with_netlist(corner, netlist)
    skews, states = [], []
    low, high = -LATE_SPAN, LATE_SPAN
    sweep = late_grid(nominal, low, high)
    for k in range(int(LATE_REACH / LATE_STEP / LATE_MORE) + 1):
        cols, edges = model_fit.pfd_run(c, f"late_{k}", [dict(skew=0.0)]
                                        + [dict(skew=x) for x in sweep], bench_pfd.STEP_LOGIC)
        lt, _, _ = model_fit.pfd_decisions(cols, edges, sweep, corner.vdd, 1)
        skews += sweep
        states += lt
        flip, side = late_threshold(skews, states)
        if flip is not None:
            return flip
        if max(abs(x - nominal) for x in skews) > LATE_REACH:
            break
        if side < 0:
            sweep = late_grid(nominal, low - LATE_MORE, low - 1)
            low -= LATE_MORE
        else:
            sweep = late_grid(nominal, high + 1, high + LATE_MORE)
            high += LATE_MORE
    raise BenchError(f"late never turned over {min(skews) * 1e12:+.2f} to {max(skews) * 1e12:+.2f} "
                     f"ps")


# ------------------------------------------------------------------
# the bench's figures
# ------------------------------------------------------------------

def seed_params(base, down, up, path, seed, tail, dn_skew, late):
    """The fitted parameter file with the seed's DN table, DN offset, tail, path offset and late
    flip (the skew where its late arbiter turns) in place."""
    table = model_fit.trim_table(model_fit.TRIMS, down)
    offset = down[model_fit.TRIMS.index(0)] / up - 1
    lo, hi = model_fit.RANGES["CP_DN_OFFSET"]
    if not lo <= offset <= hi:
        raise BenchError(f"seed {seed}: DN/UP - 1 at code 0 is {offset:+.3f}, outside {lo} .. {hi}")
    overrides = {model_fit.trim_name(c): table[c] for c in model_fit.TRIMS}
    overrides["CP_DN_OFFSET"] = offset
    lo, hi = model_fit.RANGES["PFD_DN_SKEW"]
    if not lo <= dn_skew <= hi:
        raise BenchError(f"seed {seed}: the path offset {dn_skew * 1e12:+.1f} ps is outside the model's range")
    overrides["PFD_DN_SKEW"] = dn_skew
    lo, hi = model_fit.RANGES["CP_TAIL"]
    if not lo <= tail <= hi:
        raise BenchError(f"seed {seed}: the tail {tail * 1e12:+.1f} ps is outside the model's range")
    overrides["CP_TAIL"] = tail
    lo, hi = model_fit.RANGES["PFD_LATE_OFFSET"]
    if not lo <= -late <= hi:
        raise BenchError(f"seed {seed}: the late flip {late * 1e12:+.2f} ps is outside the model's range")
    overrides["PFD_LATE_OFFSET"] = -late
    return model_run.write_overridden(base, overrides, path, f"mismatch seed {seed}, dc")


def model_null(width, dn, up):
    """The null of the model's equations with DN current dn, UP up and UP's and DN's paths
    alike: each side conducts for `width` (the reset plus the tail) after the later rise, and
    the skew makes up the difference of charge on the side that rose first."""
    return width * (dn / up - 1) if dn >= up else width * (1 - up / dn)


def start_skew(width, down, up, code=0, null=None, base=0):
    """Where the servo starts at `code`: the model's null, or the null measured at code `base`
    moved by the model's shift from there."""
    at = lambda c: model_null(width, down[model_fit.TRIMS.index(c)], up)
    s = at(code) if null is None else null + at(code) - at(base)
    return float(np.clip(s, -START_LIMIT, START_LIMIT))


def seed_width(null_probe, null_zero, down, up, probe):
    """The reset plus the tail that gives the model the seed's own shift of the null from code 0
    to code `probe`: the null moves by width (DN(probe) - DN(0)) / UP."""
    step = (down[model_fit.TRIMS.index(probe)] - down[model_fit.TRIMS.index(0)]) / up
    width = (null_probe - null_zero) / step
    if not width > 0:
        raise BenchError(f"the null moved {(null_probe - null_zero) * 1e12:+.2f} ps from code 0 to "
                         f"{probe:+d}, against the DN table")
    return width


def model_pick(corner, model, base, params, seed, down, up, width, null_raw, late, tag):
    """The code the model's TRIM settles on with the seed's DN table, DN offset and late flip,
    `width` as its reset plus tail, and the path offset that puts its code-0 null at the
    measured one."""
    dn_skew = model_null(width, down[model_fit.TRIMS.index(0)], up) - null_raw
    path = seed_params(base, down, up, os.path.join(corner.dir, f"params_{tag}.txt"), seed,
                       width - params["PFD_RESET"], dn_skew, late)
    values, d = model.run(f"spo_seed{seed}_{tag}", path, "trim")
    if model_run.number(values, "locked", int) != 1:
        raise BenchError(f"seed {seed}: the model did not lock with the seed's DN table ({d}/run.log)")
    return model_run.number(values, "trim", int), model_run.number(values, "trim_err", int), dn_skew


def one_seed(corner, model, base, params, seed, lock, nominal):
    """The seed's nulls at code 0 and at the model's code. Each code is a run of its own from
    its operating point: after a change of code within a run the pump's DN took several REF
    cycles to settle. The model first picks with the fitted reset plus tail; where that code's
    null moved by other than the model's shift, the model picks again with the seed's own
    (seed_width), as TRIM would walk on. A null that the servo does not find is None, with its
    reason; without a code-0 null the model picks with UP's and DN's paths alike (no path
    offset) and no second pick."""
    c = model_fit.tagged(corner, f"spo_seed{seed}")
    out = {"seed": seed, "band": None, "vc": None, "ratio": None, "up": None, "offset": None,
           "dn_skew": None, "width": None, "codes": [], "trim": None, "trim_err": 0,
           "raw": None, "trimmed": None, "late": None, "flip": None, "why": []}
    netlist = common.mismatch_netlist(corner, seed, path=os.path.join(c.dir, "mismatch.spice"))
    try:
        out["ratio"] = line_frequency(c, netlist, lock["band"], lock["vc"], "free") / nominal
        out["band"], out["vc"] = seed_lock(params, out["ratio"])
    except BenchError as e:
        out["why"].append(f"lock point: {e}")
        return out
    vc = out["vc"]
    try:
        down, up = dn_table(c, netlist, vc)
    except BenchError as e:
        out["why"].append(f"the DN table: {e}")
        return out
    out["up"], out["offset"] = up, down[model_fit.TRIMS.index(0)] / up - 1
    # the servo's scale from the seed's own UP (the table's G) at the loop's G
    gain = lock["g_code"]
    scale = params["CP_PULSE_GAIN"] * up * gain / model_fit.G_CHARGE
    nominal_flip = -params["PFD_LATE_OFFSET"]
    plan = late_plan(nominal_flip)
    decided = []

    found = {}

    def null_at(code, start, late=None):
        # a servo that has not settled runs on once from where its last charge points, when
        # that lies inside the PFD's capture range (tt seed 24: -23.8 ps after three cycles,
        # still 6.8 ps from its null)
        if code in found:
            return found[code]
        out["codes"].append(code)
        for tag in (f"servo_{code:+d}", f"servo_{code:+d}_on"):
            try:
                cycles, states = servo_run(c, netlist, tag, vc, gain, [code] * CYCLES, start,
                                           scale, late)
            except BenchError as e:
                # the deck with the bisection's sources lost its operating point where the
                # servo's own found one (ff seed 27), so the servo runs again without them
                if not late:
                    raise
                note(f"seed {seed}, code {code:+d}: {in_words(e)}; again without the late cycles")
                late = None
                cycles, states = servo_run(c, netlist, tag, vc, gain, [code] * CYCLES, start,
                                           scale)
            if late:
                decided.append(states)
                late = None
            if isinstance(cycles, BenchError):
                raise cycles
            try:
                found[code] = (servo_null([x[0] for x in cycles], [x[1] for x in cycles], scale),
                               cycles[-1][2])
                return found[code]
            except Unsettled as e:
                if tag.endswith("_on") or abs(e.target) > CONTINUE_LIMIT:
                    raise
                note(f"seed {seed}, code {code:+d}: the servo runs on from "
                     f"{e.target * 1e12:+.2f} ps")
                start = e.target

    # code 0, then late's flip from the cycles after it, or from the fit's late sweep where the
    # bisection found no flip or its run failed
    width = params["PFD_RESET"] + params["CP_TAIL"]
    try:
        out["raw"], out["late"] = null_at(0, start_skew(width, down, up), plan)
    except BenchError as e:
        out["why"].append(f"code 0: {e}")
    flip = None
    try:
        flip = bisected_flip(plan, decided[0]) if decided else None
        if flip is None:
            note(f"seed {seed}: late did not turn over the bisection's span, or the run failed; "
                 f"the fit's late sweep")
    except BenchError as e:
        note(f"seed {seed}: {in_words(e)}; the fit's late sweep")
    try:
        out["flip"] = flip if flip is not None else late_flip(c, netlist, nominal_flip)
    except BenchError as e:
        out["why"].append(f"the late flip: {e}")
        return out
    null_raw = out["raw"] if out["raw"] is not None else model_null(
        width, down[model_fit.TRIMS.index(0)], up)

    # the model's pick; a far one is made again with the seed's own shift a code, measured at
    # half that code so that the probe's null stays between the code-0 null and the pick's
    try:
        code, trim_err, dn_skew = model_pick(c, model, base, params, seed, down, up, width,
                                             null_raw, out["flip"], "first")
    except BenchError as e:
        out["why"].append(f"the model's pick: {e}")
        return out
    if abs(code) >= REPICK_FROM and out["raw"] is not None:
        probe = int(code / 2)
        try:
            null_probe, _ = null_at(probe, start_skew(width, down, up, probe, null_raw))
            width = seed_width(null_probe, null_raw, down, up, probe)
        except BenchError as e:
            # no null at the probe, or its shift under the servo's noise: the first pick stands
            note(f"seed {seed}: {in_words(e)}; the first pick {code:+d} stands")
        else:
            try:
                code, trim_err, dn_skew = model_pick(c, model, base, params, seed, down, up,
                                                     width, null_raw, out["flip"], "again")
            except BenchError as e:
                note(f"seed {seed}: the second pick failed ({in_words(e)}); the first pick "
                     f"{code:+d} stands")
    out.update(trim=code, trim_err=trim_err, dn_skew=dn_skew, width=width)
    if code == 0:
        out["trimmed"] = out["raw"]
        if out["raw"] is None:
            out["why"].append("code 0 is the model's pick")
        return out
    start = (start_skew(width, down, up, code, null_raw) if out["raw"] is not None
             else start_skew(width, down, up, code))
    try:
        out["trimmed"], out["late"] = null_at(code, start)
    except BenchError as e:
        out["why"].append(f"code {code:+d}: {e}")
    return out


def worst(results):
    """(raw, trimmed, unresolved): the worst |null| in ps over the seeds at code 0 and at the
    model's code, both None unless every seed has both nulls, and the seeds that lack one."""
    unresolved = [r["seed"] for r in results if r["raw"] is None or r["trimmed"] is None]
    if unresolved or not results:
        return None, None, unresolved
    return (max(abs(r["raw"]) for r in results) * 1e12,
            max(abs(r["trimmed"]) for r in results) * 1e12, [])


def run(corner, model, base, lock, pool):
    """spo_raw_ps and spo_trim_ps, the worst |null| over the corner's seeds at code 0 and at the
    code the model picks from each seed's DN table and late flip, when every seed has both nulls
    (else None), and spo_unresolved, the count of seeds without one. lock: the model's band, G
    and vc at 500 MHz."""
    started, cpu = time.time(), os.times()
    params = model_run.read_values(base)
    seeds = common.seeds(corner)
    nominal = line_frequency(model_fit.tagged(corner, "spo_nominal"), None, lock["band"],
                             lock["vc"], "free")
    note(f"static phase error: {len(seeds)} seeds, G {lock['g_code']}; the nominal line in band "
         f"{lock['band']} at vc {lock['vc']:.4f} V: {nominal / 1e9:.4f} GHz; the nominal late "
         f"flip {-params['PFD_LATE_OFFSET'] * 1e12:+.3f} ps")
    results = pool(lambda s: one_seed(corner, model, base, params, s, lock, nominal), seeds)
    ps = lambda x: "none" if x is None else f"{x * 1e12:+.2f} ps"
    for r in results:
        if r["up"] is None or r["trim"] is None:
            note(f"seed {r['seed']:2d}: stopped before the trimmed null: "
                 f"{'; '.join(in_words(w) for w in r['why'])[:600]}")
            continue
        note(f"seed {r['seed']:2d}: line x{r['ratio']:.3f}, band {r['band']} vc {r['vc']:.4f} V, "
             f"UP {r['up'] * 1e6:.2f} uA, DN/UP - 1 {r['offset'] * 100:+.2f} %, late flip "
             f"{r['flip'] * 1e12:+.3f} ps (nominal {-params['PFD_LATE_OFFSET'] * 1e12:+.3f} ps), "
             f"null at code 0 {ps(r['raw'])}, codes run {r['codes']}, reset and tail "
             f"{r['width'] * 1e12:.1f} ps, path offset {r['dn_skew'] * 1e12:+.2f} ps; the model's "
             f"trim {r['trim']:+d}{' (trim_err)' if r['trim_err'] else ''}, null there "
             f"{ps(r['trimmed'])}, late {r['late']}")
        for why in r["why"]:
            note(f"seed {r['seed']:2d}: no null found at {in_words(why)[:400]}")
    done = os.times()
    core = (done.children_user + done.children_system + done.user + done.system
            - cpu.children_user - cpu.children_system - cpu.user - cpu.system)
    raw, trimmed, unresolved = worst(results)
    for key, what in (("raw", "before trim"), ("trimmed", "after trim")):
        found = [abs(r[key]) * 1e12 for r in results if r[key] is not None]
        lost = [r["seed"] for r in results if r[key] is None]
        both = [abs(r[key]) * 1e12 for r in results if r["seed"] not in unresolved]
        note(f"static phase error {what}: {len(found)} of {len(seeds)} seeds with a null, worst "
             + (f"{max(found):.2f} ps" if found else "none") + f" ({lost or 'none'} without); "
             f"worst over the {len(both)} resolved seeds "
             + (f"{max(both):.2f} ps" if both else "none"))
    if unresolved:
        note(f"static phase error: {len(unresolved)} of {len(seeds)} seeds unresolved "
             f"({unresolved}), so spo_raw_ps and spo_trim_ps are not printed")
    note(f"static phase error: {time.time() - started:.0f} s, {core / len(seeds):.1f} core-seconds "
         f"a seed")
    return raw, trimmed, len(unresolved)
