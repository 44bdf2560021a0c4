import subprocess
import sys
from pathlib import Path

import pytest

from lif import mimcap

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two squares on MEM, one on VTH
.subckt cell MEM ITH VSS
X1 mem VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X2 mem VSS sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X3 ith VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 VSS mem 1.12e-13
C1 ith VSS 140f
C2 ith mem 2.0e-15
.ends
"""
COUPLING = {(14.0, 14.0): 18e-15, (25.0, 25.0): 55e-15}


def capacitors(lines):
    values = {}
    for line in lines:
        match = mimcap.CAPACITOR.match(line)
        if match:
            values[frozenset((match.group(2), match.group(3)))] = mimcap.farads(match.group(4))
    return values


def test_each_square_is_taken_from_its_own_pair():
    lines, removal = mimcap.strip(NETLIST.splitlines(), COUPLING)
    values = capacitors(lines)
    assert values[frozenset(("mem", "VSS"))] == pytest.approx(112e-15 - 36e-15)
    assert values[frozenset(("ith", "VSS"))] == pytest.approx(140e-15 - 55e-15)
    assert values[frozenset(("ith", "mem"))] == pytest.approx(2e-15)
    assert removal[frozenset(("mem", "VSS"))] == pytest.approx(36e-15)
    assert len(lines) == len(NETLIST.splitlines())


def test_units_are_read():
    assert mimcap.farads("18.0108f") == pytest.approx(18.0108e-15)
    assert mimcap.farads("1.2e-13") == pytest.approx(1.2e-13)
    with pytest.raises(mimcap.NetlistError):
        mimcap.farads("12x")


def test_a_square_without_its_capacitor_fails():
    text = NETLIST.replace("C1 ith VSS 140f\n", "")
    with pytest.raises(mimcap.NetlistError, match="no capacitor"):
        mimcap.strip(text.splitlines(), COUPLING)


def test_more_coupling_than_capacitance_fails():
    text = NETLIST.replace("1.12e-13", "3.0e-14")
    with pytest.raises(mimcap.NetlistError, match="less than"):
        mimcap.strip(text.splitlines(), COUPLING)


def test_an_unknown_square_size_fails():
    with pytest.raises(mimcap.NetlistError, match="no plate coupling"):
        mimcap.strip(NETLIST.splitlines(), {(14.0, 14.0): 18e-15})


def test_a_garbled_value_fails():
    text = NETLIST.replace("140f", "14o0f")
    with pytest.raises(mimcap.NetlistError):
        mimcap.strip(text.splitlines(), COUPLING)


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lif.mimcap", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()
