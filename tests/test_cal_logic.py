"""Tests of tb/cal_logic.py: reading the reset test's figures, and counting unknown output bits
on a planted copy of the calibration logic whose CODE register is not reset."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cal_logic"
sys.path.insert(0, str(ROOT / "tb"))
import cal_logic  # noqa: E402


def test_reset_figure_known_answer():
    text = (CASES / "reset_ok.log").read_text()
    assert cal_logic.reset_figure(text, 0, 40) == 7


@pytest.mark.parametrize("name,rc", [
    ("reset_ok.log", 1),                 # simulator failed
    ("reset_timeout.log", 0),
    ("reset_no_unknowns.log", 0),
    ("reset_garbled.log", 0),
    ("reset_short.log", 0),              # fewer checks than asked for
    ("reset_twice.log", 0),
])
def test_reset_figure_fails(name, rc):
    with pytest.raises(cal_logic.BenchError):
        cal_logic.reset_figure((CASES / name).read_text(), rc, 40)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_product_reset_clean(tmp_path):
    for name, params in cal_logic.RESET:
        assert cal_logic.run_reset(str(ROOT), str(tmp_path), name, params) == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_planted_code_not_reset_counts_every_bit(tmp_path):
    # CODE (4 bits) stays unknown until the first calibration ends, which is after the window:
    # 4 bits x 40 checks in each case.
    tree = tmp_path / "tree"
    for s in cal_logic.RESET_SOURCES:
        (tree / s).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / s, tree / s)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i",
                    str(ROOT / "tests" / "faults" / "cal_code_not_reset.patch")], check=True)
    for name, params in cal_logic.RESET:
        assert cal_logic.run_reset(str(tree), str(tmp_path / "b"), name, params) == 160


def test_command_prints_both_figures():
    p = subprocess.run([sys.executable, str(ROOT / "tb" / "cal_logic.py"), "--build",
                        str(ROOT / "build" / "cal_logic_test")],
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    lines = [l for l in p.stdout.splitlines() if " = " in l]
    assert lines == ["failures = 0", "reset_unknowns = 0"]
