"""Tests of tools/check_sae_cycles.py, the stand-in check for R3."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("check_sae_cycles", ROOT / "tools" / "check_sae_cycles.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def run_with(tmp_path, logs, expected=None):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "march" / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "post.log").write_text(text)
    return check.main(["check_sae_cycles.py", str(tmp_path)], expected=expected or sorted(logs))


def test_corners_are_the_locked_five():
    assert check.corners() == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]


def test_all_zero_passes(tmp_path):
    assert run_with(tmp_path, {"tt": "errors = 0\nsae_bad_cycles = 0\n", "ss_cold": "sae_bad_cycles = 0\n"}) == 0


def test_one_bad_cycle_fails_in_either_order(tmp_path):
    assert run_with(tmp_path / "a", {"ff_hot": "sae_bad_cycles = 1\n", "tt": "sae_bad_cycles = 0\n"}) == 1
    assert run_with(tmp_path / "b", {"ff_hot": "sae_bad_cycles = 0\n", "tt": "sae_bad_cycles = 2\n"}) == 1


def test_missing_garbled_or_doubled_figure_fails(tmp_path):
    assert run_with(tmp_path / "a", {"tt": "errors = 0\n"}) == 1
    assert run_with(tmp_path / "b", {"tt": "sae_bad_cycles = nan\n"}) == 1
    assert run_with(tmp_path / "c", {"tt": "sae_bad_cycles = 0\nsae_bad_cycles = 0\n"}) == 1


def test_no_runs_fails(tmp_path):
    assert check.main(["check_sae_cycles.py", str(tmp_path)]) == 1


def test_a_corner_without_its_run_or_post_log_fails(tmp_path):
    # four clean corners and one whose run is absent, or ran and left no post.log
    clean = {c: "sae_bad_cycles = 0\n" for c in ["tt", "ss_cold", "ff_hot", "sf_hot"]}
    assert run_with(tmp_path / "a", clean, expected=check.corners()) == 1
    assert run_with(tmp_path / "b", {**clean, "fs_cold": None}, expected=check.corners()) == 1
    assert run_with(tmp_path / "c", {**clean, "fs_cold": "sae_bad_cycles = 0\n"},
                    expected=check.corners()) == 0
