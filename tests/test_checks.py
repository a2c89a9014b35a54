import gdstk
import pytest

from cdac import plan
from cdac.build import cells
from tiles import guard_ring, via_stack
from tiles.checks import CheckError, connected, main, ring

from conftest import damage, write


@pytest.mark.parametrize("unit", ["u6", "u8"])
def test_every_signed_off_cell_is_connected(tmp_path, unit):
    # The check reads no device, so a net that joins only gates and drains, such as
    # a slice's inverted drive, is joined to no port. lvs judges those cells.
    inner = []
    for cell in cells(unit):
        if {net for device in cell.devices for net in device.nets} <= set(cell.ports):
            assert connected(write(cell, tmp_path), cell.name) == []
        else:
            inner.append(cell.name)
    assert inner == [plan.slice_name(bit, unit) for bit in plan.SLICE_CELLS]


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
    assert connected(path, "stack") == ["two port names share one net"]


def test_label_off_metal_fails(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.add(gdstk.Label("A", (5.0, 5.0), layer=69, texttype=5)))
    assert connected(path, "stack") == ["label A at (5.0, 5.0) lies on no met2 shape"]


@pytest.mark.parametrize("check, tile", [
    (connected, lambda: via_stack("met2", "met3", 1.0, 1.0, name="stack")),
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


def test_missing_labels_fail(tmp_path):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    damage(path, lambda cell: cell.remove(*cell.labels))
    with pytest.raises(CheckError, match="no port label"):
        connected(path, "stack")


def test_command_line_exit_codes(tmp_path, capsys):
    path = write(via_stack("met2", "met3", 1.0, 1.0, name="stack"), tmp_path)
    assert main(["connected", str(path), "stack"]) == 0
    assert capsys.readouterr().out.strip().endswith("connected PASS stack: 0 faults")
    assert main(["connected", str(tmp_path / "absent.gds"), "stack"]) == 1
    assert "connected FAIL stack: no GDS file" in capsys.readouterr().out
