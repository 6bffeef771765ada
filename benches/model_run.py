# ------------------------------------------------------------------
# model_run.py: measurements of the model around the RTL
# ------------------------------------------------------------------
import os
import re
import subprocess

import numpy as np

import bench_logic
import common
from common import BenchError

TIMEOUT = 900           # s of one measurement; a bring-up takes a few seconds


class Model:
    """The logic's testbench built once in `folder`, run in its measurement mode."""

    def __init__(self, folder):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        self.binary = bench_logic.build(folder)

    def run(self, tag, params, measurement, **args):
        """One measurement with the parameter file `params`; returns ({key: text}, folder).
        A crash, a fatal stop, a failed assertion or a missing 'measure done' fails."""
        d = os.path.join(self.folder, tag)
        os.makedirs(d, exist_ok=True)
        command = [self.binary, f"+params={params}", f"+measure={measurement}"]
        command += [f"+{k}={v}" for k, v in args.items()]
        try:
            with common.core_slot():
                done = subprocess.run(command, cwd=d, capture_output=True, text=True,
                                      timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"model {tag}: no result within {TIMEOUT} s")
        text = done.stdout + done.stderr
        with open(os.path.join(d, "run.log"), "w") as log:
            log.write(" ".join(command) + "\n" + text)
        if done.returncode != 0 or "measure done" not in text:
            raise BenchError(f"model {tag}: the run stopped (exit {done.returncode}): {d}/run.log")
        values = parse(text)
        if values.get("assertions") != "0":
            raise BenchError(f"model {tag}: {values.get('assertions')} plant assertions failed: "
                             f"{d}/run.log")
        return values, d


def parse(text):
    """'measure KEY = VALUE' lines; a key given twice fails."""
    values = {}
    for key, value in re.findall(r"^measure (\w+) = (\S+)\s*$", text, re.M):
        if key in values:
            raise BenchError(f"model: {key} printed twice")
        values[key] = value
    return values


def number(values, key, kind=float):
    if key not in values:
        raise BenchError(f"model: no {key} in the run's output")
    try:
        return kind(values[key])
    except ValueError:
        raise BenchError(f"model: {key} = {values[key]} is not a number")


def read_samples(path):
    """(k, t, vc) arrays from the 'sample k t vc' lines of a step response."""
    if not os.path.exists(path):
        raise BenchError(f"model: no step response {path}")
    rows = []
    for line in open(path).read().splitlines():
        parts = line.split()
        if len(parts) != 4 or parts[0] != "sample":
            raise BenchError(f"model: {path}: garbled line {line!r}")
        rows.append((int(parts[1]), float(parts[2]), float(parts[3])))
    if len(rows) < 10:
        raise BenchError(f"model: {path}: {len(rows)} samples")
    a = np.array(rows)
    return a[:, 0].astype(int), a[:, 1], a[:, 2]


# ------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------

def read_values(path):
    """{NAME: value} of a parameter file ('NAME value' a line, '#' comments)."""
    if not os.path.exists(path):
        raise BenchError(f"no model parameters {path}")
    values = {}
    for line in open(path).read().splitlines():
        text = line.split("#")[0].split()
        if not text:
            continue
        if len(text) != 2 or text[0] in values:
            raise BenchError(f"{path}: garbled or repeated entry {line!r}")
        try:
            values[text[0]] = float(text[1])
        except ValueError:
            raise BenchError(f"{path}: {text[0]} = {text[1]} is not a number")
    return values


def write_overridden(base, overrides, path, why):
    """A copy of the parameter file `base` with the entries of `overrides` replaced; every
    replaced line says `why`. A name that the base file lacks fails."""
    if not os.path.exists(base):
        raise BenchError(f"no model parameters {base}")
    left = dict(overrides)
    out = []
    for line in open(base).read().splitlines():
        text = line.split("#")[0].split()
        if text and text[0] in left:
            line = f"{text[0]:<22} {left.pop(text[0]):.6g}   # {why}"
        out.append(line)
    if left:
        raise BenchError(f"{base}: no entries {sorted(left)}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path
