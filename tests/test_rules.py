import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from kotprim import cli, rules, tech
from kotprim.cell import Canvas
from kotprim.devices import mos_row
from kotprim.route import cut
from kotprim.primitives.guardring import DEFAULT_WIDTH, draw_ring, well_box

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIDES = ("left", "bottom", "right", "top")
MARGIN = 1000                        # nm from a device to its ring's inner edge, unless a test says otherwise
LIMIT = tech.nm(rules.DISTANCE)
WIDTH = tech.nm(DEFAULT_WIDTH)
DEVICES = {"nfet": ("nfet_01v8", "ptap"), "pfet": ("pfet_01v8", "ntap")}


# DRAWING

def device(canvas: Canvas, kind: str = "nfet", x0: int = 0, y0: int = 0) -> kdb.Box:
    row = mos_row(canvas, DEVICES[kind][0], 1000, 500, 2, x0, y0)
    return kdb.Box(*row.diff)


def ring(canvas: Canvas, around: kdb.Box, kind: str = "ptap", well: bool = False, **margins) -> kdb.Box:
    """A tap ring whose inner edge lies MARGIN, or the margin named for a side, from `around`."""
    gap = {side: margins.get(side, MARGIN) for side in SIDES}
    inner = kdb.Box(around.left - gap["left"], around.bottom - gap["bottom"],
                    around.right + gap["right"], around.top + gap["top"])
    outer = draw_ring(canvas, inner, kind, WIDTH, "b")
    if well:
        canvas.box(tech.NWELL, *box_edges(well_box(outer)))
    return outer


def box_edges(box: kdb.Box) -> tuple[int, int, int, int]:
    return box.left, box.bottom, box.right, box.top


def nwell_around(canvas: Canvas, box: kdb.Box):
    canvas.box(tech.NWELL, *box_edges(box.enlarged(500, 500)))


def layer_shapes(canvas: Canvas, layer: tech.Layer) -> kdb.Shapes:
    return canvas.top.shapes(canvas.layout.layer(layer.layer, layer.datatype))


def cut_across(canvas: Canvas, layer: tech.Layer, outer: kdb.Box, side: str):
    """Takes a strip one grid step wide out of `layer` across one side of a ring."""
    x = outer.center().x // tech.GRID * tech.GRID
    y = outer.center().y // tech.GRID * tech.GRID
    strip = {
        "left": kdb.Box(outer.left - 500, y, outer.left + 2 * WIDTH, y + tech.GRID),
        "right": kdb.Box(outer.right - 2 * WIDTH, y, outer.right + 500, y + tech.GRID),
        "bottom": kdb.Box(x, outer.bottom - 500, x + tech.GRID, outer.bottom + 2 * WIDTH),
        "top": kdb.Box(x, outer.top - 2 * WIDTH, x + tech.GRID, outer.top + 500),
    }[side]
    shapes = layer_shapes(canvas, layer)
    remaining = kdb.Region(shapes) - kdb.Region(strip)
    shapes.clear()
    shapes.insert(remaining)


def write(canvas: Canvas, path: Path) -> Path:
    canvas.layout.write(str(path))
    return path


def centre(box: kdb.Box) -> str:
    return f"({(box.left + box.right) / 2 * tech.DBU:.3f}, {(box.bottom + box.top) / 2 * tech.DBU:.3f}) um"


# RUNNING THE RULE AND THE CLI

def passes(path: Path, capsys, islands: int = 1, devices: int = 2, cell: str | None = None):
    """The rule passes on the layout; device() draws two gates on each diffusion island."""
    report = rules.check(path, cell)
    assert report.violations == []
    assert (report.devices, report.islands) == (devices, islands)
    assert cli.main(["check", str(path)] + (["--cell", cell] if cell else [])) == 0
    output = capsys.readouterr()
    noun = "device" if devices == 1 else "devices"
    pieces = "island" if islands == 1 else "islands"
    assert output.out.startswith(f"guardring.1 passed: {path} {report.cell}: {devices} MOS {noun} in {islands} "
                                 f"diffusion {pieces} checked")
    assert len(output.out.splitlines()) == 1
    assert output.err == ""


