#!/usr/bin/env python3
"""Stand-in check for plan review R3 (one access per CLK rise): signoff's [[goal]] bounds only the
figures of its spec rows, so the march's sae_bad_cycles can not be bound there. This reads every
march run of a signoff run, `python3 tools/check_sae_cycles.py build/signoff/nutick`, prints each
corner's count and fails unless every corner of signoff/nutick.limits.toml has a march run and
every run printed `sae_bad_cycles = 0` exactly once (a missing run, post.log or figure fails, as
does a garbled one)."""

import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "nutick.limits.toml"


def corners(limits=LIMITS):
    """The corners at which the march runs: every corner of the locked limits."""
    return [c["name"] for c in tomllib.loads(Path(limits).read_text())["corner"]]


def count(post_log):
    """The sae_bad_cycles that one march run printed; raises ValueError unless there is one integer."""
    found = re.findall(r"(?m)^sae_bad_cycles = (.*)$", post_log.read_text())
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise ValueError(f"{post_log}: expected one line 'sae_bad_cycles = N', found {found}")
    return int(found[0])


def main(argv, expected=None):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1]) / "spec" / "march"
    status = 0
    for corner in corners() if expected is None else expected:
        run = folder / corner / "post.log"
        if not run.is_file():
            print(f"check_sae_cycles: no march run at {corner} ({run} is missing)", file=sys.stderr)
            status = 1
            continue
        try:
            n = count(run)
        except ValueError as e:
            print(f"check_sae_cycles: {e}", file=sys.stderr)
            status = 1
            continue
        print(f"sae_bad_cycles at {corner}: {n}")
        status |= n != 0
    print("sae_bad_cycles: " + ("every march run 0" if status == 0 else "FAILED"))
    return int(status)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
