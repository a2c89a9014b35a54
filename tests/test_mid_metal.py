from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from cdac import plan
from tiles import mim_capacitance

from conftest import ROOT, command_figures, project_copy, signoff_sim

PATCH = ROOT / "tests" / "faults" / "mid_metal.patch"
MET4 = (71, 20)
UNIT_AREAS = 25

# Magic's met4 over met3 (defaultoverlap and defaultsideoverlap of sky130A.tech), F/um2 and F/um
AREA_CAP = 84.03e-18
EDGE_CAP = 70.52e-18

# The hand figure counts the plate alone. The strap to MID's route adds 0.02 to 0.03
# of alpha and Magic reads the plate itself 2 to 3% higher, so the extracted figure
# is about 5% above. 15% holds that with room, and a factor of 2 either way still
# misses by 50% or more.
TOLERANCE = 0.15


def met4_rectangles(path):
    """Every met4 rectangle of the one cell in a GDS, corners rounded to the nm."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return {tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == MET4}


@pytest.fixture(scope="module", params=sorted(plan.UNITS))
def block_pair(request, tmp_path_factory):
    """The parasitics bench at tt 27 C on the extracted block, without and with the fault."""
    unit = request.param
    folder = tmp_path_factory.mktemp(f"mid_metal_{unit}")
    with ThreadPoolExecutor(2) as pool:
        copies = {name: pool.submit(project_copy, folder / name, unit, patch)
                  for name, patch in (("clean", None), ("patched", PATCH))}
        copies = {name: future.result() for name, future in copies.items()}
        runs = {name: pool.submit(signoff_sim, "parasitics", ["tt_27"], folder / name / "out", unit, False, copy)
                for name, copy in copies.items()}
        runs = {name: future.result()["tt_27"] for name, future in runs.items()}
    for name, run in runs.items():
        assert (run / "command.log").is_file(), f"no parasitics run on the {name} {unit} block"
    return unit, copies, runs


def test_added_alpha_by_hand(block_pair):
    unit, copies, runs = block_pair
    side = plan.unit_size(unit)
    gds = {name: copy / "build" / unit / "gds" / "cdac8.gds" for name, copy in copies.items()}
    added = met4_rectangles(gds["patched"]) - met4_rectangles(gds["clean"])
    x0, y0, x1, y1 = max(added, key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    width, height = x1 - x0, y1 - y0
    assert width * height == pytest.approx(UNIT_AREAS * side ** 2, rel=1e-9)

    cu = mim_capacitance(side, side)[0]
    by_hand = (width * height * AREA_CAP + 2 * (width + height) * EDGE_CAP) / cu
    alpha = {name: command_figures(run, ["alpha_lsb_node"])["alpha_lsb_node"] for name, run in runs.items()}
    extracted = alpha["patched"] - alpha["clean"]
    print(f"{unit} tt 27 C: plate {width:g} x {height:g} um, added alpha {by_hand:.4f} by hand and "
          f"{extracted:.4f} extracted ({alpha['clean']:.4f} to {alpha['patched']:.4f})")
    assert extracted == pytest.approx(by_hand, rel=TOLERANCE)


def test_plate_stays_out_of_top_reach(block_pair):
    unit, _, runs = block_pair
    coupling = {name: command_figures(run, ["c_mid_top_ff"])["c_mid_top_ff"] for name, run in runs.items()}
    print(f"{unit} tt 27 C: MID to TOP {coupling['clean']:.4f} fF clean and {coupling['patched']:.4f} fF patched")
    assert coupling["patched"] == pytest.approx(coupling["clean"], abs=0.01)
