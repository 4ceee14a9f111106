import re
import tomllib
from collections import Counter

import klayout.db as kdb
import pytest

from kotprim import ResArray, cli
from kotprim.primitives.resarray import centroid_order
from simulate import COMBINED, MODELS, ROOT, figures, ngspice

CASES = sorted((ROOT / "tests/cases").glob("res_*.toml"))
INSTANCE = re.compile(r"X\w+ (\w+) (\w+) (\w+) (sky130_fd_pr__res_x?high_po_\dp\d\d) l=(\S+)\Z")


def refusal(parameter, value, **base):
    with pytest.raises(ValueError) as error:
        ResArray(name="probe", **{**base, parameter: value})
    return str(error.value)


# CONSTRUCTOR LIMITS

@pytest.mark.parametrize("parameter, value, base", [
    ("w", 0.35, {}),
    ("w", 1.41, {}),
    ("w", 5.73, {}),
    ("l", 0.51, {}),
    ("l", 1000.0, {}),
    ("segments", 1, {"groups": 1}),
    ("segments", 16, {}),
    ("groups", 1, {}),
    ("groups", 8, {}),
    ("groups", [f"g{k}" for k in range(8)], {}),
    ("groups", ["sense"], {"segments": 3}),
    ("join", "parallel", {}),
    ("device", "res_high_po", {}),
    ("order", "ABABBABA", {"segments": 4}),
    ("order", "ABCCABBCA", {"groups": 3, "segments": 3}),
    ("dummies", 1, {}),
    ("dummies", 4, {}),
    ("ring_width", 0.29, {}),
])
def test_accepts_limit(parameter, value, base):
    ResArray(name="probe", **{**base, parameter: value}).build()


@pytest.mark.parametrize("parameter, value, says, base", [
    ("w", 0.345, "rpm.1b", {}),
    ("w", 0.7, "rpm.1b", {}),
    ("w", 5.735, "rpm.1f", {}),
    ("w", 1.4025, "grid", {}),
    ("w", "0.69", "length", {}),
    ("w", float("inf"), "finite", {}),
    ("l", 0.505, "P+ poly.1a", {}),
    ("l", 1000.005, "at most 1000", {}),
    ("l", 10.0025, "grid", {}),
    ("l", float("nan"), "finite", {}),
    ("segments", 0, "from 1 to 16", {}),
    ("segments", 17, "from 1 to 16", {}),
    ("segments", 2.0, "whole number", {}),
    ("segments", True, "whole number", {}),
    ("groups", 0, "from 1 to 8", {}),
    ("groups", 9, "from 1 to 8", {}),
    ("groups", [], "1 to 8 groups", {}),
    ("groups", [f"g{k}" for k in range(9)], "1 to 8 groups", {}),
    ("groups", ["a", "a"], "twice", {}),
    ("groups", ["A"], "no group name", {}),
    ("groups", ["a_1"], "no group name", {}),
    ("groups", "ab", "count or a list", {}),
    ("groups", 2.0, "count or a list", {}),
    ("groups", 2, "cannot share one centroid", {"segments": 1}),
    ("groups", 3, "cannot share one centroid", {"segments": 3}),
    ("order", "AB", "centroid", {"segments": 1}),
    ("order", "AABB", "centroid", {}),
    ("order", "AABBA", "holds 3 segments of group a", {}),
    ("order", "AAAA", "group b (B) has no segments", {}),
    ("order", "ABCA", "letters AB", {}),
    ("order", "", "letters AB", {}),
    ("order", 5, "letters AB", {}),
    ("join", "serial", "parallel, series", {}),
    ("device", "nokit", "res_high_po, res_xhigh_po", {}),
    ("dummies", 0, "from 1 to 4", {}),
    ("dummies", 5, "from 1 to 4", {}),
    ("ring_width", 0.285, "difftap.4", {}),
])
def test_refuses_past_limit(parameter, value, says, base):
    message = refusal(parameter, value, **base)
    assert message.startswith(f"{parameter} = {value!r}: ")
    assert says in message


@pytest.mark.parametrize("value", ["Res", "1res", "res small", ""])
def test_cell_name_refused(value):
    with pytest.raises(ValueError, match="name = "):
        ResArray(name=value)


