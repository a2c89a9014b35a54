from collections import Counter

import pytest

from cdac import build, plan, schematics
from tiles import RuleError
from tiles.array import (ArrayDrawing, Group, Node, RouteError, TRACK, cc_array, check_routes, full_grid)
from tiles.mim import unit_shapes

GROUPS = {
    "a": Group("T", "A"),
    "b": Group("M", "B"),
    "c": Group("M", "T", clear_below=True),
}


def nodes(top=(0, 3), mid=(0,), mid_exit="bottom", top_exit="top"):
    return {"T": Node("up", top, top_exit), "M": Node("down", mid, mid_exit)}


def small(core, groups=GROUPS, node_setup=None, pitch=8.0, ring=1, w=6.0, l=6.0, **options):
    return cc_array("small", w, l, pitch, core, groups, node_setup or nodes(), ring=ring, **options)


def drawing(core, groups=GROUPS, node_setup=None, ring=1, shield_tracks=()):
    grid = full_grid(core, groups, ".", ring)
    result = ArrayDrawing("small", unit_shapes(6.0, 6.0, 1.5), 8000, grid, groups,
                          node_setup or nodes(), "VSS", shield_tracks)
    result.draw()
    check_routes(result)
    return result


def block_drawing():
    groups = {key: Group(top, bottom, key in plan.CLEAR_BELOW) for key, (top, bottom) in plan.ARRAY_GROUPS.items()}
    return drawing(plan.CORE, groups, {name: Node(**values) for name, values in plan.NODES.items()},
                   plan.RING, plan.SHIELD_TRACKS)


# the block's array

def schematic_devices(unit):
    cards = [line.split() for line in schematics.cc_array(unit).splitlines() if line.startswith("XC")]
    return Counter((card[1], card[2]) for card in cards)


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
def test_block_array_holds_the_plans_units(unit):
    cell = build.array(unit)
    assert cell.ports == ("B0", "B1", "B2", "B3", "B4", "B5", "B6", "B7", "VSS", "TOP", "MID")
    assert Counter(device.nets for device in cell.devices) == schematic_devices(unit)
    assert len(cell.devices) == 64
    side = plan.unit_size(unit)
    assert {device.params for device in cell.devices} == {(("W", side), ("L", side))}


def test_block_array_pins():
    cell = build.array("u6")
    x0, y0, x1, y1 = cell.bbox()
    bottom = [pin for pin in cell.pins if pin.layer == "met1"]
    assert [pin.net for pin in sorted(bottom, key=lambda pin: pin.rect[0])] == list(cell.ports[:9])
    assert all(pin.rect[1] == y0 for pin in bottom)
    (top,) = [pin for pin in cell.pins if pin.net == "TOP"]
    (mid,) = [pin for pin in cell.pins if pin.net == "MID"]
    assert top.layer == mid.layer == "met4"
    assert top.rect[3] == y1 and mid.rect[1] == y0


def test_block_array_shields_every_channel_that_mid_and_top_share():
    result = block_drawing()
    shared = 0
    for channel in range(result.rows + 1):
        for lx0, lx1 in result.tracks_at(channel, "lower"):
            for ux0, ux1 in result.tracks_at(channel, "upper"):
                if max(lx0, ux0) < min(lx1, ux1):
                    shared += 1
                    y0, y1 = result.position(channel, "middle")
                    assert any(net == "VSS" and layer == "met4" and rect[1] == y0 and rect[3] == y1
                               and rect[0] <= max(lx0, ux0) and min(lx1, ux1) <= rect[2]
                               for net, layer, rect in result.drawn)
    assert shared == 1


def test_block_array_shields_every_top_track_along_its_length():
    result = block_drawing()
    for (net, channel, spine), (x0, x1) in result.segments.items():
        if net != "TOP":
            continue
        sx0, sx1 = result.spine_x(spine)
        start, end = (sx1 + TRACK, x1) if x0 >= sx0 else (x0, sx0 - TRACK)
        y0, y1 = result.position(channel, "middle")
        assert any(name == "VSS" and layer == "met4" and rect[1] == y0 and rect[3] == y1
                   and rect[0] <= start and end <= rect[2] for name, layer, rect in result.drawn)


def test_block_array_keeps_everything_but_vss_from_under_cs():
    result = block_drawing()
    (cs,) = [site for site in result.sites if site.key == "s"]
    under = {(net, layer) for net, layer, rect in result.drawn
             if layer in ("met1", "met2") and rect[0] < cs.plate[2] and cs.plate[0] < rect[2]
             and rect[1] < cs.plate[3] and cs.plate[1] < rect[3]}
    assert under == {("VSS", "met1"), ("VSS", "met2")}


# pitch

SIDE_BY_SIDE = nodes(top=(0,), mid=(4,))


def test_pitch_just_past_capm_11_fails():
    with pytest.raises(RuleError) as caught:
        small(["a b"], node_setup=SIDE_BY_SIDE, pitch=7.765)
    assert caught.value.rule == "capm.11"


def test_pitch_just_past_the_channel_fails():
    with pytest.raises(RouteError, match="between rows"):
        small(["a b"], node_setup=SIDE_BY_SIDE, pitch=7.775)
    assert small(["a b"], node_setup=SIDE_BY_SIDE, pitch=7.78).devices


# maps and nodes

@pytest.mark.parametrize("core, ring", [
    (["a b", "a"], 1),
    (["a x"], 1),
    ("a b", 1),
    ([], 1),
    ([["a", "b"]], 1),
    (["a b"], -1),
    (["a b"], True),
])
def test_garbled_maps_fail(core, ring):
    with pytest.raises(ValueError):
        small(core, ring=ring)


