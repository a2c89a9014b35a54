"""The Cell that every tile returns."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .kit import GRID_NM, LAYERS, METALS, half_on_grid, um


DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")


def moved(rect, dx, dy):
    x0, y0, x1, y1 = rect
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def pin_of(cell, net, layer=None):
    """The lowest pin of net in cell, on layer if one is given."""
    pins = [pin.rect for pin in cell.pins if pin.net == net and layer in (None, pin.layer)]
    if not pins:
        raise ValueError(f"{cell.name} has no pin {net}")
    return min(pins, key=lambda rect: rect[1])


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    rect: tuple  # x0, y0, x1, y1 in nm


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    params: tuple  # (key, value) pairs

    def card(self):
        values = " ".join(f"{key}={value:g}" for key, value in self.params)
        return f"{self.name} {' '.join(self.nets)} {self.model} {values}"


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)  # (layer, x0, y0, x1, y1) in nm
    uses: dict = field(default_factory=dict)  # port: (LEF direction, LEF use)
    blockages: list = field(default_factory=list)  # (layer, rect) the abstract obstructs past the metal

    @staticmethod
    def check_rect(layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not isinstance(value, int) or value % GRID_NM:
                raise ValueError(f"{layer} edge {value!r} is not a whole number of nm on the grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {(x0, y0, x1, y1)}")

    def add(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise ValueError(f"bad layer {layer!r}")
        self.check_rect(layer, x0, y0, x1, y1)
        self.shapes.append((layer, x0, y0, x1, y1))

    def add_pin(self, net, layer, x0, y0, x1, y1):
        if net not in self.ports:
            raise ValueError(f"pin {net} is not a port of {self.name}")
        self.pins.append(Pin(net, layer, (x0, y0, x1, y1)))

    def use(self, direction, use, *ports):
        """LEF direction and use of ports; the supplies VDD and VSS need none."""
        if direction not in DIRECTIONS or use not in USES:
            raise ValueError(f"bad LEF direction or use {direction} {use}")
        for port in ports:
            if port not in self.ports:
                raise ValueError(f"{port} is not a port of {self.name}")
            self.uses[port] = (direction, use)

    def block(self, layer, x0, y0, x1, y1):
        """An obstruction on layer in the LEF over the rectangle, drawn or not."""
        if layer not in METALS:
            raise ValueError(f"bad layer {layer!r}: use one of {', '.join(METALS)}")
        self.check_rect(layer, x0, y0, x1, y1)
        self.blockages.append((layer, (x0, y0, x1, y1)))

    def merge(self, other, dx, dy, nets, prefix):
        """Copies other's shapes moved by (dx, dy), and its devices renamed.

        nets maps other's ports to nets of this cell, and prefix goes before each
        device name and, with a slash, before each of other's inner nets. Other's pins
        are not copied, and its LEF obstructions are.
        """
        missing = [port for port in other.ports if port not in nets]
        if missing:
            raise ValueError(f"no net given for {', '.join(missing)} of {other.name}")
        for layer, x0, y0, x1, y1 in other.shapes:
            self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for layer, rect in other.blockages:
            self.block(layer, *moved(rect, dx, dy))
        for device in other.devices:
            mapped = tuple(nets[net] if net in nets else f"{prefix}/{net}" for net in device.nets)
            self.devices.append(Device(prefix + device.name, mapped, device.model, device.params))

    def mirrored(self):
        """A copy reflected in the y axis, pins and devices kept."""
        copy = Cell(self.name, self.ports, list(self.devices), uses=dict(self.uses))
        for layer, x0, y0, x1, y1 in self.shapes:
            copy.add(layer, -x1, y0, -x0, y1)
        for layer, (x0, y0, x1, y1) in self.blockages:
            copy.block(layer, -x1, y0, -x0, y1)
        for pin in self.pins:
            x0, y0, x1, y1 = pin.rect
            copy.add_pin(pin.net, pin.layer, -x1, y0, -x0, y1)
        return copy

    def bbox(self, layer=None):
        """Bounding box of every shape, or of one layer's; None if the layer has no shape."""
        boxes = [shape[1:] for shape in self.shapes if layer is None or shape[0] == layer]
        if not boxes:
            return None
        xs0, ys0, xs1, ys1 = zip(*boxes)
        return min(xs0), min(ys0), max(xs1), max(ys1)

    def area_nm2(self, layer):
        return sum((x1 - x0) * (y1 - y0) for name, x0, y0, x1, y1 in self.shapes if name == layer)

    def layers(self):
        return sorted({shape[0] for shape in self.shapes})

    # views

    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for name, x0, y0, x1, y1 in self.shapes:
            number, datatype = LAYERS[name].drawing
            cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))
        for pin in self.pins:
            x0, y0, x1, y1 = pin.rect
            number, datatype = LAYERS[pin.layer].pin
            cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))
            number, texttype = LAYERS[pin.layer].label
            centre = (um(half_on_grid(x0 + x1)), um(half_on_grid(y0 + y1)))
            cell.add(gdstk.Label(pin.net, centre, layer=number, texttype=texttype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.card() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
