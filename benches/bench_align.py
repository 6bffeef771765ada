# ------------------------------------------------------------------
# bench_align.py: ALIGN release and window timing in the line
# ------------------------------------------------------------------
import os
import re
import threading

import numpy as np

import bench_tuning
import common

N = 8
FREQS_GHZ = [3.2, 4.8]
VC_SPAN = (0.125, 0.325)          # central 80 % of the control range, as the band search uses
VC_RANGE = (0.10, 0.35)
TOL = 0.003
# 2 ps moved a free-running frequency by 0.06 % against 1 ps and halves the run time
STEP = 2e-12
EDGE = 10e-12                     # controls
REF_EDGE = 20e-12                 # REF at the pad, 0 to 100 %
R_SOURCE = 50.0
# align's fall after REF's fall: before and after the tap1 fall REF's fall makes; the release
# then closes the window of REF's rise 3 or 4
DELAYS = [20e-12, 100e-12]
RELEASE_RISE = {20e-12: 3, 100e-12: 4}
WINDOWS_JUDGED = 2                # sel's edges: the first two windows after the release
N_PHASES = 5                      # ring phases, T/5 apart, spread over the runs
MARGIN = 0.125                    # sel's edges at least T/8 from both mux inputs' edges

# ALIGN runs and the free-running lines that set them up. A free deck of band 5 at 0.125 V at ff
# stalled ("timestep too small" on vi's y) at 2 ps, with and without klu and rshunt, and passed
# at 1.9 and 1.5 ps. A run that stalls is run again with the next step (0.04 % in frequency at
# most); the last one's failure stands. At ff 2 ps stalled 9 of 23 runs (none at tt or ss) and
# 1.9 ps 1 of 9 in the clean-clone CI run of 04:27 on 2026-12-25, so ff starts at 1.9 ps.
ALIGN_STEPS = [STEP, 1.9e-12, 1.5e-12]
CORNER_STEPS = {"ff": ALIGN_STEPS[1:]}
ALIGN_OPTIONS = ".options method=trap klu"
FREE_SKIP = 2                     # tap1 rising edges skipped after align's fall
FREE_PERIODS = 2

# Start. ngspice's operating point of vi together with the line fails now and then, and the PFD
# and div8 have none it finds. So vi and rbias (and the pump and filter where a bench has them) get
# their operating point alone, and every transient starts from it as .ic with uic; the line, div8
# and the PFD start from 0 V with align high and REF low, and settle before the first kick.


def bits(code, width):
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def pwl(points):
    """A PWL source from (time, level) pairs; levels are fractions of vdd."""
    return "pwl(" + " ".join(f"{t:.6g} {{{lv}*vdd}}" for t, lv in points) + ")"


def ref_points(ref_edges, edge=REF_EDGE):
    """REF as PWL points from (t_rise, t_fall) pulses; t_fall None: it stays high."""
    pts = [(0.0, 0)]
    for r, f in ref_edges:
        pts += [(r, 0), (r + edge, 1)]
        if f is not None:
            pts += [(f, 1), (f + edge, 0)]
    return pts


