from pathlib import Path

import pytest

from kotprim import DiffPair, GuardRing, Mirror, cli, tech
from kotprim.primitives.guardring import REACH
from test_transistor import contact_reach_covers

CASES = Path(__file__).parent / "cases"

# Rows long enough that only the finger width sets how far the diffusion lies from the taps
MIRROR_ROW = {"l": 2.0, "fingers": 4, "ratio": 4}
WIDEST_IN_MIRROR_ROW = 25.92
PAIR_ROW = {"l": 2.0, "fingers": 8}
WIDEST_IN_PAIR_ROW = 24.76


def refusal(primitive, parameter, value, **base):
    with pytest.raises(ValueError) as error:
        primitive(name="probe", **{**base, parameter: value})
    return str(error.value)


# MIRROR

@pytest.mark.parametrize("parameter, value", [
    ("w", 0.42),
    ("l", 0.15),
    ("w", 100.0),
    ("l", 20.0),
    ("fingers", 2),
    ("fingers", 16),
    ("ratio", 16),
    ("ratio", "1/16"),
    ("ratio", "3/2"),
    ("ratio", 15),
    ("ratio", 32),
    ("dummies", 1),
    ("dummies", 4),
    ("ring_width", 0.29),
])
def test_mirror_accepts_limit(parameter, value):
    Mirror(name="probe", **{parameter: value}).build()


@pytest.mark.parametrize("parameter, value, rule", [
    ("w", 0.415, "difftap.2"),
    ("l", 0.145, "poly.1a"),
    ("w", 100.005, "widest finger"),
    ("l", 20.005, "models bin"),
    ("w", 1.0025, "grid"),
    ("fingers", 0, None),
    ("fingers", 3, None),
    ("fingers", 18, None),
    ("ratio", 0, None),
    ("ratio", -1, None),
    ("ratio", 17, None),
    ("ratio", "1/17", None),
    ("ratio", 33, None),
    ("ratio", "1.5", None),
    ("ratio", "0.25", None),
    ("ratio", "1e1", None),
    ("w", float("inf"), None),
    ("l", float("nan"), None),
    ("ratio", "abc", None),
    ("ratio", "1/0", None),
    ("ratio", True, None),
    ("ratio", 1.5, None),
    ("dummies", 0, None),
    ("dummies", 5, None),
    ("device", "nokit", None),
])
def test_mirror_refuses_past_limit(parameter, value, rule):
    message = refusal(Mirror, parameter, value)
    assert f"{parameter} = {value!r}" in message
    if rule:
        assert rule in message


def test_mirror_refuses_thin_ring():
    message = refusal(Mirror, "ring_width", 0.285)
    assert "ring_width = 0.285" in message
    assert "difftap.4" in message


@pytest.mark.parametrize("ratio, units", [(15, (2, 30)), ("15/13", (26, 30)), (32, (1, 32)), ("1/16", (16, 1))])
def test_mirror_units_after_doubling(ratio, units):
    assert Mirror(name="probe", ratio=ratio).units == units


def test_mirror_refusal_counts_doubled_units():
    message = refusal(Mirror, "ratio", 17)
    assert "2 input and 34 output units" in message


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_mirror_widest_finger_in_a_long_row(device, rule):
    params = {**MIRROR_ROW, "device": device}
    cell = Mirror(name="probe", w=WIDEST_IN_MIRROR_ROW, **params).build()
    assert contact_reach_covers(cell, tech.nm(REACH))
    assert not contact_reach_covers(cell, tech.nm(REACH) - 10)
    message = refusal(Mirror, "w", WIDEST_IN_MIRROR_ROW + 0.005, **params)
    assert f"w = {WIDEST_IN_MIRROR_ROW + 0.005!r}: leaves diffusion 14.902 um" in message
    assert "row of 22 gates" in message
    assert rule in message
    assert "more fingers of a smaller w" in message


def test_mirror_short_row_takes_the_widest_finger():
    cell = Mirror(name="probe", w=100.0, l=2.0, fingers=2, ratio=4).build()
    assert contact_reach_covers(cell, tech.nm(REACH))


