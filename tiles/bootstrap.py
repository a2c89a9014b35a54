"""The bootstrap driver that lifts SAMPX, the gate of the VIN nfets, above VDD."""

from dataclasses import dataclass

from .cell import Cell, Device, moved
from .kit import cut_between, half_on_grid, rule, to_nm, um
from .mim import MODEL, UnitShapes, mim_capacitance, unit_shapes
from .mos import BUS, DIFF_Y, LANDING, PAD, VIA, centre, inverter, mos, tie_source
from .ring import CLEAR, grow, guard_ring
from .switch import RING, TAP_TO_WELL, TRACK, split_part
from .vias import cut_array, via_stack

PORTS = ("VDD", "VSS", "VIN", "SAMP", "SAMPX")

# name: kind, w and l in um, fingers, drain, gate, source, body
DEVICES = {
    "XMG": ("nfet", 4.0, 0.15, 4, "LP", "SAMPBD", "VSS", "VSS"),
    "XMI": ("nfet", 2.0, 0.15, 2, "LP", "SAMPX", "VIN", "VSS"),
    "XMV": ("pfet", 2.0, 0.5, 1, "UP", "SAMPX", "VDD", "UP"),
    "XMX": ("pfet", 1.0, 0.5, 1, "SAMPX", "P", "UP", "UP"),
    "XMP": ("pfet", 1.0, 0.15, 1, "P", "SAMP", "VDD", "VDD"),
    "XMN": ("nfet", 1.0, 0.15, 1, "P", "SAMP", "LP", "VSS"),
    "XMC": ("nfet_g5v0d10v5", 1.0, 0.5, 1, "SAMPX", "VDD", "CAS", "VSS"),
    "XMS": ("nfet", 1.0, 0.15, 1, "CAS", "SAMPB", "VSS", "VSS"),
    "XI1N": ("nfet", 0.5, 0.15, 1, "SAMPB", "SAMP", "VSS", "VSS"),
    "XI1P": ("pfet", 1.0, 0.15, 1, "SAMPB", "SAMP", "VDD", "VDD"),
    "XI2N": ("nfet", 0.42, 1.0, 1, "SAMPD", "SAMPB", "VSS", "VSS"),
    "XI2P": ("pfet", 0.42, 1.0, 1, "SAMPD", "SAMPB", "VDD", "VDD"),
    "XI3N": ("nfet", 0.42, 0.15, 1, "SAMPBD", "SAMPD", "VSS", "VSS"),
    "XI3P": ("pfet", 0.84, 0.15, 1, "SAMPBD", "SAMPD", "VDD", "VDD"),
}
# name: capm net, bottom plate net, side in um (None for the requested one)
CAPACITORS = {
    "XC1": ("UP", "LP", None),
    "XC2": ("SAMPD", "VSS", 4.0),
}

# gate of nfet_01v8 at L = 0.15 um taken to 2.9 V, per um of width
LOAD_PER_UM = 1.4e-15
# the driver's own capacitance on UP and SAMPX: 6.2 fF of extracted wiring, and the
# rest for its devices' gates and junctions, which the extraction leaves to the models
OWN = 12e-15
LEAST_DRIVE = 0.8

# Magic's PCell takes capm sides up to 30 um
LONGEST_SIDE = 30000
# the stacks that take a capm down to met2, and the met4 straps to them
STACK = 500
HALF = LANDING // 2
# met2 columns between vias
COLUMN = 200
# the n-well ring's well reaches this far out of its inner box
WELL_REACH = CLEAR + RING + rule("difftap.10")
# the small capacitor keeps this far under XMC's diffusion, where SAMPX begins
UNDER_SAMPX = 300
# met4 over one and over two via3 in a row, and its edge inside the capm
ONE_CUT = rule("via3.1") + 2 * rule("via3.5")
TWO_CUTS = 2 * rule("via3.1") + rule("via3.2") + 2 * rule("via3.5")
CAPM_INSET = rule("capm.4") - rule("via3.5")


def drive(load_um, cap_side):
    """The share of VDD that the capacitor puts on its load, C_boot / (C_boot + C_load + C_own)
    at the low cap corner, and C_boot in F."""
    load, side = to_nm("load_um", load_um), to_nm("cap_side", cap_side)
    if load <= 0:
        raise ValueError(f"load_um must be a gate width over 0 um, not {load_um!r}")
    if side <= 0:
        raise ValueError(f"cap_side must be a length over 0 um, not {cap_side!r}")
    boot = mim_capacitance(cap_side, cap_side, "low")[0]
    return boot / (boot + load_um * LOAD_PER_UM + OWN), boot