def violations(path: Path, capsys, cell: str | None = None) -> list[str]:
    """The violation lines of the rule, which the CLI must print alone and exit 1 on."""
    report = rules.check(path, cell)
    lines = [str(violation) for violation in report.violations]
    assert lines
    assert cli.main(["check", str(path)] + (["--cell", cell] if cell else [])) == cli.VIOLATED
    output = capsys.readouterr()
    assert output.out.splitlines() == lines
    assert output.err == ""
    return lines


def refused(arguments: list[str], capsys, reason: str):
    """A check that cannot run: nothing on stdout, the reason on stderr, exit 2."""
    assert cli.main(["check"] + arguments) == cli.NOT_RUN
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("kotprim: ")
    assert reason in output.err
    paths = [argument for argument in arguments if not argument.startswith("-")]
    with pytest.raises(rules.CheckError, match=re.escape(reason)):
        rules.check(Path(paths[0]), arguments[arguments.index("--cell") + 1] if "--cell" in arguments else None)


# CLOSED RINGS

@pytest.mark.parametrize("kind", sorted(DEVICES))
def test_closed_ring_passes(tmp_path, capsys, kind):
    canvas = Canvas("ringed")
    ring(canvas, device(canvas, kind), DEVICES[kind][1], well=kind == "pfet")
    passes(write(canvas, tmp_path / "ringed.gds"), capsys)


@pytest.mark.parametrize("kind", sorted(DEVICES))
@pytest.mark.parametrize("side", SIDES)
def test_ring_at_the_distance_passes(tmp_path, capsys, side, kind):
    canvas = Canvas("far")
    ring(canvas, device(canvas, kind), DEVICES[kind][1], well=kind == "pfet", **{side: LIMIT})
    passes(write(canvas, tmp_path / "far.gds"), capsys)


@pytest.mark.parametrize("kind", sorted(DEVICES))
@pytest.mark.parametrize("side", SIDES)
def test_ring_one_step_beyond_the_distance_fails(tmp_path, capsys, side, kind):
    canvas = Canvas("too_far")
    box = device(canvas, kind)
    ring(canvas, box, DEVICES[kind][1], well=kind == "pfet", **{side: LIMIT + tech.GRID})
    path = write(canvas, tmp_path / "too_far.gds")
    tap = {"nfet": "p-tap", "pfet": "n-tap"}[kind]
    assert violations(path, capsys) == [
        f"guardring.1: {path} too_far: {kind} device at {centre(box)}: "
        f"the closed {tap} ring lies 5.005 um from it on the {side}, over 5.0 um"]


def test_ring_too_far_on_two_sides_names_both(tmp_path, capsys):
    canvas = Canvas("too_far")
    box = device(canvas)
    ring(canvas, box, left=6000, top=LIMIT + tech.GRID)
    path = write(canvas, tmp_path / "too_far.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} too_far: nfet device at {centre(box)}: "
        f"the closed p-tap ring lies 6.000 um from it on the left and 5.005 um on the top, over 5.0 um"]


@pytest.mark.parametrize("nearer_first", [True, False])
def test_nearest_of_two_far_rings_is_named(tmp_path, capsys, nearer_first):
    canvas = Canvas("two_far")
    box = device(canvas)
    nearer = {side: LIMIT + 1000 for side in SIDES}
    farther = {side: LIMIT + 3000 for side in SIDES}
    for margins in (nearer, farther) if nearer_first else (farther, nearer):
        ring(canvas, box, **margins)
    [line] = violations(write(canvas, tmp_path / "two_far.gds"), capsys)
    assert "lies 6.000 um from it on the left" in line and "8.000" not in line


