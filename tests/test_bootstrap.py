import math
import shutil
from collections import Counter

import pytest

from cdac import spice
from tiles import RuleError, bootstrap, mos
from tiles.bootstrap import DEVICES, LEAST_DRIVE, PORTS, drive, pin_box, without_drain_bus
from tiles.kit import rule
from tiles.lef import lef_text

from conftest import ROOT, signoff_checks, write

CELLS = {"bootstrap_u6": 15.0, "bootstrap_u8": 30.0}
SIDE = 12.0
# the largest load on the 5 nm grid that a 12 um capacitor drives to 0.8 VDD
LARGEST_LOAD = 37.62


@pytest.fixture(scope="module")
def cells():
    return {name: bootstrap(load, SIDE, name=name) for name, load in CELLS.items()}


def test_drive_holds_to_the_largest_load():
    assert drive(LARGEST_LOAD, SIDE)[0] >= LEAST_DRIVE > drive(LARGEST_LOAD + 0.005, SIDE)[0]
    assert bootstrap(LARGEST_LOAD, SIDE).shapes
    with pytest.raises(ValueError, match="drive"):
        bootstrap(LARGEST_LOAD + 0.005, SIDE)


def test_small_capacitor_on_a_large_load_is_refused():
    with pytest.raises(ValueError) as caught:
        bootstrap(30.0, 8.0)
    message = str(caught.value)
    assert "drive of 0.6" in message and "8.0 um capacitor" in message and "fF" in message


def test_drive_of_the_block_loads():
    # C_boot = 1.78 fF/um2 x 12.055 um squared at low cap
    boot = 1.78e-15 * 12.055 ** 2
    for load in CELLS.values():
        assert drive(load, SIDE)[0] == pytest.approx(boot / (boot + load * 1.4e-15 + 12e-15))
    assert drive(15.0, SIDE)[0] == pytest.approx(0.887, abs=1e-3)
    assert drive(30.0, SIDE)[0] == pytest.approx(0.827, abs=1e-3)


@pytest.mark.parametrize("load, side", [
    ("15", SIDE), (None, SIDE), (True, SIDE), (math.nan, SIDE), (math.inf, SIDE), (0.0, SIDE), (-15.0, SIDE),
    (15.0, "12"), (15.0, None), (15.0, math.nan), (15.0, 0.0), (15.0, -12.0), (15.0, 30.005),
])
def test_garbled_arguments_fail(load, side):
    with pytest.raises(ValueError):
        bootstrap(load, side)


def test_off_grid_lengths_fail():
    for load, side in ((15.002, SIDE), (15.0, 12.002)):
        with pytest.raises(RuleError) as caught:
            bootstrap(load, side)
        assert caught.value.rule == "x.1b"


def test_capacitor_too_small_for_the_floorplan_fails():
    """A plate that can't cover the logic is refused even where its drive would do."""
    assert drive(0.5, 11.0)[0] > LEAST_DRIVE
    with pytest.raises(ValueError, match="too narrow"):
        bootstrap(0.5, 11.0)


def test_both_cells_share_one_geometry(cells):
    u6, u8 = cells["bootstrap_u6"], cells["bootstrap_u8"]
    assert sorted(u6.shapes) == sorted(u8.shapes)
    assert sorted(u6.pins, key=str) == sorted(u8.pins, key=str)


def test_ports_and_pins(cells):
    cell = cells["bootstrap_u6"]
    assert cell.ports == PORTS
    x0, y0, x1, y1 = cell.bbox()
    pins = {}
    for pin in cell.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert set(pins) == set(PORTS)
    assert [(pin.layer, pin.rect[1]) for pin in pins["VIN"]] == [("met2", y0)]
    assert [(pin.layer, pin.rect[3]) for pin in pins["SAMP"]] == [("met2", y1)]
    assert [(pin.layer, pin.rect[2]) for pin in pins["SAMPX"]] == [("met2", x1)]
    assert {pin.layer for pin in pins["VDD"] + pins["VSS"]} == {"met1"}
    assert cell.uses == {"SAMP": ("INPUT", "SIGNAL"), "VIN": ("INPUT", "ANALOG"), "SAMPX": ("OUTPUT", "ANALOG")}


def test_lef_takes_the_cell(cells):
    cell = cells["bootstrap_u8"]
    text = lef_text(cell, "test_bootstrap")
    x0, y0, x1, y1 = cell.bbox()
    assert f"SIZE {(x1 - x0) / 1000:.3f} BY {(y1 - y0) / 1000:.3f} ;" in text
    assert "PIN SAMPX\n    DIRECTION OUTPUT ;\n    USE ANALOG ;" in text


