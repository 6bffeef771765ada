# ----------------------------------------------------------------------
# test_loop_steps.py: the transistor run's step table
# ----------------------------------------------------------------------
import json
import os
import sys

import numpy as np
import pytest

import bench_loop
import common
import relaxation
from common import BenchError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import loop_steps  # noqa: E402

T = bench_loop.T_REF
VDD = 0.7
K_STEP = 30
TAU = 6e-9
CURRENT = -0.01            # 7 mW at 0.7 V
DJ = 2e-12                 # every 8th CLKOUT edge early by this much
# DJ of those edges over the judged cycles: the best-fit line of one early edge in eight leaves a
# little more than the 2 ps
EDGES = np.arange(bench_loop.LAST * bench_loop.N)
DJ_PP = bench_loop.dj_pp(EDGES * T / 8 - np.where(EDGES % 8 == 0, DJ, 0.0)) * 1e12
ERRORS = [0.5e-12] * 19 + [-1.5e-12]      # refr - fb over the judged cycles: mean +0.4, largest -1.5
RAMP = 20e-12


def square(t, rises, falls):
    ramp = lambda x: np.clip((t[:, None] - np.asarray(x)[None, :] + RAMP / 2) / RAMP, 0, 1).sum(axis=1)
    return VDD * np.clip(ramp(rises) - ramp(falls), 0, 1)


def waves(edges):
    """cycles.dat columns of a loop with a known answer: REF's edges, refr 30 ps later, fb at
    ERRORS before refr and then STEP decaying with TAU after the step, CLKOUT at 8 a cycle, vc
    relaxing with TAU, a constant supply current."""
    edges = np.asarray(edges)
    n = len(edges)
    t = np.arange(0.0, edges[0] + (n - 0.5) * T + 1e-15, 2e-12)
    refr = edges + 30e-12
    error = np.zeros(n)
    error[K_STEP - bench_loop.LAST:K_STEP] = ERRORS
    k = np.arange(n)
    after = k >= K_STEP
    error[after] = bench_loop.STEP * np.exp(-(k[after] - K_STEP) * T / TAU)
    fb = refr - error
    m = np.arange(int(t[-1] / (T / 8)))
    clk = edges[0] + 0.13e-9 + m * T / 8 - np.where(m % 8 == 0, DJ, 0.0)
    clk = clk[clk < t[-1] - T / 16]
    t_step = edges[K_STEP]
    vc = 0.2 - 0.003 * np.where(t > t_step, 1 - np.exp(-(t - t_step) / TAU), 0.0)
    columns = [square(t, edges, edges + T / 2), square(t, refr, refr + T / 2), square(t, fb, fb + T / 2),
               square(t, clk, clk + T / 16), vc, np.full_like(t, CURRENT), vc]
    return np.column_stack([t] + columns)


def deck(step, tstop):
    return "\n".join(["* varclk bench run cycles_s125 at tt",
                      ".include /nowhere/header.spice",
                      "Vdd vdd 0 PWL(0 0 0.2n {vdd})",
                      ".control", "set noaskquit", "set wr_singlescale",
                      f"tran 1p {round(tstop * 1e12)}p 0 {step:.4g} uic",
                      "wrdata cycles.dat v(ref)", f"echo {common.DONE}", ".endc", ".end", ""])


def make_run(root, corner="tt", step=1.25e-12, info_change=None):
    """A corner folder of the loop bench with its transistor run at `step`."""
    n = K_STEP + relaxation.FIRST + relaxation.CYCLES
    edges = [0.5e-9 + i * T + (bench_loop.STEP if i >= K_STEP else 0.0) for i in range(n)]
    tstop = round((0.5e-9 + (n - 0.5) * T) * 1e12) * 1e-12
    d = root / corner / f"cycles_s{round(step * 1e14):03d}"
    d.mkdir(parents=True)
    info = dict(corner=corner, vdd=VDD, edges=edges, k_step=K_STEP, band=3, gcode=28, trim=-5,
                vc_start=0.19, step=step)
    info.update(info_change or {})
    (d / "cycles.json").write_text(json.dumps(info))
    (d / "deck.sp").write_text(deck(step, tstop))
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "seconds.txt").write_text("1500.00\n")
    np.savetxt(d / "cycles.dat", waves(edges), fmt="%.9e")
    return root / corner


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(common, "CORES", 2)


