import math
import re

import pytest

from part_bench import just_past, passes, run, schematic
from simulate import FIGURE, ROOT, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_cmfb_ideal.spice"
NAMES = ("iload_ua", "itail_ua", "gcm_us")
RESISTORS = "rsense_mohm"

# The stand-ins' nfet, and their res_xhigh_po sheet
KP = 100e-6
SHEET = 2000


def printed(text: str) -> dict[str, float]:
    found = {}
    for name in NAMES:
        values = figures(text, name)
        assert len(values) == 1, name
        found[name] = values[0]
    return found


def resistors(text: str) -> list[float]:
    values = figures(text, RESISTORS)
    assert len(values) == 2
    return values


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_ideal_part(tmp_path):
    """The controlled load is a copy of the loop's diode, so it carries half the tail and loses gcm of it for each
    volt of common mode above cmref. The tail is what the supply gives both sides."""
    text = run("cmfb.sp", tmp_path, model(itail=2.2e-6, gcm=13e-6))
    assert len(FIGURE.findall(text)) == len(NAMES) + 2
    assert printed(text) == pytest.approx({"iload_ua": 1.1, "itail_ua": 2.2, "gcm_us": 13}, abs=1e-4)


@pytest.mark.parametrize("p, n", [(1.1e6, 1.3e6), (1.3e6, 1.1e6)])
def test_each_sense_resistor(tmp_path, p, n):
    """Unequal sense resistors in both orders, each read on its own side, and the common mode still read through
    both."""
    text = run("cmfb.sp", tmp_path, model(rsense_p=p, rsense_n=n))
    assert resistors(text) == pytest.approx([p / 1e6, n / 1e6], rel=1e-5)
    assert printed(text)["gcm_us"] == pytest.approx(12, rel=1e-5)


def test_load_copies_two_fingers(tmp_path):
    """A loop diode of twice the width gives the two-finger copy half its current and half its gcm."""
    measured = printed(run("cmfb.sp", tmp_path, model(diode_width=2)))
    assert measured == pytest.approx({"iload_ua": 0.625, "itail_ua": 2.5, "gcm_us": 6}, abs=1e-4)


def test_part_on_square_law_devices(tmp_path):
    """lp_cmfb as drawn on the stand-ins. Its tail is one unit of nb, 2.5 uA, so each side of the pair (4/1 um)
    carries 1.25 uA with gm = sqrt(2 kp (w/l) id) = 31.62 uS. The diode side loses gm/2 per volt of common mode,
    and the load of two fingers copies the diode's two, so gcm = 15.81 uS."""
    text = run("cmfb.sp", tmp_path, schematic(tmp_path))
    side = math.sqrt(2 * KP * 4 * 1.25e-6)
    assert printed(text) == pytest.approx({"iload_ua": 1.25, "itail_ua": 2.5, "gcm_us": 1e6 * side / 2}, rel=1e-4)
    assert resistors(text) == pytest.approx([6 * SHEET * 55 / 0.69 / 1e6] * 2, rel=1e-4)


@pytest.mark.parametrize("value, inside", just_past("cmfb_gcm", 0.1))
def test_edge_of_the_row(tmp_path, value, inside):
    measured = printed(run("cmfb.sp", tmp_path, model(gcm=value * 1e-6)))
    assert measured["gcm_us"] == pytest.approx(value, rel=1e-5)
    assert passes("cmfb_gcm", measured["gcm_us"]) == inside


RESISTOR_EDGES = [(side, value, inside) for side in ("p", "n") for value, inside in just_past("cmfb_rsense", 0.01)]


@pytest.mark.parametrize("side, value, inside", RESISTOR_EDGES)
def test_edge_of_the_resistor_row(tmp_path, side, value, inside):
    """Each sense resistor a step inside and past each limit, the other at the sizing's 1.04 MOhm."""
    measured = resistors(run("cmfb.sp", tmp_path, model(**{f"rsense_{side}": value * 1e6})))
    position = "pn".index(side)
    assert measured[position] == pytest.approx(value, rel=1e-5)
    assert passes("cmfb_rsense", measured[position]) == inside
    assert passes("cmfb_rsense", measured[1 - position])


def test_third_of_a_sense_resistor_fails(tmp_path):
    """lp_rsense with two segments of six in each resistor, a third of its 1.04 MOhm, fails the row, while gcm
    does not see it."""
    text = run("cmfb.sp", tmp_path, model(rsense_p=0.347e6, rsense_n=0.347e6))
    assert not any(passes("cmfb_rsense", value) for value in resistors(text))
    assert passes("cmfb_gcm", printed(text)["gcm_us"])


@pytest.mark.parametrize("side", ["p", "n"])
def test_open_sense_resistor_fails(tmp_path, side):
    """An open resistor carries no current, so its side is printed with no number or with a figure of the solver's
    leakage far past the limit (p open reads about 1e15 MOhm)."""
    text = run("cmfb.sp", tmp_path, model().replace(f"r{side} {side} sm", f"r{side} {side} open"))
    lines = re.findall(r"(?m)^rsense_mohm = *(\S*)$", text)
    assert len(lines) == 2
    opened = lines["pn".index(side)]
    assert opened == "" or not passes("cmfb_rsense", float(opened))


def test_missing_diode_fails(tmp_path):
    """Without its diode cmg floats on gmin, and the ac analysis stops with no gcm."""
    broken = model().replace("xdiode1 cmg", "* xdiode1 cmg").replace("xdiode2 cmg", "* xdiode2 cmg")
    assert re.search(r"(?m)^gcm_us = *$", run("cmfb.sp", tmp_path, broken))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("cmfb.sp", tmp_path, model().replace("lp_cmfb", "lp_cmfb_ideal"))
