# ------------------------------------------------------------------
# bench_pfd_logic.py: PFD decisions and kick pulses
# ------------------------------------------------------------------
# The PFD's deck and skew convention are the pfd bench's: s > 0 means REF came first. Its outputs
# are read as logic levels and one-period pulses, so the run takes the arbiter sweeps' step.
import os

import common
from bench_pfd import HALF_WIN, STEP_LOGIC, T, deck, level_after, pulses, width


def logic_run(corner):
    """late after +-1 and +-10 ps, miss and UP around a missing edge and REF held high, kicks."""
    cyc = ([dict(skew=0.0)] + [dict(skew=s) for s in (1e-12, -1e-12, 10e-12, -10e-12)] +
           [dict(ref="low"), dict(), dict(ref="high"), dict()] +
           [dict(req1=1), dict(req1=1), dict(), dict(req0=1), dict(req0=1), dict(), dict()])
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


def run(corner):
    out = logic_run(corner)
    for name in ("logic_errors", "kick_dev_pct"):
        common.emit(name, out[name])
