import os
import re
from pathlib import Path

import gdstk
import pytest

from cdac.build import GENERATOR, Block, array, cells, reset_tile
from conftest import ROOT
from tiles import mos, strap
from tiles.cell import Cell, Pin
from tiles.kit import pin_length
from tiles.lef import LefError, closed, lef_text, region
from tiles.lef_check import judge
from tiles.lef_check import main as lef_check

CASE = ROOT / "tests" / "cases" / "strap_met1_met2.lef"


def parse(text):
    """Rectangles in nm by (section, layer), the section OBS or a pin's name."""
    found, section, layer = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            rect = tuple(round(float(value) * 1000) for value in words[1:5])
            found.setdefault((section, layer), []).append(rect)
    return found


def area(rects):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects)


def metal_cell(pin_rect, metal_rect=None, ports=("A",)):
    cell = Cell("probe", ports)
    cell.add("met1", *(metal_rect or pin_rect))
    for port in ports:
        cell.use("INOUT", "SIGNAL", port)
    cell.add_pin("A", "met1", *pin_rect)
    return cell


# rectangle arithmetic

@pytest.mark.parametrize("first, second", [((0, 0, 100, 50), (50, 20, 200, 80)), ((50, 20, 200, 80), (0, 0, 100, 50))])
def test_region_unites_overlaps_in_either_order(first, second):
    rects = region([first, second])
    assert area(rects) == 100 * 50 + 150 * 60 - 50 * 30
    assert not region([first, second], rects)


def test_region_takes_holes_out_and_leaves_no_overlap():
    rects = region([(0, 0, 300, 300)], [(100, 100, 200, 200)])
    assert area(rects) == 300 * 300 - 100 * 100
    assert area(region(rects)) == area(rects)
    assert region([(120, 120, 180, 180)], rects) == [(120, 120, 180, 180)]


def test_closed_merges_cuts_only_at_their_spacing():
    # via cuts of 150 nm at via.2's 170 nm become one rectangle, at 175 nm they stay apart
    tight = [(x, 0, x + 150, 150) for x in (0, 320, 640)]
    loose = [(x, 0, x + 150, 150) for x in (0, 325, 650)]
    assert closed(tight, 85) == [(0, 0, 790, 150)]
    assert closed(loose, 85) == loose


def test_pin_length_meets_the_area_rule_on_the_grid():
    # met1 area 0.083 um2 over 0.26 um needs 0.3192 um, so 0.32 um; met4's 0.24 um2 over 0.3 um is 0.8 um
    assert pin_length("met1", 260, 230) == 320
    assert pin_length("met4", 300, 500) == 800
    assert pin_length("met1", 260, 400) == 400


# the writer's refusals

def test_a_pin_with_no_metal_under_it_is_refused():
    cell = metal_cell((0, 0, 500, 500), metal_rect=(1000, 0, 1500, 500))
    with pytest.raises(LefError, match="pin A on met1 .* no drawn met1"):
        lef_text(cell, "test")


def test_a_pin_half_off_its_metal_is_refused():
    cell = metal_cell((0, 0, 500, 500), metal_rect=(0, 0, 500, 250))
    with pytest.raises(LefError, match="pin A on met1 .* no drawn met1"):
        lef_text(cell, "test")


def test_a_pin_of_no_size_is_refused():
    cell = metal_cell((0, 0, 500, 500))
    cell.pins[0] = Pin("A", "met1", (200, 200, 200, 200))
    with pytest.raises(LefError, match=r"pin A on met1 .* breaks m1\.1: met1 0\.0 um wide"):
        lef_text(cell, "test")


@pytest.mark.parametrize("layer, rect, says", [
    ("met4", (0, 0, 0, 500), "empty met4"),
    ("met4", (0, 0, 502, 500), "not a whole number of nm on the grid"),
    ("capm", (0, 0, 500, 500), "bad layer 'capm'"),
])
def test_a_blockage_off_the_grid_empty_or_on_no_routing_layer_is_refused(layer, rect, says):
    with pytest.raises(ValueError, match=says):
        Cell("probe", ()).block(layer, *rect)


