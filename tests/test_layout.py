import importlib.util
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from simulate import ROOT

SPEC = importlib.util.spec_from_file_location("layout", ROOT / "designs/lowpass/layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

PITCH = layout.STUB_PITCH


# NETLIST

def test_subcircuits_give_ports_and_instances():
    text = "* title\n.subckt part a b\nxone a b cell\n* comment\nXtwo b a cell\n.ends part\n"
    ports, instances = layout.subcircuits(text)["part"]
    assert ports == ["a", "b"]
    assert instances == [layout.Instance("xone", "cell", ("a", "b")), layout.Instance("xtwo", "cell", ("b", "a"))]


def test_missing_part_is_refused():
    text = layout.SCHEMATIC.read_text().replace(".subckt lp_gm ", ".subckt lp_gone ")
    with pytest.raises(layout.LayoutError, match="lp_gm"):
        layout.parts_of(text)


def test_floorplan_must_place_every_instance(monkeypatch):
    parts = layout.parts_of(layout.SCHEMATIC.read_text())
    monkeypatch.setitem(layout.ROWS, "lp_gm", (["xpair"], []))
    with pytest.raises(layout.LayoutError, match="floorplan"):
        layout.draw_part("lp_gm", parts, {})


def test_wrong_port_count_is_refused():
    parts = layout.parts_of(layout.SCHEMATIC.read_text().replace("xtail s nb vss vss lp_ntail", "xtail s nb vss lp_ntail"))
    with pytest.raises(layout.LayoutError, match="3 nets for the 4 ports"):
        layout.draw_part("lp_gm", parts, {})


# CHANNEL

def test_pairs_take_neighbouring_tracks():
    order = layout.track_order(["vss", "d2", "nb", "g1", "d1", "g2"], [("d1", "d2"), ("g1", "g2"), ("x1", "x2")])
    assert order == ["d1", "d2", "g1", "g2", "nb", "vss"]


@pytest.mark.parametrize("reverse", [False, True])
def test_facing_takes_the_bus_nearest_the_channel(reverse):
    near, far = kdb.Box(0, 900, 5000, 1190), kdb.Box(0, 100, 5000, 390)
    side = kdb.Box(0, 0, 410, 5000)
    boxes = [far, side, near]
    assert layout.facing(boxes[::-1] if reverse else boxes, 3000) == near


def test_port_without_a_horizontal_bus_is_refused():
    with pytest.raises(layout.LayoutError, match="horizontal"):
        layout.facing([kdb.Box(0, 0, 410, 5000)], 3000)


def stub(net, low, high, bus, track):
    return layout.Stub(net, low, high, [bus], track)


@pytest.mark.parametrize("reverse", [False, True])
def test_stubs_that_share_a_span_keep_the_pitch(reverse):
    stubs = [stub("a", 1000, 9000, 0, 5000), stub("b", 1000, 3000, 0, 6000), stub("c", 2000, 2500, 1000, 4000)]
    layout.assign(stubs[::-1] if reverse else stubs)
    xs = sorted(item.x for item in stubs)
    assert all(second - first >= PITCH for first, second in zip(xs, xs[1:]))
    assert all(item.low <= item.x <= item.high for item in stubs)


def test_stubs_apart_in_y_may_share_an_x():
    below = stub("a", 1000, 1000, 0, 2000)
    above = stub("b", 1000, 1000, 10000, 8000)
    layout.assign([below, above])
    assert below.x == above.x == 1000


def test_stub_without_room_is_refused():
    with pytest.raises(layout.LayoutError, match="no room for the stub of b"):
        layout.assign([stub("a", 1000, 1000, 0, 5000), stub("b", 1000, 1000 + PITCH - 5, 0, 5000)])


def test_stub_just_within_room_is_placed():
    stubs = [stub("a", 1000, 1000, 0, 5000), stub("b", 1000, 1000 + PITCH, 0, 5000)]
    layout.assign(stubs)
    assert [item.x for item in stubs] == [1000, 1000 + PITCH]


# PARTS

@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parts")
    paths = layout.build(folder)
    return folder, paths


def test_every_part_has_its_three_views(parts):
    folder, paths = parts
    names = list(layout.ROWS) + list(layout.SINGLE)
    assert sorted(path.relative_to(folder).as_posix() for path in paths) == sorted(
        f"{view}/{name}.{suffix}" for name in names for view, suffix in (("gds", "gds"), ("spice", "spice"),
                                                                        ("lef", "lef")))


@pytest.mark.parametrize("name", list(layout.ROWS))
def test_every_port_is_labelled_on_met3_in_the_top_cell(parts, name):
    folder, _ = parts
    part = kdb.Layout()
    part.read(str(folder / "gds" / f"{name}.gds"))
    top = part.top_cell()
    assert top.name == name
    labels = {shape.text_string for shape in top.shapes(part.layer(70, 5)).each() if shape.is_text()}
    ports, _ = layout.subcircuits(layout.SCHEMATIC.read_text())[name]
    assert labels == set(ports)


@pytest.mark.parametrize("name", list(layout.ROWS))
def test_netlist_holds_the_part_after_its_cells(parts, name):
    folder, _ = parts
    text = (folder / "spice" / f"{name}.spice").read_text()
    ports, instances = layout.subcircuits(layout.SCHEMATIC.read_text())[name]
    assert f".subckt {name} {' '.join(ports)}" in text
    for instance in instances:
        assert text.index(f".subckt {instance.cell} ") < text.index(f".subckt {name} ")


def test_script_fails_in_one_line(tmp_path):
    (tmp_path / "build").write_text("")
    run = subprocess.run([sys.executable, str(ROOT / "designs/lowpass/layout.py"), "parts", "--out",
                          str(tmp_path / "build")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert len(run.stderr.strip().splitlines()) == 1 and run.stderr.startswith("layout: ")


# PICTURES

PICTURE = importlib.util.spec_from_file_location("picture", ROOT / "designs/lowpass/picture.py")
picture = importlib.util.module_from_spec(PICTURE)
PICTURE.loader.exec_module(picture)


def test_picture_of_a_part_is_small(parts, tmp_path):
    folder, _ = parts
    png = tmp_path / "lp_gm.png"
    picture.picture(folder / "gds" / "lp_gm.gds", png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < png.stat().st_size <= picture.LARGEST


def test_picture_of_a_missing_or_empty_layout_is_refused(tmp_path):
    with pytest.raises(picture.PictureError, match="no layout"):
        picture.picture(tmp_path / "gone.gds", tmp_path / "gone.png")
    empty = kdb.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(picture.PictureError, match="empty"):
        picture.picture(tmp_path / "empty.gds", tmp_path / "empty.png")


# ABSTRACTS AND BALANCE

ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20)}


def metal_outside(path, boundary: kdb.Box) -> list[kdb.Box]:
    drawn = kdb.Layout()
    drawn.read(str(path))
    top = drawn.top_cell()
    found = []
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if (info.layer, info.datatype) in ROUTING:
            found += [box for box in (polygon.bbox() for polygon in kdb.Region(top.begin_shapes_rec(index)).each())
                      if not box.inside(boundary)]
    return found


@pytest.mark.parametrize("name", list(layout.ROWS))
def test_every_metal_of_a_part_lies_within_its_abstract(parts, name):
    folder, _ = parts
    size = re.search(r"SIZE (\S+) BY (\S+) ;", (folder / "lef" / f"{name}.lef").read_text())
    boundary = kdb.Box(0, 0, round(float(size[1]) * 1000), round(float(size[2]) * 1000))
    assert metal_outside(folder / "gds" / f"{name}.gds", boundary) == []


def test_metal_outside_the_abstract_is_found(tmp_path):
    drawn = kdb.Layout()
    top = drawn.create_cell("probe")
    top.shapes(drawn.layer(70, 20)).insert(kdb.Box(-200, 0, 1000, 400))
    drawn.write(str(tmp_path / "probe.gds"))
    assert metal_outside(tmp_path / "probe.gds", kdb.Box(0, 0, 2000, 2000)) == [kdb.Box(-200, 0, 1000, 400)]


def test_halves_in_two_rows_take_mirrored_tracks():
    order = layout.mirrored_order(["inn", "inp", "pb", "vdd", "yn", "yp"], [("inp", "inn"), ("yp", "yn")])
    assert order == ["inp", "yp", "pb", "vdd", "yn", "inn"]


def test_pairs_between_shields_then_the_given_order():
    slots = layout.shielded_order(["vss", "inn", "inp", "nb", "yp", "abc"], [("inp", "inn"), ("yp", "yn")],
                                  ["nb", "vss", "pb"])
    assert slots == [None, "inp", "inn", None, "nb", "vss", "abc", "yp"]


@pytest.mark.parametrize("flip", [False, True])
def test_pair_one_in_each_column_is_split_about_the_axis(flip):
    left, right = ["sm1", "vss", "inp", "inn"], ["sm2", "vss"]
    if flip:
        left, right = right, left
    left_slots, right_slots = layout.axis_slots(left, right, [("inp", "inn"), ("sm1", "sm2")], ["vss"])
    near, far = ("sm2", "sm1") if flip else ("sm1", "sm2")
    assert left_slots[-2:] == [None, near] and right_slots[:2] == [far, None]
    assert left_slots.count(near) == 1 and far not in left_slots and near not in right_slots


@pytest.mark.parametrize("left,right", [(["sm1", "sm2"], ["sm2"]), (["sm1"], ["sm1", "sm2"]), (["sm1"], []),
                                        ([], ["sm2"])])
def test_lone_net_of_a_pair_is_refused(left, right):
    with pytest.raises(layout.LayoutError, match="only one net of the pair sm1, sm2"):
        layout.axis_slots(left + ["vss"], right + ["vss"], [("sm1", "sm2")], ["vss"])


def test_pair_that_the_part_lacks_is_refused(monkeypatch):
    parts = layout.parts_of(layout.SCHEMATIC.read_text())
    monkeypatch.setitem(layout.PAIRS, "lp_cmfb", [("p", "n"), ("x1", "x2")])
    with pytest.raises(layout.LayoutError, match="x1, x2 is not two nets"):
        layout.draw_part("lp_cmfb", parts, {})


def test_load_halves_have_stubs_of_equal_length(monkeypatch):
    """Each pair of loads stands one above the other, so the met2 of inp and inn, and of yp and yn, is as long."""
    drawn = {}
    finish = layout.Canvas.finish

    def keep(canvas, *arguments, **keywords):
        drawn.update(shapes=list(canvas.shapes))
        return finish(canvas, *arguments, **keywords)

    monkeypatch.setattr(layout.Canvas, "finish", keep)
    layout.draw_part("lp_loads", layout.parts_of(layout.SCHEMATIC.read_text()), {})
    length = {}
    for net in ("inp", "inn", "yp", "yn", "outp", "outn"):
        region = kdb.Region([shape for layer, shape, owner in drawn["shapes"] if layer == "met2" and owner == net])
        length[net] = sum(box.height() for box in (polygon.bbox() for polygon in region.merged().each()))
    assert length["inp"] > 0
    assert (length["inp"], length["yp"], length["outp"]) == (length["inn"], length["yn"], length["outn"])


# THE BLOCK

CONDUCTORS = [("li1", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20), ("via2", 69, 44),
              ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20)]


def drawn_block(monkeypatch, columns=None):
    """The block's layout and its own routing shapes, each with its net, in the block's coordinates."""
    if columns:
        monkeypatch.setattr(layout, "COLUMNS", columns)
    kept = {}
    finish = layout.Canvas.finish

    def keep(canvas, ports, netlist, boundary, **keywords):
        cell = finish(canvas, ports, netlist, boundary, **keywords)
        if canvas.top.name == "lowpass":
            shift = kdb.Trans(cell.boundary.left - boundary.left, cell.boundary.bottom - boundary.bottom)
            kept.update(shapes=[(name, shape.transformed(shift), net) for name, shape, net in canvas.shapes if net],
                        layout=canvas.layout, top=canvas.top)
        return cell

    monkeypatch.setattr(layout.Canvas, "finish", keep)
    layout.draw_block(layout.parts_of(layout.SCHEMATIC.read_text()), {})
    return kept


def joined_nets(kept) -> tuple[list[set], dict]:
    """Groups of the routing's nets that the flat metal joins, and the nets that lie in more than one piece."""
    drawn, top = kept["layout"], kept["top"]
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(drawn, top, []))
    layers = {name: extractor.make_layer(drawn.layer(number, datatype), name) for name, number, datatype in CONDUCTORS}
    # A via3 on a MIM unit's top plate does not reach the met3 below it.
    layers["via3"] = layers["via3"] - extractor.make_layer(drawn.layer(89, 44), "capm")
    extractor.register(layers["via3"], "via3_metal")
    names = [name for name, _, _ in CONDUCTORS]
    for name in names:
        extractor.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    clusters, pieces = {}, {}
    for name, shape, net in kept["shapes"]:
        found = extractor.probe_net(layers[name], shape.center()) if name in layers else None
        if found is not None:
            clusters.setdefault(found.cluster_id, set()).add(net)
            pieces.setdefault(net, set()).add(found.cluster_id)
    return [nets for nets in clusters.values() if len(nets) > 1], {net: len(ids) for net, ids in pieces.items()
                                                                   if len(ids) > 1}


