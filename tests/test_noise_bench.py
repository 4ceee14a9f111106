import math
import re
from pathlib import Path

import pytest

from simulate import ROOT, figures, with_parameters
from test_ac_bench import gain, run_bench

MODEL = ROOT / "tests/cases/lowpass_noise_ideal.spice"
FILTER = {"gm": 56e-6, "c2": 3.15e-12, "c3": 6.3e-12}
BAND = (10e3, 1e6)
SPOT = 100e3
FOUR_KT = 4 * 1.380649e-23 * (27 + 273.15)
RESISTANCE = 100e3           # ohm, the noise source of each case

# Relative. The model is exact, so this leaves room only for the trapezoid rule and the echo's six digits.
TOLERANCE = 1e-3

CASES = {
    "input": {"rin": RESISTANCE},
    "input_doubled": {"rin": RESISTANCE / 2},
    "output": {"rout": RESISTANCE},
    "both": {"rin": RESISTANCE, "rout": RESISTANCE},
}


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def run(folder: Path, cell_text: str) -> str:
    return run_bench("noise.sp", folder, cell_text)


def printed(text: str) -> dict[str, list[float]]:
    return {name: figures(text, name) for name in ("in_noise_na", "in_density_pa")}


# HAND FIGURES

def inverse_gain(f: float, rin: float = math.inf) -> float:
    """1 / |H|^2 = (1 - w^2 L C)^2 + (w L G)^2 of the half circuit, where rin across the inputs adds 2 / rin to G."""
    c, inductance = 2 * FILTER["c2"], 2 * FILTER["c3"] / FILTER["gm"] ** 2
    conductance = FILTER["gm"] + 2 / rin
    w = 2 * math.pi * f
    return (1 - w * w * inductance * c) ** 2 + (w * inductance * conductance) ** 2


def inverse_gain_integral(rin: float = math.inf) -> float:
    """The integral of 1 / |H|^2 over the band, 1 / |H|^2 being 1 + w^2 (L^2 G^2 - 2 L C) + w^4 L^2 C^2."""
    c, inductance = 2 * FILTER["c2"], 2 * FILTER["c3"] / FILTER["gm"] ** 2
    conductance = FILTER["gm"] + 2 / rin
    a = (2 * math.pi) ** 2 * (inductance**2 * conductance**2 - 2 * inductance * c)
    b = (2 * math.pi) ** 4 * (inductance * c) ** 2
    low, high = BAND
    return (high - low) + a * (high**3 - low**3) / 3 + b * (high**5 - low**5) / 5


def hand(rin: float = math.inf, rout: float = math.inf) -> dict[str, list[float]]:
    """rin across the inputs is a noise current i into inp and out of inn, which is 2 i of differential input
    current as the ac bench counts it, so its power density is 4 (4kT / rin) at every frequency. Its load on the
    inputs moves the gain but not its own input-referred figure. rout's current reaches the differential output
    directly and is referred through the gain, rin's load included."""
    white = 4 * FOUR_KT / rin
    output = FOUR_KT / rout
    integral = white * (BAND[1] - BAND[0]) + output * inverse_gain_integral(rin)
    density = white + output * inverse_gain(SPOT, rin)
    return {"in_noise_na": [1e9 * math.sqrt(integral)], "in_density_pa": [1e12 * math.sqrt(density)]}


def agree(measured: float, expected: float) -> bool:
    return abs(measured - expected) <= TOLERANCE * expected


def assert_agree(measured: dict, expected: dict):
    for name, values in expected.items():
        assert len(measured[name]) == len(values), name
        for got, want in zip(measured[name], values):
            assert agree(got, want), f"{name}: measured {got}, hand {want}"


