"""LEF abstracts written from a cell's drawn geometry."""

from .kit import CUTS, GRID_NM, METAL_RULES, RuleError, half_on_grid, rule, um
from .vias import check_metal

# our layer names as the sky130 technology LEF spells them, from the bottom up
LEF_LAYERS = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


class LefError(ValueError):
    """A cell whose abstract can't be written as drawn."""


def spans(intervals):
    """Sorted, merged copies of (low, high) intervals."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def less(kept, removed):
    """Merged intervals of kept with every part of removed taken out."""
    result = []
    for low, high in kept:
        for cut_low, cut_high in removed:
            if cut_high <= low or cut_low >= high:
                continue
            if cut_low > low:
                result.append((low, cut_low))
            low = max(low, cut_high)
            if low >= high:
                break
        if low < high:
            result.append((low, high))
    return result


def region(rects, holes=()):
    """Rectangles that cover the union of rects less the union of holes, none overlapping.

    A sweep in y: each band between two edges takes the x spans that cover it, and a
    span that runs on unchanged into the next band grows in place.
    """
    rects, holes = sorted(rects, key=lambda rect: rect[1]), sorted(holes, key=lambda rect: rect[1])
    edges = sorted({y for rect in rects + holes for y in (rect[1], rect[3])})
    out, running = [], {}
    waiting = {"rects": 0, "holes": 0}
    active = {"rects": [], "holes": []}
    for low, high in zip(edges, edges[1:]):
        for key, source in (("rects", rects), ("holes", holes)):
            while waiting[key] < len(source) and source[waiting[key]][1] <= low:
                active[key].append(source[waiting[key]])
                waiting[key] += 1
            active[key] = [rect for rect in active[key] if rect[3] > low]
        covered = spans((rect[0], rect[2]) for rect in active["rects"])
        cut = spans((rect[0], rect[2]) for rect in active["holes"])
        band = {}
        for span in less(covered, cut):
            band[span] = running.pop(span, low)
        out += [(x0, start, x1, low) for (x0, x1), start in running.items()]
        running = band
    if edges:
        out += [(x0, start, x1, edges[-1]) for (x0, x1), start in running.items()]
    return sorted(out, key=lambda rect: (rect[1], rect[0]))


def grown(rects, distance):
    return [(x0 - distance, y0 - distance, x1 + distance, y1 + distance) for x0, y0, x1, y1 in rects]


def closed(rects, distance):
    """The union of rects with every gap of up to twice distance filled, and no larger.

    Grown by distance and shrunk back, so a cut array at its least spacing becomes the
    one rectangle around it.
    """
    filled = region(grown(rects, distance))
    if not filled:
        return []
    x0, y0 = min(rect[0] for rect in filled), min(rect[1] for rect in filled)
    x1, y1 = max(rect[2] for rect in filled), max(rect[3] for rect in filled)
    outside = region(grown([(x0, y0, x1, y1)], 2 * distance), filled)
    return region(filled, grown(outside, distance))


def obstruction(cell, layer):
    """What the abstract obstructs on layer: the drawn shapes and blockages less the pins."""
    drawn = [shape[1:] for shape in cell.shapes if shape[0] == layer]
    drawn += [rect for name, rect in cell.blockages if name == layer]
    spacing = {cut.layer: rule(cut.space) for cut in CUTS}
    if layer in spacing:
        # half the cut spacing, rounded up to the grid
        drawn = closed(drawn, half_on_grid(spacing[layer] + GRID_NM))
    return region(drawn, [pin.rect for pin in cell.pins if pin.layer == layer])


def check_pins(cell):
    """Refuses a port with no pin, and a pin off its layer's metal or under its width or area rule."""
    pinned = {pin.net for pin in cell.pins}
    for port in cell.ports:
        if port not in pinned:
            raise LefError(f"{cell.name}: port {port} has no pin")
        if port not in SUPPLIES and port not in cell.uses:
            raise LefError(f"{cell.name}: port {port} has no direction and use")
    for pin in cell.pins:
        x0, y0, x1, y1 = pin.rect
        where = f"{cell.name}: pin {pin.net} on {pin.layer} at {tuple(um(value) for value in pin.rect)}"
        if pin.layer not in METAL_RULES:
            raise LefError(f"{where} is not on a routing layer")
        try:
            check_metal(pin.layer, x1 - x0, y1 - y0)
        except RuleError as error:
            raise LefError(f"{where} breaks {error}") from None
        metal = [shape[1:] for shape in cell.shapes if shape[0] == pin.layer
                 and shape[1] < x1 and shape[3] > x0 and shape[2] < y1 and shape[4] > y0]
        if region([pin.rect], metal):
            raise LefError(f"{where} has no drawn {pin.layer} under all of it")


def rect_line(rect, indent):
    return f"{indent}RECT {' '.join(f'{um(value):.3f}' for value in rect)} ;"


def lef_text(cell, generator):
    """The LEF of one cell as a CLASS BLOCK macro, in the cell's own coordinates.

    ORIGIN moves the lower left corner of the cell's bounding box to the placement
    point, so the rectangles are those of the GDS.
    """
    if not cell.shapes:
        raise LefError(f"{cell.name} has no shape")
    check_pins(cell)
    x0, y0, x1, y1 = cell.bbox()
    lines = [f"# Generated by {generator} from the gdstk geometry of {cell.name}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {um(-x0):.3f} {um(-y0):.3f} ;", f"  SIZE {um(x1 - x0):.3f} BY {um(y1 - y0):.3f} ;",
             "  SYMMETRY X Y ;"]

    for port in cell.ports:
        direction, use = SUPPLIES.get(port) or cell.uses[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in LEF_LAYERS:
            rects = sorted({pin.rect for pin in cell.pins if pin.net == port and pin.layer == layer})
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [rect_line(rect, "        ") for rect in rects]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for layer in LEF_LAYERS:
        rects = obstruction(cell, layer)
        if rects:
            lines.append(f"    LAYER {layer} ;")
            lines += [rect_line(rect, "      ") for rect in rects]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
