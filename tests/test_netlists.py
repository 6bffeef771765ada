# ----------------------------------------------------------------------
# test_netlists.py: committed netlists match their schematics
# ----------------------------------------------------------------------
import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["pfd", "cp", "lf", "vi", "rbias", "line", "div8", "obuf"]
SCHEMATICS = sorted(glob.glob(os.path.join(ROOT, "xschem", "*.sch")))


@pytest.mark.parametrize("sch", SCHEMATICS, ids=[os.path.basename(p) for p in SCHEMATICS])
def test_netlist_reproduced(sch, tmp_path):
    name = os.path.splitext(os.path.basename(sch))[0]
    out = tmp_path / (name + ".spice")
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "netlist.py"), sch, str(out)],
                   check=True, cwd=ROOT)
    committed = os.path.join(ROOT, "netlist", name + ".spice")
    assert os.path.exists(committed), f"netlist/{name}.spice is not committed"
    assert out.read_text() == open(committed).read(), f"netlist/{name}.spice is stale: run make netlists"


def test_every_netlist_has_a_schematic():
    for path in glob.glob(os.path.join(ROOT, "netlist", "*.spice")):
        name = os.path.splitext(os.path.basename(path))[0]
        assert os.path.exists(os.path.join(ROOT, "xschem", name + ".sch")), path


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_devices_have_reasons(leaf):
    """Every transistor line of a leaf carries the reason for its size after ';'."""
    path = os.path.join(ROOT, "netlist", leaf + ".spice")
    if not os.path.exists(path):
        pytest.fail(f"leaf {leaf} has no netlist yet")
    for line in open(path):
        if line[:1] in "Nn" and "mos_lvt" in line:
            code, _, why = line.partition(";")
            assert why.strip() and "@why" not in why, f"{leaf}: no reason on: {line.strip()}"
