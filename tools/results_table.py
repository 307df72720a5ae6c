#!/usr/bin/env python3
"""Prints the README's table of results from a signoff run's spec/table.md and the locked limits:
one line a row with its worst figure, the limit, the margin, where the worst lies and its status.
`python3 tools/results_table.py build/signoff/nutick "run name"`. Rows the run did not reach are
printed as not measured. With --corners it prints instead the datasheet's table of each row's
figure at each corner, from the run's spec/values.csv (a row that a corner does not run shows -)."""

import csv
import re
import sys
import tomllib
from pathlib import Path


def corner_table(folder, limits):
    corners = [c["name"] for c in limits["corner"]]
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as f:
        for rec in csv.DictReader(f):
            values[(rec["row"], rec["where"].split(",")[0])] = float(rec["value"])
    print("| row | unit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for row in limits["spec"]:
        figures = [values.get((row["name"], c)) for c in corners]
        if any(v is not None for v in figures):
            print(f"| {row['name']} | {row.get('unit', '')} | "
                  + " | ".join("-" if v is None else f"{v:.4g}" for v in figures) + " |")


def main():
    folder, run = Path(sys.argv[1]), sys.argv[2]
    limits = tomllib.loads(Path("signoff/nutick.limits.toml").read_text())
    if "--corners" in sys.argv[3:]:
        corner_table(folder, limits)
        return
    table = {}
    for line in (folder / "spec" / "table.md").read_text().split("\n")[2:]:
        # cells split at unescaped bars; a row's text may hold an escaped one (\|)
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            table[cells[0]] = cells
    print(f"From `{run}`. The replica column is simulated from its extraction (capacitance), every other "
          "block from its schematic; signoff calls a row met on the schematic while any block it "
          "simulates is not drawn.")
    print()
    print("| row | worst | limit | margin | at | status |")
    print("|---|---|---|---|---|---|")
    for row in limits["spec"]:
        name, unit = row["name"], row.get("unit", "")
        bound = " ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row)
        name += " (stretch)" * bool(row.get("stretch"))
        cells = table.get(row["about"])
        try:
            value = float(cells[2])
        except (TypeError, ValueError):
            print(f"| {name} | not measured | {bound} {unit} | - | - | {cells[7] if cells else 'not run'} |")
            continue
        margins = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
        print(f"| {name} | {value:.4g} {unit} | {bound} {unit} | {min(margins):+.4g} | {cells[4]} | {cells[7]} |")


if __name__ == "__main__":
    main()
