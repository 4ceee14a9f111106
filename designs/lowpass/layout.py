import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kotprim import route, tech, views  # noqa: E402
from kotprim.cell import Canvas, Cell  # noqa: E402
from kotprim.cli import CaseError, load_case  # noqa: E402
from kotprim.primitives.guardring import draw_ring  # noqa: E402

CELLS = ROOT / "designs/lowpass/cells"
SCHEMATIC = ROOT / "designs/lowpass/lowpass.spice"
OUT = ROOT / "build/parts"
BLOCK_GDS = ROOT / "build/gds/lowpass.gds"
BLOCK_LEF = ROOT / "build/block/lowpass.lef"

# FLOORPLAN
# Each part with MOS devices is two rows of its cells about one routing channel. The lower row is mirrored, so
# that the buses of both rows face the channel. Differential halves stand one above the other, so that each pair
# of nets sees the same cells and the same length of channel.
ROWS = {
    "lp_gm": (["xpair"], ["xtail"]),
    "lp_loads": (["xlfp", "xlcp", "xlyfp", "xlycp", "xlop"], ["xlfn", "xlcn", "xlyfn", "xlycn", "xlon"]),
    "lp_cmfb": (["xsense", "xload"], ["xamp", "xtail"]),
    "lp_bias": (["xsup1", "xsup2", "xsuk", "xrefp", "xdcopy", "xdnb", "xdpbn", "xdpb"],
                ["xrefn1", "xrefn8", "xrefr", "xsus", "xbypg", "xbypb", "xbynb", "xcrp", "xcrn", "xcrr"]),
}
PAIRS = {
    "lp_gm": [("d1", "d2"), ("g1", "g2")],
    "lp_loads": [("inp", "inn"), ("yp", "yn"), ("outp", "outn")],
    "lp_cmfb": [("p", "n")],
    "lp_bias": [],
}
MIRRORED = ("lp_loads",)             # parts whose differential halves stand one above the other
SINGLE = ("lp_c2", "lp_c3", "lp_ccomp")   # parts that are one kotprim cell each
USES = {"vdd": "POWER", "vss": "GROUND"}

GAP = 2000              # between cells of a row; more than nwell.2a, so the wells of two pmos cells never come close
CLEARANCE = 1000        # between a row and the channel
STUB = 300              # met2 from a bus to its track
STUB_PITCH = 520         # the met2 pads of two via2 on one track keep m2.2 between them
TRACK = 400             # met3 track in the channel
TRACK_PITCH = 800
PIN = 1000              # length of a port's pin at the part's left edge


class LayoutError(RuntimeError):
    pass


# SCHEMATIC

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple[str, ...]


def subcircuits(text: str) -> dict[str, tuple[list[str], list[Instance]]]:
    """Ports and instances of every subcircuit of the block's netlist."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].lower().startswith("x"):
            found[name][1].append(Instance(words[0].lower(), words[-1], tuple(words[1:-1])))
    return found


# CELLS

def kotprim_cell(name: str, cache: dict[str, Cell]) -> Cell:
    if name not in cache:
        try:
            cache[name] = load_case(CELLS / f"{name}.toml").build()
        except CaseError as error:
            raise LayoutError(str(error)) from None
    return cache[name]


def placement(cell: Cell, x: int, y: int, mirror: str = "") -> kdb.Trans:
    """The transformation that puts the cell's boundary with its lower left corner at x, y, mirrored about the x
    axis ("x"), the y axis ("y") or not at all."""
    box = cell.boundary
    if mirror == "x":
        return kdb.Trans(kdb.Trans.M0, x - box.left, y + box.top)
    if mirror == "y":
        return kdb.Trans(kdb.Trans.M90, x + box.right, y - box.bottom)
    return kdb.Trans(kdb.Trans.R0, x - box.left, y - box.bottom)


def place(canvas: Canvas, cell: Cell, trans: kdb.Trans) -> kdb.Trans:
    """An instance of the cell, copied into the canvas's layout the first time it is placed."""
    if trans.disp.x % tech.GRID or trans.disp.y % tech.GRID:
        corner = cell.boundary.transformed(trans).p1
        raise LayoutError(f"{canvas.top.name}: {cell.name} would stand at {tech.um(corner.x)}, {tech.um(corner.y)} "
                          f"um, off the {tech.GRID} nm grid")
    if canvas.layout.has_cell(cell.name):
        index = canvas.layout.cell_by_name(cell.name)
    else:
        copy = canvas.layout.create_cell(cell.name)
        copy.copy_tree(cell.top)
        index = copy.cell_index()
    canvas.top.insert(kdb.CellInstArray(index, trans))

    # The cell's metal is an obstruction of the abstract above it.
    for layer, shape in cell.obstructions + [pin for pins in cell.pins.values() for pin in pins]:
        canvas.shapes.append((layer, shape.transformed(trans), None))
    return trans


