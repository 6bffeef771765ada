#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop_steps.py: the loop's transistor run against its time step
# ----------------------------------------------------------------------
# usage: tools/loop_steps.py [--out DIR] [--doc FILE] CORNER_RUN...
# CORNER_RUN is a corner's folder of the loop bench (spec/loop/C of a signoff run), whose
# transistor run left cycles_s*/ with deck.sp, cycles.dat, cycles.json and seconds.txt.
import argparse
import contextlib
import datetime
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import types
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench_loop  # noqa: E402
import common  # noqa: E402
from common import BenchError  # noqa: E402

STEPS = (1.25e-12, 1.0e-12, 0.75e-12)
CORNERS = ("tt", "ss", "ff")
TIMEOUT = 3 * 3600
NGSPICE = ["ngspice", "-b", "deck.sp"]
KEYS = {"corner": str, "vdd": float, "edges": list, "k_step": int, "band": int, "gcode": int,
        "trim": int, "vc_start": float, "step": float}
TRAN = re.compile(r"(?im)^([ \t]*\.?tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)(.*)$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def folder_of(step):
    """s125, s100, s075: the step in units of 10 fs, as the bench names cycles_s125."""
    return f"s{round(step * 1e14):03d}"


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


# ----------------------------------------------------------------------
# the bench's run
# ----------------------------------------------------------------------

def read_info(path):
    """cycles.json of a transistor run, every key checked."""
    if not os.path.exists(path):
        raise BenchError(f"no {path}: the loop bench's transistor run did not describe itself")
    try:
        info = json.load(open(path))
    except (ValueError, UnicodeDecodeError) as e:
        raise BenchError(f"{path} is garbled: {e}")
    if not isinstance(info, dict):
        raise BenchError(f"{path} holds no object")
    for key, kind in KEYS.items():
        if key not in info:
            raise BenchError(f"{path} has no {key}")
        value = info[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = info[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise BenchError(f"{path}: {key} is not a {kind.__name__}")
    edges = info["edges"]
    if not edges or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                            for x in edges):
        raise BenchError(f"{path}: edges are not a list of finite times")
    info["edges"] = [float(x) for x in edges]
    if np.any(np.diff(info["edges"]) <= 0):
        raise BenchError(f"{path}: edges do not increase")
    if not bench_loop.LAST <= info["k_step"] < len(edges):
        raise BenchError(f"{path}: k_step {info['k_step']} outside {bench_loop.LAST} .. {len(edges) - 1}")
    for key in ("vdd", "vc_start", "step"):
        if not (math.isfinite(info[key]) and info[key] > 0):
            raise BenchError(f"{path}: {key} {info[key]} is not a positive number")
    return info


def bench_run(corner_run):
    """The transistor run that a loop bench left in its corner's folder: the one cycles_s*/ with a
    cycles.json (a run that stalled and was run again at the next step has none)."""
    found = sorted(d for d in os.listdir(corner_run) if re.fullmatch(r"cycles_s\d+", d)
                   and os.path.exists(os.path.join(corner_run, d, "cycles.json"))) \
        if os.path.isdir(corner_run) else []
    if len(found) != 1:
        raise BenchError(f"{corner_run}: {len(found) or 'no'} transistor runs with a cycles.json "
                         f"({', '.join(found) or 'none'}), one needed")
    folder = os.path.join(corner_run, found[0])
    info = read_info(os.path.join(folder, "cycles.json"))
    if not os.path.exists(os.path.join(folder, "deck.sp")):
        raise BenchError(f"{folder}: no deck.sp")
    deck = open(os.path.join(folder, "deck.sp")).read()
    if not math.isclose(tran_step(deck, folder), info["step"], rel_tol=1e-6):
        raise BenchError(f"{folder}: the deck's step is not cycles.json's {info['step']:.4g} s")
    for name in ("cycles.dat", "seconds.txt", ".spiceinit"):
        if not os.path.exists(os.path.join(folder, name)):
            raise BenchError(f"{folder}: no {name}")
    return types.SimpleNamespace(folder=folder, info=info, deck=deck)


def tran_step(deck, where):
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise BenchError(f"{where}: {len(lines)} tran lines in the deck, one needed")
    return spice_number(lines[0][1])


def tran_stop(deck, where):
    m = TRAN.search(deck)
    if not m:
        raise BenchError(f"{where}: no tran line in the deck")
    return spice_number(m.group(1).split()[2])


def with_step(deck, step, where):
    """The deck with only the transient's maximum step changed."""
    tran_step(deck, where)
    return TRAN.sub(lambda m: f"{m.group(1)}{step:.4g}{m.group(3)}", deck)


# ----------------------------------------------------------------------
# reruns
# ----------------------------------------------------------------------

def stall_time(log):
    m = re.search(r"(?i)timestep too small.*?time\s*=\s*([0-9.eE+-]+)", log, re.S)
    return float(m.group(1)) if m else None


def rerun(source, step, out):
    """The bench's deck at `step` in out/C/sNNN, one ngspice process in a core slot. Returns the
    run's record; its failure, if any, is in record.failure."""
    corner = source.info["corner"]
    d = os.path.join(out, corner, folder_of(step))
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    shutil.copy(os.path.join(source.folder, ".spiceinit"), d)
    deck = with_step(source.deck, step, source.folder)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck)
    record = types.SimpleNamespace(corner=corner, step=step, folder=d, notes=d, own=False,
                                   failure=None, started=None, cpu=None, wall=None)
    with common.core_slot():
        record.started = time.time()
        with open(os.path.join(d, "ngspice.log"), "w") as log:
            try:
                process = subprocess.Popen(NGSPICE, cwd=d, stdout=log, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL)
            except OSError as e:
                record.cpu, record.failure = 0.0, f"ngspice did not start: {e}"
                return record
            # reaped here with its own rusage, so that the runs side by side each get their CPU time
            timed_out = False
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if time.time() - record.started > TIMEOUT and not timed_out:
                    process.kill()
                    timed_out = True
                time.sleep(0.5)
            process.returncode = os.waitstatus_to_exitcode(status)
        record.wall = time.time() - record.started
        record.cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(d, "seconds.txt"), "w") as f:
        f.write(f"{record.cpu:.2f}\n")
    text = open(os.path.join(d, "ngspice.log"), errors="replace").read()
    bad = common.error_lines(text)
    stall = stall_time(text)
    if timed_out:
        record.failure = f"did not finish within {TIMEOUT} s"
    elif stall is not None:
        record.failure = f"stalled at {stall * 1e9:.2f} ns (timestep too small)"
    elif process.returncode != 0 or common.DONE not in text or bad:
        record.failure = f"ngspice failed (exit {process.returncode}): " + "; ".join(
            (bad or text.splitlines()[-2:] or ["no output"])[:2])
    return record


