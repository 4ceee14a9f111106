import importlib.util
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from kotprim import cli, tech, views
from kotprim.cell import Canvas
from simulate import ROOT

SPEC = importlib.util.spec_from_file_location("layout", ROOT / "designs/lowpass/layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CASES = sorted((ROOT / "tests/cases").glob("*.toml"))
PARTS = list(layout.ROWS) + list(layout.SINGLE)
METAL = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
WIDE_SPACE = 280        # m2.3ab, which a router keeps from an obstruction over 3 um wide


def abstract(text: str) -> tuple[kdb.Box, dict[str, dict[str, kdb.Region]], dict[str, kdb.Region]]:
    """SIZE, the rectangles of each pin by layer and those of the obstructions by layer, in nm."""
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    if not size:
        raise ValueError("the LEF has no SIZE")
    pins, obstructions = {}, {}
    section, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            section = obstructions
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            section.setdefault(layer, kdb.Region()).insert(kdb.Box(*(tech.nm(float(v)) for v in words[1:5])))
    return kdb.Box(0, 0, tech.nm(float(size[1])), tech.nm(float(size[2]))), pins, obstructions


def beyond(gds: Path, box: kdb.Box) -> list[str]:
    """Layers of the GDS with a shape, in any cell, outside the box."""
    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    found = []
    for index in drawn.layer_indexes():
        extent = top.bbox_per_layer(index)
        if not extent.empty() and not extent.inside(box):
            info = drawn.get_info(index)
            found.append(f"{info.layer}/{info.datatype}")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, tuple[Path, Path]]:
    """GDS and LEF of every case, of every part of lowpass and of the block, in a folder of the test's own."""
    folder = tmp_path_factory.mktemp("abstracts")
    cli.build(CASES, folder / "cases")
    layout.build(folder / "parts")
    layout.build_block(folder / "lowpass.gds", folder / "lowpass.lef")
    found = {f"case {case.stem}": (folder / "cases/gds" / f"{case.stem}.gds", folder / "cases/lef" / f"{case.stem}.lef")
             for case in CASES}
    found.update({f"part {name}": (folder / "parts/gds" / f"{name}.gds", folder / "parts/lef" / f"{name}.lef")
                  for name in PARTS})
    found["lowpass"] = (folder / "lowpass.gds", folder / "lowpass.lef")
    return found


# SIZE

@pytest.mark.parametrize("name", [f"case {case.stem}" for case in CASES] + [f"part {name}" for name in PARTS]
                         + ["lowpass"])
def test_every_drawn_shape_lies_within_the_size(built, name):
    gds, lef = built[name]
    size, _, _ = abstract(lef.read_text())
    assert beyond(gds, size) == []


def test_shape_just_past_the_size_is_found(tmp_path):
    drawn = kdb.Layout()
    top = drawn.create_cell("probe")
    top.shapes(drawn.layer(94, 20)).insert(kdb.Box(-5, 0, 1000, 1000))
    top.shapes(drawn.layer(69, 20)).insert(kdb.Box(0, 0, 2000, 2000))
    drawn.write(str(tmp_path / "probe.gds"))
    assert beyond(tmp_path / "probe.gds", kdb.Box(0, 0, 2000, 2000)) == ["94/20"]
    assert beyond(tmp_path / "probe.gds", kdb.Box(-5, 0, 2000, 2000)) == []


def test_lef_without_a_size_is_refused():
    with pytest.raises(ValueError, match="no SIZE"):
        abstract("MACRO probe\n  CLASS BLOCK ;\nEND probe\n")


# THE BLOCK'S ABSTRACT

def test_block_is_obstructed_whole_on_every_layer_but_the_ways_out(built):
    size, pins, obstructions = abstract(built["lowpass"][1].read_text())
    assert sorted(obstructions) == ["li1", "met1", "met2", "met3", "met4", "met5"]
    for layer in ("li1", "met1", "met3", "met4", "met5"):
        assert (kdb.Region(size) - obstructions[layer]).is_empty(), layer

    # Every port has one pin, on met2 at the lower edge, with a way down that keeps the wide spacing on both sides.
    assert sorted(pins) == sorted(["inp", "inn", "outp", "outn", "vdd", "vss"])
    assert all(sorted(shapes) == ["met2"] and shapes["met2"].count() == 1 for shapes in pins.values())
    ways = kdb.Region()
    for shapes in pins.values():
        box = shapes["met2"].bbox()
        assert box.bottom - size.bottom == tech.rule("implant_diff")
        ways.insert(kdb.Box(box.left - WIDE_SPACE, size.bottom, box.right + WIDE_SPACE, box.top))
    assert ((kdb.Region(size) - obstructions["met2"]) ^ ways).is_empty()


def test_every_metal_of_the_block_lies_under_a_pin_or_an_obstruction(built):
    gds, lef = built["lowpass"]
    _, pins, obstructions = abstract(lef.read_text())
    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    for layer, number in METAL.items():
        metal = kdb.Region(top.begin_shapes_rec(drawn.layer(number, 20)))
        covered = obstructions.get(layer, kdb.Region()) + sum((shapes.get(layer, kdb.Region())
                                                                for shapes in pins.values()), kdb.Region())
        assert (metal - covered).is_empty(), layer


# WAYS OUT

def probe(pin: kdb.Box, beside: int | None = None):
    """A 10 um square cell, covered whole, with pin a on met2 and a line of net b beside nm left of the pin."""
    canvas = Canvas("probe")
    canvas.box(tech.MET2, pin.left, pin.bottom, pin.right, pin.top, net="a")
    canvas.label(tech.MET2, pin, "a")
    if beside is not None:
        canvas.box(tech.MET2, pin.left - beside - 300, 3000, pin.left - beside, 6000, net="b")
    cell = canvas.finish(["a"], "", kdb.Box(0, 0, 10000, 10000), pin_layer="met2", labelled=True)
    cell.covered = tech.ABSTRACT
    return cell


def test_way_out_past_other_metal_is_refused():
    cell = probe(kdb.Box(4800, 2000, 5200, 6500), WIDE_SPACE - 5)
    with pytest.raises(ValueError, match="way out on met2 passes metal"):
        views.lef(cell, "test")


def test_metal_at_the_wide_spacing_beside_a_way_out_is_kept():
    cell = probe(kdb.Box(4800, 2000, 5200, 6500), WIDE_SPACE)
    size, pins, obstructions = abstract(views.lef(cell, "test"))
    assert (kdb.Region(size) - obstructions["met2"]).bbox() == kdb.Box(4800 - WIDE_SPACE, 0, 5200 + WIDE_SPACE, 6500)
    assert pins["a"]["met2"].bbox() == kdb.Box(4800, 2000, 5200, 6500)


@pytest.mark.parametrize("left, bottom, side", [(1000, 1005, "left"), (1005, 1000, "bottom")])
def test_way_out_takes_the_nearest_side(left, bottom, side):
    cell = probe(kdb.Box(left, bottom, left + 400, bottom + 1000))
    way = views.ways_out(cell, "met2").bbox()
    if side == "left":
        assert way == kdb.Box(0, bottom - WIDE_SPACE, left + 400, bottom + 1000 + WIDE_SPACE)
    else:
        assert way == kdb.Box(left - WIDE_SPACE, 0, left + 400 + WIDE_SPACE, bottom + 1000)
