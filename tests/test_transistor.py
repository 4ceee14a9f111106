import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from kotprim import Transistor, cli, tech, views
from kotprim.primitives.guardring import REACH

CASES = Path(__file__).parent / "cases"
INSTANCE = re.compile(r"X\w+ (\w+) (\w+) (\w+) (\w+) sky130_fd_pr__([np]fet_01v8) w=(\S+) l=(\S+)\Z")

# A row of 24 gates, long enough that only the finger width sets how far the diffusion lies from the taps
LONG_ROW = {"device": "pfet_01v8", "l": 2.19, "fingers": 16, "dummies": 4, "ring_width": 0.605}
WIDEST_IN_LONG_ROW = 25.705


def refusal(parameter, value, **base):
    with pytest.raises(ValueError) as error:
        Transistor(name="probe", **{**base, parameter: value})
    return str(error.value)


# LIMITS

@pytest.mark.parametrize("parameter, value", [
    ("w", 0.42),
    ("w", 100.0),
    ("l", 0.15),
    ("l", 20.0),
    ("fingers", 1),
    ("fingers", 16),
    ("dummies", 0),
    ("dummies", 4),
    ("ring_width", 0.29),
    ("device", "pfet_01v8"),
])
def test_accepts_limit(parameter, value):
    Transistor(name="probe", **{parameter: value}).build()


@pytest.mark.parametrize("parameter, value, rule", [
    ("w", 0.415, "difftap.2"),
    ("w", 100.005, "widest finger"),
    ("l", 0.145, "poly.1a"),
    ("l", 20.005, "models bin"),
    ("w", 1.0025, "grid"),
    ("l", float("inf"), None),
    ("w", float("nan"), None),
    ("w", "1.0", None),
    ("fingers", 0, None),
    ("fingers", 17, None),
    ("fingers", 2.0, None),
    ("fingers", True, None),
    ("dummies", -1, None),
    ("dummies", 5, None),
    ("ring_width", 0.285, "difftap.4"),
    ("device", "nokit", None),
    ("device", "nfet_01v8_lvt", None),
])
def test_refuses_past_limit(parameter, value, rule):
    message = refusal(parameter, value)
    assert f"{parameter} = {value!r}" in message
    if rule:
        assert rule in message


@pytest.mark.parametrize("value", ["Fet", "1fet", "fet n", ""])
def test_cell_name_refused(value):
    with pytest.raises(ValueError, match="name = "):
        Transistor(name=value)


# LATCH-UP REACH

def contact_reach_covers(cell, reach_nm: int) -> bool:
    """Whether the ring's contacts grown by reach_nm in square steps, as Magic grows them, cover all diffusion."""
    def region(layer):
        return kdb.Region(cell.top.shapes(cell.layout.layer(layer.layer, layer.datatype)))
    contacts = region(tech.LICON) & region(tech.TAP)
    grown = kdb.Region()
    for polygon in contacts.each():
        grown.insert(polygon.bbox().enlarged(reach_nm, reach_nm))
    return (region(tech.DIFF) - grown.merged()).is_empty()


@pytest.mark.parametrize("device, rule", [("pfet_01v8", "LU.3"), ("nfet_01v8", "LU.2")])
def test_widest_finger_in_a_long_row(device, rule):
    params = {**LONG_ROW, "device": device}
    cell = Transistor(name="probe", w=WIDEST_IN_LONG_ROW, **params).build()
    assert contact_reach_covers(cell, tech.nm(REACH))
    assert not contact_reach_covers(cell, tech.nm(REACH) - 10)
    message = refusal("w", WIDEST_IN_LONG_ROW + 0.005, **params)
    assert rule in message
    assert "more fingers of a smaller w" in message


def test_short_row_takes_the_widest_finger():
    cell = Transistor(name="probe", w=100.0, fingers=2).build()
    assert contact_reach_covers(cell, tech.nm(REACH))


def test_latchup_case_is_the_widest():
    case = cli.load_case(CASES / "fet_p_latchup.toml")
    assert case.w == WIDEST_IN_LONG_ROW
    assert {key: getattr(case, key) for key in LONG_ROW} == LONG_ROW


# NETLIST AGAINST THE DRAWING

