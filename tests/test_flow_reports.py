"""Tests of flow/flow_reports.py on report excerpts in tests/cases/flow/ with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_reports.py"

sys.path.insert(0, str(ROOT / "flow"))
import flow_reports  # noqa: E402


def run(slow="sta_slow_a.rpt", fast="sta_fast_a.rpt", drc="route_drc_two.rpt",
        log="route_log_two.log", antenna="antenna_one.rpt"):
    p = subprocess.run([sys.executable, str(SCRIPT),
                        "--sta-slow", str(CASES / slow), "--sta-fast", str(CASES / fast),
                        "--drc", str(CASES / drc), "--route-log", str(CASES / log),
                        "--antenna", str(CASES / antenna)],
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def test_known_answer_slow_setup_fast_hold():
    rc, out, _ = run()
    assert rc == 0
    assert out.splitlines() == ["setup_slack_ns = 0.5527", "hold_slack_ns = 0.1287",
                                "route_violations = 3"]


def test_known_answer_fast_setup_slow_hold_negative():
    rc, out, _ = run("sta_slow_b.rpt", "sta_fast_b.rpt", "route_drc_empty.rpt",
                     "route_log_zero.log", "antenna_zero.rpt")
    assert rc == 0
    assert out.splitlines() == ["setup_slack_ns = -0.3120", "hold_slack_ns = 0.0415",
                                "route_violations = 0"]


def test_corners_swapped_fail():
    rc, out, err = run(slow="sta_fast_a.rpt", fast="sta_slow_a.rpt")
    assert rc == 1 and out == "" and "read as" in err


@pytest.mark.parametrize("kw", [
    {"slow": "missing.rpt"},
    {"slow": "sta_slow_garbled.rpt"},
    {"slow": "sta_slow_no_hold.rpt"},
    {"slow": "sta_slow_twice.rpt"},
    {"fast": "sta_fast_inf.rpt"},
    {"drc": "missing.rpt"},
    {"drc": "route_drc_garbled.rpt"},
    {"drc": "route_drc_empty.rpt"},          # the log says 2, the report none
    {"log": "route_log_unfinished.log"},
    {"antenna": "missing.rpt"},
    {"antenna": "antenna_no_pins.rpt"},
])
def test_missing_or_garbled_fails(kw):
    rc, out, err = run(**kw)
    assert rc == 1
    assert out == ""
    assert err.startswith("flow_reports: ")


def test_drc_entries_counted():
    assert flow_reports.parse_drc((CASES / "route_drc_two.rpt").read_text()) == 2
    assert flow_reports.parse_drc("") == 0


def test_route_log_takes_last_count():
    assert flow_reports.parse_route_log((CASES / "route_log_two.log").read_text()) == 2
