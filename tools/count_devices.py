#!/usr/bin/env python3
"""Counts the transistors of a subcircuit, its hierarchy expanded, from the project's cells and the
kit's standard-cell netlists: `python3 tools/count_devices.py nutick_core`. A transistor line with
m = N (N devices in parallel, as the replica's load units are written) counts N."""

import glob
import os
import re
import sys


def subcircuits(paths):
    found, name = {}, None
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        for line in text.split("\n"):
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = []
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0] in "xXmM":
                model = [w for w in words[1:] if "=" not in w][-1].lower()
                mult = [int(w.split("=")[1]) for w in words[1:] if w.lower().startswith("m=")]
                found[name].append((model, mult[0] if mult else 1))
    return found


def count(found, name, memo={}):
    if name not in memo:
        total = 0
        for model, mult in found[name]:
            if re.match(r"sky130_fd_pr__(special_)?[np]fet", model):
                total += mult
            elif model in found:
                total += mult * count(found, model)
            else:
                raise SystemExit(f"unknown subcircuit {model} in {name}")
        memo[name] = total
    return memo[name]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    found = subcircuits([kit] + sorted(glob.glob(os.path.join(root, "cells", "*.spice"))))
    for name in sys.argv[1:] or ["nutick_core"]:
        print(f"{name} = {count(found, name.lower())}")


if __name__ == "__main__":
    main()