def body(band, vc, ref_edges, align_pts, inj_pts, init="", pump=None, pfd=None,
         options=".options method=trap"):
    """The deck's circuit. pump: None (vc from a source, icp_ref at 0.3 V) or a dict with the
    hold PWL points, the gain code and a trim code (0 when absent): then cp, lf and obuf with its
    pad are in, as in the top.
    pfd: None (the PFD's netlist) or the text of pfd_load (its inputs' load in its place)."""
    b2, b1, b0 = bits(band, 3)
    lines = [common.supply(), common.BENCH_INV,
             "Xvi vc iline vdd vss vi",
             "Xrb iline vbp vbn icp_ref vdd vss rbias",
             f"Vref ref_src 0 {pwl(ref_points(ref_edges))}",
             f"Rref ref_src ref {R_SOURCE}",
             f"Valign align 0 {pwl(align_pts)}",
             f"Vinj inj_en 0 {pwl(inj_pts)}",
             "Vrst rst_n 0 {vdd}",
             "Vk1 kick_req1 0 0",
             "Vk0 kick_req0 0 0",
             "Vkf kick_fine 0 0",
             f"Vb2 band2 0 {{{b2}*vdd}}",
             f"Vb1 band1 0 {{{b1}*vdd}}",
             f"Vb0 band0 0 {{{b0}*vdd}}",
             "Xline ref sel selr band2 band1 band0 vbp vbn refr fb fbd tap1 tap2 tap3 tap4 vdd vss line",
             "Xdiv tap1 rst_n inj_en align fbd ref sel selr div_clk vdd vss div8"]
    if pfd is None:
        lines += ["Xpfd refr fb sel selr up dn late inwin miss kick_req1 kick_req0 kick_fine kick_up kick_dn "
                  "vdd vss pfd",
                  "Cdiv div_clk 0 1f",
                  "Clate late 0 0.5f", "Cinwin inwin 0 0.5f", "Cmiss miss 0 0.5f"]
    else:
        lines += ["Cdiv div_clk 0 1f", pfd]
    if pump is None:
        lines += [f"Vvc vc 0 {vc:.5f}", "Vicp icp_ref 0 0.3"]
        if pfd is None:
            lines += ["Cup up 0 1f", "Cdn dn 0 1f", "Ckup kick_up 0 1f", "Ckdn kick_dn 0 1f"]
        lines += ["* tap4: obuf's first stage (2 fins)",
                  "Xlt4 tap4 tap4_l vdd vss bench_inv nf=2"]
    else:
        g = bits(pump["gain"], 6)
        lines += [f"Vhold hold 0 {pwl(pump['hold'])}",
                  "Xcp up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss cp",
                  "Xlf vc preset1 preset0 vdd vss lf",
                  "Vp1 preset1 0 0", "Vp0 preset0 0 0",
                  "Xobuf tap4 clkout vdd vss obuf",
                  "Cpad clkout 0 {150f*cscale}"]
        lines += [f"Vg{5 - k} g{5 - k} 0 {{{bit}*vdd}}" for k, bit in enumerate(g)]
        t = bits(pump.get("trim", 0) & 0x3F, 6)
        lines += [f"Vt{5 - k} t{5 - k} 0 {{{bit}*vdd}}" for k, bit in enumerate(t)]
    lines += [options, init]
    return "\n".join(lines)


SOURCED = {"vdd", "vss", "vc", "icp_ref"}
# gmin stepping on vi + rbias can pass through a singular matrix (common.run counts that as a
# failed run); these option sets are tried in turn, each the same circuit
BIAS_OPTIONS = ["", ".options rshunt=1e12", ".options noopiter"]
_IC = {}
_LOCK = threading.Lock()


def bias_ic(corner, vc, gain=None):
    """.ic lines for the nodes of vi and rbias (with a gain code: and of cp and lf, parked by
    hold) at vc, from their operating point alone. Computed once a vc within this bench's run."""
    key = (round(vc, 6), gain)
    pump = gain is not None
    with _LOCK:
        if key in _IC:
            return _IC[key]
    tag = f"bias_vc{vc:.4f}" + ("_pump" if pump else "")
    for k, opt in enumerate(BIAS_OPTIONS):
        cells = [common.supply(), f"Vvc vc 0 {vc:.5f}", "Xvi vc iline vdd vss vi",
                 "Xrb iline vbp vbn icp_ref vdd vss rbias"]
        if pump:
            g = " ".join("vdd" if bit else "0" for bit in bits(gain, 6))
            cells += [f"Xcp 0 0 0 0 vdd {g} 0 0 0 0 0 0 icp_ref vc vdd vss cp",
                      "Xlf vc 0 0 vdd vss lf"]
        else:
            cells.append("Vicp icp_ref 0 0.3")
        try:
            _, log = common.run(corner, tag, "\n".join(cells + [opt]), "op\nprint all")
            break
        except common.BenchError as e:
            if k == len(BIAS_OPTIONS) - 1:
                raise
            common.note(f"{tag}: operating point with '{opt}' failed ({str(e)[-60:]}), next")
    lines = []
    for m in re.finditer(r"^([\w.#]+) = ([-+0-9.eE]+)$", log, re.M):
        name = m.group(1)
        if name.lower() in SOURCED or "#" in name or name.startswith("n."):
            continue
        lines.append(f".ic v({name})={float(m.group(2)):.6g}")
    if pump:
        lines.append(f".ic v(vc)={vc:.6g}")
    if not any("vbn" in l for l in lines) or not any("vbp" in l for l in lines):
        raise common.BenchError("bias: vbn and vbp missing from the operating point")
    with _LOCK:
        _IC[key] = "\n".join(lines)
        return _IC[key]


