"""Common-centroid array of MIM units with a dummy ring and shielded top-plate routes.

Bottom plates go down to met1 trunks under the plates and met2 buses under the
bottom row. Top plates leave on the same met4 stub, upward or downward by node, to
tracks in the channels between rows, which run to vertical spines with grounded
met4 beside them where two nodes meet.
"""

from dataclasses import dataclass

from .cell import Cell, Device
from .kit import RuleError, cut_between, half_on_grid, pin_length, rule, to_nm, um
from .mim import MODEL, shifted, unit_shapes
from .vias import cut_array

# met4 tracks, spines and shields, and their spacing
TRACK = 300

# met1 trunks and met2 buses hold one via1 across
TRUNK = 320
TRUNK_PITCH = 620
BUS_PITCH = 520
BUS_BASE = 200

# a track runs this far past the last plate it serves
COVER = 200
PIN = 500

POSITIONS = {"lower": 0, "middle": 2 * TRACK, "upper": 4 * TRACK}
CHANNEL = 5 * TRACK
VIA = cut_between("met1", "met2")


class RouteError(ValueError):
    """A placement map or route that the array can't draw."""


@dataclass(frozen=True)
class Group:
    top: str
    bottom: str
    clear_below: bool = False


@dataclass(frozen=True)
class Node:
    stub: str
    spines: tuple
    exit: str = "top"

    @property
    def position(self):
        return "lower" if self.stub == "up" else "upper"


@dataclass(frozen=True)
class Site:
    row: int
    column: int
    key: str
    top: str
    bottom: str
    plate: tuple

    @property
    def dummy(self):
        return self.key is None


def full_grid(core, groups, dummy, ring):
    """Rows of group keys, bottom row first, with ring rows and columns of dummies (None)."""
    if isinstance(ring, bool) or not isinstance(ring, int) or ring < 0:
        raise ValueError(f"ring must be a whole number of dummy rings, not {ring!r}")
    if isinstance(core, str) or not core:
        raise RouteError("the placement map must be a list of rows")
    rows = []
    for text in core:
        if not isinstance(text, str):
            raise RouteError(f"map row {text!r} is not a string of group keys")
        keys = text.split()
        for key in keys:
            if key != dummy and key not in groups:
                raise RouteError(f"map key {key!r} names no group and is not the dummy {dummy!r}")
        rows.append([None if key == dummy else key for key in keys])
    if len({len(row) for row in rows}) != 1 or not rows[0]:
        raise RouteError(f"the placement map is not rectangular: row lengths {[len(row) for row in rows]}")
    width = len(rows[0]) + 2 * ring
    grid = [[None] * width for _ in range(ring)]
    grid += [[None] * ring + row + [None] * ring for row in reversed(rows)]
    grid += [[None] * width for _ in range(ring)]
    return grid


def check_nets(groups, nodes, shield, shield_tracks=()):
    if not nodes or len(nodes) > 2:
        raise RouteError(f"the array joins one or two top-plate nodes, not {len(nodes)}")
    for name, node in nodes.items():
        if node.stub not in ("up", "down"):
            raise RouteError(f"node {name}: stub must be 'up' or 'down', not {node.stub!r}")
        if node.exit not in ("top", "bottom"):
            raise RouteError(f"node {name}: exit must be 'top' or 'bottom', not {node.exit!r}")
        if not node.spines:
            raise RouteError(f"node {name} has no spine")
    if len({node.stub for node in nodes.values()}) != len(nodes):
        raise RouteError("two nodes can't leave their units in the same direction")
    if shield in nodes:
        raise RouteError(f"the shield net {shield} is a top-plate node")
    for name in shield_tracks:
        if name not in nodes:
            raise RouteError(f"{name} in shield_tracks is not a top-plate node")
    for key, group in groups.items():
        if group.top not in nodes:
            raise RouteError(f"group {key}: top plates on {group.top}, which is not a top-plate node")
        if group.bottom == group.top:
            raise RouteError(f"group {key}: both plates on {group.top}")
        if group.bottom == shield:
            raise RouteError(f"group {key}: bottom plates on the shield net {shield}")