@pytest.mark.parametrize("groups, segments", [(1, 3), (2, 2), (2, 6), (3, 4), (8, 2)])
def test_default_order_shares_centroid(groups, segments):
    order = centroid_order(groups, segments)
    assert order == order[::-1]
    for letter in "ABCDEFGH"[:groups]:
        places = [k for k, unit in enumerate(order) if unit == letter]
        assert len(places) == segments
        assert sum(places) / segments == (len(order) - 1) / 2


# NETLIST AGAINST THE DRAWING

LAYERS = {"poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "tap": (65, 44), "li1": (67, 20),
          "mcon": (67, 44), "met1": (68, 20)}
MET1_LABEL = (68, 5)


def drawn_resistors(layout: kdb.Layout) -> list[tuple[str, str, float, float]]:
    """Every drawn body as (net at one head, net at the other, w, l), nets named by their met1 labels."""
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    shapes = {name: extractor.make_layer(layout.layer(*key), name) for name, key in LAYERS.items()}
    heads = shapes["poly"] - shapes["polyres"]
    extractor.register(heads, "heads")
    labels = extractor.make_text_layer(layout.layer(*MET1_LABEL), "labels")
    for name in ("tap", "li1", "met1"):
        extractor.connect(shapes[name])
    extractor.connect(heads)
    for lower, cut, upper in (("tap", "licon", "li1"), ("li1", "mcon", "met1")):
        extractor.connect(shapes[lower], shapes[cut])
        extractor.connect(shapes[cut], shapes[upper])
    extractor.connect(heads, shapes["licon"])
    extractor.connect(shapes["met1"], labels)
    extractor.extract_netlist()

    def net_at(x: int, y: int) -> str:
        net = extractor.probe_net(heads, kdb.Point(x, y))
        assert net is not None, f"no head at ({x}, {y})"
        return net.name or f"n{net.cluster_id}"

    found = []
    for body in kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["polyres"]))).merged().each():
        box = body.bbox()
        x = box.center().x
        found.append((net_at(x, box.bottom - 10), net_at(x, box.top + 10), box.width() / 1000, box.height() / 1000))
    return found


def schematic_resistors(netlist: str) -> list[tuple[str, str, float, str]]:
    found = []
    for line in netlist.splitlines():
        match = INSTANCE.match(line)
        if match:
            first, second, body, model, length = match.groups()
            assert body == "b"
            found.append((first, second, float(length), model))
    assert len(found) == len([line for line in netlist.splitlines() if line.startswith("X")])
    return found


def strings(edges: list[tuple[str, str]], ports: set[str]) -> Counter:
    """The device strings between ports: each walk from a port through unnamed nets, as (ends, devices)."""
    touching = {}
    for k, (a, b) in enumerate(edges):
        for net in {a, b}:
            touching.setdefault(net, []).append(k)
    walks = set()
    for start in ports:
        for first in touching.get(start, []):
            seen, net, device = [first], start, first
            while True:
                a, b = edges[device]
                net = b if net == a else a
                if net in ports:
                    break
                onward = [k for k in touching[net] if k not in seen]
                if len(onward) != 1:
                    break
                device = onward[0]
                seen.append(device)
            walks.add((frozenset((start, net)), frozenset(seen)))
    return Counter((ends, len(devices)) for ends, devices in walks)


def drawing_faults(primitive: ResArray, layout: kdb.Layout) -> list[str]:
    faults = []
    drawn = drawn_resistors(layout)
    schematic = schematic_resistors(primitive.netlist())
    if len(drawn) != len(schematic):
        faults.append(f"{len(drawn)} bodies drawn, {len(schematic)} in the netlist")
    for _, _, w, l in drawn:
        if (w, l) != (primitive.w, primitive.l):
            faults.append(f"a body of {w} by {l} um")
    if any(length != primitive.l for _, _, length, _ in schematic):
        faults.append(f"the netlist holds lengths {sorted({length for _, _, length, _ in schematic})}")
    if {model for *_, model in schematic} != {primitive.model}:
        faults.append(f"the netlist holds {sorted({model for *_, model in schematic})}")
    ports = set(primitive.ports)
    layout_strings = strings([(a, b) for a, b, _, _ in drawn], ports)
    schematic_strings = strings([(a, b) for a, b, _, _ in schematic], ports)
    if layout_strings != schematic_strings:
        faults.append(f"strings differ: drawn {dict(layout_strings)}, netlist {dict(schematic_strings)}")
    return faults