START_ALIGN = [(0.0, 1), (0.2e-9, 1), (0.2e-9 + EDGE, 0)]
# two kicks on REF, long enough for the slowest band at ss to pass them: the first gives div8 a
# tap1 fall seen with align low, the second's rise releases the ring
KICKS = [(0.3e-9, 0.8e-9), (1.3e-9, 1.6e-9)]
T_FREE = 1.9e-9             # the ring runs free from about 1.5 ns (band 7 at 0.125 V at ss)
T_REF0 = 2.0e-9             # first REF edge of an ALIGN run


def sim(corner, tag, band, vc, tstop, ref_edges, align_pts, inj_pts, signals, pump=None,
        step=STEP, **circuit):
    """One transient from the bias operating point; returns the waveforms of signals. circuit:
    body's pfd and options."""
    init = bias_ic(corner, vc, None if pump is None else pump["gain"])
    tstop = round(tstop * 1e12) * 1e-12      # a tstop off the picosecond grid can stall at its end
    control = (f"tran {step:.3g} {round(tstop * 1e12)}p uic\nwrdata wave.txt "
               + " ".join(f"v({s})" for s in signals))
    d, _ = common.run(corner, tag,
                      body(band, vc, ref_edges, align_pts, inj_pts, init, pump, **circuit),
                      control, tstop=tstop)
    return common.read_wrdata(os.path.join(d, "wave.txt"))


def free_freq(corner, band, vc, tstop):
    """Free-running frequency from tap1's rising edges after T_FREE."""
    t, tap1 = sim(corner, f"f_b{band}_vc{vc:.4f}", band, vc, tstop, KICKS, START_ALIGN,
                  [(0.0, 0)], ["tap1"])
    r = common.crossings(t, tap1, corner.vdd / 2, True)
    r = r[r > T_FREE]
    if len(r) < 2:
        raise common.BenchError(f"band {band}, vc {vc:.4f}: the ring did not run (fewer than 2 "
                                f"rising edges after {T_FREE * 1e9:g} ns)")
    return (len(r) - 1) / (r[-1] - r[0])


class Probe:
    """Free-running frequency of a band at VC_SPAN[i], each (band, i) simulated once within this
    bench's run; callable from several threads."""

    def __init__(self, corner):
        self.corner = corner
        self.known = {}
        self.lock = threading.Lock()

    def __call__(self, band, i):
        with self.lock:
            slot = self.known.setdefault((band, i), [threading.Lock(), None])
        with slot[0]:
            if slot[1] is None:
                slot[1] = self.measure(band, i)
                common.note(f"band {band} at vc {VC_SPAN[i]} V: {slot[1] / 1e9:.3f} GHz")
            return slot[1]

    def measure(self, band, i):
        return free_freq(self.corner, band, VC_SPAN[i], T_FREE + 1.2e-9)

    def span(self, band):
        return self(band, 0), self(band, 1)


