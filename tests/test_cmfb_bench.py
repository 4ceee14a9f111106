import math
import re

import pytest

from part_bench import diode_voltage, just_past, passes, run, schematic, small_signal, solve, square_law, standin
from simulate import FIGURE, ROOT, each_once, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_cmfb_ideal.spice"
NAMES = ("iload_ua", "itail_ua", "gcm_us")
RESISTORS = "rsense_mohm"

# The stand-ins' nfet, and their res_xhigh_po sheet
KP = 100e-6
SHEET = 2000


def printed(text: str) -> dict[str, float]:
    return each_once(text, NAMES)


def resistors(text: str) -> list[float]:
    values = figures(text, RESISTORS)
    assert len(values) == 2
    return values


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def copy_gain(itail: float, diode_width: float = 1) -> float:
    """Current and gcm of the bench's copy over those of the ideal part's diode. The copy's two 1/2 um fingers
    have their drain at 0.934 V and the diode's two its own gate, and the stand-ins' lambda sets them apart."""
    vdd = 1.8
    vsg = diode_voltage("p", diode_width, 2, itail / 4)
    gm_copy, _ = small_signal("p", 1, 2, vsg, vdd - 0.934)
    gm_diode, gds_diode = small_signal("p", diode_width, 2, vsg, vsg)
    current = square_law("p", 1, 2, vsg, vdd - 0.934) / square_law("p", diode_width, 2, vsg, vsg)
    return current, gm_copy / (gm_diode + gds_diode)


def ideal(itail: float, gcm: float, diode_width: float = 1) -> dict[str, float]:
    current, gain = copy_gain(itail, diode_width)
    return {"iload_ua": 1e6 * itail / 2 * current, "itail_ua": 1e6 * itail, "gcm_us": 1e6 * gcm * gain}


def test_ideal_part(tmp_path):
    """The controlled load is a copy of the loop's diode, so it carries half the tail and loses gcm of it for each
    volt of common mode above cmref, each times the copy's gain. The tail is what the supply gives both sides."""
    text = run("cmfb.sp", tmp_path, model(itail=2.2e-6, gcm=13e-6))
    assert len(FIGURE.findall(text)) == len(NAMES) + 2
    assert printed(text) == pytest.approx(ideal(2.2e-6, 13e-6), rel=1e-4)
    assert copy_gain(2.2e-6) == pytest.approx((1, 1), abs=0.05)


@pytest.mark.parametrize("p, n", [(1.1e6, 1.3e6), (1.3e6, 1.1e6)])
def test_each_sense_resistor(tmp_path, p, n):
    """Unequal sense resistors in both orders, each read on its own side, and the common mode still read through
    both."""
    text = run("cmfb.sp", tmp_path, model(rsense_p=p, rsense_n=n))
    assert resistors(text) == pytest.approx([p / 1e6, n / 1e6], rel=1e-5)
    assert printed(text)["gcm_us"] == pytest.approx(ideal(2.5e-6, 12e-6)["gcm_us"], rel=1e-4)


def test_load_copies_two_fingers(tmp_path):
    """A loop diode of twice the width gives the two-finger copy about half its current and half its gcm."""
    measured = printed(run("cmfb.sp", tmp_path, model(diode_width=2)))
    assert measured == pytest.approx(ideal(2.5e-6, 12e-6, diode_width=2), rel=1e-4)
    assert measured == pytest.approx({"iload_ua": 0.625, "itail_ua": 2.5, "gcm_us": 6}, rel=0.05)


