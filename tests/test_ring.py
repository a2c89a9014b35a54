import shutil
import subprocess
import sys

import gdstk
import pytest

from cdac import plan
from tiles import RuleError, guard_ring, mos, pair, tgate
from tiles.array import overlap
from tiles.cell import Cell
from tiles.checks import CheckError, main, ring
from tiles.kit import LAYERS
from tiles.ring import CLEAR, MET1_INSET, grow

from conftest import ROOT, damage, signoff_checks, write

SMALL = ((0, 0, 4, 3), 0.29)


def shorten(cell, layer, side, step):
    """Pull one side of the ring's band on layer back from the top by step nm."""
    index = [number for number, shape in enumerate(cell.shapes) if shape[0] == layer][side]
    name, x0, y0, x1, y1 = cell.shapes[index]
    cell.shapes[index] = (name, x0, y0, x1, y1 - step)
    return cell


# tile

@pytest.mark.parametrize("failing, passing, name", [
    (lambda: guard_ring("ptap", (0, 0, 4, 3), 0.285), lambda: guard_ring("ptap", (0, 0, 4, 3), 0.29), "licon.5c"),
    (lambda: guard_ring("nwell", (0, 0, 4, 3), 0.2925), lambda: guard_ring("nwell", (0, 0, 4, 3), 0.295), "x.1b"),
    (lambda: guard_ring("ptap", (0, 0, 4.002, 3), 0.29), lambda: guard_ring("ptap", (0, 0, 4.005, 3), 0.29), "x.1b"),
])
def test_rule_limits(failing, passing, name):
    with pytest.raises(RuleError) as caught:
        failing()
    assert caught.value.rule == name
    passing()


@pytest.mark.parametrize("arguments", [
    ("pwell", (0, 0, 4, 3), 0.29),
    ("ptap", (0, 0, 4), 0.29),
    ("ptap", "0 0 4 3", 0.29),
    ("ptap", (4, 0, 0, 3), 0.29),
    ("ptap", (0, 3, 4, 3), 0.29),
    ("ptap", (0, 0, 4, 3), "wide"),
    ("nwell", (0, 0, float("nan"), 3), 0.29),
])
def test_garbled_parameters_fail(arguments):
    with pytest.raises(ValueError):
        guard_ring(*arguments)


@pytest.mark.parametrize("name", sorted(plan.RINGS))
def test_inner_box_stays_clear(name):
    """The implant keeps 0.38 um from the box and the tap 0.505 um; only the n-well ring's well enters it."""
    kind, box, width = plan.RINGS[name]
    cell = guard_ring(kind, box, width, name=name)
    inner = tuple(round(edge * 1000) for edge in box)
    for layer, *rect in cell.shapes:
        if layer == "nwell":
            tap = [shape[1:] for shape in cell.shapes if shape[0] == "tap"]
            outside = (min(r[0] for r in tap), min(r[1] for r in tap), max(r[2] for r in tap), max(r[3] for r in tap))
            assert kind == "nwell" and tuple(rect) == grow(outside, 180)
            continue
        assert not overlap(rect, grow(inner, 380)), f"{layer} {rect} comes within 0.38 um of the box"
        if layer == "tap":
            assert not overlap(rect, grow(inner, 505))
    implant = {"ptap": "psdm", "nwell": "nsdm"}[kind]
    assert min(shape[1] for shape in cell.shapes if shape[0] == implant) == inner[0] - 380 - 125 - round(width * 1000) - 125
    assert ("nwell" in cell.layers()) == (kind == "nwell")


@pytest.mark.parametrize("name", sorted(plan.RINGS))
def test_a_met1_pin_on_every_side(name):
    kind, box, width = plan.RINGS[name]
    cell = guard_ring(kind, box, width, name=name)
    net = {"ptap": "VSS", "nwell": "VDD"}[kind]
    assert cell.ports == (net,)
    assert [pin.net for pin in cell.pins] == [net] * 4
    metal = [tuple(shape[1:]) for shape in cell.shapes if shape[0] == "met1"]
    assert sorted(pin.rect for pin in cell.pins) == sorted(metal)


