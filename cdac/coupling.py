"""Extracted coupling of the CDAC's nets and the bit weight errors it causes."""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

from tiles.mim import MODEL as MIM, mim_capacitance

from . import plan, spice

FEMTO = 1e15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# A bit's DP rises by VDD when its plate rises by VREF, and its DN and its VREF pfet's gate fall by VDD
CONTROL = re.compile(r"(?:(DP)|DN)\[(\d+)\]|XS(\d+)[_/]DPB")

# supply and reference at every corner of the block
VDD, VREF = 1.8, 1.2


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Bit:
    """MIM capacitance of one bit group and its plate net's extra coupling to TOP and MID (F)."""

    net: str
    units: int
    on_top: bool
    capacitance: float
    to_top: float = 0.0
    to_mid: float = 0.0


@dataclass(frozen=True)
class Transistor:
    """A kit transistor: its instance path from the cell down and its four terminals."""

    line: int
    path: tuple
    model: str
    drain: str
    gate: str
    source: str
    body: str
    params: dict


@dataclass(frozen=True)
class Elements:
    """Extracted capacitance (F) between every two nets, keyed by the frozenset of the pair,
    the kit transistors, and the nets that a resistor ties to ground."""

    couplings: dict
    transistors: tuple
    grounded: frozenset


@dataclass(frozen=True)
class Report:
    bits: tuple
    cs: float
    cs_extra: float
    nodes: dict

    @property
    def errors(self):
        return weight_errors(self.bits, self.cs, self.cs_extra)

    @property
    def worst(self):
        return worst(self.errors)


# netlist

def farads(number, name, word):
    match = NUMBER.fullmatch(word)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1) if match else math.nan
    if not math.isfinite(value):
        raise CouplingError(f"line {number}: capacitor {name} has no value in farads: {word!r}")
    return value


def elements(text, cell):
    """Every element under cell, flattened. Anything but a capacitor, a ground tie, a MIM or a
    kit transistor raises."""
    couplings, transistors, grounded = defaultdict(float), [], set()
    for number, path, name, nets, model, params, words in spice.instances(text, cell):
        letter = name[0].lower()
        if letter == "c":
            if len(words) != 4:
                raise CouplingError(f"line {number}: capacitor {name} needs two nets and a value")
            value = farads(number, name, words[3])
            if nets[0] != nets[1]:
                couplings[frozenset(nets[:2])] += value
        elif letter == "r":
            # Magic ties its substrate node to ground with resistors, which move no charge
            if len(nets) < 3 or "0" not in nets[:2]:
                raise CouplingError(f"line {number}: resistor {name} is not a tie to ground (0)")
            grounded.update(set(nets[:2]) - {"0"})
        elif letter == "x" and model is not None and TRANSISTOR.fullmatch(model):
            # its capacitance belongs to the device, so only its terminals are kept
            if len(nets) != 4:
                raise CouplingError(f"line {number}: transistor {name} has {len(nets)} terminals, not 4")
            transistors.append(Transistor(number, (*path, name.upper()), model, *nets, params))
        elif letter == "x":
            if model != MIM:
                raise CouplingError(f"line {number}: {name} is a {model}, which the coupling report can't weigh")
        else:
            raise CouplingError(f"line {number}: can't account for element {name}")
    return Elements(dict(couplings), tuple(transistors), frozenset(grounded))


def read(text, cell, cap="nom"):
    """Active MIM units of cell as (capm, met3, F), and the extracted capacitance (F)
    between every two nets, keyed by the frozenset of the pair."""
    units, found = read_elements(text, cell, cap)
    return units, found.couplings


def read_elements(text, cell, cap="nom"):
    """Active MIM units of cell as (capm, met3, F) at a cap corner, and its Elements."""
    if not spice.statements(text):
        raise CouplingError("the netlist is empty")
    try:
        devices = spice.mim_devices(text, cell)
    except spice.NetlistError as error:
        raise CouplingError(str(error)) from None
    if not devices:
        raise CouplingError(f"{cell} holds no MIM capacitor")
    units = [(capm, met3, mim_capacitance(w, l, cap)[0]) for capm, met3, w, l in devices if capm != met3]
    try:
        return units, elements(text, cell)
    except spice.NetlistError as error:
        raise CouplingError(str(error)) from None


