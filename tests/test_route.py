import itertools

import klayout.db as kdb
import numpy
import pytest

from kotprim import route, tech
from kotprim.cell import Canvas
from kotprim.devices import BUS

# The kit's numbers, in nm, written out here so that the tests do not read them back from kotprim
METALS = ("li1", "met1", "met2", "met3", "met4")
WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
SPACE = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
WIDE_SPACE = {"met1": 280, "met2": 280, "met3": 400, "met4": 400}
AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}
RULE_NAME = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE_NAME = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}

# cut layer, size, spacing, then the lower and the upper metal's enclosure (all round, two adjacent sides)
CUTS = {
    ("li1", "met1"): ((67, 44), 170, 190, (0, 0), (30, 60)),
    ("met1", "met2"): ((68, 44), 150, 170, (55, 85), (55, 85)),
    ("met2", "met3"): ((69, 44), 200, 200, (40, 85), (65, 65)),
    ("met3", "met4"): ((70, 44), 200, 200, (60, 90), (65, 65)),
}
GDS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
PAIRS = list(itertools.combinations(METALS, 2))


def shapes(canvas: Canvas, key: tuple[int, int]) -> kdb.Region:
    return kdb.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*key)))


def drawn(canvas: Canvas) -> int:
    return sum(canvas.top.shapes(index).size() for index in canvas.layout.layer_indexes())


def enclosure_faults(cuts: kdb.Region, metal: kdb.Region, every: int, adjacent: int) -> list[str]:
    """Cuts that the metal does not enclose by `every` all round and by `adjacent` on both ends along x or y."""
    faults = []
    merged = metal.merged()
    if not cuts.not_inside(merged).is_empty():
        faults.append("cut outside the metal")
    if not merged.enclosing_check(cuts, every).is_empty():
        faults.append(f"enclosure under {every} nm")
    for polygon in cuts.each():
        one = kdb.Region(polygon)
        ways = ((adjacent, every), (every, adjacent))
        if all(not one.sized(dx, dy, 2).not_(merged).is_empty() for dx, dy in ways):
            faults.append(f"cut at {polygon.bbox()} without {adjacent} nm on two adjacent sides")
    return faults


# VIA STACKS

@pytest.mark.parametrize("along", [None, "x", "y"])
@pytest.mark.parametrize("bottom,top", PAIRS)
def test_stack_builds(bottom, top, along):
    canvas = Canvas("stack")
    pads = route.via_stack(canvas, 1000, 2000, bottom, top, "a", along=along)
    passed = METALS[METALS.index(bottom):METALS.index(top) + 1]
    assert list(pads) == list(passed)

    # Pads only on the layers passed
    for name in METALS:
        region = shapes(canvas, GDS[name])
        assert region.is_empty() == (name not in passed), name
    for name in passed:
        region = shapes(canvas, GDS[name]).merged()
        assert region.count() == 1
        assert region.with_area(0, AREA[name], False).is_empty(), f"{name} under its minimum area"
        assert region.width_check(WIDTH[name]).is_empty(), f"{name} under its minimum width"
        assert region.bbox().contains(kdb.Point(1000, 2000))
        width, height = pads[name].width(), pads[name].height()
        assert {None: width == height, "x": width >= height, "y": height >= width}[along], name

    # Cuts only between neighbouring layers passed, each enclosed from below and above
    between = list(zip(passed, passed[1:]))
    for pair, (key, size, _, lower, upper) in CUTS.items():
        cuts = shapes(canvas, key)
        if pair not in between:
            assert cuts.is_empty(), pair
            continue
        assert cuts.count() == 1
        assert [(box.width(), box.height()) for box in (p.bbox() for p in cuts.each())] == [(size, size)]
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[0]]), *lower) == []
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[1]]), *upper) == []

    # Every pad carries the net
    assert {net for _, _, net in canvas.shapes} == {"a"}


@pytest.mark.parametrize("bottom,top", PAIRS)
def test_stack_array(bottom, top):
    canvas = Canvas("array")
    route.via_stack(canvas, 0, 0, bottom, top, rows=2, columns=3)
    passed = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for pair in zip(passed, passed[1:]):
        key, size, space, lower, upper = CUTS[pair]
        cuts = shapes(canvas, key)
        assert cuts.count() == 6
        assert cuts.space_check(space).is_empty()
        assert not cuts.space_check(space + 5).is_empty(), "cuts further apart than the spacing rule"
        outline = cuts.bbox()
        assert (outline.width(), outline.height()) == (3 * size + 2 * space, 2 * size + space)
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[0]]), *lower) == []
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[1]]), *upper) == []
    for name in passed:
        assert shapes(canvas, GDS[name]).merged().with_area(0, AREA[name], False).is_empty()


