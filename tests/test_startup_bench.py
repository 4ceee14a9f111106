import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from simulate import FIGURE, ROOT, figures, ngspice, with_parameters
from test_ac_bench import bench_deck, run_bench

MODEL = ROOT / "tests/cases/lowpass_startup_ideal.spice"
RAMPS = {"10u": 10e-6, "1m": 1e-3}
HOLD = 20e-6
BAND = (20e-6, 50e-6)
QUANTITIES = ("idd", "cmin", "cmy", "settle")
UNITS = {"idd": "ua", "cmin": "v", "cmy": "v", "settle": "us"}
DEFAULTS = {"isupply": 37e-6, "istart": 0.0, "tau": 1e-6, "vin": 0.93, "vy": 0.93}



def row_limits() -> dict[str, tuple]:
    """(min, max) of each start-up row of signoff/lowpass_rows.toml, in the printed units, by figure."""
    config = tomllib.loads((ROOT / "signoff/lowpass_rows.toml").read_text())
    return {row["figure"]: (row.get("min"), row.get("max")) for row in config["spec"]
            if row["figure"].startswith("startup.")}


ROWS = row_limits()
LIMITS = {quantity: ROWS[f"startup.{quantity}10u_{UNITS[quantity]}"] for quantity in QUANTITIES}

# Absolute, in the printed units. The model is exact, so these leave room only for the time step and the echo's six
# digits.
TOLERANCE = {"idd": 1e-3, "cmin": 1e-5, "cmy": 1e-5, "settle": 0.005}


def name(quantity: str, ramp: str) -> str:
    return f"{quantity}{ramp}_{UNITS[quantity]}"


def model(**values) -> str:
    return with_parameters(MODEL, **values)


def run(folder: Path, cell_text: str) -> str:
    return run_bench("startup.sp", folder, cell_text)


def printed(text: str) -> dict[str, float]:
    """Each figure printed once, and a settling time never negative, not even -0."""
    found = {}
    for ramp in RAMPS:
        for quantity in QUANTITIES:
            values = figures(text, name(quantity, ramp))
            assert len(values) == 1, name(quantity, ramp)
            found[name(quantity, ramp)] = values[0]
        assert math.copysign(1, found[name("settle", ramp)]) > 0
    return found


# HAND FIGURES

