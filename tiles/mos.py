"""nfet_01v8, pfet_01v8 and nfet_g5v0d10v5 tiles: one device, the transmission gate and the matched pair."""

from dataclasses import dataclass

from .cell import Cell, Device, moved, pin_of
from .kit import RuleError, cut_between, half_on_grid, pin_length, rule, to_nm, um
from .vias import column, cut_array

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5"}

# implant over the device, and over its body tap
IMPLANTS = {"nfet": ("nsdm", "psdm"), "pfet": ("psdm", "nsdm"), "nfet_g5v0d10v5": ("nsdm", "psdm")}

# thick-oxide kinds, drawn under hvi and hvntm
THICK = ("nfet_g5v0d10v5",)

# rule for the shortest gate of each kind
SHORTEST = {"nfet": "poly.1a", "pfet": "poly.1a", "nfet_g5v0d10v5": "poly.13"}

CONTACT = rule("licon.1")
MCON = rule("ct.1")
VIA = rule("via.1a")

# diffusion between two gates, and at the ends of a row
INNER = 2 * rule("licon.11") + CONTACT
OUTER = rule("licon.11") + CONTACT + rule("licon.5c")

# met1 over every source and drain, wide enough for a via to met2
STRIP = max(MCON + 2 * rule("m1.4"), VIA + 2 * rule("via.4a"))
# met1 square over one mcon, at least met1's area
PAD = MCON + 2 * rule("m1.5")
# poly under a row of poly contacts
BAR = CONTACT + 2 * rule("licon.8")
# a tap over one row of licon
TAP = CONTACT + 2 * rule("licon.5c")
# buses: met1 as wide as over one row of mcon, and met2 over one via
BUS = MCON + 2 * rule("m1.4")
BUS2 = VIA + 2 * rule("via.5a")
# met1 and met2 square round one via
LANDING = VIA + 2 * rule("via.5a")

# poly contacts on the gate bar keep Magic's distance to p+ diff, rounded up
BAR_GAP = rule("licon.9") - rule("licon.8") + 5


def centre(low, high):
    return low + half_on_grid(high - low)


