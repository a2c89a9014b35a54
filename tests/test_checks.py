import re

import gdstk
import pytest

from cdac import plan
from cdac.build import Block, cells
from tiles import guard_ring, strap, via_stack
from tiles.cell import Cell
from tiles.kit import LAYERS, METALS
from tiles.checks import CheckError, connected, main, pins, ring

from conftest import damage, write


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_every_signed_off_cell_is_connected(tmp_path, unit):
    # The check reads no device, so a net that joins only gates and drains, such as
    # a slice's inverted drive, the reset's RSTB or the bootstrap driver's plates, is
    # joined to no port. lvs judges those cells.
    inner = []
    for cell in cells(unit):
        if {net for device in cell.devices for net in device.nets} <= set(cell.ports):
            assert connected(write(cell, tmp_path), cell.name) == []
        else:
            inner.append(cell.name)
    assert inner == [*(plan.slice_name(bit, unit) for bit in plan.SLICE_CELLS), plan.reset_name(unit),
                     plan.boot_name(unit)]


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_every_pin_of_every_cell_holds_its_label(tmp_path, unit):
    for cell in [*cells(unit), Block(unit).draw()]:
        assert pins(write(cell, tmp_path), cell.name) == [], cell.name


def test_missing_cut_layer_splits_the_port(tmp_path):
    path = write(via_stack("li1", "met5", 2.0, 2.0, name="tower"), tmp_path)
    damage(path, lambda cell: cell.filter([(70, 44)]))
    assert connected(path, "tower") == ["port A lies on 2 separate nets"]


def test_cut_without_metal_above_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.rectangle((2.0, 2.0), (2.2, 2.2), layer=69, datatype=44)))
    faults = connected(path, "stack")
    assert len(faults) == 1 and faults[0].startswith("via2 at (2.100, 2.100) misses met2")


def test_floating_shape_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.rectangle((3.0, 0.0), (4.0, 1.0), layer=70, datatype=20)))
    assert connected(path, "stack") == ["met3 shape at (3.000, 0.000) is joined to no port"]


def test_two_ports_on_one_net_fail(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.Label("B", (0.5, 0.5), layer=69, texttype=5)))
    assert connected(path, "stack") == ["two port names share one net",
                                        "met2 pin at (0.000, 0.000) holds labels A and B"]


def test_label_off_metal_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.Label("A", (5.0, 5.0), layer=69, texttype=5)))
    assert connected(path, "stack") == ["label A at (5.000, 5.000) lies on no met2 shape",
                                        "met2 label A at (5.000, 5.000) lies in no met2 pin"]


@pytest.mark.parametrize("check, tile", [
    (connected, lambda: via_stack("met2", "met3", 1.0, 1.0, name="stack")),
    (pins, lambda: via_stack("met2", "met3", 1.0, 1.0, name="stack")),
    (ring, lambda: guard_ring("ptap", (0, 0, 4, 3), 0.29, name="stack")),
])
def test_missing_and_garbled_inputs_fail(tmp_path, check, tile):
    with pytest.raises(CheckError, match="no GDS file"):
        check(tmp_path / "absent.gds", "stack")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(CheckError, match="cannot read"):
        check(garbled, "stack")
    path = write(tile(), tmp_path)
    with pytest.raises(CheckError, match="no cell named other"):
        check(path, "other")


@pytest.mark.parametrize("check", [connected, pins])
def test_missing_labels_fail(tmp_path, check):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.remove(*cell.labels))
    with pytest.raises(CheckError, match="no port label"):
        check(path, "stack")


def test_command_line_exit_codes(tmp_path, capsys):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    assert main(["connected", str(path), "stack"]) == 0
    assert capsys.readouterr().out.strip().endswith("connected PASS stack: 0 faults")
    assert main(["connected", str(tmp_path / "absent.gds"), "stack"]) == 1
    assert "connected FAIL stack: no GDS file" in capsys.readouterr().out


# Pins. Each case edits the first pin shape (or label) of every signed-off via stack
# and strap, as the mutations that survived a random draw did.

TILES = [(via_stack, name, values) for name, values in plan.VIA_STACKS.items()]
TILES += [(strap, name, values) for name, values in plan.STRAPS.items()]
PIN_TYPES = [LAYERS[layer].pin for layer in METALS]


def shapes_on(cell, *keys):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in keys]


def first_pin(cell):
    return shapes_on(cell, *PIN_TYPES)[0]


def delete_pin(cell):
    cell.remove(first_pin(cell))


def move_pin(cell):
    first_pin(cell).translate(0, 0.5)


def shrink_pin(cell):
    pin = first_pin(cell)
    (x0, y0), _ = pin.bounding_box()
    pin.scale(0.3, 0.3, (x0, y0))


def move_label(cell):
    label = cell.labels[0]
    pin = next(polygon for polygon in shapes_on(cell, *PIN_TYPES) if polygon.contain(label.origin))
    _, (x1, _) = pin.bounding_box()
    label.origin = (x1 + 0.5, label.origin[1])


@pytest.mark.parametrize("edit, expected", [
    (delete_pin, ["label A at .* lies in no .* pin"]),
    (move_pin, ["pin at .* lies off the drawn "]),
    (shrink_pin, ["pin at .* holds no .* label", "label A at .* lies in no .* pin"]),
    (move_label, ["pin at .* holds no .* label", "label A at .* lies in no .* pin"]),
], ids=lambda value: getattr(value, "__name__", ""))
@pytest.mark.parametrize("tile, name, values", TILES, ids=[name for _, name, _ in TILES])
def test_pin_faults(tmp_path, tile, name, values, edit, expected):
    path = write(tile(*values, name=name), tmp_path)
    assert connected(path, name) == []
    damage(path, edit)
    faults = connected(path, name)
    for pattern in expected:
        assert any(re.search(pattern, fault) for fault in faults), (pattern, faults)