def first_true(test, lo, hi):
    """Smallest k in lo..hi for which test(k) holds, test being false then true along k;
    None when it holds nowhere. hi is tested only when every k below it fails: at vc 0.125 V it is
    band 7, the longest probe."""
    end = hi + 1
    while lo < end:
        mid = (lo + end) // 2
        if test(mid):
            end = mid
        else:
            lo = mid + 1
    return lo if lo <= hi else None


def search_bands(probe, f, n_bands=8):
    """(fastest, slowest) band whose span holds f, by bisection: band 0 is the fastest and both
    ends of the span fall with the band. probe(band, i) is the frequency at VC_SPAN[i]."""
    fast = first_true(lambda b: probe(b, 0) <= f, 0, n_bands - 1)
    last_above = first_true(lambda b: probe(b, 1) < f, 0, n_bands - 1)
    slow = n_bands - 1 if last_above is None else last_above - 1
    if fast is None or slow < 0 or fast > slow or probe(fast, 1) < f or probe(slow, 0) > f:
        raise common.BenchError(f"no band holds {f / 1e9:.3f} GHz over the central 80 % of vc")
    return fast, slow


def bands_for(spans, f):
    """(fastest, slowest) band whose span holds f; band 0 is the fastest. Raises when none does."""
    held = [b for b, (lo, hi) in spans.items() if lo <= f <= hi]
    if not held:
        raise common.BenchError(f"no band holds {f / 1e9:.3f} GHz over the central 80 % of vc")
    return min(held), max(held)


def centred_band(spans, f):
    """The band whose span holds f with the largest margin (the band search's choice)."""
    held = [b for b, (lo, hi) in spans.items() if lo <= f <= hi]
    if not held:
        raise common.BenchError(f"no band holds {f / 1e9:.3f} GHz over the central 80 % of vc")
    return max(held, key=lambda b: min(f / spans[b][0] - 1, 1 - f / spans[b][1]))


def tune(corner, band, f_target, span):
    """vc within VC_RANGE at which the ring runs within TOL of f_target (secant from the span)."""
    pts = [(VC_SPAN[0], span[0]), (VC_SPAN[1], span[1])]
    for _ in range(5):
        (v1, f1), (v2, f2) = pts[-2], pts[-1]
        if f2 == f1:
            break
        vc = min(max(v2 + (f_target - f2) * (v2 - v1) / (f2 - f1), VC_RANGE[0]), VC_RANGE[1])
        f = free_freq(corner, band, vc, T_FREE + 1.2e-9)
        common.note(f"band {band}, vc {vc:.4f} V: {f / 1e9:.4f} GHz (target {f_target / 1e9:g})")
        if abs(f / f_target - 1) < TOL:
            return vc, f
        pts.append((vc, f))
    raise common.BenchError(f"band {band}: no vc within {TOL * 100:.1f} % of "
                            f"{f_target / 1e9:g} GHz")


# ---- free-running lines ----

def input_load(corner, cell, port, name):
    """Subcircuit `name` (a vdd vss): the gates on input `port` of `cell` (common.gate_load) with
    the capacitors that the cell's netlist puts on the port."""
    path = common.netlist_of(corner, cell)
    text = common.gate_load(name, common.gate_devices(path, cell, port))
    caps = []
    for line in common.subckt_lines(path, cell)[1:]:
        toks = line.split()
        if len(toks) > 3 and toks[0][0] in "Cc" and port in toks[1:3]:
            if set(toks[1:3]) != {port, "vss"}:
                raise common.BenchError(f"{cell}.{port}: capacitor {toks[0]} not to vss")
            caps.append(f"C{toks[0]} a vss {toks[3]}")
    return text.replace("\n.ends", "\n" + "\n".join(caps) + "\n.ends") if caps else text


PFD_INPUTS = [("ref", "refr"), ("fb", "fb"), ("sel", "sel"), ("selr", "selr")]


