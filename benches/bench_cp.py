"""Bench cp: the charge pump with the loop filter on vc (cells cp and lf).

I_ref comes from an ideal current source into icp_ref (25 uA at tt; 0.8x at ss, 1.25x at ff, as rbias
delivers it); its power is rbias's, not the pump's. vc is held by a voltage source, except in the
preset runs. G = 32 and t = 0 unless said otherwise; the lf is attached with preset 0 (released).

Each level is the average of the last 5 ns of a plateau (vc held 25 ns at each of 0.10, 0.125 ..
0.35 V; 60 ns for the first and for single states), in transients started with the supply on.

Figures:
  icp_dev_pct    worst |I(vc)/I(0.225 V) - 1| of the UP and the DN current over vc 0.10..0.35 V
  leak_na        worst |current into vc| with hold = 1 over vc 0.10..0.35 V, pump and filter
  trim_lsb_pct   (DN at t = 31 - DN at t = -32) / 63, as % of the UP current (Icp), vc = 0.225 V
  power_uw       average supply power, up and dn each pulsing 50 ps at 500 MHz, vc = 0.225 V
  preset_err_mv  worst |v(vc) - target| of the presets 1, 2, 3 (vc released: pump in hold)
and, for the loop (no rows): icp_ua (UP current at 0.225 V), dn_ua, updn_mismatch_pct (DN/UP - 1 at
t = 0), the preset levels vlo_mv, vmid_mv, vhi_mv, dump_offset_mv (dump - vc in hold at 0.225 V) and
lf_power_uw (the filter's ladder, on a supply of its own in this bench).
"""
import os

import numpy as np

import common

IREF = {"tt": 25e-6, "ss": 20e-6, "ff": 31.25e-6}
VMID = 0.225
TARGETS = {1: 0.125, 2: 0.225, 3: 0.325}


def sources(corner, up=0, dn=0, hold=0, g=32, t=0, preset=0, vc=VMID):
    """Bench lines: supply, I_ref, control levels, the cp and lf instances; vc held unless None."""
    v = corner.vdd
    iref = IREF.get(corner.name)
    if iref is None:
        raise common.BenchError(f"no I_ref for corner {corner.name}")
    tc = t & 63  # two's complement on 6 bits
    # the filter's ladder has a supply of its own (vddlf, same level), so power_uw is the pump's alone
    lines = [common.supply(), f"Vddlf vddlf 0 {{vdd}}", f"Iref 0 icp_ref {iref:.6g}"]
    for name, val in (("up", up), ("dn", dn), ("kick_up", 0), ("kick_dn", 0), ("hold", hold)):
        lines.append(f"V{name} {name} 0 {val if isinstance(val, str) else v * val}")
    for i in range(6):
        lines.append(f"Vg{i} g{i} 0 {v * ((g >> i) & 1)}")
        lines.append(f"Vt{i} t{i} 0 {v * ((tc >> i) & 1)}")
    lines.append(f"Vp1 preset1 0 {v * ((preset >> 1) & 1)}")
    lines.append(f"Vp0 preset0 0 {v * (preset & 1)}")
    if vc is not None:
        lines.append(f"Vvc vc 0 {vc}")  # a level or a PWL text
    lines.append("Xcp up dn kick_up kick_dn hold g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0 icp_ref vc vdd vss cp")
    lines.append("Xlf vc preset1 preset0 vddlf vss lf")
    lines.append(".options method=trap")
    return "\n".join(lines) + "\n"


# Every level is taken from a transient that starts with the supply on (uic) and holds each state long
# enough to settle: ngspice's operating-point search on this circuit meets the kit's internal nodes and
# stops on a singular matrix at some corners, which would void the run.
LEVELS = [0.10 + 0.025 * k for k in range(11)]
FIRST, STEP, RAMP, AVG = 60e-9, 25e-9, 1e-9, 5e-9


def plateau_pwl(levels):
    """vc held at each level for STEP (the first for FIRST), 1 ns ramps between."""
    pts, t = [f"0 {levels[0]}"], FIRST
    ends = [t]
    for v in levels[1:]:
        pts += [f"{t:.5e} {pts[-1].split()[1]}", f"{t + RAMP:.5e} {v}"]
        t += STEP
        ends.append(t)
    return "PWL(" + " ".join(pts) + ")", ends


