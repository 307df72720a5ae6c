"""Tests of tools/mm_report.py on synthetic run folders laid out as signoff sim leaves them."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "mm_report.py"

TESTER = {"first_clean_code": 2, "cal_fail": 0, "code": 6, "errors": 0}
MEASURED = {"split_mv": 131.5, "access_ns": 1.71, "q_bad_reads": 0, "sae_bad_cycles": 0}


def make_run(out, corner, seed, tester=None, measured=None, run_log=None, post_log=None):
    folder = Path(out) / "spec" / "march_mm" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    tester = TESTER if tester is None else tester
    measured = MEASURED if measured is None else measured
    # ngspice's log: progress and other lines around the tester's figures
    text = "Circuit: * march\nDoing analysis at TEMP = 27.000000\n\n" + \
        "".join(f"{k} = {v}\n" for k, v in tester.items()) + "march_reads = 32\nngspice done\n"
    (folder / "run.log").write_text(text if run_log is None else run_log)
    if post_log is not False:
        post = "".join(f"{k} = {v}\n" for k, v in measured.items()) + "late_bits = 0\n"
        (folder / "post.log").write_text(post if post_log is None else post_log)
    return folder


def make_model(out, corner, first=3, split=120.4):
    folder = Path(out) / "spec" / "model_fit" / corner
    folder.mkdir(parents=True)
    (folder / "model_fit.json").write_text(json.dumps(
        {"corner": corner, "figures": {"first_clean_mm_model": first, "split_cal_mm_mv": split}}))


def report(out, model=None):
    args = [sys.executable, str(SCRIPT), str(out)] + (["--model", str(model)] if model else [])
    p = subprocess.run(args, capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout.splitlines()


def test_every_run_in_order_with_the_model(tmp_path):
    out, model = tmp_path / "mm", tmp_path / "model"
    make_run(out, "tt", 10002, tester=dict(TESTER, first_clean_code=4, code=8, errors=3),
             measured=dict(MEASURED, split_mv=-12.25, access_ns=2.5))
    make_run(out, "tt", 10001)
    make_run(out, "ss_cold", 10001, measured=dict(MEASURED, split_mv=101.0))
    make_model(model, "tt", first=3, split=120.4)
    make_model(model, "ss_cold", first=5, split=99.5)
    rc, lines = report(out, model)
    assert rc == 0
    assert lines == [
        "corner seed first_clean_code cal_fail code errors split_mv access_ns q_bad_reads sae_bad_cycles",
        "ss_cold 10001 2 0 6 0 101 1.71 0 0",
        "tt 10001 2 0 6 0 131.5 1.71 0 0",
        "tt 10002 4 0 8 3 -12.25 2.5 0 0",
        "model ss_cold: first_clean_mm_model = 5 split_cal_mm_mv = 99.5",
        "model tt: first_clean_mm_model = 3 split_cal_mm_mv = 120.4",
    ]


def test_a_crashed_run_is_printed_and_fails(tmp_path):
    out, model = tmp_path / "mm", tmp_path / "model"
    make_run(out, "tt", 10001)
    make_run(out, "tt", 10002, run_log="Circuit: * march\nError: something broke\n", post_log=False)
    make_model(model, "tt")
    rc, lines = report(out, model)
    assert rc == 1
    assert lines[1].startswith("tt 10001 2 0 6 0 131.5")
    assert lines[2].startswith("tt 10002 failed: first_clean_code printed 0 times in run.log")
    assert "post.log" in lines[2]
    assert lines[3].startswith("model tt: first_clean_mm_model = 3")


@pytest.mark.parametrize("post", [
    "split_mv = abc\naccess_ns = 1.7\nq_bad_reads = 0\nsae_bad_cycles = 0\n",      # garbled
    "split_mv = 100\nsplit_mv = 90\naccess_ns = 1.7\nq_bad_reads = 0\nsae_bad_cycles = 0\n",  # twice
    "split_mv = nan\naccess_ns = 1.7\nq_bad_reads = 0\nsae_bad_cycles = 0\n",      # not finite
    "access_ns = 1.7\nq_bad_reads = 0\nsae_bad_cycles = 0\n",                       # missing
])
def test_a_garbled_figure_fails(tmp_path, post):
    out, model = tmp_path / "mm", tmp_path / "model"
    make_run(out, "tt", 10001, post_log=post)
    make_model(model, "tt")
    rc, lines = report(out, model)
    assert rc == 1
    assert "failed: split_mv" in lines[1]


def test_no_runs_fails(tmp_path):
    rc, lines = report(tmp_path / "none")
    assert rc == 1 and "no sample run" in lines[0]


def test_a_missing_model_fails(tmp_path):
    out, model = tmp_path / "mm", tmp_path / "model"
    make_run(out, "tt", 10001)
    make_run(out, "ss_cold", 10001)
    make_model(model, "tt")
    rc, lines = report(out, model)
    assert rc == 1
    assert lines[-2].startswith("model ss_cold: unreadable")
    assert lines[-1].startswith("model tt: first_clean_mm_model = 3")
    rc, lines = report(out)
    assert rc == 1 and lines[-1] == "model tt: not given (--model)"


def test_a_nominal_run_folder_is_not_a_sample(tmp_path):
    out, model = tmp_path / "mm", tmp_path / "model"
    make_run(out, "tt", 10001)
    (out / "spec" / "march_mm" / "tt").mkdir()
    make_model(model, "tt")
    rc, lines = report(out, model)
    assert rc == 0 and len(lines) == 3
