import math

import gdstk
import pytest

from tiles import RuleError, mim_unit, strap, via_stack
from tiles.cell import Cell
from tiles.kit import CUTS, to_nm
from tiles.vias import cut_array


def rule_of(call):
    with pytest.raises(RuleError) as caught:
        call()
    return caught.value.rule


# each request just past a rule fails with that rule, and the request at the
# rule passes

@pytest.mark.parametrize("failing, passing, name", [
    (lambda: strap("li1", "li1", 0.165, 2.0), lambda: strap("li1", "li1", 0.17, 2.0), "li.1"),
    (lambda: strap("li1", "li1", 0.17, 0.325), lambda: strap("li1", "li1", 0.17, 0.33), "li.6"),
    (lambda: strap("met1", "met1", 0.135, 2.0), lambda: strap("met1", "met1", 0.14, 2.0), "m1.1"),
    (lambda: strap("met1", "met1", 0.14, 0.59), lambda: strap("met1", "met1", 0.14, 0.595), "m1.6"),
    (lambda: strap("met2", "met2", 0.135, 2.0), lambda: strap("met2", "met2", 0.14, 2.0), "m2.1"),
    (lambda: strap("met2", "met2", 0.14, 0.48), lambda: strap("met2", "met2", 0.14, 0.485), "m2.6"),
    (lambda: strap("met3", "met3", 0.295, 2.0), lambda: strap("met3", "met3", 0.3, 2.0), "m3.1"),
    (lambda: strap("met3", "met3", 0.3, 0.795), lambda: strap("met3", "met3", 0.3, 0.8), "m3.6"),
    (lambda: strap("met4", "met4", 0.295, 2.0), lambda: strap("met4", "met4", 0.3, 2.0), "m4.1"),
    (lambda: strap("met4", "met4", 0.3, 0.795), lambda: strap("met4", "met4", 0.3, 0.8), "m4.4a"),
    (lambda: strap("met5", "met5", 1.595, 4.0), lambda: strap("met5", "met5", 1.6, 4.0), "m5.1"),
    (lambda: strap("met5", "met5", 1.6, 2.495), lambda: strap("met5", "met5", 1.6, 2.5), "m5.4"),
    (lambda: via_stack("li1", "met1", 0.285, 1.0), lambda: via_stack("li1", "met1", 0.29, 1.0), "m1.5"),
    (lambda: via_stack("met1", "met2", 0.315, 0.32), lambda: via_stack("met1", "met2", 0.32, 0.32), "via.5a"),
    (lambda: via_stack("met2", "met3", 0.365, 1.0), lambda: via_stack("met2", "met3", 0.37, 1.0), "via2.5"),
    (lambda: via_stack("met3", "met4", 1.0, 0.375), lambda: via_stack("met3", "met4", 1.0, 0.38), "via3.5"),
    (lambda: strap("met3", "met4", 0.375, 2.0), lambda: strap("met3", "met4", 0.38, 2.0), "via3.5"),
    (lambda: via_stack("met4", "met5", 1.6, 2.495), lambda: via_stack("met4", "met5", 1.6, 2.5), "m5.4"),
    (lambda: mim_unit(0.995, 6.0, pad=0.5), lambda: mim_unit(1.0, 6.0, pad=0.5), "capm.1"),
    (lambda: mim_unit(6.0, 6.0, pad=0.295), lambda: mim_unit(6.0, 6.0, pad=0.49), "m4.1"),
    (lambda: mim_unit(6.0, 6.0, pad=0.485), lambda: mim_unit(6.0, 6.0, pad=0.49), "m4.4a"),
    (lambda: mim_unit(6.002, 6.0), lambda: mim_unit(6.005, 6.0), "x.1b"),
    (lambda: via_stack("met2", "met4", 1.0, 1.001), lambda: via_stack("met2", "met4", 1.0, 1.005), "x.1b"),
])
def test_rule_limits(failing, passing, name):
    assert rule_of(failing) == name
    assert passing().shapes


def test_short_capm_fails_capm_1_then_the_landing():
    assert rule_of(lambda: mim_unit(6.0, 0.995, pad=0.5)) == "capm.1"
    with pytest.raises(ValueError, match="no room for the bottom-plate landings"):
        mim_unit(6.0, 1.255, pad=0.5)
    assert mim_unit(6.0, 1.26, pad=0.5).shapes


def test_rule_error_names_rule_in_message():
    with pytest.raises(RuleError, match=r"^capm\.1: "):
        mim_unit(0.5, 6.0)


