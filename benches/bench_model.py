# ------------------------------------------------------------------
# bench_model.py: the fitted model around the RTL
# ------------------------------------------------------------------
import os
import time

import common
import model_fit
import model_noise
import model_run
import model_spo
import relaxation
from common import BenchError, emit, note

REFERENCES = (400e6, 450e6, 500e6, 550e6, 600e6)
BRINGUP_REFERENCES = (400e6, 500e6, 600e6)
RELOCK_REFERENCES = (400e6, 600e6)
BANDWIDTH_STEP_PS = 10.0   # small against the window, so the step is linear
G_WINDOW = (12, 52)        # the calibrated G's window (DR16)
COMMITTED = os.path.join(common.ROOT, "model", "params")

# The block runs take a pool of their own (CI sets VARCLK_JOBS for the other benches), because
# this bench and the loop are the longest in CI. A planted fault reruns the bench at its three
# corners side by side after the spec, so CI gives it a wide pool; the bench runs at nice 19 so
# that beside the loop's transients (the longest commands) it runs on the cores they leave. At
# nice 5 beside them, the loop at ss took 4396 s in the CI run of 20:34, against 3057 s in that
# of 16:07 with a pool of two.
MODEL_JOBS = max(1, int(os.environ.get("VARCLK_MODEL_JOBS", "2")))
MODEL_NICE = 19

# Core slots at the normal priority, so the loop's runs still go first. At the lowest priority the
# planted pump fault's runs waited behind those of the other faults: in the CI run of 10:18 its
# first run ended 174 s into the faults stage, and its bench at 715 s closed the stage.
MODEL_PRIORITY = common.NORMAL


class Clock:
    """Wall and core seconds of the bench's parts: its own threads and every child it waited for
    (ngspice, Verilator and the model's runs)."""

    def __init__(self):
        self.parts = []
        self.mark = self.now()

    @staticmethod
    def now():
        t = os.times()
        return time.time(), t.user + t.system + t.children_user + t.children_system

    def lap(self, part):
        wall, core = self.now()
        self.parts.append((part, wall - self.mark[0], core - self.mark[1]))
        self.mark = (wall, core)

    def table(self):
        total = (sum(p[1] for p in self.parts), sum(p[2] for p in self.parts))
        return "; ".join(f"{part} {wall:.0f} s wall, {core:.0f} core-s"
                         for part, wall, core in self.parts + [("total",) + total])


def pool(fn, items):
    """Map fn over items on the bench's own pool, keeping order; the first failure is raised."""
    return common.pmap(fn, items, MODEL_JOBS)


def measurements():
    """Every run of the model that the bench needs: (tag, measurement, arguments)."""
    runs = [(f"bringup_{f / 1e6:.0f}", "bringup", {"fref": f"{f:.6g}"}) for f in BRINGUP_REFERENCES]
    runs += [(f"bandwidth_{f / 1e6:.0f}", "bandwidth",
              {"fref": f"{f:.6g}", "step_ps": f"{BANDWIDTH_STEP_PS:g}", "out": "samples.txt"})
             for f in REFERENCES]
    runs += [(f"relock_{stop}_{f / 1e6:.0f}", f"relock_{stop}", {"fref": f"{f:.6g}"})
             for f in RELOCK_REFERENCES for stop in ("low", "high")]
    return runs


def run_all(model, params):
    """The model's runs side by side on the bench's pool: {tag: (values, folder)}."""
    runs = measurements()
    results = pool(lambda r: model.run(r[0], params, r[1], **r[2]), runs)
    return dict(zip([r[0] for r in runs], results))


def bandwidths(results):
    """Bandwidth from vc's relaxation after a small REF step at lock, after the logic's own
    calibration, at each reference: {f_ref: (MHz, G)}, and the 500 MHz lock point."""
    out, lock = {}, None
    for f in REFERENCES:
        values, d = results[f"bandwidth_{f / 1e6:.0f}"]
        if model_run.number(values, "locked", int) != 1:
            raise BenchError(f"model: no lock at {f / 1e6:.0f} MHz after calibration ({d}/run.log)")
        if model_run.number(values, "locked_after_step", int) != 1:
            raise BenchError(f"model: lock lost by the step at {f / 1e6:.0f} MHz ({d}/run.log)")
        k, _, vc = model_run.read_samples(os.path.join(d, "samples.txt"))
        tau, _, decay, rms = relaxation.time_constant(k, vc, 1.0 / f)
        gain = model_run.number(values, "gain", int)
        mhz = relaxation.bandwidth_hz(tau) / 1e6
        out[f] = (mhz, gain)
        note(f"{f / 1e6:.0f} MHz: band {values['band']}, G {gain}, trim {values['trim']}, lock vc "
             f"{values['lock_vc']} V; tau {tau * 1e9:.3f} ns, bandwidth {mhz:.2f} MHz (decay "
             f"{decay * 1e3:+.3f} mV, residual {rms * 1e6:.2f} uV)")
        if f == 500e6:
            lock = {"band": model_run.number(values, "band", int), "g_code": gain,
                    "vc": model_run.number(values, "lock_vc"), "f_ref": f, "tau": tau}
    return out, lock


