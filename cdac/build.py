"""Draw every signed-off cell of one unit variant into build/UNIT/gds, and its LEF into build/UNIT/lef."""

import argparse
from pathlib import Path

from tiles import (Cell, RouteError, bootstrap, guard_ring, mim_unit, mos, pair, reset, strap, switch_slice, tgate,
                   via_stack)
from tiles.array import CHANNEL, Group, Node, cc_array
from tiles.cell import moved, pin_of
from tiles.kit import half_on_grid, rule, um
from tiles.lef import lef_text
from tiles.mos import drain_bus
from tiles.ring import CLEAR
from tiles.switch import LANDING, centre, via

from . import plan
from .schematics import BLOCK_PORTS


def array(unit):
    side = plan.unit_size(unit)
    groups = {key: Group(top, bottom, key in plan.CLEAR_BELOW) for key, (top, bottom) in plan.ARRAY_GROUPS.items()}
    nodes = {name: Node(**values) for name, values in plan.NODES.items()}
    return cc_array(f"cc_array_{unit}", side, side, plan.PITCH[unit], plan.CORE, groups, nodes,
                    dummy=plan.DUMMY, shield=plan.SHIELD, ring=plan.RING, pad=plan.PAD,
                    shield_tracks=plan.SHIELD_TRACKS)


def bank_slice(bit, unit):
    fingers = plan.SWITCH_FINGERS[unit]
    return switch_slice(plan.bit_units(bit), bit in plan.SAMPLED_BITS, fingers, plan.SWITCH_L, plan.INVERTER,
                        name=plan.slice_name(bit, unit))


def reset_tile(unit):
    return reset(*plan.RESET[unit], plan.SWITCH_L, plan.RESET_GAP, plan.INVERTER, plan.RESET_PLATE,
                 name=plan.reset_name(unit))


def cells(unit):
    side = plan.unit_size(unit)
    drawn = [mim_unit(side, side, pad=plan.PAD, name=f"mim_unit_{unit}"), array(unit)]
    drawn += [via_stack(*values, name=name) for name, values in plan.VIA_STACKS.items()]
    drawn += [strap(*values, name=name) for name, values in plan.STRAPS.items()]
    drawn += [mos(*values, name=name) for name, values in plan.MOS.items()]
    drawn += [tgate(*values, name=name) for name, values in plan.TGATES.items()]
    drawn += [pair(*values, name=name) for name, values in plan.PAIRS.items()]
    drawn += [guard_ring(*values, name=name) for name, values in plan.RINGS.items()]
    drawn += [bank_slice(bit, unit) for bit in plan.SLICE_CELLS]
    drawn.append(reset_tile(unit))
    drawn.append(bootstrap(plan.BOOT_LOAD[unit], plan.BOOT_CAP, name=plan.boot_name(unit)))
    return drawn


GENERATOR = "cdac/build.py with tiles/lef.py"


# Block assembly: the tiles are copied in unchanged and the code below adds routing.

# met1 to met3 stacks and the bottom-plate tracks on met3
STACK = 500
TRACK = 500
TRACK_PITCH = 800
# met4 of TOP and MID outside the array, and the grounded line between them
ROUTE = 300
SLICE_GAP = 300
# tap width of the reset's ring and the block's, two rows of contacts
RING_WIDTH = 650
RING_MARGIN = CLEAR + RING_WIDTH
# between routes and the rings or tiles they pass
SPACE = 400
# the plate's met2 column under its track, as wide as the slice's pin
COLUMN = LANDING
PIN = 500
SQUARE2 = rule("via2.1a") + 2 * rule("via2.5")


def centred(x, y, width, height):
    x0, y0 = x - half_on_grid(width), y - half_on_grid(height)
    return x0, y0, x0 + width, y0 + height


