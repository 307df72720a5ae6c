#!/usr/bin/env python3
"""Writes a copy of an extracted netlist with every capacitor's value multiplied by a factor.

    python3 tools/scale_caps.py IN.spice OUT.spice FACTOR

Magic extracts one set of wire capacitances, and the kit's res and cap corners do not touch the
plain capacitors that it writes; make crossings uses this copy for the wire-capacitance crossings
(the drawn column's wires high or low against the transistors). A capacitor line is
`Cname node node value [anything after]`, the value a number with an optional f, p, n, u or m
(Magic writes femtofarads, or a bare 0); it is written back in femtofarads. Every other line passes
through as it is. Prints how many capacitors were scaled and their total before and after.

A capacitor line whose value is not such a number, a factor that is not a positive number, an input
with no capacitor, or a missing file ends it with a message and a non-zero status, and nothing is
written.
"""

import re
import sys

SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.I)


class ScaleError(Exception):
    pass


def farads(text):
    m = VALUE.fullmatch(text)
    if not m:
        raise ScaleError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SI[m.group(2).lower()]


def scale(text, factor):
    """(new text, count, total before, total after) with every capacitor multiplied by factor."""
    if not factor > 0:
        raise ScaleError(f"the factor must be a positive number, not {factor!r}")
    out, count, before, after = [], 0, 0.0, 0.0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and not line.startswith("*"):
            if len(fields) < 4:
                raise ScaleError(f"a capacitor line without a value: {line}")
            c = farads(fields[3])
            if c < 0:
                raise ScaleError(f"a negative capacitance: {line}")
            fields[3] = f"{c * factor * 1e15:.6g}f"
            count, before, after = count + 1, before + c, after + c * factor
            line = " ".join(fields)
        out.append(line)
    if count == 0:
        raise ScaleError("no capacitor in the netlist")
    return "\n".join(out) + "\n", count, before, after


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    src, dst, factor_text = argv
    try:
        try:
            factor = float(factor_text)
        except ValueError:
            raise ScaleError(f"the factor must be a positive number, not {factor_text!r}")
        with open(src) as f:
            text, count, before, after = scale(f.read(), factor)
    except (OSError, ScaleError) as e:
        print(f"scale_caps: {e}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(text)
    print(f"scale_caps: {count} capacitors x {factor:g}: {before * 1e15:.1f} fF -> {after * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