def pfd_load(corner):
    """The PFD's inputs in the ALIGN deck in place of the PFD. Its outputs drive nothing that
    this bench reads, so only its load on refr, fb, sel and selr is kept (sel's edges moved by
    0.02 ps against the PFD's netlist, 4.8 GHz, band 2, tt)."""
    return "\n".join([input_load(corner, "pfd", port, f"load_pfd_{port}") for port, _ in PFD_INPUTS]
                     + [f"Xload_pfd_{port} {net} vdd vss load_pfd_{port}"
                        for port, net in PFD_INPUTS])


POINT_NETS = {"vc", "iline", "vbp", "vbn", "sel", "selr", "refr", "fb", "fbd", "tap1", "tap2",
              "tap3", "tap4", "div_clk"}


def for_point(ic, k):
    """.ic lines of one point's circuit, renamed to point k of free_lines (nets and instances
    get _k); sel and selr are left to div8."""
    def rename(m):
        head, dot, rest = m.group(1).partition(".")
        if dot:
            return f"v({head}_{k}.{rest})"
        return f"v({head}_{k})" if head.lower() in POINT_NETS else m.group(0)

    ic = re.sub(r"\s*v\((?:ref|sel|selr)\)=\S+", "", ic, flags=re.I)
    return re.sub(r"v\(([\w.]+)\)", rename, ic, flags=re.I)


def stepped(tag, attempt, steps=ALIGN_STEPS):
    """attempt(tag, step) at each of steps in turn while it stalls."""
    for k, step in enumerate(steps):
        try:
            return attempt(f"{tag}_s{step * 1e13:.0f}" if k else tag, step)
        except common.BenchError as e:
            if k == len(steps) - 1 or "timestep too small" not in str(e).lower():
                raise
            # ngspice's message stays out of the log: signoff reads its words as the bench's own
            common.note(f"{tag}: stalled at a {step * 1e12:g} ps step, run again at "
                        f"{steps[k + 1] * 1e12:g} ps")


def free_lines(corner, tag, points, tstop):
    """Free-running frequencies (Hz) of points [(band, vc)], each point the ALIGN deck's circuit
    (vi, rbias, line, div8, the PFD's load, tap4's load) in one deck. align, inj_en, rst_n and
    REF are shared sources: align high until 0.2 ns as in START_ALIGN, then low with REF and
    inj_en, so no window opens. vi and rbias start from their operating point at the point's vc,
    the line from its state held open by sel (bench_tuning). The frequency is the mean over
    tap1's rising edges after the first FREE_SKIP that follow align's fall."""
    # div8's clock input slows the line by 0.15 % against its gates alone (common.gate_load), so
    # every line keeps its div8
    lines = [common.supply(), common.BENCH_INV, "Vicp icp_ref 0 0.3", "Vref ref 0 0",
             f"Valign align 0 {pwl(START_ALIGN)}", "Vinj inj_en 0 0", "Vrst rst_n 0 {vdd}"]
    lines += [input_load(corner, "pfd", port, f"load_pfd_{port}") for port, _ in PFD_INPUTS]
    for k, (band, vc) in enumerate(points):
        b2, b1, b0 = ("vdd" if bit else "vss" for bit in bits(band, 3))
        n = {net: f"{net}_{k}" for net in POINT_NETS}
        lines += [f"Vvc_{k} {n['vc']} 0 {vc:.5f}",
                  f"Xvi_{k} {n['vc']} {n['iline']} vdd vss vi",
                  f"Xrb_{k} {n['iline']} {n['vbp']} {n['vbn']} icp_ref vdd vss rbias",
                  f"Xline_{k} ref {n['sel']} {n['selr']} {b2} {b1} {b0} {n['vbp']} {n['vbn']} "
                  f"{n['refr']} {n['fb']} {n['fbd']} {n['tap1']} {n['tap2']} {n['tap3']} "
                  f"{n['tap4']} vdd vss line",
                  f"Xdiv_{k} {n['tap1']} rst_n inj_en align {n['fbd']} ref {n['sel']} {n['selr']} "
                  f"{n['div_clk']} vdd vss div8",
                  f"Cdiv_{k} {n['div_clk']} 0 1f",
                  f"Xlt4_{k} {n['tap4']} tap4_l_{k} vdd vss bench_inv nf=2"]
        lines += [f"Xload_pfd_{port}_{k} {n[net]} vdd vss load_pfd_{port}"
                  for port, net in PFD_INPUTS]
        lines += [for_point(bias_ic(corner, vc), k),
                  for_point(bench_tuning.line_ic(band), k),
                  for_point(bench_tuning.starve_ic(corner), k)]
    lines.append(ALIGN_OPTIONS)
    tstop = round(tstop * 1e12) * 1e-12
    wr = "wrdata wave.txt " + " ".join(f"v(tap1_{k})" for k in range(len(points)))
    d, _ = stepped(tag, lambda name, step: common.run(
        corner, name, "\n".join(lines), f"tran {step:.3g} {round(tstop * 1e12)}p uic\n{wr}",
        tstop=tstop), CORNER_STEPS.get(corner.name, ALIGN_STEPS))
    wave = common.read_wrdata(os.path.join(d, "wave.txt"))
    t_start = START_ALIGN[-1][0]
    out = []
    for k in range(len(points)):
        r = common.crossings(wave[0], wave[1 + k], corner.vdd / 2, True)
        r = r[r > t_start][FREE_SKIP:]
        out.append((len(r) - 1) / (r[-1] - r[0]) if len(r) >= FREE_PERIODS + 1 else None)
    return out


