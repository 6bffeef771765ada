# ------------------------------------------------------------------
# bench_logic.py: the logic's testbench around the plant model
# ------------------------------------------------------------------
import glob
import os
import re
import shutil
import subprocess

import common

TOP = "varclk_logic_tb"
TESTBENCH = os.path.join(common.ROOT, "tests", "logic", "varclk_logic_tb.sv")
MODEL = os.path.join(common.ROOT, "model")
FILE_LIST = os.path.join(MODEL, "varclk_plant.f")
FIRMWARE = [os.path.join(MODEL, name) for name in ("bringup.c", "bringup_host.c")]


def model_files(path=FILE_LIST):
    """Sources and include folders of the plant model's file list, as absolute paths.
    Environment variables are expanded; relative paths are taken from the list's folder."""
    if not os.path.exists(path):
        raise common.BenchError(f"no plant model file list {path}")
    base = os.path.dirname(os.path.abspath(path))
    sources, includes = [], []
    for line in open(path).read().splitlines():
        item = os.path.expandvars(line.split("//")[0].strip())
        if not item:
            continue
        if item.startswith("-I") or item.startswith("+incdir+"):
            folder = item[2:] if item.startswith("-I") else item[len("+incdir+"):]
            includes.append(os.path.normpath(os.path.join(base, folder)))
        else:
            sources.append(os.path.normpath(os.path.join(base, item)))
    missing = [s for s in sources if not os.path.exists(s)]
    if not sources or missing:
        raise common.BenchError(f"plant model sources missing: {missing or 'none listed'}")
    return sources, includes


def parse_log(text):
    """(failures, scenarios, scenario lines) from the testbench's output. Raises BenchError when
    the run timed out or either count is missing or given twice."""
    if "TIMEOUT" in text:
        raise common.BenchError("the logic testbench reached its cycle limit")
    found = {}
    for name in ("failures", "scenarios"):
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise common.BenchError(f"the logic testbench printed {name} {len(values)} times")
        found[name] = int(values[0])
    lines = re.findall(r"^scenario (.+): (pass|FAIL)\s*$", text, re.M)
    if len(lines) != found["scenarios"]:
        raise common.BenchError(f"{found['scenarios']} scenarios counted, {len(lines)} reported")
    failed = sum(1 for _, verdict in lines if verdict == "FAIL")
    if failed and not found["failures"]:
        raise common.BenchError(f"{failed} scenarios failed with failures = 0")
    return found["failures"], found["scenarios"], lines


def build(folder):
    if shutil.which("verilator") is None:
        raise common.BenchError("verilator is not on the PATH")
    sources, includes = model_files()
    rtl = sorted(glob.glob(os.path.join(common.ROOT, "rtl", "*.sv")))
    if not rtl:
        raise common.BenchError("no RTL under rtl/")
    missing = [name for name in FIRMWARE if not os.path.exists(name)]
    if missing:
        raise common.BenchError(f"bring-up code missing: {missing}")
    objects = os.path.join(folder, "obj")
    command = (["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                "--timescale", "1fs/1fs", "--top-module", TOP, "-Mdir", objects,
                "-j", str(common.jobs())]
               + [f"-I{d}" for d in includes + [MODEL, os.path.dirname(TESTBENCH)]]
               + sources + rtl + [TESTBENCH]
               + FIRMWARE + ["-LDFLAGS", "-lm"])
    with open(os.path.join(folder, "build.log"), "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise common.BenchError(f"verilator failed (exit {done.returncode}): {folder}/build.log")
    return os.path.join(objects, "V" + TOP)


CORNERS = ("tt", "ss", "ff")
PARAMS = os.path.join(MODEL, "params")
MISSES = os.path.join(common.ROOT, "tests", "logic", "misses.txt")


def read_misses(path=MISSES):
    """Listed misses: 'corner: scenario' a line, '#' to the end of a line a comment. A line
    that names no known corner fails."""
    if not os.path.exists(path):
        raise common.BenchError(f"no list of misses {path}")
    misses = set()
    for number, line in enumerate(open(path).read().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        corner, _, name = text.partition(":")
        if corner.strip() not in CORNERS or not name.strip():
            raise common.BenchError(f"{path}:{number}: not 'corner: scenario': {line}")
        misses.add((corner.strip(), name.strip()))
    return misses


def failed_checks(text):
    """Failed checks a scenario, from the log's 'FAIL [scenario] ...' lines."""
    counts = {}
    for name in re.findall(r"^FAIL \[(.+?)\] ", text, re.M):
        counts[name] = counts.get(name, 0) + 1
    return counts


def judge(results, misses):
    """(failures, scenarios, listed misses that failed, listed misses that passed) over the
    corners. results: {corner: (failures, scenarios, [(name, verdict)], {name: failed checks})}.
    A listed scenario that fails is a miss and its failed checks are not counted; every other
    failure is."""
    failures = scenarios = 0
    missed, passed = [], []
    for corner in CORNERS:
        count, total, lines, checks = results[corner]
        scenarios += total
        for name, verdict in lines:
            if (corner, name) not in misses:
                continue
            if verdict == "FAIL":
                missed.append(f"{corner}: {name}")
                count -= checks.get(name, 0)
            else:
                passed.append(f"{corner}: {name}")
        failures += count
    return failures, scenarios, missed, passed


def run(corner):
    folder = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(common.ROOT, "build"),
                          "logic")
    os.makedirs(folder, exist_ok=True)
    binary = build(folder)
    misses = read_misses()

    # one run a corner, side by side
    runs = {}
    for name in CORNERS:
        params = os.path.join(PARAMS, f"{name}.txt")
        if not os.path.exists(params):
            raise common.BenchError(f"no model parameters {params}")
        os.makedirs(os.path.join(folder, name), exist_ok=True)
        runs[name] = subprocess.Popen([binary, f"+params={params}"], cwd=os.path.join(folder, name),
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    results = {}
    for name in CORNERS:
        text, _ = runs[name].communicate()
        with open(os.path.join(folder, name, "run.log"), "w") as log:
            log.write(text)
        if runs[name].returncode != 0:
            raise common.BenchError(f"the logic testbench crashed at {name} (exit "
                                    f"{runs[name].returncode}): {folder}/{name}/run.log")
        count, total, lines = parse_log(text)
        results[name] = (count, total, lines, failed_checks(text))
        for line in text.splitlines():
            if line.startswith("FAIL") or line.startswith("# ["):
                common.note(f"{name}: " + line.lstrip("# "))
        for scenario, verdict in lines:
            common.note(f"{name}: scenario {scenario}: {verdict}")

    failures, scenarios, missed, passed = judge(results, misses)
    for item in missed:
        common.note(f"listed miss (tests/logic/misses.txt): {item}")
    for item in passed:
        common.note(f"listed miss now passes, take it off tests/logic/misses.txt: {item}")
    common.emit("failures", failures)
    common.emit("scenarios", scenarios)
    common.emit("listed_misses", len(missed))
