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
    objects = os.path.join(folder, "obj")
    command = (["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                "--timescale", "1fs/1fs", "--top-module", TOP, "-Mdir", objects,
                "-j", str(common.jobs())]
               + [f"-I{d}" for d in includes + [MODEL]] + sources + rtl + [TESTBENCH])
    with open(os.path.join(folder, "build.log"), "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise common.BenchError(f"verilator failed (exit {done.returncode}): {folder}/build.log")
    return os.path.join(objects, "V" + TOP)


def run(corner):
    folder = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(common.ROOT, "build"),
                          "logic")
    os.makedirs(folder, exist_ok=True)
    binary = build(folder)
    done = subprocess.run([binary], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(text)
    if done.returncode != 0:
        raise common.BenchError(f"the logic testbench crashed (exit {done.returncode}): "
                                f"{folder}/run.log")
    failures, scenarios, lines = parse_log(text)
    for line in text.splitlines():
        if line.startswith("FAIL") or line.startswith("# ["):
            common.note(line.lstrip("# "))
    for name, verdict in lines:
        common.note(f"scenario {name}: {verdict}")
    common.emit("failures", failures)
    common.emit("scenarios", scenarios)