def free_tstop(f_low):
    """A free_lines run long enough for FREE_PERIODS periods at f_low after the skipped edges
    (the first rising edge comes about 1.4 periods after align's fall)."""
    return START_ALIGN[-1][0] + (FREE_SKIP + FREE_PERIODS + 1.5) / f_low


def free_freqs(corner, points, f_low):
    """Frequencies of points [(band, vc)], each in its own free_lines deck sized for FREE_PERIODS
    at f_low; a point that ran fewer periods is run again, twice as long each time."""
    # one point a deck: four points in one deck took 1.5 times as long as four decks (tt)
    def one(point):
        band, vc = point
        f_try = f_low
        for attempt in range(3):
            tag = f"free_b{band}_vc{vc:.4f}" + (f"_{attempt}" if attempt else "")
            f = free_lines(corner, tag, [point], free_tstop(f_try))[0]
            if f is not None:
                return f
            f_try /= 2
        raise common.BenchError(f"band {band} at vc {vc:.4f} V ran fewer than {FREE_PERIODS} "
                                f"periods after {FREE_SKIP} edges: the ring does not run")
    return common.pmap(one, points)


class FreeProbe(Probe):
    """Probe on free_lines decks. The fast end is sized for 0.9 of the lowest frequency sought and
    the slow end for 1.6 times lower (a band's span is 1.43:1 by design, vi), or for the fastest
    probe already run that cannot be faster than this one (a slower band, or the same band at a
    lower vc), whichever is faster."""

    def measure(self, band, i):
        f_low = 0.9 * min(FREQS_GHZ) * 1e9 / (1.6 if i == 0 else 1.0)
        return free_freqs(self.corner, [(band, VC_SPAN[i])], max([f_low] + self.bounds(band, i)))[0]

    def bounds(self, band, i):
        """Frequencies already measured that are at most that of (band, i)."""
        with self.lock:
            return [slot[1] for (b, j), slot in self.known.items()
                    if slot[1] is not None and b >= band and j <= i and (b, j) != (band, i)]


