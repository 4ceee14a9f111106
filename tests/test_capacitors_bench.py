import tomllib

import pytest

from part_bench import just_past, passes, run, schematic
from simulate import ROOT, figures, with_parameters

MODEL = ROOT / "tests/cases/lp_capacitors_ideal.spice"


def drawn(cell: str) -> dict[str, float]:
    """Each group of one of the block's arrays in F: the kit's 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um), times
    its units."""
    params = tomllib.loads((ROOT / f"designs/lowpass/cells/{cell}.toml").read_text())["params"]
    unit = 2e-15 * (params["w"] + 0.15) * (params["l"] + 0.15)
    return {group: units * unit for group, units in params["groups"].items()}


# Each capacitor in print order, with the sizing's value
SIZING = drawn("lp_c2") | drawn("lp_c3") | drawn("lp_ccomp")


def errors(text: str) -> list[float]:
    values = figures(text, "cap_err_pct")
    assert len(values) == len(SIZING)
    return values


def model(**errors_pct) -> str:
    return with_parameters(MODEL, **{name: SIZING[name] * (1 + error / 100) for name, error in errors_pct.items()})


def test_sizing_values():
    """C2 and C3 of the design note, 2.825 pF and 5.649 pF, and 0.2 pF across each sense resistor."""
    assert [SIZING[name] * 1e12 for name in ("c2", "c3", "f1")] == pytest.approx([2.8245, 5.649, 0.20449], rel=1e-4)


def test_schematic_reads_the_sizing(tmp_path):
    """The block's arrays as drawn, on the kit's model at tt, with no wiring. The bench holds the units as numbers,
    so a new unit side or count fails here until the bench follows it."""
    assert list(SIZING) == ["c2", "c3", "f1", "f2", "f3", "f4"]
    text = run("capacitors.sp", tmp_path, schematic(tmp_path), kit=True)
    assert errors(text) == pytest.approx([0] * len(SIZING), abs=0.01)


def test_each_capacitor_in_order(tmp_path):
    """Every capacitor off by a different amount, so a figure read from the wrong group or against the wrong
    sizing shows. C2 and C3 swapped would read -50 % and +100 %."""
    offsets = {"c2": 1, "c3": 2, "f1": 3, "f2": 4, "f3": 5, "f4": 0.5}
    text = run("capacitors.sp", tmp_path, model(**offsets))
    assert errors(text) == pytest.approx(list(offsets.values()), abs=1e-3)
    assert figures(text, "c2_pf")[0] == pytest.approx(1.01 * SIZING["c2"] * 1e12, rel=1e-5)


EDGES = [(name, value, inside) for name in ("c3", "f2") for value, inside in just_past("capacitance", 0.05)]


@pytest.mark.parametrize("name, value, inside", EDGES)
def test_edge_of_the_row(tmp_path, name, value, inside):
    """C3 and one compensation capacitor each a step inside and past each limit, the others 1 % high."""
    offsets = {key: 1 for key in SIZING} | {name: value}
    measured = errors(run("capacitors.sp", tmp_path, model(**offsets)))
    position = list(SIZING).index(name)
    assert measured[position] == pytest.approx(value, abs=1e-3)
    assert passes("capacitance", measured[position]) == inside
    assert all(passes("capacitance", error) for k, error in enumerate(measured) if k != position)


def test_open_group_fails(tmp_path):
    """A compensation capacitor whose plate is not connected reads -100 %."""
    measured = errors(run("capacitors.sp", tmp_path, model().replace("c3 f3_top f3_bot", "c3 f3_top open")))
    assert measured[4] == pytest.approx(-100, abs=1e-3)
    assert not passes("capacitance", measured[4])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("capacitors.sp", tmp_path, model().replace("lp_ccomp", "lp_comp"))
