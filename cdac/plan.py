"""Sizing plan of the block: unit variants and the tile parameter sets signed off."""

from functools import lru_cache

from . import model

UNITS = {"u6": 6.0, "u8": 8.0}

# units of each bit group, least significant first: bits 0 to 3 on MID, 4 to 7 on TOP
LSB_UNITS = (1, 2, 4, 8)
MSB_UNITS = (1, 2, 4, 8)

# the same met4 pad on every active unit; 1.5 um on 3 x 3 via3 puts 0.17 fF from
# top plate to substrate in Magic's extraction, where a full 6 um pad puts 0.87 fF
PAD = 1.5

# name: (bottom, top, width, height) in um
VIA_STACKS = {
    "via_li1_met5": ("li1", "met5", 2.0, 2.0),
    "via_met2_met4": ("met2", "met4", 1.0, 1.0),
}

# name: (bottom, top, width, length) in um
STRAPS = {
    "strap_met1_met2": ("met1", "met2", 0.5, 10.0),
    "strap_met3_met4": ("met3", "met4", 1.0, 20.0),
}


def unit_size(unit):
    if unit not in UNITS:
        raise ValueError(f"unknown unit {unit!r}: use one of {', '.join(UNITS)}")
    return UNITS[unit]


def cell_names(unit):
    unit_size(unit)
    return [f"mim_unit_{unit}", *VIA_STACKS, *STRAPS]


@lru_cache(maxsize=1)
def cs_units():
    """Units of the split capacitor, from the charge model."""
    cs = model.split_capacitor(LSB_UNITS, MSB_UNITS)
    if not cs.is_integer:
        raise ValueError(f"the charge model asks for Cs = {cs} units, which is not a whole number")
    return int(cs)


def block_array(alpha=0, beta=0, cs_error=0, errors=None, cu=1):
    """The block's split array with unit cu, perturbed as in model.perturbed."""
    base = model.SplitArray([units * cu for units in LSB_UNITS],
                            [units * cu for units in MSB_UNITS], cs_units() * cu)
    return model.perturbed(base, alpha, beta, cs_error, errors)
