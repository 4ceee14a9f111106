import math
import re
from pathlib import Path

import pytest

from simulate import FIGURE, figures, ngspice
from test_ac_bench import bench_deck, model, run_bench

CURRENT = 0.5e-6
SUPPLY_STEP = 0.05
STARTS = {"cmstep": 5e-6, "vddstep": 25e-6}
SPAN = 19.9e-6
RAMP = 10e-9
LOOPS = {
    "input": {"gm": 40e-6, "c": 10e-12, "pole": 0.0, "supply": 0.1},
    "y": {"gm": 20e-6, "c": 10e-12, "pole": 0.0, "supply": 0.3},
}
QUANTITIES = ("overshoot_mv", "settle_us", "shift_mv")
TOLERANCE = {"overshoot_mv": 0.02, "settle_us": 0.01, "shift_mv": 0.01}


def run(folder: Path, **values) -> str:
    return run_bench("cm.sp", folder, model(**values))


def printed(text: str) -> dict[str, float]:
    """The figures by name. An overshoot or a settling time is never negative, not even -0."""
    found = {f"{step}_{loop}_{quantity}": figures(text, f"{step}_{loop}_{quantity}")[0]
             for step in STARTS for loop in LOOPS for quantity in QUANTITIES}
    for name, value in found.items():
        assert name.endswith("shift_mv") or math.copysign(1, value) > 0, f"{name} = {value}"
    return found


def loops(**values) -> dict[str, dict]:
    """The loops of the model with the same changes as model(**values)."""
    changed = {loop: dict(params) for loop, params in LOOPS.items()}
    for name, value in values.items():
        loop, key = name.split("_")
        changed[loop][key] = value
    return changed


# HAND FIGURES

def unit(t: float, tau: float, pole: float, zero: float) -> float:
    """Unit-step response of (1 + s zero) / (s^2 tau pole + s tau + 1), tau = c / gm. A 10 ns ramp acts as a step
    at its middle, to within 0.1 % of the move for these loops."""
    t -= RAMP / 2
    if t <= 0:
        return 0.0
    if pole == 0:
        return 1 - math.exp(-t / tau)
    natural, damping = 1 / math.sqrt(tau * pole), 0.5 * math.sqrt(tau / pole)
    assert damping < 1
    ringing = natural * math.sqrt(1 - damping**2)
    decay = math.exp(-damping * natural * t)
    step = 1 - decay * (math.cos(ringing * t) + damping / math.sqrt(1 - damping**2) * math.sin(ringing * t))
    impulse = natural / math.sqrt(1 - damping**2) * decay * math.sin(ringing * t)
    return step + zero * impulse


def common_mode(t: float, loop: str, params: dict) -> float:
    """The loop's common mode less its reference. The current step reaches only the input nodes, and sees the
    loop's pole as a zero."""
    tau = params["c"] / params["gm"]
    move = SUPPLY_STEP * params["supply"] * unit(t - STARTS["vddstep"], tau, params["pole"], 0)
    if loop == "input":
        move += CURRENT / params["gm"] * unit(t - STARTS["cmstep"], tau, params["pole"], params["pole"])
    return move


def hand(params: dict, step: str, loop: str) -> dict[str, float]:
    """The bench's three figures, worked out on a 1 ns grid of the closed-form response."""
    start = STARTS[step]
    times = [start + k * 1e-9 for k in range(round(SPAN / 1e-9) + 1)]
    values = [common_mode(t, loop, params[loop]) for t in times]
    before, final = values[0], values[-1]
    shift = final - before
    overshoot = max(max(values) - max(before, final), min(before, final) - min(values))
    band = max(1e-3, 0.1 * abs(shift))
    outside = [k for k, value in enumerate(values) if abs(value - final) > band]
    settle = 0.0
    if outside:
        low, high = times[outside[-1]], times[outside[-1] + 1]
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if abs(common_mode(middle, loop, params[loop]) - final) > band else (low, middle)
        settle = low - start
    return {"overshoot_mv": 1e3 * overshoot, "settle_us": 1e6 * settle, "shift_mv": 1e3 * shift}


def assert_agree(measured: dict, params: dict, loose: tuple = ()):
    """loose names the loops that are compared ten times less tightly."""
    for step in STARTS:
        for loop in LOOPS:
            for quantity, want in hand(params, step, loop).items():
                got = measured[f"{step}_{loop}_{quantity}"]
                tolerance = TOLERANCE[quantity] * (10 if loop in loose else 1)
                assert got == pytest.approx(want, abs=tolerance), f"{step}_{loop}_{quantity}: hand {want}"