def test_block_routing_joins_no_two_nets_and_leaves_none_open(monkeypatch):
    shorts, opens = joined_nets(drawn_block(monkeypatch))
    assert shorts == [] and opens == {}


def test_short_in_the_routing_is_found(monkeypatch):
    kept = drawn_block(monkeypatch)
    inp = next(shape for name, shape, net in kept["shapes"] if name == "met3" and net == "inp")
    kept["top"].shapes(kept["layout"].layer(70, 20)).insert(inp.enlarged(0, 1000))
    shorts, _ = joined_nets(kept)
    assert any("inp" in nets for nets in shorts)


def test_feet_above_another_part_are_refused(monkeypatch):
    with pytest.raises(layout.LayoutError, match="must stand lowest"):
        drawn_block(monkeypatch, ((["xc2", "xcc", "xloads"], ["xc3", "xbias"]), layout.COLUMNS[1]))


def test_pins_out_of_the_left_column_are_refused(monkeypatch):
    with pytest.raises(layout.LayoutError, match="must reach the left column of the first axis"):
        drawn_block(monkeypatch, ((["xbias"], ["xc3"]), (["xc2", "xloads", "xcc"],
                                                         ["xcmfb1", "xcmfb2", "xgr", "xg2", "xg1", "xgo"])))


