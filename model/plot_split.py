#!/usr/bin/env python3
"""Datasheet figure: bitline split against replica code at each corner, from the split model, with
the whole macro's transistor splits (least column of the worse row read) at codes 0, 8 and 15.

    python3 model/plot_split.py RUN/model_fit.json ... [-o docs/split_vs_code.png]

Each model_fit.json is what model/model_fit.py wrote in one corner's run folder (`make split-plot`
runs the model_fit bench at the five corners and then this script). Lines: the model (16 codes);
markers: the whole macro's transistors. Fails on a missing file or a corner given twice.
"""

import argparse
import json
import sys
from pathlib import Path

CORNER_ORDER = ("ss_cold", "fs_cold", "tt", "sf_hot", "ff_hot")


def load(paths):
    runs = {}
    for p in paths:
        d = json.loads(Path(p).read_text())
        corner = d["corner"]
        if corner in runs:
            raise SystemExit(f"plot_split: corner {corner} given twice")
        if len(d["model_mv"]) != 16 or sorted(d["tran_mv"]) != ["0", "15", "8"]:
            raise SystemExit(f"plot_split: {p} lacks codes")
        runs[corner] = d
    return runs


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("runs", nargs="+")
    ap.add_argument("-o", "--out", default="docs/split_vs_code.png")
    a = ap.parse_args(argv)
    runs = load(a.runs)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    order = [c for c in CORNER_ORDER if c in runs] + sorted(set(runs) - set(CORNER_ORDER))
    for k, corner in enumerate(order):
        d = runs[corner]
        color = f"C{k}"
        label = f"{corner} ({d['vdd']:g} V, {d['temp']:g} C)"
        ax.plot(range(16), d["model_mv"], "-", color=color, lw=1.3, label=label)
        codes = [int(c) for c in d["tran_mv"]]
        ax.plot(codes, [d["tran_mv"][str(c)] for c in codes], "o", color=color, ms=5, mfc="none")
    ax.axhline(100, color="0.5", lw=0.8, ls="--")
    ax.text(15, 104, "100 mV", ha="right", va="bottom", fontsize=7, color="0.4")
    ax.set_xlabel("replica code")
    ax.set_ylabel("bitline split at SAE (mV)")
    ax.set_xlim(-0.3, 15.3)
    ax.set_ylim(bottom=0)
    ax.set_xticks(range(0, 16, 1))
    ax.grid(True, lw=0.3)
    ax.set_title("Split against code: model (lines), transistors (circles, whole macro);\n"
                 "model_fit bench at each corner, extracted replica column", fontsize=8)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out, dpi=100)
    size = Path(a.out).stat().st_size
    print(f"{a.out}: {len(runs)} corners, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
