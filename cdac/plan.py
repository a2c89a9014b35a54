"""Sizing plan of the block: unit variants and the tile parameter sets signed off."""

from functools import lru_cache

from . import model

UNITS = {"u6": 6.0, "u8": 8.0}

# site pitch of the 8 x 8 array: 1.43 um between columns and 1.72 um between rows
PITCH = {"u6": 8.0, "u8": 10.0}

# units of each bit group, least significant first: bits 0 to 3 on MID, 4 to 7 on TOP
LSB_UNITS = (1, 2, 4, 8)
MSB_UNITS = (1, 2, 4, 8)

# the same met4 pad on every active unit; 1.5 um on 3 x 3 via3 puts 0.17 fF from
# top plate to substrate in Magic's extraction, where a full 6 um pad puts 0.87 fF
PAD = 1.5

# The 6 x 6 core, top row first, inside one ring of dummies. Bits 4 to 7 sit in
# pairs mirrored through the centre, and bit 4 on a centre site. Cs (s) has
# dummies on three sides and the ring above, because its met3 plate is TOP and
# would couple to any bit's plate beside it. Bits 0 to 3 fill the columns left of
# centre, so MID stays short; the MID unit above bit 5 at the bottom right puts
# the array's one shield between MID and TOP.
CORE = (
    "7 5 . s . 7",
    "6 3 1 . . 6",
    "7 2 3 4 . 7",
    "7 3 0 2 2 7",
    "6 2 3 3 3 6",
    "7 3 1 3 5 7",
)
DUMMY = "."

# bits 0 to 3 leave their units downward to MID tracks, which meet one spine between
# core columns 1 and 2 that runs out of the bottom edge; bits 4 to 7 and the bottom
# plate of Cs leave upward to TOP tracks, which run to spines outside both sides
# joined along the top edge
NODES = {
    "TOP": {"stub": "up", "spines": (0, 8), "exit": "top"},
    "MID": {"stub": "down", "spines": (3,), "exit": "bottom"},
}

# A grounded line along every TOP track keeps it off the plates of the row above,
# so every bit 4 to 7 unit sees the same metal. Along the MID tracks it would add
# about 0.1 fF/um to MID, which is alpha.
SHIELD_TRACKS = ("TOP",)

# key: (top-plate node, bottom-plate net); Cs keeps a VSS met2 plate under it and
# no route, because its met3 plate is TOP
ARRAY_GROUPS = {
    **{str(bit): ("MID", f"B{bit}") for bit in range(4)},
    **{str(bit): ("TOP", f"B{bit}") for bit in range(4, 8)},
    "s": ("MID", "TOP"),
}
CLEAR_BELOW = {"s"}
SHIELD = "VSS"
RING = 1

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


# Transistor tiles, every width the total of the device's fingers, in um.
# The 1 um gate is the pair of the design review's on-resistance figures, and the
# 4/8 um gate a first VREF switch.
# name: (kind, w, l, fingers)
MOS = {
    "nfet_w1_l0p15_f1": ("nfet", 1.0, 0.15, 1),
    "nfet_w4_l0p15_f4": ("nfet", 4.0, 0.15, 4),
    "pfet_w2_l0p5_f1": ("pfet", 2.0, 0.5, 1),
    "pfet_w8_l0p15_f4": ("pfet", 8.0, 0.15, 4),
    "nfet_g5v0d10v5_w1_l0p5_f1": ("nfet_g5v0d10v5", 1.0, 0.5, 1),
}

# name: (wn, wp, l, fingers)
TGATES = {
    "tgate_n1_p1_l0p15_f1": (1.0, 1.0, 0.15, 1),
    "tgate_n4_p8_l0p15_f4": (4.0, 8.0, 0.15, 4),
}

# name: (w, l, fingers, pattern), w and fingers for each of the two devices
PAIRS = {
    "pair_abba_w4_l0p5_f4": (4.0, 0.5, 4, "ABBA"),
    "pair_inter_w2_l0p5_f2": (2.0, 0.5, 2, "interdigitated"),
}

