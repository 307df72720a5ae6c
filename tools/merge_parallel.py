#!/usr/bin/env python3
"""Merges a flat extracted netlist's parallel transistors into one instance each, with m.

    python3 tools/merge_parallel.py IN.spice OUT.spice

The replica column's extraction (Magic, capacitance only) gives one instance per finger: the load
bank's units alone are 17 x 44 of them. Fingers in parallel (the same model, W, L, gate, body and
the same two diffusion nets, in either order) are written as one instance with m = their count,
so that ngspice evaluates them once. The junctions are kept whole: Magic puts a node's whole
diffusion area and perimeter on one device terminal, so the merged instance carries, on each of
its two nets, the sum of what the group had there, divided by m (ngspice multiplies by m).
Every other line passes through as it is, except the capacitors: Magic writes them in an order that
changes from one extraction of the same layout to the next (the same values on the same nets), and
ngspice numbers its nodes and orders its matrix by the netlist's order, so the figures of two CI runs
moved by a few mV. They are written in one order, by their two nets and then their value, and named
C0, C1, ... in that order, where Magic's first capacitor stood.

Prints the number of transistors read and written. A transistor line it can not read (too few
fields, a parameter without a value, a value that is not a number), an input with no .subckt, or
a missing file ends it with a message and a non-zero status; so does a netlist of more than one
subcircuit, whose devices could share net names.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

AREA_KEYS = ("ad", "as", "pd", "ps")
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def joined_lines(text):
    """The netlist's lines with '+' continuations joined to the line they continue."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def is_mos(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and re.search(r"__[np]fet", fields[5]) is not None


def parse_mos(line):
    f = line.split()
    name, d, g, s, b, model = f[:6]
    params = OrderedDict()
    for item in f[6:]:
        if "=" not in item:
            raise MergeError(f"a parameter without a value in: {line}")
        k, v = item.split("=", 1)
        params[k.lower()] = number(v)
    for k in ("w", "l"):
        if k not in params:
            raise MergeError(f"no {k} in: {line}")
    mult = params.pop("m", 1.0)
    if mult != int(mult) or mult < 1:
        raise MergeError(f"m is not a whole count in: {line}")
    return {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params,
            "m": int(mult)}


def group_key(dev):
    rest = tuple((k, v) for k, v in dev["params"].items() if k not in AREA_KEYS)
    return (dev["model"], dev["g"], dev["b"], tuple(sorted((dev["d"], dev["s"]))), rest)


def merge(devices):
    """One instance for each group of parallel devices; the junction totals on each net kept."""
    groups = OrderedDict()
    for dev in devices:
        groups.setdefault(group_key(dev), []).append(dev)
    out = []
    for (model, g, b, (na, nb), rest), devs in groups.items():
        count = sum(d["m"] for d in devs)
        tot = {("a", "a"): 0.0, ("a", "p"): 0.0, ("b", "a"): 0.0, ("b", "p"): 0.0}
        for d in devs:
            p, m = d["params"], d["m"]
            for term, ak, pk in (("d", "ad", "pd"), ("s", "as", "ps")):
                side = "a" if d[term] == na else "b"
                tot[(side, "a")] += p.get(ak, 0.0) * m
                tot[(side, "p")] += p.get(pk, 0.0) * m
        params = OrderedDict(rest)
        params["ad"] = tot[("a", "a")] / count
        params["pd"] = tot[("a", "p")] / count
        params["as"] = tot[("b", "a")] / count
        params["ps"] = tot[("b", "p")] / count
        text = " ".join(f"{k}={v:.9g}" for k, v in params.items())
        tail = f" m={count}" if count > 1 else ""
        out.append(f"{devs[0]['name']} {na} {g} {nb} {b} {model} {text}{tail}")
    return out


def merge_text(text):
    lines = joined_lines(text)
    subckts = sum(1 for l in lines if re.match(r"\.subckt\s", l, re.I))
    if subckts == 0:
        raise MergeError("no .subckt in the netlist")
    if subckts > 1:
        # devices of two subcircuits could share net names and be merged across them
        raise MergeError(f"{subckts} subcircuits in the netlist; a flat one is expected")
    devices, first, rest = [], None, []
    for i, line in enumerate(lines):
        f = line.split()
        if f and f[0][0] in "Xx" and (len(f) < 6 or is_mos(f) or re.search(r"fet", line)):
            if len(f) < 6 or not is_mos(f):
                raise MergeError(f"a transistor line that can not be read: {line}")
            devices.append(parse_mos(line))
            if first is None:
                first = len(rest)
            continue
        rest.append(line)
    if not devices:
        raise MergeError("no transistor in the netlist")
    merged = merge(devices)
    out = rest[:first] + merged + rest[first:]
    return "\n".join(canonical_capacitors(out)) + "\n", len(devices), len(merged)


def canonical_capacitors(lines):
    """The lines with every capacitor in one order (by its two nets, then its value) and renamed."""
    caps, at, rest = [], None, []
    for line in lines:
        f = line.split()
        if f and f[0][0] in "Cc":
            if len(f) < 4:
                raise MergeError(f"a capacitor line without a value: {line}")
            value = number(f[3])
            caps.append((tuple(sorted(f[1:3])), value, f[1:3], f[3], f[4:]))
            if at is None:
                at = len(rest)
            continue
        rest.append(line)
    if not caps:
        return rest
    caps.sort(key=lambda c: (c[0], c[1]))
    written = [" ".join([f"C{i}", *nets, value, *tail]) for i, (_, _, nets, value, tail) in enumerate(caps)]
    return rest[:at] + written + rest[at:]


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        out, n_in, n_out = merge_text(text)
    except (OSError, MergeError) as e:
        print(f"merge_parallel: {e}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(out)
    print(f"merge_parallel: {n_in} transistors read, {n_out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
