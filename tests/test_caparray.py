import re
import tomllib
from collections import Counter

import pytest

from kotprim import CapArray, views
from kotprim.cli import build
from kotprim.primitives.caparray import DUMMY, MODEL
from simulate import MODELS, ROOT, figures, ngspice

INSTANCE = re.compile(rf"XC\d+ (\w+) (\w+) {MODEL} w=(\S+) l=(\S+)\Z")
LOWPASS = {"w": 9.8, "l": 9.8, "rows": 6, "columns": 8, "groups": {"c2": 16, "c3": 32}, "split": ["c2", "c3"]}


def refusal(parameter, value, **base):
    with pytest.raises(ValueError) as error:
        CapArray(name="probe", **{**base, parameter: value})
    return str(error.value)


# LIMITS

@pytest.mark.parametrize("parameter, value", [
    ("w", 1.0),
    ("l", 1.0),
    ("rows", 1),
    ("columns", 40),
    ("groups", {"a": 1}),
    ("dummies", False),
])
def test_accepts_limit(parameter, value):
    base = {"w": 1.0, "rows": 1, "columns": 1, "groups": {"a": 1}, "dummies": False}
    if parameter == "columns":
        base = {"rows": 1, "groups": {"a": 2, "b": 2}, "dummies": False}
    CapArray(name="probe", **{**base, parameter: value}).build()


def test_tracks_fit_at_the_limit():
    """A dummy track on each side of one group: three met4 tracks on a 0.7 um pitch need 1.88 um."""
    CapArray(name="probe", w=1.88, rows=1, columns=1, groups={"a": 1}).build()
    assert "3 met4 tracks" in refusal("w", 1.875, rows=1, columns=1, groups={"a": 1})


@pytest.mark.parametrize("parameter, value, reason", [
    ("w", 0.995, "capm.1"),
    ("l", 0.995, "capm.1"),
    ("l", 5.0025, "grid"),
    ("rows", 0, "from 1"),
    ("columns", 41, "to 40"),
    ("groups", {}, "table"),
    ("groups", {"a": 0, "b": 4}, "at least 1"),
    ("groups", {"a": 2.0, "b": 2}, "whole number"),
    ("groups", {"A": 2, "b": 2}, "lower-case"),
    ("groups", {DUMMY: 2, "b": 2}, "lower-case"),
    ("groups", {"a": 3, "b": 2}, "more than the 4"),
    ("groups", {"a": 1, "b": 1}, "odd unit count"),
    ("split", ["c"], "must list groups"),
    ("split", ["a"], "cannot be split"),
    ("dummies", "yes", "true or false"),
    ("w", 1.0, "met4 tracks"),
])
def test_refuses_past_limit(parameter, value, reason):
    base = {"w": 5.0, "rows": 2, "columns": 2, "groups": {"a": 3, "b": 1} if parameter == "split" else {"a": 2,
                                                                                                     "b": 2}}
    message = refusal(parameter, value, **base)
    assert f"{parameter} = {value!r}" in message
    assert reason in message


def test_split_of_odd_group_refused():
    assert "cannot be split" in refusal("split", ["a"], w=5.0, rows=2, columns=3, groups={"a": 3, "b": 3})


def test_odd_group_takes_the_centre_of_an_odd_grid():
    array = CapArray(name="probe", w=5.0, rows=3, columns=3, groups={"a": 5, "b": 4}, dummies=False)
    assert array.grid[1][1] == "a"


def test_too_many_units_refused():
    assert "more than 400" in refusal("rows", 20, columns=19, groups={"a": 2})


# PLACEMENT

@pytest.mark.parametrize("params", [LOWPASS, {"rows": 3, "columns": 5, "groups": {"a": 7, "b": 6}},
                                    {"rows": 2, "columns": 2, "groups": {"a": 2, "b": 2}}])
