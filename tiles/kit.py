"""SKY130 layers and the design rules that the tile generators draw to."""

import math
from dataclasses import dataclass

GRID_NM = 5


class RuleError(ValueError):
    """A request that breaks a named design rule or leaves the grid."""

    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule


@dataclass(frozen=True)
class Layer:
    name: str
    drawing: tuple
    pin: tuple = None
    label: tuple = None


LAYERS = {
    "nwell": Layer("nwell", (64, 20), (64, 16), (64, 5)),
    "diff": Layer("diff", (65, 20), (65, 16), (65, 6)),
    "tap": Layer("tap", (65, 44), (65, 48), (65, 5)),
    "nsdm": Layer("nsdm", (93, 44)),
    "psdm": Layer("psdm", (94, 20)),
    "poly": Layer("poly", (66, 20), (66, 16), (66, 5)),
    "npc": Layer("npc", (95, 20)),
    "licon1": Layer("licon1", (66, 44)),
    "li1": Layer("li1", (67, 20), (67, 16), (67, 5)),
    "mcon": Layer("mcon", (67, 44)),
    "met1": Layer("met1", (68, 20), (68, 16), (68, 5)),
    "via": Layer("via", (68, 44)),
    "met2": Layer("met2", (69, 20), (69, 16), (69, 5)),
    "via2": Layer("via2", (69, 44)),
    "met3": Layer("met3", (70, 20), (70, 16), (70, 5)),
    "via3": Layer("via3", (70, 44)),
    "met4": Layer("met4", (71, 20), (71, 16), (71, 5)),
    "via4": Layer("via4", (71, 44)),
    "met5": Layer("met5", (72, 20), (72, 16), (72, 5)),
    "capm": Layer("capm", (89, 44)),
    "hvi": Layer("hvi", (75, 20)),
    "hvntm": Layer("hvntm", (125, 20)),
    "prBoundary": Layer("prBoundary", (235, 4)),
}

# routing layers from the bottom up
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")


@dataclass(frozen=True)
class Rule:
    name: str
    value_nm: int
    what: str


def _rules(*rows):
    return {name: Rule(name, value, what) for name, value, what in rows}


# Lengths in nm, areas in nm2. Where the KLayout deck and Magic's full rules
# differ, the stricter value is kept, and the name is the deck's.
RULES = _rules(
    ("x.1b", GRID_NM, "coordinates on the manufacturing grid"),
    ("li.1", 170, "li1 width"),
    ("li.6", 56100, "li1 area"),
    ("m1.1", 140, "met1 width"),
    ("m1.6", 83000, "met1 area"),
    ("m2.1", 140, "met2 width"),
    ("m2.6", 67600, "met2 area"),
    ("m3.1", 300, "met3 width"),
    ("m3.6", 240000, "met3 area"),
    ("m4.1", 300, "met4 width"),
    ("m4.4a", 240000, "met4 area"),
    ("m5.1", 1600, "met5 width"),
    ("m5.4", 4000000, "met5 area"),
    ("ct.1", 170, "mcon size"),
    ("ct.2", 190, "mcon spacing"),
    ("m1.5", 60, "met1 enclosure of mcon"),
    ("via.1a", 150, "via size"),
    ("via.2", 170, "via spacing"),
    ("via.5a", 85, "met1 enclosure of via"),
    ("m2.5", 85, "met2 enclosure of via"),
    ("via2.1a", 200, "via2 size"),
    ("via2.2", 200, "via2 spacing"),
    ("via2.5", 85, "met2 enclosure of via2"),
    ("m3.4", 65, "met3 enclosure of via2"),
    ("via3.1", 200, "via3 size"),
    ("via3.2", 200, "via3 spacing"),
    ("via3.5", 90, "met3 enclosure of via3"),
    ("m4.3", 65, "met4 enclosure of via3"),
    ("via4.1", 800, "via4 size"),
    ("via4.2", 800, "via4 spacing"),
    ("via4.4", 190, "met4 enclosure of via4"),
    ("m5.3", 310, "met5 enclosure of via4"),
    ("capm.1", 1000, "capm width"),
    ("capm.2a", 840, "capm spacing"),
    ("capm.2b", 1200, "bottom plate to bottom plate"),
    ("capm.3", 140, "met3 enclosure of capm"),
    ("capm.4", 140, "capm enclosure of via3"),
    ("capm.5", 140, "capm spacing to via3 on the bottom plate"),
    ("capm.8", 140, "via2 spacing to capm (Magic's 0.1 um from a via2 grown by 0.04 um)"),
    ("capm.11", 1340, "capm to unrelated met3 (Magic)"),
    ("difftap.2", 420, "transistor width (the first model bin of nfet_01v8 and pfet_01v8)"),
    ("difftap.3", 270, "diff spacing"),
    ("difftap.8", 180, "nwell enclosure of p+ diff"),
    ("difftap.9", 340, "n+ diff spacing to nwell"),
    ("difftap.10", 180, "nwell enclosure of n+ tap"),
    ("poly.1a", 150, "poly width, the shortest gate"),
    ("poly.2", 210, "poly spacing"),
    ("poly.8", 130, "poly extension past the diff"),
    ("licon.1", 170, "licon size"),
    ("licon.2", 170, "licon spacing"),
    ("licon.5c", 60, "diff enclosure of licon (Magic's one-direction value, used all round)"),
    ("licon.7", 120, "tap enclosure of licon along the tap"),
    ("licon.8", 50, "poly enclosure of licon"),
    ("licon.8a", 80, "poly enclosure of licon on two opposite edges"),
    ("licon.9", 235, "poly licon to p+ diff (Magic, with psdm.5a); used for both kinds"),
    ("licon.11", 55, "diff licon to gate"),
    ("licon.15", 100, "npc enclosure of poly licon"),
    ("npc.2", 270, "npc spacing"),
    ("li.5", 80, "li1 enclosure of licon on two opposite edges"),
    ("m1.2", 140, "met1 spacing"),
    ("m1.3b", 280, "met1 spacing where either shape is wider than 3 um"),
    ("m2.2", 140, "met2 spacing"),
    ("nwell.2a", 1270, "nwell spacing"),
    ("m1.4", 30, "met1 enclosure of mcon"),
    ("via.4a", 55, "met1 enclosure of via"),
    ("nsd.5a", 125, "implant enclosure of diff and tap"),
    ("nsd.1", 380, "implant width and spacing"),
    # thick oxide
    ("poly.13", 500, "thick-oxide gate length, the shortest (the first bin of nfet_g5v0d10v5)"),
    ("hvi.1", 600, "hvi width"),
    ("hvi.2a", 700, "hvi spacing"),
    ("hvi.5", 700, "hvi to any nwell (Magic checks hvi and nwell as one layer)"),
    ("difftap.14", 290, "diff width inside hvi"),
    ("difftap.15a", 300, "diff spacing inside hvi"),
    ("difftap.15b", 370, "n+ diff to p+ tap inside hvi"),
    ("difftap.22", 185, "hvi enclosure of diff and tap (Magic grows diff by 0.185 um, the manual asks 0.18)"),
    ("difftap.23", 180, "diff or tap outside hvi to hvi"),
    ("hvntm.1", 700, "hvntm width"),
    ("hvntm.2", 700, "hvntm spacing"),
    ("hvntm.3", 185, "hvntm enclosure of n+ diff inside hvi"),
    ("hvntm.6a", 185, "hvntm to p+ tap"),
)