def via(cell, x, y):
    """One via centred on (x, y) with a met1 and a met2 landing."""
    box = (x - LANDING // 2, y - LANDING // 2, x + LANDING // 2, y + LANDING // 2)
    cell.add("met1", *box)
    cell.add("met2", *box)
    cut_array(cell, cut_between("met1", "met2"), *box)


def finger_width(w, fingers):
    """Each finger's width in nm, from the device's total width in um."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number from 1, not {fingers!r}")
    total = to_nm("w", w)
    if total % fingers or (total // fingers) % 5:
        raise RuleError("x.1b", f"w = {w} um in {fingers} fingers puts each finger off the 5 nm grid")
    finger = total // fingers
    if finger < rule("difftap.2"):
        raise RuleError("difftap.2", f"a finger {um(finger)} um wide is under {um(rule('difftap.2'))} um")
    return finger


def finger_devices(prefix, nets, kind, finger, l, count):
    return [Device(f"{prefix}{number}", nets, MODELS[kind], (("W", um(finger)), ("L", l)))
            for number in range(1, count + 1)]


def check_kind(kind):
    if not isinstance(kind, str) or kind not in MODELS:
        raise ValueError(f"kind must be one of {', '.join(MODELS)}, not {kind!r}")
    return kind


def check_length(length, kind):
    """Refuses a gate length in nm under the shortest that kind allows."""
    name = SHORTEST[check_kind(kind)]
    if length < rule(name):
        raise RuleError(name, f"the {kind} gate length {um(length)} um is under {um(rule(name))} um")
    return length


def gate_length(l, kind="nfet"):
    return check_length(to_nm("l", l), kind)


@dataclass
class Row:
    """One diffusion of fingers: a net on each source or drain and on each gate, left to right."""

    kind: str
    x0: int
    y0: int
    finger: int
    length: int
    regions: tuple
    gates: tuple

    def __post_init__(self):
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError("a row has one more source or drain than gates")
        check_length(self.length, self.kind)

    @property
    def top(self):
        return self.y0 + self.finger

    def gate_left(self, index):
        return self.x0 + OUTER + index * (self.length + INNER)

    @property
    def x1(self):
        return self.gate_left(len(self.gates) - 1) + self.length + OUTER

    def contact_left(self, index):
        if index == 0:
            return self.x0 + rule("licon.5c")
        return self.gate_left(index - 1) + self.length + rule("licon.11")

    def strip(self, index):
        centre = self.contact_left(index) + CONTACT // 2
        return centre - STRIP // 2, centre + STRIP // 2

    def strips(self, net):
        return [self.strip(index) for index, name in enumerate(self.regions) if name == net]

    def draw(self, cell):
        """Diffusion, implant, gates over the diffusion and every source and drain up to met1.

        A thick-oxide row also gets hvi and hvntm round its diffusion.
        """
        implant = rule("nsd.5a")
        cell.add("diff", self.x0, self.y0, self.x1, self.top)
        cell.add(IMPLANTS[self.kind][0], self.x0 - implant, self.y0 - implant, self.x1 + implant, self.top + implant)
        if self.kind in THICK:
            for layer, grow in (("hvi", rule("difftap.22")), ("hvntm", rule("hvntm.3"))):
                cell.add(layer, self.x0 - grow, self.y0 - grow, self.x1 + grow, self.top + grow)

        endcap = rule("poly.8")
        for index in range(len(self.gates)):
            left = self.gate_left(index)
            cell.add("poly", left, self.y0 - endcap, left + self.length, self.top + endcap)

        enclosure = rule("licon.5c")
        licons = column(self.y0, self.top, CONTACT, rule("licon.2"), enclosure)
        mcons = column(self.y0, self.top, MCON, rule("ct.2"), enclosure)
        li_low = min(licons[0], mcons[0]) - rule("li.5")
        li_high = max(licons[-1] + CONTACT, mcons[-1] + MCON) + rule("li.5")
        for index in range(len(self.regions)):
            left = self.contact_left(index)
            for y in licons:
                cell.add("licon1", left, y, left + CONTACT, y + CONTACT)
            cell.add("li1", left, li_low, left + CONTACT, li_high)
            for y in mcons:
                cell.add("mcon", left, y, left + MCON, y + MCON)
            x0, x1 = self.strip(index)
            cell.add("met1", x0, self.y0, x1, self.top)

    def bar(self, cell, index_set, y0, side, net, span=None):
        """Poly bar joining the gates in index_set at y0, with contacts, li1 and a met1 pad at one side.

        The bar runs from the first gate to the last, or over span. Returns the pad's
        met1 rectangle.
        """
        lefts = [self.gate_left(index) for index in index_set]
        x0, x1 = span or (min(lefts), max(lefts) + self.length)
        need = CONTACT + 2 * rule("licon.8a")
        if x1 - x0 < need:
            x0 -= half_on_grid(need - (x1 - x0))
            x1 = x0 + need
        for left in lefts:
            if y0 > self.top:
                cell.add("poly", left, self.top, left + self.length, y0)
            else:
                cell.add("poly", left, y0 + BAR, left + self.length, self.y0)
        cell.add("poly", x0, y0, x1, y0 + BAR)

        contact_y = y0 + rule("licon.8")
        starts = column(x0, x1, CONTACT, rule("licon.2"), rule("licon.8a"))
        for x in starts:
            cell.add("licon1", x, contact_y, x + CONTACT, contact_y + CONTACT)
        grow = rule("licon.15")
        cell.add("npc", starts[0] - grow, contact_y - grow, starts[-1] + CONTACT + grow, contact_y + CONTACT + grow)

        # the li1 bar runs out past the outer met1 strips to the pad's mcon
        edge = rule("m1.5")
        if side == "left":
            pad_x1 = self.strip(0)[0] - rule("m1.2")
            pad_x0 = pad_x1 - PAD
        else:
            pad_x0 = self.strip(len(self.regions) - 1)[1] + rule("m1.2")
            pad_x1 = pad_x0 + PAD
        li_x0 = min(starts[0] - rule("li.5"), pad_x0 + edge)
        li_x1 = max(starts[-1] + CONTACT + rule("li.5"), pad_x1 - edge)
        cell.add("li1", li_x0, contact_y, li_x1, contact_y + CONTACT)
        cell.add("mcon", pad_x0 + edge, contact_y, pad_x0 + edge + MCON, contact_y + MCON)
        pad = (pad_x0, contact_y - edge, pad_x1, contact_y + CONTACT + edge)
        cell.add("met1", *pad)
        cell.add_pin(net, "met1", *pad)
        return pad


def tap(cell, kind, start, end, edge, net, along="x"):
    """A body tap strip from start to end along x or y, its side at edge.

    p+ in the substrate for an nfet, n+ in its n-well for a pfet. Returns its li1 and
    met1 rectangles.
    """
    def put(layer, u0, v0, u1, v1):
        rect = (u0, v0, u1, v1) if along == "x" else (v0, u0, v1, u1)
        cell.add(layer, *rect)
        return rect

    implant = rule("nsd.5a")
    put("tap", start, edge, end, edge + TAP)
    put(IMPLANTS[kind][1], start - implant, edge - implant, end + implant, edge + TAP + implant)
    across = edge + rule("licon.5c")
    licons = column(start, end, CONTACT, rule("licon.2"), rule("licon.7"))
    for u in licons:
        put("licon1", u, across, u + CONTACT, across + CONTACT)
    li = put("li1", licons[0] - rule("li.5"), across, licons[-1] + CONTACT + rule("li.5"), across + CONTACT)
    for u in column(licons[0], licons[-1] + CONTACT, MCON, rule("ct.2"), 0):
        put("mcon", u, across, u + MCON, across + MCON)
    metal = put("met1", start + rule("m1.5"), across - rule("m1.4"), end - rule("m1.5"),
                across + CONTACT + rule("m1.4"))
    cell.add_pin(net, "met1", *metal)
    return li, metal


def bus(cell, strips, y0, y1, net, reach):
    """A met1 bus across the strips, each strip drawn from the diffusion to the bus.

    A bus over one strip is too small for a pin on its own, so its pin runs on along
    the strip towards the diffusion until it holds met1's area.
    """
    for x0, x1 in strips:
        cell.add("met1", x0, min(y0, reach[0]), x1, max(y1, reach[1]))
    rect = (min(x0 for x0, _ in strips), y0, max(x1 for _, x1 in strips), y1)
    cell.add("met1", *rect)
    length = pin_length("met1", rect[2] - rect[0], y1 - y0)
    if length == y1 - y0:
        cell.add_pin(net, "met1", *rect)
    elif len(strips) == 1 and reach[0] < y0:
        cell.add_pin(net, "met1", rect[0], y1 - length, rect[2], y1)
    elif len(strips) == 1:
        cell.add_pin(net, "met1", rect[0], y0, rect[2], y0 + length)
    else:
        raise RuleError("m1.6", f"the {net} bus over {len(strips)} strips holds too little met1 for a pin")
    return rect


def drain_bus(pin):
    """The met1 bus under a drain's pin, which may run on down the strip below it."""
    x0, _, x1, y1 = pin
    return x0, y1 - BUS, x1, y1


def nwell(cell, x0, y0, x1, y1):
    enclosure = max(rule("difftap.8"), rule("difftap.10"))
    cell.add("nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)


# from the bottom of a device's tap: tap, source bus, diffusion, gate bar, drain bus
SOURCE_BUS_Y = TAP - rule("licon.5c") + rule("m1.4") + rule("m1.2")
DIFF_Y = SOURCE_BUS_Y + BUS + rule("m1.2")


def device_row(kind, x0, finger, length, fingers, source, drain):
    regions = tuple(source if index % 2 == 0 else drain for index in range(fingers + 1))
    return Row(kind, x0, DIFF_Y, finger, length, regions, ("G",) * fingers)


def clear_of_tap(row, tap_top):
    """Refuses a thick-oxide row whose hvi or hvntm comes too near the p+ tap below it.

    The tap stays outside hvi, so it is an LV tap and keeps difftap.23 from the hvi
    and hvntm.6a from the hvntm.
    """
    for layer, grow, space in (("hvi", "difftap.22", "difftap.23"), ("hvntm", "hvntm.3", "hvntm.6a")):
        gap = row.y0 - rule(grow) - tap_top
        if gap < rule(space):
            raise RuleError(space, f"the {layer} of the {row.kind} row lies {um(gap)} um from its tap, "
                            f"under {um(rule(space))} um")


def draw_devices(cell, rows, gate_nets, gate_sides, body_nets, source, drain):
    """Rows side by side with their taps, joined by the source bus below and the drain bus above."""
    for row in rows:
        if row.kind in THICK:
            clear_of_tap(row, TAP)
    pads = []
    for row, gate, side in zip(rows, gate_nets, gate_sides):
        row.draw(cell)
        pads.append(row.bar(cell, range(len(row.gates)), row.top + BAR_GAP, side, gate))

    drain_y = max(pad[3] for pad in pads) + rule("m1.2")
    source_strips = [strip for row in rows for strip in row.strips(source)]
    drain_strips = [strip for row in rows for strip in row.strips(drain)]
    bus(cell, source_strips, SOURCE_BUS_Y, SOURCE_BUS_Y + BUS, source, (SOURCE_BUS_Y, DIFF_Y))
    bus(cell, drain_strips, drain_y, drain_y + BUS, drain, (rows[0].y0, drain_y + BUS))

    for row, pad, body in zip(rows, pads, body_nets):
        x0, x1 = min(row.x0, pad[0]), max(row.x1, pad[2])
        tap(cell, row.kind, x0, x1, 0, body)
        if row.kind == "pfet":
            nwell(cell, x0, 0, x1, row.top)


def mos(kind, w, l, fingers=1, name=None):
    """One nfet_01v8, pfet_01v8 or nfet_g5v0d10v5 of total width w in fingers, with its body tap below.

    Ports D G S B. Sources and drains alternate from the left, starting with a source.
    """
    kind = check_kind(kind)
    finger, length = finger_width(w, fingers), gate_length(l, kind)
    cell = Cell(name or f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"), ("D", "G", "S", "B"))
    cell.use("INOUT", "ANALOG", "D", "S", "B")
    cell.use("INPUT", "ANALOG", "G")
    row = device_row(kind, 0, finger, length, fingers, "S", "D")
    draw_devices(cell, [row], ["G"], ["left"], ["B"], "S", "D")
    cell.devices += finger_devices("XM", ("D", "G", "S", "B"), kind, finger, l, fingers)
    return cell


# the least space from the nfet's diffusion to the pfet's: the n-well keeps its
# distance from the n+ diff, and the implants of the two devices keep theirs
SIDE_GAP = max(rule("difftap.9") + rule("difftap.8"), rule("nsd.1") + 2 * rule("nsd.5a"))


def side_gap(gap):
    """The space from the nfet's diffusion to the pfet's in nm, the least one by default."""
    if gap is None:
        return SIDE_GAP
    space = to_nm("gap", gap)
    if space < SIDE_GAP:
        raise RuleError("difftap.9", f"a gap of {gap} um puts the n-well nearer the n+ diff than "
                        f"{um(rule('difftap.9'))} um")
    return space


def tgate(wn, wp, l, fingers=1, gap=None, name=None):
    """An nfet and a pfet from A to B, gates EN and ENB, bodies on VSS and VDD.

    The nfet sits on the left with its gate pad on the left edge, the pfet on the
    right in its own n-well with its gate pad on the right edge, gap um from the
    nfet's diffusion (the least by default). Only the met1 buses of A and B cross
    the space between them.
    """
    length = gate_length(l)
    n_finger, p_finger = finger_width(wn, fingers), finger_width(wp, fingers)
    ports = ("A", "B", "EN", "ENB", "VDD", "VSS")
    cell = Cell(name or f"tgate_n{wn:g}_p{wp:g}_l{l:g}_f{fingers}".replace(".", "p"), ports)
    cell.use("INOUT", "ANALOG", "A", "B")
    cell.use("INPUT", "SIGNAL", "EN", "ENB")

    nfet = device_row("nfet", 0, n_finger, length, fingers, "A", "B")
    pfet = device_row("pfet", nfet.x1 + side_gap(gap), p_finger, length, fingers, "A", "B")
    draw_devices(cell, [nfet, pfet], ["EN", "ENB"], ["left", "right"], ["VSS", "VDD"], "A", "B")

    cell.devices += finger_devices("XMN", ("B", "EN", "A", "VSS"), "nfet", n_finger, l, fingers)
    cell.devices += finger_devices("XMP", ("B", "ENB", "A", "VDD"), "pfet", p_finger, l, fingers)
    return cell


# Order of the two-finger units, each a drain between two gates of one device with
# sources outside. ABBA puts both centroids on the row's centre; both orders give
# each drain the same number of diffusions and leave sources at the ends.
PATTERNS = {"ABBA": "ABBA", "interdigitated": "AB"}


def pair_row(pattern, fingers):
    """Region and gate nets of the pair's row, left to right, with a dummy at each end."""
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    repeat = 2 * PATTERNS[pattern].count("A")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < repeat or fingers % repeat:
        raise ValueError(f"the {pattern} pair needs fingers in multiples of {repeat}, not {fingers!r}")
    units = PATTERNS[pattern] * (fingers // repeat)
    order = "".join(device * 2 for device in units)

    regions = ["S" if index % 2 == 0 else "D" + order[index - 1] for index in range(len(order) + 1)]
    for index, device in enumerate(order):
        if sorted((regions[index], regions[index + 1])) != ["D" + device, "S"]:
            raise ValueError(f"finger {index} of {order} does not lie between S and D{device}")
    return ("S", *regions, "S"), ("B", *("G" + device for device in order), "B")


def bus2(cell, strips, y0, net, row, span):
    """A met2 bus over span, above or below the row, joined by one via to each strip."""
    via_y = y0 + rule("via.5a")
    for x0, x1 in strips:
        if y0 > row.top:
            cell.add("met1", x0, row.y0, x1, y0 + BUS2)
        else:
            cell.add("met1", x0, y0, x1, row.top)
        via_x = x0 + half_on_grid(x1 - x0 - VIA)
        cell.add("via", via_x, via_y, via_x + VIA, via_y + VIA)
    rect = (span[0], y0, span[1], y0 + BUS2)
    cell.add("met2", *rect)
    cell.add_pin(net, "met2", *rect)
    return rect


def dummy_tie(cell, row, index, y0, side, tap_li):
    """A dummy finger's poly run down to a contact at y0, and li1 out to the side tap."""
    left = row.gate_left(index)
    width = max(row.length, CONTACT + 2 * rule("licon.8a"))
    x0 = left + row.length - width if side == "left" else left
    cell.add("poly", left, y0, left + row.length, row.y0)
    cell.add("poly", x0, y0, x0 + width, y0 + BAR)
    contact_x = x0 + half_on_grid(width - CONTACT)
    contact_y = y0 + rule("licon.8")
    cell.add("licon1", contact_x, contact_y, contact_x + CONTACT, contact_y + CONTACT)
    grow = rule("licon.15")
    cell.add("npc", contact_x - grow, contact_y - grow, contact_x + CONTACT + grow, contact_y + CONTACT + grow)
    if side == "left":
        cell.add("li1", tap_li, contact_y, contact_x + CONTACT + rule("li.5"), contact_y + CONTACT)
    else:
        cell.add("li1", contact_x - rule("li.5"), contact_y, tap_li, contact_y + CONTACT)


def pair(w, l, fingers, pattern="ABBA", name=None):
    """Two matched nfets of total width w each, on one diffusion with a dummy finger at each end.

    Ports DA DB GA GB S B. The dummies' gates are on B and both their sides on S, so
    they carry no current. The two halves mirror each other top to bottom: GA, DA
    and one S bus above the row, GB, DB and the other S bus below it, with DA and
    DB on met2 the same distance from the diffusion, so each drain's strips cross
    the same sources. GA leaves on the left and GB on the right, and B on the p+
    taps at both sides, joined by met1 along the bottom.
    """
    length = gate_length(l)
    finger = finger_width(w, fingers)
    regions, gates = pair_row(pattern, fingers)
    label = {"ABBA": "abba", "interdigitated": "inter"}[pattern]
    cell = Cell(name or f"pair_{label}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"),
                ("DA", "DB", "GA", "GB", "S", "B"))
    cell.use("OUTPUT", "ANALOG", "DA", "DB")
    cell.use("INPUT", "ANALOG", "GA", "GB")
    cell.use("INOUT", "ANALOG", "S", "B")

    # from the bottom: tap tie and dummy contacts, source bus, drain bus B, the row
    # with gate bar B below it, gate bar A above, drain bus A, source bus
    tie_y = 0
    source_low = rule("m1.5") + BUS + rule("m1.2")
    drain_b = source_low + BUS + rule("m1.2")
    diff_y = drain_b + BUS2 + rule("m1.2")
    gate_b = diff_y - rule("poly.8") - rule("poly.2") - BAR
    if gate_b < tie_y + CONTACT + 2 * rule("licon.15") + rule("npc.2"):
        raise ValueError("the dummies' contacts come too close to gate bar B")
    row = Row("nfet", 0, diff_y, finger, length, regions, gates)
    row.draw(cell)
    gate_a = row.top + rule("poly.8") + rule("poly.2")
    drain_a = row.top + rule("m1.2")
    source_high = drain_a + BUS2 + rule("m1.2")

    # both gate bars run the length of the active fingers, as both drain buses do
    active = row.gate_left(1), row.gate_left(len(gates) - 2) + length
    pad_a = row.bar(cell, [index for index, net in enumerate(gates) if net == "GA"], gate_a, "left", "GA", active)
    pad_b = row.bar(cell, [index for index, net in enumerate(gates) if net == "GB"], gate_b, "right", "GB", active)
    # both drain buses run over every drain, so each sees the same sources below it
    drains = row.strips("DA") + row.strips("DB")
    span = min(x0 for x0, _ in drains), max(x1 for _, x1 in drains)
    bus2(cell, row.strips("DA"), drain_a, "DA", row, span)
    bus2(cell, row.strips("DB"), drain_b, "DB", row, span)
    bus(cell, row.strips("S"), source_low, source_low + BUS, "S", (source_low, row.top))
    bus(cell, row.strips("S"), source_high, source_high + BUS, "S", (row.y0, source_high + BUS))

    # the side taps' met1 clears the gate pads, which leaves their li1 clear of the gate bars
    top = source_high + BUS
    left_x = pad_a[0] - rule("m1.2") - (rule("licon.5c") + CONTACT + rule("m1.4"))
    right_x = pad_b[2] + rule("m1.2") - (rule("licon.5c") - rule("m1.4"))
    left_li, left_metal = tap(cell, "nfet", 0, top, left_x, "B", along="y")
    right_li, right_metal = tap(cell, "nfet", 0, top, right_x, "B", along="y")
    cell.add("met1", left_metal[0], left_metal[1], right_metal[2], left_metal[1] + BUS)

    dummy_tie(cell, row, 0, tie_y, "left", left_li[0])
    dummy_tie(cell, row, len(gates) - 1, tie_y, "right", right_li[2])

    cell.devices += finger_devices("XA", ("DA", "GA", "S", "B"), "nfet", finger, l, fingers)
    cell.devices += finger_devices("XB", ("DB", "GB", "S", "B"), "nfet", finger, l, fingers)
    cell.devices += finger_devices("XD", ("S", "B", "S", "B"), "nfet", finger, l, 2)
    return cell


def tie_source(cell, source_bus, tap_metal):
    """met1 from a body tap up to the source bus above it, over the bus's width."""
    cell.add("met1", source_bus[0], tap_metal[3], source_bus[2], source_bus[1])


def inverter(wn, wp, l, gap=None, name=None, source="VSS"):
    """An nfet and a pfet of one finger each, input A on the left and output Y on top.

    The rows stand side by side as in the transmission gate, gap um apart (the least
    by default), and each source is tied to its body tap. At the least gap one poly
    bar runs over both gates. Any wider, each gate has its own bar and the two are
    joined on met1, so that only met1 crosses the space between the rows.

    The nfet's source is on source, and tied to its tap only where that is VSS; any
    other source net becomes a port of its own.
    """
    length = gate_length(l)
    n_finger, p_finger = finger_width(wn, 1), finger_width(wp, 1)
    space = side_gap(gap)
    ports = ("A", "Y", "VDD", "VSS") + (() if source == "VSS" else (source,))
    cell = Cell(name or f"inv_n{wn:g}_p{wp:g}_l{l:g}".replace(".", "p"), ports)
    cell.use("INPUT", "SIGNAL", "A")
    cell.use("OUTPUT", "SIGNAL", "Y")

    nfet = device_row("nfet", 0, n_finger, length, 1, source, "Y")
    pfet = device_row("pfet", nfet.x1 + space, p_finger, length, 1, "VDD", "Y")
    nfet.draw(cell)
    pfet.draw(cell)

    bar_y = max(nfet.top, pfet.top) + BAR_GAP
    if space == SIDE_GAP:
        span = (nfet.gate_left(0), pfet.gate_left(0) + length)
        pad = nfet.bar(cell, [0], bar_y, "left", "A", span)
        cell.add("poly", pfet.gate_left(0), pfet.top, pfet.gate_left(0) + length, bar_y)
        p_pad = None
    else:
        pad = nfet.bar(cell, [0], bar_y, "left", "A")
        n_link = nfet.bar(cell, [0], bar_y, "right", "A")
        p_pad = pfet.bar(cell, [0], bar_y, "left", "A")
        cell.add("met1", n_link[0], n_link[1], p_pad[2], n_link[3])

    drain_y = pad[3] + rule("m1.2")
    bus(cell, nfet.strips("Y") + pfet.strips("Y"), drain_y, drain_y + BUS, "Y", (nfet.y0, drain_y + BUS))
    for row, net, body, x0 in ((nfet, source, "VSS", pad[0]), (pfet, "VDD", "VDD", p_pad[0] if p_pad else pfet.x0)):
        rail = bus(cell, row.strips(net), SOURCE_BUS_Y, SOURCE_BUS_Y + BUS, net, (SOURCE_BUS_Y, DIFF_Y))
        _, metal = tap(cell, row.kind, x0, row.x1, 0, body)
        if net == body:
            tie_source(cell, rail, metal)
    nwell(cell, p_pad[0] if p_pad else pfet.x0, 0, pfet.x1, pfet.top)

    cell.devices += finger_devices("XN", ("Y", "A", source, "VSS"), "nfet", n_finger, l, 1)
    cell.devices += finger_devices("XP", ("Y", "A", "VDD", "VDD"), "pfet", p_finger, l, 1)
    return cell


# the compensating capacitor's met1 plate reaches this far past its met2 plate
PLATE_MARGIN = 300
# a bus above a gate pad clears the via landing on it
OVER_LANDING = rule("m1.2") + half_on_grid(LANDING - PAD)


def compensation(plate, length, l, drive):
    """The inverter that makes RSTB from RST and a met1-met2 capacitor from RSTB to
    TOP, on one p-tap, the pfet in its own n-well.

    From the left: RST's pad, the inverter's pfet and nfet with their drains facing
    under one poly bar, the capacitor and a VSS strap up from the tap. The met2 plate
    on TOP is plate (width, height) in nm, and the met1 plate on RSTB reaches past it
    on every side, so that the met2 plate's edges count as well.
    """
    n_finger, p_finger = finger_width(drive[0], 1), finger_width(drive[1], 1)
    cell = Cell("compensation", ("TOP", "RST", "RSTB", "VDD", "VSS"))
    cell.use("INOUT", "ANALOG", "TOP")
    cell.use("INPUT", "SIGNAL", "RST")
    cell.use("OUTPUT", "SIGNAL", "RSTB")

    inv_p = Row("pfet", 0, DIFF_Y, p_finger, length, ("VDD", "RSTB"), ("RST",))
    inv_n = Row("nfet", inv_p.x1 + SIDE_GAP, DIFF_Y, n_finger, length, ("RSTB", "VSS"), ("RST",))
    inv_p.draw(cell)
    inv_n.draw(cell)
    inv_bar_y = max(inv_n.top, inv_p.top) + BAR_GAP
    inv_pad = inv_p.bar(cell, [0], inv_bar_y, "left", "RST", (inv_p.gate_left(0), inv_n.gate_left(0) + length))
    cell.add("poly", inv_n.gate_left(0), inv_n.top, inv_n.gate_left(0) + length, inv_bar_y)

    _, n_metal = tap(cell, "pfet", inv_pad[0], inv_p.x1, 0, "VDD")
    source = bus(cell, inv_p.strips("VDD"), SOURCE_BUS_Y, SOURCE_BUS_Y + BUS, "VDD", (SOURCE_BUS_Y, DIFF_Y))
    tie_source(cell, source, n_metal)
    nwell(cell, inv_pad[0], 0, inv_p.x1, inv_p.top)

    # the capacitor right of the nfet, above the met1 of the tap drawn below
    width, height = plate
    tap_top = rule("licon.5c") + CONTACT + rule("m1.4")
    x0, y0 = inv_n.strips("VSS")[0][1] + rule("m1.3b"), tap_top + rule("m1.3b")
    lower = (x0, y0, x0 + width + 2 * PLATE_MARGIN, y0 + height + 2 * PLATE_MARGIN)
    upper = (lower[0] + PLATE_MARGIN, lower[1] + PLATE_MARGIN, lower[2] - PLATE_MARGIN, lower[3] - PLATE_MARGIN)
    cell.add("met1", *lower)
    cell.add("met2", *upper)
    cell.add_pin("TOP", "met2", *upper)

    # RSTB from the inverter's drains over the nfet into the lower plate
    inv_drain_y = inv_pad[3] + OVER_LANDING
    for strip_x0, strip_x1 in inv_p.strips("RSTB") + inv_n.strips("RSTB"):
        cell.add("met1", strip_x0, DIFF_Y, strip_x1, inv_drain_y + BUS)
    cell.add("met1", inv_p.strips("RSTB")[0][0], inv_drain_y, lower[0], inv_drain_y + BUS)

    # one tap from the nfet on under the capacitor to a strap that the reset joins to its own tap
    top = max(lower[3], inv_drain_y + BUS)
    strap_x = lower[2] + rule("m1.3b")
    _, p_metal = tap(cell, "nfet", inv_n.x0, strap_x + PAD, 0, "VSS")
    source = bus(cell, inv_n.strips("VSS"), SOURCE_BUS_Y, SOURCE_BUS_Y + BUS, "VSS", (SOURCE_BUS_Y, DIFF_Y))
    tie_source(cell, source, p_metal)
    strap = (strap_x, p_metal[1], strap_x + PAD, top)
    cell.add("met1", *strap)
    cell.add_pin("VSS", "met1", *strap)

    cell.devices += finger_devices("XIN", ("RSTB", "RST", "VSS", "VSS"), "nfet", n_finger, l, 1)
    cell.devices += finger_devices("XIP", ("RSTB", "RST", "VDD", "VDD"), "pfet", p_finger, l, 1)
    return cell


def reset(w_top, w_mid, l, gap=1.0, drive=(0.5, 1.0), plate=(3.0, 4.0), name=None):
    """nfets from TOP and from MID to VCM, gates on RST, in fingers of w_mid/2, and
    below them a capacitor that takes back the charge TOP's nfets leave on TOP as they
    open.

    TOP's row carries VCM, TOP, VCM, ..., TOP, VCM, and MID's row, gap um to its
    right, VCM, MID, VCM. MID thus has one drain, the least junction capacitance that
    a transistor on it can bring, and the gap keeps TOP's drains off it. The rows
    share the gate bar, the VCM bus and the tap.

    The capacitor is a met2 plate of plate (width, height) um on TOP over a met1 plate
    on RSTB, which an inverter of drive (nfet, pfet) um makes from RST. Both stand
    under TOP's row with a tap of their own and join the rows on met2.
    """
    length = gate_length(l)
    finger = finger_width(w_mid, 2)
    space = to_nm("gap", gap)
    if space < rule("difftap.3"):
        raise RuleError("difftap.3", f"a gap of {gap} um between the rows is under {um(rule('difftap.3'))} um")
    top_fingers = to_nm("w_top", w_top) / finger
    if top_fingers != int(top_fingers) or top_fingers < 2 or top_fingers % 2:
        raise ValueError(f"w_top = {w_top} um is no even number of fingers of {um(finger)} um")
    pairs = int(top_fingers) // 2
    cell = Cell(name or f"reset_t{w_top:g}_m{w_mid:g}_l{l:g}".replace(".", "p"),
                ("TOP", "MID", "VCM", "RST", "VDD", "VSS"))
    cell.use("INOUT", "ANALOG", "TOP", "MID")
    cell.use("INPUT", "ANALOG", "VCM")
    cell.use("INPUT", "SIGNAL", "RST")

    top_row = Row("nfet", 0, DIFF_Y, finger, length, ("VCM",) + ("TOP", "VCM") * pairs, ("RST",) * (2 * pairs))
    mid_row = Row("nfet", top_row.x1 + space, DIFF_Y, finger, length, ("VCM", "MID", "VCM"), ("RST",) * 2)
    top_row.draw(cell)
    mid_row.draw(cell)
    bar_y = top_row.top + BAR_GAP
    span = (top_row.gate_left(0), mid_row.gate_left(1) + length)
    pad = top_row.bar(cell, range(len(top_row.gates)), bar_y, "left", "RST", span)
    for index in range(len(mid_row.gates)):
        cell.add("poly", mid_row.gate_left(index), mid_row.top, mid_row.gate_left(index) + length, bar_y)

    bus(cell, top_row.strips("VCM") + mid_row.strips("VCM"), SOURCE_BUS_Y, SOURCE_BUS_Y + BUS, "VCM",
        (SOURCE_BUS_Y, DIFF_Y))
    drain_y = pad[3] + OVER_LANDING
    top_bus = bus(cell, top_row.strips("TOP"), drain_y, drain_y + BUS, "TOP", (DIFF_Y, drain_y + BUS))
    bus(cell, mid_row.strips("MID"), drain_y, drain_y + BUS, "MID", (DIFF_Y, drain_y + BUS))
    tap(cell, "nfet", pad[0], mid_row.x1, 0, "VSS")

    # the capacitor and its inverter below the rows, left edges level
    main_tap = pin_of(cell, "VSS")
    lower = compensation(tuple(to_nm("plate", side) for side in plate), length, l, drive)
    half = LANDING // 2
    dx = min(shape[1] for shape in cell.shapes) - min(shape[1] for shape in lower.shapes)
    dy = min(shape[2] for shape in cell.shapes) - rule("m1.2") - lower.bbox()[3]

    # the met2 plate rises to TOP's bus at the first drain above it, so a short row
    # moves the capacitor left until its plate starts under the last drain
    plate_x0, _, plate_x1, _ = pin_of(lower, "TOP")
    drains = [centre(*strip) for strip in top_row.strips("TOP")]
    if not any(plate_x0 + dx + half <= x <= plate_x1 + dx - half for x in drains):
        dx = drains[-1] - half - plate_x0
    cell.merge(lower, dx, dy, {port: port for port in lower.ports}, "")
    for pin in lower.pins:
        if pin.net in ("VDD", "VSS"):
            cell.add_pin(pin.net, pin.layer, *moved(pin.rect, dx, dy))

    lower_top = moved(pin_of(lower, "TOP"), dx, dy)
    top_x = next(x for x in drains if lower_top[0] + half <= x <= lower_top[2] - half)
    upper_y = centre(top_bus[1], top_bus[3])
    via(cell, top_x, upper_y)
    cell.add("met2", top_x - half, lower_top[3] - LANDING, top_x + half, upper_y)

    # The inverter's input rises to RST's pad on met2 over the rows' first source, so
    # that the room left of the pad stays free for VCM's route out.
    inv_pad = moved(pin_of(lower, "RST"), dx, dy)
    inv_x, inv_y = centre(inv_pad[0], inv_pad[2]), centre(inv_pad[1], inv_pad[3])
    rst_x, rst_y = centre(pad[0], pad[2]), centre(pad[1], pad[3])
    link_x = centre(*top_row.strip(0))
    via(cell, inv_x, inv_y)
    via(cell, rst_x, rst_y)
    cell.add("met2", inv_x - half, inv_y - half, link_x + half, inv_y + half)
    cell.add("met2", link_x - half, inv_y - half, link_x + half, rst_y + half)
    cell.add("met2", rst_x - half, rst_y - half, link_x + half, rst_y + half)

    # the strap from the capacitor's tap up to the rows', and along to it
    strap = max((moved(pin.rect, dx, dy) for pin in lower.pins if pin.net == "VSS"),
                key=lambda rect: rect[3] - rect[1])
    cell.add("met1", strap[0], strap[1], strap[2], main_tap[3])
    cell.add("met1", min(strap[0], main_tap[2] - PAD), main_tap[1], max(strap[2], main_tap[0] + PAD), main_tap[3])

    cell.devices += finger_devices("XT", ("TOP", "RST", "VCM", "VSS"), "nfet", finger, l, 2 * pairs)
    cell.devices += finger_devices("XM", ("MID", "RST", "VCM", "VSS"), "nfet", finger, l, 2)
    return cell
