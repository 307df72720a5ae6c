#!/usr/bin/env python3
"""Plots the transistor-level bitline split against the replica code from a signoff run's
split_sweep figures (spec/split_sweep/CORNER/post.log) into docs/split_sweep.png, for the datasheet:
`python3 tools/plot_split_sweep.py build/signoff/nutick`. Fails if a corner's figures are missing."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figures(path):
    text = path.read_text()
    values = {int(code): float(mv) for code, mv in re.findall(r"(?m)^split_code(\d+)_mv = (\S+)$", text)}
    if sorted(values) != list(range(16)):
        raise SystemExit(f"{path}: expected split_code0_mv .. split_code15_mv")
    return [values[code] for code in range(16)]


def main():
    folder = Path(sys.argv[1]) / "spec" / "split_sweep"
    corners = sorted(p.parent.name for p in folder.glob("*/post.log"))
    if not corners:
        raise SystemExit(f"{folder}: no split_sweep runs")
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in corners:
        ax.plot(range(16), figures(folder / corner / "post.log"), marker="o", ms=3, label=corner)
    ax.set_xlabel("replica code")
    ax.set_ylabel("split at SAE, worst column (mV)")
    ax.set_title("Bitline split against code (whole core, extracted replica column)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("docs/split_sweep.png")


if __name__ == "__main__":
    main()
