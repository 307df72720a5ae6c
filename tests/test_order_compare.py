"""Tests of tools/order_compare.py on synthetic split_sweep raw files with known answers."""

import sys
from pathlib import Path

import pytest

from ngspice_raw import run_script
from test_nutick_meas import ramp_with_weak_step, sweep_file

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "order_compare.py"


def compare(a, b, vdd=1.8):
    return run_script(SCRIPT, a, b, "--vdd", vdd)


def base(c, j):
    return 40.0 + 30.0 * j


def test_same_run_compares_to_zero(tmp_path):
    a = sweep_file(tmp_path, base, name="a.raw")
    rc, f, err = compare(a, a)
    assert rc == 0, err
    assert f["split_diff_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["step_diff_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["min_step_a_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("first", [True, False])
def test_one_column_moved_at_one_code(tmp_path, first):
    # column 9 reads 0.7 mV more at code 5 in one run: the split moves 0.7 mV there, and the
    # steps 4 -> 5 and 5 -> 6 each 0.7 mV; the runs in both orders
    def moved(c, j):
        return base(c, j) + (0.7 if (c, j) == (9, 5) else 0.0)
    a = sweep_file(tmp_path, base, name="a.raw")
    b = sweep_file(tmp_path, moved, name="b.raw")
    rc, f, err = compare(a, b) if first else compare(b, a)
    assert rc == 0, err
    assert f["split_diff_max_mv"] == pytest.approx(0.7, abs=0.01)
    assert f["step_diff_max_mv"] == pytest.approx(0.7, abs=0.01)


def test_step_moves_more_than_split(tmp_path):
    # one run 0.4 mV up at code 3 and 0.4 mV down at code 4 in column 2: splits differ by 0.4,
    # the step 3 -> 4 by 0.8 (a factor of 2 shows)
    def moved(c, j):
        return base(c, j) + {(2, 3): 0.4, (2, 4): -0.4}.get((c, j), 0.0)
    a = sweep_file(tmp_path, base, name="a.raw")
    b = sweep_file(tmp_path, moved, name="b.raw")
    rc, f, err = compare(a, b)
    assert rc == 0, err
    assert f["split_diff_max_mv"] == pytest.approx(0.4, abs=0.01)
    assert f["step_diff_max_mv"] == pytest.approx(0.8, abs=0.01)
    assert f["min_step_b_mv"] == pytest.approx(29.2, abs=0.01)


def test_least_steps_are_each_runs_own(tmp_path):
    a = sweep_file(tmp_path, ramp_with_weak_step(4, 6, 12.0), name="a.raw")
    b = sweep_file(tmp_path, ramp_with_weak_step(11, 2, 20.0), name="b.raw")
    rc, f, err = compare(a, b)
    assert rc == 0, err
    assert f["min_step_a_mv"] == pytest.approx(12.0, abs=0.01)
    assert f["min_step_b_mv"] == pytest.approx(20.0, abs=0.01)


def test_missing_or_garbled_file_fails(tmp_path):
    a = sweep_file(tmp_path, base, name="a.raw")
    rc, f, err = compare(a, tmp_path / "none.raw")
    assert rc != 0 and f == {} and err.strip()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(a.read_bytes()[:2000])
    rc, f, err = compare(bad, a)
    assert rc != 0 and f == {} and err.strip()
