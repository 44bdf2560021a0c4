import subprocess
import sys
from pathlib import Path

import pytest

from lif import area

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def test_known_cell():
    totals = area.cell_area(CASES / "area_cell.spice")
    assert totals["sky130_fd_pr__nfet_01v8"] == pytest.approx(4.0)
    assert totals["sky130_fd_pr__cap_mim_m3_1"] == pytest.approx(11.5 * 11.5)
    assert sum(totals.values()) == pytest.approx(136.25)


def test_width_and_length_not_swapped_for_the_resistor():
    _, footprint = area.device_area("XR1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=40")
    assert footprint == pytest.approx((0.35 + 1.0) * (40 + 2.0))


def run_area(*cells):
    return subprocess.run([sys.executable, "-m", "lif.area", *map(str, cells)],
                          cwd=ROOT, capture_output=True, text=True)


def test_estimate_printed():
    result = run_area(CASES / "area_cell.spice")
    assert result.returncode == 0
    assert "estimate_mm2 = 0.0003" in result.stdout


@pytest.mark.parametrize("name", ["area_garbled.spice", "empty.txt", "missing.spice"])
def test_bad_input_fails(name):
    assert run_area(CASES / name).returncode != 0
