"""The switch slice of one CDAC bit."""

from dataclasses import dataclass

from .cell import Cell
from .kit import rule, um
from .mos import BUS, LANDING, centre, drain_bus, inverter, mos, tgate, tie_source, via
from .ring import CLEAR, guard_ring

TRACK = LANDING + rule("m2.2")

# The nfets stand in a p-tap ring and the pfets in an n-well ring, 0.29 um wide.
# Between the two rings the p+ tap keeps 0.13 um from the n-well, which reaches
# 0.18 um past its own tap, and only met1 buses cross.
RING = 290
TAP_TO_WELL = 130
RINGS_APART = 2 * (CLEAR + RING) + TAP_TO_WELL + rule("difftap.10")
# a gap wide enough to tell the halves of a part apart while measuring them
PROBE_GAP = 5000

ROLES = ("vref_n", "vref_p", "vss_n", "vin_n", "vin_p")

# each part's ports: gate pad on the left, gate pad on the right, output bus, body taps
LEFT = {"inverter": "A", "mos": "G", "tgate": "EN"}
RIGHT = {"tgate": "ENB"}
OUTPUT = {"inverter": "Y", "mos": "D", "tgate": "B"}
TAPS = {"inverter": ("VSS", "VDD"), "mos": ("B", None), "tgate": ("VSS", "VDD")}


@dataclass
class Part:
    kind: str
    cell: Cell
    nets: dict
    y: int = 0

    def rect(self, port):
        """The port's lowest pin, where the part is placed."""
        x0, y0, x1, y1 = min((pin.rect for pin in self.cell.pins if pin.net == port), key=lambda rect: rect[1])
        return x0, y0 + self.y, x1, y1 + self.y


def column(cell, x, y0, y1):
    half = LANDING // 2
    cell.add("met2", x - half, y0, x + half, y1)


def halves(cell, gap):
    """The right edge of a part's nfet half and how far its pfet half reaches left of the
    pfet's diffusion, for a part drawn with the halves gap nm apart."""
    diffusions = sorted(shape[1:] for shape in cell.shapes if shape[0] == "diff")
    middle = diffusions[0][2] + gap // 2
    left = [shape for shape in cell.shapes if shape[3] <= middle]
    right = [shape for shape in cell.shapes if shape[1] >= middle]
    return max(shape[3] for shape in left), diffusions[-1][0] - min(shape[1] for shape in right)


def split_part(build):
    """The right edge of a part's nfet half, how far its pfet half reaches left of the
    pfet's diffusion, and a maker that draws the part with that half's left edge at a
    given x. build(gap) draws the part with its halves gap um apart."""
    probe = build(um(PROBE_GAP))
    n_edge, reach = halves(probe, PROBE_GAP)
    return n_edge, reach, lambda p_edge: build(um(p_edge + reach - n_diffusion_end(probe)))


def n_diffusion_end(cell):
    return min(shape[1:] for shape in cell.shapes if shape[0] == "diff")[2]


