#!/usr/bin/env python3
# ----------------------------------------------------------------------
# measure.py: entry point of every command bench
# ----------------------------------------------------------------------
# usage: python3 benches/measure.py BENCH (runs bench_BENCH.run; a BenchError exits non-zero)
import importlib
import os
import sys
import time
import traceback

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402


def main():
    if len(sys.argv) != 2:
        common.fail("usage: benches/measure.py BENCH")
    name = sys.argv[1]
    try:
        mod = importlib.import_module("bench_" + name)
    except ModuleNotFoundError as e:
        common.fail(f"no bench {name}: {e}")
    started, cpu = time.time(), os.times()
    try:
        mod.run(common.Corner())
    except common.BenchError as e:
        common.fail(str(e))
    except Exception:
        traceback.print_exc()
        common.fail(f"bench {name} crashed")

    # wall and core time, ngspice's and Verilator's children included
    done = os.times()
    core = sum(getattr(done, k) - getattr(cpu, k)
               for k in ("user", "system", "children_user", "children_system"))
    common.note(f"bench time: {name} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, "
                f"{time.time() - started:.0f} s wall, {core:.0f} core-seconds")


if __name__ == "__main__":
    main()
