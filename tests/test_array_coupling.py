import subprocess
import sys

import pytest

from cdac import coupling, plan

from conftest import ROOT, extracted_copy

BITS = {f"B{bit}": bit for bit in range(8)}
LIMIT = 0.05


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
def test_block_array_weight_errors_stay_within_budget(tmp_path, unit):
    _, netlist = extracted_copy(tmp_path, f"cc_array_{unit}", unit)
    report = coupling.report(netlist.read_text(), f"cc_array_{unit}", BITS)
    worst, bit = report.worst
    assert worst <= LIMIT, f"bit {bit} is off by {worst:.4f} LSB"

    # every bit 4 to 7 unit carries the same top-plate metal, so the extra coupling
    # to TOP per unit may differ only by the few aF of the trunks below
    per_unit = [entry.to_top / entry.units for entry in report.bits if entry.on_top]
    assert max(per_unit) - min(per_unit) < 0.05e-15


def test_long_strap_over_one_unit_fails_the_budget(tmp_path):
    copy, netlist = extracted_copy(tmp_path, "cc_array_u6", patch=ROOT / "tests" / "cases" / "long_strap.patch")
    run = subprocess.run([sys.executable, "-m", "cdac.coupling", str(netlist), "--cell", "cc_array_u6"],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 1
    assert "bit 4 is off by" in run.stderr