# metal name: (width rule, area rule)
METAL_RULES = {
    "li1": ("li.1", "li.6"),
    "met1": ("m1.1", "m1.6"),
    "met2": ("m2.1", "m2.6"),
    "met3": ("m3.1", "m3.6"),
    "met4": ("m4.1", "m4.4a"),
    "met5": ("m5.1", "m5.4"),
}


def pin_length(layer, width, least):
    """The shortest length from least up, on the grid, that gives a pin width nm wide its layer's area."""
    area = rule(METAL_RULES[layer][1])
    need = -(-area // width)
    return max(least, -(-need // GRID_NM) * GRID_NM)


@dataclass(frozen=True)
class Cut:
    layer: str
    below: str
    above: str
    size: str
    space: str
    enclosure_below: str
    enclosure_above: str


# Enclosures are the two-adjacent-edge values, used on all four sides.
# li1 needs no enclosure of mcon beyond covering it.
CUTS = (
    Cut("mcon", "li1", "met1", "ct.1", "ct.2", None, "m1.5"),
    Cut("via", "met1", "met2", "via.1a", "via.2", "via.5a", "m2.5"),
    Cut("via2", "met2", "met3", "via2.1a", "via2.2", "via2.5", "m3.4"),
    Cut("via3", "met3", "met4", "via3.1", "via3.2", "via3.5", "m4.3"),
    Cut("via4", "met4", "met5", "via4.1", "via4.2", "via4.4", "m5.3"),
)


def rule(name):
    return RULES[name].value_nm


def cut_between(below, above):
    for cut in CUTS:
        if cut.below == below and cut.above == above:
            return cut
    raise KeyError(f"no cut between {below} and {above}")


def metal(name):
    if not isinstance(name, str) or name not in METALS:
        raise ValueError(f"bad layer {name!r}: use one of {', '.join(METALS)}")
    return name


def to_nm(name, value):
    """A length in um, as a whole number of nm on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise RuleError("x.1b", f"{name} = {value} um is off the {GRID_NM} nm grid")
    return nm


def um(nm):
    return nm / 1000


def half_on_grid(nm):
    """Half a length, rounded down to the grid, for centring one shape in another."""
    return nm // 2 // GRID_NM * GRID_NM
