"""Guard rings: a p-tap ring on VSS and an n-well ring on VDD around an inner box."""

from .cell import Cell
from .kit import RuleError, rule, to_nm, um
from .mos import CONTACT, MCON, TAP
from .vias import column

# kind: implant over the tap, net, and whether an n-well covers ring and box
KINDS = {"ptap": ("psdm", "VSS", False), "nwell": ("nsdm", "VDD", True)}

# The ring's implant keeps nsd.1 from the box, so a tile inside may bring its own
# implant or its n-well out to the box edge. A pfet tile's well overhangs its
# implant, so an implant reaching the box edge would leave a sliver between them.
GAP = rule("nsd.1")
CLEAR = GAP + rule("nsd.5a")

# li1 leaves room for li.5 past the corner contacts, met1 for m1.4 across the mcons
LI_INSET = rule("licon.7") - rule("li.5")
MET1_INSET = rule("licon.5c") - rule("m1.4")


def grow(box, margin):
    x0, y0, x1, y1 = box
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


SIDES = ("bottom", "top", "left", "right")


def sides(outer, inner):
    """Bottom, top, left and right of the band between two boxes; the corners go with bottom and top."""
    ox0, oy0, ox1, oy1 = outer
    ix0, iy0, ix1, iy1 = inner
    return [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]


def band_cuts(cell, layer, outer, inner, size, space, across, along, skip=()):
    """Cuts over the band between two boxes, in rows along each side but those in skip.

    across is the margin from both edges of the band, and along the margin from
    the outer corners on bottom and top. The columns on left and right keep one
    space from the rows on bottom and top, which stand across inside the band.
    """
    for name, (x0, y0, x1, y1) in zip(SIDES, sides(outer, inner)):
        if name in skip:
            continue
        if name in ("bottom", "top"):
            xs, ys = column(x0, x1, size, space, along), column(y0, y1, size, space, across)
        else:
            xs, ys = column(x0, x1, size, space, across), column(y0, y1, size, space, space - across)
        for x in xs:
            for y in ys:
                cell.add(layer, x, y, x + size, y + size)


def guard_ring(kind, inner_box, width, name=None, bare=()):
    """A closed tap ring of the given width around inner_box, with li1 and met1 over it.

    inner_box is (x0, y0, x1, y1) in um and stays clear of every ring layer, except
    that the n-well ring's well covers it, so pfets placed inside share the well.
    Port VSS for the p-tap ring, VDD for the n-well ring, with a met1 pin on each side.
    The sides named in bare carry tap and li1 only, so that met1 can cross them.
    """
    unknown = [side for side in bare if side not in SIDES]
    if isinstance(bare, str) or unknown or not set(SIDES) - set(bare):
        raise ValueError(f"bare must name some of the sides {', '.join(SIDES)}, not {bare!r}")
    if kind not in KINDS:
        raise ValueError(f"kind must be ptap or nwell, not {kind!r}")
    if not isinstance(inner_box, (tuple, list)) or len(inner_box) != 4:
        raise ValueError(f"inner_box must be (x0, y0, x1, y1) in um, not {inner_box!r}")
    box = tuple(to_nm(edge, value) for edge, value in zip(("x0", "y0", "x1", "y1"), inner_box))
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"inner_box {inner_box} is empty")
    tap_width = to_nm("width", width)
    if tap_width < TAP:
        raise RuleError("licon.5c", f"a ring {um(tap_width)} um wide holds no licon with "
                        f"{um(rule('licon.5c'))} um of tap each side, it needs {um(TAP)} um")

    implant, net, well = KINDS[kind]
    label = f"{um(box[2] - box[0]):g}x{um(box[3] - box[1]):g}_w{um(tap_width):g}".replace(".", "p")
    cell = Cell(name or f"ring_{kind}_{label}", (net,))

    inner = grow(box, CLEAR)
    outer = grow(inner, tap_width)
    for rect in sides(outer, inner):
        cell.add("tap", *rect)
    for rect in sides(grow(outer, rule("nsd.5a")), grow(box, GAP)):
        cell.add(implant, *rect)
    if well:
        cell.add("nwell", *grow(outer, rule("difftap.10")))

    band_cuts(cell, "licon1", outer, inner, CONTACT, rule("licon.2"), rule("licon.5c"), rule("licon.7"))
    for rect in sides(grow(outer, -LI_INSET), grow(inner, LI_INSET)):
        cell.add("li1", *rect)
    metal_outer, metal_inner = grow(outer, -MET1_INSET), grow(inner, MET1_INSET)
    band_cuts(cell, "mcon", metal_outer, metal_inner, MCON, rule("ct.2"), rule("m1.4"), rule("m1.5"), bare)
    for side, rect in zip(SIDES, sides(metal_outer, metal_inner)):
        if side not in bare:
            cell.add("met1", *rect)
            cell.add_pin(net, "met1", *rect)
    return cell