# ----------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------

def read_cycles(path):
    """cycles.dat as the bench reads it (read_waves fails on text that is no table of numbers)."""
    return bench_loop.read_waves(path, len(bench_loop.CYCLE_WAVES))


def judged_errors(corner, t, w, edges, k_step):
    """refr - fb over the LAST cycles before the step, as judge_cycles picks them."""
    wave = dict(zip(bench_loop.CYCLE_WAVES, w))
    half = corner.vdd / 2
    refr = common.crossings(t, wave["v(xdut.refr)"], half)
    fb = common.crossings(t, wave["v(xdut.fb)"], half)
    k = np.searchsorted(refr, edges)
    if np.any(k >= len(refr)):
        raise BenchError("refr has no edge for every REF edge")
    judged = refr[k][k_step - bench_loop.LAST:k_step]
    return bench_loop.phase_errors(judged, fb)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def judge(record, info, tstop):
    """The loop bench's own judge_cycles and transistor_tau on a run's cycles.dat; their notes go
    to judge.log beside it."""
    corner = types.SimpleNamespace(name=info["corner"], vdd=info["vdd"])
    path = os.path.join(record.folder, "cycles.dat")
    notes = io.StringIO()
    try:
        t, w = read_cycles(path)
        if t[-1] < tstop * 0.999:
            raise BenchError(f"{path} stops at {t[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f} ns")
        with contextlib.redirect_stdout(notes):
            held, count_ok, sign_ok, dj, power = bench_loop.judge_cycles(corner, t, w, info["edges"],
                                                                        info["k_step"])
            tau = bench_loop.transistor_tau(corner, t, w, info["edges"], info["k_step"])
        errors = judged_errors(corner, t, w, info["edges"], info["k_step"])
    except BenchError as e:
        record.failure = f"not judged: {e}"
        return record
    finally:
        os.makedirs(record.notes, exist_ok=True)
        with open(os.path.join(record.notes, "judge.log"), "w") as f:
            f.write(notes.getvalue())
    record.tau, record.dj, record.power = tau, dj, power
    record.held, record.count_ok, record.sign_ok = held, count_ok, sign_ok
    record.mean_error, record.worst_error = float(np.mean(errors)), worst(errors)
    return record