def test_pair_across_two_axes_is_refused(monkeypatch):
    with pytest.raises(layout.LayoutError, match="^lowpass: axis 2: .* only one net of the pair sm1, sm2"):
        drawn_block(monkeypatch, (layout.COLUMNS[0], (["xcmfb1", "xgr", "xg2"], ["xg1", "xgo"]), (["xcmfb2"], [])))


def test_bridges_pass_below_a_lowest_part_whose_ports_stand_high(monkeypatch):
    """lp_bias has its ports at its channel, far above its foot, and its lower row must not meet a bridge."""
    left, right = layout.COLUMNS
    kept = drawn_block(monkeypatch, ((left[0], ["xc3"]), (right[0], right[1] + ["xbias"])))
    shorts, opens = joined_nets(kept)
    assert shorts == [] and opens == {}


def test_both_nets_of_every_pair_have_tracks_and_bridges_of_equal_length(monkeypatch):
    kept = drawn_block(monkeypatch)
    length = {}
    for net in {net for pair in layout.BLOCK_PAIRS for net in pair}:
        pieces = {}
        for layer in ("met2", "met3"):
            region = kdb.Region([shape for name, shape, owner in kept["shapes"] if owner == net and name == layer])
            pieces[layer] = [polygon.bbox() for polygon in region.merged().each()]
        tracks = sorted(box.height() for box in pieces["met2"] if box.height() > 20000)
        bridges = [box.width() for box in pieces["met3"] if box.width() > 100000]
        length[net] = (tracks, bridges)
    for first, second in layout.BLOCK_PAIRS:
        assert length[first][0] and length[first][1]
        assert length[first] == length[second], (first, second)