def test_each_item_shares_the_centre(params):
    array = CapArray(name="probe", **{"w": 9.8, "l": 9.8, **params})
    grid = array.grid
    rows, columns = len(grid), len(grid[0])
    places = {}
    for r, row in enumerate(grid):
        for c, item in enumerate(row):
            places.setdefault(item, []).append((r, c))
    for item, cells in places.items():
        assert sum(r for r, _ in cells) / len(cells) == (rows - 1) / 2, item
        assert sum(c for _, c in cells) / len(cells) == (columns - 1) / 2, item
    counts = Counter(item.partition(".")[0] for row in grid for item in row)
    for group, units in params["groups"].items():
        assert counts[group] == units


def test_dummy_ring_surrounds_the_groups():
    grid = CapArray(name="probe", w=9.8, l=9.8, **{k: v for k, v in LOWPASS.items() if k not in "wl"}).grid
    assert len(grid) == 8 and len(grid[0]) == 10
    ring = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert set(ring) == {DUMMY}
    assert DUMMY not in {item for row in grid[1:-1] for item in row[1:-1]}


# NETLIST

def test_netlist_plates(tmp_path):
    cell = CapArray(name="array", **LOWPASS).build()
    views.write(cell, tmp_path, "test")
    lines = (tmp_path / "spice" / "array.spice").read_text().splitlines()
    assert lines[1] == ".subckt array c2_p c2_n c3_p c3_n dummy"
    plates = Counter()
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            top, bottom, w, l = match.groups()
            assert (float(w), float(l)) == (9.8, 9.8)
            plates[top, bottom] += 1
    assert plates == {("c2_p", "c2_n"): 8, ("c2_n", "c2_p"): 8, ("c3_p", "c3_n"): 16, ("c3_n", "c3_p"): 16,
                      (DUMMY, DUMMY): 32}
    assert sum(plates.values()) == len([line for line in lines if line.startswith("X")])


def test_unsplit_ports():
    array = CapArray(name="probe", w=5.0, rows=2, columns=2, groups={"a": 2, "b": 2})
    assert array.ports == ("a_top", "a_bot", "b_top", "b_bot", DUMMY)
    assert CapArray(name="probe", w=5.0, rows=2, columns=2, groups={"a": 2, "b": 2}, dummies=False).ports == (
        "a_top", "a_bot", "b_top", "b_bot")


# BENCH AGAINST THE HAND FIGURE

def hand_pf(case) -> dict[str, float]:
    """The kit's 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um), times the units of each group."""
    params = tomllib.loads(case.read_text())["params"]
    unit = 2e-3 * (params["w"] + 0.15) * (params["l"] + 0.15)
    return {group: units * unit for group, units in params["groups"].items()}


@pytest.fixture(scope="module")
def schematic_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("caparray")
    cases = [ROOT / "tests/cases/cap_small.toml", ROOT / "tests/cases/lp_c2.toml", ROOT / "tests/cases/lp_c3.toml"]
    spice = [path for path in build(cases, folder / "build") if path.suffix == ".spice"]
    bench = (ROOT / "benches/caparray.sp").read_text().splitlines()
    deck = [bench[0], f".lib {MODELS} tt", ".temp 27"] + [f".include {path}" for path in spice] + bench[1:]
    return ngspice(folder, "\n".join(deck) + "\n")


def test_schematic_matches_hand_figure(schematic_bench):
    """On the schematic views there is no wiring, so each group reads its hand figure; half or twice the
    units, or the two groups swapped, would read 50 % off or more."""
    small = hand_pf(ROOT / "tests/cases/cap_small.toml")
    lowpass = {**hand_pf(ROOT / "tests/cases/lp_c2.toml"), **hand_pf(ROOT / "tests/cases/lp_c3.toml")}
    expected = [small["a"], small["b"], lowpass["c2"], lowpass["c3"]]
    names = ["small_a_pf", "small_b_pf", "lowpass_c2_pf", "lowpass_c3_pf"]
    measured = [figures(schematic_bench, name)[0] for name in names]
    assert measured == pytest.approx(expected, rel=1e-3)
    assert figures(schematic_bench, "cap_err_pct") == pytest.approx([0, 0, 0, 0], abs=0.1)
    assert lowpass["c2"] == pytest.approx(2.8155, abs=0.001) and lowpass["c3"] == pytest.approx(5.631, abs=0.001)
