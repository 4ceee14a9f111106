import importlib.util
import math
import re
from pathlib import Path

import pytest

from simulate import MODELS, ROOT, each_once, figures, ngspice, with_parameters

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "designs/lowpass/sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

BENCH = ROOT / "benches/im3.sp"
MODEL = ROOT / "tests/cases/lowpass_im3_ideal.spice"
TONE_LINE = re.compile(r"(?m)^\.param tone = (\S+)$")
NAMES = ("iip3_ua", "fund_ua", "im3_ua")
K3 = float(re.search(r"(?m)^\+.*\bk3=(\S+)", MODEL.read_text()).group(1))  # the ideal model's own, 1/A^2

# Agreement with the closed form and the second simulation's limits, all in dB
CLOSED_FORM_DB = 0.5
SLOPE_DB = 18.0
SLOPE_TOLERANCE_DB = 1.5
INTERCEPT_DB = 1.0


def db(ratio: float) -> float:
    return 20 * math.log10(ratio)


def bench_tone() -> float:
    found = TONE_LINE.findall(BENCH.read_text())
    assert len(found) == 1, "no single .param tone line in the bench"
    return float(found[0].replace("u", "e-6"))


def bench_deck(cell: Path, tone: float | None = None, kit: bool = False) -> str:
    lines = BENCH.read_text().splitlines()
    header = [lines[0]] + ([f".lib {MODELS} tt"] if kit else []) + [".temp 27", ".param vdd=1.8",
                                                                      f".include {cell}"]
    text = "\n".join(header + lines[1:]) + "\n"
    if tone is not None:
        text, count = TONE_LINE.subn(f".param tone = {tone:.6g}", text)
        assert count == 1
    return text


def run(folder: Path, cell_text: str) -> str:
    folder.mkdir(exist_ok=True)
    (folder / "lowpass.spice").write_text(cell_text)
    return ngspice(folder, bench_deck(folder / "lowpass.spice"))


def printed(text: str) -> dict[str, float]:
    return each_once(text, NAMES)


def closed_form_ua(k1: float = 1.0, k3: float = K3) -> float:
    return 1e6 * math.sqrt(4 / 3 * k1 / abs(k3))


def faults(low: dict[str, float], high: dict[str, float]) -> list[str]:
    """What keeps two tone levels 6 dB apart from reading as one third-order intercept."""
    found = []
    slope = db(high["im3_ua"] / low["im3_ua"])
    if abs(slope - SLOPE_DB) > SLOPE_TOLERANCE_DB:
        found.append(f"the products moved by {slope:.2f} dB")
    spread = db(high["iip3_ua"] / low["iip3_ua"])
    if abs(spread) > INTERCEPT_DB:
        found.append(f"the intercepts differ by {spread:.2f} dB")
    return found


def test_bench_tone_is_a_twentieth_of_the_ideal_intercept():
    """The closed form leaves out the compression of the fundamental, 3 (A / IIP3)^2 = 0.75 % at a twentieth of
    the intercept."""
    assert bench_tone() == pytest.approx(closed_form_ua() * 1e-6 / 20, rel=0.01)


# IDEAL MODEL

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return printed(run(tmp_path_factory.mktemp("ideal"), MODEL.read_text()))


def test_ideal_matches_closed_form(ideal):
    """sqrt(4/3 k1 / |k3|) = 10 uA. The fundamental is the tone less the filter's 0.11 dB at 400 kHz and 0.06 dB of
    compression, and the larger product is 3/4 |k3| A^3 = 1.25 nA less 0.1 dB of the filter."""
    tone = bench_tone()
    assert abs(db(ideal["iip3_ua"] / closed_form_ua())) <= CLOSED_FORM_DB
    assert abs(db(ideal["fund_ua"] / (1e6 * tone))) <= CLOSED_FORM_DB
    assert abs(db(ideal["im3_ua"] / (1e6 * 0.75 * abs(K3) * tone**3))) <= CLOSED_FORM_DB


def test_doubled_cubic_term_lowers_the_intercept_by_3_db(tmp_path, ideal):
    doubled = printed(run(tmp_path, with_parameters(MODEL, k3=2 * K3)))
    assert db(doubled["iip3_ua"] / ideal["iip3_ua"]) == pytest.approx(-3.01, abs=0.1)
    assert abs(db(doubled["iip3_ua"] / closed_form_ua(k3=2 * K3))) <= CLOSED_FORM_DB


@pytest.mark.parametrize("shift_db, inside", [(0.4, True), (0.6, False)])
def test_closed_form_tolerance(tmp_path, shift_db, inside):
    """A cubic term that moves the intercept by 0.4 dB still agrees with the nominal closed form, and one that moves
    it by 0.6 dB does not."""
    measured = printed(run(tmp_path, with_parameters(MODEL, k3=K3 * 10 ** (shift_db / 10))))["iip3_ua"]
    assert (abs(db(measured / closed_form_ua())) <= CLOSED_FORM_DB) == inside


def test_missing_output_prints_no_figure(tmp_path):
    """Without GO the outputs carry no current, and the bench leaves every name without a number."""
    text = MODEL.read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("bop ", "bon "))) + "\n"
    assert cut != text
    output = run(tmp_path, cut)
    for name in NAMES:
        assert re.search(rf"(?m)^{name} = *$", output), name
        with pytest.raises(AssertionError, match=f"no {name} printed"):
            figures(output, name)


def test_garbled_figure_is_refused():
    text = "iip3_ua = 1.0O4e+01\nfund_ua = 0.490077\nim3_ua = 0.0012242\n"
    with pytest.raises(ValueError):
        printed(text)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="unknown subckt"):
        run(tmp_path, MODEL.read_text().replace(".subckt lowpass ", ".subckt lowpass_ideal ")
            .replace(".ends lowpass", ".ends lowpass_ideal"))


# SECOND SIMULATION

@pytest.mark.parametrize("slope_db, spread_db, caught", [
    (18.0, 0.0, []),
    (16.6, 0.9, []),
    (19.4, -0.9, []),
    (16.4, 0.0, ["products"]),
    (19.6, 0.0, ["products"]),
    (18.0, 1.1, ["intercepts"]),
    (18.0, -1.1, ["intercepts"]),
])
def test_limits_of_the_second_simulation(slope_db, spread_db, caught):
    low = {"im3_ua": 1e-4, "iip3_ua": 12.0}
    high = {"im3_ua": 1e-4 * 10 ** (slope_db / 20), "iip3_ua": 12.0 * 10 ** (spread_db / 20)}
    assert [fault.split()[1] for fault in faults(low, high)] == caught


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    """The schematic at tt and 27 C, at the bench's own tone and 6 dB below it, one run each."""
    folder = tmp_path_factory.mktemp("im3")
    netlist = sizing.write_netlist(folder / "spice" / "lowpass.spice")
    found = {}
    for tone in (bench_tone(), bench_tone() / 2):
        found[tone] = printed(ngspice(folder, bench_deck(netlist, tone, kit=True)))
    return found


def test_schematic_products_are_third_order(levels):
    """Between 0.5 uA and 0.25 uA a tone the products move by 18.2 dB and the intercepts by 0.05 dB."""
    high, low = (levels[tone] for tone in sorted(levels, reverse=True))
    assert faults(low, high) == []
    assert db(high["fund_ua"] / low["fund_ua"]) == pytest.approx(db(2), abs=0.1)