def test_bridges_of_every_pair_stand_between_vss_lines(monkeypatch):
    kept = drawn_block(monkeypatch)
    levels = {}
    for name, shape, net in kept["shapes"]:
        if name == "met3" and shape.width() > 100000:
            levels.setdefault(shape.center().y, set()).add(net)
    order = [levels[y] for y in sorted(levels, reverse=True)]
    for first, second in layout.BLOCK_PAIRS:
        k = order.index({first})
        assert order[k - 1: k + 3] == [{"vss"}, {first}, {second}, {"vss"}], (first, second)


def test_inner_nets_are_labelled_without_pins(tmp_path):
    layout.build_block(tmp_path / "lowpass.gds", tmp_path / "lowpass.lef")
    drawn = kdb.Layout()
    drawn.read(str(tmp_path / "lowpass.gds"))
    top = drawn.top_cell()
    texts = {shape.text_string: shape.text for shape in top.shapes(drawn.layer(69, 5)).each() if shape.is_text()}
    ports, _ = layout.subcircuits(layout.SCHEMATIC.read_text())["lowpass"]
    assert set(texts) == set(ports) | set(layout.INNER)
    pinned = [name for box in (shape.box for shape in top.shapes(drawn.layer(69, 16)).each())
              for name, text in texts.items() if box.contains(kdb.Point(text.x, text.y))]
    assert sorted(pinned) == sorted(ports)


