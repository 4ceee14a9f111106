import math

import pytest

from part_bench import just_past, passes, run, schematic, solve, square_law, standin
from simulate import FIGURE, ROOT, each_once, with_parameters

MODEL = ROOT / "tests/cases/lp_bias_ideal.spice"
NAMES = ("inb_ua", "ipb_ua", "cmref_v", "nb_v", "pb_v", "idd_ua")
# Each row with the ideal part's parameter, its scale and the figure it reads
ROWS = {"bias_nb": ("inb", 1e-6, "inb_ua"), "bias_pb": ("ipb", 1e-6, "ipb_ua"), "bias_cmref": ("vcmref", 1, "cmref_v")}

# The stand-ins' nfet and their res_high_po sheet
KP = 100e-6
SHEET = 325


def printed(text: str) -> dict[str, float]:
    return each_once(text, NAMES)


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_ideal_part(tmp_path):
    """Each replica is the diode it copies at the same gate and drain voltage, so it carries the diode's current.
    The part's own supply is both currents."""
    text = run("bias.sp", tmp_path, model(inb=2.2e-6, ipb=2.7e-6, vcmref=0.95))
    assert len(FIGURE.findall(text)) == len(NAMES)
    measured = printed(text)
    assert [measured[name] for name in ("inb_ua", "ipb_ua", "cmref_v", "idd_ua")] == pytest.approx(
        [2.2, 2.7, 0.95, 4.9], rel=1e-5)


def test_replica_with_its_drain_at_vdd_misses(tmp_path):
    """A deliberate test bug: the nb replica's drain is held at vdd instead of at nb. The stand-ins' lambda then
    gives it more current than its diode."""
    edits = {"enb nb_held 0 nb 0 1": "enb nb_held 0 vdd 0 1"}
    measured = printed(run("bias.sp", tmp_path, model(inb=2.2e-6), edits=edits))
    assert measured["inb_ua"] > 2.2 * 1.02


def test_replicas_are_one_unit_and_four_fingers(tmp_path):
    """An nb diode of twice the unit's width halves the current in the unit replica, and pb fingers of half the
    width double it in the four-finger replica."""
    measured = printed(run("bias.sp", tmp_path, model(nb_width=4, pb_width=0.5)))
    assert [measured["inb_ua"], measured["ipb_ua"]] == pytest.approx([1.25, 5.0], rel=1e-5)


def square_law_bias(vdd: float = 1.8) -> dict[str, float]:
    """lp_bias on the stand-ins, node by node. The start-up and the gate capacitors carry no current once the loop
    runs, and each device is in saturation."""
    rbias = 8 * SHEET * 32 / 1.41
    rcm = 16 * SHEET * 65 / 1.41
    vto = standin("n")["vto"]

    # REFERENCE LOOP
    # n1's current through the mirror's output sets the mirror's gate, and n8 over lp_rbias must carry what the
    # mirror's diode then carries.
    def loop(vng):
        ia = square_law("n", 4, 2, vng, vng)
        vsg = solve(lambda v: 4 * square_law("p", 2, 4, v, vdd - vng) - ia, vto, vdd)
        ib = 4 * square_law("p", 2, 4, vsg, vsg)
        vrs = ib * rbias
        return 8 * square_law("n", 4, 2, vng - vrs, vdd - vsg - vrs) - ib, vsg

    vng = solve(lambda v: loop(v)[0], vto + 1e-3, 1.0)
    vsg = loop(vng)[1]

    # DISTRIBUTION
    vnb = solve(lambda v: square_law("n", 2, 4, v, v) - 8 * square_law("p", 2, 4, vsg, vdd - v), vto, vdd)
    inb = square_law("n", 2, 4, vnb, vnb)
    vpb = solve(lambda v: 4 * square_law("p", 1, 2, vdd - v, vdd - v) - square_law("n", 2, 4, vnb, v), 0, vdd - vto)
    ipb = 4 * square_law("p", 1, 2, vdd - vpb, vdd - vpb)

    # COMMON-MODE REFERENCE
    def replica(vcmref):
        current = 2 * square_law("p", 1, 2, vdd - vpb, vdd - vcmref)
        vgs = vcmref - current * rcm
        return 2 * square_law("n", 4, 1, vgs, vgs) - current

    cmref = solve(replica, vto, vpb + vto)
    return {"inb_ua": 1e6 * inb, "ipb_ua": 1e6 * ipb, "cmref_v": cmref, "nb_v": vnb, "pb_v": vpb}


def test_part_on_square_law_devices(tmp_path):
    """lp_bias as drawn on the stand-ins. Without channel-length modulation the loop of lp_ref_n1 (4/2 um) and
    lp_ref_n8 (eight of them) over R sets vov1 (1 - 1/sqrt(8)) = i R, so i = 2 (1 - 1/sqrt(8))^2 / (kp (w/l) R^2)
    = 1.2002 uA with R = 8 segments of 32 squares over 1.41 um, and lp_ref_pcopy with twice the fingers of the
    mirror's diode gives nb and pb 2.4005 uA. The stand-ins' lambda takes them to 2.706 uA and 2.771 uA, and a
    replica whose drain is held at another voltage than its diode's misses them."""
    measured = printed(run("bias.sp", tmp_path, schematic(tmp_path)))
    resistance = 8 * SHEET * 32 / 1.41
    reference = 2 * (1 - 1 / math.sqrt(8)) ** 2 / (KP * 2 * resistance**2)
    assert reference == pytest.approx(1.2002e-6, rel=1e-4)
    expected = square_law_bias()
    assert expected["inb_ua"] == pytest.approx(2e6 * reference, rel=0.15)
    assert {name: measured[name] for name in expected} == pytest.approx(expected, rel=1e-4)


EDGES = [(row, value, inside) for row in ROWS for value, inside in just_past(row, 0.001)]


@pytest.mark.parametrize("row, value, inside", EDGES)
def test_edge_of_each_row(tmp_path, row, value, inside):
    """Each figure a step inside and a step past each limit of its row, with the others nominal."""
    parameter, scale, name = ROWS[row]
    measured = printed(run("bias.sp", tmp_path, model(**{parameter: value * scale})))
    assert measured[name] == pytest.approx(value, rel=1e-5)
    assert passes(row, measured[name]) == inside
    for other, (_, _, other_name) in ROWS.items():
        if other != row:
            assert passes(other, measured[other_name])


def test_cmref_of_half_the_common_mode_resistor_fails(tmp_path):
    """lp_rcm with half its segments took the extracted part's cmref from 0.937 V to 0.752 V."""
    measured = printed(run("bias.sp", tmp_path, model(vcmref=0.752)))
    assert measured["cmref_v"] == pytest.approx(0.752, rel=1e-5)
    assert not passes("bias_cmref", measured["cmref_v"])


def test_missing_nb_diode_fails(tmp_path):
    """Without its diode nb floats to megavolts on gmin, and the replica's current is far past any limit."""
    measured = printed(run("bias.sp", tmp_path, model().replace("xnb nb nb", "* xnb nb nb")))
    assert measured["inb_ua"] > 1e6
    assert not passes("bias_nb", measured["inb_ua"])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("bias.sp", tmp_path, model().replace("lp_bias", "lp_bias_ideal"))
