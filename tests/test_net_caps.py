"""Tests of tools/net_caps.py on a small netlist with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import net_caps as nc  # noqa: E402

NET = ("* test\n.subckt top RBL SAE VSS VDD\n"
       "X0 RBL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
       "C0 RBL VSS 2f\n"
       "C1 SAE RBL 0.5f $ **FLOATING\n"
       "C2 VDD RBL 1p\n"
       "C3 G0 VSS 0\n"
       "C4 SAE G0 3f\n"
       ".ends\n")


def test_known_sums_split_by_supply_and_coupling():
    caps = nc.capacitors(NET)
    total, supply, coupling = nc.net_caps(caps, "RBL")
    # 2 fF and 1 pF to the supplies (a picofarad is not read as a femtofarad), 0.5 fF to SAE
    assert total == pytest.approx(1002.5e-15)
    assert supply == pytest.approx(1002e-15) and coupling == pytest.approx(0.5e-15)
    total, supply, coupling = nc.net_caps(caps, "SAE")
    assert (total, supply, coupling) == pytest.approx((3.5e-15, 0.0, 3.5e-15))
    # a zero capacitor still names its net
    assert nc.net_caps(caps, "G0") == pytest.approx((3e-15, 0.0, 3e-15))


@pytest.mark.parametrize("text", [NET.replace("C0 RBL VSS 2f", "C0 RBL VSS 2z"),
                                  NET.replace("C0 RBL VSS 2f", "C0 RBL VSS"),
                                  "* none\n.subckt top A\n.ends\n"])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(nc.CapError):
        nc.net_caps(nc.capacitors(text), "RBL")


def test_unknown_net_fails():
    with pytest.raises(nc.CapError):
        nc.net_caps(nc.capacitors(NET), "RWL")


def test_command_line(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NET)
    ok = subprocess.run([sys.executable, str(ROOT / "tools/net_caps.py"), str(p), "RBL", "SAE"],
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "RBL: 1002.50 fF (to the supplies 1002.00, coupling to other nets 0.50)" in ok.stdout
    assert "all capacitors: 1005.50 fF" in ok.stdout
    bad = subprocess.run([sys.executable, str(ROOT / "tools/net_caps.py"), str(p), "NOPE"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