def test_pin_one_grid_step_past_its_metal_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: first_pin(cell).scale(1.005, 1.0, (0, 0)))
    assert connected(path, "stack") == ["met2 pin at (0.000, 0.000) lies off the drawn met2"]


def test_label_one_grid_step_outside_its_pin_fails(tmp_path):
    # The strap's met1 pin ends 0.5 um along the metal, so a label just past it still lies on met1.
    path = write(strap("met1", "met2", 0.5, 10.0, name="bar"), tmp_path)

    def place(x):
        def edit(cell):
            label = next(label for label in cell.labels if label.layer == LAYERS["met1"].label[0])
            label.origin = (x, label.origin[1])
        return edit

    damage(path, place(0.5))
    assert connected(path, "bar") == []
    damage(path, place(0.505))
    assert connected(path, "bar") == ["met1 pin at (0.000, 0.000) holds no met1 label",
                                      "met1 label A at (0.505, 0.250) lies in no met1 pin"]


def test_pin_of_a_layer_with_no_drawn_shape_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.rectangle((0, 0), (1, 1), layer=71, datatype=16)))
    assert connected(path, "stack") == ["met4 pin at (0.000, 0.000) lies off the drawn met4"]


# Tap and diffusion. A guard ring's tap joins its li1 only through licon1.

LICON = LAYERS["licon1"].drawing
TAP = LAYERS["tap"].drawing


def centre_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


@pytest.mark.parametrize("name", plan.RINGS)
def test_ring_with_no_licon_floats(tmp_path, name):
    path = write(guard_ring(*plan.RINGS[name], name=name), tmp_path)
    damage(path, lambda cell: cell.remove(*shapes_on(cell, LICON)))
    faults = connected(path, name)
    assert len(faults) == 1 and re.fullmatch(r"tap shape at \(\S+, \S+\) is joined to no port", faults[0])


@pytest.mark.parametrize("name", plan.RINGS)
def test_ring_side_cut_off_with_no_licon_floats(tmp_path, name):
    # The right side's tap is pulled back by one diff spacing from the bottom and
    # top bands, which own the corners, and its licons are deleted.
    gap = 0.27
    path = write(guard_ring(*plan.RINGS[name], name=name), tmp_path)
    corners = {}

    def edit(cell):
        side = max(shapes_on(cell, TAP), key=lambda polygon: polygon.bounding_box()[0][0])
        (x0, y0), (x1, y1) = side.bounding_box()
        cell.remove(side)
        cell.add(gdstk.rectangle((x0, y0 + gap), (x1, y1 - gap), layer=TAP[0], datatype=TAP[1]))
        cell.remove(*[licon for licon in shapes_on(cell, LICON) if centre_of(licon)[0] > x0])
        corners["side"] = (x0, y0 + gap)

    damage(path, edit)
    x0, y0 = corners["side"]
    assert connected(path, name) == [f"tap shape at ({x0:.3f}, {y0:.3f}) is joined to no port"]


@pytest.mark.parametrize("name", plan.RINGS)
def test_ring_with_one_licon_deleted_passes(tmp_path, name):
    path = write(guard_ring(*plan.RINGS[name], name=name), tmp_path)
    damage(path, lambda cell: cell.remove(shapes_on(cell, LICON)[0]))
    assert connected(path, name) == []


def strip_file(folder, licon=True, poly=None):
    """A diff strip 2 um long with li1, a pin and its label over it, and a poly rectangle (nm) if given."""
    cell = Cell("strip", ("A",))
    cell.add("diff", 0, 0, 2000, 500)
    cell.add("li1", 100, 100, 1900, 400)
    if licon:
        cell.add("licon1", 200, 165, 370, 335)
    if poly:
        cell.add("poly", *poly)
    cell.add_pin("A", "li1", 100, 100, 1900, 400)
    return write(cell, folder)


GATE = (900, -200, 1100, 700)


def test_diffusion_outside_a_device_joins_through_licon(tmp_path):
    assert connected(strip_file(tmp_path), "strip") == []
    assert connected(strip_file(tmp_path, licon=False), "strip") == ["diff shape at (0.000, 0.000) is joined to no port"]


def test_diffusion_under_a_gate_is_not_read(tmp_path):
    assert connected(strip_file(tmp_path, poly=GATE, licon=False), "strip") == []
    assert connected(strip_file(tmp_path, poly=GATE), "strip") == []


def test_gate_one_grid_step_clear_of_the_diffusion_leaves_it_read(tmp_path):
    for top, expected in ((-5, ["diff shape at (0.000, 0.000) is joined to no port"]), (5, [])):
        assert connected(strip_file(tmp_path, licon=False, poly=(900, -500, 1100, top)), "strip") == expected


def test_licon_on_nothing_or_under_no_li1_fails(tmp_path):
    path = strip_file(tmp_path, poly=GATE)
    damage(path, lambda cell: cell.add(gdstk.rectangle((3.0, 0.0), (3.17, 0.17), layer=LICON[0], datatype=LICON[1])))
    damage(path, lambda cell: cell.add(gdstk.rectangle((0.915, 0.5), (1.085, 0.67), layer=LICON[0], datatype=LICON[1])))
    assert connected(path, "strip") == ["licon1 at (3.085, 0.085) misses tap or diff", "licon1 at (1.000, 0.585) misses li1"]
