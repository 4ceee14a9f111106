import math
import re
from pathlib import Path

import pytest

from simulate import FIGURE, ROOT, figures, ngspice, with_parameters

MODEL = ROOT / "tests/cases/lowpass_ideal.spice"
NOMINAL = {"gm": 56e-6, "c2": 3.15e-12, "c3": 6.3e-12, "isupply": 29e-6}
POINTS = (10e3, 100e3, 300e3)

# Absolute in dB for the gains and the attenuation, relative for the rest. The ideal model is exact, so these leave
# room only for the bench's interpolation.
TOLERANCE = {"gain_db": 0.002, "atten10m_db": 0.01, "f3db_mhz": 0.002, "zin100k_kohm": 0.001, "idd_ua": 1e-4}


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def bench_deck(bench: str, cell: Path) -> str:
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    header = [lines[0], ".temp 27", ".param vdd=1.8", f".include {cell}"]
    return "\n".join(header + lines[1:]) + "\n"


def run_bench(bench: str, folder: Path, cell_text: str) -> str:
    """What benches/<bench> prints on a cell netlist written into folder as lowpass.spice."""
    folder.mkdir(exist_ok=True)
    (folder / "lowpass.spice").write_text(cell_text)
    return ngspice(folder, bench_deck(bench, folder / "lowpass.spice"))


def run(folder: Path, cell_text: str) -> str:
    return run_bench("ac.sp", folder, cell_text)


def printed(text: str) -> dict[str, list[float]]:
    names = ("idd_ua", "gain_db", "f3db_mhz", "atten10m_db", "zin100k_kohm")
    return {name: figures(text, name) for name in names}


# HAND FIGURES

def gain(f: float, gm: float, c2: float, c3: float, **_) -> complex:
    s = 2j * math.pi * f
    c, inductance = 2 * c2, 2 * c3 / gm**2
    return 1 / (s * s * inductance * c + s * inductance * gm + 1)


def zin(f: float, gm: float, c2: float, c3: float, **_) -> complex:
    s = 2j * math.pi * f
    c, inductance = 2 * c2, 2 * c3 / gm**2
    return (s / c) / (s * s + s * gm / c + 1 / (inductance * c))


def db(value: complex) -> float:
    return 20 * math.log10(abs(value))


def f3db(response=gain, **params) -> float | None:
    """The first frequency above 100 kHz where the gain falls 3 dB below the gain at 100 kHz, within the sweep."""
    target = db(response(100e3, **params)) - 3
    grid = [100e3 * 10 ** (k / 1000) for k in range(3001)]
    for low, high in zip(grid, grid[1:]):
        if db(response(high, **params)) < target <= db(response(low, **params)):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if db(response(middle, **params)) >= target else (low, middle)
            return low
    return None


def hand(response=gain, **params) -> dict[str, list[float]]:
    found = f3db(response, **params)
    return {
        "idd_ua": [1e6 * params["isupply"]],
        "gain_db": [db(response(f, **params)) for f in POINTS],
        "f3db_mhz": [found / 1e6] if found else [],
        "atten10m_db": [db(response(100e3, **params)) - db(response(10e6, **params))],
        "zin100k_kohm": [abs(zin(100e3, **params)) / 1e3],
    }


def agree(name: str, measured: float, expected: float) -> bool:
    if name in ("gain_db", "atten10m_db"):
        return abs(measured - expected) <= TOLERANCE[name]
    return abs(measured - expected) <= TOLERANCE[name] * abs(expected)


def assert_agree(measured: dict, expected: dict):
    for name, values in expected.items():
        assert len(measured[name]) == len(values), name
        for got, want in zip(measured[name], values):
            assert agree(name, got, want), f"{name}: measured {got}, hand {want}"


def test_hand_figures():
    """f0 = gm / (2 pi 2 sqrt(C2 C3)) = 1.0003 MHz and Q = sqrt(C2 / C3) = 0.7071, where the -3 dB frequency equals
    f0 within 0.15 %. Zin(100 kHz) is close to w 2 C3 / gm^2 = 2.52 kOhm."""
    f0 = NOMINAL["gm"] / (4 * math.pi * math.sqrt(NOMINAL["c2"] * NOMINAL["c3"]))
    assert f0 == pytest.approx(1.0003e6, rel=1e-4)
    assert math.sqrt(NOMINAL["c2"] / NOMINAL["c3"]) == pytest.approx(1 / math.sqrt(2))
    assert f3db(**NOMINAL) == pytest.approx(f0, rel=1.5e-3)
    assert abs(zin(100e3, **NOMINAL)) == pytest.approx(2 * math.pi * 100e3 * 2 * NOMINAL["c3"] / NOMINAL["gm"]**2,
                                                       rel=0.01)
    assert abs(zin(100e3, **NOMINAL)) == pytest.approx(2524, rel=1e-3)