def test_ring_without_contacts_fails(tmp_path, capsys):
    canvas = Canvas("bare")
    box = device(canvas)
    ring(canvas, box)
    layer_shapes(canvas, tech.LICON).clear()
    row = mos_row(canvas, "nfet_01v8", 1000, 500, 2)      # the device's own contacts, without the ring's
    [line] = violations(write(canvas, tmp_path / "bare.gds"), capsys)
    assert line.endswith("the closed p-tap ring around it has no contact on its left and right and bottom and top")
    assert kdb.Box(*row.diff) == box


@pytest.mark.parametrize("side", SIDES)
def test_ring_without_contacts_on_one_side_fails(tmp_path, capsys, side):
    canvas = Canvas("bare_side")
    box = device(canvas)
    outer = ring(canvas, box)
    strip = {
        "left": kdb.Box(outer.left, outer.bottom, outer.left + WIDTH, outer.top),
        "right": kdb.Box(outer.right - WIDTH, outer.bottom, outer.right, outer.top),
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, outer.bottom + WIDTH),
        "top": kdb.Box(outer.left, outer.top - WIDTH, outer.right, outer.top),
    }[side]
    shapes = layer_shapes(canvas, tech.LICON)
    kept = kdb.Region(shapes).not_interacting(kdb.Region(strip))
    shapes.clear()
    shapes.insert(kept)
    [line] = violations(write(canvas, tmp_path / "bare_side.gds"), capsys)
    assert line.endswith(f"the closed p-tap ring around it has no contact on its {side}")


@pytest.mark.parametrize("inner_first", [True, False])
def test_ring_with_fewer_bare_sides_is_named(tmp_path, capsys, inner_first):
    """Two closed rings in reach, the inner bare on the left only and the outer bare all round, drawn in both
    orders: the message names the inner ring's one bare side."""
    canvas = Canvas("two_bare")
    box = device(canvas)
    shapes = layer_shapes(canvas, tech.LICON)
    kept = kdb.Region(shapes)
    rings = [dict(left=1000, bottom=1000, right=1000, top=1000), dict(left=3000, bottom=3000, right=3000, top=3000)]
    outers = []
    for margins in rings if inner_first else rings[::-1]:
        outers.append(ring(canvas, box, **margins))
    inner, outer = (outers if inner_first else outers[::-1])
    ring_contacts = kdb.Region(shapes) - kept
    left_strip = kdb.Region(kdb.Box(inner.left, inner.bottom, inner.left + WIDTH, inner.top))
    keep = (ring_contacts & kdb.Region(inner)) - left_strip
    shapes.clear()
    shapes.insert(kept + keep)
    [line] = violations(write(canvas, tmp_path / "two_bare.gds"), capsys)
    assert line.endswith("the closed p-tap ring around it has no contact on its left")


def bare_ring(canvas: Canvas) -> kdb.Box:
    """A device in a ring without contacts; returns the ring's outer box."""
    outer = ring(canvas, device(canvas))
    layer_shapes(canvas, tech.LICON).clear()
    mos_row(canvas, "nfet_01v8", 1000, 500, 2)      # the device's own contacts again
    return outer


def add_cuts(canvas: Canvas, centres: list[tuple[int, int]]):
    for x, y in centres:
        cut(canvas, tech.LICON, tech.rule("licon"), x, y)


def corners(outer: kdb.Box, shift: int = 0) -> dict[str, tuple[int, int]]:
    """Centres of the ring's corner squares, moved `shift` along the bottom and top sides."""
    half = WIDTH // 2 // tech.GRID * tech.GRID
    return {
        "bottom left": (outer.left + half + shift, outer.bottom + half),
        "bottom right": (outer.right - half - shift, outer.bottom + half),
        "top left": (outer.left + half + shift, outer.top - half),
        "top right": (outer.right - half - shift, outer.top - half),
    }


def side_centres(outer: kdb.Box) -> list[tuple[int, int]]:
    half = WIDTH // 2 // tech.GRID * tech.GRID
    x = outer.center().x // tech.GRID * tech.GRID
    y = outer.center().y // tech.GRID * tech.GRID
    return [(outer.left + half, y), (outer.right - half, y), (x, outer.bottom + half), (x, outer.top - half)]


