"""The block's split array read from a SPICE netlist, schematic or extracted."""

from collections import defaultdict
from fractions import Fraction

from tiles.mim import MODEL as MIM, mim_capacitance

from .model import SplitArray


KIT = "sky130_fd_pr__"


class NetlistError(ValueError):
    pass


def statements(text):
    """Lines with comments dropped and '+' continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number} continues nothing: {raw!r}")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def subcircuits(text):
    found, current = {}, None
    for number, line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append((number, words))
    if current is not None:
        raise NetlistError(f"{current[0]} has no .ends")
    return found


def leaves(text, cell):
    """Every element under cell that is not one of the netlist's own subcircuits, flattened,
    as (line number, name, nets, model or None, params, words), nets named from cell's ports."""
    return [(number, name, nets, model, params, words)
            for number, _, name, nets, model, params, words in instances(text, cell)]


def instances(text, cell):
    """The leaves of cell as in leaves, each with the instance names above it (a tuple) after
    its line number. Node 0 is ground at every level, as in SPICE."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    found = []

    def walk(name, nets, path):
        for number, words in cells[name][1]:
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    params[key.lower()] = value
            terminals = [word for word in words[1:] if "=" not in word]
            model = None
            if words[0][0].lower() == "x":
                if len(terminals) < 2:
                    raise NetlistError(f"line {number}: instance {words[0]} names no subcircuit")
                model, terminals = terminals[-1].lower(), terminals[:-1]
            prefix = "".join(f"{above}/" for above in path)
            mapped = ["0" if pin == "0" else nets.get(pin.upper(), prefix + pin.upper()) for pin in terminals]
            if model in cells:
                single(number, words[0], params)
                inner = cells[model][0]
                if len(inner) != len(mapped):
                    raise NetlistError(f"line {number}: {words[0]} gives {len(mapped)} nets to {model}, "
                                       f"which has {len(inner)} ports")
                walk(model, dict(zip(inner, mapped)), (*path, words[0].upper()))
            else:
                found.append((number, path, words[0], mapped, model, params, words))

    walk(cell.lower(), {port: port for port in cells[cell.lower()][0]}, ())
    return found


def mim_devices(text, cell):
    """(capm net, met3 net, w, l) of every MIM capacitor under cell, flattened."""
    devices = []
    for number, name, nets, model, params, _ in leaves(text, cell):
        if model == MIM:
            single(number, name, params)
            devices.append(mim(number, name, nets, params))
        elif model is not None and not model.startswith(KIT):
            raise NetlistError(f"line {number}: {name} names {model}, which is neither "
                               f"a subcircuit of the netlist nor a device of the kit")
    return devices


def single(number, name, params):
    for key in ("m", "mult"):
        if params.get(key, "1") not in ("1", "1.0"):
            raise NetlistError(f"line {number}: {name} has {key}={params[key]}; repeat the instance instead")


def mim(number, name, nets, params):
    if len(nets) != 2:
        raise NetlistError(f"line {number}: MIM capacitor {name} has {len(nets)} terminals, not 2")
    try:
        w, l = float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise NetlistError(f"line {number}: {name} needs numeric w and l") from None
    return nets[0], nets[1], w, l


FIXED = ("VSS", "VDD", "VREF", "VIN", "VCM")


def split_array(text, cell, mid="MID", top="TOP", cap="nom"):
    """Bit groups on MID and TOP, smallest first, and Cs, in F as a SplitArray.

    A group is the MIM units whose capm sits on MID (or TOP) and whose met3 plate
    shares one switched net. Cs joins MID and TOP. Units on neither node are dummies.
    """
    mid, top = mid.upper(), top.upper()
    sides = {mid: defaultdict(Fraction), top: defaultdict(Fraction)}
    cs = Fraction(0)
    devices = mim_devices(text, cell)
    for capm, met3, w, l in devices:
        value = Fraction(mim_capacitance(w, l, cap)[0])
        if {capm, met3} == {mid, top}:
            cs += value
        elif capm in sides:
            if met3 in FIXED:
                raise NetlistError(f"a unit joins {capm} to {met3}, which no switch drives")
            sides[capm][met3] += value
        elif met3 in sides:
            raise NetlistError(f"a unit has its met3 plate on {met3} and its capm on {capm}; "
                               f"only Cs may put met3 on {mid} or {top}")
    for node, groups in sides.items():
        if not groups:
            raise NetlistError(f"no MIM unit of {cell} has its capm on {node}")
        for net in (mid, top):
            if net in groups:
                raise NetlistError(f"a group on {node} switches {net}")
    if not cs:
        raise NetlistError(f"{cell} has no split capacitor between {mid} and {top}")
    return SplitArray(lsb=sorted(sides[mid].values()), msb=sorted(sides[top].values()), cs=cs)
