"""Tests of tools/merge_parallel.py on small netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel as mp  # noqa: E402

HEAD = "* test netlist\n.subckt top A B G VSS\n"
TAIL = "C0 A VSS 1.5f\n.ends\n"
N = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [mp.parse_mos(l) for l in text.splitlines() if l.startswith("X")]


def test_parallel_fingers_merge_with_their_junctions_kept():
    # three fingers of one device, the middle one turned round (A as source), with unequal areas
    text = HEAD + (
        f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.5\n"
        f"X1 B G A VSS {N} ad=0.2 pd=2 as=0.05 ps=0.5 w=0.42 l=0.5\n"
        f"X2 A G B VSS {N} ad=0.4 pd=4 as=0 ps=0 w=0.42 l=0.5\n") + TAIL
    out, n_in, n_out = mp.merge_text(text)
    assert (n_in, n_out) == (3, 1)
    d = devices(out)[0]
    assert d["m"] == 3
    # on A: 0.1 + 0.05 + 0.4 = 0.55 um^2 and 1 + 0.5 + 4 = 5.5 um in all, over m = 3
    assert (d["d"], d["s"]) == ("A", "B")
    assert d["params"]["ad"] == pytest.approx(0.55 / 3)
    assert d["params"]["pd"] == pytest.approx(5.5 / 3)
    # on B: 0.3 + 0.2 + 0 = 0.5 um^2 and 3 + 2 + 0 = 5 um
    assert d["params"]["as"] == pytest.approx(0.5 / 3)
    assert d["params"]["ps"] == pytest.approx(5.0 / 3)
    assert d["params"]["w"] == 0.42 and d["params"]["l"] == 0.5
    # the capacitor passes through
    assert "C0 A VSS 1.5f" in out


def test_an_existing_m_counts_as_that_many_fingers():
    text = HEAD + (f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 m=2\n"
                   f"X1 A G B VSS {N} ad=0.4 pd=4 as=0.4 ps=4 w=1 l=0.15\n") + TAIL
    d = devices(mp.merge_text(text)[0])[0]
    assert d["m"] == 3
    assert d["params"]["ad"] == pytest.approx((2 * 0.1 + 0.4) / 3)


@pytest.mark.parametrize("second", [
    f"X1 A A B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5",          # another gate
    f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.5",          # another width
    f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",         # another length
    f"X1 A G VSS VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5",        # another source
    "X1 A G B VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5",  # another kind
])
def test_devices_not_in_parallel_stay_apart(second):
    text = HEAD + f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n" + second + "\n" + TAIL
    out, n_in, n_out = mp.merge_text(text)
    assert (n_in, n_out) == (2, 2)
    assert all(d["m"] == 1 for d in devices(out))


def test_continuation_lines_are_read():
    text = HEAD + f"X0 A G B VSS {N} ad=0.1 pd=1\n+ as=0.1 ps=1 w=0.42 l=0.5\n" \
                  f"X1 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n" + TAIL
    d = devices(mp.merge_text(text)[0])[0]
    assert d["m"] == 2


@pytest.mark.parametrize("bad", [
    f"X0 A G B VSS {N} ad=0.1 pd w=0.42 l=0.5",          # a parameter without a value
    f"X0 A G B VSS {N} ad=0.1x pd=1 w=0.42 l=0.5",       # not a number
    f"X0 A G B {N} w=0.42 l=0.5",                        # a terminal missing
    f"X0 A G B VSS {N} ad=0.1 pd=1",                     # no w or l
    f"X0 A G B VSS {N} w=0.42 l=0.5 m=1.5",              # m not a count
])
def test_garbled_transistor_lines_fail(bad):
    with pytest.raises(mp.MergeError):
        mp.merge_text(HEAD + bad + "\n" + TAIL)


def test_no_subckt_or_no_transistor_fails():
    with pytest.raises(mp.MergeError):
        mp.merge_text(f"X0 A G B VSS {N} w=0.42 l=0.5\n")
    with pytest.raises(mp.MergeError):
        mp.merge_text(HEAD + TAIL)


def test_command_fails_on_a_missing_file(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"),
                        str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_capacitors_come_out_in_one_order_whatever_the_input_order():
    caps = ["C0 A VSS 1.5f", "C1 B A 0.2f $ **FLOATING", "C2 A B 0.1f", "C3 G VSS 0"]
    mos = f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n"
    one = "* test netlist\n.subckt top A B G VSS\n" + mos + "\n".join(caps) + "\n.ends\n"
    two = "* test netlist\n.subckt top A B G VSS\n" + mos + "\n".join(reversed(caps)) + "\n.ends\n"
    out_one, out_two = mp.merge_text(one)[0], mp.merge_text(two)[0]
    assert out_one == out_two
    written = [l for l in out_one.splitlines() if l.startswith("C")]
    # by the two nets (A-B before A-VSS before G-VSS), then the value; renamed in that order
    assert written == ["C0 A B 0.1f", "C1 B A 0.2f $ **FLOATING", "C2 A VSS 1.5f", "C3 G VSS 0"]
    assert out_one.index("X0 ") < out_one.index("C0 ") < out_one.index(".ends")


def test_garbled_capacitor_fails():
    text = HEAD + f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n" + "C9 A VSS 1.5q\n.ends\n"
    with pytest.raises(mp.MergeError):
        mp.merge_text(text)


def test_two_subcircuits_fail():
    text = HEAD + f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n.ends\n" + \
        ".subckt other A B G VSS\n" + f"X0 A G B VSS {N} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5\n.ends\n"
    with pytest.raises(mp.MergeError, match="subcircuits"):
        mp.merge_text(text)


def test_fingers_with_drain_on_source_keep_both_junctions_on_that_net():
    # a dummy's fingers: drain, gate and source on one net (as the bank's end slices have them)
    text = HEAD + (
        f"X0 A A A VSS {N} ad=0.3 pd=3 as=0.1 ps=1 w=0.42 l=0.5\n"
        f"X1 A A A VSS {N} ad=0.5 pd=5 as=0.0 ps=0 w=0.42 l=0.5\n") + TAIL
    out, n_in, n_out = mp.merge_text(text)
    assert (n_in, n_out) == (1 + 1, 1)
    d = devices(out)[0]
    assert d["m"] == 2
    p = d["params"]
    # all 0.9 um^2 and 9 um of junction stay on A, split per finger, none lost or doubled
    assert (p["ad"] + p["as"]) * 2 == pytest.approx(0.9)
    assert (p["pd"] + p["ps"]) * 2 == pytest.approx(9.0)