@pytest.mark.parametrize("width, licons, mcons", [(0.625, 1, 1), (0.63, 2, 1), (0.645, 2, 1), (0.65, 2, 2)])
def test_contact_rows_follow_the_width(width, licons, mcons):
    cell = guard_ring("ptap", (0, 0, 10, 10), width)
    for layer, count in (("licon1", licons), ("mcon", mcons)):
        rows = {shape[2] for shape in cell.shapes if shape[0] == layer and shape[2] < -505}
        assert len(rows) == count, layer


def test_tiles_at_the_box_edge_pass_drc():
    """Each transistor tile, its bounding box taken as the inner box, passes signoff's drc inside the ring."""
    inside = {"ptap_nfet": ("ptap", mos("nfet", 4.0, 0.15, 4)), "nwell_pfet": ("nwell", mos("pfet", 8.0, 0.15, 4)),
              "ptap_pfet": ("ptap", mos("pfet", 2.0, 0.5, 1)), "ptap_tgate": ("ptap", tgate(4.0, 8.0, 0.15, 4)),
              "ptap_pair": ("ptap", pair(4.0, 0.5, 4, "ABBA"))}
    folder = ROOT / "build" / "test_ring"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, (kind, tile) in inside.items():
        box = tuple(edge / 1000 for edge in tile.bbox())
        around = guard_ring(kind, box, 0.29)
        cell = Cell(name, tile.ports + around.ports)
        cell.shapes, cell.pins, cell.devices = tile.shapes + around.shapes, tile.pins + around.pins, tile.devices
        write(cell, folder)
        (folder / f"{name}.spice").write_text(cell.spice())
    output = signoff_checks(folder, inside, "drc")
    assert f"PASS  drc          {len(inside)} of {len(inside)} items passed" in output, output


@pytest.mark.parametrize("bare", [("left",), ("right", "top")])
def test_a_bare_side_carries_tap_and_li1_only(bare):
    full, cell = guard_ring("nwell", *SMALL), guard_ring("nwell", *SMALL, bare=bare)
    assert [shape for shape in cell.shapes if shape[0] not in ("met1", "mcon")] == \
        [shape for shape in full.shapes if shape[0] not in ("met1", "mcon")]
    assert len(cell.pins) == 4 - len(bare)
    x0, y0, x1, y1 = cell.bbox("tap")
    # the met1 of the other sides reaches a little past the tap's inner edge
    inner = grow((0, 0, 4000, 3000), CLEAR + MET1_INSET)
    for side in bare:
        band = {"left": (x0, inner[1], inner[0], inner[3]), "right": (inner[2], inner[1], x1, inner[3]),
                "top": (x0, inner[3], x1, y1), "bottom": (x0, y0, x1, inner[1])}[side]
        assert not any(shape[0] in ("met1", "mcon") and overlap(shape[1:], band) for shape in cell.shapes)


@pytest.mark.parametrize("bare", ["left", ("middle",), ("bottom", "top", "left", "right")])
def test_garbled_bare_sides_fail(bare):
    with pytest.raises(ValueError, match="bare must name some of the sides"):
        guard_ring("ptap", *SMALL, bare=bare)


def test_the_ring_check_refuses_a_ring_with_a_bare_side(tmp_path):
    cell = guard_ring("ptap", *SMALL, name="bare", bare=("right",))
    faults = ring(write(cell, tmp_path), "bare")
    assert len(faults) == 1 and faults[0].startswith("met1 forms no closed loop")


# ring check

@pytest.mark.parametrize("name", sorted(plan.RINGS))
def test_every_planned_ring_is_closed(tmp_path, name):
    kind, box, width = plan.RINGS[name]
    assert ring(write(guard_ring(kind, box, width, name=name), tmp_path), name) == []


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_a_gap_of_one_grid_step_opens_the_ring(tmp_path, kind):
    cell = guard_ring(kind, *SMALL, name="gap")
    for layer in ("tap", "li1", "met1"):
        shorten(cell, layer, 3, 5)
    assert ring(write(cell, tmp_path), "gap") == ["tap forms no closed loop"]