def test_hand_first_order():
    """A first-order loop settles into its band after tau ln(shift / band), plus half the ramp, and never overshoots.
    The input loop moves 0.5 uA / 40 uS = 12.5 mV at the current step (band 1.25 mV) and 5 mV at the supply step
    (band 1 mV). The y loop moves 15 mV at the supply step (band 1.5 mV)."""
    params = loops()
    assert hand(params, "cmstep", "input") == pytest.approx(
        {"overshoot_mv": 0, "settle_us": 0.25 * math.log(10) + 0.005, "shift_mv": 12.5}, abs=1e-4)
    assert hand(params, "vddstep", "input") == pytest.approx(
        {"overshoot_mv": 0, "settle_us": 0.25 * math.log(5) + 0.005, "shift_mv": 5}, abs=1e-4)
    assert hand(params, "vddstep", "y") == pytest.approx(
        {"overshoot_mv": 0, "settle_us": 0.5 * math.log(10) + 0.005, "shift_mv": 15}, abs=1e-4)
    assert hand(params, "cmstep", "y") == {"overshoot_mv": 0, "settle_us": 0, "shift_mv": 0}


def test_hand_second_order():
    """At the supply step a second-order loop overshoots by exp(-pi d / sqrt(1 - d^2)) of its move: 16.3 % at
    damping 0.5, 37.2 % at 0.3."""
    for damping, tau in ((0.5, 0.25e-6), (0.3, 0.5e-6)):
        pole = tau / (4 * damping**2)
        peak = max(unit(k * 1e-9, tau, pole, 0) for k in range(20000))
        assert peak - 1 == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping**2)), abs=1e-4)


# BENCH AGAINST HAND

def test_first_order(tmp_path):
    text = run(tmp_path)
    assert len(FIGURE.findall(text)) == len(STARTS) * len(LOOPS) * len(QUANTITIES)
    assert_agree(printed(text), loops())


SECOND_ORDER = {"input_pole": 0.25e-6, "y_pole": 0.5e-6 / 0.36, "y_supply": -0.3}


def test_second_order(tmp_path):
    """Damping 0.5 on the input loop, rising at both steps, so it overshoots above its final value. Damping 0.3 on
    the y loop, whose reference falls with vdd, so it overshoots below."""
    measured = printed(run(tmp_path, **SECOND_ORDER))
    assert_agree(measured, loops(**SECOND_ORDER))
    assert measured["vddstep_input_overshoot_mv"] == pytest.approx(0.163 * 5, abs=0.02)
    assert measured["vddstep_y_overshoot_mv"] == pytest.approx(0.372 * 15, abs=0.02)
    assert measured["vddstep_y_shift_mv"] < 0 < measured["cmstep_input_shift_mv"]


def test_edge_of_the_band(tmp_path):
    """A move of 0.9 mV stays inside the 1 mV band and settles at once; 1.1 mV leaves it for 0.5 us ln(1.1)."""
    values = {"input_supply": 0.018, "y_supply": 0.022}
    measured = printed(run(tmp_path, **values))
    assert_agree(measured, loops(**values))
    assert measured["vddstep_input_settle_us"] == 0
    assert measured["vddstep_y_settle_us"] == pytest.approx(0.5 * math.log(1.1) + 0.005, abs=0.005)


def test_loops_that_never_settle(tmp_path):
    """An input loop with a 40 us time constant still creeps at the end of each span, and a y loop with damping 0.01
    still rings there. Each reads a settling time over half the span, never a small number. The y loop rings for 32
    cycles, and the simulator's phase error of about 0.04 rad by the end moves its final value by 0.1 mV, so it is
    compared more loosely."""
    values = {"input_c": 1.6e-9, "y_c": 40e-15, "y_pole": 5e-6}
    measured = printed(run(tmp_path, **values))
    assert_agree(measured, loops(**values), loose=("y",))
    for name in ("cmstep_input_settle_us", "vddstep_input_settle_us", "vddstep_y_settle_us"):
        assert measured[name] > 10
    assert measured["vddstep_y_overshoot_mv"] > 10


# BROKEN INPUTS

def test_missing_y_nodes_print_no_y_figures(tmp_path):
    folder = tmp_path / "cell"
    folder.mkdir()
    (folder / "lowpass.spice").write_text(re.sub(r"\byp\b", "ya", model()))
    text = ngspice(folder, bench_deck("cm.sp", folder / "lowpass.spice"))
    names = [name for name, _ in FIGURE.findall(text)]
    assert names and not [name for name in names if "_y_" in name]
    assert len(re.findall(r"(?m)^\w+_y_\w+ = *$", text)) == len(STARTS) * len(QUANTITIES)


def test_missing_cell_fails(tmp_path):
    folder = tmp_path / "cell"
    folder.mkdir()
    renamed = model().replace(".subckt lowpass ", ".subckt lowpass_ideal ").replace(".ends lowpass", ".ends lowpass_ideal")
    (folder / "lowpass.spice").write_text(renamed)
    with pytest.raises(AssertionError, match="unknown subckt"):
        ngspice(folder, bench_deck("cm.sp", folder / "lowpass.spice"))