def test_hand_figures():
    """100 kOhm across the inputs gives 0.8143 pA/sqrt(Hz) and 0.8101 nA. The half circuit's 1 / |H|^2 is the ac
    bench's own gain, and its closed-form integral equals a numerical one with and without rin's load. The shape
    lifts the output case by 9.6 % over a white density of its low-frequency value."""
    figures_in = hand(rin=RESISTANCE)
    assert figures_in["in_density_pa"][0] == pytest.approx(0.81427, rel=1e-4)
    assert figures_in["in_noise_na"][0] == pytest.approx(0.81427 * math.sqrt(0.99), rel=1e-4)

    assert inverse_gain(SPOT) == pytest.approx(1 / abs(gain(SPOT, **FILTER)) ** 2, rel=1e-12)
    steps = 200000
    width = (BAND[1] - BAND[0]) / steps
    for rin in (math.inf, RESISTANCE):
        numeric = sum(width * inverse_gain(BAND[0] + (k + 0.5) * width, rin) for k in range(steps))
        assert inverse_gain_integral(rin) == pytest.approx(numeric, rel=1e-8)
    assert math.sqrt(inverse_gain_integral() / (BAND[1] - BAND[0])) == pytest.approx(1.0962, rel=1e-4)


def test_tolerance_catches_the_faults():
    """Twice the power is sqrt 2 in the figures. A bench referred to the current of one floating source between
    the inputs would read half of each input figure, and one that sensed outp alone twice each output figure."""
    for value in hand(rin=RESISTANCE).values():
        assert not agree(value[0] * math.sqrt(2), value[0])
        assert not agree(value[0] / 2, value[0])
    for value in hand(rout=RESISTANCE).values():
        assert not agree(value[0] * 2, value[0])
    assert not agree(hand(rin=RESISTANCE / 2)["in_noise_na"][0], hand(rin=RESISTANCE)["in_noise_na"][0])


# BENCH ON THE MODEL

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("noise"), model(rin=RESISTANCE))


def test_prints_each_figure_once(nominal):
    assert {name: len(values) for name, values in printed(nominal).items()} == {"in_noise_na": 1, "in_density_pa": 1}


@pytest.mark.parametrize("case", CASES)
def test_case_matches_hand(tmp_path, case):
    """The input cases check the reference to the differential input current, and the output case the difference
    of the output currents and the gain through which the bench refers them. Both sources together add in power."""
    assert_agree(printed(run(tmp_path, model(**CASES[case]))), hand(**CASES[case]))


def test_doubled_source_moves_by_root_two(tmp_path, nominal):
    doubled = printed(run(tmp_path, model(rin=RESISTANCE / 2)))
    for name, values in printed(nominal).items():
        assert agree(doubled[name][0] / values[0], math.sqrt(2)), name


# FAILURES

def test_dead_output_prints_no_figure(tmp_path):
    """With no output current ngspice refers the output noise through its floor gain of 1e-10, which read 40.5 uA
    on this model without the bench's floor check. The bench prints each name with no number."""
    dead = model(rin=RESISTANCE).replace("gop vss outp yp yn {gm/2}", "gop vss outp yp yn 0")
    dead = dead.replace("gon vss outn yn yp {gm/2}", "gon vss outn yn yp 0")
    text = run(tmp_path, dead)
    for name in ("in_noise_na", "in_density_pa"):
        assert re.search(rf"(?m)^{name} = *$", text)
        with pytest.raises(AssertionError, match=f"no {name} printed"):
            figures(text, name)


def test_garbled_or_missing_figure_fails(nominal):
    garbled = re.sub(r"(?m)^in_noise_na = (\S+)$", r"in_noise_na = \1x", nominal)
    with pytest.raises(ValueError):
        printed(garbled)
    missing = re.sub(r"(?m)^in_density_pa = .*$", "", nominal)
    with pytest.raises(AssertionError, match="no in_density_pa printed"):
        printed(missing)


def test_missing_cell_fails(tmp_path):
    renamed = model().replace(".subckt lowpass ", ".subckt lowpass_ideal ")
    renamed = renamed.replace(".ends lowpass", ".ends lowpass_ideal")
    with pytest.raises(AssertionError, match="unknown subckt"):
        run(tmp_path, renamed)


def test_swapped_ports_fail(tmp_path):
    """The model's outputs are ideal current sources, and the bench drives the inputs with current alone, so the
    swapped block has no operating point."""
    swapped = model().replace("lowpass inp inn outp outn vdd vss", "lowpass outp outn inp inn vdd vss")
    with pytest.raises(AssertionError, match="singular matrix"):
        run(tmp_path, swapped)
