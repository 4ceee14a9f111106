import importlib.util
import math

import pytest

from simulate import ROOT, figures, ngspice


def load(name: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"designs/lowpass/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load("sizing")

CONSTANTS = {
    "sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-03,
    "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-03,
    "sw_mm_cmim": 4.700e-03,
    "sw_mm_sky130_fd_pr__res_high_po": 2.060e-02,
    "sw_mm_sky130_fd_pr__res_xhigh_po": 4.640e-02,
    "sw_mm_sky130_fd_pr__res_generic_po_head": 6.300e-02,
}
# The budget of the weights that sizing.py used before every source was perturbed on its own.
OLD_BUDGET = 0.0272


# KIT CONSTANTS

def kit_text(constants: dict) -> str:
    return ".param\n" + "".join(f"+ {name} = {value:.3e} ;  comment\n" for name, value in constants.items())


def test_kit_constants_are_read():
    assert sizing.kit_mismatch(kit_text(CONSTANTS)) == pytest.approx(CONSTANTS)


def test_missing_or_garbled_kit_constant_is_refused():
    short = dict(CONSTANTS)
    del short["sw_mm_cmim"]
    with pytest.raises(sizing.SizingError, match="sw_mm_cmim"):
        sizing.kit_mismatch(kit_text(short))
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.kit_mismatch(kit_text(CONSTANTS).replace("4.700e-03", "4.7OOe-03"))


# SOURCES OF A NETLIST

BLOCK = """
.subckt cell_n d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=2
XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=4
.ends cell_n
.subckt cell_rc a b sub
XR_1 a b sub sky130_fd_pr__res_high_po_1p41 l=32
XP_1 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=55
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=9.54 l=9.54
.ends cell_rc
.subckt lowpass inp inn outp outn vdd vss
xone inp inn vss vss cell_n
xtwo inp inn vss cell_rc
.ends lowpass
"""


def test_every_draw_of_the_kit_is_a_source_with_the_kit_sigma():
    sources = sizing.mismatch_sources(BLOCK, CONSTANTS)
    found = {(source.device, source.kind): source for source in sources}
    assert sorted(found) == sorted([
        ("xone.xm1", "nfet_01v8 threshold"), ("xone.xm2", "pfet_01v8 threshold"),
        ("xtwo.xr_1", "res_high_po body"), ("xtwo.xr_1", "res_high_po head"),
        ("xtwo.xp_1", "res_xhigh_po body"), ("xtwo.xp_1", "res_xhigh_po heads"),
        ("xtwo.xc1", "cap_mim_m3_1 area"),
    ])
    factor = (0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 8 + 0.999)
    assert found["xone.xm1", "nfet_01v8 threshold"].sigma == pytest.approx(3.356e-3 * factor / math.sqrt(8))
    assert found["xone.xm2", "pfet_01v8 threshold"].sigma == pytest.approx(5.856e-3 / math.sqrt(8))
    assert found["xtwo.xr_1", "res_high_po body"].sigma == pytest.approx(2.06e-2 / math.sqrt(1.41 * 32))
    assert found["xtwo.xr_1", "res_high_po head"].sigma == pytest.approx(6.3e-2 / math.sqrt(1.41))
    assert found["xtwo.xp_1", "res_xhigh_po body"].sigma == pytest.approx(4.64e-2 / math.sqrt(0.69 * 55))
    assert found["xtwo.xc1", "cap_mim_m3_1 area"].sigma == pytest.approx(4.7e-3 / 9.69)
    assert found["xone.xm1", "nfet_01v8 threshold"].probes == (
        ("@m.xdut.xone.xm1.msky130_fd_pr__nfet_01v8[delvto]", "shift"),)
    assert found["xtwo.xp_1", "res_xhigh_po heads"].probes == (
        ("@r.xdut.xtwo.xp_1.x0.rend1[resistance]", "scale"), ("@r.xdut.xtwo.xp_1.x0.rend2[resistance]", "scale"))


def test_parts_are_walked_in_netlist_order():
    parts = BLOCK.replace(".subckt lowpass inp inn outp outn vdd vss", ".subckt part a b s\nxone a b s s cell_n\n.ends part\n"
                          ".subckt lowpass inp inn outp outn vdd vss\nxpart inp inn vss part")
    devices = [path for path, _, _ in sizing.kit_devices(parts)]
    assert devices == ["xpart.xone.xm1", "xpart.xone.xm2", "xone.xm1", "xone.xm2", "xtwo.xr_1", "xtwo.xp_1",
                       "xtwo.xc1"]


def test_unknown_device_or_cell_is_refused():
    with pytest.raises(sizing.SizingError, match="does not know"):
        sizing.mismatch_sources(BLOCK.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"), CONSTANTS)
    with pytest.raises(sizing.SizingError, match="does not define"):
        sizing.mismatch_sources(BLOCK.replace("xtwo inp inn vss cell_rc", "xtwo inp inn vss cell_gone"), CONSTANTS)
    with pytest.raises(sizing.SizingError, match="contains itself"):
        sizing.mismatch_sources(BLOCK.replace("XM2 d g s b sky130_fd_pr__pfet_01v8 w=2 l=4", "XM2 d g s b cell_n"),
                                CONSTANTS)
    with pytest.raises(sizing.SizingError, match="no lowpass"):
        sizing.mismatch_sources(BLOCK.replace("lowpass", "highpass"), CONSTANTS)


def test_moves_are_shifts_scales_and_inverses():
    assert sizing.moved("shift", "saved0", -1, 2e-3) == "saved0 + -2.000000e-03"
    assert sizing.moved("scale", "saved0", 1, 2e-3) == "saved0 * (1 + 2.000000e-03)"
    assert sizing.moved("inverse", "saved0", 1, 2e-3) == "saved0 / (1 + 2.000000e-03)"


# FIGURES OF THE RUN

def run_text(nominal: float, pairs: list[tuple[float, float]]) -> str:
    lines = [f"budget nominal = {nominal}"]
    for k, (up, down) in enumerate(pairs):
        lines += [f"budget {k} up = {up}", f"budget {k} down = {down}"]
    return "\n".join(lines) + "\n"


def test_moves_are_half_the_swing_over_the_nominal():
    nominal, moves = sizing.source_moves(run_text(1e6, [(1.02e6, 0.98e6), (0.99e6, 1.01e6)]), 2)
    assert nominal == 1e6
    assert moves == pytest.approx([0.02, -0.01])


@pytest.mark.parametrize("text, match", [
    (run_text(1e6, [(1.02e6, 0.98e6)]), "printed 3 of 5"),
    (run_text(1e6, [(1.02e6, 0.98e6), (1.0e6, 1.0e6)]).replace("budget 1 down = 1000000.0", "budget 1 down = 1.0e6O"),
     "unreadable"),
    (run_text(1e6, [(1.02e6, 0.98e6), (1.0e6, 1.0e6)]) + "budget 0 up = 1.1e6\n", "twice"),
    (run_text(0.0, [(1.02e6, 0.98e6), (1.0e6, 1.0e6)]), "as drawn"),
    ("", "printed 0 of 5"),
])
def test_missing_or_garbled_run_is_refused(text, match):
    with pytest.raises(sizing.SizingError, match=match):
        sizing.source_moves(text, 2)


def source(device: str) -> sizing.Source:
    return sizing.Source(device, "nfet_01v8 threshold", 1e-3, ())


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_table_puts_the_largest_instance_first_in_either_order(order):
    sources = [source("xa.xm1"), source("xa.xm2"), source("xb.xm1")]
    moves = [0.003, 0.004, 0.006]
    table = sizing.budget_table([sources[k] for k in order], [moves[k] for k in order])
    assert table == [("xb", 1, pytest.approx(0.006)), ("xa", 2, pytest.approx(0.005))]
    assert sizing.budget_total(moves) == pytest.approx(math.sqrt(0.003 ** 2 + 0.004 ** 2 + 0.006 ** 2))


# AGAINST THE MONTE CARLO FIGURE

def test_agreement_ends_at_two_standard_errors_on_either_side():
    figure, samples = 0.034, 300
    limit = 2 * figure / math.sqrt(2 * (samples - 1))
    for sign in (1, -1):
        assert sizing.agrees(figure + sign * 0.99 * limit, figure, samples)
        assert not sizing.agrees(figure + sign * 1.01 * limit, figure, samples)


def test_old_weights_miss_the_recorded_figure():
    recorded = sizing.montecarlo_figure(sizing.MONTECARLO)
    assert not sizing.agrees(OLD_BUDGET, recorded["sigma_over_mean"], recorded["samples"])


@pytest.mark.parametrize("text, match", [
    (None, "no Monte Carlo figure"),
    ("samples = 300\n", "no Monte Carlo figure"),
    ("samples = 1\nsigma_over_mean = 0.034\n", "no sample count"),
    ("samples = 300\nsigma_over_mean = 3.4\n", "no relative spread"),
    ("samples = 300\nsigma_over_mean = \"0.034\"\n", "no relative spread"),
    ("samples = 300\nsigma_over_mean = 0.034\n[", "no Monte Carlo figure"),
    ("samples = 300\nsigma_over_mean = 0.034\n", "where the budget is the schematic's"),
    ("samples = 300\nsigma_over_mean = 0.034\nnetlist = \"layout\"\n", "where the budget is the schematic's"),
])
def test_missing_or_garbled_record_is_refused(tmp_path, text, match):
    path = tmp_path / "montecarlo.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=match):
        sizing.montecarlo_figure(path)


# THE SCHEMATIC

@pytest.fixture(scope="module")
def budget(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    netlist = sizing.write_netlist(folder / "spice" / "lowpass.spice")
    nominal, sources, moves = sizing.mismatch_budget(netlist)
    return folder, netlist, sources, moves


def test_budget_agrees_with_montecarlo(budget):
    """Every source perturbed on its own must account for the 300-sample spread within its confidence."""
    _, _, _, moves = budget
    recorded = sizing.montecarlo_figure(sizing.MONTECARLO)
    total = sizing.budget_total(moves)
    assert sizing.agrees(total, recorded["sigma_over_mean"], recorded["samples"]), \
        f"budget {100 * total:.2f} %, make montecarlo {100 * recorded['sigma_over_mean']:.2f} %"


def test_budget_meets_the_aim(budget):
    assert sizing.budget_total(budget[3]) < 0.035


def test_reference_weight_matches_the_hand_figure(budget):
    """A threshold step on lp_ref_n1 adds to the voltage across lp_rbias, so the reference current and every gm
    move by sigma over that voltage. The sign is the hand figure's, and a factor of two would fail."""
    folder, netlist, sources, moves = budget
    text = ngspice(folder, sizing.ac_deck(netlist, "voltage across the bias resistor",
                                          ["op", 'echo "vrs = $&v(xdut.xbias.rs)"']))
    resistor = figures(text, "vrs")[0]
    (move, sigma), = [(move, item.sigma) for item, move in zip(sources, moves) if item.device == "xbias.xrefn1.xm1"]
    assert 0.06 < resistor < 0.10
    assert move / (sigma / resistor) == pytest.approx(1, abs=0.25)