@pytest.mark.parametrize("pair", [("bottom left", "top right"), ("top left", "bottom right")])
def test_cuts_in_opposite_corners_count_for_no_side(tmp_path, capsys, pair):
    """Each side's strip once took in both its corners, so two corner cuts passed as a contact on every side."""
    canvas = Canvas("corners")
    outer = bare_ring(canvas)
    add_cuts(canvas, [corners(outer)[corner] for corner in pair])
    [line] = violations(write(canvas, tmp_path / "corners.gds"), capsys)
    assert line.endswith("the closed p-tap ring around it has no contact on its left and right and bottom and top")

    # The same ring with one more cut in the middle of each side passes
    add_cuts(canvas, side_centres(outer))
    passes(write(canvas, tmp_path / "sides.gds"), capsys)


def test_cut_across_the_edge_of_a_corner_counts_for_no_side(tmp_path, capsys):
    """A cut half in the corner and half in the bottom or top side does not lie in that side's own tap."""
    canvas = Canvas("across")
    outer = bare_ring(canvas)
    shift = WIDTH // 2 // tech.GRID * tech.GRID
    add_cuts(canvas, [corners(outer, shift)[corner] for corner in ("bottom left", "top right")])
    [line] = violations(write(canvas, tmp_path / "across.gds"), capsys)
    assert line.endswith("the closed p-tap ring around it has no contact on its left and right and bottom and top")


def test_two_devices_sharing_one_ring_fail(tmp_path, capsys):
    """Each device needs its own ring: one ring 1 um from two rows 6 um apart lies over 5 um beyond each."""
    canvas = Canvas("shared")
    left = device(canvas)
    right = device(canvas, x0=left.right + 6000)
    ring(canvas, left + right)
    lines = violations(write(canvas, tmp_path / "shared.gds"), capsys)
    assert len(lines) == 2
    assert all("the closed p-tap ring lies" in line for line in lines)


def test_own_ring_inside_a_block_ring_passes(tmp_path, capsys):
    canvas = Canvas("nested")
    box = device(canvas)
    own = ring(canvas, box)
    ring(canvas, own, left=20000, bottom=20000, right=20000, top=20000)
    passes(write(canvas, tmp_path / "nested.gds"), capsys)


def test_block_ring_alone_fails(tmp_path, capsys):
    canvas = Canvas("block")
    box = device(canvas)
    ring(canvas, box, left=20000, bottom=20000, right=20000, top=20000)
    [line] = violations(write(canvas, tmp_path / "block.gds"), capsys)
    assert line.endswith("the closed p-tap ring lies 20.000 um from it on the left and 20.000 um on the right "
                         "and 20.000 um on the bottom and 20.000 um on the top, over 5.0 um")


# GAPS

@pytest.mark.parametrize("side", SIDES)
def test_gap_of_one_grid_step_in_the_tap_fails(tmp_path, capsys, side):
    canvas = Canvas("gap")
    box = device(canvas)
    outer = ring(canvas, box)
    cut_across(canvas, tech.TAP, outer, side)
    path = write(canvas, tmp_path / "gap.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} gap: nfet device at {centre(box)}: no closed p-tap ring around it"]


@pytest.mark.parametrize("side", SIDES)
def test_gap_of_one_grid_step_in_the_implant_fails(tmp_path, capsys, side):
    canvas = Canvas("gap")
    outer = ring(canvas, device(canvas))
    cut_across(canvas, tech.PSDM, outer, side)
    [line] = violations(write(canvas, tmp_path / "gap.gds"), capsys)
    assert line.endswith("no closed p-tap ring around it; a closed tap ring encloses it, "
                         "but not all of it is tap in psdm outside nwell")


def test_nwell_short_of_an_n_tap_ring_fails(tmp_path, capsys):
    canvas = Canvas("short_well")
    box = device(canvas, "pfet")
    outer = ring(canvas, box, "ntap")
    well = well_box(outer)
    canvas.box(tech.NWELL, well.left, well.bottom, well.right, outer.top - WIDTH - 500)
    [line] = violations(write(canvas, tmp_path / "short_well.gds"), capsys)
    assert line.endswith("no closed n-tap ring around it; a closed tap ring encloses it, "
                         "but not all of it is tap in nsdm inside nwell")