def test_a_cell_with_no_shape_is_refused():
    with pytest.raises(LefError, match="empty has no shape"):
        lef_text(Cell("empty", ()), "test")


def test_a_port_with_no_pin_is_refused():
    cell = metal_cell((0, 0, 500, 500), ports=("A", "B"))
    with pytest.raises(LefError, match="port B has no pin"):
        lef_text(cell, "test")


def test_a_port_with_no_direction_is_refused():
    cell = metal_cell((0, 0, 500, 500), ports=("A", "B"))
    cell.uses.pop("B")
    cell.add("met1", 1000, 0, 1500, 500)
    cell.add_pin("B", "met1", 1000, 0, 1500, 500)
    with pytest.raises(LefError, match="port B has no direction"):
        lef_text(cell, "test")


@pytest.mark.parametrize("width, refused", [(135, True), (140, False)])
def test_a_pin_under_the_width_rule_is_refused(width, refused):
    cell = metal_cell((0, 0, width, 600))
    if refused:
        with pytest.raises(LefError, match=r"pin A on met1 .* breaks m1\.1: met1 0\.135 um wide, under 0\.14 um"):
            lef_text(cell, "test")
    else:
        assert "PIN A" in lef_text(cell, "test")


@pytest.mark.parametrize("height, refused", [(315, True), (320, False)])
def test_a_pin_under_the_area_rule_is_refused(height, refused):
    cell = metal_cell((0, 0, 260, height))
    if refused:
        with pytest.raises(LefError, match=r"pin A on met1 .* breaks m1\.6: met1 area 0\.0819 um2, under 0\.083 um2"):
            lef_text(cell, "test")
    else:
        assert "PIN A" in lef_text(cell, "test")


def test_a_supply_needs_no_direction_and_is_power_or_ground():
    cell = Cell("supplies", ("VDD", "VSS"))
    for net, x in (("VDD", 0), ("VSS", 1000)):
        cell.add("met1", x, 0, x + 500, 500)
        cell.add_pin(net, "met1", x, 0, x + 500, 500)
    text = lef_text(cell, "test")
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text


# abstracts of the drawn cells

def test_the_strap_abstract_is_the_expected_text():
    written = lef_text(strap("met1", "met2", 0.5, 10.0, name="strap_met1_met2"), GENERATOR)
    assert written.splitlines()[1:] == CASE.read_text().splitlines()[1:]


def test_the_expected_strap_text_agrees_with_its_gds(tmp_path):
    path = tmp_path / "strap.gds"
    strap("met1", "met2", 0.5, 10.0, name="strap_met1_met2").write_gds(path)
    (gds,) = gdstk.read_gds(str(path)).cells
    expected = CASE.read_text()
    (x0, y0), (x1, y1) = gds.bounding_box()
    assert re.search(rf"SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", expected)
    assert "SIZE 10.000 BY 0.500 ;" in expected

    def boxes(layer, datatype):
        found = []
        for polygon in gds.polygons:
            if (polygon.layer, polygon.datatype) == (layer, datatype):
                (bx0, by0), (bx1, by1) = polygon.bounding_box()
                found.append(tuple(round(value * 1000) for value in (bx0, by0, bx1, by1)))
        return found

    rects = parse(expected)
    pins = boxes(68, 16)
    assert pins and set(pins) == set(rects[("A", "met1")])
    assert region(boxes(68, 20), pins) == rects[("OBS", "met1")] == [(500, 0, 9500, 500)]