@pytest.mark.parametrize("layer, side", [("tap", 2), ("tap", 3), ("li1", 3), ("met1", 2), ("met1", 3)])
def test_a_gap_on_one_layer_alone_fails(tmp_path, layer, side):
    cell = shorten(guard_ring("ptap", *SMALL, name="gap"), layer, side, 5)
    faults = ring(write(cell, tmp_path), "gap")
    assert len(faults) == 1
    if layer == "tap":
        assert faults == ["tap forms no closed loop"]
    else:
        assert faults[0].startswith(f"{layer} forms no closed loop around the tap ring: the outside reaches")


def drawn(folder, name, rects):
    """A cell with the same rectangles, in um, on tap, li1 and met1."""
    cell = gdstk.Cell(name)
    for layer in ("tap", "li1", "met1"):
        number, datatype = LAYERS[layer].drawing
        for corner, opposite in rects:
            cell.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(folder / f"{name}.gds"))
    return folder / f"{name}.gds"


def test_sides_that_just_meet_close_the_ring_and_a_corner_alone_does_not(tmp_path):
    bottom, left = ((0, 0), (5, 1)), ((0, 1), (1, 4))
    meets = [bottom, left, ((0, 4), (5, 5)), ((4, 1), (5, 4))]
    assert ring(drawn(tmp_path, "meets", meets), "meets") == []
    # the top stops where the right side starts, so the two share one point
    corner = [bottom, left, ((0, 4), (4, 5)), ((4, 1), (5, 4))]
    assert ring(drawn(tmp_path, "corner", corner), "corner") == ["tap forms no closed loop"]


def test_a_shape_inside_does_not_close_an_open_ring(tmp_path):
    cell = guard_ring("ptap", *SMALL, name="inside")
    shorten(cell, "met1", 3, 5)
    cell.add("met1", 1000, 1000, 2000, 2000)
    faults = ring(write(cell, tmp_path), "inside")
    assert len(faults) == 1 and faults[0].startswith("met1 forms no closed loop")


def test_a_missing_layer_fails(tmp_path):
    for layer in ("tap", "li1", "met1"):
        cell = guard_ring("ptap", *SMALL, name="ring")
        cell.shapes = [shape for shape in cell.shapes if shape[0] != layer]
        with pytest.raises(CheckError, match=f"holds no {layer} shape"):
            ring(write(cell, tmp_path), "ring")


def test_a_shape_that_is_not_a_rectangle_fails(tmp_path):
    path = write(guard_ring("ptap", *SMALL, name="ring"), tmp_path)
    number, datatype = LAYERS["li1"].drawing
    damage(path, lambda cell: cell.add(gdstk.Polygon([(0, 0), (1, 0), (0, 1)], layer=number, datatype=datatype)))
    with pytest.raises(CheckError, match="not a rectangle"):
        ring(path, "ring")


def test_command_line_exit_codes(tmp_path, capsys):
    path = write(guard_ring("ptap", *SMALL, name="ring"), tmp_path)
    assert main(["ring", str(path), "ring"]) == 0
    assert capsys.readouterr().out.strip() == "ring PASS ring: 0 faults"
    path = write(shorten(guard_ring("ptap", *SMALL, name="open"), "tap", 3, 5), tmp_path)
    assert main(["ring", str(path), "open"]) == 1
    assert capsys.readouterr().out.strip() == "ring FAIL open: tap forms no closed loop"
    assert main(["ring", str(tmp_path / "absent.gds"), "ring"]) == 1
    assert "ring FAIL ring: no GDS file" in capsys.readouterr().out


def test_the_planted_gap_opens_every_ring(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "tiles", copy / "tiles", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "ring_gap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = ("import sys; from tiles import guard_ring; "
              "guard_ring(sys.argv[1], (0, 0, 4, 3), float(sys.argv[2]), name='open').write_gds(sys.argv[3])")
    for kind in ("ptap", "nwell"):
        for width in (0.29, 0.65):
            path = tmp_path / f"{kind}_{width}.gds"
            subprocess.run([sys.executable, "-c", script, kind, str(width), str(path)],
                           cwd=copy, check=True, capture_output=True)
            assert ring(path, "open") == ["tap forms no closed loop"]
