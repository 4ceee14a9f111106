import math
import re

import pytest

from part_bench import just_past, passes, run, schematic
from simulate import FIGURE, ROOT, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_cmfb_ideal.spice"
NAMES = ("iload_ua", "itail_ua", "gcm_us")

# The stand-ins' nfet
KP = 100e-6


def printed(text: str) -> dict[str, float]:
    found = {}
    for name in NAMES:
        values = figures(text, name)
        assert len(values) == 1, name
        found[name] = values[0]
    return found


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_ideal_part(tmp_path):
    """The controlled load is a copy of the loop's diode, so it carries half the tail and loses gcm of it for each
    volt of common mode above cmref. The tail is what the supply gives both sides."""
    text = run("cmfb.sp", tmp_path, model(itail=2.2e-6, gcm=13e-6))
    assert len(FIGURE.findall(text)) == len(NAMES)
    assert printed(text) == pytest.approx({"iload_ua": 1.1, "itail_ua": 2.2, "gcm_us": 13}, abs=1e-4)


def test_load_copies_two_fingers(tmp_path):
    """A loop diode of twice the width gives the two-finger copy half its current and half its gcm."""
    measured = printed(run("cmfb.sp", tmp_path, model(diode_width=2)))
    assert measured == pytest.approx({"iload_ua": 0.625, "itail_ua": 2.5, "gcm_us": 6}, abs=1e-4)


def test_part_on_square_law_devices(tmp_path):
    """lp_cmfb as drawn on the stand-ins. Its tail is one unit of nb, 2.5 uA, so each side of the pair (4/1 um)
    carries 1.25 uA with gm = sqrt(2 kp (w/l) id) = 31.62 uS. The diode side loses gm/2 per volt of common mode,
    and the load of two fingers copies the diode's two, so gcm = 15.81 uS."""
    measured = printed(run("cmfb.sp", tmp_path, schematic(tmp_path)))
    side = math.sqrt(2 * KP * 4 * 1.25e-6)
    assert measured == pytest.approx({"iload_ua": 1.25, "itail_ua": 2.5, "gcm_us": 1e6 * side / 2}, rel=1e-4)


@pytest.mark.parametrize("value, inside", just_past("cmfb_gcm", 0.1))
def test_edge_of_the_row(tmp_path, value, inside):
    measured = printed(run("cmfb.sp", tmp_path, model(gcm=value * 1e-6)))
    assert measured["gcm_us"] == pytest.approx(value, rel=1e-5)
    assert passes("cmfb_gcm", measured["gcm_us"]) == inside


def test_loop_of_the_wrong_sign_fails(tmp_path):
    """A loop that opens the load as the common mode rises reads a negative gcm."""
    measured = printed(run("cmfb.sp", tmp_path, model(gcm=-12e-6)))
    assert measured["gcm_us"] == pytest.approx(-12, rel=1e-5)
    assert not passes("cmfb_gcm", measured["gcm_us"])


def test_missing_diode_fails(tmp_path):
    """Without its diode cmg floats on gmin, and the run stops with no gcm."""
    broken = model().replace("xdiode1 cmg", "* xdiode1 cmg").replace("xdiode2 cmg", "* xdiode2 cmg")
    with pytest.raises(AssertionError) as failure:
        run("cmfb.sp", tmp_path, broken)
    assert re.search(r"(?m)^gcm_us = *$", str(failure.value))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("cmfb.sp", tmp_path, model().replace("lp_cmfb", "lp_cmfb_ideal"))