# Guard rings at the narrowest tap, one contact row, and at two rows of contacts.
# name: (kind, inner box (x0, y0, x1, y1), tap width), in um
RINGS = {
    "ring_ptap_4x3_w0p29": ("ptap", (0, 0, 4, 3), 0.29),
    "ring_ptap_20x12_w0p65": ("ptap", (0, 0, 20, 12), 0.65),
    "ring_nwell_4x3_w0p29": ("nwell", (0, 0, 4, 3), 0.29),
    "ring_nwell_20x12_w0p65": ("nwell", (0, 0, 20, 12), 0.65),
}


# Switch bank: one slice per bit. Every switch has one finger per unit of its bit,
# so each bit's switches see the same R C. Finger widths in um by unit variant; the
# VREF pfet keeps its well on VDD (doc/tgate_ron.rst).
SWITCH_FINGERS = {
    "u6": {"vref_n": 0.625, "vref_p": 1.25, "vss_n": 0.42, "vin_n": 1.0, "vin_p": 1.0},
    "u8": {"vref_n": 1.0, "vref_p": 2.0, "vss_n": 0.42, "vin_n": 2.0, "vin_p": 2.0},
}
SWITCH_L = 0.15
# nfet and pfet of the inverter that drives each pfet gate, one finger each
INVERTER = (0.5, 1.0)
# bits whose bottom plates sample VIN
SAMPLED_BITS = (4, 5, 6, 7)
# the slices signed off as cells of their own
SLICE_CELLS = (7, 0)

# Reset: nfet widths on TOP and on MID in um, one finger width for both. MID's two
# fingers share one drain. TOP's nfets carry the plates' charging current while
# SAMP is high, so they are sized with the sampling time.
RESET = {"u6": (4.0, 1.0), "u8": (4.0, 1.0)}
# TOP's plate of the reset's compensating capacitor, width and height in um. RST's fall
# leaves the same charge on TOP at both sizes, so one plate serves both.
RESET_PLATE = (3.0, 4.0)
# between TOP's row and MID's, in um; the block's grounded met4 line runs over it
RESET_GAP = 1.0


# Bootstrap driver of the VIN nfets, one for the block. The load is the gate width on
# SAMPX: 1 um a unit of bits 7 to 4 on u6 and 2 um on u8.
BOOT_LOAD = {"u6": 15.0, "u8": 30.0}
# side of the capacitor's capm, in um
BOOT_CAP = 12.0
# name: (kind, w, l, drain, gate, source, body), w and l in um. UP is the capacitor's
# upper plate (capm) and LP its lower plate (met3). The pfets on UP sit in an n-well
# of their own on UP, since UP rises past VDD.
# XMX at 1/0.5 slows SAMPX's rise to about 1 ns, so the plates' fall from VREF to
# VIN = 0 pulls TOP less far below VCM against the reset nfet; at 2/0.15 the reset
# sees 2.00 V from gate to drain at ff -40 C.
# XMG at 4 um keeps LP within 0.1 V of VSS while SAMPX draws its charge from UP, and
# XMV at 2 um takes UP back to VDD as fast as the cascode takes SAMPX down.
# SAMPBD is SAMPB delayed by an L = 1 um inverter into a 4 x 4 um MIM, so the lower
# plate is held at VSS until SAMPX has risen; without the MIM that inverter's output
# overshoots the rails by 0.2 to 0.5 V as SAMPB switches.
BOOT_DEVICES = {
    "XMG": ("nfet", 4.0, 0.15, "LP", "SAMPBD", "VSS", "VSS"),
    "XMI": ("nfet", 2.0, 0.15, "LP", "SAMPX", "VIN", "VSS"),
    "XMV": ("pfet", 2.0, 0.5, "UP", "SAMPX", "VDD", "UP"),
    "XMX": ("pfet", 1.0, 0.5, "SAMPX", "P", "UP", "UP"),
    "XMP": ("pfet", 1.0, 0.15, "P", "SAMP", "VDD", "VDD"),
    "XMN": ("nfet", 1.0, 0.15, "P", "SAMP", "LP", "VSS"),
    "XMC": ("nfet_g5v0d10v5", 1.0, 0.5, "SAMPX", "VDD", "CAS", "VSS"),
    "XMS": ("nfet", 1.0, 0.15, "CAS", "SAMPB", "VSS", "VSS"),
    "XI1N": ("nfet", 0.5, 0.15, "SAMPB", "SAMP", "VSS", "VSS"),
    "XI1P": ("pfet", 1.0, 0.15, "SAMPB", "SAMP", "VDD", "VDD"),
    "XI2N": ("nfet", 0.42, 1.0, "SAMPD", "SAMPB", "VSS", "VSS"),
    "XI2P": ("pfet", 0.42, 1.0, "SAMPD", "SAMPB", "VDD", "VDD"),
    "XI3N": ("nfet", 0.42, 0.15, "SAMPBD", "SAMPD", "VSS", "VSS"),
    "XI3P": ("pfet", 0.84, 0.15, "SAMPBD", "SAMPD", "VDD", "VDD"),
}
# name: (capm net, bottom plate net, side in um)
BOOT_CAPS = {
    "XC1": ("UP", "LP", BOOT_CAP),
    "XC2": ("SAMPD", "VSS", 4.0),
}
BOOT_PORTS = ("VDD", "VSS", "VIN", "SAMP", "SAMPX")


