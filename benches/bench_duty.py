"""duty: the free-running line at about 4 GHz drives obuf into the 150 fF pad, under mismatch.

The line's bias comes from vi and rbias at a fixed vc (icp_ref into 0.3 V, where the pump's diode
holds it); each transient starts from their operating point, found alone (the mismatch copy for a
seed), as .ic with uic (bench_align.bias_ic). sel starts high with ref low, so the line settles as a
delay line, and falls at 0.3 ns: the ring starts from the edge the mux then passes. obuf takes tap4; tap1 carries 2 fF (div8's clock input), fb,
tap2 and tap3 a 2-fin inverter each (the PFD's gate and spare loads), out the pad {150f*cscale}.

1. Operating point (short runs, no mismatch): the frequency at vc = 0.225 V in each of the 8 bands;
   the band nearest 4 GHz is kept, one more run at vc 0.175 or 0.275 V in it, and vc is interpolated
   for 4 GHz (held inside the central range 0.125 to 0.325 V).
2. Mismatch: for each of the corner's fixed seeds, common.mismatch_netlist (delvtrand on every
   transistor of vi, rbias, line and obuf) and one transient of T_RUN; duty of out at vdd/2 over the
   periods after T_SETTLE. duty_dev_pct = worst |duty - 50| over the seeds, in % of the period.
   The nominal run's duty of out and of tap4 go to the log (how much the line brings; obuf has an
   odd number of stages, so out rises when tap4 falls: the ring's rising edge).
3. obuf_power_mw: obuf alone on its own supply source, no mismatch, driven at exactly 4.8 GHz by a
   source of 0 to vdd with the edge time of tap4 measured in the nominal run (10 to 90 %, scaled to
   0 to 100 %); mean supply power over 4 periods after 4 settling periods.
"""
import os

import numpy as np

import bench_align
import common

T_START = 0.3e-9          # sel falls: the ring starts
T_SETTLE = 1.2e-9         # duty measured after this
T_RUN = 3.2e-9
STEP = 1e-12
VC_MID = 0.225
CENTRAL = (0.125, 0.325)
F_TARGET = 4.0e9
F_POWER = 4.8e9


def bits(band):
    return [(band >> k) & 1 for k in (2, 1, 0)]


def body(band, vc, init):
    b2, b1, b0 = bits(band)
    return f"""{common.supply()}
Vvc vc 0 {vc:.5f}
Xvi vc iline vdd vss vi
Xrb iline vbp vbn icp_ref vdd vss rbias
Vicp icp_ref 0 0.3
Vsel sel 0 pwl(0 {{vdd}} {T_START:.4g} {{vdd}} {T_START + 10e-12:.4g} 0)
Vref ref 0 0
Vb2 band2 0 {{{b2}*vdd}}
Vb1 band1 0 {{{b1}*vdd}}
Vb0 band0 0 {{{b0}*vdd}}
Xline ref sel band2 band1 band0 vbp vbn fb tap1 tap2 tap3 tap4 vdd vss line
Vob vddo 0 {{vdd}}
Xob tap4 out vddo vss obuf
Cpad out 0 {{150f*cscale}}
Ct1 tap1 0 2f
.subckt duty_load a vdd vss
* a 2-fin inverter: the gate an output drives in the loop
Nlp o a vdd vdd pmos_lvt l=21n nfin=2
Nln o a vss vss nmos_lvt l=21n nfin=2
.ends
Xlfb fb vdd vss duty_load
Xlt2 tap2 vdd vss duty_load
Xlt3 tap3 vdd vss duty_load
.options method=trap
{init}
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


def ring(corner, tag, band, vc, netlist=None, tstop=T_RUN):
    """One ring transient from vi's and rbias's operating point (bench_align.bias_ic: their op
    alone, as .ic, then uic; the line and obuf start from 0 V with sel high and ref low)."""
    init = bench_align.bias_ic(corner, vc, netlist, tag=f"{tag}_bias")
    tstop = round(tstop * 1e12) * 1e-12
    control = f"tran {STEP:.3g} {tstop:.6g} uic\nwrdata wave.txt v(out) v(tap4)"
    d, _ = common.run(corner, tag, body(band, vc, init), control, tstop=tstop, netlist=netlist)
    return common.read_wrdata(os.path.join(d, "wave.txt"))


def freq(corner, band, vc):
    t, out, tap4 = ring(corner, f"op_b{band}_vc{vc:.3f}", band, vc, tstop=2.4e-9)
    r = common.crossings(t, tap4, corner.vdd / 2, True)
    r = r[r > 0.8e-9]
    if len(r) < 3:
        raise common.BenchError(f"band {band}, vc {vc}: fewer than 3 edges in 1.6 ns")
    return (len(r) - 1) / (r[-1] - r[0])


def operating_point(corner):
    bands = list(range(8))
    fs = common.pmap(lambda b: freq(corner, b, VC_MID), bands)
    for b, f in zip(bands, fs):
        common.note(f"band {b}, vc {VC_MID} V: {f / 1e9:.3f} GHz")
    band, f1 = min(zip(bands, fs), key=lambda x: abs(x[1] - F_TARGET))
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
        net = common.mismatch_netlist(corner, seed)
        ts, o, _ = ring(corner, f"seed{seed}", band, vc, netlist=net)
        return duty_of(ts, o, corner.vdd / 2, T_SETTLE)

    res = common.pmap(seed_run, common.seeds(corner))
    devs = [abs(r[0] - 50.0) for r in res]
    for s, r in zip(common.seeds(corner), res):
        common.note(f"seed {s}: duty {r[0]:.2f} % at {1e-9 / r[1]:.3f} GHz over {r[2]} periods")
    common.emit("duty_dev_pct", max(devs), "{:.3f}")
    common.emit("obuf_power_mw", power(corner, edge / 0.8), "{:.4f}")
