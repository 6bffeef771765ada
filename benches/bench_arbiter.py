# ------------------------------------------------------------------
# bench_arbiter.py: the PFD's window and late arbiters, swept
# ------------------------------------------------------------------
# The PFD's deck and skew convention are the pfd bench's: s > 0 means REF came first. One window a
# skew after a warm-up window; inwin gives the window's edges W on each side (DR24), late its flip.
import common
from bench_pfd import sweep_run, threshold

PS = 1e-12

# The sweeps end a little past the rows' limits (W within 6 to 12 ps, late's flip within 0.5 ps).
# An edge beyond a sweep leaves its state unchanged over it, so the figure is not printed and its
# row fails, as it must for an edge past the limit.
COARSE = [s * PS for s in range(2, 16, 2)]                      # 2 .. 14 ps
LATE_SKEWS = [s * PS for s in (-1, -0.5, -0.25, 0, 0.25, 0.5, 1)]
FINE_STEPS = 9                                                  # 0.25 ps apart across 2 ps


def fine_sweep(corner, tag, skews, states):
    """The window edge from a fine sweep across the coarse interval where the state changes: nine
    skews 0.25 ps apart. Its two ends are coarse skews whose states are known, so only the seven
    between them are run."""
    threshold(skews, states, 1)
    i = next(k for k in range(1, len(states)) if states[k] != states[k - 1])
    step = (skews[i] - skews[i - 1]) / (FINE_STEPS - 1)
    fine = [skews[i - 1] + k * step for k in range(FINE_STEPS)]
    iw, _ = sweep_run(corner, tag, fine[1:-1])
    return threshold(fine, [states[i - 1]] + iw + [states[i]], 1)


def run(corner):
    jobs = [("win_pos", COARSE), ("win_neg", [-s for s in COARSE]), ("late_c", LATE_SKEWS)]
    res = common.pmap(lambda job: sweep_run(corner, *job), jobs)
    out, unmeasured = {}, {}

    def window():
        """Coarse window edges, then a fine sweep (0.25 ps steps) across each 2 ps interval."""
        jobs = [("win_pos_f", COARSE, res[0][0]), ("win_neg_f", [-s for s in COARSE], res[1][0])]
        wp, wn = common.pmap(lambda job: fine_sweep(corner, *job), jobs)
        out["window_early_ps"] = wp / PS     # REF first (the ring late)
        out["window_late_ps"] = -wn / PS     # REF after fb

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