# grouping

def group(units, couplings, bits, mid="MID", top="TOP", lsb_units=plan.LSB_UNITS,
          msb_units=plan.MSB_UNITS, cs_units=None, controls=None):
    """Bits, Cs and the couplings of MID and TOP. bits maps each plate net to its bit,
    0 for the least significant; bits below len(lsb_units) sit on MID, the rest on TOP.

    controls maps a net that moves with a bit's plate, such as its switch's gate, to the
    bit and its step per volt of plate step. Its coupling joins the bit's, scaled by that step.
    """
    mid, top = mid.upper(), top.upper()
    bits = {net.upper(): number for net, number in bits.items()}
    controls = {net.upper(): role for net, role in (controls or {}).items()}
    low, count = len(lsb_units), len(lsb_units) + len(msb_units)
    if sorted(bits.values()) != list(range(count)):
        raise CouplingError(f"bits must number 0 to {count - 1} once each, not {sorted(bits.values())}")
    if {mid, top} & (set(bits) | set(controls)):
        raise CouplingError(f"{mid} and {top} can't be bit nets")
    for net, (number, _) in controls.items():
        if net in bits or number not in range(count):
            raise CouplingError(f"{net} can't move with bit {number}")

    groups, nodes, cs = defaultdict(list), {}, []
    for capm, met3, value in units:
        if (capm, met3) == (mid, top):
            cs.append(value)
        elif capm in (mid, top) and met3 in bits:
            if nodes.setdefault(met3, capm) != capm:
                raise CouplingError(f"{met3} has units on both {mid} and {top}")
            groups[met3].append(value)
        elif capm in (mid, top):
            raise CouplingError(f"a unit has its capm on {capm} and its met3 plate on {met3}, which is no bit net")
        else:
            raise CouplingError(f"a unit joins {capm} (capm) to {met3} (met3), so it is neither a bit, Cs nor a dummy")

    values = [value for _, _, value in units]
    if values and max(values) > min(values) * (1 + 1e-9):
        raise CouplingError(f"the units differ in size, {min(values) * FEMTO:.3f} to {max(values) * FEMTO:.3f} fF")
    wanted = plan.cs_units() if cs_units is None else cs_units
    if len(cs) != wanted:
        raise CouplingError(f"Cs has {len(cs)} units from {mid} to {top}, not {wanted}")

    found = []
    for net, number in sorted(bits.items(), key=lambda item: item[1]):
        node = mid if number < low else top
        units_wanted = lsb_units[number] if number < low else msb_units[number - low]
        if nodes.get(net, node) != node or len(groups[net]) != units_wanted:
            raise CouplingError(f"bit {number} ({net}) has {len(groups[net])} units on {nodes.get(net, node)}, "
                                f"not {units_wanted} on {node}")
        moving = [(net, 1.0)] + [(other, step) for other, (owner, step) in controls.items() if owner == number]
        to_top = sum(step * couplings.get(frozenset((other, top)), 0.0) for other, step in moving)
        to_mid = sum(step * couplings.get(frozenset((other, mid)), 0.0) for other, step in moving)
        found.append(Bit(net, len(groups[net]), node == top, sum(groups[net]), to_top, to_mid))

    # node totals, MIM and extracted
    totals = defaultdict(float, couplings)
    for capm, met3, value in units:
        totals[frozenset((capm, met3))] += value
    reach = {node: {} for node in (mid, top)}
    for pair, value in totals.items():
        for node in reach:
            if node in pair:
                reach[node][next(iter(pair - {node}))] = value

    return Report(tuple(found), sum(cs), couplings.get(frozenset((mid, top)), 0.0), reach)


