"""The cap_mim_m3_1 unit cell and the kit's capacitance model for it."""

import math
from dataclasses import dataclass

from .cell import Cell, Device
from .kit import RuleError, cut_between, half_on_grid, rule, to_nm, um
from .vias import check_metal, cut_array

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of parameters_cap_{nom,high,low}.spice
CAP_CORNERS = {
    "nom": (2.00e-15, 0.150),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}
# sw_mm_cmim of models_global.spice, relative sigma times sqrt(um2)
MISMATCH = 4.7e-3


def mim_capacitance(w, l, cap="nom"):
    """Capacitance (F) of one instance and its relative mismatch sigma, at a cap corner."""
    if cap not in CAP_CORNERS:
        raise ValueError(f"cap corner must be one of {', '.join(CAP_CORNERS)}, not {cap!r}")
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be a positive length in um, not {value!r}")
    density, bias = CAP_CORNERS[cap]
    area = (w + bias) * (l + bias)
    return density * area, MISMATCH / math.sqrt(area)


@dataclass(frozen=True)
class UnitShapes:
    """One unit's shapes in nm, from the lower left corner of its met3 plate."""

    w: int
    l: int
    pad: int

    # the met3 plate reaches LEFT past the capm on the left for the bottom-plate cuts
    RIM = rule("capm.3")
    LEFT = max(rule("capm.5") + rule("via3.1") + rule("via3.5"),
               rule("capm.8") + rule("via2.1a") + rule("m3.4"))

    # two via2 one space apart, inside their met2 enclosure
    LANDING = 770

    @property
    def plate(self):
        return (0, 0, self.LEFT + self.w + self.RIM, self.l + 2 * self.RIM)

    @property
    def capm(self):
        return (self.LEFT, self.RIM, self.LEFT + self.w, self.RIM + self.l)

    @property
    def pad_rect(self):
        x = self.LEFT + half_on_grid(self.w - self.pad)
        y = self.RIM + half_on_grid(self.l - self.pad)
        return (x, y, x + self.pad, y + self.pad)

    def pad_cuts(self):
        """Region of the via3 array under the pad, clear of the capm edge by capm.4."""
        px0, py0, px1, py1 = self.pad_rect
        x0, y0, x1, y1 = self.capm
        inset = rule("capm.4") - rule("via3.5")
        return (max(px0, x0 + inset), max(py0, y0 + inset), min(px1, x1 - inset), min(py1, y1 - inset))

    def landing(self, side="top"):
        """Band of the bottom-plate cuts along the left edge, at the top or the bottom."""
        top = self.plate[3] - self.RIM
        if side == "top":
            return (top - self.LANDING, top)
        return (self.RIM, self.RIM + self.LANDING)

    def via2_column(self):
        x1 = self.LEFT - rule("capm.8")
        return (x1 - rule("via2.1a"), x1)

    def via3_column(self):
        x1 = self.LEFT - rule("capm.5")
        return (x1 - rule("via3.1"), x1)

    def draw_plates(self, cell, x, y):
        cell.add("met3", *shifted(self.plate, x, y))
        cell.add("capm", *shifted(self.capm, x, y))
        cell.add("met4", *shifted(self.pad_rect, x, y))
        cut_array(cell, cut_between("met3", "met4"), *shifted(self.pad_cuts(), x, y), margin_rule="via3.5")

    def draw_down(self, cell, x, y):
        """Two via2 in the top landing and their met2; returns the met2 rectangle."""
        x0, x1 = self.via2_column()
        y0, y1 = self.landing()
        enclosure = rule("via2.5")
        for row in range(2):
            bottom = y0 + enclosure + row * (rule("via2.1a") + rule("via2.2"))
            cell.add("via2", *shifted((x0, bottom, x1, bottom + rule("via2.1a")), x, y))
        met2 = shifted((x0 - enclosure, y0, x1 + enclosure, y1), x, y)
        cell.add("met2", *met2)
        return met2

    def draw_up(self, cell, x, y, side="top"):
        """Two via3 in a landing and their met4; returns the met4 rectangle."""
        x0, x1 = self.via3_column()
        y0, y1 = self.landing(side)
        size, pitch = rule("via3.1"), rule("via3.1") + rule("via3.2")
        first = y1 - rule("via3.5") - size - pitch if side == "top" else y0 + rule("via3.5")
        for row in range(2):
            cell.add("via3", *shifted((x0, first + row * pitch, x1, first + row * pitch + size), x, y))
        enclosure = rule("m4.3")
        met4 = shifted((x0 - enclosure, first - enclosure, x1 + enclosure, first + pitch + size + enclosure), x, y)
        cell.add("met4", *met4)
        return met4

    def draw_tie(self, cell, x, y):
        """The capm tied to its own met3 by a met4 strap to one via3 on the left."""
        x0, x1 = self.via3_column()
        px0, py0, _, py1 = self.pad_rect
        height = rule("via3.1") + 2 * rule("via3.5")
        bottom = py0 + half_on_grid(py1 - py0 - height)
        cell.add("via3", *shifted((x0, bottom + rule("via3.5"), x1, bottom + rule("via3.5") + rule("via3.1")), x, y))
        strap = shifted((x0 - rule("m4.3"), bottom, px0, bottom + height), x, y)
        cell.add("met4", *strap)
        return strap


def shifted(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def unit_shapes(w, l, pad):
    """Checked dimensions of a unit of capm w by l um with a pad um met4 pad."""
    w_nm, l_nm, pad_nm = to_nm("w", w), to_nm("l", l), to_nm("pad", pad)
    for label, value in (("w", w_nm), ("l", l_nm)):
        if value < rule("capm.1"):
            raise RuleError("capm.1", f"capm {label} = {um(value)} um, under {um(rule('capm.1'))} um")
    check_metal("met4", pad_nm, pad_nm)
    if pad_nm > min(w_nm, l_nm):
        raise ValueError(f"the {pad} um met4 pad must fit on the {w} by {l} um capm")
    if l_nm + 2 * UnitShapes.RIM < 2 * UnitShapes.LANDING:
        raise ValueError(f"a {l} um capm leaves no room for the bottom-plate landings at both ends")
    return UnitShapes(w_nm, l_nm, pad_nm)


def mim_unit(w, l, pad=1.5, name=None):
    """One capm top plate over its met3 bottom plate, a centred met4 pad on via3,
    and the bottom plate taken down to met2 at its upper left corner."""
    shapes = unit_shapes(w, l, pad)
    cell = Cell(name or f"mim_unit_{w:g}x{l:g}".replace(".", "p"), ("TOP", "BOT"))
    cell.use("INOUT", "ANALOG", "TOP", "BOT")
    shapes.draw_plates(cell, 0, 0)
    met2 = shapes.draw_down(cell, 0, 0)
    cell.add_pin("TOP", "met4", *shapes.pad_rect)
    cell.add_pin("BOT", "met2", *met2)
    cell.devices.append(Device("XC1", ("TOP", "BOT"), MODEL, (("W", um(shapes.w)), ("L", um(shapes.l)))))
    return cell
