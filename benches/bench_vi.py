# ----------------------------------------------------------------------
# bench_vi.py: V-to-I converter slope, power and settling
# ----------------------------------------------------------------------
# The load is the NMOS diode rbias takes I_line in (42n, rbias's NA fins), so iline sits where it
# sits in the loop. A dc sweep gives I_line(vc); a 25 mV step of vc checks that the converter's
# loops settle, since a dc sweep cannot see an oscillation.
import os

import numpy as np

import common

VC = [round(0.100 + 0.025 * i, 3) for i in range(11)]
CENTRAL = (0.125, 0.325)
LOAD_FINS = 30          # rbias's NA


def body(corner, vc_src):
    return f"""{common.supply()}
Vvc vc 0 {vc_src}
Xvi vc il vdd vss vi
Vil il iline 0
* the diode rbias takes I_line in
Nload iline iline 0 0 nmos_lvt l=42n nfin={LOAD_FINS}
.options method=trap
"""


def dc_sweep(corner):
    control = ("dc Vvc 0.1 0.35 0.025\n"
               "wrdata vi_dc.txt i(Vil) i(Vdd) v(iline)")
    d, _ = common.run(corner, "vi_dc", body(corner, 0.225), control)
    vc, il, idd, vil = common.read_wrdata(os.path.join(d, "vi_dc.txt"))
    if len(vc) != len(VC):
        raise common.BenchError(f"vi_dc: {len(vc)} points of {len(VC)}")
    return vc, il, -idd, vil


def settle(corner):
    t_step, tstop = 0.5e-9, 2.0e-9
    src = f"pwl(0 0.2 {t_step:.3g} 0.2 {t_step + 10e-12:.4g} 0.225)"
    control = (f"tran 1e-12 {tstop:.4g}\n"
               "wrdata vi_step.txt i(Vil)")
    d, _ = common.run(corner, "vi_step", body(corner, src), control, tstop=tstop)
    t, il = common.read_wrdata(os.path.join(d, "vi_step.txt"))
    final = il[t > tstop - 0.5e-9]
    ripple = (final.max() - final.min()) / abs(final.mean()) * 100
    before = il[(t > t_step - 0.1e-9) & (t < t_step)].mean()
    after = final.mean()
    band = 0.01 * abs(after - before)          # within 1 % of the step
    outside = np.where(np.abs(il - after) > band)[0]
    t_settle = t[outside[-1]] - t_step if len(outside) else 0.0
    common.note(f"step vc 0.200 -> 0.225 V: I_line {before*1e6:.1f} -> {after*1e6:.1f} uA, settles "
                f"within 1 % of the step in {t_settle*1e12:.0f} ps; ripple over the last 0.5 ns "
                f"{ripple:.3f} %")
    if ripple > 0.2:
        raise common.BenchError(f"vi rings: I_line moves {ripple:.2f} % peak-to-peak after settling")


def slope_dev(vc, il):
    """Slopes dI/dvc between adjacent points over the central range, their mean, and the worst
    |slope/mean - 1| in %. Every slope must be positive."""
    slopes = []
    for k in range(len(vc) - 1):
        if vc[k] >= CENTRAL[0] - 1e-6 and vc[k + 1] <= CENTRAL[1] + 1e-6:
            slopes.append((il[k + 1] - il[k]) / (vc[k + 1] - vc[k]))
    if len(slopes) != 8:
        raise common.BenchError(f"{len(slopes)} slopes over the central range, 8 expected")
    if min(slopes) <= 0:
        raise common.BenchError("I_line does not rise with vc over the whole central range")
    mean = sum(slopes) / len(slopes)
    return slopes, mean, max(abs(x / mean - 1) for x in slopes) * 100


def run(corner):
    vc, il, idd, vil = dc_sweep(corner)
    common.note("vc_V  I_line_uA  I_vdd_uA  v(iline)_V")
    for k in range(len(vc)):
        common.note(f"{vc[k]:.3f}  {il[k]*1e6:7.2f}  {idd[k]*1e6:7.2f}  {vil[k]:.3f}")
    slopes, mean, dev = slope_dev(vc, il)
    common.note("slopes (uS) over 0.125..0.325 V: " + " ".join(f"{s*1e6:.1f}" for s in slopes)
                + f"; mean {mean*1e6:.1f} uS")
    settle(corner)
    top = int(np.argmin(np.abs(vc - 0.35)))
    common.emit("slope_dev_pct", dev)
    common.emit("power_mw", idd[top] * corner.vdd * 1e3)