def control_nets(nets, vdd=VDD, vref=VREF):
    """The nets that switch with a bit, as net: (bit, step per volt of plate step)."""
    found = {}
    for net in nets:
        match = CONTROL.fullmatch(net)
        if match:
            found[net] = (int(match.group(2) or match.group(3)), (vdd if match.group(1) else -vdd) / vref)
    return found


def report(text, cell, bits, vdd=VDD, vref=VREF, **options):
    units, couplings = read(text, cell)
    nets = {net for pair in couplings for net in pair}
    return group(units, couplings, bits, controls=control_nets(nets, vdd, vref), **options)


# weights

def weights(bits, cs, cs_extra=0.0, held_top=0.0, held_mid=0.0):
    """Step of TOP (V) for a 1 V step on each bit's plates, MID and TOP floating.
    held_top and held_mid are the nodes' capacitance to nets that hold still."""
    split = cs + cs_extra
    total_top = sum(bit.capacitance + bit.to_top if bit.on_top else bit.to_top for bit in bits) + split + held_top
    total_mid = sum(bit.to_mid if bit.on_top else bit.capacitance + bit.to_mid for bit in bits) + split + held_mid
    determinant = total_top * total_mid - split ** 2

    found = []
    for bit in bits:
        charge_top = bit.to_top + (bit.capacitance if bit.on_top else 0.0)
        charge_mid = bit.to_mid + (0.0 if bit.on_top else bit.capacitance)
        found.append((charge_top * total_mid + split * charge_mid) / determinant)
    return found


def weight_errors(bits, cs, cs_extra=0.0):
    """Each bit's weight in end-point LSB less its weight with no extra coupling."""
    full = 2 ** len(bits) - 1
    actual = weights(bits, cs, cs_extra)
    bare = weights([replace(bit, to_top=0.0, to_mid=0.0) for bit in bits], cs)
    lsb, bare_lsb = sum(actual) / full, sum(bare) / full
    return [weight / lsb - bare_weight / bare_lsb for weight, bare_weight in zip(actual, bare)]


def worst(errors):
    """Largest error magnitude and its bit."""
    bit = max(range(len(errors)), key=lambda number: abs(errors[number]))
    return abs(errors[bit]), bit


# command line

def table(result):
    """Lines of the coupling report: each bit, each node's capacitance by net, and the Cs error."""
    lines = [f"{'bit':>3}  {'net':<10} {'units':>5} {'to TOP fF':>10} {'to MID fF':>10} {'error LSB':>10}"]
    for number, (entry, error) in enumerate(zip(result.bits, result.errors)):
        lines.append(f"{number:>3}  {entry.net:<10} {entry.units:>5} {entry.to_top * FEMTO:>10.3f} "
                     f"{entry.to_mid * FEMTO:>10.3f} {error:>+10.4f}")
    for node, nets in result.nodes.items():
        for net, capacitance in sorted(nets.items()):
            lines.append(f"{node} to {net}: {capacitance * FEMTO:.3f} fF")
    lines.append(f"extra MID to TOP: {result.cs_extra * FEMTO:.3f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--bits", default=",".join(f"B{number}" for number in range(8)),
                        help="plate nets of the bits, least significant first")
    parser.add_argument("--limit", type=float, default=0.05, help="largest weight error in LSB")
    args = parser.parse_args(argv)
    if not args.limit >= 0:
        parser.error(f"--limit must be at least 0, not {args.limit}")

    try:
        result = report(args.netlist.read_text(), args.cell,
                        {net: number for number, net in enumerate(args.bits.split(","))})
    except (OSError, ValueError) as error:
        print(f"coupling report failed: {error}", file=sys.stderr)
        return 2
    value, bit = result.worst

    print(f"{args.cell} read from {args.netlist}")
    print("\n".join(table(result)))
    print(f"worst_weight_error_lsb = {value:.6e}")

    if value > args.limit:
        print(f"bit {bit} is off by {value:.4f} LSB, {value - args.limit:.4f} LSB over the "
              f"{args.limit:g} LSB limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