def tune_all(corner, targets, spans):
    """tune for every (band, f_target) of targets, the secant's rounds taken together. Returns
    [(vc, f)] in the order of targets."""
    pts = {key: [(VC_SPAN[0], spans[key[0]][0]), (VC_SPAN[1], spans[key[0]][1])] for key in targets}
    done = {}
    for rnd in range(5):
        todo = []
        for band, f_target in [key for key in targets if key not in done]:
            (v1, f1), (v2, f2) = pts[(band, f_target)][-2:]
            if f2 == f1:
                raise common.BenchError(f"band {band}: no vc within {TOL * 100:.1f} % of "
                                        f"{f_target / 1e9:g} GHz (the secant stalled)")
            vc = min(max(v2 + (f_target - f2) * (v2 - v1) / (f2 - f1), VC_RANGE[0]), VC_RANGE[1])
            todo.append(((band, f_target), vc))
        if not todo:
            break
        fs = free_freqs(corner, [(key[0], vc) for key, vc in todo],
                        0.9 * min(key[1] for key, _ in todo))
        for (key, vc), f in zip(todo, fs):
            common.note(f"band {key[0]}, vc {vc:.4f} V: {f / 1e9:.4f} GHz (target {key[1] / 1e9:g})")
            if abs(f / key[1] - 1) < TOL:
                done[key] = (vc, f)
            else:
                pts[key].append((vc, f))
    missing = [key for key in targets if key not in done]
    if missing:
        raise common.BenchError(f"band {missing[0][0]}: no vc within {TOL * 100:.1f} % of "
                                f"{missing[0][1] / 1e9:g} GHz")
    return [done[key] for key in targets]


# ---- measurements ----

def edge_margin(sel_edges, other_edges, period):
    """Smallest distance from any sel edge to any edge of another signal, in units of period.
    Raises when either list is empty (nothing to judge)."""
    sel_edges, other_edges = np.asarray(sel_edges), np.asarray(other_edges)
    if len(sel_edges) == 0 or len(other_edges) == 0 or period <= 0:
        raise common.BenchError("edge_margin: no edges to compare")
    return float(np.min(np.abs(sel_edges[:, None] - other_edges[None, :]))) / period


def judge_windows(opens, closes, ref_rises, first):
    """Windows from index first on: each must hold exactly one REF rise. Returns the number of
    windows that do not, the first window's REF rise margins (after the opening, before the
    close) and the REF rises found."""
    bad, margins = 0, None
    for k in range(first, len(opens)):
        inside = ref_rises[(ref_rises > opens[k]) & (ref_rises < closes[k])]
        if len(inside) != 1:
            bad += 1
        elif k == first:
            margins = (inside[0] - opens[k], closes[k] - inside[0])
    return bad, margins


def release_of(t, sel, level, t_align_fall):
    """sel's release: its first fall after align fell (sel is forced high until then)."""
    sf = common.crossings(t, sel, level, False)
    rel = sf[sf > t_align_fall]
    return rel[0] if len(rel) else None


def aligned_run(corner, tag, band, vc, f_ring, phase, delay, **circuit):
    """ALIGN from one ring phase: REF from T_REF0 + phase T/5, align high from d after REF's
    first fall to d after its third, inj_en rising with align's fall. align must span a REF fall
    that reaches tap1 while it is high (the logic holds it for a REF/4 tick), or div8 has no
    tap1 fall that saw it and releases sel as soon as it falls. The run ends 1.25 T after the
    second REF rise that follows the release, past the latest close (fbd's) of its window: the
    second window's opening trails REF's rise by 0.03 T less than the first's at ss."""
    t_ring, t_ref = 1 / f_ring, N / f_ring
    t0 = T_REF0 + phase * t_ring / 5
    judged = RELEASE_RISE[delay] + WINDOWS_JUDGED
    ref_edges = KICKS + [(t0 + i * t_ref, t0 + (i + 0.5) * t_ref) for i in range(judged + 1)]
    t_a1 = t0 + 0.5 * t_ref + delay
    t_a0 = t0 + 2.5 * t_ref + delay
    align_pts = START_ALIGN + [(t_a1, 0), (t_a1 + EDGE, 1), (t_a0, 1), (t_a0 + EDGE, 0)]
    inj_pts = [(0.0, 0), (t_a0, 0), (t_a0 + EDGE, 1)]
    tstop = t0 + judged * t_ref + 1.25 * t_ring
    sig = ["xline.refi", "sel", "selr", "tap1", "fbd", "xline.n5"]
    wave = sim(corner, tag, band, vc, tstop, ref_edges, align_pts, inj_pts, sig, **circuit)
    return wave, t_a0, t_ring


