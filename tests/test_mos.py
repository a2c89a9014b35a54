import math

import pytest

from tiles import Cell, RuleError, mos, pair, tgate
from tiles.kit import METALS, rule
from tiles.mos import DIFF_Y, TAP, Row, draw_devices, pair_row

THICK = "nfet_g5v0d10v5"


def rule_of(call):
    with pytest.raises(RuleError) as caught:
        call()
    return caught.value.rule


@pytest.mark.parametrize("failing, passing, name", [
    (lambda: mos("nfet", 0.415, 0.15), lambda: mos("nfet", 0.42, 0.15), "difftap.2"),
    (lambda: mos("pfet", 0.83, 0.15, 2), lambda: mos("pfet", 0.84, 0.15, 2), "difftap.2"),
    (lambda: mos("nfet", 1.0, 0.145), lambda: mos("nfet", 1.0, 0.15), "poly.1a"),
    (lambda: mos("pfet", 1.002, 0.15), lambda: mos("pfet", 1.005, 0.15), "x.1b"),
    (lambda: mos("nfet", 1.0, 0.152), lambda: mos("nfet", 1.0, 0.155), "x.1b"),
    (lambda: mos("nfet", 1.005, 0.15, 2), lambda: mos("nfet", 1.01, 0.15, 2), "x.1b"),
    (lambda: tgate(0.415, 1.0, 0.15), lambda: tgate(0.42, 1.0, 0.15), "difftap.2"),
    (lambda: tgate(1.0, 0.415, 0.15), lambda: tgate(1.0, 0.42, 0.15), "difftap.2"),
    (lambda: tgate(1.0, 1.0, 0.145), lambda: tgate(1.0, 1.0, 0.15), "poly.1a"),
    (lambda: pair(0.83, 0.5, 2, "interdigitated"), lambda: pair(0.84, 0.5, 2, "interdigitated"), "difftap.2"),
    (lambda: pair(2.0, 0.145, 4, "ABBA"), lambda: pair(2.0, 0.15, 4, "ABBA"), "poly.1a"),
    (lambda: mos(THICK, 1.0, 0.495), lambda: mos(THICK, 1.0, 0.5), "poly.13"),
    (lambda: mos(THICK, 2.0, 0.495, 2), lambda: mos(THICK, 2.0, 0.5, 2), "poly.13"),
    (lambda: mos(THICK, 0.415, 0.5), lambda: mos(THICK, 0.42, 0.5), "difftap.2"),
    (lambda: mos(THICK, 0.83, 0.5, 2), lambda: mos(THICK, 0.84, 0.5, 2), "difftap.2"),
    (lambda: mos(THICK, 1.002, 0.5), lambda: mos(THICK, 1.005, 0.5), "x.1b"),
])
def test_rule_limits(failing, passing, name):
    assert rule_of(failing) == name
    assert passing().shapes


