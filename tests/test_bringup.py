# ----------------------------------------------------------------------
# test_bringup.py: CAL_TARGET and write checks of the bring-up code
# ----------------------------------------------------------------------
import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
STUB = os.path.join(ROOT, "tests", "cases", "bringup_stub_host.c")

# return codes of bringup.h
OK, ERR_ADDRESS, ERR_RANGE, ERR_LOCKED, ERR_REFUSED = 0, -1, -2, -3, -4

LOCKED = 0x0039
UNLOCKED = 0x0003


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    compiler = shutil.which("cc")
    assert compiler, "no C compiler on the PATH"
    binary = str(tmp_path_factory.mktemp("bringup") / "bringup_stub")
    subprocess.run([compiler, "-std=gnu11", "-Wall", "-Werror", "-I", MODEL, "-o", binary,
                    os.path.join(MODEL, "bringup.c"), STUB, "-lm"], check=True)
    return binary


def run(program, *arguments):
    done = subprocess.run([program] + [str(a) for a in arguments], capture_output=True, text=True,
                          check=True)
    return done.stdout.strip().splitlines()[-1].split()


@pytest.mark.parametrize("f_ref", [400e6, 450e6, 500e6, 550e6, 600e6])
def test_cal_target_for_25_mhz(program, f_ref):
    expected = math.floor(8192.0 * (1.0 - math.exp(-2.0 * math.pi * 25e6 / f_ref)) + 0.5)
    assert int(run(program, "target", f_ref)[0]) == expected


def test_cal_target_rounds_half_up_at_400_mhz(program):
    # 8192 (1 - exp(-pi/8)) is 2660.5002, so a truncation gives 2660
    assert run(program, "target", 400e6) == ["2661"]
    assert run(program, "target", 500e6) == ["2209"]


@pytest.mark.parametrize("address, value, status, expected", [
    (2, 8, UNLOCKED, ERR_RANGE),
    (3, 0, UNLOCKED, ERR_RANGE),
    (3, 64, UNLOCKED, ERR_RANGE),
    (4, 32, UNLOCKED, ERR_RANGE),
    (4, -33, UNLOCKED, ERR_RANGE),
    (9, 4, UNLOCKED, ERR_RANGE),
    (9, 65, UNLOCKED, ERR_RANGE),
    (8, 256, UNLOCKED, ERR_RANGE),
    (7, 0, UNLOCKED, ERR_RANGE),
    (5, 65536, UNLOCKED, ERR_RANGE),
    (0, 0x2001, UNLOCKED, ERR_RANGE),
    (1, 0, UNLOCKED, ERR_ADDRESS),
    (6, 0, UNLOCKED, ERR_ADDRESS),
    (10, 1, UNLOCKED, ERR_ADDRESS),
    (2, 3, LOCKED, ERR_LOCKED),
    (3, 20, LOCKED, ERR_LOCKED),
    (4, 1, LOCKED, ERR_LOCKED),
])
def test_a_bad_write_is_refused_and_never_reaches_the_bus(program, address, value, status,
                                                           expected):
    result, writes, _ = run(program, "write", address, value, status, 0, 0)
    assert (int(result), int(writes)) == (expected, 0)


@pytest.mark.parametrize("address, value, ctrl, register", [
    (2, 3, 0x0009, 3),
    (4, -5, 0x0021, 0xfffb),
    (9, 63, 0x0001, 63),
    (5, 65535, 0x0001, 65535),
])
def test_a_good_write_reaches_the_bus_once(program, address, value, ctrl, register):
    result, writes, read_back = run(program, "write", address, value, LOCKED, ctrl, 0)
    assert (int(result), int(writes), int(read_back)) == (OK, 1, register)


def test_a_write_the_hardware_refuses_reports_reg_err(program):
    result, writes, read_back = run(program, "write", 7, 40, UNLOCKED, 0, 1)
    assert (int(result), int(writes), int(read_back)) == (ERR_REFUSED, 1, 0)