def boot_name(unit):
    unit_size(unit)
    return f"bootstrap_{unit}"


def bit_units(bit):
    return (*LSB_UNITS, *MSB_UNITS)[bit]


def slice_name(bit, unit):
    return f"switch_slice_b{bit}_{unit}"


def reset_name(unit):
    return f"reset_{unit}"


def unit_size(unit):
    if unit not in UNITS:
        raise ValueError(f"unknown unit {unit!r}: use one of {', '.join(UNITS)}")
    return UNITS[unit]


def cell_names(unit):
    unit_size(unit)
    return [f"mim_unit_{unit}", f"cc_array_{unit}", *VIA_STACKS, *STRAPS, *MOS, *TGATES, *PAIRS, *RINGS,
            *(slice_name(bit, unit) for bit in SLICE_CELLS), reset_name(unit), boot_name(unit)]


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


def group_units():
    """Units of every group key of the map, Cs from the charge model."""
    units = {str(bit): count for bit, count in enumerate((*LSB_UNITS, *MSB_UNITS))}
    units["s"] = cs_units()
    return units


def map_sites(core=CORE):
    """(row, column) of every site of each key, row 0 at the bottom of the core."""
    rows = [text.split() for text in core]
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError("the map must be a non-empty list of rows of equal length")
    sites = {}
    for row, keys in enumerate(reversed(rows)):
        for column, key in enumerate(keys):
            sites.setdefault(key, []).append((row, column))
    return sites


def check_map(core=CORE):
    """Refuse a map whose groups hold other unit counts than the plan's."""
    sites = map_sites(core)
    wanted = group_units()
    for key in sites:
        if key != DUMMY and key not in wanted:
            raise ValueError(f"map key {key!r} is neither a group nor the dummy {DUMMY!r}")
    for key, count in wanted.items():
        found = len(sites.get(key, ()))
        if found != count:
            raise ValueError(f"group {key} holds {found} units in the map, not {count}")


def centroid_offsets(core=CORE):
    """Each group's centroid less the core's centre, (columns, rows), in sites."""
    rows, columns = len(core), len(core[0].split())
    offsets = {}
    for key, places in map_sites(core).items():
        if key == DUMMY:
            continue
        offsets[key] = (sum(column for _, column in places) / len(places) - (columns - 1) / 2,
                        sum(row for row, _ in places) / len(places) - (rows - 1) / 2)
    return offsets


def centroid_misses(core=CORE, limit=0.5):
    """MSB-side groups whose centroid lies over limit sites off the centre in an axis, worst first."""
    msb = [str(bit) for bit in range(len(LSB_UNITS), len(LSB_UNITS) + len(MSB_UNITS))]
    misses = [(key, dx, dy) for key, (dx, dy) in centroid_offsets(core).items()
              if key in msb and max(abs(dx), abs(dy)) > limit]
    return sorted(misses, key=lambda miss: -max(abs(miss[1]), abs(miss[2])))