def test_tolerances_catch_the_faults():
    """A factor of two in gm or in both capacitors moves f3db by two, C2 and C3 swapped give Q = 1.41 and f3db =
    1.41 MHz, and a bench that took in over out would read the gain at 300 kHz as +0.035 dB instead of -0.035 dB."""
    nominal = hand(**NOMINAL)
    faults = [
        hand(**{**NOMINAL, "gm": NOMINAL["gm"] / 2}),
        hand(**{**NOMINAL, "c2": 2 * NOMINAL["c2"], "c3": 2 * NOMINAL["c3"]}),
        hand(**{**NOMINAL, "c2": NOMINAL["c3"], "c3": NOMINAL["c2"]}),
        hand(lambda f, **params: 1 / gain(f, **params), **NOMINAL),
    ]
    for fault in faults:
        caught = [name for name, values in nominal.items() for want, got in zip(values, fault[name])
                  if not agree(name, got, want)]
        caught += [name for name in nominal if len(fault[name]) != len(nominal[name])]
        assert caught
    assert f3db(**{**NOMINAL, "c2": NOMINAL["c3"], "c3": NOMINAL["c2"]}) == pytest.approx(1.4098e6, rel=1e-4)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("ac"), model())


def test_prints_each_figure(nominal):
    counts = {name: len(values) for name, values in printed(nominal).items()}
    assert counts == {"idd_ua": 1, "gain_db": 3, "f3db_mhz": 1, "atten10m_db": 1, "zin100k_kohm": 1}


def test_nominal_matches_hand(nominal):
    assert_agree(printed(nominal), hand(**NOMINAL))


# Each variant moves f0 or Q one way from the nominal, with the sign of the move of f3db.
VARIANTS = {
    "f0_up": ({"c2": NOMINAL["c2"] / 2, "c3": NOMINAL["c3"] / 2}, 1),
    "f0_down": ({"c2": 2 * NOMINAL["c2"], "c3": 2 * NOMINAL["c3"]}, -1),
    "q_up": ({"c2": NOMINAL["c3"], "c3": NOMINAL["c2"]}, 1),
    "q_down": ({"c2": NOMINAL["c2"] / math.sqrt(2), "c3": NOMINAL["c3"] * math.sqrt(2)}, -1),
    "gm_up": ({"gm": 1.25 * NOMINAL["gm"], "isupply": 45e-6}, 1),
}


@pytest.mark.parametrize("name", VARIANTS)
def test_variant_follows_hand(tmp_path, nominal, name):
    """Halving both capacitors doubles f3db and halves Zin(100 kHz), and doubling them does the opposite. Q = 1.41
    (C2 and C3 swapped) puts f3db at 1.41 MHz and lifts the gain at 300 kHz to +0.59 dB. Q = 0.5 at the same f0 puts
    f3db at 0.65 MHz and the gain at 300 kHz at -0.75 dB. gm 25 % up moves f3db up by 25 %, and the supply current
    follows the model's own."""
    change, sign = VARIANTS[name]
    measured = printed(run(tmp_path / name, model(**change)))
    assert_agree(measured, hand(**{**NOMINAL, **change}))
    before = printed(nominal)
    assert sign * (measured["f3db_mhz"][0] / before["f3db_mhz"][0] - 1) > 0.2
    if name.startswith("q_"):
        assert sign * (measured["gain_db"][2] - before["gain_db"][2]) > 0.3


@pytest.mark.parametrize("f3db_mhz", [95, 105])
def test_edge_of_the_sweep(tmp_path, f3db_mhz):
    """f3db just inside 100 MHz is measured. Just past it no f3db is printed, and every other figure still is."""
    scale = f3db(**NOMINAL) / (f3db_mhz * 1e6)
    params = {**NOMINAL, "c2": NOMINAL["c2"] * scale, "c3": NOMINAL["c3"] * scale}
    text = run(tmp_path, model(c2=params["c2"], c3=params["c3"]))
    expected = hand(**params)
    if f3db_mhz < 100:
        assert_agree(printed(text), expected)
    else:
        assert expected["f3db_mhz"] == []
        assert not [value for name, value in FIGURE.findall(text) if name == "f3db_mhz"]
        assert re.search(r"(?m)^f3db_mhz = *$", text)
        assert_agree({name: figures(text, name) for name in expected if name != "f3db_mhz"},
                     {name: values for name, values in expected.items() if name != "f3db_mhz"})


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run(tmp_path, model().replace(".subckt lowpass ", ".subckt lowpass_ideal ").replace(".ends lowpass",
                                                                                            ".ends lowpass_ideal"))


def test_swapped_ports_fail(tmp_path):
    """The model's outputs are ideal current sources, so a bench that drives them finds no operating point."""
    swapped = model().replace("lowpass inp inn outp outn vdd vss", "lowpass outp outn inp inn vdd vss")
    with pytest.raises(AssertionError, match="operating point could not be simulated"):
        run(tmp_path, swapped)
