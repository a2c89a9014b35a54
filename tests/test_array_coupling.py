import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cdac import coupling, plan

ROOT = Path(__file__).resolve().parents[1]
BITS = {f"B{bit}": bit for bit in range(8)}
LIMIT = 0.05


def extract(root, unit):
    """The netlist that signoff extracts from the array that root's build draws."""
    cell = f"cc_array_{unit}"
    subprocess.run([sys.executable, "-m", "cdac.build", unit], cwd=root, check=True, capture_output=True)
    run = subprocess.run(["signoff", "extract", "signoff/cdac.toml", cell, "-D", f"unit={unit}"],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return root / "build" / "extracted" / f"{cell}.spice"


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
def test_block_array_weight_errors_stay_within_budget(unit):
    netlist = extract(ROOT, unit)
    report = coupling.report(netlist.read_text(), f"cc_array_{unit}", BITS)
    worst, bit = report.worst
    assert worst <= LIMIT, f"bit {bit} is off by {worst:.4f} LSB"

    # every bit 4 to 7 unit carries the same top-plate metal, so the extra coupling
    # to TOP per unit may differ only by the few aF of the trunks below
    per_unit = [entry.to_top / entry.units for entry in report.bits if entry.on_top]
    assert max(per_unit) - min(per_unit) < 0.05e-15


def test_long_strap_over_one_unit_fails_the_budget(tmp_path):
    copy = tmp_path / "project"
    for folder in ("tiles", "cdac", "signoff", "netlist"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "cases" / "long_strap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    netlist = extract(copy, "u6")
    run = subprocess.run([sys.executable, "-m", "cdac.coupling", str(netlist), "--cell", "cc_array_u6"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1
    assert "bit 4 is off by" in run.stderr