# known answer

def test_bench_run_is_judged_by_the_benchs_own_measures(tmp_path):
    source = loop_steps.bench_run(str(make_run(tmp_path)))
    record = loop_steps.own_run(source, str(tmp_path / "out"))
    loop_steps.judge(record, source.info, loop_steps.tran_stop(source.deck, "deck"))
    assert record.failure is None
    assert record.tau == pytest.approx(TAU, rel=1e-3)
    assert record.dj == pytest.approx(DJ_PP, rel=1e-6) and 2.0 < DJ_PP < 2.1
    assert record.power == pytest.approx(-VDD * CURRENT * 1e3, rel=1e-6)
    assert record.mean_error == pytest.approx(0.4e-12, abs=1e-15)
    assert record.worst_error == pytest.approx(-1.5e-12, abs=1e-15)
    assert (record.held, record.count_ok, record.sign_ok) == (1, 1, 1)
    assert record.cpu == 1500.0
    assert (tmp_path / "out" / "tt" / "bench_s125" / "judge.log").exists()


def test_worst_keeps_the_sign_in_either_order():
    assert loop_steps.worst([2e-12, -3e-12]) == -3e-12
    assert loop_steps.worst([-3e-12, 2e-12]) == -3e-12
    assert loop_steps.worst([-2e-12, 3e-12]) == 3e-12
    assert loop_steps.worst([3e-12, -2e-12]) == 3e-12


def test_spread_in_either_order():
    assert loop_steps.spread_pct([5.0, 6.0]) == pytest.approx(20.0)
    assert loop_steps.spread_pct([6.0, 5.0]) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        loop_steps.spread_pct([6.0])


# the rerun's deck

def test_rerun_deck_changes_the_max_step_alone():
    text = deck(1.25e-12, 85.5e-9)
    new = loop_steps.with_step(text, 0.75e-12, "deck")
    changed = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert changed == [("tran 1p 85500p 0 1.25e-12 uic", "tran 1p 85500p 0 7.5e-13 uic")]
    assert loop_steps.tran_step(new, "deck") == pytest.approx(0.75e-12)
    assert loop_steps.tran_stop(new, "deck") == pytest.approx(85.5e-9)
    with pytest.raises(BenchError):
        loop_steps.with_step(text + "tran 1p 10n 0 1p\n", 1e-12, "deck")


def test_reruns_leave_out_the_benchs_own_step():
    at = lambda step: type("S", (), {"info": {"step": step}})()
    assert [s for _, s in loop_steps.plan([at(1.25e-12)])] == [1.0e-12, 0.75e-12]
    assert [s for _, s in loop_steps.plan([at(1.5e-12)])] == list(loop_steps.STEPS)
    assert loop_steps.folder_of(0.75e-12) == "s075" and loop_steps.folder_of(1.25e-12) == "s125"


# the whole tool, with ngspice replaced by a script