def square_law_cmfb() -> dict[str, float]:
    """lp_cmfb on the stand-ins with p, n and cmref at 0.934 V. The tail (one unit) copies the bench's diode at its
    own drain voltage s. The sense side's drain is at vdd and the diode side's at cmg, so the two sides differ by
    their channel-length modulation. gcm follows from the small-signal equations of s and cmg."""
    vdd, vcm = 1.8, 0.934
    vto = standin("n")["vto"]
    vnb = diode_voltage("n", 2, 4, 2.5e-6)

    def diode_side(vs):
        vgs = vcm - vs
        vcmg = solve(lambda v: 2 * square_law("n", 2, 1, vgs, v - vs) - 2 * square_law("p", 1, 2, vdd - v, vdd - v),
                     vs, vdd - vto)
        return 2 * square_law("n", 2, 1, vgs, vcmg - vs), vcmg

    def balance(vs):
        return 2 * square_law("n", 2, 1, vcm - vs, vdd - vs) + diode_side(vs)[0] - square_law("n", 2, 4, vnb, vs)

    vs = solve(balance, 0.01, vcm - vto - 1e-3)
    itail = square_law("n", 2, 4, vnb, vs)
    vcmg = diode_side(vs)[1]
    iload = 2 * square_law("p", 1, 2, vdd - vcmg, vdd - vcm)

    # SMALL SIGNAL
    # 1 V on sm. Sense side: gm1 (1 - vs) - gds1 vs. Diode side: -gm2 vs + gds2 (vcmg - vs), which the pmos diode
    # gives as -(gm_d + gds_d) vcmg. The tail takes gds_t vs.
    gm1, gds1 = (2 * x for x in small_signal("n", 2, 1, vcm - vs, vdd - vs))
    gm2, gds2 = (2 * x for x in small_signal("n", 2, 1, vcm - vs, vcmg - vs))
    gm_d, gds_d = (2 * x for x in small_signal("p", 1, 2, vdd - vcmg, vdd - vcmg))
    _, gds_t = small_signal("n", 2, 4, vnb, vs)
    gm_load, _ = (2 * x for x in small_signal("p", 1, 2, vdd - vcmg, vdd - vcm))
    # Unknowns s and cmg, from the node equations of s and of cmg
    a11, a12, b1 = gm1 + gds1 + gm2 + gds2 + gds_t, -gds2, gm1
    a21, a22 = -(gm2 + gds2), gds2 + gm_d + gds_d
    determinant = a11 * a22 - a12 * a21
    vcmg_ac = -a21 * b1 / determinant
    return {"iload_ua": 1e6 * iload, "itail_ua": 1e6 * itail, "gcm_us": 1e6 * gm_load * vcmg_ac}


def test_part_on_square_law_devices(tmp_path):
    """lp_cmfb as drawn on the stand-ins. Without channel-length modulation its tail would carry 2.5 uA, each side
    of the pair (4/1 um) 1.25 uA with gm = sqrt(2 kp (w/l) id) = 31.62 uS, and the copy of the diode's two fingers
    would lose gm/2 per volt of common mode, 15.81 uS. Each sense resistor is 6 segments of 55 squares over
    0.69 um."""
    text = run("cmfb.sp", tmp_path, schematic(tmp_path))
    side = math.sqrt(2 * KP * 4 * 1.25e-6)
    assert 1e6 * side / 2 == pytest.approx(15.811, rel=1e-4)
    expected = square_law_cmfb()
    assert expected["gcm_us"] == pytest.approx(1e6 * side / 2, rel=0.05)
    assert printed(text) == pytest.approx(expected, rel=1e-4)
    assert resistors(text) == pytest.approx([6 * SHEET * 55 / 0.69 / 1e6] * 2, rel=1e-4)


@pytest.mark.parametrize("value, inside", just_past("cmfb_gcm", 0.1))
def test_edge_of_the_row(tmp_path, value, inside):
    """The ideal part's gcm set so that the copy reads a step inside and past each limit."""
    measured = printed(run("cmfb.sp", tmp_path, model(gcm=value * 1e-6 / copy_gain(2.5e-6)[1])))
    assert measured["gcm_us"] == pytest.approx(value, rel=1e-4)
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


def test_loop_of_the_wrong_sign_fails(tmp_path):
    """A loop that opens the load as the common mode rises reads a negative gcm."""
    measured = printed(run("cmfb.sp", tmp_path, model(gcm=-12e-6)))
    assert measured["gcm_us"] == pytest.approx(ideal(2.5e-6, -12e-6)["gcm_us"], rel=1e-4)
    assert not passes("cmfb_gcm", measured["gcm_us"])


def test_missing_diode_fails(tmp_path):
    """Without its diode cmg floats on gmin, and the ac analysis stops with no gcm."""
    broken = model().replace("xdiode1 cmg", "* xdiode1 cmg").replace("xdiode2 cmg", "* xdiode2 cmg")
    assert re.search(r"(?m)^gcm_us = *$", run("cmfb.sp", tmp_path, broken))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("cmfb.sp", tmp_path, model().replace("lp_cmfb", "lp_cmfb_ideal"))