def apart(name: str, boxes: dict[str, kdb.Box]):
    """Refuses a placement in which two of the boxes overlap. Boxes may abut."""
    for (first, one), (second, other) in itertools.combinations(boxes.items(), 2):
        if one.overlaps(other):
            both = one & other
            raise LayoutError(f"{name}: {first} and {second} overlap by {tech.um(both.width())} by "
                              f"{tech.um(both.height())} um at {tech.um(both.left)}, {tech.um(both.bottom)} um")


# CHANNEL

@dataclass
class Stub:
    """A met2 line from one cell's buses of a net down or up to the net's track."""

    net: str
    low: int                # allowed x of the line, from low to high
    high: int
    buses: list[int]        # y of every bus of the net that the line takes a via from
    track: int = 0
    x: int | None = None

    @property
    def span(self) -> tuple[int, int]:
        ends = self.buses + [self.track]
        return min(ends) - STUB_PITCH, max(ends) + STUB_PITCH


def facing(boxes: list[kdb.Box], channel_y: int) -> kdb.Box:
    """The horizontal piece of a port's metal nearest the channel."""
    flat = [box for box in boxes if box.width() > box.height()]
    if not flat:
        raise LayoutError("a port has no horizontal bus to take a via")
    return min(flat, key=lambda box: abs(box.center().y - channel_y))