@pytest.mark.parametrize("call", [
    lambda: mos("nfet3", 1.0, 0.15),
    lambda: mos("nfet_g5", 1.0, 0.5),
    lambda: mos("nokit", 1.0, 0.5),
    lambda: mos("NFET_G5V0D10V5", 1.0, 0.5),
    lambda: mos("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5),
    lambda: mos(["nfet"], 1.0, 0.15),
    lambda: mos(THICK, 1.0, "0.5"),
    lambda: mos(THICK, 1.0, 0.5, 0),
    lambda: mos(None, 1.0, 0.15),
    lambda: mos("nfet", "1.0", 0.15),
    lambda: mos("nfet", math.nan, 0.15),
    lambda: mos("nfet", 1.0, None),
    lambda: mos("nfet", 1.0, 0.15, 0),
    lambda: mos("nfet", 1.0, 0.15, -2),
    lambda: mos("nfet", 1.0, 0.15, 1.5),
    lambda: mos("nfet", 1.0, 0.15, True),
    lambda: mos("nfet", 1.0, 0.15, "2"),
    lambda: tgate(1.0, 1.0, 0.15, 0),
    lambda: pair(2.0, 0.5, 4, "ABAB"),
    lambda: pair(2.0, 0.5, 4, None),
    lambda: pair(2.0, 0.5, 2, "ABBA"),
    lambda: pair(2.0, 0.5, 6, "ABBA"),
    lambda: pair(2.0, 0.5, 3, "interdigitated"),
    lambda: pair(2.0, 0.5, 1, "interdigitated"),
])
def test_garbled_parameters_fail(call):
    with pytest.raises(ValueError):
        call()


CELLS = [
    lambda: mos("nfet", 1.0, 0.15, 1),
    lambda: mos("pfet", 8.0, 0.15, 4),
    lambda: tgate(4.0, 8.0, 0.15, 4),
    lambda: pair(4.0, 0.5, 4, "ABBA"),
    lambda: pair(2.0, 0.5, 2, "interdigitated"),
    lambda: mos(THICK, 1.0, 0.5, 1),
    lambda: mos(THICK, 2.0, 0.5, 2),
]


@pytest.mark.parametrize("draw", CELLS)
def test_every_port_has_a_pin_on_drawn_metal(draw):
    cell = draw()
    assert {pin.net for pin in cell.pins} == set(cell.ports)
    for pin in cell.pins:
        assert pin.layer in METALS and pin.layer != "li1"
        x0, y0, x1, y1 = pin.rect
        assert any(layer == pin.layer and a <= x0 and b <= y0 and x1 <= c and y1 <= d
                   for layer, a, b, c, d in cell.shapes)


def test_device_cards_list_every_finger():
    assert [device.card() for device in mos("pfet", 8.0, 0.15, 4).devices] == [
        f"XM{number} D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15" for number in range(1, 5)]
    assert [device.card() for device in tgate(1.0, 2.0, 0.15, 2).devices] == [
        "XMN1 B EN A VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15",
        "XMN2 B EN A VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15",
        "XMP1 B ENB A VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15",
        "XMP2 B ENB A VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15"]
    cards = [device.card() for device in pair(4.0, 0.5, 4, "ABBA").devices]
    assert len(cards) == 10
    assert cards[-2:] == [f"XD{number} S B S B sky130_fd_pr__nfet_01v8 W=1 L=0.5" for number in (1, 2)]


def test_pfet_sits_in_an_nwell_and_nfet_in_none():
    assert "nwell" in mos("pfet", 1.0, 0.15).layers()
    assert "nwell" not in mos("nfet", 1.0, 0.15).layers()
    assert "nwell" not in mos(THICK, 1.0, 0.5).layers()


def only(cell, layer):
    rects = [shape[1:] for shape in cell.shapes if shape[0] == layer]
    assert len(rects) == 1
    return rects[0]


def margins(outer, inner):
    return inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3]


@pytest.mark.parametrize("w, fingers", [(1.0, 1), (2.0, 2), (0.42, 1)])
def test_thick_nfet_sits_under_hvi_and_hvntm(w, fingers):
    cell = mos(THICK, w, 0.5, fingers)
    assert cell.name == f"nfet_g5v0d10v5_w{w:g}_l0p5_f{fingers}".replace(".", "p")
    diffusion, hvi, hvntm, tap = (only(cell, layer) for layer in ("diff", "hvi", "hvntm", "tap"))
    assert min(margins(hvi, diffusion)) >= rule("difftap.22")
    assert min(margins(hvntm, diffusion)) >= rule("hvntm.3")
    assert min(hvi[2] - hvi[0], hvi[3] - hvi[1]) >= rule("hvi.1")
    assert min(hvntm[2] - hvntm[0], hvntm[3] - hvntm[1]) >= rule("hvntm.1")

    # the body tap is an LV tap below the hvi
    assert hvi[1] - tap[3] >= rule("difftap.23")
    assert hvntm[1] - tap[3] >= rule("hvntm.6a")
    assert {device.model for device in cell.devices} == {"sky130_fd_pr__nfet_g5v0d10v5"}


def test_thin_devices_draw_no_thick_oxide():
    for cell in (mos("nfet", 1.0, 0.5), mos("pfet", 1.0, 0.5), tgate(1.0, 1.0, 0.15), pair(4.0, 0.5, 4)):
        assert not {"hvi", "hvntm"} & set(cell.layers())


