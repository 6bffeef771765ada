# ----------------------------------------------------------------------
# test_logic_reset.py: logic outputs known and safe under reset (Icarus)
# ----------------------------------------------------------------------
import glob
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_reset_without_clock(tmp_path):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    assert sources, "no RTL under rtl/"
    tb = os.path.join(ROOT, "tests", "logic", "varclk_reset_tb.sv")
    image = str(tmp_path / "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources, tb], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "FAIL" not in log, log
    found = re.search(r"reset checks: errors = (\d+)", log)
    assert found, log
    assert int(found.group(1)) == 0, log
