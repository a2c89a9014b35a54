from collections import Counter

import pytest

from cdac import plan, schematics, spice
from cdac.build import COLUMN, RING_MARGIN, STACK, Block, stacks_needed, track_order
from tiles import RouteError
from tiles.array import overlap
from tiles.kit import rule

PORTS = schematics.BLOCK_PORTS.split()
REACH = STACK // 2 + COLUMN // 2 + rule("m2.2")


@pytest.fixture(scope="module", params=sorted(plan.UNITS))
def block(request):
    drawing = Block(request.param)
    drawing.draw()
    return drawing


def test_every_port_is_pinned_at_an_edge(block):
    x0, y0, x1, y1 = block.cell.bbox()
    pins = {}
    for pin in block.cell.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert sorted(pins) == sorted(PORTS)
    for net, found in pins.items():
        assert len(found) == 1, net
        px0, py0, px1, py1 = found[0].rect
        if net == "VSS":
            # the ring's left side, inside its implant
            assert found[0].layer == "met1" and px0 - x0 < RING_MARGIN and py1 - py0 > 0.95 * (y1 - y0)
        else:
            assert px0 == x0 or px1 == x1 or py0 == y0 or py1 == y1, f"{net} is pinned inside the block"
    assert pins["TOP"][0].layer == "met4" and pins["TOP"][0].rect[3] == y1


def test_block_holds_the_devices_of_its_schematic(block):
    text = schematics.block(block.unit)
    wanted = Counter()
    for _, _, nets, model, params, _ in spice.leaves(text, "cdac8"):
        wanted[(tuple(nets), model, float(params["w"]), float(params["l"]))] += 1
    drawn = Counter()
    for device in block.cell.devices:
        params = dict(device.params)
        nets = tuple(net.upper() for net in device.nets)
        drawn[(nets, device.model, float(params["W"]), float(params["L"]))] += 1
    assert drawn == wanted


def added_shapes(block):
    """Shapes of the block that none of its tiles drew."""
    tiles = Counter(block.array.shapes)
    for cell in [*block.slices.values(), block.reset]:
        tiles.update(cell.shapes)
    added = Counter(block.cell.shapes)
    added.subtract(Counter({shape: count for shape, count in tiles.items()}))
    return [shape for shape, count in added.items() for _ in range(max(count, 0))]


def test_no_route_of_the_block_crosses_a_plate(block):
    # design-review R4 and R5: any metal over or under a unit couples to its plates
    plates = [shape[1:] for shape in block.array.shapes if shape[0] == "met3" and shape[3] - shape[1] > 5000]
    assert len(plates) == 64
    for layer, *rect in added_shapes(block):
        if layer in ("met1", "met2", "met3", "met4"):
            assert not any(overlap(rect, plate) for plate in plates), (layer, rect)


def test_a_grounded_line_stands_between_top_and_mid(block):
    mid = [pin.rect for pin in block.array.pins if pin.net == "MID"][0]
    below = block.array.bbox()[1]
    met4 = [rect for layer, *rect in added_shapes(block) if layer == "met4"]
    top_runs = [rect for rect in met4 if rect[2] - rect[0] > 10_000 and rect[3] < below]
    shields = [rect for rect in met4 if rect[3] == below]
    assert len(top_runs) == 1 and len(shields) == 1
    assert mid[2] < shields[0][0] and shields[0][2] < top_runs[0][0]


def test_slices_stand_in_bit_order(block):
    lefts = [block.offsets[bit][0] + block.slices[bit].bbox()[0] for bit in block.bits]
    assert lefts == sorted(lefts)


# bottom-plate tracks

def test_tracks_keep_a_column_below_a_landing_it_passes():
    pins = {0: 0, 1: 10_000}
    assert track_order(pins, {0: 20_000, 1: REACH - 5}) == [1, 0]
    assert track_order(pins, {0: 20_000, 1: REACH}) == [0, 1]
    assert track_order({0: 10_000, 1: 0}, {0: REACH - 5, 1: 20_000}) == [0, 1]


def test_tracks_refuse_pins_too_close_and_a_cycle():
    with pytest.raises(RouteError, match="the pins of B0 and B1 stand"):
        track_order({0: 0, 1: REACH - 5}, {0: 0, 1: REACH - 5})
    assert track_order({0: 0, 1: REACH}, {0: 0, 1: REACH}) == [0, 1]
    with pytest.raises(RouteError, match="no order"):
        track_order({0: 0, 1: 10_000}, {0: 10_000, 1: 0})


def test_one_stack_or_two_by_the_plates_offset():
    limit = STACK + rule("via2.2")
    assert stacks_needed(0, limit - 5) == 1
    assert stacks_needed(limit - 5, 0) == 1
    assert stacks_needed(0, limit) == 2
    assert stacks_needed(limit, 0) == 2