def own_run(source, out):
    """The bench's own transistor run as a record, its seconds from seconds.txt. Its judge.log goes
    to out/C/bench_sNNN, to leave the bench's folder as the bench left it."""
    try:
        seconds = float(open(os.path.join(source.folder, "seconds.txt")).read().split()[0])
    except (ValueError, IndexError):
        raise BenchError(f"{source.folder}/seconds.txt is garbled")
    return types.SimpleNamespace(
        corner=source.info["corner"], step=source.info["step"], folder=source.folder, own=True,
        notes=os.path.join(out, source.info["corner"], "bench_" + folder_of(source.info["step"])),
        failure=None, cpu=seconds, wall=None,
        started=os.path.getmtime(os.path.join(source.folder, "cycles.dat")) - seconds)


def spread_pct(values):
    """(largest / smallest - 1) in %, of positive values."""
    values = [float(v) for v in values]
    if len(values) < 2 or not all(math.isfinite(v) and v > 0 for v in values):
        raise BenchError(f"no spread of {values}")
    return 100.0 * (max(values) / min(values) - 1.0)


# ----------------------------------------------------------------------
# table
# ----------------------------------------------------------------------

def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def clock(seconds):
    return datetime.datetime.fromtimestamp(seconds).strftime("%H:%M on %Y-%m-%d")


