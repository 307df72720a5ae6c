"""Writes a binary raw file laid out as ngspice 45 writes one from a transient's `write` line.

The layout (checked byte for byte against the raw file that ngspice writes from
tests/cases/tiny.sp when the tests run): text lines Title, Date, Command, Plotname, Flags, No. Variables, No. Points,
Variables, one line `\\t<index>\\t<name>\\t<type>` a vector, then `Binary:` and the values as
little-endian float64, point by point (all vectors of point 0, then of point 1, ...)."""

import re
import subprocess
import sys

import numpy as np

TITLE = "* synthetic waveforms"
DATE = "Thu Jan  1 00:00:00  1970"
COMMAND = "ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970"


def kind_of(name):
    if name == "time":
        return "time"
    if name.startswith("i(") or name.endswith("#branch"):
        return "current"
    return "voltage"


def raw_bytes(vectors, title=TITLE, date=DATE, command=COMMAND):
    """vectors: {name: array}, time first, all of one length; names as they are to be written."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    lines = [f"Title: {title}", f"Date: {date}", f"Command: {command}",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{kind_of(n)}" for k, n in enumerate(names)]
    lines += ["Binary:"]
    return ("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes()


def write_raw(path, vectors, **header):
    with open(path, "wb") as f:
        f.write(raw_bytes(vectors, **header))


def run_script(script, *args):
    """Runs a measurement script with args; returns its exit status, the figures it printed as
    `name = value` (every stdout line must be one) and its stderr."""
    p = subprocess.run([sys.executable, str(script), *map(str, args)],
                       capture_output=True, text=True, timeout=60)
    figures = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        assert m, f"unparsed output line {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return p.returncode, figures, p.stderr
