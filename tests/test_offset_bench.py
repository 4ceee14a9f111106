import math
import re
import statistics
import tomllib

import pytest

from kotprim.cli import build
from simulate import COMBINED, MODELS, ROOT, figures, ngspice

CASE = ROOT / "tests/cases/diffpair_n16.toml"
COPIES = 100
SEED = 20261221


def kit_vth_mismatch(device: str = "nfet_01v8") -> tuple[float, str]:
    """The kit's Pelgrom coefficient in V um and the size factor that its subcircuit multiplies in."""
    name = f"sky130_fd_pr__{device}"
    text = (COMBINED / "continuous/models_global.spice").read_text()
    coefficient = re.search(rf"sw_mm_vth0_{name}\s*=\s*(\S+)", text)
    assert coefficient, f"no sw_mm_vth0_{name} in the kit"
    models = (COMBINED / "continuous/models_fet.spice").read_text()
    block = models[models.index(f".subckt  {name}  d g s b"):]
    factor = re.search(r"delvto\s*=\s*\{swx_vth\*([^}]+)\}", block[:block.index(".ends")])
    assert factor, f"no delvto of {name} in the kit"
    return float(coefficient.group(1)), factor.group(1)


def hand_sigma_mv(w: float, l: float, fingers: int) -> float:
    """sigma(Vth) of one finger from the kit, averaged over the fingers of a side, and the difference of two sides."""
    coefficient, factor = kit_vth_mismatch()
    scale = eval(factor, {"__builtins__": {}}, {"w": w, "l": l})
    finger = coefficient * scale / math.sqrt(w * l)
    return 1000 * finger / math.sqrt(fingers) * math.sqrt(2)


def copies_deck(cell_spice) -> str:
    """The bench's circuit as a subcircuit, repeated, so that each copy draws its own mismatch in one run."""
    bench = (ROOT / "benches/offset.sp").read_text().splitlines()
    circuit = [line for line in bench[1:bench.index(".control")] if line.strip() and not line.startswith("*")]
    lines = ["offset bench copies", f".lib {MODELS} tt_mm", f".option seed={SEED}", ".temp 27",
             ".param vdd=1.8", f".include {cell_spice}", ".subckt copy"] + circuit + [".ends copy"]
    lines += [f"x{k} copy" for k in range(COPIES)]
    lines += [".control", "op"]
    for k in range(COPIES):
        lines += [f"let o{k} = 1000 * (v(x{k}.g1) - v(x{k}.g2))", f'echo "offset_mv = $&o{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    spice = next(path for path in build([CASE], folder / "build") if path.suffix == ".spice")
    return figures(ngspice(folder, copies_deck(spice)), "offset_mv")


def test_case_is_the_lowpass_pair():
    params = tomllib.loads(CASE.read_text())["params"]
    assert (params["device"], params["w"] * params["fingers"], params["l"]) == ("nfet_01v8", 16.0, 1.0)


def test_hand_figure():
    """3.356 mV um over the square root of 4 um2, times the kit's size factor of 1.098 at 4/1 um, over four
    fingers and two sides."""
    assert hand_sigma_mv(4.0, 1.0, 4) == pytest.approx(1.303, abs=0.002)


def test_copies_match_hand_figure(offsets):
    """100 copies scatter their sigma by about 7 %; half or twice the gate area would read 41 % off."""
    assert len(offsets) == COPIES
    sigma = statistics.stdev(offsets)
    assert sigma == pytest.approx(hand_sigma_mv(4.0, 1.0, 4), rel=0.2)
    assert abs(statistics.mean(offsets)) < 3 * sigma / math.sqrt(COPIES)


def test_unknown_device_fails():
    with pytest.raises(AssertionError, match="nokit"):
        kit_vth_mismatch("nokit")
