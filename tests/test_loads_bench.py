import pytest

from part_bench import just_past, passes, run, schematic
from simulate import ROOT, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_loads_ideal.spice"
# Each node in print order, with the current of the pairs that it must match
TARGETS = {"iinp": 5e-6, "iinn": 5e-6, "iyp": 2.5e-6, "iyn": 2.5e-6, "ioutp": 2.5e-6, "ioutn": 2.5e-6}


def errors(text: str) -> list[float]:
    values = figures(text, "load_err_pct")
    assert len(values) == len(TARGETS)
    return values


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_each_node_in_order(tmp_path):
    """Every node a different current, so a figure read from the wrong node or against the wrong target shows."""
    currents = {"iinp": 5.1e-6, "iinn": 4.9e-6, "iyp": 2.6e-6, "iyn": 2.45e-6, "ioutp": 2.55e-6, "ioutn": 2.4e-6}
    text = run("loads.sp", tmp_path, model(**currents))
    assert errors(text) == pytest.approx([2, -2, 4, -2, 2, -4], abs=1e-4)
    assert [figures(text, name)[0] for name in ("iinp_ua", "iyp_ua", "ioutp_ua")] == pytest.approx([5.1, 2.6, 2.55])


def test_part_on_square_law_devices(tmp_path):
    """lp_loads as drawn on the stand-ins, with no channel-length modulation. The bench's pb diode has the four
    fingers of lp_bias's and each cmg diode the two of a loop's, so each load carries its finger count over the
    diode's: 6/4 of 2.5 uA and 2/2 of 1.25 uA at each input, 3/4 and 1/2 at each y node and 4/4 at each output."""
    assert errors(run("loads.sp", tmp_path, schematic(tmp_path))) == pytest.approx([0] * len(TARGETS), abs=1e-3)


EDGES = [(node, value, inside) for node in ("iinp", "iyn", "ioutn")
         for value, inside in just_past("load_current", 0.05)]


@pytest.mark.parametrize("node, value, inside", EDGES)
def test_edge_of_the_row(tmp_path, node, value, inside):
    """An input, a y node and an output each a step inside and past each limit, the other nodes exact."""
    measured = errors(run("loads.sp", tmp_path, model(**{node: TARGETS[node] * (1 + value / 100)})))
    position = list(TARGETS).index(node)
    assert measured[position] == pytest.approx(value, abs=1e-4)
    assert passes("load_current", measured[position]) == inside
    assert all(passes("load_current", error) for k, error in enumerate(measured) if k != position)


def test_missing_load_fails(tmp_path):
    """A node with no load reads -100 %."""
    measured = errors(run("loads.sp", tmp_path, model().replace("ioutn vdd outn", "* ioutn vdd outn")))
    assert measured[-1] == pytest.approx(-100, abs=1e-4)
    assert not passes("load_current", measured[-1])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("loads.sp", tmp_path, model().replace("lp_loads", "lp_loads_ideal"))