def test_middle_stays_on_the_grid():
    assert layout.middle(0, 605) == 300 and layout.middle(-605, 0) == -305 and layout.middle(100, 300) == 200


# PLACEMENT

@pytest.mark.parametrize("gap,fault", [(-5, "xrefn1 and xrefn8 overlap by 0.005 by"), (0, None),
                                       (2003, "off the 5 nm grid"), (2005, None)])
def test_cells_of_a_part_may_abut_on_the_grid(monkeypatch, gap, fault):
    monkeypatch.setattr(layout, "GAP", gap)
    parts = layout.parts_of(layout.SCHEMATIC.read_text())
    if fault is None:
        layout.draw_part("lp_bias", parts, {})
        return
    with pytest.raises(layout.LayoutError, match=f"^lp_bias: .*{fault}"):
        layout.draw_part("lp_bias", parts, {})


@pytest.mark.parametrize("clearance,fault", [(-5, "and the channel overlap by"), (0, None)])
def test_rows_of_a_part_keep_out_of_its_channel(monkeypatch, clearance, fault):
    monkeypatch.setattr(layout, "CLEARANCE", clearance)
    parts = layout.parts_of(layout.SCHEMATIC.read_text())
    if fault is None:
        layout.draw_part("lp_gm", parts, {})
        return
    with pytest.raises(layout.LayoutError, match=f"^lp_gm: x(pair|tail) {fault}"):
        layout.draw_part("lp_gm", parts, {})


@pytest.mark.parametrize("gap,fault", [(-5, "xc2 and xloads overlap by 59.93 by 0.005 um"), (0, None),
                                       (3003, "lp_c2 would stand at .* off the 5 nm grid")])
def test_parts_of_the_block_may_abut_on_the_grid(monkeypatch, gap, fault):
    monkeypatch.setattr(layout, "PART_GAP", gap)
    parts = layout.parts_of(layout.SCHEMATIC.read_text())
    if fault is None:
        layout.draw_block(parts, {})
        return
    with pytest.raises(layout.LayoutError, match=f"^lowpass: {fault}"):
        layout.draw_block(parts, {})

