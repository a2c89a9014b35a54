"""Alpha of the extracted block, its parts and the block's coupling report."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from tiles.mim import mim_capacitance

from . import coupling, spice
from .measure import read_named, run_ngspice

FEMTO = 1e15
MID, TOP = "MID", "TOP"
BITS = {f"B{number}": number for number in range(8)}

# reset level of TOP and MID in a conversion
VCM = 0.6

# signoff passes the corner's cap setting as SIGNOFF_CAP in its own words
CAP_SETTINGS = {"typ": "nom", "low": "low", "high": "high"}

# Nets that hold still while a code is applied. RST and SAMP are low by then,
# every VIN switch's SAMPB is SAMP inverted, and the reset's RSTB is RST inverted.
FIXED = re.compile(r"VSS|VDD|VREF|VIN|VCM|RST|SAMP|0|XS\d+[_/]SAMPB|XR[_/]RSTB")

# op values of a BSIM4 terminal: intrinsic, junction and overlap capacitance
TERMINAL_CAPACITANCE = {"drain": ("cdd", "capbd", "cgdo"), "source": ("css", "capbs", "cgso")}

# DC level of each port at the operating point: plates on VSS, VREF switches open
PORT_LEVELS = (
    (re.compile(r"VDD|DN\[\d+\]"), "vdd"),
    (re.compile(r"VREF"), "vref"),
    (re.compile(r"VCM|TOP|MID"), "vcm"),
    (re.compile(r"VSS|VIN|RST|SAMP|DP\[\d+\]|B\d+"), "zero"),
)

# the AC total of MID may differ from the netlist's sum by this much (F)
CLOSURE = 0.01e-15
AC_HERTZ = 1e5


class ParasiticsError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    """What the netlist alone gives: the coupling report at the corner's MIM value, Cu,
    each node's capacitance to fixed nets and to the control nets of the bits (F, and
    the net's step per plate step), and the transistor terminals on each node."""

    cell: str
    cap: str
    report: coupling.Report
    cu: float
    fixed: dict
    controls: dict
    devices: dict
    # the netlist's net of each node
    nets: dict = field(default_factory=lambda: {MID: MID, TOP: TOP})


@dataclass(frozen=True)
class Figures:
    block: Block
    device: dict
    measured_mid: float

    @property
    def cp_wiring(self):
        return sum(self.block.fixed[MID].values())

    @property
    def cp_device(self):
        return self.device[MID]

    @property
    def cp(self):
        return self.cp_wiring + self.cp_device

    @property
    def alpha(self):
        return self.cp / self.block.cu

    @property
    def c_mid_top(self):
        return self.block.report.cs_extra

    @property
    def expected_mid(self):
        """MID's total capacitance by the netlist: MIM at the corner, every capacitor, the device."""
        return sum(self.block.report.nodes[self.block.nets[MID]].values()) + self.cp_device

    def held(self, node):
        """The node's capacitance to nets that hold still. A control net counts once in the
        node's total but scaled in its bit's charge, so the difference is added here."""
        extra = sum(value * (1 - step) for value, step in self.block.controls[node].values())
        fixed = self.cp if node == MID else sum(self.block.fixed[node].values()) + self.device[node]
        return fixed + extra

    def endpoint_alpha(self):
        """Alpha as ((V_max - V_0)/(V_1 - V_0) - max)/(2^msb - 1) reads it on this block.

        The end-point form returns alpha exactly when nothing but Cp and TOP's own capacitance
        is added, so the difference from alpha is the part of the couplings and of the extra
        MID-to-TOP capacitance.
        """
        report = self.block.report
        found = coupling.weights(report.bits, report.cs, report.cs_extra, self.held(TOP), self.held(MID))
        full = 2 ** len(found) - 1
        msb = sum(bit.on_top for bit in report.bits)
        return (sum(found) / found[0] - full) / (2 ** msb - 1)


# netlist

def cap_setting(word):
    """The kit's name of signoff's cap setting."""
    if word not in CAP_SETTINGS:
        raise ParasiticsError(f"the cap setting must be one of {', '.join(CAP_SETTINGS)}, not {word!r}")
    return CAP_SETTINGS[word]


def neighbours(couplings, node):
    for pair, value in couplings.items():
        if node in pair:
            yield next(iter(pair - {node})), value