def test_stack_either_order():
    up, down = Canvas("up"), Canvas("down")
    route.via_stack(up, 0, 0, "met1", "met3")
    route.via_stack(down, 0, 0, "met3", "met1")
    for key in list(GDS.values()) + [cut[0] for cut in CUTS.values()]:
        assert (shapes(up, key) ^ shapes(down, key)).is_empty()


def test_stack_pad_takes_the_larger_need_on_each_axis():
    # On met3 between via2 and via3, via2 sets the pad across (65 nm against 60) and via3 along it (90 against 65).
    pads = route.via_stack(Canvas("met3"), 0, 0, "met2", "met4", along="x")
    assert pads["met3"].height() == 200 + 2 * 65
    assert pads["met3"].width() >= 200 + 2 * 90
    pads = route.via_stack(Canvas("met3"), 0, 0, "met2", "met4", along="y")
    assert pads["met3"].width() == 200 + 2 * 65


@pytest.mark.parametrize("bottom,top,match", [
    ("met2", "met2", "is the bottom layer too"),
    ("met5", "met1", "bottom = 'met5'"),
    ("met1", "nokit", "top = 'nokit'"),
    ("met1", None, "top = None"),
])
def test_stack_refuses_layers(bottom, top, match):
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match):
        route.via_stack(canvas, 0, 0, bottom, top)
    assert drawn(canvas) == 0


@pytest.mark.parametrize("arguments,match", [
    ({"x": 2}, r"x = 2: is off the 5 nm manufacturing grid \(x.1b\)"),
    ({"y": 0.5}, "y = 0.5: must be a whole number"),
    ({"rows": 0}, "rows = 0"),
    ({"columns": 1.0}, "columns = 1.0"),
    ({"along": "z"}, "along = 'z'"),
    ({"x": 10 ** 12}, "x = 1000000000000: lies over"),
])
def test_stack_refuses_garbled(arguments, match):
    values = {"x": 0, "y": 0, "rows": 1, "columns": 1, "along": None} | arguments
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match):
        route.via_stack(canvas, values["x"], values["y"], "met1", "met2", rows=values["rows"],
                        columns=values["columns"], along=values["along"])
    assert drawn(canvas) == 0


# WIRES

