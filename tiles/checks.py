"""Our own layout checks, run on a written GDS."""

import argparse
import sys
from pathlib import Path

import gdstk

from .kit import CUTS, LAYERS, METALS


CONDUCTORS = (*METALS, "capm")
LABELS = {LAYERS[layer].label: layer for layer in CONDUCTORS if LAYERS[layer].label}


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


class Nets:
    """Union-find over the merged conductor polygons of one flattened cell."""

    def __init__(self, cell):
        self.polygons = []  # (layer name, gdstk polygon)
        self.parent = []
        names = {LAYERS[layer].drawing: layer for layer in [*CONDUCTORS, *(cut.layer for cut in CUTS)]}
        shapes = {}
        for polygon in cell.get_polygons():
            layer = names.get((polygon.layer, polygon.datatype))
            if layer:
                shapes.setdefault(layer, []).append(polygon)
        for layer in CONDUCTORS:
            for merged in gdstk.boolean(shapes.get(layer, []), [], "or"):
                self.polygons.append((layer, merged))
                self.parent.append(len(self.parent))
        self.cuts = {cut.layer: shapes.get(cut.layer, []) for cut in CUTS}
        self.labels = [label for label in cell.get_labels() if self.label_layer(label)]

    @staticmethod
    def label_layer(label):
        return LABELS.get((label.layer, label.texttype))

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def under(self, layer, point):
        return [index for index, (name, polygon) in enumerate(self.polygons)
                if name == layer and polygon.contain(point)]

    def connect(self):
        """Join shapes through cuts; returns the cuts that miss a metal."""
        faults = []
        for cut in CUTS:
            for polygon in self.cuts[cut.layer]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                centre = ((x0 + x1) / 2, (y0 + y1) / 2)
                # via3 that lands on capm contacts the top plate, not met3
                below = self.under("capm", centre) if cut.layer == "via3" else []
                below = below or self.under(cut.below, centre)
                above = self.under(cut.above, centre)
                if not below or not above:
                    faults.append(f"{cut.layer} at ({centre[0]:.3f}, {centre[1]:.3f}) misses "
                                  f"{cut.below if not below else cut.above}")
                    continue
                for index in below + above:
                    self.join(index, above[0])
        return faults


def connected(path, name):
    """Faults of connectivity, as lines; an empty list is a pass.

    Every conductor shape must join a port label, and each port name must lie on
    exactly one net. This stands in for LVS on cells that hold no device, which
    signoff's lvs does not take.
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
            faults.append(f"label {label.text} at {label.origin} lies on no {layer} shape")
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
            (x0, y0), _ = polygon.bounding_box()
            faults.append(f"{layer} shape at ({x0:.3f}, {y0:.3f}) is joined to no port")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="our own layout checks")
    parser.add_argument("check", choices=["connected"])
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        faults = connected(args.gds, args.cell)
    except CheckError as error:
        print(f"connected FAIL {args.cell}: {error}")
        return 1
    for fault in faults:
        print(f"  {fault}")
    print(f"connected {'FAIL' if faults else 'PASS'} {args.cell}: {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
