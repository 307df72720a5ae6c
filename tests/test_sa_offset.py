"""Tests of the sa_offset bench's measure (benches/sa_offset.sp).

The bench's own logic is run on the typical models without mismatch, with known inputs:
- an input imbalance planted as a series voltage on the amplifier's BL pin (the bench's
  zero-volt probe VBLI given +15 mV, then -15 mV) must move offset_mv by +15 mV and -15 mV;
- amplifiers that never flip (tests/cases/sa_stuck_*.spice) must not print a number;
- a missing or garbled figure must fail to parse.
Needs ngspice and the kit under PDK_ROOT; without them the tests fail.
"""
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sa_offset.sp"
CELL = ROOT / "cells" / "nutick_sa.spice"
CASES = ROOT / "tests" / "cases"
PROBE = "VBLI bl blp 0\n"

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def parse_offset(log):
    """The offset_mv figure of a run's output: one number, or an error."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"offset_mv printed {len(found)} times")
    return float(found[0])  # 'failed' or any other word raises ValueError


def deck(cell, plant_v=None, bench=BENCH, includes=()):
    """The bench with typical models, 27 C, 1.8 V, the files of includes and the amplifier cell;
    plant_v puts a series voltage on BL's pin."""
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = bench.read_text()
    assert text.count(PROBE) == 1, "the bench's BL probe line has changed"
    if plant_v is not None:
        # v(bl) - v(blp) = plant_v: the pin sits plant_v below the source, so the amplifier
        # needs plant_v more of BL - BLB to flip.
        text = text.replace(PROBE, f"VBLI bl blp {plant_v}\n")
    title, body = text.split("\n", 1)
    lines = "".join(f".include {f}\n" for f in [*includes, cell])
    head = f"{title}\n.lib {lib} tt\n.temp 27\n.param vdd=1.8\n{lines}.option num_threads=1\n"
    return head + body


def run(text):
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "deck.sp"
        path.write_text(text)
        # no time-out of its own: these runs take about 2 CPU-minutes but run at a low priority
        # beside signoff's, where 600 s of wall time ran out in a clean-clone CI (2026-12-26); a run
        # that hangs still fails, at CI's own limit
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                              cwd=tmp)
        return done.stdout + done.stderr


PLANTS = {"none": None, "plus": 0.015, "minus": -0.015}


def planted_logs(make_deck):
    """The runs of make_deck(CELL, plant) for no plant, +15 mV and -15 mV, two at a time."""
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(PLANTS, pool.map(lambda v: run(make_deck(CELL, v)), PLANTS.values())))


@pytest.fixture(scope="module")
def planted():
    return planted_logs(deck)


def test_nominal_offset_is_small(planted):
    assert abs(parse_offset(planted["none"])) < 1.0


def test_planted_imbalance_moves_offset_both_ways(planted):
    base = parse_offset(planted["none"])
    plus = parse_offset(planted["plus"]) - base
    minus = parse_offset(planted["minus"]) - base
    # +15 mV below the BL pin needs 15 mV more input; a swapped sign or a factor of 2 misses.
    assert plus == pytest.approx(15.0, abs=1.5)
    assert minus == pytest.approx(-15.0, abs=1.5)
    assert plus - minus == pytest.approx(30.0, abs=2.0)


@pytest.mark.parametrize("case", ["sa_stuck_low.spice", "sa_stuck_high.spice"])
def test_amplifier_that_never_flips_prints_no_number(case):
    log = run(deck(CASES / case))
    with pytest.raises(ValueError):
        parse_offset(log)


@pytest.mark.parametrize("log", ["", "offset_mv = failed\n", "offset_mv = 1.2x\n",
                                 "offset_mv = 1.0\noffset_mv = 2.0\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ValueError):
        parse_offset(log)
