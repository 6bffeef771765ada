#!/usr/bin/env python3
"""Plot the loop's lock transient from a run of bench loop.

usage: tools/plot_lock.py RUN_DIR OUT.png

RUN_DIR is the corner's run folder that `signoff sim signoff/varclk.toml loop --corner tt` leaves
(build/signoff/varclk.sim.loop/spec/loop/tt); the bench writes loop/lock.dat (wrdata of REF, fb,
vc, CLKOUT, the supply current, sel) and loop/lock.txt (its times and settings) below it.
Top: REF's rising edge minus fb's nearest rising edge at every REF cycle, with the +-10 ps of
phase_locked; bottom: vc against time. The last 20 reference cycles, which the bench judges, are
shaded. Needs matplotlib (tools/requirements-plots.txt).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import common  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tools/plot_lock.py RUN_DIR OUT.png")
    run_dir, out = sys.argv[1], sys.argv[2]
    d = os.path.join(run_dir, "loop")
    info_path = os.path.join(d, "lock.txt")
    if not os.path.exists(info_path):
        sys.exit(f"plot_lock.py: no {info_path}: run the bench loop first")
    info = dict(l.split(None, 1) for l in open(info_path).read().splitlines() if l.strip())
    vdd = float(info["vdd"])
    t_close, t_a, t_b = (float(info[k]) for k in ("t_close", "t_a", "t_b"))
    t, ref, fb, vc, _clk, _idd, _sel = common.read_wrdata(os.path.join(d, "lock.dat"))
    tr = common.crossings(t, ref, vdd / 2)
    tf = common.crossings(t, fb, vdd / 2)
    tr = tr[tr > t_close]
    if len(tr) == 0 or len(tf) == 0:
        sys.exit("plot_lock.py: no REF or fb edges after CLOSE")
    err = np.array([x - tf[np.argmin(np.abs(tf - x))] for x in tr])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=100)
    for a in (a1, a2):
        a.axvspan(t_a * 1e9, t_b * 1e9, color="0.92", lw=0)
        a.grid(True, lw=0.3)
    a1.plot(tr * 1e9, err * 1e12, "o-", ms=3, lw=1)
    a1.axhline(10, color="r", lw=0.6, ls="--")
    a1.axhline(-10, color="r", lw=0.6, ls="--")
    a1.set_ylabel("REF - fb (ps)")
    a1.set_title(f"varclk loop at {info['corner']}: band {info['band']}, G {info['g']}, "
                 f"REF 500 MHz (CLOSE at {t_close * 1e9:.0f} ns)"
                 + ("\nevery block as transistors" if info.get("standins", "none") == "none"
                    else f"\nstand-ins: {info['standins']}"), fontsize=9)
    m = t > t_close - 1e-9
    a2.plot(t[m] * 1e9, vc[m], lw=0.8)
    a2.set_ylabel("vc (V)")
    a2.set_xlabel("time (ns); shaded: the 20 reference cycles judged")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
