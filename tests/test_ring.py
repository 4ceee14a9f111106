from pathlib import Path

import klayout.db as kdb
import pytest

from kotprim import cli

CASE = Path(__file__).parent / "cases" / "ring_p.toml"
LAYERS = {
    "tap": (65, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}
LABEL = (68, 5)
RINGS = ("tap", "li1", "met1")


def shapes(layout: kdb.Layout, name: str) -> kdb.Region:
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))


def ring_faults(layout: kdb.Layout, net: str = "b") -> list[str]:
    """Why the layout is not one closed tap ring tied through li1 to a labelled met1 ring."""
    faults = []
    regions = {name: shapes(layout, name) for name in LAYERS}

    # CLOSED RINGS
    for name in RINGS:
        polygons = list(regions[name].merged().each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            faults.append(f"{name} is not one closed ring")

    # CUTS INSIDE BOTH LAYERS
    for cut, below, above in (("licon", "tap", "li1"), ("mcon", "li1", "met1")):
        if regions[cut].is_empty():
            faults.append(f"no {cut}")
        for name in (below, above):
            if not regions[cut].not_inside(regions[name].merged()).is_empty():
                faults.append(f"{cut} outside {name}")

    # LABEL ON MET1
    top = layout.top_cell()
    points = [kdb.Point(shape.text.x, shape.text.y) for shape in top.shapes(layout.layer(*LABEL)).each()
              if shape.is_text() and shape.text.string == net]
    metal = list(regions["met1"].merged().each())
    if not any(polygon.inside(point) for polygon in metal for point in points):
        faults.append(f"no label {net} on met1")
    return faults


def replace(layout: kdb.Layout, key: tuple[int, int], region: kdb.Region):
    target = layout.top_cell().shapes(layout.layer(*key))
    target.clear()
    target.insert(region)


@pytest.fixture(scope="module")
def ring(tmp_path_factory) -> kdb.Layout:
    out = tmp_path_factory.mktemp("ring")
    cli.build([CASE], out)
    layout = kdb.Layout()
    layout.read(str(out / "gds" / f"{CASE.stem}.gds"))
    return layout


def test_ring_is_closed(ring):
    assert ring_faults(ring) == []


def test_gap_is_reported(ring):
    layout = ring.dup()
    outline = shapes(layout, "tap").bbox()
    middle = outline.center().y
    gap = kdb.Region(kdb.Box(outline.left - 100, middle - 300, outline.left + 1000, middle + 300))
    for name in RINGS:
        replace(layout, LAYERS[name], shapes(layout, name) - gap)

    faults = ring_faults(layout)
    for name in RINGS:
        assert f"{name} is not one closed ring" in faults


def test_missing_label_is_reported(ring):
    layout = ring.dup()
    layout.top_cell().shapes(layout.layer(*LABEL)).clear()
    assert ring_faults(layout) == ["no label b on met1"]


def test_gap_of_one_grid_step_is_reported(ring):
    layout = ring.dup()
    outline = shapes(layout, "tap").bbox()
    middle = outline.center().y // 5 * 5
    gap = kdb.Region(kdb.Box(outline.left - 100, middle, outline.left + 1000, middle + 5))
    replace(layout, LAYERS["tap"], shapes(layout, "tap") - gap)
    assert ring_faults(layout) == ["tap is not one closed ring"]


def test_empty_layout_fails():
    layout = kdb.Layout()
    layout.create_cell("empty")
    faults = ring_faults(layout)
    assert "tap is not one closed ring" in faults and "no licon" in faults and "no label b on met1" in faults
