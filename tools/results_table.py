#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results_table.py: README results table from a sign-off report
# ----------------------------------------------------------------------
# usage: tools/results_table.py build/signoff/varclk/report.json "RUN NAME" > table.md
# The output goes between the RESULTS markers of README.md.
import json
import re
import sys


def state_of(item):
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "pending: " + item["pending"]
    return item["status"]


def result_of(text):
    if "no [[bench]]" in text:
        return "not measured: its bench is not built yet"
    if "gave no value" in text:
        return "not measured: the bench does not print it yet"
    return text


def stretch_rows(notes):
    # signoff reports stretch rows as notes only: "stretch row NAME: TEXT" or "..., not measured: ..."
    rows = []
    for line in notes:
        m = re.match(r"stretch row (\w+)[,:]\s*(.*)", line)
        if m:
            rows.append((m.group(1), m.group(2)))
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tools/results_table.py REPORT.json 'RUN NAME'")
    report, run = sys.argv[1], sys.argv[2]
    r = json.load(open(report))
    spec = r["checks"]["spec"]

    print(f"From {run}: verdict `{r['verdict']}`. Each figure is the worst over the corners the row")
    print("binds (tt, ss, ff unless the row names fewer). Pending rows are on `signoff/pending`, with")
    print("their reasons as written there. Stretch rows are printed and gate nothing.")
    print()
    print("| row | result | state |")
    print("|---|---|---|")
    for item in spec["items"]:
        if item["name"].startswith("pending/"):
            continue
        print(f"| `{item['name']}` | {result_of(item['text'])} | {state_of(item)} |")
    for name, text in stretch_rows(spec.get("notes", [])):
        print(f"| `{name}` (stretch) | {result_of(text)} | stretch |")
    goals = r["checks"].get("goals", {}).get("items", [])
    for item in goals:
        print(f"| goal `{item['name']}` | {result_of(item['text'])} | {state_of(item)} |")


if __name__ == "__main__":
    main()