def read_block(text, cell, cap, vdd, vref, bits=BITS, mid=MID, **units):
    """The Block of cell in an extracted netlist, at the kit's cap corner (nom, low, high),
    with the LSB-side node on the net mid. units go to coupling.group (lsb_units,
    msb_units, cs_units)."""
    if cap not in CAP_SETTINGS.values():
        raise ParasiticsError(f"the cap corner must be one of {', '.join(CAP_SETTINGS.values())}, not {cap!r}")
    found_units, found = coupling.read_elements(text, cell, cap)
    bit_nets = {net.upper() for net in bits}
    nets = {net for pair in found.couplings for net in pair} | {net for unit in found_units for net in unit[:2]}
    names = {MID: mid.upper(), TOP: TOP}
    if names[MID] == TOP:
        raise ParasiticsError(f"the LSB-side node of {cell} is {TOP} itself")
    if names[MID] not in nets:
        raise ParasiticsError(f"{cell} has no net {names[MID]}")
    moving = coupling.control_nets(nets, vdd, vref)
    report = coupling.group(found_units, found.couplings, bits, mid=names[MID], controls=moving, **units)

    fixed, controls = {MID: {}, TOP: {}}, {MID: {}, TOP: {}}
    for node in (MID, TOP):
        other = names[TOP if node == MID else MID]
        for net, value in neighbours(found.couplings, names[node]):
            if net in moving:
                controls[node][net] = (value, moving[net][1])
            elif FIXED.fullmatch(net) or net in found.grounded:
                fixed[node][net] = value
            elif net != other and net not in bit_nets:
                raise ParasiticsError(f"{node} couples {value * FEMTO:.3f} fF to {net}, which is neither "
                                      "a net that holds still nor one that moves with a bit")

    sizes = {(w, l) for capm, met3, w, l in spice.mim_devices(text, cell) if capm != met3}
    if len(sizes) != 1:
        raise ParasiticsError(f"the active units of {cell} come in {len(sizes)} shapes, not one")
    cu = mim_capacitance(*sizes.pop(), cap)[0]
    return Block(cell, cap, report, cu, fixed, controls, terminals(found.transistors, names), names)


def terminals(transistors, names=None):
    """(transistor, terminal) of every drain or source on MID and TOP, by node; names
    gives each node's net where it differs from the node's own name."""
    names = {MID: MID, TOP: TOP, **(names or {})}
    found = {MID: [], TOP: []}
    for device in transistors:
        name = "/".join(device.path)
        for role in (MID, TOP):
            node = names[role]
            if node in (device.gate, device.body) or (device.drain == node and device.source == node):
                raise ParasiticsError(f"line {device.line}: {name} has its gate, body or both ends on {node}; "
                                      "only a drain or a source on it can be weighed")
            if node in (device.drain, device.source):
                try:
                    spice.single(device.line, name, device.params)
                except spice.NetlistError as error:
                    raise ParasiticsError(str(error)) from None
                found[role].append((device, "drain" if device.drain == node else "source"))
    return {node: tuple(entries) for node, entries in found.items()}


# operating point

def probe_netlist(text, cell, nodes, source="the netlist"):
    """The netlist with each of nodes added to cell's ports where it is not one already,
    and cell's ports after it."""
    ports = spice.subcircuits(text)[cell.lower()][0]
    added = [node for node in nodes if node not in ports]
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if start is None:
        raise ParasiticsError(f"no line opens {cell} with .subckt")

    # the ports end on the last continuation, past any comment among them
    last = start
    for index in range(start + 1, len(lines)):
        line = lines[index].strip()
        if line.startswith("+"):
            last = index
        elif line and not line.startswith("*"):
            break
    if any("=" in lines[index] for index in range(start, last + 1) if not lines[index].lstrip().startswith("*")):
        raise ParasiticsError(f"{cell} takes parameters, so no port can be added after them")
    if added:
        lines.insert(last + 1, "+ " + " ".join(added))
    title = f"* {cell} of {source} with {' and '.join(added) or 'no port'} added, written by cdac/parasitics.py"
    return "\n".join([title, *lines]) + "\n", [*ports, *added]


def port_level(port, levels):
    for pattern, name in PORT_LEVELS:
        if pattern.fullmatch(port):
            return levels[name]
    raise ParasiticsError(f"the operating point has no level for the port {port}")


def vector(device, quantity):
    """ngspice's name of a kit transistor's op value under the instance xdut."""
    path = ".".join(part.lower() for part in ("xdut", *device.path))
    return f"@m.{path}.m{device.model}[{quantity}]"