def switch_slice(units, sample, fingers, l=0.15, drive=(0.5, 1.0), name=None):
    """VREF gate, VSS nfet and, if sample, VIN gate of one bit, each with one finger per unit.

    fingers gives each switch's finger width in um (vref_n, vref_p, vss_n, vin_n,
    vin_p), and drive the nfet and pfet widths of the inverters that drive the
    pfet gates. The parts stand one above the other with their nfets on the left,
    inside a p-tap ring on VSS, and their pfets on the right, inside an n-well ring
    on VDD. The gate inputs rise in met2 columns left of the parts and the inverted
    drives in columns right of them, and PLATE leaves the top on met2.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a whole number from 1, not {units!r}")
    missing = [role for role in ROLES if role not in fingers and (sample or not role.startswith("vin"))]
    if missing:
        raise ValueError(f"no finger width for {', '.join(missing)}")
    ports = ("PLATE", "DP", "DN", "SAMP", "VREF", "VIN", "VDD", "VSS") if sample else \
        ("PLATE", "DP", "DN", "VREF", "VDD", "VSS")
    cell = Cell(name or f"switch_slice_{units}u{'_sample' if sample else ''}", ports)
    cell.use("OUTPUT", "ANALOG", "PLATE")
    cell.use("INPUT", "ANALOG", *(port for port in ("VREF", "VIN") if port in ports))
    cell.use("INPUT", "SIGNAL", *(port for port in ("DP", "DN", "SAMP") if port in ports))

    supplies = {"VDD": "VDD", "VSS": "VSS"}
    wanted = []
    if sample:
        wanted.append(("inverter", lambda gap: inverter(*drive, l, gap), {"A": "SAMP", "Y": "SAMPB", **supplies}))
    wanted.append(("inverter", lambda gap: inverter(*drive, l, gap), {"A": "DP", "Y": "DPB", **supplies}))
    wanted.append(("mos", None, {"D": "PLATE", "G": "DN", "S": "VSS", "B": "VSS"}))
    if sample:
        wanted.append(("tgate", lambda gap: tgate(units * fingers["vin_n"], units * fingers["vin_p"], l, units, gap),
                       {"A": "VIN", "B": "PLATE", "EN": "SAMP", "ENB": "SAMPB", **supplies}))
    wanted.append(("tgate", lambda gap: tgate(units * fingers["vref_n"], units * fingers["vref_p"], l, units, gap),
                   {"A": "VREF", "B": "PLATE", "EN": "DP", "ENB": "DPB", **supplies}))

    # every pfet half starts where the n-well ring leaves room, right of the widest nfet half
    vss_nfet = mos("nfet", units * fingers["vss_n"], l, units)
    splits = [split_part(build) for _, build, _ in wanted if build]
    n_edge = max([vss_nfet.bbox()[2]] + [edge for edge, _, _ in splits])
    p_edge = n_edge + RINGS_APART
    drawn = iter(make(p_edge) for _, _, make in splits)
    parts = [Part(kind, vss_nfet if kind == "mos" else next(drawn), nets) for kind, _, nets in wanted]

    # Each part clears the boxes below it and keeps m1.2 from the landings that
    # stand above a drain bus. The n-well ring's well joins the pfets' wells.
    for index, part in enumerate(parts):
        if index:
            part.y = max(cell.bbox()[3] - part.cell.bbox()[1],
                         cell.bbox("met1")[3] + LANDING - BUS + rule("m1.2") - part.cell.bbox("met1")[1])
        cell.merge(part.cell, 0, part.y, part.nets, f"X{index}")
    metal = cell.bbox("met1")

    # the VSS nfet's source on its tap
    for part in parts:
        if part.kind == "mos":
            tie_source(cell, part.rect("S"), part.rect("B"))

    # gate inputs: one column per net left of the pads, nearest first
    pad_x1 = max(part.rect(LEFT[part.kind])[2] for part in parts)
    left_nets = ["DP", "SAMP", "DN"] if sample else ["DP", "DN"]
    left = {net: pad_x1 - LANDING // 2 - index * TRACK for index, net in enumerate(left_nets)}
    # inverted drives: one column per net right of every part
    right_nets = ["DPB", "SAMPB"] if sample else ["DPB"]
    right = {net: metal[2] + rule("m1.2") + LANDING // 2 + index * TRACK for index, net in enumerate(right_nets)}

    reach = {}
    for part in parts:
        port = LEFT[part.kind]
        pad = part.rect(port)
        net, y = part.nets[port], centre(pad[1], pad[3])
        cell.add("met1", left[net] - LANDING // 2, y - LANDING // 2, pad[2], y + LANDING // 2)
        via(cell, left[net], y)
        reach.setdefault(net, []).append(y)

        if part.kind in RIGHT:
            pad = part.rect(RIGHT[part.kind])
            net, y = part.nets[RIGHT[part.kind]], centre(pad[1], pad[3])
            cell.add("met1", pad[0], y - LANDING // 2, right[net] + LANDING // 2, y + LANDING // 2)
        elif part.kind == "inverter":
            output = part.rect("Y")
            net, y = part.nets["Y"], output[1] + LANDING // 2
            cell.add("met1", output[0], output[1], right[net] + LANDING // 2, output[1] + LANDING)
        else:
            continue
        via(cell, right[net], y)
        reach.setdefault(net, []).append(y)

    # the rings: the nfets' up to the widest nfet half, the pfets' from its edge
    _, bottom, _, top = cell.bbox()
    x0 = min(left.values()) - LANDING // 2
    x1 = max(right.values()) + LANDING // 2
    p_ring = guard_ring("ptap", tuple(um(v) for v in (x0, bottom, n_edge, top)), um(RING), bare=("right",))
    n_ring = guard_ring("nwell", tuple(um(v) for v in (p_edge, bottom, x1, top)), um(RING), bare=("left",))
    cell.merge(p_ring, 0, 0, {"VSS": "VSS"}, "")
    cell.merge(n_ring, 0, 0, {"VDD": "VDD"}, "")
    vss_band = min((pin.rect for pin in p_ring.pins), key=lambda rect: rect[2])
    vdd_band = max((pin.rect for pin in n_ring.pins), key=lambda rect: rect[0])
    _, bottom, _, top = cell.bbox()

    # the plate: one met2 trunk over a drain strip of every switch, out of the top
    outputs = [drain_bus(part.rect(OUTPUT[part.kind])) for part in parts if part.nets[OUTPUT[part.kind]] == "PLATE"]
    plate_x = centre(max(rect[0] for rect in outputs), min(rect[2] for rect in outputs))
    for rect in outputs:
        via(cell, plate_x, rect[1] + LANDING // 2)
    column(cell, plate_x, min(rect[1] for rect in outputs), top)
    cell.add_pin("PLATE", "met2", plate_x - LANDING // 2, top - LANDING, plate_x + LANDING // 2, top)

    for net, x in left.items():
        column(cell, x, bottom, max(reach[net]) + LANDING // 2)
        cell.add_pin(net, "met2", x - LANDING // 2, bottom, x + LANDING // 2, bottom + LANDING)
    for net, x in right.items():
        column(cell, x, min(reach[net]) - LANDING // 2, max(reach[net]) + LANDING // 2)

    # supplies on the rings' outer sides, each joined to its taps at tap height
    cell.add_pin("VSS", "met1", *vss_band)
    cell.add_pin("VDD", "met1", *vdd_band)
    for part in parts:
        ground, supply = TAPS[part.kind]
        tap = part.rect(ground)
        cell.add("met1", vss_band[0], tap[1], tap[2], tap[3])
        if supply:
            tap = part.rect(supply)
            cell.add("met1", tap[0], tap[1], vdd_band[2], tap[3])

    # VREF and VIN stay on their gates' source buses
    for part in parts:
        if part.kind == "tgate":
            cell.add_pin(part.nets["A"], "met1", *part.rect("A"))
    return cell