def expected(points, width) -> kdb.Region:
    """Each segment as a box run on by half the width at both ends, worked out apart from the helper."""
    half = width // 2
    region = kdb.Region()
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        region.insert(kdb.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return region.merged()


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("shape", ["L", "U"])
def test_bent_wire(layer, shape):
    points = {"L": [(0, 0), (3000, 0), (3000, 2000)],
              "U": [(0, 2000), (0, 0), (2500, 0), (2500, 2000)]}[shape]
    width = WIDTH[layer] + 100
    canvas = Canvas("wire")
    boxes = route.wire(canvas, layer, points, width=width, net="w")
    assert len(boxes) == len(points) - 1
    metal = shapes(canvas, GDS[layer]).merged()
    assert metal.count() == 1
    assert (metal ^ expected(points, width)).is_empty()

    # Every segment and every bend covered, the width exactly the given one
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        line = kdb.Region(kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).enlarged(width // 2))
        assert line.not_inside(metal).is_empty()
    for x, y in points[1:-1]:
        corner = kdb.Region(kdb.Box(x - width // 2, y - width // 2, x + width // 2, y + width // 2))
        assert corner.not_(metal).is_empty()
    assert metal.width_check(width).is_empty()
    assert [min(box.width(), box.height()) for box in boxes] == [width] * len(boxes)
    assert {net for _, _, net in canvas.shapes} == {"w"}


def test_wire_default_and_odd_width():
    canvas = Canvas("wire")
    boxes = route.wire(canvas, "met2", [(0, 0), (1000, 0), (1000, 1000)])
    assert [min(box.width(), box.height()) for box in boxes] == [140, 140]
    boxes = route.wire(canvas, "met3", [(0, 5000), (2000, 5000), (2000, 8000)], width=305)
    assert [min(box.width(), box.height()) for box in boxes] == [305, 305]
    metal = shapes(canvas, GDS["met3"]).merged()
    assert metal.count() == 1 and metal.width_check(305).is_empty()


@pytest.mark.parametrize("layer", METALS)
def test_wire_width_at_and_under_rule(layer):
    points = [(0, 0), (2000, 0)]
    route.wire(Canvas("at"), layer, points, width=WIDTH[layer])
    canvas = Canvas("under")
    with pytest.raises(ValueError, match=rf"width = {WIDTH[layer] - 5}: .*\({RULE_NAME[layer]}\)"):
        route.wire(canvas, layer, points, width=WIDTH[layer] - 5)
    assert drawn(canvas) == 0


@pytest.mark.parametrize("layer,points,width,match", [
    ("met2", [], None, r"points = \[\]"),
    ("met2", [(0, 0)], None, "two or more"),
    ("met2", None, None, "points = None"),
    ("met2", [(0, 0), (1000, 1000)], None, "diagonal"),
    ("met2", [(0, 0), (1000, 0), (2000, 5)], None, "diagonal"),
    ("met2", [(0, 0), (1002, 0)], None, r"points\[1\] = \(1002, 0\): is off the 5 nm"),
    ("met2", [(3, 0), (3, 1000)], None, r"points\[0\] = \(3, 0\): is off the 5 nm"),
    ("met2", [(0, 0), (0, 0)], None, "no length"),
    ("met2", [(0, 0), (1000,)], None, r"points\[1\]"),
    ("met2", [(0, 0), (1000.0, 0)], None, r"points\[1\]"),
    ("met2", [(0, 0), (10 ** 12, 0)], None, r"points\[1\] = \(1000000000000, 0\): lies over"),
    ("met2", [(0, 0), (1000, 0)], 142, "width = 142: is off the 5 nm"),
    ("met5", [(0, 0), (1000, 0)], None, "layer = 'met5'"),
    ("nokit", [(0, 0), (1000, 0)], None, "layer = 'nokit'"),
    ("poly", [(0, 0), (1000, 0)], None, "layer = 'poly'"),
])
def test_wire_refuses(layer, points, width, match):
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match):
        route.wire(canvas, layer, points, width=width)
    assert drawn(canvas) == 0


# TRACKS

@pytest.mark.parametrize("layer", METALS)
def test_tracks_spacing_at_and_under_rule(layer):
    canvas = Canvas("at")
    boxes = route.tracks(canvas, layer, ["a", "b", "c"], 0, 5000, 1000, spacing=SPACE[layer])
    metal = shapes(canvas, GDS[layer])
    assert metal.merged().count() == 3
    assert metal.space_check(SPACE[layer]).is_empty()
    assert [box.center().y for box in boxes] == [1000 + k * (WIDTH[layer] + SPACE[layer]) for k in range(3)]
    assert [box.height() for box in boxes] == [WIDTH[layer]] * 3
    assert [net for _, _, net in canvas.shapes] == ["a", "b", "c"]

    under = Canvas("under")
    with pytest.raises(ValueError, match=rf"spacing = {SPACE[layer] - 5}: .*\({SPACE_NAME[layer]}\)"):
        route.tracks(under, layer, ["a", "b"], 0, 5000, 0, spacing=SPACE[layer] - 5)
    pitch = WIDTH[layer] + SPACE[layer]
    with pytest.raises(ValueError, match=rf"pitch = {pitch - 5}: .*\({SPACE_NAME[layer]}\)"):
        route.tracks(under, layer, ["a", "b"], 0, 5000, 0, pitch=pitch - 5)
    with pytest.raises(ValueError, match=rf"width = {WIDTH[layer] - 5}: .*\({RULE_NAME[layer]}\)"):
        route.tracks(under, layer, ["a", "b"], 0, 5000, 0, width=WIDTH[layer] - 5)
    assert drawn(under) == 0
    route.tracks(Canvas("pitch"), layer, ["a", "b"], 0, 5000, 0, pitch=pitch)


@pytest.mark.parametrize("layer", ["met1", "met2", "met3", "met4"])
def test_tracks_wide_spacing(layer):
    # Over 3 um wide the wide spacing holds; at 3 um the ordinary one still does.
    route.tracks(Canvas("narrow"), layer, ["a", "b"], 0, 5000, 0, width=3000, spacing=SPACE[layer])
    route.tracks(Canvas("wide"), layer, ["a", "b"], 0, 5000, 0, width=3005, spacing=WIDE_SPACE[layer])
    with pytest.raises(ValueError, match=rf"spacing = {WIDE_SPACE[layer] - 5}: .*3 um wide"):
        route.tracks(Canvas("under"), layer, ["a", "b"], 0, 5000, 0, width=3005, spacing=WIDE_SPACE[layer] - 5)
    boxes = route.tracks(Canvas("default"), layer, ["a", "b"], 0, 5000, 0, width=3005)
    assert boxes[1].bottom - boxes[0].top == WIDE_SPACE[layer]


def test_tracks_along_y_either_way():
    boxes = route.tracks(Canvas("y"), "met3", [None, "b"], 4000, 0, 500, along="y", pitch=1000)
    assert [(box.left, box.bottom, box.right, box.top) for box in boxes] == [(350, 0, 650, 4000),
                                                                           (1350, 0, 1650, 4000)]


@pytest.mark.parametrize("arguments,match", [
    ({"nets": []}, r"nets = \[\]"),
    ({"nets": "ab"}, "nets = 'ab'"),
    ({"nets": ["a", 3]}, r"nets\[1\] = 3"),
    ({"end": 0}, "no length"),
    ({"first": 7}, "first = 7: is off the 5 nm"),
    ({"along": "z"}, "along = 'z'"),
    ({"spacing": 300, "pitch": 600}, "give one of them"),
    ({"pitch": 603}, "pitch = 603: is off the 5 nm"),
    ({"layer": "nokit"}, "layer = 'nokit'"),
])
def test_tracks_refuse(arguments, match):
    values = {"layer": "met2", "nets": ["a", "b"], "start": 0, "end": 5000, "first": 0, "along": "x"} | arguments
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match):
        route.tracks(canvas, **values)
    assert drawn(canvas) == 0


# STRAPS

def bus_ports(canvas: Canvas, layer: str, height: int, count: int = 3, pitch: int = 2000) -> list[kdb.Box]:
    return [canvas.box(tech.LAYERS[layer], 0, k * pitch, 4000, k * pitch + height, net="s") for k in range(count)]


@pytest.mark.parametrize("layer,port_layer", [("met2", "met1"), ("met3", "met2"), ("met3", "met1"),
                                              ("met4", "met3"), ("met2", "li1")])
def test_strap_over_buses(layer, port_layer):
    canvas = Canvas("strap")
    ports = bus_ports(canvas, port_layer, 600)
    before = shapes(canvas, GDS[port_layer])
    line = route.strap(canvas, layer, ports, "y", port_layer=port_layer, net="s")

    # One straight strap spanning every port
    metal = shapes(canvas, GDS[layer]).merged()
    assert metal.count() == 1
    assert line.center().x == 2000
    assert all(line.contains(kdb.Point(2000, port.center().y)) for port in ports)

    # One stack down to each port, its lowest cut inside the port, and the ports left as they were
    passed = METALS[METALS.index(port_layer):METALS.index(layer) + 1]
    for pair in zip(passed, passed[1:]):
        key, _, _, lower, upper = CUTS[pair]
        cuts = shapes(canvas, key)
        for port in ports:
            assert cuts.interacting(kdb.Region(port)).count() == 1
        assert cuts.count() == len(ports)
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[0]]), *lower) == []
        assert enclosure_faults(cuts, shapes(canvas, GDS[pair[1]]), *upper) == []
    assert (shapes(canvas, GDS[port_layer]) ^ before).is_empty()
    for name in passed[1:]:
        assert shapes(canvas, GDS[name]).merged().with_area(0, AREA[name], False).is_empty()


