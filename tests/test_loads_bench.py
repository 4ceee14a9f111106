import pytest

from part_bench import diode_voltage, just_past, passes, run, schematic, square_law
from simulate import ROOT, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_loads_ideal.spice"

# The bench's gate diodes, each as its current and its fingers
GATES = {"pb": (2.5e-6, 4), "cmg1": (2.5e-6, 2), "cmg2": (0.5e-6, 2)}
# Each node in print order, with its voltage on the bench and its loads as fingers on each gate
NODES = {
    "iinp": (0.934, {"pb": 6, "cmg1": 2}),
    "iinn": (0.934, {"pb": 6, "cmg1": 2}),
    "iyp": (0.934, {"pb": 3, "cmg2": 1}),
    "iyn": (0.934, {"pb": 3, "cmg2": 1}),
    "ioutp": (0.9, {"pb": 4}),
    "ioutn": (0.9, {"pb": 4}),
}
TARGETS = {node: sum(GATES[gate][0] / GATES[gate][1] * fingers for gate, fingers in loads.items())
           for node, (_, loads) in NODES.items()}


def errors(text: str) -> list[float]:
    values = figures(text, "load_err_pct")
    assert len(values) == len(TARGETS)
    return values


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def test_each_node_in_order(tmp_path):
    """Every node a different current, so a figure read from the wrong node or against the wrong target shows."""
    offsets = [2, -2, 4, -2, 2, -4]
    currents = {node: target * (1 + offset / 100) for (node, target), offset in zip(TARGETS.items(), offsets)}
    text = run("loads.sp", tmp_path, model(**currents))
    assert errors(text) == pytest.approx(offsets, abs=1e-4)
    assert [figures(text, name)[0] for name in ("iinp_ua", "iyp_ua", "ioutp_ua")] == pytest.approx(
        [6.375, 2.21, 2.55], rel=1e-5)


def square_law_errors(wiring: dict[str, dict[str, int]]) -> list[float]:
    """Each node's error on the stand-ins for loads wired to these gates. A finger of a load carries the current of
    a finger of its gate's diode, scaled by (1 + lambda vsd) at its own drain over that at the diode's."""
    vdd = 1.8
    errors = []
    for node, (voltage, _) in NODES.items():
        current = 0
        for gate, fingers in wiring[node].items():
            diode = diode_voltage("p", 1, 2, GATES[gate][0] / GATES[gate][1])
            current += fingers * square_law("p", 1, 2, diode, vdd - voltage)
        errors.append(100 * (current / TARGETS[node] - 1))
    return errors


def test_targets():
    """Each gate carries another current a finger, 0.625 uA, 1.25 uA and 0.25 uA, so the targets are 6.25 uA at
    each input, 2.125 uA at each y node and 2.5 uA at each output."""
    assert list(TARGETS.values()) == pytest.approx([6.25e-6] * 2 + [2.125e-6] * 2 + [2.5e-6] * 2, rel=1e-9)


def test_part_on_square_law_devices(tmp_path):
    """lp_loads as drawn on the stand-ins. Each load carries its finger count times its gate diode's current a
    finger, less the channel-length modulation between the node's drain voltage and the diode's."""
    expected = square_law_errors({node: loads for node, (_, loads) in NODES.items()})
    assert errors(run("loads.sp", tmp_path, schematic(tmp_path))) == pytest.approx(expected, abs=1e-3)
    assert all(passes("load_current", error) for error in expected)


# Wirings of lp_loads that give the inputs and y the right finger counts on the wrong gates
MISWIRED = {
    "cmg1 and cmg2 swapped": ({"xlcp inp cmg1": "xlcp inp cmg2", "xlcn inn cmg1": "xlcn inn cmg2",
                               "xlycp yp cmg2": "xlycp yp cmg1", "xlycn yn cmg2": "xlycn yn cmg1"},
                              {"iinp": {"pb": 6, "cmg2": 2}, "iyp": {"pb": 3, "cmg1": 1}}),
    "fixed and controlled roles exchanged": ({"xlfp inp pb": "xlfp inp cmg1", "xlfn inn pb": "xlfn inn cmg1",
                                              "xlcp inp cmg1": "xlcp inp pb", "xlcn inn cmg1": "xlcn inn pb"},
                                             {"iinp": {"cmg1": 6, "pb": 2}}),
}


@pytest.mark.parametrize("case", MISWIRED)
def test_loads_on_the_wrong_gate_fail(tmp_path, case):
    """lp_loads on the stand-ins with cmg1 and cmg2 swapped (the inputs read 32 % low and y 47 % high) or with the
    input's fixed and controlled loads on each other's gate (the inputs read 40 % high)."""
    edits, nodes = MISWIRED[case]
    text = schematic(tmp_path)
    for old, new in edits.items():
        assert text.count(old + " ") == 1, old
        text = text.replace(old + " ", new + " ")
    wiring = {node: loads for node, (_, loads) in NODES.items()}
    for node, loads in nodes.items():
        wiring[node] = wiring[node[:-1] + "n"] = loads
    expected = square_law_errors(wiring)
    measured = errors(run("loads.sp", tmp_path, text))
    assert measured == pytest.approx(expected, abs=1e-3)
    assert not all(passes("load_current", error) for error in measured)


EDGES = [(node, value, inside) for node in ("iinp", "iyn", "ioutn")
         for value, inside in just_past("load_current", 0.05)]


@pytest.mark.parametrize("node, value, inside", EDGES)
def test_edge_of_the_row(tmp_path, node, value, inside):
    """An input, a y node and an output each a step inside and past each limit, the other nodes exact."""
    measured = errors(run("loads.sp", tmp_path, model(**{node: TARGETS[node] * (1 + value / 100)})))
    position = list(TARGETS).index(node)
    assert measured[position] == pytest.approx(value, abs=1e-3)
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