def built(primitive: ResArray) -> kdb.Layout:
    cell = primitive.build()
    return cell.layout


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case_netlist_matches_drawing(path):
    primitive = cli.load_case(path)
    assert drawing_faults(primitive, built(primitive)) == []


@pytest.mark.parametrize("params", [
    {"groups": 4, "segments": 2},
    {"groups": 3, "segments": 4, "join": "parallel", "w": 0.35},
    {"groups": 3, "segments": 3, "order": "ABCCABBCA", "w": 2.85},
    {"groups": ["x"], "segments": 5, "dummies": 3, "device": "res_high_po"},
], ids=["four_groups", "parallel", "given_order", "odd_series"])
def test_variant_netlist_matches_drawing(params):
    primitive = ResArray(name="probe", **params)
    assert drawing_faults(primitive, built(primitive)) == []


def test_cut_join_is_found():
    """The check must see a series join broken in the drawing."""
    primitive = ResArray(name="probe", segments=4)
    layout = built(primitive)
    top = layout.top_cell()
    met1 = top.shapes(layout.layer(*LAYERS["met1"]))
    labels = [kdb.Point(text.text.x, text.text.y) for text in top.shapes(layout.layer(*MET1_LABEL)).each()]
    inside_ring = top.bbox().enlarged(-500, -500)
    joins = [shape for shape in met1.each() if shape.bbox().inside(inside_ring)
             and not any(shape.bbox().contains(point) for point in labels)]
    assert len(joins) == 6
    met1.erase(joins[0])
    faults = drawing_faults(primitive, layout)
    assert any(fault.startswith("strings differ") for fault in faults)


def test_series_and_parallel_netlists():
    series = schematic_resistors(ResArray(name="probe", segments=3, groups=1).netlist())
    assert [(a, b) for a, b, *_ in series][:3] == [("a_1", "a_j1"), ("a_j1", "a_j2"), ("a_j2", "a_2")]
    parallel = schematic_resistors(ResArray(name="probe", segments=3, groups=1, join="parallel").netlist())
    assert [(a, b) for a, b, *_ in parallel][:3] == [("a_1", "a_2")] * 3
    assert [(a, b) for a, b, *_ in parallel][3:] == [("b", "b")] * 2


def test_instance_names_are_unique():
    netlist = ResArray(name="probe", segments=12, groups=["a", "a1", "dum"]).netlist()
    names = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    assert len(names) == len(set(names)) == 3 * 12 + 2


# MISSING OR GARBLED INPUT

BAD = {
    "garbled": ('kit = "sky130"\nprimitive = "resarray\n', "not readable as TOML"),
    "string_width": ('kit = "sky130"\nprimitive = "resarray"\n[params]\nw = "0.69"\n', "w = '0.69'"),
    "unknown": ('kit = "sky130"\nprimitive = "resarray"\n[params]\nlength = 10.0\n', "length"),
    "groups": ('kit = "sky130"\nprimitive = "resarray"\n[params]\ngroups = "two"\n', "groups = 'two'"),
}


