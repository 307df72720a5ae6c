#!/usr/bin/env python3
"""Logic self-check of nutick_cal and its testers (Icarus), run by `make logic-test`.

Each case compiles tb/nutick_cal_tb.sv (a d_cosim top on nutick_core_model) with its parameters,
runs it, reads every `name = value` line and compares the figures it names with known answers.
A case passes only if every named figure is printed exactly once with its known value, no run
timed out and the simulator exited cleanly; a missing or unparsed figure fails.

A fault case applies a patch from tests/faults/ to a copy of the sources and passes when the copy
FAILS a case that the product passes (the bench catches the planted bug).

The closing line is exactly `N passed, M failed`; the exit status is 1 when any case failed.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [
    "rtl/nutick_cal.sv",
    "rtl/nutick_cal_cosim.sv",
    "tb/nutick_core_model.sv",
    "tb/nutick_march_tester.sv",
    "tb/nutick_march_cosim.sv",
    "tb/nutick_recal_tester.sv",
    "tb/nutick_recal_cosim.sv",
    "tb/nutick_cal_tb.sv",
]

# Figures every run of the bench must show.
CLEAN_BENCH = {"seq_errors": 0, "unknowns": 0, "user_writes_during_cal": 0}

# March: calibration reads are clean from code CLEAN_FROM on; the march's 32 reads.
# cal_cycles = 4 x first_clean + 5 (commands 0..4c+4, the last a spare write), 65 for none.
# A wrong read in the march below code CLEAN_FROM flips one bit (bit RC) of each read.
MARCH = [
    ("march_clean_0", {"CLEAN_FROM": 0},
     {"errors": 0, "first_clean_code": 0, "cal_fail": 0, "code": 4, "march_reads": 32,
      "cal_cycles": 5, "held_cals": 0}),
    ("march_clean_3", {"CLEAN_FROM": 3},
     {"errors": 0, "first_clean_code": 3, "cal_fail": 0, "code": 7, "march_reads": 32,
      "cal_cycles": 17}),
    ("march_clean_11", {"CLEAN_FROM": 11},
     {"errors": 0, "first_clean_code": 11, "cal_fail": 0, "code": 15, "march_reads": 32,
      "cal_cycles": 49}),
] + [
    # first clean 12 to 15: the guard would pass code 15, so CAL_FAIL with CODE 15 and FIRST_CLEAN
    # right; code 15's decision is the last slot (F(65)), as with no clean code
    (f"march_clean_{k}_fail", {"CLEAN_FROM": k},
     {"errors": 0, "first_clean_code": k, "cal_fail": 1, "code": 15, "march_reads": 32,
      "cal_cycles": 5 + 4 * k})
    for k in (12, 13, 14, 15)
] + [
    ("march_never_clean", {"CLEAN_FROM": 16},
     {"errors": 32, "first_clean_code": 16, "cal_fail": 1, "code": 15, "march_reads": 32,
      "cal_cycles": 65}),
    # a planted wrong bit: row 6 is read twice in the march, one wrong bit each time
    ("march_planted_bit_row6", {"CLEAN_FROM": 3, "PLANT_ROW": 6, "PLANT_BIT": 9},
     {"errors": 2, "first_clean_code": 3, "cal_fail": 0, "code": 7, "march_reads": 32}),
    ("march_planted_bit_row15_msb", {"CLEAN_FROM": 0, "PLANT_ROW": 15, "PLANT_BIT": 15},
     {"errors": 2 + 0, "first_clean_code": 16, "cal_fail": 1, "code": 15, "march_reads": 32}),
    # a read that never fires (Q holds): 16 wrong bits, and the next read, which leaves Q
    # unchanged, 16 more; the last read of the march has no next read
    ("march_dropped_first_read", {"CLEAN_FROM": 3, "DROP_READ": 8 + 1},
     {"errors": 32, "first_clean_code": 3, "march_reads": 32}),
    ("march_dropped_seam_read", {"CLEAN_FROM": 3, "DROP_READ": 8 + 17},
     {"errors": 32, "first_clean_code": 3, "march_reads": 32}),
    ("march_dropped_last_read", {"CLEAN_FROM": 3, "DROP_READ": 8 + 32},
     {"errors": 16, "first_clean_code": 3, "march_reads": 32}),
    # the weak-column bench's short march: rows 0..3 only, 8 reads; row 2 is read twice
    ("march_rows_4", {"CLEAN_FROM": 3, "ROWS": 4},
     {"errors": 0, "first_clean_code": 3, "cal_fail": 0, "code": 7, "march_reads": 8}),
    ("march_rows_4_planted_bit_row2", {"CLEAN_FROM": 3, "ROWS": 4, "PLANT_ROW": 2, "PLANT_BIT": 5},
     {"errors": 2, "first_clean_code": 3, "march_reads": 8}),
    # a row outside the march is never read: the planted bit in row 6 counts nothing
    ("march_rows_4_planted_bit_row6", {"CLEAN_FROM": 3, "ROWS": 4, "PLANT_ROW": 6, "PLANT_BIT": 5},
     {"errors": 0, "first_clean_code": 3, "march_reads": 8}),
    # the seam of the short march: pass 2's first read is row 3 again; dropping it leaves Q at
    # pass 1's row 3 word, 16 wrong bits, and the next read 16 more
    ("march_rows_4_dropped_seam_read", {"CLEAN_FROM": 3, "ROWS": 4, "DROP_READ": 8 + 4 + 1},
     {"errors": 32, "first_clean_code": 3, "march_reads": 8}),
]

# Recal: 20 compared reads (row 5 across RECAL, row 15, rows 3, 5, 7 across the reset, rows 0..14).
# held_cals: calibrations during which the host held a request (RECAL_LEAD 1 lets both RECAL
# requests through before READY falls).
RECAL = [
    ("recal_lead_1", {"BENCH": 1, "CLEAN_FROM": 3, "RECAL_LEAD": 1},
     {"errors": 0, "recal_seen": 1, "reset_seen": 1, "first_clean_code": 3, "recal_reads": 20,
      "held_cals": 1, "cal_cycles": 17}),
    ("recal_lead_2", {"BENCH": 1, "CLEAN_FROM": 3, "RECAL_LEAD": 2},
     {"errors": 0, "recal_seen": 1, "reset_seen": 1, "first_clean_code": 3, "recal_reads": 20,
      "held_cals": 2, "cal_cycles": 17}),
    ("recal_lead_3", {"BENCH": 1, "CLEAN_FROM": 3, "RECAL_LEAD": 3},
     {"errors": 0, "recal_seen": 1, "reset_seen": 1, "first_clean_code": 3, "recal_reads": 20,
      "held_cals": 2, "cal_cycles": 17}),
    ("recal_late_clean", {"BENCH": 1, "CLEAN_FROM": 9, "RECAL_LEAD": 2},
     {"errors": 0, "recal_seen": 1, "reset_seen": 1, "first_clean_code": 9, "recal_reads": 20,
      "held_cals": 2, "cal_cycles": 41}),
]

# Planted faults: (name, patch file, the case that must then fail).
FAULTS = [
    ("fault_host_ce_during_cal", "tests/faults/cal_host_ce_during_cal.patch", "recal_lead_2"),
    ("fault_rc_one_command_early", "tests/faults/cal_rc_one_command_early.patch", "march_clean_3"),
    ("fault_guard_three", "tests/faults/cal_guard_three.patch", "march_clean_3"),
    ("fault_compare_at_capture", "tests/faults/cal_compare_at_capture.patch", "march_clean_3"),
    ("fault_tester_skips_bit_15", "tests/faults/tester_skips_bit_15.patch",
     "march_planted_bit_row15_msb"),
    ("fault_recal_pin_unconnected", "tests/faults/recal_pin_unconnected.patch", "recal_lead_2"),
    # the weak-column case's code held at 0 (a test input of that bench, checked here to apply and act)
    ("fault_rc_held_at_zero", "tests/cases/weak_column_code0.patch", "march_clean_3"),
]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def run_case(tree, build, name, params):
    """Compile and run one case; return (figures, problems, ran) where ran says that it
    compiled and ran to the bench's end (a fault counts as caught only by a run that ran)."""
    os.makedirs(build, exist_ok=True)
    vvp = os.path.join(build, name + ".vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "nutick_cal_tb", "-o", vvp]
    cmd += ["-Pnutick_cal_tb.%s=%s" % (k, v) for k, v in params.items()]
    cmd += [os.path.join(tree, s) for s in SOURCES]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        return {}, ["compile failed: " + comp.stderr.strip()[-400:]], False
    try:
        sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        return {}, ["simulator time-out"], False
    figures, problems = {}, []
    if sim.returncode != 0:
        problems.append("vvp exit status %d" % sim.returncode)
    for line in sim.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        key, value = m.group(1), m.group(2)
        if key in figures:
            problems.append("figure %s printed twice" % key)
        figures[key] = value
    if "timeout" in figures:
        problems.append("bench time-out")
    ran = sim.returncode == 0 and "timeout" not in figures
    return figures, problems, ran


def judge(figures, problems, expected):
    problems = list(problems)
    for key, want in {**CLEAN_BENCH, **expected}.items():
        got = figures.get(key)
        if got is None:
            problems.append("%s missing" % key)
            continue
        try:
            value = int(got)
        except ValueError:
            problems.append("%s = %s unparsed" % (key, got))
            continue
        if value != want:
            problems.append("%s = %d, expected %d" % (key, value, want))
    return problems


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    args = ap.parse_args()
    build = os.path.abspath(args.build)
    cases = {n: (p, e) for n, p, e in MARCH + RECAL}
    passed = failed = 0

    for name, params, expected in MARCH + RECAL:
        figures, problems, _ = run_case(ROOT, build, name, params)
        problems = judge(figures, problems, expected)
        if problems:
            failed += 1
            print("FAIL %s: %s" % (name, "; ".join(problems)))
        else:
            passed += 1
            print("pass %s" % name)

    for name, patch, case in FAULTS:
        tree = os.path.join(build, "fault_tree_" + name)
        shutil.rmtree(tree, ignore_errors=True)
        for s in SOURCES:
            os.makedirs(os.path.dirname(os.path.join(tree, s)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, s), os.path.join(tree, s))
        pf = os.path.join(ROOT, patch)
        if not os.path.isfile(pf):
            failed += 1
            print("FAIL %s: patch %s missing" % (name, patch))
            continue
        ap_ = subprocess.run(["patch", "-p1", "-s", "-d", tree, "-i", pf],
                             capture_output=True, text=True)
        if ap_.returncode != 0:
            failed += 1
            print("FAIL %s: patch does not apply: %s" % (name, ap_.stdout + ap_.stderr))
            continue
        params, expected = cases[case]
        figures, problems, ran = run_case(tree, build, name, params)
        problems = judge(figures, problems, expected)
        if not ran:
            failed += 1
            print("FAIL %s: the planted copy did not run: %s" % (name, "; ".join(problems)))
        elif problems:
            passed += 1
            print("pass %s: caught by %s (%s)" % (name, case, problems[0]))
        else:
            failed += 1
            print("FAIL %s: %s passes with the fault planted" % (name, case))

    print("%d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