def wake(t: float, ramp: float, tau: float) -> float:
    """v(vdd) / vnom through one pole of time constant tau, for a ramp from 0 to 1 in ramp seconds."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-(t - ramp) / tau)


def current(t: float, ramp: float, isupply: float, istart: float, tau: float, **_) -> float:
    return istart + (isupply - istart) * wake(t, ramp, tau)


def outside(value: float) -> bool:
    return not BAND[0] <= value <= BAND[1]


def settle(ramp: float, isupply: float, istart: float, tau: float, **_) -> float:
    """After the ramp the current closes its gap to isupply as exp(-t / tau), so it crosses a band edge at most once.
    A current outside the band at the end of the hold reads the whole hold."""
    at_ramp = current(ramp, ramp, isupply, istart, tau)
    if outside(current(ramp + HOLD, ramp, isupply, istart, tau)):
        return HOLD
    if not outside(at_ramp):
        return 0.0
    edge = BAND[0] if at_ramp < BAND[0] else BAND[1]
    return tau * math.log((at_ramp - isupply) / (edge - isupply))


def hand(**values) -> dict[str, float]:
    params = {**DEFAULTS, **values}
    found = {}
    for ramp, length in RAMPS.items():
        end = length + HOLD
        awake = wake(end, length, params["tau"])
        found[name("idd", ramp)] = 1e6 * current(end, length, **params)
        found[name("cmin", ramp)] = params["vin"] * awake
        found[name("cmy", ramp)] = params["vy"] * awake
        found[name("settle", ramp)] = 1e6 * settle(length, **params)
    return found


def quantity_of(key: str) -> str:
    return re.match(r"[a-z]+", key).group()


def assert_agree(measured: dict, expected: dict):
    for key, want in expected.items():
        assert measured[key] == pytest.approx(want, abs=TOLERANCE[quantity_of(key)]), f"{key}: hand {want}"


def passes(key: str, value: float) -> bool:
    low, high = LIMITS[quantity_of(key)]
    return (low is None or value >= low) and (high is None or value <= high)


def test_hand_figures():
    """A 3 us pole lags a 10 us ramp by (0.3)(1 - exp(-3.33)) = 0.2893, so a 25 uA block stands at 17.77 uA when the
    ramp ends and reaches 20 uA after 3 us ln(7.232 / 5) = 1.107 us. After a 1 ms ramp the lag is 0.003 and the
    current is in the band at once. The closed form agrees with the first sample inside the band on a 1 ns grid."""
    assert current(10e-6, 10e-6, 25e-6, 0, 3e-6) == pytest.approx(17.768e-6, rel=1e-4)
    assert settle(10e-6, 25e-6, 0, 3e-6) == pytest.approx(1.1074e-6, rel=1e-4)
    assert settle(1e-3, 25e-6, 0, 3e-6) == 0
    for params in ({"isupply": 25e-6, "istart": 0, "tau": 3e-6}, {"isupply": 40e-6, "istart": 100e-6, "tau": 2e-6}):
        first = next(k for k in range(20000) if not outside(current(10e-6 + k * 1e-9, 10e-6, **params)))
        assert settle(10e-6, **params) == pytest.approx(first * 1e-9, abs=1e-9)


def test_rows_hold_both_ramps_alike_and_match_the_band():
    for quantity in QUANTITIES:
        assert ROWS[f"startup.{quantity}1m_{UNITS[quantity]}"] == LIMITS[quantity]
    assert LIMITS["idd"] == tuple(round(1e6 * edge, 9) for edge in BAND)


# BENCH AGAINST HAND

def test_rise_into_the_band(tmp_path):
    """The current enters the band from below 1.107 us after the 10 us ramp. The two nodes of each pair stand
    0.2 V apart, so a bench that read one node would miss by 0.1 V."""
    values = {"isupply": 25e-6, "tau": 3e-6, "vin": 0.93, "vy": 0.92}
    text = run(tmp_path, model(**values))
    assert len(FIGURE.findall(text)) == len(RAMPS) * len(QUANTITIES)
    measured = printed(text)
    assert_agree(measured, hand(**values))
    assert measured["settle10u_us"] == pytest.approx(1.107, abs=0.005)
    assert measured["settle1m_us"] == 0


def test_fall_into_the_band(tmp_path):
    """A block that starts at 100 uA and falls to 40 uA with a 2 us pole stands at 51.92 uA when the 10 us ramp
    ends, and enters the band from above after 2 us ln(11.92 / 10) = 0.351 us."""
    values = {"isupply": 40e-6, "istart": 100e-6, "tau": 2e-6}
    measured = printed(run(tmp_path, model(**values)))
    assert_agree(measured, hand(**values))
    assert measured["settle10u_us"] == pytest.approx(0.351, abs=0.005)


def test_stuck_reference_fails_every_row(tmp_path):
    """A reference stuck at zero current leaves the block drawing 1 uA with both common modes near ground, as the
    block without its start-up device does. Each settling time reads the whole hold."""
    values = {"isupply": 1e-6, "vin": 0.05, "vy": 0.07}
    measured = printed(run(tmp_path, model(**values)))
    assert_agree(measured, hand(**values))
    assert measured["settle10u_us"] == measured["settle1m_us"] == 20
    assert not [key for key, value in measured.items() if passes(key, value)]


# Each case sits just past a limit or just inside it, with the figures that limit holds. For a 25 uA block a 5.85 us
# pole puts the entry 5.111 us after the 10 us ramp and 5.7 us puts it at 4.887 us. After the 1 ms ramp, 206.7 us
# and 206.4 us put it at 5.167 us and 4.871 us, and the 10 us run of such a slow block is still far from its band.
BOTH = tuple(RAMPS)
EDGES = {
    "idd_low": ({"isupply": 19.9e-6}, "idd", BOTH, False),
    "idd_low_inside": ({"isupply": 20.1e-6}, "idd", BOTH, True),
    "idd_high": ({"isupply": 50.1e-6}, "idd", BOTH, False),
    "idd_high_inside": ({"isupply": 49.9e-6}, "idd", BOTH, True),
    "cmin_low": ({"vin": LIMITS["cmin"][0] - 0.001}, "cmin", BOTH, False),
    "cmin_low_inside": ({"vin": LIMITS["cmin"][0] + 0.001}, "cmin", BOTH, True),
    "cmin_high": ({"vin": LIMITS["cmin"][1] + 0.001}, "cmin", BOTH, False),
    "cmin_high_inside": ({"vin": LIMITS["cmin"][1] - 0.001}, "cmin", BOTH, True),
    "cmy_low": ({"vy": LIMITS["cmy"][0] - 0.001}, "cmy", BOTH, False),
    "cmy_low_inside": ({"vy": LIMITS["cmy"][0] + 0.001}, "cmy", BOTH, True),
    "cmy_high": ({"vy": LIMITS["cmy"][1] + 0.001}, "cmy", BOTH, False),
    "cmy_high_inside": ({"vy": LIMITS["cmy"][1] - 0.001}, "cmy", BOTH, True),
    "settle10u": ({"isupply": 25e-6, "tau": 5.85e-6}, "settle", ("10u",), False),
    "settle10u_inside": ({"isupply": 25e-6, "tau": 5.7e-6}, "settle", ("10u",), True),
    "settle1m": ({"isupply": 25e-6, "tau": 206.7e-6}, "settle", ("1m",), False),
    "settle1m_inside": ({"isupply": 25e-6, "tau": 206.4e-6}, "settle", ("1m",), True),
}


@pytest.mark.parametrize("case", EDGES)
def test_edge_of_each_row(tmp_path, case):
    """Every figure also takes the same verdict as its hand value, so a slow block's other figures fail with it."""
    values, quantity, ramps, inside = EDGES[case]
    measured = printed(run(tmp_path, model(**values)))
    expected = hand(**values)
    assert_agree(measured, expected)
    for ramp in ramps:
        assert passes(name(quantity, ramp), measured[name(quantity, ramp)]) == inside
    assert {key for key in measured if passes(key, measured[key])} == {key for key in expected
                                                                       if passes(key, expected[key])}