@pytest.mark.parametrize("kind", sorted(BAD))
def test_bad_case_is_refused(tmp_path, capsys, kind):
    path = tmp_path / f"bad_{kind}.toml"
    path.write_text(BAD[kind][0])
    assert cli.main(["build", str(path), "--out", str(tmp_path / "out")]) == 1
    assert BAD[kind][1] in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_case_is_refused(tmp_path, capsys):
    assert cli.main(["build", str(tmp_path / "res_absent.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "no such case file" in capsys.readouterr().err


# BENCH AGAINST THE HAND CALCULATION

# The card terms that the hand calculation takes as written; a changed card fails here.
CARD = {
    "res_xhigh_po": ["leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                     "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                     "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                     "rend1 r0 t1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {rhead}"],
    "res_high_po": ["rbody_dw = {-0.001+sw_polycd*2e6}", "rhead_ps = 345.8312",
                    "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "leff = {l+0.247}",
                    "rhead r0 rb rhead_model w = {weff+0.1558} l = 1", "rbody rb r1 rbody_model w = {weff} l = {leff}"],
}
# Each benched figure in print order and the case and group that it reads.
BENCHED = [("r_sense_xhigh_p", "res_sense_xhigh", "p"), ("r_sense_xhigh_n", "res_sense_xhigh", "n"),
           ("r_bias_high_a", "res_bias_high", "a"), ("r_small_a", "res_small", "a"),
           ("r_small_b", "res_small", "b"), ("r_wide_r", "res_wide", "r")]


def sheet_ohms(device: str) -> float:
    text = (COMBINED / "continuous/parameters_res_nom.spice").read_text()
    found = re.search(rf"sw_sky130_fd_pr__{device}_rs = \{{([\d.]+)\+", text)
    assert found, f"no sheet resistance of {device} in the kit"
    return float(found.group(1))


def body_temperature_factor(temperature: float) -> float:
    """res_high_po's body coefficient; res_xhigh_po's body has none in ngspice."""
    text = (COMBINED / "continuous/models_resistors.spice").read_text()
    tc1 = float(re.search(r"\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text).group(1))
    tc2 = float(re.search(r"\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text).group(1))
    step = temperature - 30
    return 1 + tc1 * step + tc2 * step ** 2


def hand_ohms(device: str, w: float, l: float, temperature: float = 27) -> float:
    """Squares of the effective body times the sheet resistance, plus the heads, from the kit's tt card."""
    text = (COMBINED / "continuous/models_resistors.spice").read_text()
    for term in CARD[device]:
        assert term in text, f"the kit's {device} card no longer holds {term}"
    narrow = 0.0672 * max(0.69 - w, 0)
    if device == "res_xhigh_po":
        weff = w - 0.056 - narrow
        return sheet_ohms(device) * (l - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    weff = w - 0.001 - narrow
    return sheet_ohms(device) * (l + 0.247) / weff * body_temperature_factor(temperature) + 345.8312 / (weff + 0.1558)


def group_ohms(params: dict) -> float:
    one = hand_ohms(params["device"], params["w"], params["l"])
    return one * params["segments"] if params["join"] == "series" else one / params["segments"]


def bench_deck(spice_files, leave_out=None) -> str:
    bench = (ROOT / "benches/resistor.sp").read_text().splitlines()
    header = [bench[0], f".lib {MODELS} tt", ".temp 27", ".param vdd=1.8"]
    header += [f".include {path}" for path in spice_files if path.stem != leave_out]
    return "\n".join(header + bench[1:]) + "\n"


@pytest.fixture(scope="module")
def spice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_build")
    return [path for path in cli.build(CASES, folder) if path.suffix == ".spice"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, spice_files):
    return ngspice(tmp_path_factory.mktemp("resistor_bench"), bench_deck(spice_files))


def test_bench_reads_the_hand_calculation(bench):
    """Within 1 %: a factor of two reads +100 % or -50 %, and one segment more or less in the four-segment bias
    resistor 25 %."""
    for figure, name, group in BENCHED:
        params = tomllib.loads((ROOT / f"tests/cases/{name}.toml").read_text())["params"]
        names = params["groups"] if isinstance(params["groups"], list) else list("abcdefgh"[:params["groups"]])
        assert group in names
        assert figures(bench, figure) == [pytest.approx(group_ohms(params), rel=0.01)]


def test_bench_error_is_nought_at_tt(bench):
    errors = figures(bench, "res_err_pct")
    assert len(errors) == len(BENCHED)
    assert all(abs(error) < 0.1 for error in errors), errors


def test_sense_pair_is_a_megaohm_a_side(bench):
    assert all(value >= 1e6 for value in figures(bench, "r_sense_xhigh_p") + figures(bench, "r_sense_xhigh_n"))
    assert figures(bench, "r_bias_high_a") == [pytest.approx(40e3, rel=0.05)]


def test_bench_without_a_cell_fails(tmp_path, spice_files):
    with pytest.raises(AssertionError):
        ngspice(tmp_path, bench_deck(spice_files, leave_out="res_wide"))
