import math
import re

import pytest

from part_bench import diode_voltage, just_past, passes, row_limits, run, schematic, small_signal, solve, square_law, standin
from simulate import FIGURE, ROOT, each_once, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_gm_ideal.spice"
NAMES = ("itail_ua", "gm_us", "gm_per_id")

# The stand-ins' nfet
KP = 100e-6
# The bench's hand figure of gm at tt, and lp_bias's nb and pb current at tt on the schematic
HAND_GM = 55.09
SCHEMATIC_BIAS = 2.53


def printed(text: str) -> dict[str, float]:
    return each_once(text, NAMES)


def hand(gm: float, itail: float) -> dict[str, float]:
    return {"itail_ua": 1e6 * itail, "gm_us": 1e6 * gm, "gm_per_id": 2 * gm / itail}


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_ideal_part(tmp_path):
    """gm of one side is the slope of one side's current against the differential input, so i1 - i2 = gm vd."""
    text = run("gm.sp", tmp_path, model(gm=48e-6, itail=4e-6))
    assert len(FIGURE.findall(text)) == len(NAMES)
    assert printed(text) == pytest.approx(hand(48e-6, 4e-6), rel=1e-5)


def square_law_gm(vdrain: float = 0.934) -> tuple[float, float]:
    """gm of one side and the tail current of lp_gm on the stand-ins, gates at 0.934 V. The tail (two units) copies
    the bench's unit diode at 2.5 uA at its own drain voltage, the source node s, and each side (four 4/1 um
    fingers) takes half of it. The differential drive leaves s still, so gm is that of one side's fingers."""
    vcm = 0.934
    vnb = diode_voltage("n", 2, 4, 2.5e-6)

    def tail(vs):
        return 2 * square_law("n", 2, 4, vnb, vs)

    def side(vs):
        return 4 * square_law("n", 4, 1, vcm - vs, vdrain - vs)

    vs = solve(lambda v: 2 * side(v) - tail(v), 0.01, vcm - standin("n")["vto"])
    gm, _ = small_signal("n", 4, 1, vcm - vs, vdrain - vs)
    return 4 * gm, tail(vs)


def test_part_on_square_law_devices(tmp_path):
    """lp_gm as drawn on the stand-ins. Without channel-length modulation the tail would carry 5 uA and each side
    of 16/1 um at 2.5 uA would have gm = sqrt(2 kp (w/l) id) = 89.44 uS. A bench diode of twice the unit, a tail
    read as one side or drains held at another voltage each miss the closed form."""
    measured = printed(run("gm.sp", tmp_path, schematic(tmp_path)))
    gm, itail = square_law_gm()
    assert math.sqrt(2 * KP * 16 * 2.5e-6) == pytest.approx(89.443e-6, rel=1e-4)
    assert gm == pytest.approx(89.443e-6, rel=0.03)
    assert measured == pytest.approx(hand(gm, itail), rel=1e-4)


def test_bench_with_its_drains_elsewhere_misses(tmp_path):
    """A deliberate test bug: the bench holds both drains at 0.6 V. Channel-length modulation then moves gm by
    0.8 %, outside the closed form's tolerance."""
    edits = {"vdrain_p d1 0 0.934": "vdrain_p d1 0 0.6", "vdrain_n d2 0 0.934": "vdrain_n d2 0 0.6"}
    measured = printed(run("gm.sp", tmp_path, schematic(tmp_path), edits=edits))
    gm, itail = square_law_gm()
    assert measured["gm_us"] != pytest.approx(1e6 * gm, rel=1e-3)
    assert measured["gm_us"] == pytest.approx(1e6 * square_law_gm(0.6)[0], rel=1e-4)


@pytest.mark.parametrize("value, inside", just_past("gm", 0.1))
def test_edge_of_the_row(tmp_path, value, inside):
    measured = printed(run("gm.sp", tmp_path, model(gm=value * 1e-6)))
    assert measured["gm_us"] == pytest.approx(value, rel=1e-5)
    assert passes("gm", measured["gm_us"]) == inside


def test_crossed_drains_fail(tmp_path):
    """Drains crossed read the same gm with the wrong sign, below any lower limit."""
    crossed = model().replace("bside1 d1 ", "bside1 d2 ").replace("bside2 d2 ", "bside2 d1 ")
    measured = printed(run("gm.sp", tmp_path, crossed))
    assert measured["gm_us"] == pytest.approx(-55.44, rel=1e-5)
    assert not passes("gm", measured["gm_us"])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("gm.sp", tmp_path, model().replace("lp_gm", "lp_gm_ideal"))


def test_part_that_is_off_fails(tmp_path):
    """A part with no tail current reads no gm, and its gm over Id, zero over zero, is printed with no number."""
    text = run("gm.sp", tmp_path, model(gm=0, itail=0))
    assert figures(text, "gm_us") == [0]
    assert not passes("gm", 0)
    assert re.search(r"(?m)^gm_per_id = *$", text)


def test_gm_and_bias_rows_share_the_budget():
    """A gm row and a bias row each at the edge of its window move the block's gm by at most their sum, which must
    stay within the 8 % left for transistors, temperature and the centring. gm follows the tail current at most
    one to one near weak inversion."""
    gm_low, gm_high = row_limits("gm")
    for row in ("bias_nb", "bias_pb"):
        low, high = row_limits(row)
        assert (1 - gm_low / HAND_GM) + (1 - low / SCHEMATIC_BIAS) <= 0.08
        assert (gm_high / HAND_GM - 1) + (high / SCHEMATIC_BIAS - 1) <= 0.08


def test_stacked_tail_and_bias_errors_fail(tmp_path):
    """lp_ntail at 4.3 um and lp_rbias at 34 um together moved the block's f3db by -10.7 %. The part benches of that
    tree read gm = 51.86 uS and nb = 2.376 uA at tt, and each fails its own row."""
    measured = printed(run("gm.sp", tmp_path, model(gm=51.86e-6)))
    assert not passes("gm", measured["gm_us"])
    assert not passes("bias_nb", 2.376)
