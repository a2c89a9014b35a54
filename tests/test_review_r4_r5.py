import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cdac import coupling, plan
from tiles.mim import mim_capacitance, unit_shapes

from conftest import ROOT, extracted_copy

CASES = ROOT / "tests" / "cases"
BITS = {f"B{bit}": bit for bit in range(8)}
UNITS = sorted(plan.UNITS)
FEMTO = 1e-15
ATTO = 1e-18

# budget of every non-alpha error together, in LSB
LIMIT = 0.05

# every bit 4 to 7 unit carries the same top-plate metal, so only the few aF of
# the trunks below may differ
SPREAD = 0.05 * FEMTO

# An LSB-side plate's coupling c to TOP weighs 16 c/Cu LSB, so 0.2 fF costs 0.04 LSB
# on u6. The 0.5 um met2 route under Cs of design review R5 gives about 0.9 fF.
TOP_BOUND = 0.2 * FEMTO


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """extracted(unit, case): the copy and netlist of each case, extracted once for the module."""
    done = {}

    def extracted(unit, case=None):
        if (unit, case) not in done:
            folder = tmp_path_factory.mktemp(f"{Path(case).stem if case else 'drawn'}_{unit}")
            done[(unit, case)] = extracted_copy(folder, "cdac8", unit, CASES / case if case else None)
        return done[(unit, case)]

    return extracted


def report(netlist):
    return coupling.report(netlist.read_text(), "cdac8", BITS)


def report_command(copy, netlist):
    """Exit code and error text of the coupling report on the netlist."""
    run = subprocess.run([sys.executable, "-m", "cdac.coupling", str(netlist), "--cell", "cdac8"],
                         cwd=copy, capture_output=True, text=True)
    print(run.stdout)
    return run.returncode, run.stderr


# hand figures

def magic(entry):
    """aF/um2 or aF/um of one capacitance line of Magic's sky130A extraction, nominal
    style, which comes first in the tech file."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    tech = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    pattern = r"\s+".join(map(re.escape, entry.split()))
    match = re.search(rf"^\s*{pattern}\s+([\d.]+)\s*$", tech.read_text(), re.MULTILINE)
    assert match, f"no line '{entry}' in {tech}"
    return float(match.group(1))


def plate_width(unit):
    side = plan.unit_size(unit)
    return unit_shapes(side, side, plan.PAD).plate[2] / 1000


def strap_by_hand(unit):
    """Bit 4's extra capacitance to TOP (F) from the long strap.

    The strap is 1 um of met4 across the plate, 1.5 um of which the pad already
    covers. Its two long edges are new outside the pad, and the pad loses 1 um of
    each side edge. On u6 that is 5.07 um2 and 8.14 um of edge, 1.00 fF. The
    review's 1.4 fF is a bare 1 x 6 um strap, 504 aF of area and 846 aF of edge.
    """
    covered = plate_width(unit) - plan.PAD
    return (magic("defaultoverlap allm4 metal4 allm3 metal3") * covered
            + magic("defaultsideoverlap allm4 metal4 allm3 metal3") * (2 * covered - 2)) * ATTO


def route_by_hand(unit):
    """B1's capacitance to TOP (F) from 0.5 um of met2 across the Cs plate.

    Both long edges of the strip lie under the plate, and the plate's edge stands
    over the strip where it leaves. On u6, 3.29 um2 at 86.19 aF/um2, 13.14 um at
    44.43 aF/um and 0.5 um at 69.85 aF/um give 0.90 fF, the review's figure.
    """
    width = plate_width(unit)
    return (magic("defaultoverlap allm3 metal3 allm2 metal2") * 0.5 * width
            + magic("defaultsideoverlap allm2 metal2 allm3 metal3") * 2 * width
            + magic("defaultsideoverlap allm3 metal3 allm2 metal2") * 0.5) * ATTO


def error_by_hand(added, weight, unit):
    """Change of a bit's weight error (LSB) when its plate gains added (F) to TOP.

    The step is 16 added/Cu LSB, and the end-point LSB takes weight/255 of it back.
    """
    side = plan.unit_size(unit)
    return 16 * added / mim_capacitance(side, side)[0] * (1 - weight / 255)


# R4: top-plate metal over the units

@pytest.mark.parametrize("unit", UNITS)
def test_r4_msb_side_units_gain_equal_coupling_to_top(block, unit):
    _, netlist = block(unit)
    per_unit = {entry.net: entry.to_top / entry.units for entry in report(netlist).bits if entry.on_top}
    print(unit, ", ".join(f"{net} {value / FEMTO:.3f} fF" for net, value in per_unit.items()))
    assert max(per_unit.values()) - min(per_unit.values()) < SPREAD


def case_against_drawn(block, unit, case, bit, by_hand):
    """The coupling report of the case fails on bit, and bit's reports on the drawn block
    and on the case, with the coupling to TOP that the case adds (F)."""
    _, drawn = block(unit)
    copy, netlist = block(unit, case)
    code, errors = report_command(copy, netlist)
    assert code == 1 and f"bit {bit} is off by" in errors, errors

    before, after = report(drawn), report(netlist)
    added = after.bits[bit].to_top - before.bits[bit].to_top
    print(f"{unit}: bit {bit} gains {added / FEMTO:.3f} fF ({by_hand / FEMTO:.3f} fF by hand), "
          f"error {before.errors[bit]:+.4f} to {after.errors[bit]:+.4f} LSB")
    return before, after, added


@pytest.mark.parametrize("unit", UNITS)
def test_r4_long_strap_over_one_unit_fails_the_budget(block, unit):
    before, after, added = case_against_drawn(block, unit, "long_strap.patch", 4, strap_by_hand(unit))
    assert added == pytest.approx(strap_by_hand(unit), rel=0.15)
    assert after.errors[4] - before.errors[4] == pytest.approx(error_by_hand(added, 16, unit), abs=0.01)
    assert after.errors[4] > 2 * LIMIT


# R5: bottom-plate routes under Cs

@pytest.mark.parametrize("unit", UNITS)
def test_r5_lsb_side_plates_stay_off_top(block, unit):
    _, netlist = block(unit)
    lsb = [entry for entry in report(netlist).bits if not entry.on_top]
    print(unit, ", ".join(f"{entry.net} {entry.to_top / FEMTO:.3f} fF" for entry in lsb))
    assert max(entry.to_top for entry in lsb) < TOP_BOUND


@pytest.mark.parametrize("unit", UNITS)
def test_r5_route_under_cs_fails_the_budget(block, unit):
    before, after, added = case_against_drawn(block, unit, "route_under_cs.patch", 1, route_by_hand(unit))
    assert after.bits[1].to_top > TOP_BOUND
    assert added == pytest.approx(route_by_hand(unit), rel=0.15)
    assert after.errors[1] - before.errors[1] == pytest.approx(error_by_hand(added, 2, unit), abs=0.01)
