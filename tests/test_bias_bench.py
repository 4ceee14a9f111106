import math
import tomllib

import pytest

from part_bench import just_past, passes, run, schematic, solve, square_law, standin
from kotprim.cli import load_case
from simulate import FIGURE, MODELS, ROOT, each_once, figures, ngspice, with_parameters

MODEL = ROOT / "tests/cases/lp_bias_ideal.spice"
NAMES = ("inb_ua", "ipb_ua", "cmref_v", "nb_v", "pb_v", "idd_ua")
# Each row with the ideal part's parameter, its scale and the figure it reads
ROWS = {"bias_nb": ("inb", 1e-6, "inb_ua"), "bias_pb": ("ipb", 1e-6, "ipb_ua"), "bias_cmref": ("vcmref", 1, "cmref_v")}

# The stand-ins' nfet and their res_high_po sheet
KP = 100e-6
SHEET = 325

# lp_rcm as the replica was sized on it, before it was folded
FORMER_RCM_SEGMENTS = 16
FORMER_RCM_LENGTH = 65.0
TEMPERATURES = (-40, 27, 85)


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


def standin_resistance(cell: str) -> float:
    """One of lp_bias's res_high_po cells on the stand-ins, every segment of every group in series, as the part
    joins them."""
    params = tomllib.loads((ROOT / f"designs/lowpass/cells/{cell}.toml").read_text())["params"]
    assert params["device"] == "res_high_po" and params["join"] == "series"
    groups = params["groups"] if isinstance(params["groups"], int) else len(params["groups"])
    return groups * params["segments"] * SHEET * params["l"] / params["w"]


def square_law_bias(vdd: float = 1.8) -> dict[str, float]:
    """lp_bias on the stand-ins, node by node. The start-up and the gate capacitors carry no current once the loop
    runs, and each device is in saturation."""
    rbias = standin_resistance("lp_rbias")
    rcm = standin_resistance("lp_rcm")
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


def kit_resistances(folder, cell: str) -> tuple[list[float], list[float]]:
    """The kit's resistance at tt of the cell, its groups joined in series as in lp_bias, and of lp_rcm as it was,
    at each temperature."""
    case = load_case(ROOT / f"designs/lowpass/cells/{cell}.toml")
    names = case.names
    nodes = ["new"] + [f"j{k}" for k in range(1, len(names))] + ["0"]
    nets = [net for k in range(len(names)) for net in (nodes[k], nodes[k + 1])] + ["0"]
    chain = ["old"] + [f"o{k}" for k in range(1, FORMER_RCM_SEGMENTS)] + ["0"]
    former = [f"xo{k} {chain[k]} {chain[k + 1]} 0 {case.model} l={FORMER_RCM_LENGTH}"
              for k in range(FORMER_RCM_SEGMENTS)]
    lines = ["lp_rcm folded and as it was", f".lib {MODELS} tt", case.netlist().strip(),
             f"xnew {' '.join(nets)} {cell}", *former, "inew 0 new 1u", "iold 0 old 1u",
             ".control", f"foreach t {' '.join(map(str, TEMPERATURES))}", "option temp=$t", "op",
             "let rnew = v(new)/1u", "let rold = v(old)/1u", 'echo "new_ohm = $&rnew"', 'echo "old_ohm = $&rold"',
             "end", ".endc", ".end"]
    text = ngspice(folder, "\n".join(lines) + "\n")
    return figures(text, "new_ohm"), figures(text, "old_ohm")


def test_folded_common_mode_resistor_keeps_its_resistance(tmp_path):
    """lp_rcm was 16 segments of 65 um. Each segment has a head besides its body, so its 32 shorter segments are
    19 um shorter in all, and at tt they keep the former resistance within 0.2 % from -40 C to 85 C."""
    new, old = kit_resistances(tmp_path, "lp_rcm")
    assert len(new) == len(old) == len(TEMPERATURES)
    assert old[1] == pytest.approx(243.97e3, rel=0.01)
    assert new == pytest.approx(old, rel=2e-3)