def commit_of(path):
    """Short commit of the git tree holding path, with '+' when its tree has changes."""
    where = path if os.path.isdir(path) else os.path.dirname(path)
    try:
        head = subprocess.run(["git", "-C", where, "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", where, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "not in a git tree"
    return head + (" with uncommitted changes" if dirty else "")


def top_of(deck):
    m = re.search(r"(?m)^\.include\s+(\S*spice/mdll\.spice)\s*$", deck)
    return m.group(1) if m else None


def row(record):
    step = f"{record.step * 1e12:.2f}"
    run = f"bench's own ({os.path.basename(record.folder)})" if record.own else "rerun"
    seconds = f"{record.cpu:.0f}" + (" (wall in its slot)" if record.own else "")
    if record.failure:
        return f"| {step} | {record.corner} | {run} | – | – | – | – | – | {seconds} | {record.failure} |"
    misses = [text for ok, text in ((record.held, "REF to fb outside 10 ps"),
                                    (record.sign_ok, "correction of the wrong sign")) if not ok]
    return (f"| {step} | {record.corner} | {run} | {record.tau * 1e9:.3f} | {record.dj:.3f} | "
            f"{record.power:.4f} | {record.mean_error * 1e12:+.2f} / {record.worst_error * 1e12:+.2f} | "
            f"{'right' if record.count_ok else 'WRONG'} | {seconds} | {', '.join(misses) or 'none'} |")


def spreads(records):
    """Lines of the spread table: each corner's figures over the runs at 1.25 ps and finer."""
    lines = []
    for corner in sorted({r.corner for r in records}, key=corner_order):
        fine = [r for r in records if r.corner == corner and r.step <= STEPS[0] * 1.0001]
        good = [r for r in fine if not r.failure]
        if len(good) < len(STEPS) or len(fine) != len(good):
            lines.append(f"| {corner} | – | – | – | {len(good)} of {len(STEPS)} runs judged |")
            continue
        lines.append(f"| {corner} | {spread_pct([r.tau for r in good]):.2f} | "
                     f"{spread_pct([r.dj for r in good]):.2f} | {spread_pct([r.power for r in good]):.3f} | "
                     f"every run judged |")
    return lines


def document(sources, records, generated, commit, circuits=None):
    runs = sorted(records, key=lambda r: (-r.step, corner_order(r.corner)))
    reruns = [r for r in records if not r.own]
    first, last = (clock(min(r.started for r in reruns)), clock(max(r.started for r in reruns))) \
        if reruns else (None, None)
    when = ("It made no rerun" if not reruns else f"Its reruns started at {first}" if first == last
            else f"Its reruns started from {first} to {last}")
    out = ["<!-- ------------------------------------------------------------------",
           "     loop_steps.md: transistor run against its time step",
           "     ------------------------------------------------------------------ -->", "",
           "# Loop transistor run: time step", "",
           f"This file is generated by `make loop-steps` (tools/loop_steps.py) at {clock(generated)}, "
           f"from commit {commit}. {when}. Do not edit it by hand.", "",
           "The loop bench's transistor run is rerun with only the maximum time step of its transient "
           "changed, at 1.25, 1.0 and 0.75 ps. Each run is judged by the bench's own measurements "
           f"over the {bench_loop.LAST} reference cycles before the REF step (REF to fb, CLKOUT's "
           "count, DJ and power) and by the time constant of vc's relaxation after it. Where the "
           "bench's own run already used one of these steps, it stands as that row and is not run "
           "again.", "",
           "## 1. Runs of the loop bench", "",
           "The following table gives each corner's transistor run as the loop bench left it, with "
           "the codes it ran at.", "",
           "| corner | vdd (V) | band | G | trim | vc start (V) | step (ps) | bench run ended | circuits |",
           "|---|---|---|---|---|---|---|---|---|"]
    for s in sorted(sources, key=lambda s: corner_order(s.info["corner"])):
        i = s.info
        top = top_of(s.deck)
        origin = circuits or ("commit " + commit_of(top) if top else "top not found in the deck")
        out.append(f"| {i['corner']} | {i['vdd']:.4g} | {i['band']} | {i['gcode']} | {i['trim']} | "
                   f"{i['vc_start']:.4f} | {i['step'] * 1e12:.2f} | "
                   f"{clock(os.path.getmtime(os.path.join(s.folder, 'cycles.dat')))} | "
                   f"{origin} |")
    out += ["", "## 2. Figures against the step", "",
            "The following table gives every run. REF to fb is the mean and the largest of refr - fb "
            "over the judged cycles. CPU time is ngspice's own for a rerun, and for the bench's own run "
            "the wall time it spent in its core slot. A run that stalled, failed or could not be "
            "judged is listed with its reason.", "",
            "| step (ps) | corner | run | tau (ns) | DJ (ps) | power (mW) | REF to fb, mean / largest (ps) "
            "| count | CPU (s) | failures |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    out += [row(r) for r in runs]
    out += ["", "## 3. Spread over the steps", "",
            "The following table gives the spread (largest over smallest, less one) of each figure "
            "over the runs at 1.25 ps and finer, where all three were judged.", "",
            "| corner | tau (%) | DJ (%) | power (%) | runs |", "|---|---|---|---|---|"]
    out += spreads(records)
    return "\n".join(textwrap.fill(line, 100) if line and line[0].isalpha() else line
                     for line in out) + "\n"


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def plan(sources):
    """(source, step) of every rerun: each step of STEPS that the bench's own run did not use."""
    return [(s, step) for s in sources for step in STEPS
            if not math.isclose(step, s.info["step"], rel_tol=1e-6)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/loop_steps.py")
    parser.add_argument("runs", nargs="+", metavar="CORNER_RUN")
    parser.add_argument("--out", default=os.path.join("build", "loop_steps"))
    parser.add_argument("--doc", default=os.path.join("doc", "attempts", "loop_steps.md"))
    parser.add_argument("--circuits", help="where the runs' circuits come from, for copies of the "
                        "bench's folders (default: the commit of the tree holding the deck's top)")
    args = parser.parse_args(argv)
    commit = commit_of(ROOT)

    # the bench's runs, checked before anything runs
    try:
        sources = [bench_run(d) for d in args.runs]
        for s in sources:
            read_cycles(os.path.join(s.folder, "cycles.dat"))
        own = [own_run(s, args.out) for s in sources]
    except BenchError as e:
        sys.exit(f"loop_steps.py: {e}")
    corners = [s.info["corner"] for s in sources]
    if len(set(corners)) != len(corners):
        sys.exit(f"loop_steps.py: two runs of one corner among {corners}")

    # reruns side by side, each in a core slot
    jobs = plan(sources)
    for s, step in jobs:
        print(f"loop_steps: {s.info['corner']} at {step * 1e12:g} ps from {s.folder}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        records = list(pool.map(lambda job: rerun(job[0], job[1], args.out), jobs))

    for record in own + records:
        source = next(s for s in sources if s.info["corner"] == record.corner)
        if not record.failure:
            judge(record, source.info, tran_stop(source.deck, source.folder))
        print(f"loop_steps: {record.corner} at {record.step * 1e12:g} ps: "
              + (record.failure or f"tau {record.tau * 1e9:.3f} ns, DJ {record.dj:.3f} ps, "
                 f"power {record.power:.4f} mW, CPU {record.cpu:.0f} s"), flush=True)

    text = document(sources, own + records, time.time(), commit, args.circuits)
    os.makedirs(os.path.dirname(os.path.abspath(args.doc)), exist_ok=True)
    with open(args.doc, "w") as f:
        f.write(text)
    failed = [r for r in own + records if r.failure]
    if failed:
        sys.exit(f"loop_steps.py: {len(failed)} of {len(own + records)} runs failed or were not judged "
                 f"(listed in {args.doc})")


if __name__ == "__main__":
    main()