def test_strap_along_x_with_cut_arrays():
    canvas = Canvas("strap")
    ports = [canvas.box(tech.MET1, k * 2000, 0, k * 2000 + 600, 3000, net="s") for k in range(3)]
    line = route.strap(canvas, "met2", ports, "x", rows=2, columns=1)
    cuts = shapes(canvas, CUTS[("met1", "met2")][0])
    assert cuts.count() == 6
    assert line.center().y == 1500 and line.left <= 300 and line.right >= 4300
    assert enclosure_faults(cuts, shapes(canvas, GDS["met1"]), 55, 85) == []
    assert enclosure_faults(cuts, shapes(canvas, GDS["met2"]), 55, 85) == []


def test_strap_over_cell_buses():
    # The met1 bus that every kotprim MOS cell draws takes a via1 from a met2 strap.
    canvas = Canvas("strap")
    ports = bus_ports(canvas, "met1", BUS, count=4, pitch=1500)
    route.strap(canvas, "met2", ports, "y")
    assert shapes(canvas, CUTS[("met1", "met2")][0]).count() == 4


def test_strap_port_at_and_under_enclosure():
    # A via1 needs 150 + 2 * 55 nm of met1 across a port and 150 + 2 * 85 nm along it.
    route.strap(Canvas("at"), "met2", bus_ports(Canvas("ports"), "met1", 260), "y")
    canvas = Canvas("under")
    ports = bus_ports(canvas, "met1", 255)
    count = drawn(canvas)
    with pytest.raises(ValueError, match=r"ports\[0\] = .*\(via.4a\).*\(via.5a\)"):
        route.strap(canvas, "met2", ports, "y")
    assert drawn(canvas) == count
    narrow = [kdb.Box(0, 0, 255, 600), kdb.Box(0, 2000, 400, 2600)]
    with pytest.raises(ValueError, match=r"ports\[0\]"):
        route.strap(Canvas("under"), "met2", narrow, "y")
    route.strap(Canvas("at"), "met2", [kdb.Box(0, 0, 260, 600), kdb.Box(0, 2000, 400, 2600)], "y")