def judge(corner, tag, wave, t_a0, t_ring):
    """A run's result: dict(miss, margin_n5, margin_ref, fbd_closes, causes)."""
    t, ref, sel, selr, tap1, fbd, n5 = wave
    h = corner.vdd / 2
    rel = release_of(t, sel, h, t_a0)
    if rel is None:
        raise common.BenchError(f"{tag}: sel never released after align fell")
    opens, closes = common.windows(t, sel, h, rel)
    if len(opens) < 1:
        raise common.BenchError(f"{tag}: no window after the release (released "
                                f"{(rel - t_a0) * 1e9:.3f} ns after align fell)")
    rr = common.crossings(t, ref, h, True)
    ref_edges = np.concatenate([rr, common.crossings(t, ref, h, False)])
    n5_edges = np.concatenate([common.crossings(t, n5, h, True), common.crossings(t, n5, h, False)])
    sel_edges = np.concatenate([[rel], opens, closes])
    causes = common.close_causes(opens, closes, common.crossings(t, tap1, h, True),
                                 common.crossings(t, fbd, h, True))
    bad, margins = judge_windows(opens[:1], closes[:1], rr, 0)
    m_n5 = edge_margin(sel_edges, n5_edges, t_ring)
    m_ref = edge_margin(sel_edges, ref_edges, t_ring)
    common.note(f"{tag}: release {(rel - t_a0) * 1e9:.3f} ns after align fell; "
                f"{len(opens)} windows closed by {causes}; sel edges at least {m_n5:.3f} T from "
                f"n5's and {m_ref:.3f} T from REF's"
                + (f"; first window: REF rise {margins[0] / t_ring:.3f} T after the opening, "
                   f"{margins[1] / t_ring:.3f} T before the close" if margins else
                   "; the first window does not hold exactly one REF rise"))
    return dict(miss=bad, margin_n5=m_n5, margin_ref=m_ref,
                fbd_closes=sum(c != "tap" for c in causes))


def run(corner):
    probe = FreeProbe(corner)
    configs = []
    for f_ghz in FREQS_GHZ:
        fast, slow = search_bands(probe, f_ghz * 1e9)
        common.note(f"{f_ghz:g} GHz: fastest band {fast}, slowest band {slow}")
        configs += [(f_ghz, b) for b in sorted({fast, slow})]
    spans = {b: probe.span(b) for _, b in configs}
    tuned = tune_all(corner, [(b, f_ghz * 1e9) for f_ghz, b in configs], spans)
    configs = dict(zip(configs, tuned))
    jobs = [(f_ghz, band, d, k % N_PHASES)
            for k, (f_ghz, band, d) in enumerate((f, b, d) for (f, b) in configs for d in DELAYS)]
    pfd = pfd_load(corner)

    def one(job):
        f_ghz, band, d, k = job
        vc, f = configs[(f_ghz, band)]
        tag = f"align_{f_ghz:g}ghz_b{band}_p{k}_d{d * 1e12:.0f}"
        wave, t_a0, t_ring = stepped(tag, lambda name, step: aligned_run(
            corner, name, band, vc, f, k, d, step=step, pfd=pfd, options=ALIGN_OPTIONS),
            CORNER_STEPS.get(corner.name, ALIGN_STEPS))
        return judge(corner, tag, wave, t_a0, t_ring)

    res = common.pmap(one, jobs)
    common.emit("misses", sum(r["miss"] for r in res), "{:d}")
    common.emit("sel_n5_margin_pct", 100 * min(r["margin_n5"] for r in res), "{:.4g}")
    common.emit("sel_ref_margin_pct", 100 * min(r["margin_ref"] for r in res), "{:.4g}")
    common.emit("fbd_closes", sum(r["fbd_closes"] for r in res), "{:d}")
