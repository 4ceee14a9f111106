import math
import numbers
from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .cell import Canvas
from .tech import rule


def spread(lo: int, hi: int, end: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in lo..hi, kept `end` inside both ends and centred."""
    room = (hi - lo) - 2 * end
    if room < size:
        raise ValueError(f"no room for a {size} nm cut between {lo} and {hi} nm with {end} nm enclosure")
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    offset = ((hi - lo - span) // 2) // tech.GRID * tech.GRID
    return [lo + offset + k * (size + space) for k in range(count)]


def cut(canvas: Canvas, layer: tech.Layer, size: int, cx: int, cy: int) -> tuple[int, int, int, int]:
    half = size // 2
    box = (cx - half, cy - half, cx - half + size, cy - half + size)
    canvas.box(layer, *box)
    return box


# RULES OF EACH LAYER

@dataclass(frozen=True)
class Metal:
    width: str
    space: str
    area: str
    wide_space: str | None


@dataclass(frozen=True)
class Via:
    layer: tech.Layer
    size: str
    space: str
    below: tuple[str, str]      # enclosure by the lower metal on all sides, and on two adjacent sides
    above: tuple[str, str]      # the same by the upper metal


METALS = {
    "li1": Metal("li_width", "li_space", "li_area", None),
    "met1": Metal("m1_width", "m1_space", "m1_area", "m1_wide_space"),
    "met2": Metal("m2_width", "m2_space", "m2_area", "m2_wide_space"),
    "met3": Metal("m3_width", "m3_space", "m3_area", "m3_wide_space"),
    "met4": Metal("m4_width", "m4_space", "m4_area", "m4_wide_space"),
}

# The kit has no rule on two adjacent sides for li1 over mcon, met3 over via2 or met4 over via3, so there the
# all-round rule stands for both.
VIAS = {
    ("li1", "met1"): Via(tech.MCON, "mcon", "mcon_space", ("li_mcon", "li_mcon"), ("m1_mcon", "m1_mcon_end")),
    ("met1", "met2"): Via(tech.VIA1, "via1", "via1_space", ("m1_via1", "m1_via1_end"), ("m2_via1", "m2_via1_end")),
    ("met2", "met3"): Via(tech.VIA2, "via2", "via2_space", ("m2_via2_all", "m2_via2"),
                          ("m3_via2_all", "m3_via2_all")),
    ("met3", "met4"): Via(tech.VIA3, "via3", "via3_space", ("m3_via3_all", "m3_via3"), ("m4_via3", "m4_via3")),
}


# CHECKS

REACH = 10 ** 8     # nm from the origin, far beyond any die


def refuse(parameter: str, value, reason: str):
    # The repr of an array or a long list runs over several lines.
    raise ValueError(" ".join(f"{parameter} = {value!r}: {reason}".split()))


def limit(key: str) -> str:
    """A rule as a refusal quotes it."""
    entry = tech.RULES[key]
    if entry.text.endswith(", in nm2"):
        return f"the {entry.text.removesuffix(', in nm2')} of {entry.value} nm2 ({entry.name})"
    return f"the {entry.text} of {entry.value} nm ({entry.name})"


def integer(value) -> bool:
    """A whole number, a NumPy integer among them, but not a bool."""
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def coordinate(parameter: str, value) -> int:
    if not integer(value):
        refuse(parameter, value, "must be a whole number of nm")
    value = int(value)
    if abs(value) > REACH:
        refuse(parameter, value, f"lies over {REACH} nm from the origin")
    if value % tech.GRID:
        refuse(parameter, value, f"is off the {tech.GRID} nm manufacturing grid (x.1b)")
    return value


def within(parameter: str, value, edges, what: str):
    """Refuses a shape with an edge over REACH from the origin, before anything is drawn."""
    far = max(abs(edge) for edge in edges)
    if far > REACH:
        refuse(parameter, value, f"puts {what} at {far} nm from the origin, over {REACH} nm")


def sized(parameter: str, value, layer: str, width: int, height: int, what: str):
    """Refuses a shape of the layer narrower than its width rule or smaller than its area rule."""
    rules = METALS[layer]
    if min(width, height) < rule(rules.width):
        refuse(parameter, value, f"leaves {what} {width} by {height} nm, under {limit(rules.width)}")
    if width * height < rule(rules.area):
        refuse(parameter, value, f"leaves {what} of {width * height} nm2, under {limit(rules.area)}")


def metal(parameter: str, value, choices: tuple[str, ...] = tech.ROUTING) -> str:
    if not isinstance(value, str) or value not in choices:
        refuse(parameter, value, f"must be one of {', '.join(choices)}")
    return value


def width_of(parameter: str, value, layer: str) -> int:
    least = rule(METALS[layer].width)
    if value is None:
        return least
    value = coordinate(parameter, value)
    if value < least:
        refuse(parameter, value, f"is under {limit(METALS[layer].width)}")
    return value


def count(parameter: str, value) -> int:
    if not integer(value) or value < 1:
        refuse(parameter, value, "must be a whole number of cuts, one or more")
    return int(value)


def axis(parameter: str, value, optional: bool = False) -> str | None:
    if value is None and optional:
        return None
    if value not in ("x", "y"):
        refuse(parameter, value, 'must be "x", "y" or None' if optional else 'must be "x" or "y"')
    return value


def halves(width: int) -> tuple[int, int]:
    """A width split about a centre line so that both edges stay on the grid."""
    low = (width // 2) // tech.GRID * tech.GRID
    return low, width - low


def grow(box: kdb.Box, width: int, height: int) -> kdb.Box:
    """The box widened about its middle to at least width by height."""
    dx, dy = max(0, width - box.width()), max(0, height - box.height())
    left, bottom = halves(dx)[0], halves(dy)[0]
    return kdb.Box(box.left - left, box.bottom - bottom, box.right + dx - left, box.top + dy - bottom)


def pad_edges(box: kdb.Box) -> tuple[int, int, int, int]:
    return box.left, box.bottom, box.right, box.top


# VIA STACKS

def block(via: Via, x: int, y: int, rows: int, columns: int) -> kdb.Box:
    """The outline of rows by columns cuts of `via` centred on (x, y)."""
    size, space = rule(via.size), rule(via.space)
    width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
    left, bottom = x - halves(width)[0], y - halves(height)[0]
    return kdb.Box(left, bottom, left + width, bottom + height)


def enclosed(outline: kdb.Box, enclosure: tuple[str, str], along: str | None) -> kdb.Box:
    """The least metal around a cut outline: the rule on two adjacent sides along `along` and the all-round rule
    across it, or the rule on two adjacent sides all round when `along` is None."""
    every, end = rule(enclosure[0]), rule(enclosure[1])
    dx, dy = {"x": (end, every), "y": (every, end), None: (end, end)}[along]
    return outline.enlarged(dx, dy)


def pad(layer: str, needs: list[kdb.Box], along: str | None) -> kdb.Box:
    """The box that holds every need, widened to the layer's width and area, long along `along` if given."""
    box = kdb.Box()
    for need in needs:
        box += need
    least = rule(METALS[layer].width)
    box = grow(box, least, least)

    area = rule(METALS[layer].area)
    width, height = box.width(), box.height()
    if width * height >= area:
        return box
    if along == "x":
        return grow(box, tech.snap_up(-(-area // height)), height)
    if along == "y":
        return grow(box, width, tech.snap_up(-(-area // width)))
    longer = max(width, height)
    other = tech.snap_up(-(-area // longer))
    if other <= longer:
        return grow(box, other, other)
    side = tech.snap_up(math.isqrt(area - 1) + 1)
    return grow(box, side, side)


def reach(x: int, y: int, layers: list[str], rows: int, columns: int):
    """Refuses cuts that would run over REACH from the origin, before a box of them is made."""
    for pair in zip(layers, layers[1:]):
        size, space = rule(VIAS[pair].size), rule(VIAS[pair].space)
        for parameter, number, centre in (("rows", rows, y), ("columns", columns, x)):
            low, high = halves(number * size + (number - 1) * space)
            far = max(abs(centre - low), abs(centre + high))
            if far > REACH:
                refuse(parameter, number, f"puts {VIAS[pair].layer.name} cuts at up to {far} nm from the origin, "
                                          f"over {REACH} nm")


def levels(bottom: str, top: str) -> list[str]:
    """The routing layers from bottom to top, both included."""
    low, high = sorted((tech.ROUTING.index(bottom), tech.ROUTING.index(top)))
    return list(tech.ROUTING[low:high + 1])


def plan(x: int, y: int, layers: list[str], rows: int, columns: int, along: str | None):
    """Cut outlines between neighbouring layers and the pad on each layer of a stack at (x, y)."""
    outlines = [block(VIAS[pair], x, y, rows, columns) for pair in zip(layers, layers[1:])]
    pads = {}
    for k, layer in enumerate(layers):
        needs = []
        if k > 0:
            needs.append(enclosed(outlines[k - 1], VIAS[(layers[k - 1], layer)].above, along))
        if k < len(layers) - 1:
            needs.append(enclosed(outlines[k], VIAS[(layer, layers[k + 1])].below, along))
        pads[layer] = pad(layer, needs, along)
    return outlines, pads


def draw_cuts(canvas: Canvas, via: Via, outline: kdb.Box, rows: int, columns: int):
    size, space = rule(via.size), rule(via.space)
    for row in range(rows):
        for column in range(columns):
            cut(canvas, via.layer, size, outline.left + column * (size + space) + size // 2,
                outline.bottom + row * (size + space) + size // 2)


def via_stack(canvas: Canvas, x: int, y: int, bottom: str, top: str, net: str | None = None, rows: int = 1,
              columns: int = 1, along: str | None = None) -> dict[str, kdb.Box]:
    """Cuts between `bottom` and `top` (two of li1, met1, met2, met3, met4) centred on (x, y) in nm, rows by columns
    of them on each level, and a pad on each layer. A pad keeps the larger of its two enclosure rules on every
    side, or with `along` ("x" or "y") only at both ends along that axis, so it is narrower across; it then grows
    to its layer's minimum area. Returns the pad of each layer by name."""
    x = coordinate("x", x)
    y = coordinate("y", y)
    metal("bottom", bottom)
    metal("top", top)
    if bottom == top:
        refuse("top", top, "is the bottom layer too, so the stack has no cut")
    rows = count("rows", rows)
    columns = count("columns", columns)
    axis("along", along, optional=True)

    layers = levels(bottom, top)
    reach(x, y, layers, rows, columns)
    outlines, pads = plan(x, y, layers, rows, columns, along)
    for layer in layers:
        within("rows, columns", (rows, columns), pad_edges(pads[layer]), f"an edge of the {layer} pad")
    for layer in layers:
        canvas.box(tech.LAYERS[layer], *pad_edges(pads[layer]), net=net)
    for pair, outline in zip(zip(layers, layers[1:]), outlines):
        draw_cuts(canvas, VIAS[pair], outline, rows, columns)
    return pads


# WIRES

def wire(canvas: Canvas, layer: str, points, width: int | None = None, net: str | None = None) -> list[kdb.Box]:
    """A wire on `layer` through `points`, two or more (x, y) in nm, each step along x or y. Each segment runs on
    by half the width past both of its points, so bends are filled. `width` in nm defaults to the layer's
    minimum. A wire of less than its layer's minimum area is refused. Returns one box per segment."""
    metal("layer", layer)
    width = width_of("width", width, layer)
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        refuse("points", points, "must be a list of two or more (x, y) points in nm")
    for k, point in enumerate(points):
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(integer(v) for v in point):
            refuse(f"points[{k}]", point, "must be an (x, y) pair of whole nm")
    points = [(int(x), int(y)) for x, y in points]
    for k, point in enumerate(points):
        if max(abs(point[0]), abs(point[1])) > REACH:
            refuse(f"points[{k}]", point, f"lies over {REACH} nm from the origin")
        if point[0] % tech.GRID or point[1] % tech.GRID:
            refuse(f"points[{k}]", point, f"is off the {tech.GRID} nm manufacturing grid (x.1b)")
        if k == 0:
            continue
        before = points[k - 1]
        if tuple(point) == tuple(before):
            refuse(f"points[{k}]", point, "repeats the point before it, which leaves a segment of no length")
        if point[0] != before[0] and point[1] != before[1]:
            refuse(f"points[{k}]", point, f"is diagonal from {tuple(before)}, and a wire only runs along x or y")

    low, high = halves(width)
    edges = [(min(x0, x1) - low, min(y0, y1) - low, max(x0, x1) + high, max(y0, y1) + high)
             for (x0, y0), (x1, y1) in zip(points, points[1:])]
    for k, box in enumerate(edges):
        within(f"points[{k + 1}]", points[k + 1], box, "an edge of the wire")
    outline = kdb.Region([kdb.Box(*box) for box in edges]).merged()
    if outline.area() < rule(METALS[layer].area):
        refuse("points", points, f"leave a {layer} wire of {outline.area()} nm2, under {limit(METALS[layer].area)}")
    return [canvas.box(tech.LAYERS[layer], *box, net=net) for box in edges]


# TRACKS

def least_space(layer: str, width: int) -> str:
    """The key of the spacing rule between lines of this width."""
    wide = METALS[layer].wide_space
    return wide if wide and width > rule("wide_width") else METALS[layer].space


def tracks(canvas: Canvas, layer: str, nets: list, start: int, end: int, first: int, along: str = "x",
           width: int | None = None, spacing: int | None = None, pitch: int | None = None) -> list[kdb.Box]:
    """Parallel tracks on `layer`, one per entry of `nets` (a net name or None), running along `along` from
    `start` to `end` in nm, the first centred on `first` across and each next one a pitch above it (along x) or
    right of it (along y). Give `pitch` or `spacing` in nm, or neither for the layer's minimum spacing. `width`
    in nm defaults to the layer's minimum. Tracks shorter than the layer's minimum width, or of less than its
    minimum area, are refused. Returns the tracks in order."""
    metal("layer", layer)
    if not isinstance(nets, (list, tuple)) or not nets:
        refuse("nets", nets, "must be a list of one or more net names")
    for k, net in enumerate(nets):
        if net is not None and not isinstance(net, str):
            refuse(f"nets[{k}]", net, "must be a net name or None")
    start = coordinate("start", start)
    end = coordinate("end", end)
    first = coordinate("first", first)
    if start == end:
        refuse("end", end, "equals start, which leaves tracks of no length")
    axis("along", along)
    width = width_of("width", width, layer)

    key = least_space(layer, width)
    if spacing is not None and pitch is not None:
        refuse("pitch", pitch, "is given with spacing; give one of them")
    if pitch is not None:
        pitch = coordinate("pitch", pitch)
        if pitch - width < rule(key):
            refuse("pitch", pitch, f"leaves {pitch - width} nm between {width} nm tracks, under {limit(key)}")
    else:
        if spacing is None:
            spacing = rule(key)
        spacing = coordinate("spacing", spacing)
        if spacing < rule(key):
            refuse("spacing", spacing, f"is under {limit(key)}")
        pitch = width + spacing

    low, high = halves(width)
    lo, hi = min(start, end), max(start, end)
    sized("end", end, layer, hi - lo, width, "tracks")
    every = []
    for k in range(len(nets)):
        centre = first + k * pitch
        edges = (lo, centre - low, hi, centre + high) if along == "x" else (centre - low, lo, centre + high, hi)
        within("pitch" if k else "first", pitch if k else first, edges, f"an edge of track {k}")
        every.append(edges)
    return [canvas.box(tech.LAYERS[layer], *edges, net=net) for edges, net in zip(every, nets)]


# STRAPS

def port_box(parameter: str, value) -> kdb.Box:
    if isinstance(value, kdb.Box):
        box = value
    elif isinstance(value, (list, tuple)) and len(value) == 4 and all(integer(v) and abs(v) <= REACH for v in value):
        box = kdb.Box(*(int(v) for v in value))
    else:
        refuse(parameter, value, "must be a klayout.db.Box or an (x0, y0, x1, y1) box in nm")
    if box.empty() or box.width() == 0 or box.height() == 0:
        refuse(parameter, value, "is a box of no area")
    return box


def holds(port: kdb.Box, outline: kdb.Box, enclosure: tuple[str, str]) -> bool:
    """Whether the port encloses a cut outline by the all-round rule, and by the rule on two adjacent sides on
    both ends along x or along y."""
    for way in ("x", "y"):
        need = enclosed(outline, enclosure, way)
        if port.contains(need.p1) and port.contains(need.p2):
            return True
    return False


def strap(canvas: Canvas, layer: str, ports: list, along: str, net: str | None = None, at: int | None = None,
          width: int | None = None, port_layer: str | None = None, rows: int = 1, columns: int = 1) -> kdb.Box:
    """A straight strap on `layer` along `along` ("x" or "y") across `ports`, boxes in nm on `port_layer` (by
    default the layer just below), with a via stack of rows by columns cuts down to the middle of each port.
    `at` is the strap's centre line in nm, by default the middle of the span across that all ports share;
    `width` in nm defaults to the stack's pad. The ports themselves take the lowest cuts, so each must hold
    their enclosure. Returns the strap."""
    metal("layer", layer, tech.ROUTING[1:])
    below = tech.ROUTING[:tech.ROUTING.index(layer)]
    if port_layer is None:
        port_layer = below[-1]
    metal("port_layer", port_layer, below)
    axis("along", along)
    rows = count("rows", rows)
    columns = count("columns", columns)
    if not isinstance(ports, (list, tuple)) or not ports:
        refuse("ports", ports, f"must be a list of one or more {port_layer} boxes")
    boxes = [port_box(f"ports[{k}]", port) for k, port in enumerate(ports)]

    # Centre line
    lows = [box.left if along == "y" else box.bottom for box in boxes]
    highs = [box.right if along == "y" else box.top for box in boxes]
    if at is None:
        if max(lows) >= min(highs):
            refuse("ports", ports, f"share no span across a strap along {along}")
        at = (max(lows) + min(highs)) // 2 // tech.GRID * tech.GRID
    at = coordinate("at", at)

    # Stacks
    layers = levels(port_layer, layer)
    lowest = VIAS[(layers[0], layers[1])]
    stacks = []
    for k, box in enumerate(boxes):
        middle = ((box.bottom + box.top) // 2 if along == "y" else (box.left + box.right) // 2)
        middle = middle // tech.GRID * tech.GRID
        x, y = (at, middle) if along == "y" else (middle, at)
        reach(x, y, layers, rows, columns)
        outlines, pads = plan(x, y, layers, rows, columns, along)
        if not holds(box, outlines[0], lowest.below):
            every, end = lowest.below
            refuse(f"ports[{k}]", ports[k], f"cannot hold {rows} by {columns} {lowest.layer.name} cuts at ({x}, {y}) "
                                            f"inside {limit(every)} and {limit(end)}")
        for name in layers[1:]:
            within(f"ports[{k}]", ports[k], pad_edges(pads[name]), f"an edge of its {name} pad")
        stacks.append((k, outlines, pads))

    # Neighbouring stacks
    def start(box: kdb.Box) -> int:
        return box.left if along == "x" else box.bottom

    def stop(box: kdb.Box) -> int:
        return box.right if along == "x" else box.top

    stacks.sort(key=lambda stack: start(stack[1][0]))
    for (j, outlines_j, pads_j), (k, outlines_k, pads_k) in zip(stacks, stacks[1:]):
        for pair, first, second in zip(zip(layers, layers[1:]), outlines_j, outlines_k):
            space = VIAS[pair].space
            if start(second) - stop(first) < rule(space):
                refuse(f"ports[{k}]", ports[k], f"puts its cuts {start(second) - stop(first)} nm from those of "
                                                f"ports[{j}], under {limit(space)}")
        for name in layers[1:-1]:
            gap = start(pads_k[name]) - stop(pads_j[name])
            if 0 < gap < rule(METALS[name].space):
                refuse(f"ports[{k}]", ports[k], f"puts its {name} pad {gap} nm from that of ports[{j}], under "
                                                f"{limit(METALS[name].space)}")

    # Strap
    top = [pads[layer] for _, _, pads in stacks]
    across = max(box.width() if along == "y" else box.height() for box in top)
    width = width_of("width", width, layer) if width is not None else max(across, rule(METALS[layer].width))
    low, high = halves(width)
    first, last = min(start(box) for box in top), max(stop(box) for box in top)
    edges = (first, at - low, last, at + high) if along == "x" else (at - low, first, at + high, last)
    line = canvas.box(tech.LAYERS[layer], *edges, net=net)
    for _, outlines, pads in stacks:
        for name in layers[1:]:
            canvas.box(tech.LAYERS[name], *pad_edges(pads[name]), net=net)
        for pair, outline in zip(zip(layers, layers[1:]), outlines):
            draw_cuts(canvas, VIAS[pair], outline, rows, columns)
    return line