def test_thick_nfet_card_and_merge():
    cell = mos(THICK, 1.0, 0.5)
    assert cell.spice().splitlines() == [
        ".subckt nfet_g5v0d10v5_w1_l0p5_f1 D G S B",
        "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5",
        ".ends nfet_g5v0d10v5_w1_l0p5_f1"]
    host = Cell("host", ("A", "B", "C", "VSS"))
    host.merge(cell, 1000, 2000, {"D": "A", "G": "B", "S": "C", "B": "VSS"}, "XC")
    for layer in ("hvi", "hvntm"):
        x0, y0, x1, y1 = only(cell, layer)
        assert only(host, layer) == (x0 + 1000, y0 + 2000, x1 + 1000, y1 + 2000)
    assert host.devices[0].card() == "XCXM1 A B C VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5"


def thick_row(y0, length=500):
    return Row(THICK, 0, y0, 1000, length, ("S", "D"), ("G",))


def test_a_thick_row_refuses_a_short_gate():
    assert rule_of(lambda: thick_row(DIFF_Y, 495)) == "poly.13"
    assert thick_row(DIFF_Y, 500).length == 500
    assert Row("nfet", 0, DIFF_Y, 1000, 150, ("S", "D"), ("G",)).length == 150


def test_a_thick_row_keeps_its_hvntm_off_the_tap():
    least = TAP + rule("hvntm.3") + rule("hvntm.6a")
    cell = Cell("rows", ("S", "D", "G", "B"))
    assert rule_of(lambda: draw_devices(cell, [thick_row(least - 5)], ["G"], ["left"], ["B"], "S", "D")) == "hvntm.6a"
    cell = Cell("rows", ("S", "D", "G", "B"))
    draw_devices(cell, [thick_row(least)], ["G"], ["left"], ["B"], "S", "D")
    assert only(cell, "hvi")[1] - only(cell, "tap")[3] >= rule("difftap.23")


def centroid(gates, net):
    places = [index for index, name in enumerate(gates) if name == net]
    return sum(places) / len(places)


@pytest.mark.parametrize("fingers", [4, 8])
def test_abba_centroids_meet_and_drains_match(fingers):
    regions, gates = pair_row("ABBA", fingers)
    assert gates.count("GA") == gates.count("GB") == fingers
    assert centroid(gates, "GA") == centroid(gates, "GB")
    assert regions.count("DA") == regions.count("DB")


def test_interdigitated_alternates_units_with_sources_at_the_ends():
    regions, gates = pair_row("interdigitated", 4)
    assert gates == ("B", "GA", "GA", "GB", "GB", "GA", "GA", "GB", "GB", "B")
    assert regions == ("S", "S", "DA", "S", "DB", "S", "DA", "S", "DB", "S", "S")
    assert centroid(gates, "GB") - centroid(gates, "GA") == 2


def test_dummies_are_gated_off_and_shorted_on_the_source():
    for pattern, fingers in (("ABBA", 4), ("interdigitated", 2)):
        regions, gates = pair_row(pattern, fingers)
        assert gates[0] == gates[-1] == "B"
        assert regions[:2] == regions[-2:] == ("S", "S")


@pytest.mark.parametrize("pattern, fingers", [("ABBA", 4), ("ABBA", 8), ("interdigitated", 2), ("interdigitated", 4)])
def test_pair_halves_mirror_top_to_bottom(pattern, fingers):
    cell = pair(2.0 * fingers, 0.5, fingers, pattern)
    pins = {pin.net: pin.rect for pin in cell.pins if pin.net in ("DA", "DB")}
    diffusion = [shape for shape in cell.shapes if shape[0] == "diff"]
    assert len(diffusion) == 1
    _, _, bottom, _, top = diffusion[0]
    assert (pins["DA"][0], pins["DA"][2]) == (pins["DB"][0], pins["DB"][2])
    assert pins["DA"][1] - top == bottom - pins["DB"][3]

    # the poly bars with contacts, one above and one below the row
    bars = sorted((y0, x0, x1) for layer, x0, y0, x1, y1 in cell.shapes
                  if layer == "npc" and (y0 > top or y1 < bottom) and x1 - x0 > 1000)
    assert len(bars) == 2
    assert bars[0][1:] == bars[1][1:]
