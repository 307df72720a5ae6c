"""Tests of the bisection deck benches/sa_offset_replica.sp and of tools/gen_sa_edge.py.

The deck's own logic (its bracket, its bisection and its measures) is run on the typical models
without mismatch, with the replica column's schematic firing SAE, and known inputs:
- an input imbalance planted as a series voltage on the amplifier's BL pin (the deck's zero-volt
  probe VBLI given +15 mV, then -15 mV) must move offset_mv by +15 mV and -15 mV;
- amplifiers that never flip (tests/cases/sa_stuck_*.spice) must not print a number;
- a missing or garbled figure must fail to parse.
gen_sa_edge's twin must hold sa_offset's SAE section in place of the replica deck's, and a deck
without its section headings must stop it. Needs ngspice and the kit under PDK_ROOT; without them
the tests fail.
"""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_sa_edge  # noqa: E402

BENCH = ROOT / "benches" / "sa_offset_replica.sp"
CELL = ROOT / "cells" / "nutick_sa.spice"
# the blocks that fire SAE in the deck, as schematics (signoff gives the drawn column's extraction)
FIRING = [ROOT / "cells" / "nutick_replica.spice", ROOT / "cells" / "nutick_rwldrv.spice"]
CASES = ROOT / "tests" / "cases"
PROBE = "VBLI bl blp 0\n"

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def parse_offset(log):
    """The offset_mv figure of a run's output: one number, or an error."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"offset_mv printed {len(found)} times")
    return float(found[0])  # 'failed' or any other word raises ValueError


def deck(cell, plant_v=None, text=None):
    """The deck with typical models, 27 C, 1.8 V; plant_v puts a series voltage on BL's pin."""
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    gates = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = BENCH.read_text() if text is None else text
    assert text.count(PROBE) == 1, "the deck's BL probe line has changed"
    if plant_v is not None:
        # v(bl) - v(blp) = plant_v: the pin sits plant_v below the source, so the amplifier
        # needs plant_v more of BL - BLB to flip.
        text = text.replace(PROBE, f"VBLI bl blp {plant_v}\n")
    title, body = text.split("\n", 1)
    includes = "".join(f".include {f}\n" for f in [gates, *FIRING, cell])
    head = f"{title}\n.lib {lib} tt\n.temp 27\n.param vdd=1.8\n{includes}.option num_threads=1\n"
    return head + body


def run(text):
    with tempfile.TemporaryDirectory() as tmp:
        path = Path(tmp) / "deck.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                              timeout=600, cwd=tmp)
        return done.stdout + done.stderr


@pytest.fixture(scope="module")
def planted():
    cases = {"none": None, "plus": 0.015, "minus": -0.015}
    with ThreadPoolExecutor(2) as pool:
        logs = dict(zip(cases, pool.map(lambda v: run(deck(CELL, v)), cases.values())))
    return logs


def test_nominal_offset_is_small(planted):
    assert abs(parse_offset(planted["none"])) < 1.0


def test_planted_imbalance_moves_offset_both_ways(planted):
    base = parse_offset(planted["none"])
    plus = parse_offset(planted["plus"]) - base
    minus = parse_offset(planted["minus"]) - base
    # +15 mV below the BL pin needs 15 mV more input; a swapped sign or a factor of 2 misses.
    assert plus == pytest.approx(15.0, abs=0.5)
    assert minus == pytest.approx(-15.0, abs=0.5)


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


@pytest.mark.parametrize("log", ["", "offset_mv = failed\n", "offset_mv = 1.2x\n",
                                 "offset_mv = 1.0\noffset_mv = 2.0\n"])
def test_missing_or_garbled_figure_fails(log):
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