def test_mirror_latchup_case_is_the_widest():
    case = cli.load_case(CASES / "mirror_latchup.toml")
    assert case.w == WIDEST_IN_MIRROR_ROW
    assert {key: getattr(case, key) for key in MIRROR_ROW} == MIRROR_ROW


# DIFF PAIR

@pytest.mark.parametrize("parameter, value", [
    ("w", 0.42),
    ("l", 0.15),
    ("w", 100.0),
    ("l", 20.0),
    ("fingers", 2),
    ("fingers", 16),
    ("dummies", 1),
    ("dummies", 4),
    ("ring_width", 0.29),
    ("device", "pfet_01v8"),
])
def test_diffpair_accepts_limit(parameter, value):
    DiffPair(name="probe", **{parameter: value}).build()


@pytest.mark.parametrize("parameter, value, rule", [
    ("w", 0.415, "difftap.2"),
    ("l", 0.145, "poly.1a"),
    ("w", 100.005, "widest finger"),
    ("l", 20.005, "models bin"),
    ("l", 1.0025, "grid"),
    ("fingers", 0, None),
    ("fingers", 1, None),
    ("fingers", 3, "even"),
    ("fingers", 15, "even"),
    ("fingers", 18, None),
    ("fingers", 2.0, None),
    ("dummies", 0, None),
    ("dummies", 5, None),
    ("ring_width", 0.285, "difftap.4"),
    ("device", "nokit", None),
    ("w", float("nan"), None),
])
def test_diffpair_refuses_past_limit(parameter, value, rule):
    message = refusal(DiffPair, parameter, value)
    assert f"{parameter} = {value!r}" in message
    if rule:
        assert rule in message


@pytest.mark.parametrize("device, rule", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_diffpair_widest_finger_in_a_long_row(device, rule):
    params = {**PAIR_ROW, "device": device}
    cell = DiffPair(name="probe", w=WIDEST_IN_PAIR_ROW, **params).build()
    assert contact_reach_covers(cell, tech.nm(REACH))
    assert not contact_reach_covers(cell, tech.nm(REACH) - 10)
    message = refusal(DiffPair, "w", WIDEST_IN_PAIR_ROW + 0.005, **params)
    assert f"w = {WIDEST_IN_PAIR_ROW + 0.005!r}: leaves diffusion 14.902 um" in message
    assert "row of 18 gates" in message
    assert rule in message
    assert "more fingers of a smaller w" in message


def test_diffpair_latchup_case_is_the_widest():
    case = cli.load_case(CASES / "diffpair_latchup.toml")
    assert case.w == WIDEST_IN_PAIR_ROW
    assert {key: getattr(case, key) for key in PAIR_ROW} == PAIR_ROW


# GUARD RING

@pytest.mark.parametrize("parameter, value", [
    ("w", 1.0),
    ("h", 1.0),
    ("width", 0.29),
])
def test_ring_accepts_limit(parameter, value):
    params = {"w": 2.0, "h": 2.0, parameter: value}
    GuardRing(name="probe", **params).build()


@pytest.mark.parametrize("parameter, value, rule", [
    ("w", 0.995, None),
    ("h", 0.995, None),
    ("h", 1.0025, "grid"),
    ("kind", "nokit", None),
    ("width", 0.285, "difftap.4"),
    ("w", float("inf"), None),
])
def test_ring_refuses_past_limit(parameter, value, rule):
    message = refusal(GuardRing, parameter, value, w=2.0, h=2.0)
    assert f"{parameter} = {value!r}" in message
    if rule:
        assert rule in message


@pytest.mark.parametrize("primitive", [Mirror, DiffPair, GuardRing])
@pytest.mark.parametrize("value", ["Mirror", "1mirror", "mirror n1", ""])
def test_cell_name_refused(primitive, value):
    base = {"w": 2.0, "h": 2.0} if primitive is GuardRing else {}
    with pytest.raises(ValueError, match="name = "):
        primitive(**{**base, "name": value})


def test_cell_name_accepted():
    Mirror(name="m").build()
