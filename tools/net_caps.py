#!/usr/bin/env python3
"""Prints the wire capacitance on nets of an extracted netlist (Magic, capacitance only).

    python3 tools/net_caps.py NETLIST NET [NET ...]

For each NET: the sum of every capacitor with a terminal on it, then the part of that sum that
goes to the supplies (VSS, VDD or node 0) and the part that couples to other nets. A capacitor
between two of the nets named counts on each of them. A last line gives the sum of every capacitor
in the netlist. Values are in fF, as Magic writes them (a number with an optional f, p, n, u or m).

A capacitor line that can not be read, a NET that no capacitor touches, a netlist with no
capacitor, or a missing file ends it with a message and a non-zero status.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from scale_caps import ScaleError, farads  # noqa: E402  (one reader of a capacitor's value)

SUPPLIES = {"VSS", "VDD", "0", "GND"}


class CapError(Exception):
    pass


def capacitors(text):
    """[(net a, net b, farads)] of the netlist's capacitor lines."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or f[0][0] not in "Cc":
            continue
        if len(f) < 4:
            raise CapError(f"a capacitor line without a value: {line}")
        try:
            out.append((f[1], f[2], farads(f[3])))
        except ScaleError as e:
            raise CapError(f"{e}: {line}")
    if not out:
        raise CapError("no capacitor in the netlist")
    return out


def net_caps(caps, net):
    """(total, to the supplies, coupling to other nets) on net, in farads."""
    total = supply = 0.0
    touched = False
    for a, b, c in caps:
        if net not in (a, b):
            continue
        touched = True
        other = b if a == net else a
        total += c
        if other.upper() in SUPPLIES:
            supply += c
    if not touched:
        raise CapError(f"no capacitor on net {net}")
    return total, supply, total - supply


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            caps = capacitors(f.read())
        rows = [(net, *net_caps(caps, net)) for net in argv[1:]]
    except (OSError, CapError) as e:
        print(f"net_caps: {e}", file=sys.stderr)
        return 1
    for net, total, supply, coupling in rows:
        print(f"{net}: {total * 1e15:.2f} fF (to the supplies {supply * 1e15:.2f}, "
              f"coupling to other nets {coupling * 1e15:.2f})")
    print(f"all capacitors: {sum(c for _, _, c in caps) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