def check_drive(load_um, cap_side):
    ratio, boot = drive(load_um, cap_side)
    if ratio < LEAST_DRIVE:
        raise ValueError(f"drive of {ratio:.4f} VDD is under {LEAST_DRIVE} VDD: a {cap_side} um capacitor "
                         f"of {boot * 1e15:.1f} fF at low cap, on {load_um} um of gate "
                         f"({load_um * LOAD_PER_UM * 1e15:.1f} fF) and {OWN * 1e15:g} fF of its own")
    return ratio


def steering(gap):
    """XMN from LP and XMP from VDD to P, both gates on SAMP: the split inverter with the
    nfet's source on LP instead of its tap."""
    _, wn, ln, *_ = DEVICES["XMN"]
    _, wp, lp, *_ = DEVICES["XMP"]
    if ln != lp:
        raise ValueError(f"XMN and XMP share one gate length, not {ln} and {lp} um")
    return inverter(wn, wp, ln, gap, name="steering", source="LP")


def chain_inverter(name):
    _, wn, l, *_ = DEVICES[name + "N"]
    _, wp, *_ = DEVICES[name + "P"]
    return lambda gap: inverter(wn, wp, l, gap)


def inverter_nets(name):
    *_, drain, gate, _, _ = DEVICES[name + "N"]
    return {"A": gate, "Y": drain, "VDD": "VDD", "VSS": "VSS"}


def mos_of(name):
    kind, w, l, fingers, *_ = DEVICES[name]
    return mos(kind, w, l, fingers)


def mos_nets(name):
    return dict(zip(("D", "G", "S", "B"), DEVICES[name][4:]))


def without_drain_bus(tile):
    """The tile with its one drain strip cut back to the top of the diffusion and its drain
    bus left out, for a drain that leaves at the tap instead."""
    x0, _, x1, _ = pin_box(tile, "D")
    top = tile.bbox("diff")[3]
    shapes, cut, dropped = [], 0, 0
    for layer, *rect in tile.shapes:
        if layer == "met1" and (rect[0], rect[2]) == (x0, x1) and rect[3] > top:
            if rect[1] >= top:
                dropped += 1
                continue
            rect[3] = top
            cut += 1
        shapes.append((layer, *rect))
    if (cut, dropped) != (1, 1):
        raise ValueError(f"{tile.name} has no single drain strip and bus to cut back")
    tile.shapes = shapes
    return tile


def finger_names(name):
    fingers = DEVICES[name][3]
    return [name] if fingers == 1 else [f"{name}{index}" for index in range(1, fingers + 1)]


def pin_box(cell, port):
    """The port's lowest pin in a tile not yet placed."""
    return min((pin.rect for pin in cell.pins if pin.net == port), key=lambda rect: rect[1])