def test_origin_takes_the_lower_left_corner_to_the_placement_point():
    cell = mos("nfet", 1.0, 0.15, 1, name="nfet_w1_l0p15_f1")
    x0, y0, x1, y1 = cell.bbox()
    assert (x0, y0) == (-540, -125)
    text = lef_text(cell, GENERATOR)
    assert "  ORIGIN 0.540 0.125 ;\n  SIZE 1.385 BY 2.735 ;" in text
    assert text.splitlines()[0] == f"# Generated by {GENERATOR} from the gdstk geometry of nfet_w1_l0p15_f1; do not edit"


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_met4_and_met5_are_obstructed_over_the_whole_array(unit):
    tile = array(unit)
    outline = tile.bbox()
    found = parse(lef_text(tile, GENERATOR))
    assert not region([outline], found[("OBS", "met5")])
    pins = [rect for (section, layer), rects in found.items() if layer == "met4" and section != "OBS" for rect in rects]
    assert pins and not region([outline], found[("OBS", "met4")] + pins)

    block = parse(lef_text(Block(unit).draw(), GENERATOR))
    for layer in ("met4", "met5"):
        assert not region([outline], block[("OBS", layer)])


@pytest.mark.parametrize("unit, band", [("u6", (20750, -12700, 63735, -1720)), ("u8", (26750, -12700, 79735, -1720))])
def test_met4_and_met5_are_obstructed_over_the_reset_up_to_the_array(unit, band):
    block = Block(unit).draw()
    found = parse(lef_text(block, GENERATOR))
    for layer in ("met4", "met5"):
        assert not region([band], found[("OBS", layer)])

    # every met4 run between the reset's ring and the array, TOP's and MID's among them
    runs = [(x0, max(y0, band[1]), x1, min(y1, band[3])) for layer, x0, y0, x1, y1 in block.shapes
            if layer == "met4" and y0 < band[3] and y1 > band[1]]
    assert len(runs) > 2 and not region(runs, [band])


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_every_block_port_reaches_the_edge_clear_of_other_metal(unit):
    # VSS is the ring's met1, 0.155 um in from the edge that its implant sets
    block = Block(unit).draw()
    x0, y0, x1, y1 = block.bbox()
    assert {pin.net for pin in block.pins} == set(block.ports)
    for pin in block.pins:
        px0, py0, px1, py1 = pin.rect
        gaps = [(px0 - x0, (x0, py0, px0, py1)), (x1 - px1, (px1, py0, x1, py1)),
                (py0 - y0, (px0, y0, px1, py0)), (y1 - py1, (px0, py1, px1, y1))]
        distance, gap = min(gaps)
        assert distance <= 155, pin
        if distance:
            metal = [shape[1:] for shape in block.shapes if shape[0] == pin.layer]
            assert area(region([gap], metal)) == area([gap]), pin


def test_block_pins_carry_their_direction_and_use():
    text = lef_text(Block("u6").draw(), GENERATOR)
    for port, direction, use in (("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"), ("TOP", "OUTPUT", "ANALOG"),
                                 ("VREF", "INPUT", "ANALOG"), ("DP[7]", "INPUT", "SIGNAL"), ("RST", "INPUT", "SIGNAL")):
        assert f"PIN {port}\n    DIRECTION {direction} ;\n    USE {use} ;" in text


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_pins_that_were_too_small_now_hold_their_area(unit):
    shapes = {cell.name: cell for cell in cells(unit)}
    nfet = {pin.net: pin.rect for pin in shapes["nfet_w1_l0p15_f1"].pins}
    assert nfet["S"] == (15, 400, 275, 720) and nfet["D"] == (445, 2290, 705, 2610)
    mid = [pin.rect for pin in reset_tile(unit).pins if pin.net == "MID"]
    assert mid == [(5175, 1805, 5435, 2125)]
    (array_mid,) = [pin.rect for pin in shapes[f"cc_array_{unit}"].pins if pin.net == "MID"]
    assert array_mid[3] - array_mid[1] == 800 and array_mid[1] == -1720


# OpenROAD's reading

TECH = "/kit/sky130_fd_sc_hd__nom.tlef"