@pytest.mark.parametrize("node_setup", [
    {"T": Node("up", (0,)), "M": Node("down", (0,)), "X": Node("up", (3,))},
    {"T": Node("up", (0,)), "M": Node("up", (3,))},
    {"T": Node("left", (0,)), "M": Node("down", (0,))},
    {"T": Node("up", (0,), "side"), "M": Node("down", (0,))},
    {"T": Node("up", ()), "M": Node("down", (0,))},
    {"T": Node("up", (0, 9)), "M": Node("down", (0,))},
    {"T": Node("up", (0,))},
])
def test_bad_node_setups_fail(node_setup):
    with pytest.raises(RouteError):
        small(["a b"], node_setup=node_setup)


def test_shielding_the_tracks_of_no_node_fails():
    with pytest.raises(RouteError, match="X in shield_tracks"):
        small(["a b"], node_setup=SIDE_BY_SIDE, shield_tracks=("X",))
    assert small(["a b"], node_setup=SIDE_BY_SIDE, shield_tracks=("T", "M"))


@pytest.mark.parametrize("groups", [
    {"a": Group("X", "A")},
    {"a": Group("T", "T")},
    {"a": Group("T", "VSS")},
])
def test_bad_groups_fail(groups):
    with pytest.raises(RouteError):
        small(["a a"], groups=groups)


# routes the array refuses

def test_top_track_along_a_mid_unit_fails():
    with pytest.raises(RouteError, match="T track in channel 2 runs along group b"):
        small(["a b"], node_setup=nodes(top=(4,), mid=(0,)))
    assert small(["a b"], node_setup=SIDE_BY_SIDE)


def test_spine_along_a_unit_of_the_other_node_fails():
    with pytest.raises(RouteError, match="M spine in channel 1 runs along group a"):
        small(["b", "a"], node_setup=nodes(top=(2,), mid=(1,), top_exit="bottom"))
    assert small(["b", "a"], node_setup=nodes(top=(2,), mid=(1,), mid_exit="top", top_exit="bottom"))


def test_track_into_a_spine_of_the_other_node_fails():
    with pytest.raises(RouteError, match="T track in channel 2 runs into the M spine"):
        small(["b", "a"], node_setup=nodes(top=(0,), mid=(0,)))


def test_route_under_a_clear_group_fails():
    with pytest.raises(RouteError, match="under group c"):
        small(["b a", "c a"], node_setup=nodes(top=(4,), mid=(0,)))
    assert small(["c a", "b a"], node_setup=nodes(top=(4,), mid=(0,)))


def test_clear_group_in_the_bottom_row_fails():
    with pytest.raises(RouteError, match="bottom row holds the buses"):
        small(["a .", "c ."], node_setup=nodes(top=(2,), mid=(0,)), ring=0)


def test_shield_with_no_dummy_to_ground_it_fails():
    with pytest.raises(RouteError, match="can ground the shield"):
        small(["b", "a"], node_setup=nodes(top=(1,), mid=(0,), mid_exit="top", top_exit="bottom"), ring=0)
    assert small(["b", "a"], node_setup=nodes(top=(3,), mid=(0,), mid_exit="top", top_exit="bottom"), ring=1)


def test_bus_count_just_past_the_landing_height_fails():
    groups = {str(number): Group("T", f"A{number}") for number in range(9)}
    with pytest.raises(RouteError, match="10 bottom-plate buses"):
        small(["0 1 2 3 4 5 6 7 8"], groups=groups, node_setup={"T": Node("up", (0, 11))})
    del groups["8"]
    assert small(["0 1 2 3 4 5 6 7"], groups=groups, node_setup={"T": Node("up", (0, 10))})


def test_trunk_count_just_past_a_narrow_plate_fails():
    groups = {str(number): Group("T", f"A{number}") for number in range(3)}
    with pytest.raises(RouteError, match="column 1 needs 4 trunks"):
        small(["0", "1", "2"], groups=groups, node_setup={"T": Node("up", (0, 3))}, w=2.0, l=8.0, pitch=10.0)
    assert small(["0", "1"], groups={key: groups[key] for key in "01"}, node_setup={"T": Node("up", (0, 3))},
                 w=2.0, l=8.0, pitch=10.0)


# the route check on drawn shapes

def checked(result, *extra):
    result.drawn.extend(extra)
    check_routes(result)


@pytest.mark.parametrize("core, node_setup, key, net, layer, message", [
    (["a b"], SIDE_BY_SIDE, "a", "M", "met4", "met4 of M .* lies over group a"),
    (["a b"], SIDE_BY_SIDE, "b", "VSS", "met4", "met4 of VSS .* lies over group b"),
    (["c a", "b a"], nodes(top=(4,), mid=(0,)), "c", "B", "met1", "met1 of B runs under group c"),
])
def test_route_just_over_a_plate_fails(core, node_setup, key, net, layer, message):
    result = drawing(core, node_setup=node_setup)
    (unit,) = [site for site in result.sites if site.key == key]
    x0, y0, x1, y1 = unit.plate
    checked(result, (net, layer, (x1, y0, x1 + TRACK, y1)))
    with pytest.raises(RouteError, match=message):
        checked(result, (net, layer, (x1 - 5, y0, x1 + TRACK, y1)))


def test_unequal_top_plate_metal_fails_in_either_unit():
    for index in (0, 1):
        result = drawing(["a a"], groups={"a": GROUPS["a"]}, node_setup={"T": Node("up", (0,))})
        units = [site for site in result.sites if site.key == "a"]
        x0, y0, _, _ = units[index].plate
        with pytest.raises(RouteError, match="carries other top-plate metal"):
            checked(result, ("T", "met4", (x0 + 1000, y0 + 1000, x0 + 1300, y0 + 2000)))