# BROKEN INPUTS

def test_missing_y_nodes_print_no_y_figures(tmp_path):
    text = run(tmp_path, re.sub(r"\byp\b", "ya", model()))
    names = [key for key, _ in FIGURE.findall(text)]
    assert names and not [key for key in names if key.startswith("cmy")]
    assert len(re.findall(r"(?m)^cmy\w+ = *$", text)) == len(RAMPS)


def test_missing_cell_fails(tmp_path):
    renamed = model().replace(".subckt lowpass ", ".subckt lowpass_ideal ").replace(".ends lowpass",
                                                                                   ".ends lowpass_ideal")
    with pytest.raises(AssertionError, match="unknown subckt"):
        run(tmp_path, renamed)


def test_transient_that_stops_short_prints_no_figures(tmp_path):
    """A node whose value has no logarithm after 100 us stops the 1 ms run there. Its four figures are printed
    empty, not read from the 10 us run that is still in memory, and ngspice fails."""
    broken = model().replace(".ends lowpass", "bbroken broken vss v = ln(100u - time)\nrbroken broken vss 1k\n"
                                              ".ends lowpass")
    (tmp_path / "lowpass.spice").write_text(broken)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "deck.sp").write_text(bench_deck("startup.sp", tmp_path / "lowpass.spice"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert {key for key, _ in FIGURE.findall(result.stdout)} == {name(quantity, "10u") for quantity in QUANTITIES}
    assert len(re.findall(r"(?m)^\w+1m_\w+ = *$", result.stdout)) == len(QUANTITIES)