@pytest.mark.parametrize("order", [1, -1])
def test_strap_centre_on_the_shared_span(order):
    # The wide port and the narrow one in both orders: the strap sits in the middle of the span they share.
    ports = [kdb.Box(0, 0, 4000, 600), kdb.Box(1000, 2000, 2000, 2600), kdb.Box(0, 4000, 3000, 4600)][::order]
    canvas = Canvas("strap")
    line = route.strap(canvas, "met2", ports, "y")
    assert line.center().x == 1500
    assert line.bottom < 300 and line.top > 4300
    assert shapes(canvas, CUTS[("met1", "met2")][0]).count() == 3


def test_strap_width_at_and_under_rule():
    ports = [kdb.Box(0, 0, 4000, 600), kdb.Box(0, 2000, 4000, 2600)]
    line = route.strap(Canvas("at"), "met3", ports, "y", width=300)
    assert line.width() == 300
    with pytest.raises(ValueError, match=r"width = 295: .*\(m3.1\)"):
        route.strap(Canvas("under"), "met3", ports, "y", width=295)
    assert route.strap(Canvas("default"), "met3", ports, "y").width() == 200 + 2 * 65


@pytest.mark.parametrize("arguments,match", [
    ({"ports": []}, r"ports = \[\]"),
    ({"ports": None}, "ports = None"),
    ({"ports": [(0, 0, 4000)]}, r"ports\[0\]"),
    ({"ports": [(0, 0, 10 ** 12, 600)]}, r"ports\[0\]"),
    ({"ports": [kdb.Box(0, 0, 4000, 0)]}, "no area"),
    ({"ports": [kdb.Box(0, 0, 1000, 600), kdb.Box(2000, 2000, 3000, 2600)]}, "share no span"),
    ({"ports": [kdb.Box(0, 0, 4000, 600), kdb.Box(0, 250, 4000, 850)]}, r"ports\[1\] .*\(via.2\)"),
    ({"layer": "li1"}, "layer = 'li1'"),
    ({"layer": "nokit"}, "layer = 'nokit'"),
    ({"port_layer": "met2"}, "port_layer = 'met2'"),
    ({"port_layer": "met3"}, "port_layer = 'met3'"),
    ({"along": None}, "along = None"),
    ({"at": 1502}, "at = 1502: is off the 5 nm"),
    ({"rows": -1}, "rows = -1"),
])
def test_strap_refuses(arguments, match):
    values = {"layer": "met2", "ports": [kdb.Box(0, 0, 4000, 600), kdb.Box(0, 2000, 4000, 2600)],
              "along": "y"} | arguments
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match):
        route.strap(canvas, **values)
    assert drawn(canvas) == 0


def test_strap_refuses_close_pads():
    # Two met1 ports whose met2 pads under a met3 strap would stand 80 nm apart, under m2.2.
    ports = [kdb.Box(0, 0, 4000, 300), kdb.Box(0, 450, 4000, 750)]
    with pytest.raises(ValueError, match=r"ports\[1\] .*met2 pad .*\(m2.2\)"):
        route.strap(Canvas("bad"), "met3", ports, "y", port_layer="met1")


