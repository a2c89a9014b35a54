"""Our own layout checks, run on a written GDS."""

import argparse
import sys
from pathlib import Path

import gdstk
import numpy

from .kit import CUTS, LAYERS, METALS


# tap, and diff outside a device, join li1 through licon1; poly and device diffusion do not
CONDUCTORS = ("tap", "diff", *METALS, "capm")
LABELS = {LAYERS[layer].label: layer for layer in CONDUCTORS if LAYERS[layer].label}
PINS = {LAYERS[layer].pin: layer for layer in CONDUCTORS if LAYERS[layer].pin}
CONTACTS = ("licon1", *(cut.layer for cut in CUTS))


class CheckError(Exception):
    pass


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        raise CheckError(f"cannot read {path} as GDS: {error}") from error
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise CheckError(f"{path} holds no cell named {name}")


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def corner(polygon):
    (x0, y0), _ = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f})"


class Sets:
    """Disjoint sets of whole numbers, added in order from 0."""

    def __init__(self):
        self.parent = []

    def add(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


class Nets(Sets):
    """The merged conductor polygons of one flattened cell, joined through their cuts."""

    def __init__(self, cell):
        super().__init__()
        self.polygons = []  # (layer name, gdstk polygon)
        names = {LAYERS[layer].drawing: layer for layer in [*CONDUCTORS, *CONTACTS, "poly"]}
        shapes, self.pins = {}, []
        for polygon in cell.get_polygons():
            key = (polygon.layer, polygon.datatype)
            if key in names:
                shapes.setdefault(names[key], []).append(polygon)
            elif key in PINS:
                self.pins.append((PINS[key], polygon))

        # a diffusion that poly crosses is a transistor, which this check does not read
        gates = gdstk.boolean(shapes.get("poly", []), [], "or")
        diffusions = gdstk.boolean(shapes.get("diff", []), [], "or")
        crossed = [bool(area(gdstk.boolean(diff, gates, "and"))) for diff in diffusions]
        self.devices = gates + [diff for diff, device in zip(diffusions, crossed) if device]
        shapes["diff"] = [diff for diff, device in zip(diffusions, crossed) if not device]

        for layer in CONDUCTORS:
            for merged in gdstk.boolean(shapes.get(layer, []), [], "or"):
                self.polygons.append((layer, merged))
                self.add()
        self.cuts = {layer: shapes.get(layer, []) for layer in CONTACTS}
        self.labels = [label for label in cell.get_labels() if self.label_layer(label)]

    @staticmethod
    def label_layer(label):
        return LABELS.get((label.layer, label.texttype))

    def under(self, layer, point):
        return [index for index, (name, polygon) in enumerate(self.polygons)
                if name == layer and polygon.contain(point)]

    def connect(self):
        """Join shapes through cuts; returns the cuts that miss a conductor."""
        faults = []
        for layer in CONTACTS:
            for polygon in self.cuts[layer]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                centre = ((x0 + x1) / 2, (y0 + y1) / 2)
                if layer == "licon1":
                    lower, upper = "tap or diff", "li1"
                    below = self.under("tap", centre) or self.under("diff", centre)
                else:
                    cut = next(cut for cut in CUTS if cut.layer == layer)
                    lower, upper = cut.below, cut.above
                    # via3 that lands on capm contacts the top plate, not met3
                    below = self.under("capm", centre) if layer == "via3" else []
                    below = below or self.under(cut.below, centre)
                above = self.under(upper, centre)

                # a contact on a gate, a source or a drain joins its li1 to nothing we read
                on_device = layer == "licon1" and any(device.contain(centre) for device in self.devices)
                if not (below or on_device) or not above:
                    missing = upper if below or on_device else lower
                    faults.append(f"{layer} at ({centre[0]:.3f}, {centre[1]:.3f}) misses {missing}")
                    continue
                for index in below + above:
                    self.join(index, above[0])
        return faults

    def pin_faults(self):
        """Pins off their layer's drawn shape or without one port name, and labels outside every pin.

        A pin inside one merged shape shares that shape's net with every label inside
        it, so a pin that passes lies on its label's net.
        """
        faults = []
        for layer, pin in self.pins:
            drawn = [polygon for name, polygon in self.polygons if name == layer]
            if area(gdstk.boolean(pin, drawn, "not")):
                faults.append(f"{layer} pin at {corner(pin)} lies off the drawn {layer}")
                continue
            texts = sorted({label.text for label in self.labels
                            if self.label_layer(label) == layer and pin.contain(label.origin)})
            if not texts:
                faults.append(f"{layer} pin at {corner(pin)} holds no {layer} label")
            elif len(texts) > 1:
                faults.append(f"{layer} pin at {corner(pin)} holds labels {' and '.join(texts)}")
        for label in self.labels:
            layer = self.label_layer(label)
            if not any(name == layer and pin.contain(label.origin) for name, pin in self.pins):
                x, y = label.origin
                faults.append(f"{layer} label {label.text} at ({x:.3f}, {y:.3f}) lies in no {layer} pin")
        return faults


def connected(path, name):
    """Faults of connectivity, as lines; an empty list is a pass.

    Every conductor shape must join a port label, each port name must lie on
    exactly one net, and each pin must hold one port name on its own net. This
    stands in for LVS on cells that hold no device, which signoff's lvs does not take.
    """
    nets = Nets(read_cell(path, name))
    if not nets.polygons:
        raise CheckError(f"{name} holds no conductor shape")
    if not nets.labels:
        raise CheckError(f"{name} holds no port label")
    faults = nets.connect()

    owner = {}
    for label in nets.labels:
        layer = nets.label_layer(label)
        hits = nets.under(layer, label.origin)
        if not hits:
            x, y = label.origin
            faults.append(f"label {label.text} at ({x:.3f}, {y:.3f}) lies on no {layer} shape")
            continue
        owner.setdefault(label.text, set()).add(nets.find(hits[0]))
    for text, roots in sorted(owner.items()):
        if len(roots) > 1:
            faults.append(f"port {text} lies on {len(roots)} separate nets")
    labelled = set().union(*owner.values())
    if len(labelled) < sum(map(len, owner.values())):
        faults.append("two port names share one net")
    for index, (layer, polygon) in enumerate(nets.polygons):
        if nets.find(index) not in labelled:
            faults.append(f"{layer} shape at {corner(polygon)} is joined to no port")
    return faults + nets.pin_faults()


def pins(path, name):
    """Faults of the pin shapes alone, as lines; an empty list is a pass.

    Reads any cell, devices and inner nets included, since it asks only that each
    pin lie inside its layer's drawn shape and hold one port name, and that each
    port label lie inside a pin.
    """
    nets = Nets(read_cell(path, name))
    if not nets.labels:
        raise CheckError(f"{name} holds no port label")
    return nets.pin_faults()


RING_LAYERS = ("tap", "li1", "met1")


def rectangles(cell, layer):
    """The layer's shapes in the flattened cell as (x0, y0, x1, y1) in nm."""
    found = []
    for polygon in cell.get_polygons(layer=LAYERS[layer].drawing[0], datatype=LAYERS[layer].drawing[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
            raise CheckError(f"{layer} holds a shape at ({x0:.3f}, {y0:.3f}) that is not a rectangle, "
                             "and the ring check reads rectangles only")
        found.append(tuple(round(value * 1000) for value in (x0, y0, x1, y1)))
    if not found:
        raise CheckError(f"{cell.name} holds no {layer} shape")
    return found


class Grid:
    """The plane cut at every shape edge, with one free cell of margin all round."""

    def __init__(self, shapes):
        edges = [rect for rects in shapes for rect in rects]
        xs = sorted({edge for rect in edges for edge in (rect[0], rect[2])})
        ys = sorted({edge for rect in edges for edge in (rect[1], rect[3])})
        self.xs = numpy.array([xs[0] - 1, *xs, xs[-1] + 1])
        self.ys = numpy.array([ys[0] - 1, *ys, ys[-1] + 1])

    def covered(self, rects):
        cells = numpy.zeros((len(self.ys) - 1, len(self.xs) - 1), dtype=bool)
        for x0, y0, x1, y1 in rects:
            columns = numpy.searchsorted(self.xs, [x0, x1])
            rows = numpy.searchsorted(self.ys, [y0, y1])
            cells[rows[0]:rows[1], columns[0]:columns[1]] = True
        return cells

    def point(self, row, column):
        return ((self.xs[column] + self.xs[column + 1]) / 2000, (self.ys[row] + self.ys[row + 1]) / 2000)


def outside(covered):
    """Free cells that reach the margin through free cells.

    Runs of free cells in neighbouring rows join where they overlap or touch at a
    corner, so two shapes that meet only at a corner leave the ring open.
    """
    sets, rows, previous = Sets(), [], []
    for line in covered:
        steps = numpy.diff(numpy.concatenate(([0], (~line).astype(numpy.int8), [0])))
        runs, first = [], 0
        for start, end in zip(numpy.flatnonzero(steps == 1), numpy.flatnonzero(steps == -1)):
            index = sets.add()
            runs.append((start, end, index))
            while first < len(previous) and previous[first][1] < start:
                first += 1
            for other_start, _, other in previous[first:]:
                if other_start > end:
                    break
                sets.join(other, index)
        rows.append(runs)
        previous = runs

    margin = sets.find(rows[0][0][2])
    reached = numpy.zeros(covered.shape, dtype=bool)
    for row, runs in enumerate(rows):
        for start, end, index in runs:
            if sets.find(index) == margin:
                reached[row, start:end] = True
    return reached


def ring(path, name):
    """Faults of the guard ring, as lines; an empty list is a pass.

    The tap must close around some free area, and li1 and met1 must each close
    around all of it, so no path from outside reaches the ring's inside without
    crossing each of the three layers.
    """
    cell = read_cell(path, name)
    shapes = [rectangles(cell, layer) for layer in RING_LAYERS]
    grid = Grid(shapes)
    covered = [grid.covered(rects) for rects in shapes]
    reached = [outside(cells) for cells in covered]

    inside = ~covered[0] & ~reached[0]
    if not inside.any():
        return ["tap forms no closed loop"]
    faults = []
    for layer, cells in zip(RING_LAYERS[1:], reached[1:]):
        leak = numpy.argwhere(inside & cells)
        if len(leak):
            x, y = grid.point(*leak[0])
            faults.append(f"{layer} forms no closed loop around the tap ring: the outside reaches ({x:.3f}, {y:.3f})")
    return faults


CHECKS = {"connected": connected, "pins": pins, "ring": ring}


def main(argv=None):
    parser = argparse.ArgumentParser(description="our own layout checks")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        faults = CHECKS[args.check](args.gds, args.cell)
    except CheckError as error:
        print(f"{args.check} FAIL {args.cell}: {error}")
        return 1
    for fault in faults:
        print(f"{args.check} FAIL {args.cell}: {fault}")
    if not faults:
        print(f"{args.check} PASS {args.cell}: 0 faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