def union(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def cut(cell, layer, x, y):
    """One cut of layer centred on (x, y)."""
    size = rule({"via": "via.1a", "via2": "via2.1a"}[layer])
    cell.add(layer, *centred(x, y, size, size))


def rising_strips(cell, bus):
    """met1 strips that rise from a source bus into its diffusion, left to right."""
    x0, y0, x1, y1 = bus
    return sorted(shape[1:] for shape in cell.shapes
                  if shape[0] == "met1" and shape[2] == y0 and shape[4] > y1
                  and x0 <= shape[1] and shape[3] <= x1 and shape[3] - shape[1] < COLUMN)


def clear_of(cell, layer, rect, space):
    x0, y0, x1, y1 = rect
    return not any(shape[0] == layer and shape[1] < x1 + space and x0 - space < shape[3]
                   and shape[2] < y1 + space and y0 - space < shape[4] for shape in cell.shapes)


def track_order(pins, plates):
    """Bits from the lowest bottom-plate track to the highest.

    pins and plates give each bit's x at the array and at its slice. A bit's
    landing at its pin holds met2, so another bit's met2 column down to its slice
    must not pass it: where the two come within reach, the column's track goes below.
    """
    reach = STACK // 2 + COLUMN // 2 + rule("m2.2")
    below = {bit: set() for bit in pins}
    for bit in pins:
        for other in pins:
            if other == bit:
                continue
            if abs(pins[bit] - pins[other]) < reach:
                raise RouteError(f"the pins of B{bit} and B{other} stand {um(abs(pins[bit] - pins[other]))} um "
                                 f"apart, under the {um(reach)} um that two landings need")
            if abs(pins[bit] - plates[other]) < reach:
                below[bit].add(other)
    order = []
    while len(order) < len(pins):
        ready = [bit for bit in sorted(pins) if bit not in order and below[bit] <= set(order)]
        if not ready:
            raise RouteError("no order of the bottom-plate tracks keeps every landing clear")
        order.append(ready[0])
    return order


def stacks_needed(pin, plate):
    """1 where the plate's column can join the pin's stack on met2, 2 where it needs a
    met3 track and its own stack, because a second stack would stand within via2.2."""
    return 1 if abs(pin - plate) < STACK + rule("via2.2") else 2


class Block:
    """cdac8 of one unit variant: the array, the reset below its MID exit in a p-tap ring,
    the bottom-plate tracks and the switch bank, all in the block's p-tap ring."""

    def __init__(self, unit):
        self.unit = unit
        self.cell = Cell("cdac8", tuple(BLOCK_PORTS.split()))
        self.cell.use("INPUT", "ANALOG", "VREF", "VIN", "VCM")
        self.cell.use("OUTPUT", "ANALOG", "TOP")
        self.cell.use("INPUT", "SIGNAL", "RST", "SAMP", *(port for port in self.cell.ports if port[:2] in ("DP", "DN")))
        self.array = array(unit)
        self.bits = range(len(plan.LSB_UNITS) + len(plan.MSB_UNITS))
        self.slices = {bit: bank_slice(bit, unit) for bit in self.bits}
        # mirrored, so that MID's drain comes first from the left and TOP's drains follow
        self.reset = reset_tile(unit).mirrored()
        self.left = {}  # port: (layer, y0, y1, x1) of a route that leaves by the left edge
        self.right = {}  # port: (layer, y0, y1, x0) of a route that leaves by the right edge
        self.down = {}  # port: (x0, x1, y1) of a met2 column that leaves by the bottom edge

    def draw(self):
        self.cell.merge(self.array, 0, 0, {port: port for port in self.array.ports}, "XA")
        self.outline = self.array.bbox()
        self.draw_reset()
        self.place_bank()
        self.draw_tracks()
        self.draw_bank()
        self.draw_ring()
        return self.cell

    def add(self, layer, rect):
        self.cell.add(layer, *rect)

    def stack(self, net, bottom, top, rect):
        x0, y0, x1, y1 = rect
        self.cell.merge(via_stack(bottom, top, um(x1 - x0), um(y1 - y0)), x0, y0, {"A": net}, "")

    def ring(self, content):
        """A p-tap ring on VSS around content; returns the ring tile, placed as drawn."""
        tile = guard_ring("ptap", tuple(um(value) for value in content), um(RING_WIDTH))
        self.cell.merge(tile, 0, 0, {"VSS": "VSS"}, "")
        # its implant reaches past the tap, and the next ring out must keep nsd.1 from it
        self.outline = union(self.outline, tile.bbox())
        return tile

    # reset, MID and TOP

    def draw_reset(self):
        reset_cell = self.reset
        mid_exit = pin_of(self.array, "MID", "met4")
        mid_x = centre(mid_exit[0], mid_exit[2])
        local_mid = pin_of(reset_cell, "MID")
        local_top = pin_of(reset_cell, "TOP")

        # drain landings up to met4 on each drain bus, TOP's at the far end from MID
        top_landing = (local_top[2] - STACK, local_top[1], local_top[2], local_top[1] + STACK)
        mid_bus = drain_bus(local_mid)
        mid_landing = centred(centre(mid_bus[0], mid_bus[2]), mid_bus[1] + STACK // 2, STACK, STACK)
        # VDD for the reset's inverter arrives on met4 under its n-tap
        local_vdd = pin_of(reset_cell, "VDD")
        vdd_landing = centred(centre(local_vdd[0], local_vdd[2]), local_vdd[1] - STACK // 2, STACK, STACK)
        content = union(reset_cell.bbox(), top_landing, mid_landing, vdd_landing)

        # the reset's ring stands just under the array
        dx = mid_x - centre(local_mid[0], local_mid[2])
        dy = self.array.bbox()[1] - SPACE - RING_MARGIN - content[3]
        self.cell.merge(reset_cell, dx, dy, {port: port for port in reset_cell.ports}, "XR")
        top_landing, mid_landing = moved(top_landing, dx, dy), moved(mid_landing, dx, dy)
        self.stack("TOP", "met1", "met4", top_landing)
        self.stack("MID", "met1", "met4", mid_landing)
        self.vdd_landing = moved(vdd_landing, dx, dy)
        self.stack("VDD", "met1", "met4", self.vdd_landing)

        # RST and VCM to met2, leaving by the right edge
        rst = moved(pin_of(reset_cell, "RST"), dx, dy)
        rst_x, rst_y = centre(rst[0], rst[2]), centre(rst[1], rst[3])
        rst_landing = centred(rst_x, rst_y, COLUMN, COLUMN)
        via(self.cell, rst_x, rst_y)
        self.right["RST"] = ("met2", rst_landing[1], rst_landing[3], rst_landing[0])

        # VCM's landing stands beyond the end of its bus, m1.2 above the tap
        vcm = moved(pin_of(reset_cell, "VCM"), dx, dy)
        # the rows' tap, above the capacitor's
        tap = moved(max((pin.rect for pin in reset_cell.pins if pin.net == "VSS"), key=lambda rect: rect[1]), dx, dy)
        vcm_y0 = tap[3] + rule("m1.2")
        vcm_x1 = rst_landing[2] + COLUMN // 2
        vcm_landing = (vcm_x1 - COLUMN, vcm_y0, vcm_x1, vcm_y0 + COLUMN)
        self.add("met1", (vcm[2] - COLUMN, vcm[1], vcm_x1, vcm[3]))
        via(self.cell, centre(vcm_landing[0], vcm_landing[2]), centre(vcm_landing[1], vcm_landing[3]))
        self.right["VCM"] = ("met2", vcm_landing[1], vcm_landing[3], vcm_landing[0])
        content = union(moved(content, dx, dy), vcm_landing, rst_landing)

        outer = self.ring(content).bbox("tap")
        self.reset_ring = outer
        band = (outer[2] - RING_WIDTH, outer[1], outer[2], outer[3])
        # the reset's tap to the ring, and the ring to the block's ring by met2
        self.add("met1", (tap[2] - COLUMN, tap[1], band[2], tap[3]))
        vss_y1 = vcm_landing[1] - rule("m2.2")
        vss_landing = centred(centre(band[0], band[2]), vss_y1 - COLUMN // 2, COLUMN, COLUMN)
        via(self.cell, centre(band[0], band[2]), vss_y1 - COLUMN // 2)
        self.vss_route = (vss_landing[1], vss_landing[3], vss_landing[0])

        # MID straight down from its exit. TOP comes down the array's right spine and in at
        # its landing's height, over a grounded met3 strip that keeps it off the bottom-plate
        # pins it crosses (a crossing of met4 over met1 holds about 0.04 fF).
        self.add("met4", (mid_exit[0], mid_landing[1], mid_exit[2], mid_exit[1] + ROUTE))
        spine = self.right_spine()
        self.add("met4", (spine[0], top_landing[1], spine[2], spine[1] + ROUTE))
        self.add("met4", (top_landing[0], top_landing[1], spine[2], top_landing[3]))
        band_x = centre(outer[2] - RING_WIDTH, outer[2])
        strip = (band_x - STACK // 2, top_landing[1] - ROUTE, spine[2] + ROUTE, top_landing[3] + ROUTE)
        self.add("met3", strip)
        self.stack("VSS", "met1", "met3", (strip[0], strip[3] - STACK, strip[0] + STACK, strip[3]))
        self.top_strip = strip

        # a grounded met4 line between the two, over the gap between the reset's rows,
        # across the ring from side to side and up to the array
        shield_x = centre(moved(local_mid, dx, dy)[2], moved(local_top, dx, dy)[0])
        shield = (shield_x - ROUTE // 2, outer[1] + RING_WIDTH // 2, shield_x - ROUTE // 2 + ROUTE,
                  self.array.bbox()[1])
        self.add("met4", shield)
        for band_y in (outer[1] + RING_WIDTH // 2, outer[3] - RING_WIDTH // 2):
            self.stack("VSS", "met1", "met4", centred(shield_x, band_y, STACK, STACK))
        self.outline = union(self.outline, strip)

        # TOP and MID run on met4 from the array down to the reset, so the abstract keeps
        # a user's met4 and met5 off them there as it does over the array
        below = union(outer, strip)
        for layer in ("met4", "met5"):
            self.cell.block(layer, below[0], below[1], below[2], self.array.bbox()[1])

    def right_spine(self):
        """TOP's met4 spine right of the array's last column."""
        edge = self.array.bbox()[2]
        spines = [shape[1:] for shape in self.array.shapes if shape[0] == "met4" and shape[1] >= edge - CHANNEL
                  and shape[4] - shape[2] > shape[3] - shape[1]]
        if len(spines) != 1:
            raise RouteError(f"the array has {len(spines)} met4 spines right of its last column, not one")
        return spines[0]

    # switch bank

    def place_bank(self):
        """Slices left to right from bit 0, bottoms level, the bank centred under the array."""
        self.offsets = {}
        widths = [self.slices[bit].bbox()[2] - self.slices[bit].bbox()[0] for bit in self.bits]
        bank_width = sum(widths) + (len(widths) - 1) * SLICE_GAP
        array_x0, _, array_x1, _ = self.array.bbox()
        x = array_x0 + half_on_grid(array_x1 - array_x0 - bank_width)
        heights = [self.slices[bit].bbox()[3] - self.slices[bit].bbox()[1] for bit in self.bits]
        tracks_y1 = self.reset_ring[1] - SPACE
        bank_top = tracks_y1 - len(self.bits) * TRACK_PITCH - SPACE
        self.tracks_y1 = tracks_y1
        bottom = bank_top - max(heights)
        for bit in self.bits:
            x0, y0, x1, _ = self.slices[bit].bbox()
            self.offsets[bit] = (x - x0, bottom - y0)
            x += x1 - x0 + SLICE_GAP
        self.bank_bottom = bottom

    def slice_pin(self, bit, net):
        return moved(pin_of(self.slices[bit], net), *self.offsets[bit])

    def draw_tracks(self):
        """Each bottom plate from the array's met1 pin down to its met3 track, along it and
        down on met2 to its slice."""
        pins, plates = {}, {}
        for bit in self.bits:
            rect = pin_of(self.array, f"B{bit}", "met1")
            pins[bit] = centre(rect[0], rect[2])
            rect = self.slice_pin(bit, "PLATE")
            plates[bit] = centre(rect[0], rect[2])

        order = track_order(pins, plates)
        for index, bit in enumerate(order):
            y = self.tracks_y1 - (len(order) - 1 - index) * TRACK_PITCH - TRACK // 2
            net = f"B{bit}"
            pin = pin_of(self.array, net, "met1")
            self.add("met1", (pin[0], y - STACK // 2, pin[2], pin[3]))
            self.stack(net, "met1", "met3", centred(pins[bit], y, STACK, STACK))
            if stacks_needed(pins[bit], plates[bit]) == 2:
                self.add("met3", (min(pins[bit], plates[bit]) - TRACK // 2, y - TRACK // 2,
                                  max(pins[bit], plates[bit]) + TRACK // 2, y + TRACK // 2))
                self.stack(net, "met2", "met3", centred(plates[bit], y, STACK, STACK))
            else:
                self.add("met2", (min(pins[bit], plates[bit]) - COLUMN // 2, y - STACK // 2,
                                  max(pins[bit], plates[bit]) + COLUMN // 2, y + STACK // 2))
            plate = self.slice_pin(bit, "PLATE")
            self.add("met2", (plate[0], plate[1], plate[2], y))

    def draw_bank(self):
        for bit in self.bits:
            slice_cell = self.slices[bit]
            nets = {port: port for port in slice_cell.ports}
            nets.update({"PLATE": f"B{bit}", "DP": f"DP[{bit}]", "DN": f"DN[{bit}]"})
            self.cell.merge(slice_cell, *self.offsets[bit], nets, f"XS{bit}")

        # rails under the slices, SAMP nearest; VREF and VIN cross the sampled slices
        # at the height of their source buses' vias
        samp = self.bank_bottom - SPACE - TRACK // 2
        rails = {"SAMP": samp, "VDD": samp - TRACK - SPACE}
        taps = [(net, bit, *self.bus_tap(bit, net)) for bit in self.bits for net in ("VREF", "VIN")
                if net in self.slices[bit].ports]
        for net in ("VREF", "VIN"):
            heights = {y for name, bit, _, y, _ in taps if name == net and bit in plan.SAMPLED_BITS}
            if len(heights) != 1:
                raise RouteError(f"the sampled slices' {net} buses stand at {len(heights)} heights, not one")
            rails[net] = heights.pop()

        # the reset's VDD column comes down to the rail
        x0, _, x1, y1 = self.vdd_landing
        vdd_rail = (x0, rails["VDD"] - TRACK // 2, x1, rails["VDD"] + TRACK // 2)
        self.add("met4", (x0, vdd_rail[1], x1, y1))
        self.stack("VDD", "met3", "met4", vdd_rail)

        reach = {}
        for net, bit, x, y, landing in taps:
            cut(self.cell, "via", x, y)
            self.add("met2", (*landing[:3], max(landing[3], rails[net] + SQUARE2 // 2)))
            cut(self.cell, "via2", x, rails[net])
            reach[net] = max(reach.get(net, x), x)

        for bit in self.bits:
            ports = self.slices[bit].ports
            for net in ("DP", "DN"):
                rect = self.slice_pin(bit, net)
                self.down[f"{net}[{bit}]"] = (rect[0], rect[2], rect[3])
            if "SAMP" in ports:
                rect = self.slice_pin(bit, "SAMP")
                x = centre(rect[0], rect[2])
                self.add("met2", (rect[0], rails["SAMP"] - SQUARE2 // 2, rect[2], rect[3]))
                cut(self.cell, "via2", x, rails["SAMP"])
                reach["SAMP"] = max(reach.get("SAMP", x), x)

            band = self.slice_pin(bit, "VDD")
            x = centre(band[0], band[2])
            self.add("met1", (band[0], rails["VDD"], band[2], band[3]))
            self.add("met1", centred(x, rails["VDD"], COLUMN, SQUARE2))
            self.add("met2", centred(x, rails["VDD"], COLUMN, SQUARE2))
            cut(self.cell, "via", x, rails["VDD"])
            cut(self.cell, "via2", x, rails["VDD"])
            reach["VDD"] = max(reach.get("VDD", x), x)

        for net, y in rails.items():
            self.left[net] = ("met3", y - TRACK // 2, y + TRACK // 2, reach[net] + STACK // 2)

        bank = union(*(moved(self.slices[bit].bbox(), *self.offsets[bit]) for bit in self.bits))
        self.outline = union(self.outline, (bank[0], rails["VDD"] - TRACK // 2, bank[2], bank[3]))

    def bus_tap(self, bit, net):
        """A via on a strip of the slice's net bus, and a met2 landing for a via2 that clears the slice.

        An inner strip is taken first, where the bus encloses the via on both sides.
        """
        slice_cell = self.slices[bit]
        bus = pin_of(slice_cell, net)
        strips = rising_strips(slice_cell, bus)
        dx, dy = self.offsets[bit]
        for x0, _, x1, _ in sorted(reversed(strips), key=lambda strip: strip[2] == bus[2]):
            x, y = centre(x0, x1), bus[1] + rule("via.5a") + rule("via.1a") // 2
            landing = centred(x, y, SQUARE2, SQUARE2)
            if clear_of(slice_cell, "met2", landing, rule("m2.2")):
                return x + dx, y + dy, moved(landing, dx, dy)
        raise RouteError(f"no strip of {slice_cell.name}'s {net} bus has room for a via to met3")

    # the block's ring and ports

    def draw_ring(self):
        vss_pin = pin_of(self.array, "VSS", "met1")
        ring = self.ring(self.outline)
        outer = ring.bbox("tap")
        band_x = centre(outer[2] - RING_WIDTH, outer[2])

        # the array's VSS and each slice's p-tap ring join the block's ring on met1
        self.add("met1", (vss_pin[0], vss_pin[1] - COLUMN, outer[2] - RING_WIDTH // 2, vss_pin[1]))
        for bit in self.bits:
            band = self.slice_pin(bit, "VSS")
            self.add("met1", (band[0], outer[1] + RING_WIDTH // 2, band[2], band[3]))
        left_side = min((pin.rect for pin in ring.pins), key=lambda rect: rect[2])
        self.cell.add_pin("VSS", "met1", *left_side)

        # TOP's grounded strip ends on the block ring's right side too
        strip = self.top_strip
        self.add("met3", (strip[2], strip[1], band_x + STACK // 2, strip[3]))
        self.stack("VSS", "met1", "met3", (band_x - STACK // 2, strip[3] - STACK, band_x + STACK // 2, strip[3]))

        # the reset ring's VSS route ends on a via on the block ring's right side
        y0, y1, x0 = self.vss_route
        self.add("met2", (x0, y0, band_x + COLUMN // 2, y1))
        self.add("met1", (band_x - COLUMN // 2, y0, band_x + COLUMN // 2, y1))
        cut(self.cell, "via", band_x, centre(y0, y1))

        # every port leaves by the block's edge, which the ring's implant sets
        edge = self.cell.bbox()
        for port, (layer, y0, y1, x1) in self.left.items():
            self.add(layer, (edge[0], y0, x1, y1))
            self.cell.add_pin(port, layer, edge[0], y0, edge[0] + PIN, y1)
        for port, (layer, y0, y1, x0) in self.right.items():
            self.add(layer, (x0, y0, edge[2], y1))
            self.cell.add_pin(port, layer, edge[2] - PIN, y0, edge[2], y1)
        for port, (x0, x1, y1) in self.down.items():
            self.add("met2", (x0, edge[1], x1, y1))
            self.cell.add_pin(port, "met2", x0, edge[1], x1, edge[1] + PIN)
        top = pin_of(self.array, "TOP", "met4")
        self.add("met4", (top[0], top[1], top[2], edge[3]))
        self.cell.add_pin("TOP", "met4", top[0], edge[3] - PIN, top[2], edge[3])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("unit", choices=sorted(plan.UNITS))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--views", nargs="+", choices=("gds", "lef"), default=["gds"])
    args = parser.parse_args(argv)

    # draw all, and write every abstract in memory, before writing any file, so a rule
    # error or a pin that no router could reach leaves nothing behind
    drawn = [*cells(args.unit), Block(args.unit).draw()]
    abstracts = {cell.name: lef_text(cell, GENERATOR) for cell in drawn} if "lef" in args.views else {}
    for view in args.views:
        folder = args.out / args.unit / view
        for cell in drawn:
            if view == "gds":
                cell.write_gds(folder / f"{cell.name}.gds")
            else:
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{cell.name}.lef").write_text(abstracts[cell.name])
        print(f"{args.unit}: wrote {len(drawn)} cells to {folder}")


if __name__ == "__main__":
    main()