def op_deck(cell, ports, devices, header, vdd, vref, mid=MID):
    """The operating point of cell: RST low, plates on VSS, TOP and MID (the port mid)
    held at VCM, with an AC source on MID. Prints each device's capacitance on its node
    and MID's AC total."""
    levels = {"vdd": vdd, "vref": vref, "vcm": VCM, "zero": 0.0}
    lines = [f"* parasitics bench: operating point of {cell} with MID at {VCM:g} V, written by cdac/parasitics.py",
             f'.include "{header}"', '.include "probe.spice"',
             f"xdut {' '.join(f'p{index}' for index in range(len(ports)))} {cell}"]
    for index, port in enumerate(ports):
        level = VCM if port == mid else port_level(port, levels)
        name = "vmid" if port == mid else f"v{index}"
        lines.append(f"{name} p{index} 0 dc {level:g}" + " ac 1" * (port == mid))
    lines += [".control", "op"]
    for index, (device, terminal) in enumerate(devices):
        lines.append(f"let cdev{index} = " + " + ".join(vector(device, quantity)
                                                       for quantity in TERMINAL_CAPACITANCE[terminal]))
        lines.append(f"print cdev{index}")
    lines += [f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}", f"let cac_mid = -imag(i(vmid))/(2*pi*{AC_HERTZ:g})",
              "print cac_mid", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, header, folder, cell, cap, vdd, vref, bits=BITS, mid=MID, **units):
    """Figures of cell in the extracted netlist at the corner of header, worked in folder,
    with the LSB-side node on the net mid."""
    netlist, header, folder = Path(netlist), Path(header), Path(folder)
    for label, path in (("netlist", netlist), ("header", header)):
        if not path.is_file():
            raise ParasiticsError(f"the {label} {path} does not exist")
    text = netlist.read_text()
    block = read_block(text, cell, cap, vdd, vref, bits, mid, **units)

    # Magic leaves the reset nfet's junction and overlap capacitance on the device, so
    # that part comes from the operating point, with MID brought out as a port and held.
    folder.mkdir(parents=True, exist_ok=True)
    probe, ports = probe_netlist(text, cell, (TOP, block.nets[MID]), netlist)
    (folder / "probe.spice").write_text(probe)
    devices = [(node, *entry) for node in (MID, TOP) for entry in block.devices[node]]
    (folder / "parasitics.sp").write_text(op_deck(cell, ports, [entry[1:] for entry in devices], header.resolve(),
                                                  vdd, vref, block.nets[MID]))
    log = run_ngspice(folder, "parasitics.sp")

    # device part by node
    names = [f"cdev{index}" for index in range(len(devices))]
    values = read_named(log, "cdev", names) if devices else {}
    device = {MID: 0.0, TOP: 0.0}
    for name, (node, transistor, terminal) in zip(names, devices):
        if values[name] < 0:
            raise ParasiticsError(f"{'/'.join(transistor.path)} reads {values[name]:.3e} F on its {terminal}")
        device[node] += values[name]

    # The AC total of MID holds the simulator's own MIM units at the header's cap corner,
    # so it also catches a cap setting that differs from the header's.
    figures = Figures(block, device, read_named(log, "cac_mid", ["cac_mid"])["cac_mid"])
    if abs(figures.measured_mid - figures.expected_mid) > CLOSURE:
        raise ParasiticsError(f"MID holds {figures.measured_mid * FEMTO:.3f} fF in the AC run and "
                              f"{figures.expected_mid * FEMTO:.3f} fF by the netlist at cap {cap}, "
                              f"more than {CLOSURE * FEMTO:g} fF apart")
    return figures


# report

def lines(figures):
    """The coupling report of the block and the figures, as the bench prints them."""
    block = figures.block
    found = [f"{block.cell}, MIM at cap {block.cap}", *coupling.table(block.report)]
    for node in (MID, TOP):
        for device, terminal in block.devices[node]:
            found.append(f"{node} device: {'/'.join(device.path)} {device.model} {terminal}")
        found.append(f"{node} to nets that hold still: {sum(block.fixed[node].values()) * FEMTO:.3f} fF wiring, "
                     f"{figures.device[node] * FEMTO:.3f} fF device")
    found.append(f"MID total: {figures.measured_mid * FEMTO:.3f} fF in the AC run, "
                 f"{figures.expected_mid * FEMTO:.3f} fF by the netlist")
    found += [
        f"cp_wiring_ff = {figures.cp_wiring * FEMTO:.4f}",
        f"cp_device_ff = {figures.cp_device * FEMTO:.4f}",
        f"cp_mid_ff = {figures.cp * FEMTO:.4f}",
        f"cu_ff = {block.cu * FEMTO:.4f}",
        f"c_mid_top_ff = {figures.c_mid_top * FEMTO:.4f}",
        f"worst_weight_error_lsb = {block.report.worst[0]:.6f}",
        f"alpha_lsb_node = {figures.alpha:.6f}",
    ]
    return found
