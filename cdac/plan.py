"""Sizing plan of the block: unit variants and the tile parameter sets signed off."""

UNITS = {"u6": 6.0, "u8": 8.0}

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
