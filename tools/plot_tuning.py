#!/usr/bin/env python3
"""Plot the line's tuning curves: f against vc for the 8 bands, from the tuning bench's table.

usage: tools/plot_tuning.py [TABLE.csv] [OUT.png]
  TABLE defaults to the tt run of `signoff sim signoff/varclk.toml tuning --corner tt`
  (build/signoff/varclk.sim.tuning/spec/tuning/tt/tuning_table.csv), OUT to doc/plots/tuning_tt.png.
Needs matplotlib (tools/requirements-plots.txt).
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "build/signoff/varclk.sim.tuning/spec/tuning/tt/tuning_table.csv")
OUT = os.path.join(ROOT, "doc/plots/tuning_tt.png")


def read(path):
    head = open(path).readline().lstrip("# ").strip()
    rows = [r for r in csv.DictReader(l for l in open(path) if not l.startswith("#"))]
    bands = {}
    for r in rows:
        bands.setdefault(int(r["band"]), []).append((float(r["vc_v"]), float(r["f_ghz"])))
    return head, {b: sorted(v) for b, v in sorted(bands.items())}


def main():
    table = sys.argv[1] if len(sys.argv) > 1 else TABLE
    out = sys.argv[2] if len(sys.argv) > 2 else OUT
    if not os.path.exists(table):
        sys.exit(f"plot_tuning: no table {table}: run the tuning bench first")
    head, bands = read(table)
    if len(bands) != 8:
        sys.exit(f"plot_tuning: {len(bands)} bands in {table}, 8 expected")
    fig, ax = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for b, pts in bands.items():
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", lw=1, label=f"band {b}")
    ax.axvspan(0.125, 0.325, color="0.92", zorder=0, label="central 80 %")
    ax.axhspan(3.2, 4.8, color="#dde8f5", zorder=0, label="3.2 to 4.8 GHz")
    ax.set_xlabel("vc (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(head, fontsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="upper left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