def test_device_outside_any_ring_fails(tmp_path, capsys):
    canvas = Canvas("outside")
    box = device(canvas)
    ring(canvas, box.moved(0, 20000))
    path = write(canvas, tmp_path / "outside.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} outside: nfet device at {centre(box)}: no closed p-tap ring around it"]


def test_device_across_a_ring_fails(tmp_path, capsys):
    canvas = Canvas("across")
    box = device(canvas)
    ring(canvas, box, right=-box.width() // 2 // tech.GRID * tech.GRID)
    [line] = violations(write(canvas, tmp_path / "across.gds"), capsys)
    assert line.endswith("nfet device at " + centre(box) + ": no closed p-tap ring around it")


def test_device_in_the_notch_of_an_l_shaped_ring_fails(tmp_path, capsys):
    canvas = Canvas("notch")
    box = device(canvas, x0=8000, y0=8000)
    inner = kdb.Region(kdb.Box(0, 0, 14000, 4000)) + kdb.Region(kdb.Box(0, 0, 4000, 14000))
    canvas.region(tech.TAP, inner.sized(WIDTH) - inner)
    grow = tech.rule("implant_diff")
    canvas.region(tech.PSDM, inner.sized(WIDTH + grow) - inner.sized(-grow))
    path = write(canvas, tmp_path / "notch.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} notch: nfet device at {centre(box)}: no closed p-tap ring around it"]


def test_nwell_over_one_side_of_a_p_tap_ring_fails(tmp_path, capsys):
    canvas = Canvas("wet_ring")
    box = device(canvas)
    outer = ring(canvas, box)
    canvas.box(tech.NWELL, outer.left - 1000, outer.top - WIDTH - 200, outer.right + 1000, outer.top + 1000)
    [line] = violations(write(canvas, tmp_path / "wet_ring.gds"), capsys)
    assert line.endswith("nfet device at " + centre(box) + ": no closed p-tap ring around it; a closed tap ring "
                         "encloses it, but not all of it is tap in psdm outside nwell")


def test_pfet_in_a_psdm_ring_inside_nwell_fails(tmp_path, capsys):
    canvas = Canvas("wrong")
    box = device(canvas, "pfet")
    ring(canvas, box, well=True)
    [line] = violations(write(canvas, tmp_path / "wrong.gds"), capsys)
    assert line.endswith("pfet device at " + centre(box) + ": no closed n-tap ring around it; a closed tap ring "
                         "encloses it, but not all of it is tap in nsdm inside nwell")


# RING KINDS

def test_pfet_in_a_p_tap_ring_fails(tmp_path, capsys):
    canvas = Canvas("wrong")
    box = device(canvas, "pfet")
    nwell_around(canvas, box)
    ring(canvas, box, left=2000, bottom=2000, right=2000, top=2000)
    path = write(canvas, tmp_path / "wrong.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} wrong: pfet device at {centre(box)}: "
        f"no closed n-tap ring around it; a closed p-tap ring encloses it"]


def test_pfet_in_an_n_tap_ring_in_nwell_passes(tmp_path, capsys):
    canvas = Canvas("right")
    ring(canvas, device(canvas, "pfet"), "ntap", well=True)
    passes(write(canvas, tmp_path / "right.gds"), capsys)


def test_nfet_in_an_n_tap_ring_fails(tmp_path, capsys):
    canvas = Canvas("wrong")
    box = device(canvas)
    inner = box.enlarged(MARGIN, MARGIN)
    outer = ring(canvas, box, "ntap")
    canvas.region(tech.NWELL, kdb.Region(well_box(outer)) - kdb.Region(inner.enlarged(-500, -500)))
    path = write(canvas, tmp_path / "wrong.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} wrong: nfet device at {centre(box)}: "
        f"no closed p-tap ring around it; a closed n-tap ring encloses it"]


# SEVERAL DEVICES

@pytest.mark.parametrize("ringed_first", (True, False))
@pytest.mark.parametrize("ringed_left", (True, False))
def test_only_the_unringed_device_is_reported(tmp_path, capsys, ringed_first, ringed_left):
    canvas = Canvas("pair")
    places = {"ringed": 0 if ringed_left else 20000, "bare": 20000 if ringed_left else 0}
    boxes = {}
    for which in (("ringed", "bare") if ringed_first else ("bare", "ringed")):
        boxes[which] = device(canvas, x0=places[which])
        if which == "ringed":
            ring(canvas, boxes[which])
    path = write(canvas, tmp_path / "pair.gds")
    assert violations(path, capsys) == [
        f"guardring.1: {path} pair: nfet device at {centre(boxes['bare'])}: no closed p-tap ring around it"]
    assert (rules.check(path).devices, rules.check(path).islands) == (4, 2)


def test_hierarchy_is_flattened(tmp_path, capsys):
    canvas = Canvas("unit")
    ring(canvas, device(canvas))
    layout = canvas.layout
    top = layout.create_cell("block")
    top.insert(kdb.CellInstArray(canvas.top.cell_index(), kdb.Trans(0, False, 0, 0)))
    top.insert(kdb.CellInstArray(canvas.top.cell_index(), kdb.Trans(1, False, 40000, 0)))
    top.insert(kdb.CellInstArray(canvas.top.cell_index(), kdb.Trans(kdb.Vector(0, 20000)),
                                 kdb.Vector(20000, 0), kdb.Vector(0, 20000), 3, 2))
    path = write(canvas, tmp_path / "block.gds")
    passes(path, capsys, islands=8, devices=16)


def test_device_in_a_subcell_with_the_ring_above_passes(tmp_path, capsys):
    canvas = Canvas("block")
    inner = Canvas("bare")
    box = device(inner)
    cell = canvas.layout.create_cell("bare")
    cell.copy_shapes(inner.top)
    canvas.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    ring(canvas, box)
    passes(write(canvas, tmp_path / "block.gds"), capsys)


# CHOOSING THE CELL

def two_tops(tmp_path: Path) -> Path:
    canvas = Canvas("ringed")
    ring(canvas, device(canvas))
    bare = canvas.layout.create_cell("bare")
    other = Canvas("bare")
    device(other)
    bare.copy_shapes(other.top)
    return write(canvas, tmp_path / "two.gds")


def test_several_top_cells_need_a_cell(tmp_path, capsys):
    path = two_tops(tmp_path)
    refused([str(path)], capsys, "2 top cells (bare, ringed); name the one to check with --cell")


def test_named_cell_is_checked(tmp_path, capsys):
    path = two_tops(tmp_path)
    passes(path, capsys, cell="ringed")
    [line] = violations(path, capsys, cell="bare")
    assert line.startswith(f"guardring.1: {path} bare: nfet device at ")


def test_unknown_cell_fails(tmp_path, capsys):
    canvas = Canvas("ringed")
    ring(canvas, device(canvas))
    path = write(canvas, tmp_path / "ringed.gds")
    refused([str(path), "--cell", "absent"], capsys, "no cell named 'absent'")


# INPUTS THE RULE CANNOT RUN ON

def test_missing_file_fails(tmp_path, capsys):
    refused([str(tmp_path / "absent.gds")], capsys, "absent.gds: no such file")


def test_folder_fails(tmp_path, capsys):
    refused([str(tmp_path)], capsys, f"{tmp_path}: is a folder, not a GDS file")


def test_garbage_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    refused([str(path)], capsys, "not a GDS file")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    refused([str(path)], capsys, "not a GDS file")


def test_truncated_gds_fails(tmp_path, capsys):
    canvas = Canvas("ringed")
    ring(canvas, device(canvas))
    whole = write(canvas, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    refused([str(path)], capsys, "not readable as GDS")


def test_gds_header_then_garbage_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(rules.GDS_HEADER + bytes(range(255, -1, -1)) * 4)
    refused([str(path)], capsys, "not readable as GDS")


def test_oasis_fails(tmp_path, capsys):
    canvas = Canvas("ringed")
    ring(canvas, device(canvas))
    path = write(canvas, tmp_path / "ringed.oas")
    refused([str(path)], capsys, "not a GDS file")


def test_gds_without_a_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    refused([str(path)], capsys, "holds no cell")


def test_cell_without_shapes_fails(tmp_path, capsys):
    path = write(Canvas("blank"), tmp_path / "blank.gds")
    refused([str(path)], capsys, "cell blank has no shapes")


def test_cell_with_only_text_fails(tmp_path, capsys):
    canvas = Canvas("text")
    canvas.top.shapes(canvas.layout.layer(68, 5)).insert(kdb.Text("b", 0, 0))
    path = write(canvas, tmp_path / "text.gds")
    refused([str(path)], capsys, "cell text has no shapes")


def test_gds_without_a_device_fails(tmp_path, capsys):
    out = tmp_path / "out"
    cli.build([CASES / "ring_p.toml"], out)
    refused([str(out / "gds" / "ring_p.gds")], capsys, "cell ring_p has no MOS device")


def test_diff_without_poly_is_no_device(tmp_path, capsys):
    canvas = Canvas("diode")
    canvas.box(tech.DIFF, 0, 0, 1000, 1000)
    ring(canvas, kdb.Box(0, 0, 1000, 1000))
    refused([str(write(canvas, tmp_path / "diode.gds"))], capsys, "has no MOS device")


def hierarchy(tmp_path: Path, name: str, references: dict[str, str]) -> Path:
    """A GDS of cells a, b, c and d, each holding a device and an instance of the cell named in `references`.

    Each instance is written as one of d, and its name is then changed in the written stream.
    """
    canvas = Canvas("a")
    ring(canvas, device(canvas))
    layout = canvas.layout
    cells = {"a": canvas.top}
    for cell in "bcd":
        cells[cell] = layout.create_cell(cell)
        cells[cell].copy_shapes(canvas.top)
    for cell in references:
        cells[cell].insert(kdb.CellInstArray(cells["d"].cell_index(), kdb.Trans(0, False, 40000, 0)))
    data = write(canvas, tmp_path / f"{name}.gds").read_bytes()
    for cell, target in references.items():
        start = data.index(b"\x00\x06\x06\x06" + cell.encode() + b"\x00")
        sname = data.index(b"\x00\x06\x12\x06d\x00", start)
        data = data[:sname] + b"\x00\x06\x12\x06" + target.encode() + b"\x00" + data[sname + 6:]
    path = tmp_path / f"{name}.gds"
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("references, loop", [
    ({"a": "b", "b": "a"}, "a -> b -> a"),
    ({"b": "a", "a": "b"}, "a -> b -> a"),
    ({"a": "b", "b": "c", "c": "b"}, "b -> c -> b"),
    ({"a": "a"}, "a -> a"),
])
def test_cyclic_hierarchy_fails(tmp_path, capsys, references, loop):
    path = hierarchy(tmp_path, "cyclic", references)
    reason = f"{path}: cyclic cell hierarchy ({loop}), which no layout can hold"
    refused([str(path)], capsys, reason)
    assert cli.main(["check", str(path), "--cell", "a"]) == cli.NOT_RUN
    assert capsys.readouterr().err == f"kotprim: {reason}\n"

    # A cell reached along two paths is no cycle: a holds b and c, and both hold d
    canvas = Canvas("a")
    ring(canvas, device(canvas))
    cells = {name: canvas.layout.create_cell(name) for name in "bcd"}
    cells["d"].copy_shapes(canvas.top)
    for parent, child, x, y in (("a", "b", 40000, 0), ("a", "c", 0, 40000), ("b", "d", 0, 0), ("c", "d", 0, 0)):
        holder = canvas.top if parent == "a" else cells[parent]
        holder.insert(kdb.CellInstArray(cells[child].cell_index(), kdb.Trans(0, False, x, y)))
    passes(write(canvas, tmp_path / "diamond.gds"), capsys, islands=3, devices=6)


def test_error_of_klayout_in_the_rule_is_its_own_error(tmp_path, capsys, monkeypatch):
    canvas = Canvas("ringed")
    ring(canvas, device(canvas))
    path = write(canvas, tmp_path / "ringed.gds")

    def fail(*arguments):
        raise RuntimeError("Internal error: dbRegion.cc\nwas not true")

    monkeypatch.setattr(rules, "flat", fail)
    refused([str(path)], capsys, f"{path}: the rule could not run on cell ringed (Internal error: dbRegion.cc was "
                                 f"not true)")


# SEVERAL FILES

def test_every_file_is_checked(tmp_path, capsys):
    clean = Canvas("clean")
    ring(clean, device(clean))
    clean_path = write(clean, tmp_path / "clean.gds")
    bare = Canvas("bare")
    device(bare)
    bare_path = write(bare, tmp_path / "bare.gds")
    missing = tmp_path / "absent.gds"

    assert cli.main(["check", str(clean_path), str(bare_path)]) == cli.VIOLATED
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"guardring.1 passed: {clean_path} clean: 2 MOS devices in 1 diffusion island checked")
    assert lines[1].startswith(f"guardring.1: {bare_path} bare: nfet device at ")
    assert len(lines) == 2

    assert cli.main(["check", str(missing), str(clean_path), str(bare_path)]) == cli.NOT_RUN
    output = capsys.readouterr()
    assert output.err == f"kotprim: {missing}: no such file\n"
    assert len(output.out.splitlines()) == 2


def test_module_entry_point(tmp_path):
    clean = Canvas("clean")
    ring(clean, device(clean))
    path = write(clean, tmp_path / "clean.gds")
    command = [sys.executable, "-m", "kotprim", "check"]
    done = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("guardring.1 passed: ")
    done = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == cli.NOT_RUN
    assert done.stderr.startswith("kotprim: ")


# THE LIBRARY'S OWN CASES

MOS_PRIMITIVES = ("mirror", "diffpair", "transistor")  # the primitives that hold MOS devices, as make rules takes them


def device_cases() -> list[Path]:
    return [path for path in sorted(CASES.glob("*.toml"))
            if tomllib.loads(path.read_text()).get("primitive") in MOS_PRIMITIVES]


def test_make_rules_takes_the_same_primitives():
    makefile = (ROOT / "Makefile").read_text()
    assert f"'^primitive = \"({'|'.join(MOS_PRIMITIVES)})\"'" in makefile


def test_cases_are_found():
    assert device_cases()


@pytest.mark.parametrize("case", device_cases(), ids=lambda path: path.stem)
def test_case_passes(tmp_path, capsys, case):
    # Every kotprim primitive draws its devices on one diffusion island, and the netlist holds one line per device.
    cli.build([case], tmp_path)
    name = cli.load_case(case).name
    netlist = (tmp_path / "spice" / f"{name}.spice").read_text()
    devices = len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_", netlist, re.MULTILINE))
    assert devices > 0
    passes(tmp_path / "gds" / f"{name}.gds", capsys, devices=devices)


@pytest.mark.parametrize("case,line", [
    ("mirror_n4", "12 MOS devices in 1 diffusion island checked, each lies"),
    ("mirror_n1", "10 MOS devices in 1 diffusion island checked, each lies"),
    ("fet_n_startup", "1 MOS device in 1 diffusion island checked, it lies"),
])
def test_devices_are_counted_and_not_islands(tmp_path, capsys, case, line):
    cli.build([CASES / f"{case}.toml"], tmp_path)
    path = tmp_path / "gds" / f"{case}.gds"
    assert cli.main(["check", str(path)]) == 0
    assert capsys.readouterr().out == (f"guardring.1 passed: {path} {case}: {line} in a closed tap ring of the right "
                                       f"kind within 5.0 um\n")
