#!/usr/bin/env python3
"""Stand-in check for plan review R3 (one access per CLK rise): signoff's [[goal]] bounds only the
figures of its spec rows, so the march's sae_bad_cycles can not be bound there. This reads every
march run of a signoff run, `python3 tools/check_sae_cycles.py build/signoff/nutick`, prints each
corner's count and fails unless there is at least one run and every run printed
`sae_bad_cycles = 0` exactly once (a missing or garbled figure fails)."""

import re
import sys
from pathlib import Path


def count(post_log):
    """The sae_bad_cycles that one march run printed; raises ValueError unless there is one integer."""
    found = re.findall(r"(?m)^sae_bad_cycles = (.*)$", post_log.read_text())
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"{post_log}: expected one line 'sae_bad_cycles = N', found {found}")
    return int(found[0])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs = sorted(Path(argv[1]).glob("spec/march/*/post.log"))
    if not runs:
        print(f"check_sae_cycles: no march runs under {argv[1]}", file=sys.stderr)
        return 1
    status = 0
    for run in runs:
        try:
            n = count(run)
        except ValueError as e:
            print(f"check_sae_cycles: {e}", file=sys.stderr)
            status = 1
            continue
        print(f"sae_bad_cycles at {run.parent.name}: {n}")
        status |= n != 0
    print("sae_bad_cycles: " + ("every march run 0" if status == 0 else "FAILED"))
    return int(status)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