def bringup(results):
    """1 when the bring-up code locks at every reference of BRINGUP_REFERENCES."""
    locked = 1
    for f in BRINGUP_REFERENCES:
        values, _ = results[f"bringup_{f / 1e6:.0f}"]
        ok = model_run.number(values, "locked", int)
        note(f"bring-up code at {f / 1e6:.0f} MHz: returned {values.get('result')}, locked {ok}, "
             f"band {values.get('band')}, G {values.get('gain')}, trim {values.get('trim')}")
        locked = locked and ok == 1
    return int(locked)


def relock(results):
    """Worst relock time (us) with the reset values, REF stopped low and high for 2 us while vc
    drifts 40 mV, at each reference of RELOCK_REFERENCES; None when one did not relock."""
    worst = 0.0
    for f in RELOCK_REFERENCES:
        for stop in ("low", "high"):
            values, d = results[f"relock_{stop}_{f / 1e6:.0f}"]
            if model_run.number(values, "locked", int) != 1:
                raise BenchError(f"model: no first lock at {f / 1e6:.0f} MHz ({d}/run.log)")
            if model_run.number(values, "relocked", int) != 1:
                note(f"REF stopped {stop} at {f / 1e6:.0f} MHz: no relock ({d}/run.log)")
                return None
            us = model_run.number(values, "relock_us")
            note(f"REF stopped {stop} 2 us at {f / 1e6:.0f} MHz, vc drifted "
                 f"{values.get('drift_mv')} mV: relock {us:.3f} us after REF returned")
            worst = max(worst, us)
    return worst


def outside_window(bands):
    """{f_ref: G} of the references where the calibrated G lies outside G_WINDOW."""
    return {f: g for f, (_, g) in bands.items() if not G_WINDOW[0] <= g <= G_WINDOW[1]}


def drift(corner, params):
    """params_drift_pct against the committed set of the corner, or None (with a note) when that
    set can't be read. The logic's testbench loads the committed sets, so a stale one is caught
    here; nothing else of the bench reads them."""
    path = os.path.join(COMMITTED, f"{corner.name}.txt")
    try:
        committed = model_fit.read_params(path)
        pct, name = model_fit.drift_pct(params, committed)
    except BenchError as e:
        note(f"parameter drift not measured: {e}")
        return None
    note(f"largest drift from {os.path.relpath(path, common.ROOT)}: {name} {params[name]:.6g} "
         f"against {committed[name]:.6g} ({pct:.2f} %) over the f tables, the pump unit, the PFD "
         f"window and the fine kick width")
    return pct


def run(corner):
    clock = Clock()
    os.nice(MODEL_NICE)
    common.PRIORITY = MODEL_PRIORITY
    if not os.path.isdir(corner.dir):
        raise BenchError(f"no run folder {corner.dir}")

    # fit and the model
    params, sources = model_fit.fit(corner, pool=pool)
    path = os.path.join(corner.dir, "params.txt")
    model_fit.write_params(path, params, sources, corner.name)
    note(f"parameters fitted from this run's block decks into {path}")
    clock.lap("fit")
    model = model_run.Model(os.path.join(corner.dir, "model"))
    results = run_all(model, path)
    note(f"the model's {len(results)} runs done")
    clock.lap("model runs")

    # bring-up code
    emit("bringup_locked", bringup(results), "{:d}")

    # bandwidth and the calibrated G (DR9, DR16)
    bands, lock = bandwidths(results)
    mhz = [b for b, _ in bands.values()]
    gains = [g for _, g in bands.values()]
    emit("bw_min_mhz", min(mhz), "{:.3f}")
    emit("bw_max_mhz", max(mhz), "{:.3f}")
    emit("g_min", min(gains), "{:d}")
    emit("g_max", max(gains), "{:d}")

    # relock
    worst = relock(results)
    if worst is not None:
        emit("relock_us", worst, "{:.3f}")

    # drift of the committed parameters
    pct = drift(corner, params)
    if pct is not None:
        emit("params_drift_pct", pct, "{:.2f}")

    # The noise estimate and the seeds stand on a calibrated loop: with G outside its window
    # they would measure a loop the logic rejects, so they are left out and their rows fail.
    outside = outside_window(bands)
    if outside:
        note("the logic's calibration failed: G "
             + ", ".join(f"{g} at {f / 1e6:.0f} MHz" for f, g in outside.items())
             + f" is outside {G_WINDOW[0]} to {G_WINDOW[1]}, so the noise estimate and the static "
             "phase error are not run on it (rj_ps, spo_raw_ps, spo_trim_ps and spo_unresolved "
             "not measured)")
    else:
        # random jitter, an estimate from simulated sensitivities
        rj, shares, spectrum = model_noise.rj(corner, params, lock, pool=pool)
        note("random jitter estimate by source (ps rms): "
             + ", ".join(f"{k} {v:.3f}" for k, v in shares.items()) + f"; spectrum {spectrum}")
        emit("rj_ps", rj, "{:.3f}")
        clock.lap("noise")

        # static phase error under mismatch, before and after the model's trim
        raw, trimmed, unresolved = model_spo.run(corner, model, path, lock, pool)
        emit("spo_unresolved", unresolved, "{:d}")
        if raw is not None:
            emit("spo_raw_ps", raw, "{:.3f}")
            emit("spo_trim_ps", trimmed, "{:.3f}")
        clock.lap("seeds")

    note(f"time by part at {corner.name} on a pool of {MODEL_JOBS}: {clock.table()}")
    if worst is None:
        raise BenchError("relock: the model did not relock in one case (see the notes)")