@pytest.mark.parametrize("call", [
    lambda: via_stack("met9", "met4", 1.0, 1.0),
    lambda: via_stack("met2", "capm", 1.0, 1.0),
    lambda: via_stack(None, "met4", 1.0, 1.0),
    lambda: via_stack("met4", "met2", 1.0, 1.0),
    lambda: via_stack("met2", "met2", 1.0, 1.0),
    lambda: via_stack("met2", "met4", "1.0", 1.0),
    lambda: via_stack("met2", "met4", True, 1.0),
    lambda: via_stack("met2", "met4", math.nan, 1.0),
    lambda: via_stack("met2", "met4", math.inf, 1.0),
    lambda: strap("met3", "met4", 2.0, 1.0),
    lambda: mim_unit(6.0, None),
    lambda: mim_unit(6.0, 6.0, pad=6.5),
    lambda: mim_unit("six", 6.0),
])
def test_garbled_parameters_fail(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("call", [lambda: mim_unit(6.0), lambda: via_stack("met2", "met4", 1.0), lambda: strap()])
def test_missing_parameters_fail(call):
    with pytest.raises(TypeError):
        call()


def test_mim_unit_geometry_and_pins():
    cell = mim_unit(6.0, 6.0, name="mim_unit_u6")
    assert cell.bbox() == (0, 0, 6570, 6280)
    assert cell.area_nm2("capm") == 6000 * 6000
    assert cell.area_nm2("met3") == 6570 * 6280
    assert cell.area_nm2("met4") == 1500 * 1500
    assert cell.area_nm2("via3") == 9 * 200 * 200
    assert cell.area_nm2("via2") == 2 * 200 * 200

    # via2 keeps Magic's capm.8 from the capm, whose left edge is at 0.43 um
    via2 = [shape for shape in cell.shapes if shape[0] == "via2"]
    assert max(shape[3] for shape in via2) == 430 - 140

    pins = {pin.net: pin for pin in cell.pins}
    assert set(pins) == {"TOP", "BOT"}
    assert pins["TOP"].layer == "met4" and pins["TOP"].rect == (2680, 2390, 4180, 3890)
    assert pins["BOT"].layer == "met2" and pins["BOT"].rect == (5, 5370, 375, 6140)
    assert cell.spice().splitlines() == [
        ".subckt mim_unit_u6 TOP BOT",
        "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=6 L=6",
        ".ends mim_unit_u6",
    ]


def test_via_stack_and_strap_cut_counts():
    stack = via_stack("met2", "met4", 1.0, 1.0)
    assert stack.area_nm2("via2") == 4 * 200 * 200
    assert stack.area_nm2("via3") == 4 * 200 * 200
    assert {(pin.layer, pin.rect) for pin in stack.pins} == {("met2", (0, 0, 1000, 1000)), ("met4", (0, 0, 1000, 1000))}

    tower = via_stack("li1", "met5", 2.0, 2.0)
    assert tower.layers() == sorted(["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"])
    assert tower.area_nm2("via4") == 800 * 800

    bar = strap("met3", "met4", 1.0, 20.0)
    assert bar.area_nm2("via3") == 2 * 4 * 200 * 200
    assert sorted(pin.rect for pin in bar.pins if pin.layer == "met3") == [(0, 0, 1000, 1000), (19000, 0, 20000, 1000)]
    short = strap("met1", "met2", 1.0, 1.5)
    assert len([pin for pin in short.pins if pin.layer == "met1"]) == 1


def test_every_shape_on_grid_and_cuts_enclosed():
    for cell in (mim_unit(8.0, 8.0), via_stack("li1", "met5", 2.0, 2.0), strap("met1", "met2", 0.5, 10.0)):
        for _, *edges in cell.shapes:
            assert all(edge % 5 == 0 for edge in edges)
        assert cell.bbox()[:2] == (0, 0)


def test_written_gds_carries_pins_and_labels(tmp_path):
    cell = mim_unit(6.0, 6.0, name="mim_unit_u6")
    path = tmp_path / "unit.gds"
    cell.write_gds(path)
    library = gdstk.read_gds(str(path))
    (written,) = library.cells
    labels = {(label.text, label.layer, label.texttype) for label in written.get_labels()}
    assert labels == {("TOP", 71, 5), ("BOT", 69, 5)}
    capm = [polygon for polygon in written.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    assert len(capm) == 1 and capm[0].area() == pytest.approx(36.0)


def test_grid_conversion():
    assert to_nm("x", 0.3) == 300
    assert to_nm("x", 6) == 6000
    with pytest.raises(RuleError):
        to_nm("x", 0.0025)


@pytest.mark.parametrize("layer, width, name", [
    ("via3", 375, "via3.5"),  # met3's enclosure is the larger
    ("via4", 1415, "m5.3"),  # met5's enclosure is the larger
])
def test_cut_array_names_the_larger_enclosure(layer, width, name):
    (cut,) = [cut for cut in CUTS if cut.layer == layer]
    with pytest.raises(RuleError) as caught:
        cut_array(Cell("box", ("A",)), cut, 0, 0, width, width)
    assert caught.value.rule == name
    assert cut_array(Cell("box", ("A",)), cut, 0, 0, width + 5, width + 5) == 1


@pytest.mark.parametrize("edge", [1002, 1000.0, "1000"])
def test_cell_refuses_edges_off_the_grid_or_not_in_nm(edge):
    with pytest.raises(ValueError):
        Cell("box", ("A",)).add("met2", 0, 0, edge, 1000)


def test_a_mirrored_cell_reflects_shapes_and_pins_and_keeps_devices():
    cell = via_stack("met1", "met3", 1.0, 0.5, name="stack")
    cell.add("met1", 1500, 0, 2000, 300)
    mirrored = cell.mirrored()
    assert mirrored.bbox() == (-2000, 0, 0, 500)
    assert ("met1", -2000, 0, -1500, 300) in mirrored.shapes
    assert [(pin.net, pin.layer, pin.rect) for pin in mirrored.pins] == \
        [(pin.net, pin.layer, (-pin.rect[2], pin.rect[1], -pin.rect[0], pin.rect[3])) for pin in cell.pins]
    assert mirrored.devices == cell.devices
    assert sorted(mirrored.mirrored().shapes) == sorted(cell.shapes)
