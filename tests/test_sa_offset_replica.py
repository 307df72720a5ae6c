"""Tests of the bisection deck benches/sa_offset_replica.sp and of tools/gen_sa_edge.py.

The deck's own logic (its bracket, its bisection and its measures) is run on the typical models
without mismatch, with the replica column's schematic firing SAE, and known inputs:
- an input imbalance planted as a series voltage on the amplifier's BL pin (the deck's zero-volt
  probe VBLI given +15 mV, then -15 mV) must move offset_mv by +15 mV and -15 mV;
- amplifiers that never flip (tests/cases/sa_stuck_*.spice) must not print a number;
- a missing or garbled figure must fail to parse (tests/test_sa_offset.py, whose parse this uses).
gen_sa_edge's twin must hold sa_offset's SAE section in place of the replica deck's, and a deck
without its section headings must stop it. Needs ngspice and the kit under PDK_ROOT; without them
the tests fail.
"""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_sa_edge  # noqa: E402
import test_sa_offset as ramp  # noqa: E402  (the offset bench's tests: their deck, run and parse)

BENCH = ROOT / "benches" / "sa_offset_replica.sp"
CELL = ramp.CELL
CASES = ramp.CASES
parse_offset, run = ramp.parse_offset, ramp.run
# the blocks that fire SAE in the deck, as schematics (signoff gives the drawn column's extraction)
FIRING = [ROOT / "cells" / "nutick_replica.spice", ROOT / "cells" / "nutick_rwldrv.spice"]


def deck(cell, plant_v=None):
    """The replica deck as the offset bench's tests build theirs, with the kit's cells and the
    blocks that fire SAE included."""
    gates = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return ramp.deck(cell, plant_v, bench=BENCH, includes=[gates, *FIRING])


@pytest.fixture(scope="module")
def planted():
    return ramp.planted_logs(deck)


def test_nominal_offset_is_small_and_a_planted_imbalance_moves_it_both_ways(planted):
    base = parse_offset(planted["none"])
    assert abs(base) < 1.0
    # +15 mV below the BL pin needs 15 mV more input; a swapped sign or a factor of 2 misses. The
    # bisection resolves 0.16 mV, so the bar is tighter than the ramp's 0.5 mV steps allow.
    assert parse_offset(planted["plus"]) - base == pytest.approx(15.0, abs=0.5)
    assert parse_offset(planted["minus"]) - base == pytest.approx(-15.0, abs=0.5)


def test_other_figures_are_printed_and_plausible(planted):
    log = planted["none"]
    fig = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)
           if re.fullmatch(r"[-+0-9.eE]+", v)}
    # the amplifier decides faster on a larger input; the replica column's SAE edge, not the buffer's
    assert fig["resolve_ps_100"] < fig["resolve_ps_25"] < fig["resolve_ps_10"] < 400
    assert 100 < fig["sae_rise_ps"] < 250
    assert 2 < fig["cin_bl_ff"] < 10 and 2 < fig["cin_sae_ff"] < 10


@pytest.mark.parametrize("case", ["sa_stuck_low.spice", "sa_stuck_high.spice"])
def test_amplifier_that_never_flips_prints_no_number(case):
    log = run(deck(CASES / case))
    assert "the bracket does not hold the flip" in log
    with pytest.raises(ValueError):
        parse_offset(log)


def test_twin_swaps_the_sae_section_and_keeps_the_rest():
    rep, off = BENCH.read_text(), (ROOT / "benches/sa_offset.sp").read_text()
    twin = gen_sa_edge.twin(rep, off)
    assert twin.startswith("sa_offset_buffered:")
    assert "Xrep " not in twin and "XB2P " in twin
    assert re.search(r"(?m)^XDUT .* nutick_sa$", twin)
    # the amplifier stays ahead of the SAE blocks, so that its mismatch draw is the same
    assert twin.index("XDUT ") < twin.index("XB1P ")
    assert rep.index("XDUT ") < rep.index("Xrep ")
    assert twin.split("* --- Inputs:", 1)[1] == rep.split("* --- Inputs:", 1)[1]


def test_twin_fails_without_the_headings():
    rep, off = BENCH.read_text(), (ROOT / "benches/sa_offset.sp").read_text()
    with pytest.raises(gen_sa_edge.GenError):
        gen_sa_edge.twin(rep.replace("* --- Inputs:", "* --- inputs:"), off)
    with pytest.raises(gen_sa_edge.GenError):
        gen_sa_edge.twin(rep, off.replace("* --- SAE:", "* SAE:"))
