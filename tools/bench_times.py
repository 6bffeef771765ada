#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_times.py: README bench-time table from a sign-off run
# ----------------------------------------------------------------------
# usage: tools/bench_times.py build/signoff/varclk "RUN NAME" > times.md
# Reads the "bench time:" note that benches/measure.py writes at the end of every command bench.
import glob
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^# bench time: (\w+) at ([\w ]+), (\d+) s wall, (\d+) core-seconds$")


def read_times(run_dir):
    """{bench: {corner: (wall s, core s)}} from every command.log below run_dir/spec."""
    times = {}
    for path in glob.glob(os.path.join(run_dir, "spec", "*", "*", "command.log")):
        with open(path) as f:
            for line in f:
                m = LINE.match(line.rstrip("\n"))
                if m:
                    bench, corner = m.group(1), m.group(2)
                    times.setdefault(bench, {})[corner] = (int(m.group(3)), int(m.group(4)))
    return times


def cell(entry):
    if entry is None:
        return "no time"
    wall, core = entry
    return f"{wall / 60:.1f} / {core / 60:.1f}"


def table(times, run_name):
    if not times:
        raise SystemExit("bench_times: no 'bench time:' note in the run's logs")
    rows = [f"Wall and core minutes of each bench a corner (wall / core) in the {run_name}, "
            "from the notes that each command bench writes at its end.", "",
            "| bench | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    order = sorted(times, key=lambda b: -max(w for w, _ in times[b].values()))
    for bench in order:
        by = times[bench]
        rows.append(f"| `{bench}` | " + " | ".join(cell(by.get(c)) if c in by else "" for c in CORNERS)
                    + " |")
    core = sum(c for by in times.values() for _, c in by.values())
    rows += ["", f"The benches listed used {core / 60:.0f} core-minutes in all."]
    return "\n".join(rows)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tools/bench_times.py RUN_DIR 'RUN NAME'")
    print(table(read_times(sys.argv[1]), sys.argv[2]))


if __name__ == "__main__":
    main()
