import re
from collections import defaultdict
from pathlib import Path

import pytest

from kotprim import DiffPair, Mirror, cli, views
from kotprim.primitives.diffpair import pair_order
from kotprim.primitives.mirror import centroid_order

CASES = sorted((Path(__file__).parent / "cases").glob("*.toml"))
INSTANCE = re.compile(r"X(\w+) (\w+) (\w+) (\w+) (\w+) sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+)\Z")


# MIRROR NETLIST

@pytest.mark.parametrize("ratio, inputs, outputs", [(4, 1, 4), ("1/4", 4, 1), (1, 2, 2)])
def test_mirror_devices(tmp_path, ratio, inputs, outputs):
    w, fingers, dummies = 2.0, 2, 1
    cell = Mirror(name="mirror", w=w, l=1.0, fingers=fingers, ratio=ratio, dummies=dummies).build()
    views.write(cell, tmp_path, "test")
    lines = (tmp_path / "spice" / "mirror.spice").read_text().splitlines()

    groups = defaultdict(lambda: [0, 0.0])
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            _, drain, gate, source, bulk, width, length = match.groups()
            assert (source, bulk, float(length)) == ("s", "b", 1.0)
            groups[drain, gate][0] += 1
            groups[drain, gate][1] += float(width)

    devices = {
        ("in", "in"): inputs * fingers,
        ("out", "in"): outputs * fingers,
        ("s", "s"): 2 * dummies,
    }
    assert {key: count for key, (count, _) in groups.items()} == devices
    assert {key: total for key, (_, total) in groups.items()} == {key: count * w for key, count in devices.items()}
    assert len([line for line in lines if line.startswith("X")]) == sum(devices.values())


# LEF PINS AGAINST PORTS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    cli.build(CASES, out)
    return out


def lef_pins(text: str) -> dict[str, int]:
    pins, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            pins[current] = 0
        elif words[:1] == ["END"] and current and words[1:] == [current]:
            current = None
        elif current and words[:1] == ["RECT"]:
            pins[current] += 1
    return pins


@pytest.mark.parametrize("case", CASES, ids=lambda path: path.stem)
def test_lef_pins_match_ports(built, case):
    spice = (built / "spice" / f"{case.stem}.spice").read_text()
    subckt = next(line for line in spice.splitlines() if line.startswith(".subckt"))
    ports = subckt.split()[2:]

    pins = lef_pins((built / "lef" / f"{case.stem}.lef").read_text())
    assert sorted(pins) == sorted(ports)
    assert all(rects >= 1 for rects in pins.values()), pins


# UNIT ORDER

@pytest.mark.parametrize("ratio, inputs, outputs", [
    (1, 2, 2),
    (2, 1, 2),
    (4, 1, 4),
    ("1/4", 4, 1),
    ("3/2", 2, 3),
    ("2/3", 3, 2),
])
def test_order_is_palindrome(ratio, inputs, outputs):
    order = Mirror(name="mirror", ratio=ratio).order
    assert order == order[::-1]
    assert (order.count("A"), order.count("B")) == (inputs, outputs)
    assert len(order) == inputs + outputs


@pytest.mark.parametrize("inputs, outputs", [(1, 1), (1, 2), (3, 2), (3, 5), (4, 1)])
def test_centroid_order(inputs, outputs):
    order = centroid_order(inputs, outputs)
    scale = 2 if inputs % 2 and outputs % 2 else 1
    assert order == order[::-1]
    assert (order.count("A"), order.count("B")) == (scale * inputs, scale * outputs)


# DIFF PAIR NETLIST AND ORDER

@pytest.mark.parametrize("fingers, dummies", [(2, 1), (4, 2), (6, 3)])
def test_diffpair_devices(tmp_path, fingers, dummies):
    cell = DiffPair(name="pair", w=2.0, l=0.5, fingers=fingers, dummies=dummies).build()
    views.write(cell, tmp_path, "test")
    lines = (tmp_path / "spice" / "pair.spice").read_text().splitlines()
    groups = defaultdict(int)
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            _, drain, gate, source, bulk, width, length = match.groups()
            assert (source, bulk, float(width), float(length)) == ("s", "b", 2.0, 0.5)
            groups[drain, gate] += 1
    devices = {("d1", "g1"): fingers, ("d2", "g2"): fingers, ("d1", "s"): 2, ("s", "s"): 2 * dummies - 2}
    assert dict(groups) == {key: count for key, count in devices.items() if count}
    assert sum(groups.values()) == len([line for line in lines if line.startswith("X")])


@pytest.mark.parametrize("fingers", [2, 4, 6, 16])
def test_pair_order_shares_centroid(fingers):
    order = pair_order(fingers)
    assert order == order[::-1]
    assert order.count("A") == order.count("B") == fingers
    centre = (len(order) - 1) / 2
    for letter in "AB":
        places = [k for k, unit in enumerate(order) if unit == letter]
        assert sum(places) / len(places) == centre


@pytest.mark.parametrize("fingers", [2, 4, 6, 16])
def test_pair_order_pairs_around_drains(fingers):
    """From a drain at each end, fingers 2k-1 and 2k share a drain column, so they must be the same side."""
    order = pair_order(fingers)
    for k in range(1, len(order) - 1, 2):
        assert order[k] == order[k + 1]


@pytest.mark.parametrize("w, text", [(99.995, "w=99.995"), (10.005, "w=10.005"), (2.0, "w=2 ")])
def test_netlist_keeps_every_grid_digit(w, text):
    assert text in Mirror(name="probe", w=w).netlist("ABBA")
    assert text in DiffPair(name="probe", w=w).netlist()
