#!/usr/bin/env python3
"""Compares two split_sweep runs of one circuit whose netlists differ in order alone.

    python3 tools/order_compare.py A/split_sweep.raw B/split_sweep.raw --vdd VDD

The extraction's capacitors written in two orders (tools/merge_parallel.py and its --reverse) give
ngspice two orders of its matrix; a bench whose settings have converged gives the same splits in
both. From each raw file the split of every column at every code (benches/nutick_meas.py, mode
split_sweep: signed against the bit read, at SAE's rise through VDD/2) and every step (code j to
j + 1, each column), then prints:
  split_diff_max_mv = max over codes and columns of |split_A - split_B|
  step_diff_max_mv  = max over codes 0..14 and columns of |step_A - step_B|
  min_step_a_mv, min_step_b_mv = each run's least step
A missing or garbled file, or a run without its 16 reads, ends it with a message and a non-zero
status before any figure is printed.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import nutick_meas as nm  # noqa: E402


def figures(vec_a, vec_b, vdd):
    split_a = nm.sweep_splits(vec_a, vdd)[1]
    split_b = nm.sweep_splits(vec_b, vdd)[1]
    step_a = split_a[1:] - split_a[:-1]
    step_b = split_b[1:] - split_b[:-1]
    return [("split_diff_max_mv", float(abs(split_a - split_b).max())),
            ("step_diff_max_mv", float(abs(step_a - step_b).max())),
            ("min_step_a_mv", float(step_a.min())),
            ("min_step_b_mv", float(step_b.min()))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw_a")
    parser.add_argument("raw_b")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    return nm.report("order_compare", args.vdd, lambda: figures(
        nm.read_raw(args.raw_a), nm.read_raw(args.raw_b), args.vdd))


if __name__ == "__main__":
    sys.exit(main())