def good_log(lefs, pins=1, size=(10000, 500)):
    lines = [f"[INFO ODB-0227] LEF file: {TECH}, created 14 layers, 25 vias"]
    for path in lefs:
        lines += [f"lef-check: reading {path}", f"[INFO ODB-0227] LEF file: {path}, created 1 library cells",
                  f"lef-check: read {path} macro {Path(path).stem} class BLOCK pins {pins} size {size[0]} {size[1]}"]
    return "\n".join(lines + ["lef-check: done"]) + "\n"


@pytest.fixture
def strap_lef(tmp_path):
    path = tmp_path / "strap_met1_met2.lef"
    path.write_text(lef_text(strap("met1", "met2", 0.5, 10.0, name="strap_met1_met2"), GENERATOR))
    return str(path)


def test_a_clean_log_passes(strap_lef):
    assert judge(good_log([strap_lef]), TECH, [strap_lef], 0) == []


def test_a_warning_in_a_cell_is_put_down_to_its_file(strap_lef):
    log = good_log([strap_lef]).replace("created 1 library cells",
                                        "created 1 library cells\n[WARNING ODB-0176] error: undefined layer")
    problems = judge(log, TECH, [strap_lef], 0)
    assert problems == [f"{strap_lef}: [WARNING ODB-0176] error: undefined layer"]


@pytest.mark.parametrize("edit, says", [
    (lambda log: log.replace("lef-check: done\n", ""), "stopped before reading every LEF"),
    (lambda log: re.sub(r"lef-check: read .*\n", "", log), "no macro read"),
    (lambda log: log.replace("pins 1", "pins 2"), "OpenROAD read"),
    (lambda log: log.replace("size 10000 500", "size 500 10000"), "OpenROAD read"),
    (lambda log: log.replace("class BLOCK", "class CORE"), "OpenROAD read"),
    (lambda log: log.replace("created 14 layers", "created 14 layers\nsome unread line"), "technology LEF: some"),
    (lambda log: log.replace("created 1 library cells", "created 0 library cells"), "not one library cell"),
    (lambda log: log + "lef-check: gibberish\n", "unread line"),
])
def test_a_short_or_garbled_log_fails(strap_lef, edit, says):
    problems = judge(edit(good_log([strap_lef])), TECH, [strap_lef], 0)
    assert problems and any(says in problem for problem in problems), problems


def test_a_failed_exit_fails(strap_lef):
    assert judge(good_log([strap_lef]), TECH, [strap_lef], 1) == ["openroad exited with 1"]


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return f"{root}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def test_openroad_reads_a_written_abstract(strap_lef, capsys):
    lef_check(["--tech", kit_tech(), strap_lef])
    assert "lef-check PASS" in capsys.readouterr().out


def test_openroad_refuses_an_unknown_layer(strap_lef, capsys):
    Path(strap_lef).write_text(Path(strap_lef).read_text().replace("LAYER met2 ;", "LAYER nokit_met2 ;"))
    with pytest.raises(SystemExit) as stopped:
        lef_check(["--tech", kit_tech(), strap_lef])
    assert stopped.value.code == 1
    assert f"lef-check FAIL {strap_lef}: [WARNING ODB-0176]" in capsys.readouterr().out


def test_openroad_refuses_a_cut_short_abstract(strap_lef, capsys):
    text = Path(strap_lef).read_text()
    Path(strap_lef).write_text(text[:text.index("  OBS")])
    with pytest.raises(SystemExit):
        lef_check(["--tech", kit_tech(), strap_lef])
    assert f"lef-check FAIL {strap_lef}" in capsys.readouterr().out


def test_a_missing_abstract_or_technology_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        lef_check(["--tech", kit_tech(), str(tmp_path / "strap_met1_met2.lef")])
    assert "no macro read" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stopped:
        lef_check(["--tech", str(tmp_path / "nokit.tlef"), str(tmp_path / "strap_met1_met2.lef")])
    assert "no technology LEF" in str(stopped.value.code)