def assign(stubs: list[Stub]):
    """Gives every stub the least x from which it keeps STUB_PITCH from every stub whose span it shares,
    earliest deadline first."""
    placed = []
    for stub in sorted(stubs, key=lambda item: (item.high, item.low)):
        low, high = stub.span
        x = -(-stub.low // tech.GRID) * tech.GRID
        while True:
            clash = [other.x for other in placed if abs(other.x - x) < STUB_PITCH
                     and other.span[0] < high and low < other.span[1]]
            if not clash:
                break
            x = max(clash) + STUB_PITCH
        if x > stub.high:
            raise LayoutError(f"no room for the stub of {stub.net} between {tech.um(stub.low)} and "
                              f"{tech.um(stub.high)} um")
        stub.x = x
        placed.append(stub)


def track_order(nets: list[str], pairs: list[tuple[str, str]]) -> list[str]:
    """Nets in channel order, each differential pair on two neighbouring tracks."""
    order, paired = [], {net for pair in pairs for net in pair}
    for first, second in pairs:
        order += [net for net in (first, second) if net in nets]
    return order + sorted(net for net in nets if net not in paired)


def mirrored_order(nets: list[str], pairs: list[tuple[str, str]]) -> list[str]:
    """Nets in channel order from the top, the first nets of the pairs from the top edge down and the second nets
    from the bottom edge up, so that halves standing in the two rows have stubs of equal length and mirrored
    neighbours."""
    present = [(first, second) for first, second in pairs if first in nets and second in nets]
    paired = {net for pair in present for net in pair}
    middle = sorted(net for net in nets if net not in paired)
    return [first for first, _ in present] + middle + [second for _, second in reversed(present)]


def axis_slots(left: list[str], right: list[str], pairs: list[tuple[str, str]],
               rest: list[str]) -> tuple[list[str | None], list[str | None]]:
    """Slots of the two channels of an axis. A pair whose nets stand one in each column is split about the axis,
    each net beside the axis with a shield on its outer side, so that the two halves mirror each other. Any other
    pair must have both nets in one channel."""
    split = []
    for first, second in pairs:
        if first in left and second in right and first not in right and second not in left:
            split.append((first, second))
        elif second in left and first in right and first not in left and second not in right:
            split.append((second, first))
        else:
            for nets, side in ((left, "left"), (right, "right")):
                if (first in nets) != (second in nets):
                    raise LayoutError(f"the {side} channel of an axis holds only one net of the pair {first}, "
                                      f"{second}")
    alone = {net for pair in split for net in pair}
    inner_left = [item for first, _ in reversed(split) for item in (None, first)]
    inner_right = [item for _, second in split for item in (second, None)]
    left_slots = shielded_order([net for net in left if net not in alone], pairs, rest) if left else []
    right_slots = shielded_order([net for net in right if net not in alone], pairs, rest) if right else []
    if split:
        left_slots, right_slots = left_slots + inner_left, inner_right[:-1] + right_slots
    return left_slots, right_slots


def shielded_order(nets: list[str], pairs: list[tuple[str, str]], rest: list[str]) -> list[str | None]:
    """Slots of a channel: each differential pair between two shields (None), so that both of its nets see the same
    neighbours, then the other nets in the order of rest, and any left over."""
    order: list[str | None] = [None]
    paired = set()
    for first, second in pairs:
        if first in nets and second in nets:
            order += [first, second, None]
            paired |= {first, second}
    others = [net for net in nets if net not in paired]
    return order + [net for net in rest if net in others] + sorted(net for net in others if net not in rest)


# PARTS

def draw_part(name: str, parts: dict, cache: dict[str, Cell], layout: kdb.Layout | None = None) -> Cell:
    ports, instances = parts[name]
    by_name = {instance.name: instance for instance in instances}
    top_row, bottom_row = ROWS[name]
    if sorted(top_row + bottom_row) != sorted(by_name):
        raise LayoutError(f"{name}: the floorplan places {sorted(top_row + bottom_row)}, the netlist holds "
                          f"{sorted(by_name)}")
    canvas = Canvas(name, layout)

    # NETS OF EVERY PORT OF EVERY CELL
    connections = []
    for instance in instances:
        cell = kotprim_cell(instance.cell, cache)
        if len(cell.ports) != len(instance.nets):
            raise LayoutError(f"{name}.{instance.name}: {len(instance.nets)} nets for the {len(cell.ports)} ports "
                              f"of {cell.name}")
        connections.append((instance, cell))
    nets = sorted({net for instance in instances for net in instance.nets})
    for pair in PAIRS[name]:
        if not set(pair) <= set(nets):
            raise LayoutError(f"{name}: the pair {pair[0]}, {pair[1]} is not two nets of the part")
    order = mirrored_order(nets, PAIRS[name]) if name in MIRRORED else track_order(nets, PAIRS[name])

    # PLACEMENT
    channel = len(order) * TRACK_PITCH
    bottom_height = max(kotprim_cell(by_name[item].cell, cache).boundary.height() for item in bottom_row)
    channel_bottom = bottom_height + CLEARANCE
    channel_top = channel_bottom + channel
    transforms, boxes = {}, {}
    for row, mirrored in ((bottom_row, True), (top_row, False)):
        x = 0
        for item in row:
            cell = kotprim_cell(by_name[item].cell, cache)
            height = cell.boundary.height()
            y = bottom_height - height if mirrored else channel_top + CLEARANCE
            transforms[item] = place(canvas, cell, placement(cell, x, y, "x" if mirrored else ""))
            boxes[item] = kdb.Box(x, y, x + cell.boundary.width(), y + height)
            x += cell.boundary.width() + GAP
    cells = list(boxes.values())
    apart(name, boxes | {"the channel": kdb.Box(min(box.left for box in cells), channel_bottom,
                                                max(box.right for box in cells), channel_top)})

    # STUBS
    # One line for each net of each cell, with a via on every bus of that net that it crosses.
    track_y = {net: channel_top - TRACK_PITCH // 2 - k * TRACK_PITCH for k, net in enumerate(order)}
    centre = (channel_bottom + channel_top) // 2
    stubs = []
    margin = tech.rule("via1") // 2 + tech.rule("m1_via1_end")
    for instance, cell in connections:
        buses = {}
        for port, net in zip(cell.ports, instance.nets):
            bus = facing([box.transformed(transforms[instance.name]) for _, box in cell.pins[port]], centre)
            buses.setdefault(net, []).append(bus)
        for net, found in buses.items():
            low = max(bus.left for bus in found) + margin
            high = min(bus.right for bus in found) - margin
            stubs.append(Stub(net, low, high, [bus.center().y for bus in found], track_y[net]))
    assign(stubs)

    # TRACKS
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub.net, (stub.x, stub.x))
        spans[stub.net] = (min(low, stub.x), max(high, stub.x))
    for first, second in PAIRS[name]:
        low = min(spans[first][0], spans[second][0])
        high = max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = (low, high)
    left = min(box.left for box in boxes.values()) - PIN - CLEARANCE
    for net in order:
        low, high = spans[net]
        start = left + TRACK // 2 if net in ports else low - TRACK // 2
        route.wire(canvas, "met3", [(start, track_y[net]), (high + TRACK // 2, track_y[net])], TRACK, net)
        if net in ports:
            canvas.label(tech.MET3, kdb.Box(left, track_y[net] - TRACK // 2, left + PIN, track_y[net] + TRACK // 2),
                         net)
    for stub in stubs:
        for bus in stub.buses:
            route.via_stack(canvas, stub.x, bus, "met1", "met2", stub.net, along="x")
        far = max(stub.buses, key=lambda bus: abs(bus - stub.track))
        route.wire(canvas, "met2", [(stub.x, far), (stub.x, stub.track)], STUB, stub.net)
        route.via_stack(canvas, stub.x, stub.track, "met2", "met3", stub.net, along="x")

    boundary = kdb.Box(left, 0, max(box.right for box in boxes.values()), max(box.top for box in boxes.values()))
    cell = canvas.finish(ports, part_netlist(name, parts, cache), boundary, pin_layer="met3")
    cell.uses.update({port: use for port, use in USES.items() if port in ports})
    return cell


# BLOCK
# The parts stand in pairs of columns about vertical axes, from left to right across the block, each column with its
# ports towards its axis: the left column of a pair mirrored about the y axis, the right one as drawn. Each column
# has its own channel of met2 tracks beside its axis, and met3 lines run from the ports to them. A net of more than
# one channel joins its tracks with a met3 bridge below the columns, where no line runs.
COLUMNS = (
    (["xc2", "xloads", "xcc"], ["xc3", "xbias"]),
    (["xcmfb1", "xgr", "xg2"], ["xcmfb2", "xg1", "xgo"]),
)   # each axis as its left and right column, from left to right; each column from top to bottom
BLOCK_PAIRS = [("inp", "inn"), ("yp", "yn"), ("outp", "outn"), ("sm1", "sm2")]
INNER = ("yp", "yn", "sm1", "sm2")     # nets of the top that the benches reach, labelled beside the ports but no pins
# The gate of the input loop, cmg1, stands at the end beside vdd, which a step of vdd must reach so that the input
# loads follow it, and the gate of the y loop, cmg2, two nets away with pb and vdd between them. On the long bridges
# of two axes the two gates side by side coupled 30 fF, and a step of the inputs' common mode reached the y loop
# through it. nb stands beside vss, so that a step of vdd does not reach the tails' nb (doc/lowpass_layout.md).
BIAS_ORDER = ["cmref", "nb", "vss", "cmg2", "pb", "vdd", "cmg1"]
PART_GAP = 3000         # between parts of a column, and between the columns of two axes
BAND = 2000             # between the columns and the bridges
RING_GAP = 2000         # between everything inside and the block's p-tap ring
RING = 410


@dataclass
class Access:
    """Where a line leaves a placed part: a port's met3 at the part's side towards the axis, or a vertical bus
    whose foot a staircase takes down below the part."""

    net: str
    box: kdb.Box
    below: bool


def middle(low: int, high: int) -> int:
    """The middle of low and high on the manufacturing grid, rounded down."""
    return (low + high) // 2 // tech.GRID * tech.GRID


def access(cell: Cell, port: str, trans: kdb.Trans, net: str) -> Access:
    boxes = [box for layer, box in cell.pins[port] if layer == "met3"]
    edge = [box for box in boxes if box.left == cell.boundary.left and box.width() >= box.height()]
    if edge:
        return Access(net, min(edge, key=lambda box: box.bottom).transformed(trans), False)
    feet = [box for box in boxes if box.height() > box.width()]
    if feet:
        return Access(net, min(feet, key=lambda box: box.bottom).transformed(trans), True)
    raise LayoutError(f"{cell.name}: port {port} has no met3 at its side or foot")


@dataclass
class Channel:
    """The tracks beside one column, the column's parts and the side of the axis it stands on."""

    name: str
    parts: list[str]
    mirrored: bool                  # a left column, mirrored, with its channel on its right
    slots: list[str | None]
    x: list[int]                    # centre of every slot
    edge: int = 0                   # the column's side towards the channel

    @property
    def tracks(self) -> dict[str, int]:
        return {net: x for net, x in zip(self.slots, self.x) if net}

    @property
    def shields(self) -> list[int]:
        return [x for net, x in zip(self.slots, self.x) if net is None]

    @property
    def axis(self) -> int:
        """The x of its track nearest the axis."""
        return max(self.x) if self.mirrored else min(self.x)


def draw_block(parts: dict, cache: dict[str, Cell]) -> Cell:
    ports, instances = parts["lowpass"]
    by_name = {instance.name: instance for instance in instances}
    floorplan = sorted(item for axis in COLUMNS for column in axis for item in column)
    if floorplan != sorted(by_name):
        raise LayoutError(f"lowpass: the floorplan places {floorplan}, the netlist holds {sorted(by_name)}")
    canvas = Canvas("lowpass")
    drawn = {}
    for instance in instances:
        if instance.cell not in drawn:
            drawn[instance.cell] = draw_part(instance.cell, parts, cache, canvas.layout) if instance.cell in ROWS \
                else kotprim_cell(instance.cell, cache)
    for instance in instances:
        cell = drawn[instance.cell]
        if len(cell.ports) != len(instance.nets):
            raise LayoutError(f"lowpass.{instance.name}: {len(instance.nets)} nets for the {len(cell.ports)} ports "
                              f"of {cell.name}")

    def box_of(item: str) -> kdb.Box:
        return drawn[by_name[item].cell].boundary

    # CHANNELS
    # The columns of an axis stand their channels one pitch apart; an empty column has no channel.
    channels, x = [], 0
    for number, (left, right) in enumerate(COLUMNS, start=1):
        nets = [sorted({net for item in column for net in by_name[item].nets}) for column in (left, right)]
        try:
            sides = axis_slots(*nets, BLOCK_PAIRS, BIAS_ORDER)
        except LayoutError as error:
            raise LayoutError(f"lowpass: axis {number}: {error}") from None
        for column, mirrored, slots in ((left, True, sides[0]), (right, False, sides[1])):
            width = max((box_of(item).width() for item in column), default=0)
            side = "left" if mirrored else "right"
            if mirrored:
                edge = x + width
                start = edge + CLEARANCE + PIN
                x = start + len(slots) * TRACK_PITCH + TRACK_PITCH
            else:
                start = x
                edge = start + len(slots) * TRACK_PITCH + CLEARANCE + PIN
                x = edge + width + PART_GAP
            channels.append(Channel(f"the {side} channel of axis {number}", column, mirrored, slots,
                                    [start + k * TRACK_PITCH + TRACK_PITCH // 2 for k in range(len(slots))], edge))

    # PLACEMENT
    # Each column is stacked downwards from the same top, against its channel.
    heights = [sum(box_of(item).height() for item in channel.parts) + PART_GAP * (len(channel.parts) - 1)
               for channel in channels]
    top = max(heights)
    placed = {}
    for channel in channels:
        y = top
        for item in channel.parts:
            cell = drawn[by_name[item].cell]
            y -= cell.boundary.height()
            x = channel.edge - cell.boundary.width() if channel.mirrored else channel.edge
            placed[item] = place(canvas, cell, placement(cell, x, y, "y" if channel.mirrored else ""))
            y -= PART_GAP
    boxes = {item: box_of(item).transformed(placed[item]) for item in placed}
    low = min(box.bottom for box in boxes.values())
    for channel in channels:
        if channel.slots:
            boxes[channel.name] = kdb.Box(min(channel.x) - TRACK_PITCH // 2, low,
                                          max(channel.x) + TRACK_PITCH // 2, top)
    apart("lowpass", boxes)

    # LINES FROM THE PORTS
    # A staircase runs below its part, so only the lowest part of a column may have feet; its steps are ordered
    # from the foot nearest the axis, which turns highest, so that no step crosses another. The stairs and the
    # bridges stand below the lowest part of every column, whose ports may stand well above its foot.
    lines, steps = [], {}
    for channel in channels:
        for item in channel.parts:
            instance, cell = by_name[item], drawn[by_name[item].cell]
            for port, net in zip(cell.ports, instance.nets):
                found = access(cell, port, placed[item], net)
                if found.below and item != channel.parts[-1]:
                    raise LayoutError(f"lowpass: {item} reaches {net} only below it, so it must stand lowest in its "
                                      f"column")
                lines.append((channel, found))
        feet = sorted((item for owner, item in lines if owner is channel and item.below),
                      key=lambda item: abs(middle(item.box.left, item.box.right) - channel.axis))
        steps.update({id(item): k for k, item in enumerate(feet)})
    stair = min([low] + [item.box.bottom for _, item in lines]) - BAND
    bridge_top = stair - BAND
    ends = {}
    for channel, item in lines:
        x_track = channel.tracks[item.net]
        if item.below:
            y = stair - steps[id(item)] * TRACK_PITCH
            x = middle(item.box.left, item.box.right)
            route.wire(canvas, "met3", [(x, item.box.bottom), (x, y), (x_track, y)], TRACK, item.net)
        else:
            y = middle(item.box.bottom, item.box.top)
            width = min(2 * (y - item.box.bottom), 2 * TRACK)
            side = item.box.right if x_track > item.box.center().x else item.box.left
            route.wire(canvas, "met3", [(side, y), (x_track, y)], width, item.net)
        route.via_stack(canvas, x_track, y, "met2", "met3", item.net, along="x")
        ends.setdefault((channel.name, item.net), []).append(y)
    if steps:
        bridge_top = min(bridge_top, stair - max(steps.values()) * TRACK_PITCH - TRACK_PITCH - BAND)

    # BRIDGES AND TRACKS
    # The bridges stand in the order of a channel, each pair between two vss lines, because a bridge runs the width
    # of the block beside its neighbours. Both bridges of a pair span the tracks of both its nets, so that they are
    # as long where the pair is split about an axis.
    shields = [x for channel in channels for x in channel.shields]
    bridged = []
    for channel in channels:
        for net in channel.tracks:
            if net not in bridged and sum(net in other.tracks for other in channels) > 1:
                bridged.append(net)
    if "vss" not in bridged:
        raise LayoutError("lowpass: the shields need vss in more than one channel")
    levels = shielded_order(bridged, BLOCK_PAIRS, BIAS_ORDER)
    level_y = [bridge_top - TRACK_PITCH // 2 - k * TRACK_PITCH for k in range(len(levels))]
    bridge_y = {net: y for net, y in zip(levels, level_y) if net}
    guards = [y for net, y in zip(levels, level_y) if net is None]
    floor = bridge_top - len(levels) * TRACK_PITCH - BAND
    reach = {net: [channel.tracks[net] for channel in channels if net in channel.tracks] for net in bridged}
    reach["vss"] = reach["vss"] + shields
    for first, second in BLOCK_PAIRS:
        if first in bridged and second in bridged:
            reach[first] = reach[second] = reach[first] + reach[second]
    for net in bridged:
        start, end = min(reach[net]), max(reach[net])
        route.wire(canvas, "met3", [(start, bridge_y[net]), (end, bridge_y[net])], TRACK, net)
        for channel in channels:
            if net in channel.tracks:
                route.via_stack(canvas, channel.tracks[net], bridge_y[net], "met2", "met3", net, along="x")
                ends[(channel.name, net)].append(bridge_y[net])
    for y in guards:
        route.wire(canvas, "met3", [(min(reach["vss"]), y), (max(reach["vss"]), y)], TRACK, "vss")

    # SHIELDS
    # Each shield is a vss track that runs the height of the channel, so that the two nets of a pair see the same
    # neighbours and no other pair. It takes a via on the vss bridge and on every vss line between the bridges.
    roof = max(y for ys in ends.values() for y in ys)
    for x in shields:
        route.wire(canvas, "met2", [(x, min(guards + [bridge_y["vss"]])), (x, roof)], TRACK, "vss")
        for y in guards + [bridge_y["vss"]]:
            route.via_stack(canvas, x, y, "met2", "met3", "vss", along="x")

    # RING
    inner = canvas.top.bbox()
    inner = kdb.Box(inner.left, floor, inner.right, inner.top).enlarged(RING_GAP, RING_GAP)
    outer = draw_ring(canvas, inner, "ptap", RING, "vss")

    # PORTS
    # Ports and the inner nets of the benches are labelled where their tracks of the first channel cross the ring
    # to the edge. The inner nets take text alone, so that an extraction names them without making them ports of
    # the block.
    pinned = list(ports) + list(INNER)
    first = channels[0]
    missing = [net for net in pinned if net not in first.tracks]
    if missing:
        raise LayoutError(f"lowpass: {', '.join(missing)} must reach the left column of the first axis, where the "
                          f"pins stand")
    # The two tracks of a pair run the same height, within a channel or split about an axis.
    spans = {key: (min(ys), max(ys)) for key, ys in ends.items()}
    for number in range(0, len(channels), 2):
        left, right = channels[number], channels[number + 1]
        for one, other in BLOCK_PAIRS:
            for a, b in ((left, left), (right, right), (left, right), (right, left)):
                split = a is not b and other not in a.tracks and one not in b.tracks
                if one in a.tracks and other in b.tracks and (a is b or split):
                    keys = (a.name, one), (b.name, other)
                    spans[keys[0]] = spans[keys[1]] = (min(spans[keys[0]][0], spans[keys[1]][0]),
                                                       max(spans[keys[0]][1], spans[keys[1]][1]))
    for channel in channels:
        for net, x in channel.tracks.items():
            low, high = spans[(channel.name, net)]
            if channel is first and net in pinned:
                low = outer.bottom + TRACK // 2
            route.wire(canvas, "met2", [(x, low), (x, high)], TRACK, net)
    for net in pinned:
        x = first.tracks[net]
        canvas.label(tech.MET2, kdb.Box(x - TRACK // 2, outer.bottom, x + TRACK // 2, outer.bottom + PIN), net,
                     pin=net in ports)
    route.via_stack(canvas, first.tracks["vss"], outer.bottom + RING // 2, "met1", "met2", "vss", along="y")

    # ABSTRACT
    # The abstract obstructs the whole block up to met5, because the top plates of C2 and C3 are met4 on the
    # high-impedance input and y nodes. Only the pins at the lower edge are left open, each with its way out.
    cell = canvas.finish(ports, "", outer, pin_layer="met2", labelled=True)
    cell.uses.update({port: use for port, use in USES.items() if port in ports})
    cell.covered = tech.ABSTRACT
    return cell


def part_netlist(name: str, parts: dict, cache: dict[str, Cell]) -> str:
    """The part's subcircuit after the subcircuits of its cells."""
    ports, instances = parts[name]
    cells = sorted({instance.cell for instance in instances})
    text = [kotprim_cell(cell, cache).netlist for cell in cells]
    text.append(f".subckt {name} {' '.join(ports)}")
    text += [f"{instance.name} {' '.join(instance.nets)} {instance.cell}" for instance in instances]
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def parts_of(text: str) -> dict:
    parts = subcircuits(text)
    missing = [name for name in ROWS if name not in parts]
    if missing:
        raise LayoutError(f"{SCHEMATIC}: no subcircuit {', '.join(missing)}")
    return parts


def build(out: Path = OUT) -> list[Path]:
    parts = parts_of(SCHEMATIC.read_text())
    cache: dict[str, Cell] = {}
    files = {}
    for name in list(ROWS) + list(SINGLE):
        cell = draw_part(name, parts, cache) if name in ROWS else kotprim_cell(name, cache)
        files.update(views.files(cell, out, SCHEMATIC.relative_to(ROOT).as_posix()))
    return views.install(files)


def build_block(gds: Path = BLOCK_GDS, lef: Path = BLOCK_LEF) -> list[Path]:
    """The GDS and LEF of lowpass; its netlist is the schematic's, which sizing.py writes."""
    cell = draw_block(parts_of(SCHEMATIC.read_text()), {})
    source = SCHEMATIC.relative_to(ROOT).as_posix()
    return views.install({gds: views.gds(cell), lef: views.lef(cell, source).encode()})


def main() -> int:
    parser = argparse.ArgumentParser(description="draw the parts of lowpass, or the block from them")
    parser.add_argument("what", choices=("parts", "block"))
    parser.add_argument("--out", type=Path, default=OUT, help="the folder of the parts' views")
    arguments = parser.parse_args()
    try:
        for path in build(arguments.out) if arguments.what == "parts" else build_block():
            print(path)
    except (LayoutError, OSError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    except views.Stopped as stop:
        print(f"layout: {stop}; the earlier views are as they were", file=sys.stderr)
        return 128 + stop.number
    return 0


if __name__ == "__main__":
    sys.exit(main())
