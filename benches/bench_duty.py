# ------------------------------------------------------------------
# bench_duty.py: duty of CLKOUT from the free-running line, mismatch
# ------------------------------------------------------------------
# The line runs free near 4 GHz (sel falls at T_START, selr low, REF at 500 MHz, drivers and loads
# as in the top, bench_tuning.line_body) and drives obuf into the pad. Each transient starts from
# vi's and rbias's operating point found alone (the mismatch copy for a seed), held by .ic.
# The band nearest 4 GHz at vc 0.225 V is found by bisection, as band 0 is the fastest.
# duty_dev_pct is the worst |duty - 50| of out over the corner's seeds; obuf_power_mw is obuf alone
# at 4.8 GHz with the edge time of tap4 from the nominal run.
import os

import numpy as np

import bench_align
import bench_tuning as bt
import common

T_START = bt.T_START       # sel falls: the ring starts
T_SETTLE = 1.2e-9         # duty measured after this
T_RUN = 3.2e-9
STEP = 1e-12
# The seeds run at 2 ps, which moved their duty by 0.01 % at most against 1 ps (seeds 1, 2 and 30
# at tt and ss). At ff vi's node y stalled ngspice ("timestep too small") at 2 and 1.9 ps in two
# of three seeds, so ff runs at 1.5 ps, which passed seeds 1 to 10 within 0.006 % of 1 ps. A seed
# that stalls is run again at 1 ps.
SEED_STEPS = {"ff": [1.5e-12, STEP]}
SEED_STEPS_DEFAULT = [2e-12, STEP]
VC_MID = 0.225
CENTRAL = (0.125, 0.325)
F_TARGET = 4.0e9
F_POWER = 4.8e9


def body(corner, band, vc, init):
    bias = f"""Vvc vc 0 {vc:.5f}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3"""
    return bt.line_body(corner, band, bias, init + "\n" + bt.line_ic(band), tap4=False) + """
Vob vddo 0 {vdd}
Xob tap4 out vddo vss obuf
Cpad out 0 {150f*cscale}
"""


def duty_of(t, v, level, t0):
    """(duty in %, period in s, number of periods) of v after t0, from rising edge to rising edge."""
    r = common.crossings(t, v, level, True)
    f = common.crossings(t, v, level, False)
    r = r[r > t0]
    if len(r) < 4:
        raise common.BenchError(f"fewer than 4 rising edges after {t0:.3g} s: the ring does not run")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        ff = f[(f > a) & (f < b)]
        if len(ff) != 1:
            raise common.BenchError("an output period without exactly one falling edge")
        highs.append(ff[0] - a)
    per = np.diff(r)
    return 100.0 * float(np.sum(highs) / np.sum(per)), float(np.mean(per)), len(per)


def edge_time(t, v, vdd, t0):
    """Mean 10-90 % rise and fall time of v after t0."""
    out = []
    for rising in (True, False):
        lo = common.crossings(t, v, 0.1 * vdd, rising)
        hi = common.crossings(t, v, 0.9 * vdd, rising)
        lo, hi = lo[lo > t0], hi[hi > t0]
        pairs = [(a, hi[hi > a][0]) if rising else (a, lo[lo > a][0])
                 for a in (lo if rising else hi) if np.any((hi if rising else lo) > a)]
        out.append(np.mean([b - a for a, b in pairs]))
    return float(np.mean(out))


def ring(corner, tag, band, vc, netlist=None, tstop=T_RUN, step=STEP):
    """One ring transient from an operating point held by .ic at vi's and rbias's own solution
    and the line's state with sel high."""
    init = common.bias_ic(corner, vc, netlist, tag=f"{tag}_bias")
    tstop = round(tstop * 1e12) * 1e-12
    control = f"tran {step:.3g} {tstop:.6g}\nwrdata wave.txt v(out) v(tap4)"
    d, _ = bt.run_line(corner, tag, body(corner, band, vc, init), control, tstop, netlist=netlist)
    return common.read_wrdata(os.path.join(d, "wave.txt"))


def seed_ring(corner, seed, band, vc):
    """A seed's ring at the first of its corner's SEED_STEPS that does not stall."""
    net = common.mismatch_netlist(corner, seed)
    return bench_align.stepped(f"seed{seed}", lambda name, step: ring(
        corner, name, band, vc, netlist=net, step=step),
        SEED_STEPS.get(corner.name, SEED_STEPS_DEFAULT))


