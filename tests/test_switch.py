import math
import shutil
from collections import Counter

import pytest

from cdac import build, plan, schematics, spice
from tiles import RuleError, inverter, reset, switch_slice, tgate
from tiles.array import overlap
from tiles.kit import rule
from tiles.mos import PLATE_MARGIN
from tiles.switch import RING

from conftest import ROOT, signoff_checks, write

U6 = plan.SWITCH_FINGERS["u6"]
BITS = range(8)


def rule_of(call):
    with pytest.raises(RuleError) as caught:
        call()
    return caught.value.rule


def narrowed(role, width):
    return {**U6, role: width}


@pytest.mark.parametrize("failing, passing, name", [
    (lambda: inverter(0.415, 1.0, 0.15), lambda: inverter(0.42, 1.0, 0.15), "difftap.2"),
    (lambda: inverter(0.5, 0.415, 0.15), lambda: inverter(0.5, 0.42, 0.15), "difftap.2"),
    (lambda: inverter(0.5, 1.0, 0.145), lambda: inverter(0.5, 1.0, 0.15), "poly.1a"),
    (lambda: reset(0.83, 0.83, 0.15), lambda: reset(0.84, 0.84, 0.15), "difftap.2"),
    (lambda: reset(2.01, 1.005, 0.15), lambda: reset(2.02, 1.01, 0.15), "x.1b"),
    (lambda: reset(4.0, 1.0, 0.145), lambda: reset(4.0, 1.0, 0.15), "poly.1a"),
    (lambda: reset(4.0, 1.0, 0.15, gap=0.265), lambda: reset(4.0, 1.0, 0.15, gap=0.27), "difftap.3"),
    (lambda: switch_slice(1, False, narrowed("vss_n", 0.415)), lambda: switch_slice(1, False, narrowed("vss_n", 0.42)),
     "difftap.2"),
    (lambda: switch_slice(2, True, narrowed("vin_p", 0.415)), lambda: switch_slice(2, True, narrowed("vin_p", 0.42)),
     "difftap.2"),
    (lambda: switch_slice(1, False, U6, l=0.145), lambda: switch_slice(1, False, U6, l=0.15), "poly.1a"),
    (lambda: tgate(1.0, 1.0, 0.15, 1, gap=0.625), lambda: tgate(1.0, 1.0, 0.15, 1, gap=0.63), "difftap.9"),
    (lambda: inverter(0.5, 1.0, 0.15, gap=0.625), lambda: inverter(0.5, 1.0, 0.15, gap=0.63), "difftap.9"),
    (lambda: inverter(0.5, 1.0, 0.15, gap=2.002), lambda: inverter(0.5, 1.0, 0.15, gap=2.005), "x.1b"),
    (lambda: switch_slice(1, False, U6, drive=(0.5, 1.002)), lambda: switch_slice(1, False, U6, drive=(0.5, 1.005)),
     "x.1b"),
])
def test_rule_limits(failing, passing, name):
    assert rule_of(failing) == name
    assert passing().shapes


@pytest.mark.parametrize("call", [
    lambda: switch_slice(0, False, U6),
    lambda: switch_slice(-1, True, U6),
    lambda: switch_slice(1.5, True, U6),
    lambda: switch_slice(True, True, U6),
    lambda: switch_slice("2", True, U6),
    lambda: switch_slice(2, True, {role: U6[role] for role in ("vref_n", "vref_p", "vss_n")}),
    lambda: switch_slice(2, False, {role: U6[role] for role in ("vref_n", "vss_n")}),
    lambda: switch_slice(2, False, narrowed("vref_n", math.nan)),
    lambda: reset(None, 1.0, 0.15),
    lambda: reset(3.5, 1.0, 0.15),
    lambda: reset(4.2, 1.0, 0.15),
    lambda: reset(0.0, 1.0, 0.15),
    lambda: inverter(0.5, "1.0", 0.15),
    lambda: inverter(0.5, 1.0, 0.15, gap="2"),
    lambda: tgate(1.0, 1.0, 0.15, 1, gap=math.nan),
])
def test_garbled_parameters_fail(call):
    with pytest.raises(ValueError):
        call()