# SHAPES UNDER THE WIDTH AND AREA RULES

REACH = 10 ** 8
AREA_NAME = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


def least_length(layer: str, width: int) -> int:
    """The shortest length on the grid that gives a box of this width the layer's minimum area."""
    return -(-AREA[layer] // width // 5) * 5


def line(start: int, end: int, along: str) -> list[tuple[int, int]]:
    return [(start, 0), (end, 0)] if along == "x" else [(0, start), (0, end)]


def test_examples_under_the_rules_are_refused():
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=r"end = 5: leaves tracks 5 by 140 nm, under .*\(m1.1\)"):
        route.tracks(canvas, "met1", ["a", "b"], 0, 5, 0)
    with pytest.raises(ValueError, match=r"leave a met3 wire of 91500 nm2, under .* 240000 nm2 \(m3.6\)"):
        route.wire(canvas, "met3", [(0, 0), (5, 0)])
    assert drawn(canvas) == 0


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("backwards", [False, True])
def test_wire_area_at_and_under_rule(layer, along, backwards):
    # A wire runs on by half its width past both ends, so its box is the distance plus the width long.
    width = WIDTH[layer]
    at = least_length(layer, width) - width
    assert (at + width) * width >= AREA[layer] > (at - 5 + width) * width
    for distance, good in ((at, True), (at - 5, False)):
        points = line(0, distance, along)[::-1] if backwards else line(0, distance, along)
        canvas = Canvas("wire")
        if good:
            route.wire(canvas, layer, points)
            assert shapes(canvas, GDS[layer]).merged().area() == (distance + width) * width
            continue
        with pytest.raises(ValueError, match=rf"{(distance + width) * width} nm2, under .*\({AREA_NAME[layer]}\)"):
            route.wire(canvas, layer, points)
        assert drawn(canvas) == 0


def test_bent_wire_counts_its_area_once():
    # Two met3 segments of 300 by 500 nm share a 300 nm square at the bend: 210,000 nm2, under m3.6's 240,000.
    with pytest.raises(ValueError, match="210000 nm2"):
        route.wire(Canvas("bend"), "met3", [(0, 0), (200, 0), (200, 200)])
    route.wire(Canvas("bend"), "met3", [(0, 0), (250, 0), (250, 250)])


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("backwards", [False, True])
def test_track_length_at_and_under_rules(layer, along, backwards):
    def draw(length, width):
        start, end = (length, 0) if backwards else (0, length)
        canvas = Canvas("tracks")
        return canvas, lambda: route.tracks(canvas, layer, ["a", "b"], start, end, 0, along=along, width=width)

    # Width: tracks 1 um wide and as long as the width rule, which their area then passes
    canvas, call = draw(WIDTH[layer], 1000)
    boxes = call()
    assert [min(box.width(), box.height()) for box in boxes] == [WIDTH[layer]] * 2
    canvas, call = draw(WIDTH[layer] - 5, 1000)
    with pytest.raises(ValueError, match=rf"leaves tracks {WIDTH[layer] - 5} by 1000 nm, .*\({RULE_NAME[layer]}\)"):
        call()
    assert drawn(canvas) == 0

    # Area: tracks of the least width
    length = least_length(layer, WIDTH[layer])
    canvas, call = draw(length, None)
    assert [box.area() for box in call()] == [length * WIDTH[layer]] * 2
    canvas, call = draw(length - 5, None)
    with pytest.raises(ValueError, match=rf"of {(length - 5) * WIDTH[layer]} nm2, .*\({AREA_NAME[layer]}\)"):
        call()
    assert drawn(canvas) == 0


# SHAPES PAST REACH

def test_stack_of_a_million_rows_is_refused_before_drawing():
    canvas = Canvas("rows")
    with pytest.raises(ValueError, match=r"rows = 1000000: puts via cuts at up to \d+ nm from the origin, over 10+ nm"):
        route.via_stack(canvas, 0, 0, "met1", "met2", rows=10 ** 6)
    with pytest.raises(ValueError, match=r"columns = 1000000000000: "):
        route.via_stack(canvas, 0, 0, "met1", "met2", columns=10 ** 12)
    assert drawn(canvas) == 0