def freq(corner, band, vc):
    # a frequency alone, so the seeds' steps: 2 ps reads about 0.07 % low, and vc moves by about
    # +0.5 mV
    steps = SEED_STEPS.get(corner.name, SEED_STEPS_DEFAULT)
    t, out, tap4 = bench_align.stepped(f"op_b{band}_vc{vc:.3f}", lambda name, step: ring(
        corner, name, band, vc, tstop=2.4e-9, step=step), steps)
    r = common.crossings(t, tap4, corner.vdd / 2, True)
    r = r[r > 0.8e-9]
    if len(r) < 3:
        raise common.BenchError(f"band {band}, vc {vc}: fewer than 3 edges in 1.6 ns")
    return (len(r) - 1) / (r[-1] - r[0])


def operating_point(corner):
    known = {}

    def f_mid(b):
        if b not in known:
            known[b] = freq(corner, b, VC_MID)
            common.note(f"band {b}, vc {VC_MID} V: {known[b] / 1e9:.3f} GHz")
        return known[b]

    # the first band slower than F_TARGET (8: none), and the one before it; band 7, the longest
    # run, is run only when the bisection reaches it
    lo, end = 0, 8
    while lo < end:
        mid = (lo + end) // 2
        if f_mid(mid) < F_TARGET:
            end = mid
        else:
            lo = mid + 1
    lo = min(lo, 7)
    band = min({max(lo - 1, 0), lo}, key=lambda b: (abs(f_mid(b) - F_TARGET), b))
    f1 = f_mid(band)
    vc2 = 0.275 if f1 < F_TARGET else 0.175
    f2 = freq(corner, band, vc2)
    common.note(f"band {band}, vc {vc2} V: {f2 / 1e9:.3f} GHz")
    vc = VC_MID + (F_TARGET - f1) * (vc2 - VC_MID) / (f2 - f1)
    vc = min(max(vc, CENTRAL[0]), CENTRAL[1])
    return band, vc


def power(corner, edge):
    per = 1.0 / F_POWER
    edge = max(edge, 2e-12)
    tstop = 8 * per
    b = f"""{common.supply()}
Vin in 0 pulse(0 {{vdd}} {per / 4:.5g} {edge:.4g} {edge:.4g} {per / 2 - edge:.5g} {per:.5g})
Vob vddo 0 {{vdd}}
Xob in out vddo vss obuf
Cpad out 0 {{150f*cscale}}
.options method=trap
"""
    # uic: the chain starts from 0 V and settles within the first period (no operating point, so
    # no gmin stepping on a chain of wide devices)
    control = (f"tran 0.5p {tstop:.5g} uic\n"
               f"meas tran iob avg i(Vob) from={4 * per:.5g} to={8 * per:.5g}\n"
               "print iob\nwrdata pwave.txt v(out)")
    d, log = common.run(corner, "power_4.8ghz", b, control, tstop=tstop)
    m = common.measures(log)
    if "iob" not in m:
        raise common.BenchError("power: the supply current measure failed")
    t, out = common.read_wrdata(os.path.join(d, "pwave.txt"))
    if len(common.crossings(t, out, corner.vdd / 2, True)) < 6:
        raise common.BenchError("power: obuf's output did not follow the 4.8 GHz input")
    return -m["iob"] * corner.vdd * 1e3


def run(corner):
    band, vc = operating_point(corner)
    t, out, tap4 = ring(corner, "nominal", band, vc)
    d_out, per, n = duty_of(t, out, corner.vdd / 2, T_SETTLE)
    d_tap, _, _ = duty_of(t, tap4, corner.vdd / 2, T_SETTLE)
    edge = edge_time(t, tap4, corner.vdd, T_SETTLE)
    common.note(f"operating point: band {band}, vc {vc:.4f} V, {1e-9 / per:.3f} GHz; nominal duty of "
                f"out {d_out:.2f} %, of tap4 {d_tap:.2f} % over {n} periods; tap4 edge (10-90 %) "
                f"{edge * 1e12:.1f} ps")

    def seed_run(seed):
        ts, o, _ = seed_ring(corner, seed, band, vc)
        return duty_of(ts, o, corner.vdd / 2, T_SETTLE)

    res = common.pmap(seed_run, common.seeds(corner))
    devs = [abs(r[0] - 50.0) for r in res]
    for s, r in zip(common.seeds(corner), res):
        common.note(f"seed {s}: duty {r[0]:.2f} % at {1e-9 / r[1]:.3f} GHz over {r[2]} periods")
    common.emit("duty_dev_pct", max(devs), "{:.3f}")
    common.emit("obuf_power_mw", power(corner, edge / 0.8), "{:.4f}")
