# ------------------------------------------------------------------
# bench_pfd_logic.py: PFD decisions and kick pulses
# ------------------------------------------------------------------
# The PFD's deck and skew convention are the pfd bench's: s > 0 means REF came first. Its outputs
# are read as logic levels and one-period pulses, so the run takes the arbiter sweeps' step.
import os

import common
from bench_pfd import HALF_WIN, STEP_LOGIC, T, deck, level_after, pulses, width


def logic_run(corner):
    """late after +-1 and +-10 ps, miss and UP around a missing edge and REF held high, kicks and
    fine kicks."""
    cyc = ([dict(skew=0.0)] + [dict(skew=s) for s in (1e-12, -1e-12, 10e-12, -10e-12)] +
           [dict(ref="low"), dict(), dict(ref="high"), dict()] +
           [dict(req1=1), dict(req1=1), dict(), dict(req0=1), dict(req0=1), dict()] +
           [dict(fine=1), dict(fine=1, req1=1), dict(fine=1, req1=1),
            dict(fine=1, req0=1), dict(fine=1, req0=1)])
    body, control, tstop, edges = deck(corner, cyc, STEP_LOGIC)
    d, _ = common.run(corner, "logic", body, control, tstop=tstop)
    t, up, dn, late, inwin, miss, kup, kdn, pdd = common.read_wrdata(os.path.join(d, "wave.txt"))
    h = corner.vdd / 2
    out = {}

    # decisions after cycles 1..4 (late) and 4..8 (miss)
    lt = [level_after(t, late, edges[k] + T / 2, corner.vdd) for k in range(1, 5)]
    ms = [level_after(t, miss, edges[k] + T / 2, corner.vdd) for k in range(4, 9)]

    # REF high at the opening (cycle 7): selr keeps ref out, so no UP at all
    pu_high = pulses(t, up, h, edges[7] - HALF_WIN, edges[7] + T / 2)
    out["logic_errors"] = logic_errors(lt, ms, width(pu_high))
    common.note(f"late after cycles 1..4 = {lt} (1 0 1 0 right), miss after cycles 4..8 = {ms} "
                f"(0 1 0 1 0 right), UP in the window REF held high {width(pu_high) * 1e12:.1f} ps")

    # kicks: one pulse from REF edge 9 to 10 (UP), 12 to 13 (DN)
    ku = pulses(t, kup, h, edges[8] + T / 2, edges[11] + T / 2)
    kd = pulses(t, kdn, h, edges[11] + T / 2, edges[14] + T / 2)
    out["kick_dev_pct"] = kick_dev_pct([width(ku), width(kd)], T)
    common.note(f"kick_up {width(ku) * 1e12:.1f} ps, kick_dn {width(kd) * 1e12:.1f} ps "
                f"(REF period {T * 1e12:.0f} ps)")

    # fine kicks: kick_fine high from mid-period before edge 15, UP from edge 16, DN from edge 18
    fu, fd = fine_pulses(t, kup, kdn, h, (edges[15] + T / 2, edges[17] + T / 2),
                         (edges[17] + T / 2, edges[19] + T / 2))
    out["fine_kick_ns"], out["fine_kick_min_ns"] = fine_kick_ns(fu, fd)
    common.note(f"fine kick_up {width(fu) * 1e12:.1f} ps from {(fu[0] - edges[16]) * 1e12:.1f} ps "
                f"after REF edge 16, fine kick_dn {width(fd) * 1e12:.1f} ps from "
                f"{(fd[0] - edges[18]) * 1e12:.1f} ps after REF edge 18")
    return out


def logic_errors(late, miss, up_ref_high):
    """Wrong decisions of the logic run: late after skews +1, -1, +10, -10 ps must read 1 0 1 0;
    miss after a normal window, a missing edge, a normal window, REF held high and a normal window
    must read 0 1 0 1 0; a window REF held high from before its opening must give no UP pulse."""
    if len(late) != 4 or len(miss) != 5:
        raise common.BenchError(f"logic_errors: {len(late)} late and {len(miss)} miss samples")
    err = sum(a != b for a, b in zip(late, (1, 0, 1, 0)))
    err += sum(a != b for a, b in zip(miss, (0, 1, 0, 1, 0)))
    return err + (1 if up_ref_high > 0 else 0)


def kick_dev_pct(widths, period):
    """Worst |width / period - 1| of the kick pulses, in %. A missing pulse (0) is 100 %."""
    if not widths or period <= 0:
        raise common.BenchError("kick_dev_pct: no kick widths")
    return max(abs(w / period - 1) for w in widths) * 100


def fine_pulses(t, kick_up, kick_dn, level, up_window, dn_window):
    """(rise, fall) of the one fine UP pulse and the one fine DN pulse, each inside its window.
    Raises when a window holds no pulse, two pulses, or a pulse on the other direction."""
    out = []
    sides = (("UP", kick_up, kick_dn, up_window), ("DN", kick_dn, kick_up, dn_window))
    for name, v, other, window in sides:
        p = pulses(t, v, level, *window)
        if p is None:
            raise common.BenchError(f"no fine {name} pulse in {window[0]:.4g} .. {window[1]:.4g} s")
        m = (t >= window[0]) & (t <= window[1])
        if len(common.crossings(t[m], v[m], level, True)) != 1:
            raise common.BenchError(f"more than one {name} pulse in {window[0]:.4g} .. {window[1]:.4g} s")
        if pulses(t, other, level, *window) is not None:
            raise common.BenchError(f"a pulse on the other direction in the fine {name} window")
        out.append(p)
    return out


def fine_kick_ns(up, dn):
    """Longer and shorter width of the fine UP and DN pulses, in ns."""
    widths = [width(up), width(dn)]
    if min(widths) <= 0:
        raise common.BenchError("fine_kick_ns: a fine pulse is missing")
    return max(widths) * 1e9, min(widths) * 1e9


def run(corner):
    out = logic_run(corner)
    for name in ("logic_errors", "kick_dev_pct", "fine_kick_ns", "fine_kick_min_ns"):
        common.emit(name, out[name])
