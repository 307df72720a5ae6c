#!/usr/bin/env python3
"""Figures of the calibration logic for sign-off (bench cal_logic), from Icarus runs made here.

  failures        failed checks of the self-checking logic bench: for each product case of
                  tb/logic_test.py (march and recal; the planted-fault cases are the project's
                  own tests and stay out), every figure that differs from its known answer or is
                  missing counts once
  reset_unknowns  output bits of nutick_cal that are X or Z at the checks of the reset test
                  (tb/nutick_cal_reset_tb.sv), summed over its cases

Exits non-zero, printing no figure, when a case does not compile, the simulator fails or times
out, or a figure of the reset test is missing, repeated or unparsed.
"""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_test  # noqa: E402  (the logic bench's cases, runner and judge)

ROOT = logic_test.ROOT
RESET_SOURCES = ["rtl/nutick_cal.sv", "tb/nutick_core_model.sv", "tb/nutick_cal_reset_tb.sv"]
CHECK_EDGES = 40

# Reset cases: RST_N falls and rises off the clock grid (rises at 5, 15, ... ns; falls at 10, 20,
# ... ns), released once just after a rise and once just after a fall.
RESET = [
    ("reset_release_after_rise", {"RST_AT": 13.7, "RELEASE_AT": 77.3}),
    ("reset_release_after_fall", {"RST_AT": 21.1, "RELEASE_AT": 92.4}),
]


class BenchError(Exception):
    """A run that did not happen or a figure that could not be read."""


def reset_figure(stdout, returncode, check_edges=CHECK_EDGES):
    """reset_unknowns from one run of the reset test; BenchError unless the run ended cleanly with
    every check made and each figure printed once as an integer."""
    if returncode != 0:
        raise BenchError("vvp exit status %d" % returncode)
    figures = {}
    for line in stdout.splitlines():
        m = logic_test.FIGURE.match(line)
        if not m:
            continue
        if m.group(1) in figures:
            raise BenchError("figure %s printed twice" % m.group(1))
        figures[m.group(1)] = m.group(2)
    if "timeout" in figures:
        raise BenchError("reset test time-out")
    values = {}
    for key in ("reset_unknowns", "reset_checks"):
        if key not in figures:
            raise BenchError("%s missing" % key)
        try:
            values[key] = int(figures[key])
        except ValueError:
            raise BenchError("%s = %s unparsed" % (key, figures[key]))
        if values[key] < 0:
            raise BenchError("%s = %d negative" % (key, values[key]))
    if values["reset_checks"] != check_edges:
        raise BenchError("reset_checks = %d, expected %d" % (values["reset_checks"], check_edges))
    return values["reset_unknowns"]


def run_reset(tree, build, name, params):
    os.makedirs(build, exist_ok=True)
    vvp = os.path.join(build, name + ".vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "nutick_cal_reset_tb", "-o", vvp,
           "-Pnutick_cal_reset_tb.CHECK_EDGES=%d" % CHECK_EDGES]
    cmd += ["-Pnutick_cal_reset_tb.%s=%s" % (k, v) for k, v in params.items()]
    cmd += [os.path.join(tree, s) for s in RESET_SOURCES]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError("%s: compile failed: %s" % (name, comp.stderr.strip()[-400:]))
    try:
        sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BenchError("%s: simulator time-out" % name)
    try:
        return reset_figure(sim.stdout, sim.returncode)
    except BenchError as e:
        raise BenchError("%s: %s" % (name, e))


def bench_failures(build):
    """Failed checks over the product cases of the logic bench."""
    failures = 0
    for name, params, expected in logic_test.MARCH + logic_test.RECAL:
        figures, problems, ran = logic_test.run_case(ROOT, build, name, params)
        if not ran:
            raise BenchError("%s did not run: %s" % (name, "; ".join(problems)))
        problems = logic_test.judge(figures, problems, expected)
        for p in problems:
            print("FAIL %s: %s" % (name, p))
        failures += len(problems)
    return failures


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "cal_logic"))
    args = ap.parse_args()
    build = os.path.abspath(args.build)
    try:
        failures = bench_failures(build)
        unknowns = 0
        for name, params in RESET:
            n = run_reset(ROOT, build, name, params)
            print("%s: %d unknown output bits in %d checks" % (name, n, CHECK_EDGES))
            unknowns += n
    except BenchError as e:
        print("cal_logic: %s" % e, file=sys.stderr)
        return 1
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main())
