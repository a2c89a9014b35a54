"""The cap_mim_m3_1 unit cell and the kit's capacitance model for it."""

import math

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


def mim_unit(w, l, pad=1.5, name=None):
    """One capm top plate over its met3 bottom plate, with a centred met4 pad on via3."""
    w_nm, l_nm, pad_nm = to_nm("w", w), to_nm("l", l), to_nm("pad", pad)
    for label, value in (("w", w_nm), ("l", l_nm)):
        if value < rule("capm.1"):
            raise RuleError("capm.1", f"capm {label} = {um(value)} um, under {um(rule('capm.1'))} um")
    check_metal("met4", pad_nm, pad_nm)
    if pad_nm > min(w_nm, l_nm):
        raise ValueError(f"the {pad} um met4 pad must fit on the {w} by {l} um capm")

    cell = Cell(name or f"mim_unit_{w:g}x{l:g}".replace(".", "p"), ("TOP", "BOT"))
    margin = rule("capm.3")
    plate = (0, 0, w_nm + 2 * margin, l_nm + 2 * margin)
    cell.add("met3", *plate)
    cell.add("capm", margin, margin, margin + w_nm, margin + l_nm)

    px = margin + half_on_grid(w_nm - pad_nm)
    py = margin + half_on_grid(l_nm - pad_nm)
    cell.add("met4", px, py, px + pad_nm, py + pad_nm)

    # cuts keep via3.5 from the pad edge and capm.4 from the capm edge
    via3 = cut_between("met3", "met4")
    inset = rule("capm.4") - rule("via3.5")
    region = (max(px, margin + inset), max(py, margin + inset),
              min(px + pad_nm, margin + w_nm - inset), min(py + pad_nm, margin + l_nm - inset))
    cut_array(cell, via3, *region, margin_rule="via3.5")

    cell.add_pin("TOP", "met4", px, py, px + pad_nm, py + pad_nm)
    cell.add_pin("BOT", "met3", 0, 0, margin, plate[3])
    cell.devices.append(Device("XC1", ("TOP", "BOT"), MODEL, (("W", um(w_nm)), ("L", um(l_nm)))))
    return cell