def averages(t, y, ends):
    out = []
    for e in ends:
        m = (t >= e - AVG) & (t <= e)
        if m.sum() < 3:
            raise common.BenchError("too few points to average a plateau")
        out.append(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    return np.array(out)


def sweep(corner, tag, **kw):
    """Current into the circuit from the vc source at each level (positive: the pump pushes into vc)."""
    pwl, ends = plateau_pwl(LEVELS)
    body = sources(corner, vc=pwl, **kw)
    control = (f"tran 10p {ends[-1]:.5e} 0 100p uic\n"
               "let ivc = i(Vvc)\n"
               "wrdata sweep.txt ivc")
    d, _ = common.run(corner, tag, body, control, tstop=ends[-1])
    t, i = common.read_wrdata(os.path.join(d, "sweep.txt"))
    return np.array(LEVELS), averages(t, i, ends)


def held(corner, tag, vc=VMID, **kw):
    """Current from the vc source and the dump level, settled in one state."""
    body = sources(corner, vc=vc, **kw)
    control = (f"tran 10p {FIRST:.5e} 0 100p uic\n"
               "let ivc = i(Vvc)\n"
               "wrdata held.txt ivc v(xcp.dump)")
    d, _ = common.run(corner, tag, body, control, tstop=FIRST)
    t, i, dump = common.read_wrdata(os.path.join(d, "held.txt"))
    return averages(t, i, [FIRST])[0], averages(t, dump, [FIRST])[0]


def preset_level(corner, code):
    """vc released (pump in hold), preset code applied from zero: level after 10 ladder time constants."""
    body = sources(corner, hold=1, preset=code, vc=None)
    tstop = 200e-9
    control = (f"tran 10p {tstop:.5e} 0 100p uic\n"
               "wrdata lvl.txt v(vc)")
    d, _ = common.run(corner, f"preset{code}", body, control, tstop=tstop)
    t, v = common.read_wrdata(os.path.join(d, "lvl.txt"))
    return averages(t, v, [tstop])[0]


def power(corner):
    """UP and DN pulses of 50 ps every 2 ns (zero skew, as at lock), average power of the last 5;
    the pulses start once the biases have settled from the supply's start (T0)."""
    v = corner.vdd
    T, W, TR, N, T0 = 2e-9, 50e-12, 10e-12, 15, 40e-9
    pts = ["0 0"]
    for k in range(N):
        t0 = T0 + k * T
        pts += [f"{t0:.5e} 0", f"{t0 + TR:.5e} {v}", f"{t0 + TR + W:.5e} {v}", f"{t0 + 2 * TR + W:.5e} 0"]
    pwl = "PWL(" + " ".join(pts) + ")"
    body = sources(corner, up=pwl, dn=pwl)
    tstop = T0 + N * T
    control = (f"tran 1p {tstop:.5e} 0 5p uic\n"
               "let pdd = -v(vdd)*i(Vdd)\n"
               "let plf = -v(vddlf)*i(Vddlf)\n"
               "wrdata pw.txt pdd plf v(up) v(xcp.upswb) v(xcp.dnsw)")
    d, _ = common.run(corner, "power", body, control, tstop=tstop)
    t, p, plf, vup, upswb, dnsw = common.read_wrdata(os.path.join(d, "pw.txt"))
    # the pulses must reach the switches: 15 falls of the UP switch gate, 15 rises of the DN one
    h = v / 2
    if len(common.crossings(t, upswb, h, False)) != N or len(common.crossings(t, dnsw, h, True)) != N:
        raise common.BenchError("power: the up/dn pulses did not reach the pump's switches")
    t1 = T0 + (N - 5) * T
    m = (t >= t1) & (t <= t1 + 5 * T)
    if m.sum() < 10:
        raise common.BenchError("power: too few points in the averaging window")
    span = t[m][-1] - t[m][0]
    return np.trapezoid(p[m], t[m]) / span, np.trapezoid(plf[m], t[m]) / span


def run(corner):
    jobs = [("up", lambda: sweep(corner, "sweep_up", up=1)),
            ("dn", lambda: sweep(corner, "sweep_dn", dn=1)),
            ("hold", lambda: sweep(corner, "sweep_hold", hold=1)),
            ("icp", lambda: held(corner, "icp", up=1)),
            ("dn0", lambda: held(corner, "dn0", dn=1)),
            ("dnlo", lambda: held(corner, "dn_m32", dn=1, t=-32)),
            ("dnhi", lambda: held(corner, "dn_p31", dn=1, t=31)),
            ("dump", lambda: held(corner, "dump", hold=1)),
            ("power", lambda: power(corner))] + \
           [(f"preset{c}", (lambda c=c: preset_level(corner, c))) for c in (1, 2, 3)]
    res = dict(zip([j[0] for j in jobs], common.pmap(lambda j: j[1](), jobs)))
    out = {}
    dev = 0.0
    for key, sign in (("up", 1.0), ("dn", -1.0)):
        v, i = res[key]
        i = sign * i
        imid = float(np.interp(VMID, v, i))
        if imid <= 0:
            raise common.BenchError(f"{key} current at vmid is {imid:.3g} A: wrong sign or none")
        dev = max(dev, float(np.max(np.abs(i / imid - 1))) * 100)
        common.note(f"{key} current over 0.10..0.35 V: " + " ".join(f"{x * 1e6:.3f}" for x in i) + " uA")
    out["icp_dev_pct"] = dev
    v, i = res["hold"]
    out["leak_na"] = float(np.max(np.abs(i))) * 1e9
    icp = res["icp"][0]
    dn0, dnlo, dnhi = -res["dn0"][0], -res["dnlo"][0], -res["dnhi"][0]
    if icp <= 0 or dn0 <= 0:
        raise common.BenchError("no pump current at vmid")
    out["trim_lsb_pct"] = (dnhi - dnlo) / 63 / icp * 100
    out["icp_ua"] = icp * 1e6
    out["dn_ua"] = dn0 * 1e6
    out["updn_mismatch_pct"] = (dn0 / icp - 1) * 100
    out["power_uw"] = res["power"][0] * 1e6
    out["lf_power_uw"] = res["power"][1] * 1e6
    errs = []
    for c, name in ((1, "vlo_mv"), (2, "vmid_mv"), (3, "vhi_mv")):
        lv = res[f"preset{c}"]
        out[name] = lv * 1e3
        errs.append(abs(lv - TARGETS[c]) * 1e3)
    out["preset_err_mv"] = max(errs)
    dump = res["dump"][1]
    if dump is None:
        raise common.BenchError("dump level not printed")
    out["dump_offset_mv"] = (dump - VMID) * 1e3
    for name in ("icp_dev_pct", "leak_na", "trim_lsb_pct", "power_uw", "preset_err_mv", "icp_ua", "dn_ua",
                 "updn_mismatch_pct", "vlo_mv", "vmid_mv", "vhi_mv", "dump_offset_mv", "lf_power_uw"):
        common.emit(name, out[name])
