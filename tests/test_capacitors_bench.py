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


# Each capacitor in print order, with the sizing's value, and the row and the figure that read it
SIZING = drawn("lp_c2") | drawn("lp_c3") | drawn("lp_ccomp")
ROWS = {"c2": "capacitance_c2", "c3": "capacitance_c3"} | {f"f{k}": "capacitance_ccomp" for k in range(1, 5)}
FIGURES = ("c2_err_pct", "c3_err_pct", "ccomp_err_pct")
PLATES = {"c2": "plates_c2", "c3": "plates_c3"}


def errors(text: str) -> list[float]:
    values = [value for name in FIGURES for value in figures(text, name)]
    assert len(values) == len(SIZING)
    return values


def plates(text: str) -> list[float]:
    return [value for name in PLATES for value in figures(text, f"{name}_plate_diff_ff")]


def inside(name: str, error: float) -> bool:
    return passes(ROWS[name], error)


def model(**errors_pct) -> str:
    return with_parameters(MODEL, **{name: SIZING[name] * (1 + error / 100) for name, error in errors_pct.items()})


def test_sizing_values():
    """C2 and C3 of the design note, 2.816 pF and 5.631 pF, and 0.2 pF across each sense resistor."""
    assert [SIZING[name] * 1e12 for name in ("c2", "c3", "f1")] == pytest.approx([2.8155, 5.631, 0.20449], rel=1e-4)


def test_schematic_reads_the_sizing(tmp_path):
    """The block's arrays as drawn, on the kit's model at tt, with no wiring. The bench holds the units as numbers,
    so a new unit side or count fails here until the bench follows it."""
    assert list(SIZING) == ["c2", "c3", "f1", "f2", "f3", "f4"]
    text = run("capacitors.sp", tmp_path, schematic(tmp_path), kit=True)
    assert errors(text) == pytest.approx([0] * len(SIZING), abs=0.01)
    assert plates(text) == pytest.approx([0, 0], abs=1e-3)


def test_each_capacitor_in_order(tmp_path):
    """Every capacitor off by a different amount, so a figure read from the wrong group or against the wrong
    sizing shows. C2 and C3 swapped would read -50 % and +100 %."""
    offsets = {"c2": 1, "c3": 2, "f1": 3, "f2": 4, "f3": 5, "f4": 0.5}
    text = run("capacitors.sp", tmp_path, model(**offsets))
    assert errors(text) == pytest.approx(list(offsets.values()), abs=1e-3)
    assert figures(text, "c2_pf")[0] == pytest.approx(1.01 * SIZING["c2"] * 1e12, rel=1e-5)


def test_capacitance_read_from_the_drive_misses(tmp_path):
    """A deliberate test bug: C2 and C3 are read from their drive current, which also carries what the driven
    plate sees of the dummy ring (60 fF and 80 fF in the ideal arrays)."""
    edits = {"let c2 = abs(i(vc2_sense)) / w": "let c2 = abs(i(vc2_drive)) / w",
             "let c3 = abs(i(vc3_sense)) / w": "let c3 = abs(i(vc3_drive)) / w"}
    measured = errors(run("capacitors.sp", tmp_path, model(), edits=edits))
    assert measured[:2] == pytest.approx([100 * 60e-15 / SIZING["c2"], 100 * 80e-15 / SIZING["c3"]], abs=1e-3)


EDGES = [(name, value, inside) for name in ("c2", "c3", "f2") for value, inside in just_past(ROWS[name], 0.05)]


@pytest.mark.parametrize("name, value, inside", EDGES)
def test_edge_of_the_row(tmp_path, name, value, inside):
    """C2, C3 and one compensation capacitor each a step inside and past each limit, the others 1 % high."""
    offsets = {key: 1 for key in SIZING} | {name: value}
    measured = errors(run("capacitors.sp", tmp_path, model(**offsets)))
    position = list(SIZING).index(name)
    assert measured[position] == pytest.approx(value, abs=1e-3)
    assert passes(ROWS[name], measured[position]) == inside
    assert all(passes(ROWS[key], error) for k, (key, error) in enumerate(zip(SIZING, measured)) if k != position)


def plated(c2: tuple[float, float], c3: tuple[float, float] = (50, 50)) -> str:
    """The ideal arrays with each plate's capacitance to the dummy ring, p and then n, in fF."""
    text = MODEL.read_text()
    for old, (p, n) in (("p_dummy=60f n_dummy=40f", c2), ("p_dummy=80f n_dummy=50f", c3)):
        assert text.count(old) == 1
        text = text.replace(old, f"p_dummy={p:.6g}f n_dummy={n:.6g}f")
    return text


@pytest.mark.parametrize("p, n", [(60, 45), (45, 60)])
def test_each_plate(tmp_path, p, n):
    """Unequal plates in both orders read p less n for C2, and C3's plates are read apart from C2's. The
    capacitance itself is still read between the plates only."""
    text = run("capacitors.sp", tmp_path, plated((p, n), (80, 50)))
    assert plates(text) == pytest.approx([p - n, 30], abs=1e-3)
    assert figures(text, "c2p_rest_ff") == pytest.approx([p], abs=1e-3)
    assert errors(text)[:2] == pytest.approx([0, 0], abs=1e-3)


PLATE_EDGES = [(name, value, inside) for name in PLATES for value, inside in just_past(PLATES[name], 0.05)]


@pytest.mark.parametrize("name, value, inside", PLATE_EDGES)
def test_edge_of_the_plate_rows(tmp_path, name, value, inside):
    """Each array's plates a step inside and past each limit apart, the other array's plates equal."""
    apart = {key: (50 + (value if key == name else 0), 50) for key in PLATES}
    measured = plates(run("capacitors.sp", tmp_path, plated(apart["c2"], apart["c3"])))
    position = list(PLATES).index(name)
    assert measured[position] == pytest.approx(value, abs=1e-3)
    assert passes(PLATES[name], measured[position]) == inside
    assert measured[1 - position] == pytest.approx(0, abs=1e-3)


def test_array_without_its_split_fails(tmp_path):
    """lp_c2 drawn without its anti-parallel halves puts every bottom plate on n. Its extraction read 35.3 fF on p
    and 138.9 fF on n."""
    measured = plates(run("capacitors.sp", tmp_path, plated((35.3, 138.9))))
    assert measured[0] == pytest.approx(-103.6, abs=1e-3)
    assert not passes("plates_c2", measured[0])


def test_open_group_fails(tmp_path):
    """A compensation capacitor whose plate is not connected reads -100 %."""
    measured = errors(run("capacitors.sp", tmp_path, model().replace("c3 f3_top f3_bot", "c3 f3_top open")))
    assert measured[4] == pytest.approx(-100, abs=1e-3)
    assert not passes("capacitance_ccomp", measured[4])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run("capacitors.sp", tmp_path, model().replace("lp_ccomp", "lp_comp"))
