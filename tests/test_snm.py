"""Tests of the SNM measure in benches/snm.sp (product code).

Each case in tests/cases/ is a behavioural nutick_bitcell with a known butterfly. The bench's
own text (everything after its title line) is run on it by ngspice, with the .param vdd and
.temp that signoff would supply, and its printed figures are checked against answers found by
hand (in each case file) and against an independent brute-force search for the largest square.

Runs under pytest, or alone: python3 tests/test_snm.py
"""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "snm.sp")
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def run_bench(case):
    """Run benches/snm.sp on tests/cases/<case>; return the printed figures."""
    with open(BENCH) as f:
        title, body = f.read().split("\n", 1)
    with open(os.path.join(CASES, case)) as f:
        cell = f.read()
    deck = "%s (test case %s)\n.param vdd=%g\n.temp 27\n%s\n%s" % (title, case, VDD, cell, body)
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "run.sp")
        with open(path, "w") as f:
            f.write(deck)
        out = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True,
                             text=True, timeout=300).stdout
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", out, re.M)}


def pwl(points):
    def f(v):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if v <= x1:
                return y0 + (y1 - y0) * (v - x0) / (x1 - x0) if x1 > x0 else y1
        return points[-1][1]
    return f


def brute_force_lobes(fq, fqb, n=600):
    """Largest square in each lobe of the butterfly, x = Q, y = QB.

    fq: Q as a function of QB (Q-side inverter); fqb: QB as a function of Q.
    Lobe 0 (Q = 0 state): lower-left corner on the Q curve, upper-right below the QB curve.
    Lobe 1 (Q = 1 state): lower-left corner on the QB curve, upper-right left of the Q curve.
    A plain search on a grid, independent of the bench's rotated-coordinate method.
    """
    step = VDD / n
    best0 = best1 = 0.0
    for i in range(n + 1):
        t = i * step
        x0, y0 = fq(t), t                     # on the Q curve
        s = 0.0
        while y0 + s + step <= fqb(x0 + s + step) + 1e-12 and s < VDD:
            s += step
        best0 = max(best0, s)
        x0, y0 = t, fqb(t)                    # on the QB curve
        s = 0.0
        while x0 + s + step <= fq(y0 + s + step) + 1e-12 and s < VDD:
            s += step
        best1 = max(best1, s)
    return 1000 * best0, 1000 * best1


class TestSnmMeasure(unittest.TestCase):
    def test_symmetric_known_600mv(self):
        f = run_bench("snm_sym_pwl.spice")
        self.assertEqual(f.get("read_bistable"), 1)
        self.assertAlmostEqual(f["read_snm_mv"], 600, delta=10)
        self.assertAlmostEqual(f["read_lobe0_mv"], 600, delta=10)
        self.assertAlmostEqual(f["read_lobe1_mv"], 600, delta=10)
        self.assertAlmostEqual(f["hold_snm_mv"], 600, delta=10)
        inv = pwl([(0, 1.8), (0.6, 1.8), (1.2, 0), (1.8, 0)])
        b0, b1 = brute_force_lobes(inv, inv)
        self.assertAlmostEqual(b0, 600, delta=10)
        self.assertAlmostEqual(b1, 600, delta=10)

    def test_skewed_lobes_750_and_350mv(self):
        f = run_bench("snm_skew_pwl.spice")
        self.assertEqual(f.get("read_bistable"), 1)
        # lobe 0 holds the Q = 0 state; a swapped lobe would read 350 here
        self.assertAlmostEqual(f["read_lobe0_mv"], 750, delta=10)
        self.assertAlmostEqual(f["read_lobe1_mv"], 350, delta=10)
        self.assertAlmostEqual(f["read_snm_mv"], 350, delta=10)
        self.assertAlmostEqual(f["hold_snm_mv"], 350, delta=10)
        fq = pwl([(0, 1.8), (0.3, 1.8), (0.9, 0), (1.8, 0)])
        fqb = pwl([(0, 1.8), (0.7, 1.8), (1.3, 0), (1.8, 0)])
        b0, b1 = brute_force_lobes(fq, fqb)
        self.assertAlmostEqual(b0, 750, delta=10)
        self.assertAlmostEqual(b1, 350, delta=10)

    def test_not_bistable_prints_no_positive_snm(self):
        f = run_bench("snm_mono.spice")
        self.assertEqual(f.get("read_bistable"), 0)
        self.assertEqual(f.get("hold_bistable"), 0)
        for name in ("read_snm_mv", "hold_snm_mv", "read_lobe0_mv", "read_lobe1_mv"):
            self.assertFalse(f.get(name, 0) > 0, "%s printed positive: %s" % (name, f.get(name)))


if __name__ == "__main__":
    res = unittest.main(exit=False, verbosity=2).result
    failed = len(res.failures) + len(res.errors)
    print("%d passed, %d failed" % (res.testsRun - failed, failed))
    raise SystemExit(1 if failed else 0)
