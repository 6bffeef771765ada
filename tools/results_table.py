#!/usr/bin/env python3
"""Write the README's table of results from a sign-off run's report.json.

usage: tools/results_table.py build/signoff/varclk/report.json "RUN NAME" > table.md

One row per [[spec]] row of the run: its limit, the worst figure over the corners as signoff
printed it, and its state (met, pending, or not built yet). The caller names the run in the
table's caption; README.md holds the output between the RESULTS markers.
"""
import json
import sys


def main():
    report, run = sys.argv[1], sys.argv[2]
    r = json.load(open(report))
    rows = r["checks"]["spec"]["items"]
    print(f"From {run}: verdict `{r['verdict']}`. Each figure is the worst over the corners the row")
    print("binds (tt, ss, ff unless the row names fewer); `pending` rows are on `signoff/pending`.")
    print()
    print("| row | result | state |")
    print("|---|---|---|")
    for it in rows:
        text = it["text"].split(";")[0]
        if it["status"] == "pass":
            state = "met"
        elif "pending" in it:
            state = "pending: " + it["pending"].split(":")[0]
        else:
            state = it["status"]
        if "no [[bench]]" in text or "gave no value" in text:
            text = "not measured: " + ("its bench is not built yet" if "no [[bench]]" in text
                                       else "the bench does not print it yet")
        print(f"| `{it['name']}` | {text} | {state} |")


if __name__ == "__main__":
    main()