def netlist_cards(name):
    """Devices of a written schematic: MIMs by (nets, model, W, L), transistors by
    (nets, model, L) with their widths summed, as netgen merges parallel fingers."""
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    found = Counter()
    for _, words in spice.subcircuits(text)[name][1]:
        params = {key.upper(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}
        nets = tuple(word for word in words[1:] if "=" not in word)
        nets, model = nets[:-1], nets[-1]
        add(found, nets, model, params["W"], params["L"])
    return found


def add(found, nets, model, w, l):
    if "cap_mim" in model:
        found[(nets, model, w, l)] += 1
    else:
        found[(nets, model, l)] += w


def tile_cards(cell):
    found = Counter()
    for device in cell.devices:
        params = dict(device.params)
        add(found, device.nets, device.model, float(params["W"]), float(params["L"]))
    return {key: round(value, 6) for key, value in found.items()}


@pytest.mark.parametrize("name", CELLS)
def test_devices_match_the_schematic(cells, name):
    assert tile_cards(cells[name]) == {key: round(value, 6) for key, value in netlist_cards(name).items()}


def distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


def wells(cell):
    """The n-wells as groups of touching rectangles."""
    groups = []
    for rect in (shape[1:] for shape in cell.shapes if shape[0] == "nwell"):
        joined = [group for group in groups if any(distance(rect, other) == 0 for other in group)]
        merged = [rect] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def test_wells_and_thick_oxide_keep_apart(cells):
    cell = cells["bootstrap_u6"]
    groups = wells(cell)
    assert len(groups) == 2
    assert min(distance(a, b) for a in groups[0] for b in groups[1]) >= rule("nwell.2a")
    hvi = [shape[1:] for shape in cell.shapes if shape[0] == "hvi"]
    assert hvi
    assert min(distance(a, b) for a in hvi for group in groups for b in group) >= rule("hvi.5")
    thin = [shape[1:] for shape in cell.shapes if shape[0] in ("diff", "tap")
            and not any(distance(shape[1:], rect) == 0 for rect in hvi)]
    assert min(distance(a, b) for a in hvi for b in thin) >= rule("difftap.23")


def test_up_well_keeps_to_each_device(cells):
    """XMV's well stands taller than XMX's, and the join between them doesn't raise XMX's."""
    up_well = max(wells(cells["bootstrap_u6"]), key=lambda group: min(rect[0] for rect in group))
    right = max(rect[2] for rect in up_well)
    assert max(rect[3] for rect in up_well if rect[2] == right) < max(rect[3] for rect in up_well)


def met1_on(tile, strip):
    return [shape[1:] for shape in tile.shapes if shape[0] == "met1" and (shape[1], shape[3]) == strip]


def test_xmv_drain_stops_at_the_diffusion():
    tile = mos("pfet", 2.0, 0.5).mirrored()
    x0, _, x1, _ = pin_box(tile, "D")
    assert max(rect[3] for rect in met1_on(tile, (x0, x1))) > tile.bbox("diff")[3]
    without_drain_bus(tile)
    assert max(rect[3] for rect in met1_on(tile, (x0, x1))) == tile.bbox("diff")[3]


def test_drain_bus_that_is_not_one_strip_is_refused():
    with pytest.raises(ValueError, match="no single drain strip"):
        without_drain_bus(mos("pfet", 3.0, 0.5, 3))
    tile = without_drain_bus(mos("pfet", 2.0, 0.5))
    with pytest.raises(ValueError, match="no single drain strip"):
        without_drain_bus(tile)


def test_upper_plate_devices_stand_off_the_plate(cells):
    """The UP well and the thick-oxide cascode lie wholly right of the main plate."""
    cell = cells["bootstrap_u6"]
    plate = max((shape[1:] for shape in cell.shapes if shape[0] == "met3"),
                key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    up_well = max(wells(cell), key=lambda group: min(rect[0] for rect in group))
    hvi = [shape[1:] for shape in cell.shapes if shape[0] == "hvi"]
    assert min(rect[0] for rect in up_well + hvi) > plate[2]


def narrow_xmv(monkeypatch, folder):
    """The u6 driver with XMV at 1/0.5 um, whose gate pad lies under XMX's drain bus
    where the 2 um one's lies over it, and its schematic."""
    name = "bootstrap_xmv1"
    monkeypatch.setitem(DEVICES, "XMV", ("pfet", 1.0, *DEVICES["XMV"][2:]))
    cell = bootstrap(CELLS["bootstrap_u6"], SIDE, name=name)
    text = (ROOT / "netlist" / "bootstrap_u6.spice").read_text().replace("bootstrap_u6", name)
    card = next(line for line in text.splitlines() if line.startswith("XMV "))
    assert " W=2 " in card
    (folder / f"{name}.spice").write_text(text.replace(card, card.replace(" W=2 ", " W=1 ")))
    return cell


def test_cells_pass_drc_and_lvs(cells, monkeypatch):
    folder = ROOT / "build" / "test_bootstrap"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, cell in cells.items():
        write(cell, folder)
        shutil.copy(ROOT / "netlist" / f"{name}.spice", folder / f"{name}.spice")
    narrow = narrow_xmv(monkeypatch, folder)
    write(narrow, folder)
    names = [*cells, narrow.name]
    output = signoff_checks(folder, names, "drc,lvs")
    for check in ("drc", "lvs"):
        assert f"PASS  {check:<12} {len(names)} of {len(names)} items passed" in output, output
