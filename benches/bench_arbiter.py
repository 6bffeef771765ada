# ------------------------------------------------------------------
# bench_arbiter.py: the PFD's window and late arbiters, swept
# ------------------------------------------------------------------
# The PFD's deck and skew convention are the pfd bench's: s > 0 means REF came first. One window a
# skew after a warm-up window; inwin gives the window's edges W on each side (DR24), late its flip.
import common
from bench_pfd import sweep_run, threshold

PS = 1e-12
COARSE = [s * PS for s in range(2, 26, 2)]                      # 2 .. 24 ps
LATE_SKEWS = [s * PS for s in (-3, -2, -1.5, -1, -0.5, -0.25, 0, 0.25, 0.5, 1, 1.5, 2, 3)]
FINE_STEPS = 9                                                  # 0.25 ps apart across 2 ps


def fine_skews(edge, sign):
    """Nine skews 0.25 ps apart across the 2 ps interval centred on a coarse edge, inside first."""
    return [edge - sign * 1 * PS + sign * i * 0.25 * PS for i in range(FINE_STEPS)]


def run(corner):
    jobs = [("win_pos", COARSE), ("win_neg", [-s for s in COARSE]), ("late_c", LATE_SKEWS)]
    res = common.pmap(lambda job: sweep_run(corner, *job), jobs)
    out, unmeasured = {}, {}

    def window():
        """Coarse window edges, then a fine sweep (0.25 ps steps) across each 2 ps interval."""
        wp = threshold(COARSE, res[0][0], 1)
        wn = threshold([-s for s in COARSE], res[1][0], 1)
        fp, fn = fine_skews(wp, 1), fine_skews(wn, -1)
        fine = common.pmap(lambda job: sweep_run(corner, *job), [("win_pos_f", fp), ("win_neg_f", fn)])
        out["window_early_ps"] = threshold(fp, fine[0][0], 1) / PS   # REF first (the ring late)
        out["window_late_ps"] = -threshold(fn, fine[1][0], 1) / PS   # REF after fb

    def late_offset():
        """late: 0 for fb first (negative skew), 1 for ref first; its flip is the arbiter's offset."""
        out["late_offset_ps"] = threshold(LATE_SKEWS, res[2][1], 0) / PS

    # a figure whose state never changes over its sweep has no value: it is left unprinted, which
    # fails its row, and the figures measured apart from it are still printed
    for names, measure in ((("window_early_ps", "window_late_ps"), window),
                           (("late_offset_ps",), late_offset)):
        try:
            measure()
        except common.BenchError as e:
            for name in names:
                unmeasured[name] = str(e)
    for name in ("window_early_ps", "window_late_ps", "late_offset_ps"):
        if name in unmeasured:
            common.note(f"{name} not measured, so not printed (its row fails): {unmeasured[name]}")
        else:
            common.emit(name, out[name])