@pytest.mark.parametrize("side", [1, -1])
def test_stack_at_and_past_reach(side):
    pads = route.via_stack(Canvas("origin"), 0, 0, "met1", "met3")
    far = max(max(-box.left, box.right) for box in pads.values())
    canvas = Canvas("at")
    pads = route.via_stack(canvas, side * (REACH - far), 0, "met1", "met3")
    assert max(max(abs(box.left), abs(box.right)) for box in pads.values()) == REACH
    canvas = Canvas("past")
    with pytest.raises(ValueError, match=rf"puts an edge of the met\d pad at {REACH + 5} nm from the origin"):
        route.via_stack(canvas, side * (REACH - far + 5), 0, "met1", "met3")
    assert drawn(canvas) == 0


@pytest.mark.parametrize("along", ["x", "y"])
def test_tracks_at_and_past_reach(along):
    # Two met1 tracks 140 nm wide: the second one's far edge lies a pitch and 70 nm from the first's centre.
    route.tracks(Canvas("at"), "met1", ["a", "b"], 0, 5000, 0, along=along, pitch=REACH - 70)
    route.tracks(Canvas("at"), "met1", ["a", "b"], 0, 5000, -REACH + 70, along=along)
    canvas = Canvas("past")
    with pytest.raises(ValueError, match=rf"pitch = 100000000: puts an edge of track 1 at {REACH + 70} nm"):
        route.tracks(canvas, "met1", ["a", "b"], 0, 5000, 0, along=along, pitch=10 ** 8)
    with pytest.raises(ValueError, match=rf"pitch = {REACH - 65}: .* at {REACH + 5} nm"):
        route.tracks(canvas, "met1", ["a", "b"], 0, 5000, 0, along=along, pitch=REACH - 65)
    with pytest.raises(ValueError, match=rf"first = {-REACH + 65}: .* at {REACH + 5} nm"):
        route.tracks(canvas, "met1", ["a", "b"], 0, 5000, -REACH + 65, along=along)
    assert drawn(canvas) == 0


@pytest.mark.parametrize("side", [1, -1])
def test_wire_at_and_past_reach(side):
    route.wire(Canvas("at"), "met1", [(0, 0), (side * (REACH - 70), 0)])
    canvas = Canvas("past")
    with pytest.raises(ValueError, match=rf"points\[1\] = \({side * (REACH - 65)}, 0\): .* at {REACH + 5} nm"):
        route.wire(canvas, "met1", [(0, 0), (side * (REACH - 65), 0)])
    assert drawn(canvas) == 0


# NUMPY INTEGERS

def test_numpy_integers_are_whole_numbers():
    plain, taken = Canvas("plain"), Canvas("numpy")
    route.wire(plain, "met2", [(0, 0), (1000, 0), (1000, 2000)], width=200)
    route.wire(taken, "met2", [(numpy.int64(0), numpy.int32(0)), (numpy.int64(1000), 0), (1000, numpy.int16(2000))],
               width=numpy.int64(200))
    route.via_stack(plain, 0, 5000, "met1", "met3", rows=2)
    route.via_stack(taken, numpy.int64(0), numpy.int64(5000), "met1", "met3", rows=numpy.int64(2))
    route.tracks(plain, "met3", ["a", "b"], 0, 3000, 8000, pitch=1000)
    route.tracks(taken, "met3", ["a", "b"], numpy.int64(0), numpy.int64(3000), numpy.int64(8000),
                 pitch=numpy.int64(1000))
    for key in list(GDS.values()) + [cut[0] for cut in CUTS.values()]:
        assert (shapes(plain, key) ^ shapes(taken, key)).is_empty()
    assert shapes(taken, GDS["met2"]).count() > 0
    assert {type(value) for _, box, _ in taken.shapes for value in (box.left, box.top)} == {int}


@pytest.mark.parametrize("points,match", [
    (numpy.array([[0, 0], [1000, 0]]), r"^points = array\(\[\[ 0, 0\], \[1000, 0\]\]\): must be a list"),
    ([(0, 0), numpy.array([1000, 0])], r"^points\[1\] = array\(\[1000, 0\]\): must be an \(x, y\) pair"),
    ([(0, 0), (numpy.float64(1000), 0)], r"^points\[1\] = "),
    ([(numpy.bool_(True), 0), (1000, 0)], r"^points\[0\] = "),
])
def test_numpy_arrays_and_other_numbers_are_refused_in_one_line(points, match):
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match=match) as refused:
        route.wire(canvas, "met2", points)
    assert "\n" not in str(refused.value)
    assert drawn(canvas) == 0
