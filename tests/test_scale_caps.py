"""Tests of tools/scale_caps.py on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import scale_caps as sc  # noqa: E402

NET = ("* test netlist\n.subckt top A B VSS\n"
       "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 pd=1 as=0.1 ps=1\n"
       "C0 A VSS 2f\n"
       "C1 A B 0.5f $ **FLOATING\n"
       "C2 B VSS 0\n"
       "c3 B VSS 1p\n"
       ".ends\n")


def caps(text):
    return {l.split()[0]: sc.farads(l.split()[3]) for l in text.splitlines() if l[:1] in "Cc"}


def test_every_capacitor_scaled_and_the_rest_kept():
    out, count, before, after = sc.scale(NET, 1.15)
    assert count == 4
    c = caps(out)
    assert c["C0"] == pytest.approx(2.3e-15)
    assert c["C1"] == pytest.approx(0.575e-15)
    assert c["C2"] == 0.0
    assert c["c3"] == pytest.approx(1.15e-12)          # picofarads read as such, not as femto
    assert before == pytest.approx(1002.5e-15) and after == pytest.approx(1.15 * 1002.5e-15)
    assert "$ **FLOATING" in out                        # what follows the value is kept
    assert [l for l in out.splitlines() if not l[:1] in "Cc"] == \
           [l for l in NET.splitlines() if not l[:1] in "Cc"]


def test_low_and_high_move_the_opposite_ways():
    low, high = caps(sc.scale(NET, 0.85)[0]), caps(sc.scale(NET, 1.15)[0])
    assert low["C0"] < 2e-15 < high["C0"]
    assert high["C0"] / low["C0"] == pytest.approx(1.15 / 0.85)


@pytest.mark.parametrize("text", [NET.replace("C0 A VSS 2f", "C0 A VSS 2x"),
                                  NET.replace("C0 A VSS 2f", "C0 A VSS"),
                                  NET.replace("C0 A VSS 2f", "C0 A VSS -2f"),
                                  "* no capacitor\n.subckt top A\n.ends\n"])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(sc.ScaleError):
        sc.scale(text, 1.1)


@pytest.mark.parametrize("factor", [0, -1.0, float("nan")])
def test_factor_must_be_positive(factor):
    with pytest.raises(sc.ScaleError):
        sc.scale(NET, factor)


def test_command_line(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NET)
    ok = subprocess.run([sys.executable, str(ROOT / "tools/scale_caps.py"), str(src), str(dst), "2"],
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert caps(dst.read_text())["C0"] == pytest.approx(4e-15)
    for args in ([str(tmp_path / "missing.spice"), str(dst), "2"], [str(src), str(dst), "two"]):
        bad = subprocess.run([sys.executable, str(ROOT / "tools/scale_caps.py"), *args],
                             capture_output=True, text=True)
        assert bad.returncode != 0