def cc_array(name, w, l, pitch, core, groups, nodes, dummy=".", shield="VSS", ring=1, pad=1.5, shield_tracks=()):
    """The array of core (rows of group keys, top row first) inside ring dummy rings.

    groups maps each key to a Group; nodes maps each top-plate node to a Node whose
    spines are vertical channels, 0 left of the first column to the number of columns.
    The tracks of the nodes in shield_tracks carry a grounded line along their whole
    length; any two nodes' tracks get one wherever they share a channel.
    """
    unit = unit_shapes(w, l, pad)
    check_nets(groups, nodes, shield, shield_tracks)
    grid = full_grid(core, groups, dummy, ring)
    drawing = ArrayDrawing(name, unit, to_nm("pitch", pitch), grid, groups, nodes, shield, shield_tracks)
    drawing.draw()
    check_routes(drawing)

    # A user's met4 or met5 wire over a unit couples about 1 fF into its top plate, so
    # the abstract obstructs both over the whole array, drawn metal or not.
    cell = drawing.cell
    for layer in ("met4", "met5"):
        cell.block(layer, *cell.bbox())
    return cell


class ArrayDrawing:
    """The shapes of one array with the net of every routing shape, for the route check."""

    def __init__(self, name, unit, pitch, grid, groups, nodes, shield, shield_tracks=()):
        self.unit, self.pitch, self.grid = unit, pitch, grid
        self.groups, self.nodes, self.shield = groups, nodes, shield
        self.shield_tracks = shield_tracks
        self.rows, self.columns = len(grid), len(grid[0])
        self.width, self.height = unit.plate[2], unit.plate[3]
        self.gap_x, self.gap_y = pitch - self.width, pitch - self.height
        self.check_pitch()
        for net, node in nodes.items():
            for spine in node.spines:
                if isinstance(spine, bool) or not isinstance(spine, int) or not 0 <= spine <= self.columns:
                    raise RouteError(f"node {net}: spine {spine!r} is not a channel from 0 to {self.columns}")
        self.margin = half_on_grid(self.gap_y - CHANNEL)
        self.drawn = []
        self.sites = [self.site(row, column) for row in range(self.rows) for column in range(self.columns)]
        self.bottom_nets = self.trunk_nets()
        self.cell = Cell(name, (*self.bottom_nets, *nodes))
        self.cell.use("INPUT", "ANALOG", *(net for net in self.bottom_nets if net not in ("VDD", "VSS")))
        self.cell.use("INOUT", "ANALOG", *nodes)

    def check_pitch(self):
        # capm.11 to the next plate on the right binds before capm.2a and capm.2b,
        # and the channel between rows before capm.11 above and below
        room = self.pitch - self.unit.capm[2]
        if room < rule("capm.11"):
            raise RuleError("capm.11", f"a {um(self.pitch)} um pitch puts a capm {um(room)} um from the "
                            f"next plate, under {um(rule('capm.11'))} um")
        if self.gap_y < CHANNEL:
            raise RouteError(f"a {um(self.pitch)} um pitch leaves {um(self.gap_y)} um between rows, "
                             f"under the {um(CHANNEL)} um that two tracks and a shield need")

    def site(self, row, column):
        key = self.grid[row][column]
        x, y = column * self.pitch, row * self.pitch
        plate = shifted(self.unit.plate, x, y)
        if key is None:
            return Site(row, column, None, self.shield, self.shield, plate)
        group = self.groups[key]
        return Site(row, column, key, group.top, group.bottom, plate)

    def at(self, row, column):
        return self.sites[row * self.columns + column]

    def trunk_nets(self):
        nets = []
        for group in self.groups.values():
            if group.bottom not in self.nodes and group.bottom not in nets:
                nets.append(group.bottom)
        if any(site.dummy for site in self.sites):
            nets.append(self.shield)
        return nets

    # geometry

    def put(self, net, layer, rect):
        self.cell.add(layer, *rect)
        self.drawn.append((net, layer, rect))

    def position(self, channel, name):
        y0 = channel * self.pitch - self.gap_y + self.margin + POSITIONS[name]
        return y0, y0 + TRACK

    def spine_x(self, channel):
        x0 = channel * self.pitch - self.gap_x + half_on_grid(self.gap_x - TRACK)
        return x0, x0 + TRACK

    def origin(self, site):
        return site.column * self.pitch, site.row * self.pitch

    def pad(self, site):
        return shifted(self.unit.pad_rect, *self.origin(site))

    def stub_x(self, site):
        px0, _, px1, _ = self.pad(site)
        x0 = px0 + half_on_grid(px1 - px0 - TRACK)
        return x0, x0 + TRACK

    def foreign(self, site, net):
        return not site.dummy and net not in (site.top, site.bottom)

    def name(self, site):
        kind = "a dummy" if site.dummy else f"group {site.key}"
        return f"{kind} at row {site.row}, column {site.column}"

    # drawing

    def draw(self):
        self.landings = {}
        self.stubs = []
        for site in self.sites:
            self.draw_unit(site)
        self.segments = self.plan_segments()
        self.spines = self.plan_spines()
        self.check_segments()
        self.draw_top_routes()
        self.draw_shields()
        self.draw_bottom_routes()

    def draw_unit(self, site):
        x, y = self.origin(site)
        self.unit.draw_plates(self.cell, x, y)
        self.drawn.append((site.top, "met4", self.pad(site)))
        if site.dummy:
            self.drawn.append((self.shield, "met4", self.unit.draw_tie(self.cell, x, y)))
            self.landings[site] = self.unit.draw_down(self.cell, x, y)
            self.drawn.append((self.shield, "met2", self.landings[site]))
            self.add_device(site)
            return

        x0, x1 = self.stub_x(site)
        _, py0, _, py1 = self.pad(site)
        channel, stub = self.into_channel(site, site.top, x0, x1, py1, py0)
        self.put(site.top, "met4", stub)
        self.stubs.append((site.top, channel, site.plate[0] - COVER, site.plate[2] + COVER, site))

        if site.bottom in self.nodes:
            side = "top" if self.nodes[site.bottom].stub == "up" else "bottom"
            lx0, ly0, lx1, ly1 = self.unit.draw_up(self.cell, x, y, side)
            channel, landing = self.into_channel(site, site.bottom, lx0, lx1, ly0, ly1)
            self.put(site.bottom, "met4", landing)
            self.stubs.append((site.bottom, channel, lx0, lx1, site))
        else:
            self.landings[site] = self.unit.draw_down(self.cell, x, y)
            self.drawn.append((site.bottom, "met2", self.landings[site]))
        self.add_device(site)

    def into_channel(self, site, net, x0, x1, up_from, down_to):
        """The channel that net's stubs enter from site, and met4 reaching its track there."""
        if self.nodes[net].stub == "up":
            channel = site.row + 1
            return channel, (x0, up_from, x1, self.position(channel, "lower")[1])
        channel = site.row
        return channel, (x0, self.position(channel, "upper")[0], x1, down_to)

    def add_device(self, site):
        params = (("W", um(self.unit.w)), ("L", um(self.unit.l)))
        self.cell.devices.append(Device(f"XC{len(self.cell.devices) + 1}", (site.top, site.bottom), MODEL, params))

    def plan_segments(self):
        """(node, channel, spine) -> x extent of the track from the spine past every plate it serves."""
        segments = {}
        for net, channel, cover0, cover1, site in self.stubs:
            node = self.nodes[net]
            centre = (cover0 + cover1) / 2
            spine = min(node.spines, key=lambda k: (abs(sum(self.spine_x(k)) / 2 - centre), k))
            sx0, sx1 = self.spine_x(spine)
            key = (net, channel, spine)
            x0, x1 = segments.get(key, (sx0, sx1))
            segments[key] = (min(x0, cover0), max(x1, cover1))
        return segments

    def plan_spines(self):
        """(node, spine) -> (x0, y0, x1, y1), from its lowest to highest track, then to its exit."""
        spines = {}
        for (net, channel, spine), _ in self.segments.items():
            y0, y1 = self.position(channel, self.nodes[net].position)
            x0, x1 = self.spine_x(spine)
            if (net, spine) in spines:
                _, old0, _, old1 = spines[(net, spine)]
                y0, y1 = min(y0, old0), max(y1, old1)
            spines[(net, spine)] = (x0, y0, x1, y1)

        self.buses = {}
        for net, node in self.nodes.items():
            own = sorted(key for key in spines if key[0] == net)
            if not own:
                raise RouteError(f"node {net} joins no unit")
            several = len(own) > 1
            for key in own:
                x0, y0, x1, y1 = spines[key]
                if node.exit == "top":
                    y1 = self.position(self.rows, "middle")[1] if several else self.rows * self.pitch
                else:
                    y0 = self.position(0, "middle")[0] if several else -self.gap_y
                spines[key] = (x0, y0, x1, y1)
            if several:
                channel = self.rows if node.exit == "top" else 0
                y0, y1 = self.position(channel, "middle")
                self.buses[net] = (spines[own[0]][0], y0, spines[own[-1]][2], y1)
        return spines

    def blocking(self, net, y0, y1):
        """Spines and buses of other nodes, and the x ranges they take between y0 and y1."""
        for (owner, _), (sx0, sy0, sx1, sy1) in self.spines.items():
            if owner != net and sy0 < y1 and y0 < sy1:
                yield owner, sx0, sx1
        for owner, (bx0, by0, bx1, by1) in self.buses.items():
            if owner != net and by0 < y1 and y0 < by1:
                yield owner, bx0, bx1

    def check_segments(self):
        for (net, channel, _), (x0, x1) in self.segments.items():
            y0, y1 = self.position(channel, self.nodes[net].position)
            for owner, bx0, bx1 in self.blocking(net, y0, y1):
                if bx0 - TRACK < x1 and x0 < bx1 + TRACK:
                    raise RouteError(f"the {net} track in channel {channel} runs into the {owner} spine "
                                     f"at x = {um(bx0)} um")
            row = channel - 1 if self.nodes[net].position == "lower" else channel
            for site in self.row_sites(row):
                if site.plate[0] < x1 and x0 < site.plate[2] and self.foreign(site, net):
                    raise RouteError(f"the {net} track in channel {channel} runs along {self.name(site)}, "
                                     f"whose plates are on {site.top} and {site.bottom}")
        for (net, spine), (x0, y0, x1, y1) in self.spines.items():
            for site in self.sites:
                beside = site.column in (spine - 1, spine)
                if beside and site.plate[1] < y1 and y0 < site.plate[3] and self.foreign(site, net):
                    raise RouteError(f"the {net} spine in channel {spine} runs along {self.name(site)}, "
                                     f"whose plates are on {site.top} and {site.bottom}")
        for net, (x0, y0, x1, y1) in self.buses.items():
            for owner, bx0, bx1 in self.blocking(net, y0, y1):
                if bx0 - TRACK < x1 and x0 < bx1 + TRACK:
                    raise RouteError(f"the {net} bus at the {self.nodes[net].exit} edge crosses the {owner} spine")

    def row_sites(self, row):
        if 0 <= row < self.rows:
            return [self.at(row, column) for column in range(self.columns)]
        return []

    def draw_top_routes(self):
        for (net, channel, _), (x0, x1) in self.segments.items():
            y0, y1 = self.position(channel, self.nodes[net].position)
            self.put(net, "met4", (x0, y0, x1, y1))
        for (net, _), rect in self.spines.items():
            self.put(net, "met4", rect)
        for net, rect in self.buses.items():
            self.put(net, "met4", rect)

        for net, node in self.nodes.items():
            if net in self.buses:
                x0, y0, x1, y1 = self.buses[net]
                middle = x0 + half_on_grid(x1 - x0 - 2 * PIN)
                self.cell.add_pin(net, "met4", middle, y0, middle + 2 * PIN, y1)
                continue
            (x0, y0, x1, y1), = [rect for (owner, _), rect in self.spines.items() if owner == net]
            length = pin_length("met4", x1 - x0, PIN)
            if node.exit == "top":
                self.cell.add_pin(net, "met4", x0, y1 - length, x1, y1)
            else:
                self.cell.add_pin(net, "met4", x0, y0, x1, y0 + length)

    def tracks_at(self, channel, position):
        for (net, track_channel, _), (x0, x1) in self.segments.items():
            if track_channel == channel and self.nodes[net].position == position:
                yield x0, x1

    def draw_shields(self):
        for channel in range(self.rows + 1):
            lower = list(self.tracks_at(channel, "lower"))
            upper = list(self.tracks_at(channel, "upper"))
            wanted = []
            for lx0, lx1 in lower:
                for ux0, ux1 in upper:
                    x0, x1 = max(lx0, ux0), min(lx1, ux1)
                    if x0 < x1:
                        wanted.append((x0 - TRACK, x1 + TRACK))
            for (net, track_channel, spine), (x0, x1) in self.segments.items():
                if track_channel == channel and net in self.shield_tracks:
                    sx0, sx1 = self.spine_x(spine)
                    for piece in ((x0, sx0 - TRACK), (sx1 + TRACK, x1)):
                        if piece[1] - piece[0] >= TRACK:
                            wanted.append(piece)
            for x0, x1 in wanted:
                self.draw_shield(channel, x0, x1)

    def draw_shield(self, channel, x0, x1):
        y0, y1 = self.position(channel, "middle")
        blocks = [(bx0, bx1) for _, bx0, bx1 in self.blocking(None, y0, y1)]
        if any(bx0 - TRACK < x1 and x0 < bx1 + TRACK for bx0, bx1 in blocks):
            raise RouteError(f"the shield in channel {channel} runs into a spine")

        choices = []
        for site, position in [(site, "lower") for site in self.row_sites(channel - 1)] + \
                              [(site, "upper") for site in self.row_sites(channel)]:
            if not site.dummy:
                continue
            sx0, sx1 = self.stub_x(site)
            if any(tx0 - TRACK < sx1 and sx0 < tx1 + TRACK for tx0, tx1 in self.tracks_at(channel, position)):
                continue
            grown = (min(x0, sx0), max(x1, sx1))
            if any(bx0 - TRACK < grown[1] and grown[0] < bx1 + TRACK for bx0, bx1 in blocks):
                continue
            choices.append(((grown[1] - grown[0]) - (x1 - x0), sx0, site, position, grown))
        if not choices:
            raise RouteError(f"no dummy next to channel {channel} can ground the shield between "
                             f"x = {um(x0)} and {um(x1)} um")

        _, sx0, site, position, (gx0, gx1) = min(choices, key=lambda choice: choice[:2])
        self.put(self.shield, "met4", (gx0, y0, gx1, y1))
        _, py0, _, py1 = self.pad(site)
        stub = (sx0, py1, sx0 + TRACK, y1) if position == "lower" else (sx0, y0, sx0 + TRACK, py0)
        self.put(self.shield, "met4", stub)

    def draw_bottom_routes(self):
        present = {column: [] for column in range(self.columns)}
        for site in self.sites:
            if site in self.landings and site.bottom not in present[site.column]:
                present[site.column].append(site.bottom)
        clear = [site for site in self.sites if not site.dummy and self.groups[site.key].clear_below]
        for site in clear:
            if site.row == 0:
                raise RouteError(f"{self.name(site)} keeps its underside clear, but the bottom row holds the buses")
            for other in self.sites:
                if other.column == site.column and other.row > site.row and other in self.landings \
                        and other.bottom != self.shield:
                    raise RouteError(f"{self.name(other)} can't reach the buses: its trunk would run "
                                     f"under {self.name(site)}, which keeps its underside clear")
            if self.shield not in present[site.column]:
                present[site.column].append(self.shield)

        buses = {}
        for index, net in enumerate(self.bottom_nets):
            y0 = BUS_BASE + index * BUS_PITCH
            buses[net] = [y0, y0 + TRUNK, None, None]
        landing_bottom = self.unit.landing()[0]
        if self.bottom_nets and buses[self.bottom_nets[-1]][1] + TRACK > landing_bottom:
            raise RouteError(f"{len(self.bottom_nets)} bottom-plate buses don't fit under the landings "
                             f"of the bottom row")

        def widen(net, x0, x1):
            bus = buses[net]
            bus[2] = x0 if bus[2] is None else min(bus[2], x0)
            bus[3] = x1 if bus[3] is None else max(bus[3], x1)

        for column, nets in present.items():
            order = sorted(nets, key=self.bottom_nets.index)
            first = column * self.pitch + self.unit.LEFT + 100
            if first + len(order) * TRUNK_PITCH - TRACK > column * self.pitch + self.width - 100:
                raise RouteError(f"column {column} needs {len(order)} trunks, more than fit under a plate")
            for slot, net in enumerate(order):
                x0 = first + slot * TRUNK_PITCH
                x1 = x0 + TRUNK
                tops = [self.landings[site][3] for site in self.sites
                        if site.column == column and site in self.landings and site.bottom == net]
                if net == self.shield:
                    tops += [site.plate[3] - self.unit.RIM for site in clear if site.column == column]
                self.put(net, "met1", (x0, buses[net][0], x1, max(tops)))
                widen(net, x0, x1)
                cut_array(self.cell, VIA, x0, buses[net][0], x1, buses[net][1])
                for site in self.sites:
                    if site.column == column and site in self.landings and site.bottom == net:
                        lx0, ly0, _, ly1 = self.landings[site]
                        self.put(net, "met2", (lx0, ly0, x1, ly1))
                        cut_array(self.cell, VIA, x0, ly0, x1, ly1)
                for site in clear:
                    if site.column == column and net == self.shield:
                        self.put(net, "met2", site.plate)
                        middle = site.plate[1] + half_on_grid(self.height - self.unit.LANDING)
                        cut_array(self.cell, VIA, x0, middle, x1, middle + self.unit.LANDING)

        for net, x0 in zip(self.bottom_nets, self.pin_columns()):
            y0, y1 = buses[net][:2]
            self.put(net, "met1", (x0, -self.gap_y, x0 + TRUNK, y1))
            cut_array(self.cell, VIA, x0, y0, x0 + TRUNK, y1)
            widen(net, x0, x0 + TRUNK)
            self.cell.add_pin(net, "met1", x0, -self.gap_y, x0 + TRUNK, -self.gap_y + PIN)
        for net, (y0, y1, x0, x1) in buses.items():
            self.put(net, "met2", (x0, y0, x1, y1))

    def pin_columns(self):
        """x of each bottom-plate pin, in the order of the nets, spread over the free channels."""
        taken = {spine for (net, spine) in self.spines if self.nodes[net].exit == "bottom"}
        channels = [k for k in range(self.columns + 1) if k not in taken]
        count = len(self.bottom_nets)
        slots = []
        for k in channels:
            left = k * self.pitch - self.gap_x
            if count <= len(channels):
                slots.append([left + half_on_grid(self.gap_x - TRUNK)])
            else:
                first = left + half_on_grid(self.gap_x - 2 * TRUNK - TRACK)
                slots.append([first, first + TRUNK + TRACK])
        flat = [x for group in slots for x in group]
        if count > len(flat):
            raise RouteError(f"{count} bottom-plate pins don't fit in {len(channels)} channels")
        if count == 1:
            return [flat[len(flat) // 2]]
        return [flat[round(index * (len(flat) - 1) / (count - 1))] for index in range(count)]


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def clipped(rect, box):
    return (max(rect[0], box[0]), max(rect[1], box[1]), min(rect[2], box[2]), min(rect[3], box[3]))


def check_routes(drawing):
    """Refuse met4 over a plate of another net, unequal top-plate metal and routes under a clear group."""
    sites = drawing.sites
    for net, layer, rect in drawing.drawn:
        for site in sites:
            if not overlap(rect, site.plate):
                continue
            if layer == "met4" and net not in (site.top, site.bottom):
                raise RouteError(f"met4 of {net} at {tuple(um(v) for v in rect)} um lies over "
                                 f"{drawing.name(site)}")
            clear = not site.dummy and drawing.groups[site.key].clear_below
            if clear and layer in ("met1", "met2") and net != drawing.shield:
                raise RouteError(f"{layer} of {net} runs under {drawing.name(site)}, which keeps its underside clear")

    shapes = {}
    for site in sites:
        if site.dummy:
            continue
        x, y = site.plate[:2]
        down = drawing.nodes[site.top].stub == "down"
        own = []
        for net, layer, rect in drawing.drawn:
            if layer == "met4" and net == site.top and overlap(rect, site.plate):
                x0, y0, x1, y1 = clipped(rect, site.plate)
                if down:
                    y0, y1 = drawing.height - (y1 - y), drawing.height - (y0 - y)
                    own.append((x0 - x, y0, x1 - x, y1))
                else:
                    own.append((x0 - x, y0 - y, x1 - x, y1 - y))
        shapes[site] = tuple(sorted(own))
    if len(set(shapes.values())) > 1:
        first, *rest = shapes
        odd = next(site for site in rest if shapes[site] != shapes[first])
        raise RouteError(f"{drawing.name(odd)} carries other top-plate metal than {drawing.name(first)}")