def test_table_keeps_a_stalled_run_as_a_row(tmp_path, slots, monkeypatch):
    run = make_run(tmp_path / "runs")
    data = run / "cycles_s125" / "cycles.dat"
    monkeypatch.setattr(loop_steps, "NGSPICE", ["sh", "-c",
        "if grep -q 7.5e-13 deck.sp; then echo 'doAnalyses: TRAN:  Timestep too small; time = 5.5e-08, "
        f"timestep = 1e-22'; else cp {data} . && echo {common.DONE}; fi"])
    doc = tmp_path / "loop_steps.md"
    with pytest.raises(SystemExit) as e:
        loop_steps.main([str(run), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    assert "1 of 3 runs" in str(e.value)
    text = doc.read_text()
    assert "generated by `make loop-steps`" in text
    assert "| 1.25 | tt | bench's own (cycles_s125) | 6.000 | 2.062 | 7.0000 | +0.40 / -1.50 | right | " \
           "1500 (wall in its slot) | none |" in text
    assert "| 1.00 | tt | rerun | 6.000 | 2.062 | 7.0000 | +0.40 / -1.50 | right |" in text
    assert "| 0.75 | tt | rerun | – | – | – | – | – |" in text and "stalled at 55.00 ns" in text
    assert "| tt | – | – | – | 2 of 3 runs judged |" in text
    assert (tmp_path / "out" / "tt" / "s100" / "deck.sp").exists()


def test_every_run_judged_gives_the_spread(tmp_path, slots, monkeypatch):
    run = make_run(tmp_path / "runs")
    data = run / "cycles_s125" / "cycles.dat"
    monkeypatch.setattr(loop_steps, "NGSPICE", ["sh", "-c", f"cp {data} . && echo {common.DONE}"])
    doc = tmp_path / "loop_steps.md"
    loop_steps.main([str(run), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    assert "| tt | 0.00 | 0.00 | 0.000 | every run judged |" in doc.read_text()


def test_a_rerun_without_its_end_is_a_failed_row(tmp_path, slots, monkeypatch):
    run = make_run(tmp_path / "runs")
    monkeypatch.setattr(loop_steps, "NGSPICE", ["sh", "-c", "echo 'tran done'"])
    doc = tmp_path / "loop_steps.md"
    with pytest.raises(SystemExit):
        loop_steps.main([str(run), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    assert doc.read_text().count("ngspice failed (exit 0)") == 2


# missing and garbled inputs

@pytest.mark.parametrize("spoil", [
    lambda d: (d / "cycles.json").unlink(),
    lambda d: (d / "cycles.json").write_text("{\"corner\": \"tt\", "),
    lambda d: (d / "cycles.json").write_text(json.dumps({"corner": "tt"})),
    lambda d: (d / "cycles.dat").unlink(),
    lambda d: (d / "cycles.dat").write_text("0 0.7\n1e-9 0.7\n"),
    lambda d: (d / "cycles.dat").write_text("time vdd\nnot a number\n"),
    lambda d: (d / "deck.sp").write_text("* no transient\n.end\n"),
])
def test_missing_or_garbled_bench_run_fails(tmp_path, slots, monkeypatch, spoil):
    run = make_run(tmp_path / "runs")
    spoil(run / "cycles_s125")
    monkeypatch.setattr(loop_steps, "NGSPICE", ["false"])
    with pytest.raises(SystemExit) as e:
        loop_steps.main([str(run), "--out", str(tmp_path / "out"), "--doc", str(tmp_path / "doc.md")])
    assert str(e.value).startswith("loop_steps.py: ")
    assert not (tmp_path / "doc.md").exists() and not (tmp_path / "out").exists()


@pytest.mark.parametrize("change", [
    {"k_step": 5}, {"k_step": 400}, {"edges": [1e-9, 0.5e-9]}, {"vdd": "0.7"}, {"step": 1e-12},
    {"trim": 1.5}, {"edges": []},
])
def test_cycles_json_with_a_wrong_entry_fails(tmp_path, change):
    run = make_run(tmp_path, info_change=change)
    with pytest.raises(BenchError):
        loop_steps.bench_run(str(run))


def test_a_corner_without_a_transistor_run_fails(tmp_path):
    (tmp_path / "tt" / "cycles_s150").mkdir(parents=True)
    with pytest.raises(BenchError):
        loop_steps.bench_run(str(tmp_path / "tt"))
    with pytest.raises(BenchError):
        loop_steps.bench_run(str(tmp_path / "ss"))