def drawn_devices(gds: Path) -> Counter:
    """The MOS devices that klayout extracts from the layout, by their drain and source, gate, w and l."""
    layout = kdb.Layout()
    layout.read(str(gds))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(which: tech.Layer):
        return l2n.make_layer(layout.layer(which.layer, which.datatype), which.name)

    diff, poly, licon, li, mcon, met1, tap = (layer(which) for which in (
        tech.DIFF, tech.POLY, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.TAP))
    labels = l2n.make_text_layer(layout.layer(tech.MET1.layer, tech.MET1.label), "met1_label")
    gate = poly & diff
    terminals = diff - gate
    l2n.register(gate, "gate")
    l2n.register(terminals, "terminals")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": terminals, "G": gate, "P": poly})
    for shapes in (terminals, poly, tap, licon, li, mcon, met1):
        l2n.connect(shapes)
    for lower, upper in ((terminals, licon), (poly, licon), (tap, licon), (licon, li), (li, mcon), (mcon, met1),
                         (met1, labels)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    found = Counter()
    circuit = next(l2n.netlist().each_circuit_top_down())
    for device in circuit.each_device():
        net = {terminal.name: device.net_for_terminal(terminal.id()).name
               for terminal in device.device_class().terminal_definitions()}
        size = (round(device.parameter("W"), 3), round(device.parameter("L"), 3))
        found[(tuple(sorted((net["D"], net["S"]))), net["G"]) + size] += 1
    return found


def netlist_devices(spice: str, device: str) -> Counter:
    found = Counter()
    for line in spice.splitlines():
        if line.startswith("X"):
            drain, gate, source, body, model, w, l = INSTANCE.match(line).groups()
            assert (body, model) == ("b", device)
            found[tuple(sorted((drain, source))), gate, float(w), float(l)] += 1
    return found


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("fingers, dummies", [(1, 0), (1, 2), (2, 1), (3, 1), (4, 0), (5, 3), (16, 4)])
def test_netlist_matches_drawing(tmp_path, device, fingers, dummies):
    w, l = 1.5, 0.35
    cell = Transistor(name="fet", device=device, w=w, l=l, fingers=fingers, dummies=dummies).build()
    views.write(cell, tmp_path, "test")
    spice = (tmp_path / "spice" / "fet.spice").read_text()
    assert netlist_devices(spice, device) == drawn_devices(tmp_path / "gds" / "fet.gds")


# ODD AND EVEN FINGER COUNTS

@pytest.mark.parametrize("fingers, dummies, devices", [
    (1, 0, {(("d", "s"), "g"): 1}),
    (1, 1, {(("d", "s"), "g"): 1, (("s", "s"), "s"): 1, (("d", "s"), "s"): 1}),
    (2, 1, {(("d", "s"), "g"): 2, (("s", "s"), "s"): 2}),
    (5, 2, {(("d", "s"), "g"): 5, (("s", "s"), "s"): 3, (("d", "s"), "s"): 1}),
    (6, 2, {(("d", "s"), "g"): 6, (("s", "s"), "s"): 4}),
])
def test_devices_by_terminals(fingers, dummies, devices):
    """An odd count ends on a drain column, which the inner dummy at the right shares as an off device."""
    spice = Transistor(name="fet", w=2.0, l=1.0, fingers=fingers, dummies=dummies).netlist()
    found = Counter()
    for (terminals, gate, w, l), number in netlist_devices(spice, "nfet_01v8").items():
        assert (w, l) == (2.0, 1.0)
        found[terminals, gate] += number
    assert found == devices
    assert "m=" not in spice


@pytest.mark.parametrize("fingers", [1, 2, 3, 6, 15, 16])
def test_columns_alternate_from_a_source(fingers):
    columns = Transistor(name="fet", fingers=fingers, dummies=2).columns
    active = columns[2:-2]
    assert active == ["s", "d"] * (fingers // 2) + ["s"] + (["d"] if fingers % 2 else [])
    assert columns[:2] == columns[-2:] == ["s", "s"]


def test_sizes_keep_every_grid_digit():
    spice = Transistor(name="fet", w=10.005, l=0.155).netlist()
    assert "w=10.005 l=0.155" in spice


# CASE FILES THROUGH THE CLI

def written(out: Path) -> list[Path]:
    return [path for path in out.rglob("*") if path.is_file()]


def test_missing_case(tmp_path, capsys):
    missing = tmp_path / "fet_absent.toml"
    assert cli.main(["build", str(missing), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kotprim: ")
    assert f"{missing}: no such case file" in error
    assert written(tmp_path) == []


@pytest.mark.parametrize("text, reason", [
    ('kit = "sky130"\nprimitive = "transistor\n[params]\nw = 1.0\n', "not readable as TOML"),
    ('kit = "sky130"\nprimitive = "transistor"\n[params]\nw = 1.0\nfingers = [1, \n', "not readable as TOML"),
    ('kit = "sky130"\nprimitive = "transistor"\n[params]\nfingers = 17\n', "fingers = 17"),
    ('kit = "sky130"\nprimitive = "transistor"\n[params]\nfinger = 2\n', "finger"),
    ('kit = "sky130"\nprimitive = "transistor"\nparams = 2\n', "params must be a table"),
])
def test_garbled_case(tmp_path, capsys, text, reason):
    path = tmp_path / "fet_bad.toml"
    path.write_text(text)
    out = tmp_path / "out"
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("kotprim: ")
    assert str(path) in error
    assert reason in error
    assert written(out) == []


def test_case_builds(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["build", str(CASES / "fet_n_startup.toml"), "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""
    spice = (out / "spice" / "fet_n_startup.spice").read_text()
    assert ".subckt fet_n_startup d g s b" in spice
    assert "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4" in spice
