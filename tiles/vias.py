"""Via stacks and straps between any two of li1 to met5."""

from .cell import Cell
from .kit import METAL_RULES, METALS, RuleError, cut_between, half_on_grid, metal, rule, to_nm, um


def check_metal(layer, width, height):
    width_rule, area_rule = METAL_RULES[layer]
    if min(width, height) < rule(width_rule):
        raise RuleError(width_rule, f"{layer} {um(min(width, height))} um wide, under {um(rule(width_rule))} um")
    if width * height < rule(area_rule):
        raise RuleError(area_rule, f"{layer} area {width * height / 1e6:g} um2, under {rule(area_rule) / 1e6:g} um2")


def column(low, high, size, space, margin):
    """Starts of the most cuts of one size that fit between low and high less a margin, centred."""
    room = high - low - 2 * margin
    if room < size:
        raise ValueError(f"no room for a {um(size)} um cut in {um(high - low)} um")
    count = (room + space) // (size + space)
    start = low + margin + half_on_grid(room - count * size - (count - 1) * space)
    return [start + index * (size + space) for index in range(count)]


def cut_array(cell, cut, x0, y0, x1, y1, margin_rule=None):
    """The largest array of cuts inside the box less a margin; returns the count.

    The margin defaults to the larger enclosure of the cut by its two metals.
    """
    if margin_rule is None:
        margin_rule = max((name for name in (cut.enclosure_below, cut.enclosure_above) if name), key=rule)
    margin, size, space = rule(margin_rule), rule(cut.size), rule(cut.space)
    if min(x1 - x0, y1 - y0) - 2 * margin < size:
        raise RuleError(margin_rule, f"a {um(size)} um {cut.layer} with {um(margin)} um all round "
                        f"needs {um(size + 2 * margin)} um, got {um(min(x1 - x0, y1 - y0))} um")
    xs = column(x0, x1, size, space, margin)
    ys = column(y0, y1, size, space, margin)
    for x in xs:
        for y in ys:
            cell.add(cut.layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def layer_range(bottom, top):
    low, high = METALS.index(metal(bottom)), METALS.index(metal(top))
    if high < low:
        raise ValueError(f"top layer {top} lies below bottom layer {bottom}")
    return METALS[low:high + 1]


def via_stack(bottom, top, width, height, name=None):
    """Every metal from bottom to top over one rectangle, joined by full cut arrays."""
    w, h = to_nm("width", width), to_nm("height", height)
    layers = layer_range(bottom, top)
    if len(layers) < 2:
        raise ValueError("a via stack needs two different layers")
    cell = Cell(name or f"via_{bottom}_{top}", ("A",))
    cell.use("INOUT", "SIGNAL", "A")
    for layer in layers:
        check_metal(layer, w, h)
        cell.add(layer, 0, 0, w, h)
    for below, above in zip(layers, layers[1:]):
        cut_array(cell, cut_between(below, above), 0, 0, w, h)
    for layer in (bottom, top):
        cell.add_pin("A", layer, 0, 0, w, h)
    return cell


def strap(bottom, top, width, length, name=None):
    """A bar of every metal from bottom to top, joined by cut arrays at both ends."""
    w, l = to_nm("width", width), to_nm("length", length)
    layers = layer_range(bottom, top)
    if l < w:
        raise ValueError(f"a strap runs along its length, got {width} um wide by {length} um long")
    cell = Cell(name or f"strap_{bottom}_{top}", ("A",))
    cell.use("INOUT", "SIGNAL", "A")
    for layer in layers:
        check_metal(layer, l, w)
        cell.add(layer, 0, 0, l, w)

    # a strap shorter than two squares has one array over its whole length
    ends = [(0, w), (l - w, l)] if l >= 2 * w else [(0, l)]
    for below, above in zip(layers, layers[1:]):
        for start, end in ends:
            cut_array(cell, cut_between(below, above), start, 0, end, w)
    for layer in sorted({bottom, top}, key=METALS.index):
        for start, end in ends:
            cell.add_pin("A", layer, start, 0, end, w)
    return cell
