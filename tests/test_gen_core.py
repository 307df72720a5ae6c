"""Tests of tools/gen_core.py: the committed core and its per-block variant are the generator's
output, the variant is the core's netlist with only the supplies renamed, and a core line that the
variant can not place stops the generator."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_core  # noqa: E402

PINS = [pin for pin, _ in gen_core.SPLIT_SUPPLIES]


def generated(*args):
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_core.py"), *args],
                       capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return p.stdout


def body(lines, name):
    """The element lines of subcircuit name, comments and blank lines left out."""
    out, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            out.append(line)
    return out


def test_committed_core_is_the_generators():
    assert (ROOT / "cells" / "nutick_core.spice").read_text() == generated()


def test_committed_variant_is_the_generators():
    assert (ROOT / "benches" / "nutick_core_split.spice").read_text() == generated("--split")


def test_variant_is_the_core_with_its_supplies_renamed():
    core = gen_core.core_lines()
    split = gen_core.split_lines(core)
    core_sub = next(l.split() for l in core if l.startswith(".subckt"))
    split_sub = next(l.split() for l in split if l.startswith(".subckt"))
    assert split_sub[1] == "nutick_core_split"
    assert split_sub[2:2 + len(PINS)] == PINS
    assert split_sub[2 + len(PINS):] == core_sub[3:]
    renamed = [re.sub(r"\bVDD_[A-Z]+\b", "VDD", l) for l in body(split, "nutick_core_split")]
    assert renamed == body(core, "nutick_core")
    assert not any(l.startswith(".include") for l in split)


def test_each_block_on_its_own_pin():
    split = body(gen_core.split_lines(gen_core.core_lines()), "nutick_core_split")
    first = {l.split()[0]: l.split()[1] for l in split if l.startswith("X")}
    assert first["Xctrl"] == "VDD_CTRL"
    assert first["Xrowdec"] == "VDD_ROWDEC"
    assert first["Xarray"] == "VDD_ARRAY"
    assert first["Xrep"] == "VDD_REPLICA"
    assert {first[f"Xcol{c}"] for c in range(16)} == {"VDD_COLIO"}
    assert {first[f"Xsa{c}"] for c in range(16)} == {"VDD_SA"}
    assert not any(re.search(r"\bVDD\b", l) for l in split)


def with_line(extra):
    core = gen_core.core_lines()
    k = next(i for i, l in enumerate(core) if l.startswith(".ends"))
    return core[:k] + [extra] + core[k:]


@pytest.mark.parametrize("extra, says", [
    ("Xnew VDD VSS SAE nutick_extra", "Xnew"),            # an instance of no known block
    ("Xsa16 VSS VDD BL0 BLB0 SAE Q0 nutick_sa", "first pin"),  # VDD not the first pin
    ("Cvdd VDD VSS 10f", "Cvdd"),                         # an element straight on VDD
])
def test_a_line_the_variant_can_not_place_stops_it(extra, says):
    with pytest.raises(gen_core.SplitError, match=says):
        gen_core.split_lines(with_line(extra))


def test_a_pin_that_feeds_nothing_stops_it():
    core = [l for l in gen_core.core_lines() if not l.startswith("Xarray")]
    with pytest.raises(gen_core.SplitError, match="VDD_ARRAY"):
        gen_core.split_lines(core)


def test_the_command_fails_on_an_unknown_option():
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_core.py"), "--spilt"],
                       capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert p.returncode != 0 and p.stdout == ""
