import importlib.util
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from kotprim import cli, tech
from simulate import ROOT

SPEC = importlib.util.spec_from_file_location("layout", ROOT / "designs/lowpass/layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CASES = sorted((ROOT / "tests/cases").glob("*.toml"))
PARTS = list(layout.ROWS) + list(layout.SINGLE)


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