def cards(text, name):
    """(nets, model, W, L) of every device of one subcircuit of a written schematic."""
    found = Counter()
    for _, words in spice.subcircuits(text)[name][1]:
        params = dict(word.lower().split("=") for word in words[6:])
        found[(tuple(words[1:5]), words[5], float(params["w"]), float(params["l"]))] += 1
    return found


def tile_cards(cell):
    found = Counter()
    for device in cell.devices:
        params = dict(device.params)
        found[(device.nets, device.model, float(params["W"]), float(params["L"]))] += 1
    return found


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
@pytest.mark.parametrize("bit", BITS)
def test_every_slice_holds_the_devices_of_its_schematic(unit, bit):
    name = plan.slice_name(bit, unit)
    assert tile_cards(build.bank_slice(bit, unit)) == cards(schematics.switch_slice(bit, unit), name)


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
def test_reset_holds_the_devices_of_its_schematic(unit):
    cell = reset(*plan.RESET[unit], plan.SWITCH_L, plan.RESET_GAP, name=plan.reset_name(unit))
    assert tile_cards(cell) == cards(schematics.reset(unit), plan.reset_name(unit))


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
def test_compensation_plate_over_a_wider_plate(unit):
    """TOP's met2 plate has the plan's size, and the met1 plate under it on RSTB reaches
    past it by the margin on every side."""
    cell = build.reset_tile(unit)
    width, height = (round(side * 1000) for side in plan.RESET_PLATE)
    plates = [shape[1:] for shape in cell.shapes if shape[0] == "met2"
              and (shape[3] - shape[1], shape[4] - shape[2]) == (width, height)]
    assert len(plates) == 1
    x0, y0, x1, y1 = plates[0]
    grown = (x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
    assert ("met1", *grown) in cell.shapes


@pytest.mark.parametrize("unit", sorted(plan.UNITS))
@pytest.mark.parametrize("bit", BITS)
def test_switch_widths_scale_with_the_units(unit, bit):
    fingers = plan.SWITCH_FINGERS[unit]
    totals = Counter()
    for device in build.bank_slice(bit, unit).devices:
        totals[device.nets[:3]] += dict(device.params)["W"]
    units = plan.bit_units(bit)
    assert totals["PLATE", "DP", "VREF"] == pytest.approx(units * fingers["vref_n"])
    assert totals["PLATE", "DPB", "VREF"] == pytest.approx(units * fingers["vref_p"])
    assert totals["PLATE", "DN", "VSS"] == pytest.approx(units * fingers["vss_n"])
    if bit in plan.SAMPLED_BITS:
        assert totals["PLATE", "SAMP", "VIN"] == pytest.approx(units * fingers["vin_n"])
        assert totals["PLATE", "SAMPB", "VIN"] == pytest.approx(units * fingers["vin_p"])
    else:
        assert not any("VIN" in nets for nets in totals)


@pytest.mark.parametrize("sample", [True, False])
def test_ports_sit_where_the_bank_expects_them(sample):
    cell = switch_slice(4, sample, U6)
    x0, y0, x1, y1 = cell.bbox()
    pins = {}
    for pin in cell.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert set(pins) == set(cell.ports)
    assert [(pin.layer, pin.rect[3]) for pin in pins["PLATE"]] == [("met2", y1)]
    for net in ("DP", "DN", "SAMP") if sample else ("DP", "DN"):
        assert [(pin.layer, pin.rect[1]) for pin in pins[net]] == [("met2", y0)]
    # VSS and VDD on the outer sides of the p-tap and n-well rings, the two ends of met1
    met1 = cell.bbox("met1")
    (vss,), (vdd,) = pins["VSS"], pins["VDD"]
    assert vss.layer == vdd.layer == "met1"
    assert vss.rect[0] == met1[0] and vdd.rect[2] == met1[2]
    for pin in (vss, vdd):
        assert pin.rect[3] - pin.rect[1] > y1 - y0 - 2 * RING - 2 * rule("difftap.10")
    assert [pin.layer for pin in pins["VREF"]] == ["met1"]


def strips_under(cell, rect):
    """met1 strips that run from a diffusion up into the pin's bus, by their x span."""
    x0, y0, x1, _ = rect
    diffusions = [shape[1:] for shape in cell.shapes if shape[0] == "diff"]
    return {(shape[1], shape[3]) for shape in cell.shapes
            if shape[0] == "met1" and shape[1] < x1 and shape[3] > x0 and shape[4] >= y0
            and any(dx0 <= shape[1] and shape[3] <= dx1 and shape[2] <= dy0 < dy1 <= shape[4]
                    for dx0, dy0, dx1, dy1 in diffusions)}


@pytest.mark.parametrize("w_top, top_drains", [(1.0, 1), (4.0, 4)])
def test_mid_has_one_drain(w_top, top_drains):
    cell = reset(w_top, 1.0, 0.15)
    pins = {pin.net: pin.rect for pin in cell.pins}
    assert len(strips_under(cell, pins["MID"])) == 1
    assert len(strips_under(cell, pins["TOP"])) == top_drains


def test_inner_slices_pass_drc_and_lvs():
    """The six slices that the block uses and signoff does not list, at both units."""
    folder = ROOT / "build" / "test_switch"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    names = []
    for unit in sorted(plan.UNITS):
        for bit in BITS:
            if bit not in plan.SLICE_CELLS:
                name = plan.slice_name(bit, unit)
                write(build.bank_slice(bit, unit), folder)
                (folder / f"{name}.spice").write_text(schematics.switch_slice(bit, unit))
                names.append(name)
    output = signoff_checks(folder, names, "drc,lvs")
    for check in ("drc", "lvs"):
        assert f"PASS  {check:<12} {len(names)} of {len(names)} items passed" in output, output


@pytest.mark.parametrize("sample", [True, False])
def test_rings_stand_between_the_nfets_and_the_pfets(sample):
    cell = switch_slice(8, sample, U6)
    wells = [shape[1:] for shape in cell.shapes if shape[0] == "nwell"]
    diffusions = [shape[1:] for shape in cell.shapes if shape[0] == "diff"]
    inside = [rect for rect in diffusions if any(overlap(rect, well) for well in wells)]
    outside = [rect for rect in diffusions if rect not in inside]
    n_edge, p_edge = max(rect[2] for rect in outside), min(rect[0] for rect in inside)
    assert min(well[0] for well in wells) - n_edge >= rule("difftap.9")
    bands = [shape[1:] for shape in cell.shapes if shape[0] == "tap" and n_edge < shape[1] and shape[3] < p_edge]
    assert len(bands) == 2
    assert all(band[3] - band[1] > 0.9 * (cell.bbox()[3] - cell.bbox()[1]) for band in bands)
    # only met1 crosses between the rings
    gap = (min(band[0] for band in bands), max(band[2] for band in bands))
    crossing = {shape[0] for shape in cell.shapes if shape[1] < gap[0] and gap[1] < shape[3]}
    assert crossing == {"met1"}


def test_a_wide_inverter_has_a_gate_on_each_device_joined_on_met1():
    narrow, wide = inverter(0.5, 1.0, 0.15), inverter(0.5, 1.0, 0.15, gap=2.0)
    for cell, bars in ((narrow, 1), (wide, 2)):
        diffusions = sorted(shape[1:] for shape in cell.shapes if shape[0] == "diff")
        gap = (diffusions[0][2], diffusions[-1][0])
        crossing = {shape[0] for shape in cell.shapes if shape[1] < gap[0] and gap[1] < shape[3]}
        assert ("poly" in crossing) == (bars == 1)
    assert tile_cards(narrow) == tile_cards(wide)


def test_merge_needs_a_net_for_every_port():
    cell = switch_slice(1, False, U6)
    with pytest.raises(ValueError, match="no net given for Y of"):
        cell.merge(inverter(0.5, 1.0, 0.15), 0, 0, {"A": "DP", "VDD": "VDD", "VSS": "VSS"}, "X9")