def via(cell, x, y, width=LANDING, height=LANDING):
    """One via centred on (x, y) with a met1 and a met2 landing width by height nm.

    A landing keeps via.4a all round and via.5a on two opposite sides, so either
    side may be the narrow one.
    """
    wide, narrow = sorted((width, height), reverse=True)
    if narrow < VIA + 2 * rule("via.4a") or wide < VIA + 2 * rule("via.5a"):
        raise ValueError(f"a {um(width)} by {um(height)} um landing does not enclose a via")
    box = (x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    cell.add("met1", *box)
    cell.add("met2", *box)
    cell.add("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    return box


def via_on(cell, rect):
    """A via centred in a met1 rectangle, its landing the rectangle's size where that encloses it."""
    width, height = rect[2] - rect[0], rect[3] - rect[1]
    if max(width, height) < LANDING:
        width = LANDING
    return via(cell, centre(rect[0], rect[2]), centre(rect[1], rect[3]), width, height)


def wire(cell, layer, x0, y0, x1, y1, width=LANDING):
    """A straight wire of the given width between two points on one axis, reaching half its
    width past each."""
    half = width // 2
    if y0 == y1:
        cell.add(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif x0 == x1:
        cell.add(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError("a wire runs along x or along y")


def middle(rect):
    return centre(rect[0], rect[2]), centre(rect[1], rect[3])


@dataclass
class Part:
    """A tile placed in the driver, moved by (x, y)."""

    cell: Cell
    x: int
    y: int

    def pins(self, port):
        """Rectangles of the port's pins, lowest first."""
        rects = [moved(pin.rect, self.x, self.y) for pin in self.cell.pins if pin.net == port]
        if not rects:
            raise ValueError(f"{self.cell.name} has no pin {port}")
        return sorted(rects, key=lambda rect: (rect[1], rect[0]))

    def pin(self, port):
        return self.pins(port)[0]

    def left_pin(self, port):
        return min(self.pins(port), key=lambda rect: rect[0])

    def bbox(self, layer=None):
        return moved(self.cell.bbox(layer), self.x, self.y)

    def layer(self, layer):
        return [moved(shape[1:], self.x, self.y) for shape in self.cell.shapes if shape[0] == layer]

    def strip(self, port):
        """The met1 strip from the diffusion up to a drain pin, or down to a source pin."""
        x0, _, x1, _ = self.pin(port)
        diff_y = self.y + DIFF_Y
        return min((rect for rect in self.layer("met1") if (rect[0], rect[2]) == (x0, x1)
                    and rect[1] <= diff_y < rect[3]), key=lambda rect: rect[1])


class Capacitor:
    """A capm square over its met3 plate, the plate's cut margin on the right."""

    def __init__(self, shapes, x, y):
        self.shapes = shapes
        rim = UnitShapes.RIM
        self.plate = (x, y, x + shapes.plate[2], y + shapes.plate[3])
        self.capm = (x + rim, y + rim, x + rim + shapes.w, y + rim + shapes.l)

    def draw(self, cell):
        cell.add("met3", *self.plate)
        cell.add("capm", *self.capm)

    def plate_via(self, cell, y):
        """One via2 from the cut margin down to a met2 landing centred at y; returns the landing."""
        size = rule("via2.1a")
        x0 = self.capm[2] + rule("capm.8")
        y0 = y - size // 2
        cell.add("via2", x0, y0, x0 + size, y0 + size)
        grow_by = rule("via2.5")
        landing = (x0 - grow_by, y0 - grow_by, x0 + size + grow_by, y0 + size + grow_by)
        cell.add("met2", *landing)
        return landing

    def capm_cuts(self, cell, x0, y0, x1, y1):
        """via3 over the part of a met4 rectangle that lies on the capm, clear of its edge by capm.4."""
        cx0, cy0, cx1, cy1 = self.capm
        box = (max(x0, cx0 + CAPM_INSET), max(y0, cy0 + CAPM_INSET), min(x1, cx1 - CAPM_INSET),
               min(y1, cy1 - CAPM_INSET))
        cut_array(cell, cut_between("met3", "met4"), *box, margin_rule="via3.5")


class Driver:
    """The drawing of one driver, from the bottom left of the logic's first nfet."""

    def __init__(self, cell):
        self.cell = cell
        self.parts = {}

    def place(self, label, tile, x, y, nets, names):
        """Merges tile at (x, y) with its ports on nets, naming its devices by names."""
        start = len(self.cell.devices)
        self.cell.merge(tile, x, y, nets, label)
        added = self.cell.devices[start:]
        if len(added) != len(names):
            raise ValueError(f"{label} holds {len(added)} devices, not {len(names)}")
        self.cell.devices[start:] = [Device(name, device.nets, device.model, device.params)
                                     for name, device in zip(names, added)]
        part = Part(tile, x, y)
        self.parts[label] = part
        return part

    # logic

    def draw_logic(self):
        """The inverter chain and the steering pair, nfets left and pfets right, from the
        bottom XI3, XI2, XI1 and XMN with XMP. The pfet halves start at p_edge, inside
        the n-well ring."""
        wanted = [(name, chain_inverter(name), inverter_nets(name), (name + "N", name + "P"))
                  for name in ("XI3", "XI2", "XI1")]
        *_, drain, gate, source, _ = DEVICES["XMN"]
        wanted.append(("STEER", steering, {"Y": drain, "A": gate, "LP": source, "VDD": "VDD", "VSS": "VSS"},
                       ("XMN", "XMP")))
        splits = [split_part(build) for _, build, _, _ in wanted]
        self.p_edge = max(edge for edge, _, _ in splits) + rule("difftap.9") + WELL_REACH

        below = None
        for (label, _, nets, names), (_, _, make) in zip(wanted, splits):
            tile = make(self.p_edge)
            y = 0
            if below:
                # the part clears the one below, and the landings that stand on its Y bus
                y = max(below.bbox()[3] - tile.bbox()[1],
                        below.bbox("met1")[3] + LANDING - BUS + rule("m1.2") - tile.bbox("met1")[1])
            below = self.place(label, tile, 0, y, nets, names)
        self.logic = [self.parts[label] for label in ("XI3", "XI2", "XI1", "STEER")]
        self.x_a = centre(*self.parts["XI1"].left_pin("A")[0::2])
        self.x_b = self.x_a - TRACK
        self.x_r = max(part.bbox("met1")[2] for part in self.logic) + rule("m1.2") + HALF

    def output(self, label, x):
        """The part's Y bus run out to a via at x, its landing standing on the bus; returns the via's centre."""
        part = self.parts[label]
        x0, y0, x1, y1 = part.pin("Y")
        self.cell.add("met1", min(x0, x - HALF), y0, max(x1, x + HALF), y1)
        via(self.cell, x, y0 + HALF)
        return x, y0 + HALF

    def input(self, label, x, y_from, pad=None):
        """A met2 column at x from y_from to a gate pad of the part, the left one unless
        given, and a via onto the pad, joined to it on met1 if the column stands off it."""
        part = self.parts[label]
        pad = pad or part.left_pin("A")
        y = centre(pad[1], pad[3])
        wire(self.cell, "met2", x, y_from, x, y, COLUMN)
        self.cell.add("met1", min(x - HALF, pad[0]), pad[1], max(x + HALF, pad[2]), pad[3])
        via(self.cell, x, y, LANDING, pad[3] - pad[1])
        return y

    def route_logic(self):
        """SAMP on the top two parts' left pads, the chain's links down the left columns,
        and P, SAMPB and SAMPBD out to the right."""
        self.samp_low = centre(*self.parts["XI1"].left_pin("A")[1::2])
        self.input("XI1", self.x_a, self.samp_low)
        self.input("STEER", self.x_a, self.samp_low)
        _, y = self.output("XI1", self.x_b)
        self.input("XI2", self.x_b, y)
        _, y = self.output("XI2", self.x_a)
        self.input("XI3", self.x_a, y)

        self.p_out = self.output("STEER", self.x_r)
        self.sampb_out = self.output("XI1", self.x_r)
        self.sampbd_out = self.output("XI3", self.x_r)
        self.lp_out = middle(via_on(self.cell, self.parts["STEER"].pin("LP")))

    # the upper plate's devices

    def draw_sampler(self, plate_right):
        """XMC and XMI in a row, XMV and XMX above them in the n-well on UP.

        XMV is mirrored so that its gate pad meets XMX's drain, and its source stands
        over XMC's gate pad, both on VDD. The rows stand apart by hvi.5 from XMC's hvi
        to the well, and by room for SAMPX's met1 bus between them. The stack that
        takes UP down keeps capm.2b from the plate.
        """
        # UP leaves XMV's drain at the tap, so its bus above the gate pad would only add height
        xmv = without_drain_bus(mos_of("XMV").mirrored())
        xmx, xmc, xmi = mos_of("XMX"), mos_of("XMC"), mos_of("XMI")

        stack_x = plate_right + rule("capm.2b")
        source = pin_box(xmv, "S")
        x_v = stack_x + STACK + rule("m2.2") + HALF - centre(source[0], source[2])
        x_c = x_v + centre(source[0], source[2]) - centre(*pin_box(xmc, "G")[0::2])
        hvi, implant = xmc.bbox("hvi"), xmc.bbox("nsdm")
        x_i = x_c + max(hvi[2] + rule("difftap.23") - xmi.bbox("diff")[0],
                        implant[2] + rule("nsd.1") - xmi.bbox("nsdm")[0],
                        pin_box(xmc, "D")[2] + rule("m1.2") - xmi.bbox("met1")[0])
        # P's via landing on XMX's gate pad overhangs it
        x_x = x_v + xmv.bbox("met1")[2] + rule("m1.2") + half_on_grid(LANDING - PAD) - xmx.bbox("met1")[0]

        pad = pin_box(xmx, "G")
        y_u = self.p_out[1] - centre(pad[1], pad[3])
        channel = max(hvi[3] + rule("hvi.5") - xmx.bbox("nwell")[1],
                      xmi.bbox("met1")[3] + 2 * rule("m1.2") + LANDING - xmx.bbox("met1")[1])
        y_m = y_u - channel

        for label, tile, x, y in (("XMC", xmc, x_c, y_m), ("XMI", xmi, x_i, y_m), ("XMV", xmv, x_v, y_u),
                                  ("XMX", xmx, x_x, y_u)):
            self.place(label, tile, x, y, mos_nets(label), finger_names(label))
        self.up_stack = (stack_x, y_u + pin_box(xmv, "B")[1])
        self.channel = (y_m + xmi.bbox("met1")[3] + rule("m1.2"), y_u + xmx.bbox("met1")[1] - rule("m1.2"))

        # the join keeps to the lower well's top, so XMX's well doesn't rise to XMV's
        wells = [self.parts[label].bbox("nwell") for label in ("XMV", "XMX")]
        self.cell.add("nwell", min(w[0] for w in wells), max(w[1] for w in wells),
                      max(w[2] for w in wells), min(w[3] for w in wells))

    def draw_switches(self):
        """XMS under XMC with its drain under XMC's source, and XMG right of the logic's
        n-well ring, its gate pad level with SAMPBD's via."""
        xmc = self.parts["XMC"]
        xms, xmg = mos_of("XMS"), mos_of("XMG")
        cas = xmc.pin("S")
        x_s = centre(cas[0], cas[2]) - centre(*pin_box(xms, "D")[0::2])
        y_s = xmc.bbox("met1")[1] - rule("m1.2") - xms.bbox("met1")[3]
        self.place("XMS", xms, x_s, y_s, mos_nets("XMS"), finger_names("XMS"))

        pad = pin_box(xmg, "G")
        x_g = self.x_r + HALF + WELL_REACH + rule("difftap.9") - xmg.bbox()[0]
        y_g = self.sampbd_out[1] - centre(pad[1], pad[3])
        self.place("XMG", xmg, x_g, y_g, mos_nets("XMG"), finger_names("XMG"))
        for label in ("XMS", "XMG"):
            part = self.parts[label]
            tie_source(self.cell, part.pins("S")[-1], part.pin("B"))

    def route_sampler(self):
        cell = self.cell
        xmc, xmi, xmv, xmx, xms = (self.parts[label] for label in ("XMC", "XMI", "XMV", "XMX", "XMS"))
        low, high = self.channel

        # SAMPX: a met1 bus between the rows from XMC's drain to XMI's gate, met2 up to
        # XMX's drain, and met1 over XMX's gate pad to XMV's, level with the higher of
        # XMV's pad and XMX's drain bus
        drain, gate, top = xmc.pin("D"), xmi.pin("G"), xmx.pin("D")
        x_up = centre(top[0], top[2])
        cell.add("met1", drain[0], drain[3] - BUS, drain[2], high)
        cell.add("met1", gate[0], gate[1], gate[2], high)
        cell.add("met1", drain[0], low, x_up + HALF, high)
        self.sampx_via = (x_up, centre(low, high))
        via(cell, *self.sampx_via)
        strip = xmx.strip("D")
        landing = via(cell, x_up, strip[1] + HALF, strip[2] - strip[0], LANDING)
        wire(cell, "met2", x_up, self.sampx_via[1], x_up, centre(landing[1], landing[3]))
        pad = xmv.pin("G")
        y0, y1 = max((pad[1], pad[3]), (top[3] - BUS, top[3]))
        cell.add("met1", pad[0], y0, top[2], y1)
        cell.add("met1", pad[0], min(pad[1], y0), pad[2], y1)
        cell.add("met1", top[0], min(top[1], y0), top[2], y1)

        # UP: XMX's source and both taps, XMV's drain, and the stack from the capm
        tie_source(cell, xmx.pins("S")[-1], xmx.pin("B"))
        self.join_taps(xmv, xmx, "nsdm")
        left_tap = xmv.pin("B")
        strip = xmv.strip("D")
        cell.add("met1", strip[0], left_tap[1], strip[2], strip[1])
        x, y = self.up_stack
        cell.merge(via_stack("met1", "met4", um(STACK), um(STACK)), x, y, {"A": "UP"}, "")
        cell.add("met1", x, left_tap[1], left_tap[0] + BUS, left_tap[3])

        # VDD: XMC's gate up to XMV's source
        pad = xmc.pin("G")
        x_vdd, y_vdd = middle(pad)
        via(cell, x_vdd, y_vdd, LANDING, pad[3] - pad[1])
        _, y_top = middle(via_on(cell, xmv.pins("S")[-1]))
        wire(cell, "met2", x_vdd, y_vdd, x_vdd, y_top)
        self.vdd_pad = pad

        # CAS: XMS's drain up to XMC's source
        source, strip = xmc.pin("S"), xms.pin("D")
        x, y_top = middle(via_on(cell, source))
        _, y_low = middle(via(cell, x, strip[3] - HALF, strip[2] - strip[0], LANDING))
        wire(cell, "met2", x, y_low, x, y_top, source[2] - source[0])

        self.join_taps(xmc, xmi, "psdm")

    def join_taps(self, left, right, implant):
        """Two side by side taps on one net made one, on tap, implant and met1."""
        low, high = left.layer("tap")[0], right.layer("tap")[0]
        grow_by = rule("nsd.5a")
        self.cell.add("tap", low[2] - BUS, low[1], high[0] + BUS, low[3])
        self.cell.add(implant, low[2], low[1] - grow_by, high[0], low[3] + grow_by)
        low, high = left.pin("B"), right.pin("B")
        self.cell.add("met1", low[2] - BUS, low[1], high[0] + BUS, low[3])

    # the logic's n-well ring and the routes under the plate

    def draw_vdd_ring(self):
        """The n-well ring round the logic's pfet halves, bare on the left for the Y buses,
        each pfet tap run out to its right side."""
        bottom = min(part.bbox()[1] for part in self.logic)
        top = max(part.bbox()[3] for part in self.logic)
        box = (self.p_edge, bottom, self.x_r + HALF, top)
        ring = guard_ring("nwell", tuple(um(value) for value in box), um(RING), bare=("left",))
        self.cell.merge(ring, 0, 0, {"VDD": "VDD"}, "")
        self.vdd_ring = set(ring.shapes)
        self.vdd_bands = [pin.rect for pin in ring.pins]
        self.vdd_right = max(self.vdd_bands, key=lambda rect: rect[0])
        for part in self.logic:
            metal = part.pins("VDD")[0]
            self.cell.add("met1", metal[2] - BUS, metal[1], self.vdd_right[2], metal[3])

    def route_spare(self, plate):
        cell = self.cell
        xms, xmg, xmi, xmx = (self.parts[label] for label in ("XMS", "XMG", "XMI", "XMX"))

        # VDD on met1 from the ring's right side to XMC's gate pad
        pad = self.vdd_pad
        cell.add("met1", self.vdd_right[0], pad[1], pad[2], pad[3])

        # P and SAMPBD straight across on met2
        for start, part in ((self.p_out, xmx), (self.sampbd_out, xmg)):
            pad = part.pin("G")
            x = centre(pad[0], pad[2])
            wire(cell, "met2", start[0], start[1], x, start[1])
            via(cell, x, start[1], LANDING, pad[3] - pad[1])

        # LP from the steering nfet's source, XMG's drains and XMI's drain to the plate's margin
        ends = [(*self.lp_out, self.parts["STEER"].pin("LP")[3] - self.parts["STEER"].pin("LP")[1])]
        drains = xmg.pin("D")
        ends.append((drains[2] - HALF, drains[1] + HALF, LANDING))
        via(cell, drains[2] - HALF, drains[1] + HALF)
        strip = xmi.strip("D")
        y = centre(strip[1], xmi.pin("G")[1])
        via(cell, centre(strip[0], strip[2]), y, strip[2] - strip[0], LANDING)
        ends.append((centre(strip[0], strip[2]), y, LANDING))
        for x, y, height in ends:
            landing = plate.plate_via(cell, y)
            if landing[1] < plate.plate[1] or landing[3] > plate.plate[3]:
                raise ValueError(f"a {um(plate.shapes.w)} um capacitor is too short to take LP down beside "
                                 f"the logic and XMG")
            cell.add("met2", min(x, landing[0]), y - height // 2, max(x, landing[2]), y + height // 2)

        # SAMPB down the room left of the margin, then under it to XMS's gate pad
        pad = xms.pin("G")
        x_down = landing[0] - rule("m2.2") - HALF
        if x_down - HALF < drains[2] + rule("m2.2"):
            raise ValueError(f"a {um(plate.shapes.w)} um capacitor is too narrow to cover the logic and XMG")
        x0, y0 = self.sampb_out
        y1 = centre(pad[1], pad[3])
        wire(cell, "met2", x0, y0, x_down, y0)
        wire(cell, "met2", x_down, y0, x_down, y1)
        wire(cell, "met2", x_down, y1, centre(pad[0], pad[2]), y1)
        via(cell, centre(pad[0], pad[2]), y1, LANDING, pad[3] - pad[1])

    def draw_delay_capacitor(self, shapes, plate):
        """XC2 over XMS, below XMC's diffusion, capm.2b right of the main plate. Its capm
        goes down on met4 to a stack below it, from which SAMPD runs on met2 under the
        logic to XI3's right gate pad. Its plate leaves on via2 for the p-tap ring's
        right side."""
        cell = self.cell
        xmc = self.parts["XMC"]
        top = xmc.bbox("diff")[1] - UNDER_SAMPX
        x0 = plate.plate[2] + rule("capm.2b")
        small = Capacitor(shapes, x0, top - shapes.plate[3])
        small.draw(cell)
        self.small = small

        stack_top = small.plate[1] - max(rule("capm.2b"), rule("capm.11") - UnitShapes.RIM)
        stack = (x0, stack_top - STACK)
        cell.merge(via_stack("met2", "met4", um(STACK), um(STACK)), *stack, {"A": "SAMPD"}, "")
        # met4 from the stack up over two via3 at the capm's lower left corner
        strap = (x0, stack[1], small.capm[0] + CAPM_INSET + ONE_CUT, small.capm[1] + CAPM_INSET + TWO_CUTS)
        cell.add("met4", *strap)
        small.capm_cuts(cell, *strap)

        # SAMPD on met2 from the stack to under XI3's right pad, and up onto it
        xi3 = self.parts["XI3"]
        # the via keeps the pad's left edge, clear of the drain strip left of it
        pad = sorted(xi3.pins("A"), key=lambda rect: rect[0])[1]
        y = stack[1] + STACK // 2
        x = pad[0] + HALF
        wire(cell, "met2", x, y, x0 + STACK // 2, y, COLUMN)
        self.input("XI3", x, y, pad)
        self.vss_plate = small.plate_via(cell, centre(small.plate[1], small.plate[3]))

    def draw_ground_ring(self, plate):
        """The p-tap ring round everything under met3, and round the plate less the ring's
        own width, so the plate stands inside its outer edge.

        The ring's p+ tap may come within TAP_TO_WELL of an n-well, so the n-well ring
        stands in it by its well alone: that ring's tap, implant and metal keep their
        spaces to this ring's from there.
        """
        into_well = CLEAR - TAP_TO_WELL
        under = [grow(shape[1:], -into_well) if shape[0] == "nwell" else shape[1:] for shape in self.cell.shapes
                 if shape[0] not in ("met3", "met4", "capm", "via2", "via3")
                 and (shape[0] == "nwell" or shape not in self.vdd_ring)]
        inner = grow(plate.plate, -CLEAR - RING)
        box = (min(min(r[0] for r in under), inner[0]), min(min(r[1] for r in under), inner[1]),
               max(max(r[2] for r in under), inner[2]), max(max(r[3] for r in under), inner[3]))
        ring = guard_ring("ptap", tuple(um(value) for value in box), um(RING))
        self.cell.merge(ring, 0, 0, {"VSS": "VSS"}, "")
        self.vss_bands = dict(zip(("bottom", "top", "left", "right"), (pin.rect for pin in ring.pins)))
        bands = self.vss_bands

        # logic nfets to the left side, XMI and XMC to the right, XMS and XMG down
        for part in self.logic:
            metal = part.pins("VSS")[0]
            self.cell.add("met1", bands["left"][0], metal[1], metal[0] + BUS, metal[3])
        metal = self.parts["XMI"].pin("B")
        self.cell.add("met1", metal[2] - BUS, metal[1], bands["right"][2], metal[3])
        for label in ("XMS", "XMG"):
            metal = self.parts[label].pin("B")
            self.cell.add("met1", metal[0], bands["bottom"][1], metal[0] + LANDING, metal[3])

        # the small capacitor's plate on met2 to the right side
        landing = self.vss_plate
        x, y = centre(bands["right"][0], bands["right"][2]), centre(landing[1], landing[3])
        wire(self.cell, "met2", landing[0], y, x, y)
        via(self.cell, x, y)

    def draw_upper_plate(self, plate):
        """The capm's cuts at its right edge, level with the UP stack, and the met4 strap over to it."""
        x, y = self.up_stack
        if y < plate.capm[1] + rule("capm.4") or y + STACK > plate.capm[3] - rule("capm.4"):
            raise ValueError(f"a {um(plate.shapes.w)} um capacitor does not reach the level of UP's stack")
        x1 = plate.capm[2] - CAPM_INSET
        self.cell.add("met4", x1 - TWO_CUTS, y, x + STACK, y + STACK)
        plate.capm_cuts(self.cell, x1 - TWO_CUTS, y, x1, y + STACK)

    def draw_pins(self):
        cell = self.cell
        x0, y0, x1, y1 = cell.bbox()

        # SAMP out of the top at x_a
        wire(cell, "met2", self.x_a, self.samp_low, self.x_a, y1 - HALF, COLUMN)
        cell.add_pin("SAMP", "met2", self.x_a - HALF, y1 - LANDING, self.x_a + HALF, y1)
        cell.add("met2", self.x_a - HALF, y1 - LANDING, self.x_a + HALF, y1)

        # VIN down from XMI's left source strip, clear of the small capacitor's cut margin
        xmi = self.parts["XMI"]
        strip = xmi.layer("met1")
        source = min((rect for rect in strip if rect[1] == xmi.pin("S")[1] and rect[3] - rect[1] > BUS),
                     key=lambda rect: rect[0])
        x, y = middle(via(cell, centre(source[0], source[2]), source[1] + HALF, source[2] - source[0], LANDING))
        wire(cell, "met2", x, y0 + HALF, x, y)
        cell.add_pin("VIN", "met2", x - HALF, y0, x + HALF, y0 + LANDING)

        # SAMPX out of the right side between the rows
        x, y = self.sampx_via
        wire(cell, "met2", x, y, x1 - HALF, y)
        cell.add_pin("SAMPX", "met2", x1 - LANDING, y - HALF, x1, y + HALF)

        for side in ("left", "right", "bottom", "top"):
            cell.add_pin("VSS", "met1", *self.vss_bands[side])
        for rect in self.vdd_bands:
            cell.add_pin("VDD", "met1", *rect)


def bootstrap(load_um, cap_side, name=None):
    """The bootstrap driver of SAMPX with a capacitor of cap_side um square, refused
    unless it drives load_um um of nfet gate to LEAST_DRIVE of VDD.

    The logic (the inverter chain and the pair that drives P) sits under the
    capacitor, its nfets left and its pfets right in an n-well ring on VDD, with
    XMG beside it. The devices on UP and SAMPX stand right of the plate, so that
    neither net runs under it: XMC and XMI in a row with XMS and the delay
    capacitor below, and XMV and XMX above in an n-well of their own on UP. A
    p-tap ring on VSS goes round the whole driver.
    """
    check_drive(load_um, cap_side)
    side = to_nm("cap_side", cap_side)
    if side > LONGEST_SIDE:
        raise ValueError(f"cap_side = {cap_side} um is over the {um(LONGEST_SIDE)} um that the kit's MIM takes")
    cell = Cell(name or f"bootstrap_l{load_um:g}_c{cap_side:g}".replace(".", "p"), PORTS)
    cell.use("INPUT", "SIGNAL", "SAMP")
    cell.use("INPUT", "ANALOG", "VIN")
    cell.use("OUTPUT", "ANALOG", "SAMPX")
    sides = {name: cap_side if value is None else value for name, (_, _, value) in CAPACITORS.items()}
    shapes = {name: unit_shapes(value, value, um(STACK)) for name, value in sides.items()}

    drawing = Driver(cell)
    drawing.draw_logic()
    drawing.route_logic()

    # the main plate's left edge on the ring's outer edge, its middle level with the logic's
    low = min(part.bbox()[1] for part in drawing.logic)
    high = max(part.bbox()[3] for part in drawing.logic)
    left = min(drawing.x_b - HALF, min(part.bbox()[0] for part in drawing.logic))
    main = Capacitor(shapes["XC1"], left - CLEAR - RING, centre(low, high) - half_on_grid(shapes["XC1"].plate[3]))

    drawing.draw_sampler(main.plate[2])
    drawing.draw_switches()
    drawing.route_sampler()
    drawing.draw_vdd_ring()
    drawing.route_spare(main)
    drawing.draw_delay_capacitor(shapes["XC2"], main)
    drawing.draw_ground_ring(main)
    main.draw(cell)
    drawing.draw_upper_plate(main)
    drawing.draw_pins()
    for label, (top, bottom, _) in CAPACITORS.items():
        cell.devices.append(Device(label, (top, bottom), MODEL, (("W", sides[label]), ("L", sides[label]))))
    return cell
