import importlib.util
import re
import tomllib
from pathlib import Path

from simulate import MODELS, ROOT, ngspice

STANDINS = ROOT / "tests/cases/kit_standins.spice"
CONFIG = ROOT / "signoff/lowpass_parts.toml"


def bench_deck(bench: str, cells: list[Path], kit: bool = False, edits: dict[str, str] | None = None) -> str:
    """A bench of signoff/lowpass_parts.toml at 1.8 V and 27 C on these cell netlists, with the kit's stand-ins or
    with the kit's own models at tt, and with some of its lines replaced."""
    text = (ROOT / "benches" / bench).read_text()
    for old, new in (edits or {}).items():
        assert text.count(old) == 1, f"{old!r} is not once in {bench}"
        text = text.replace(old, new)
    lines = text.splitlines()
    header = [lines[0], ".temp 27", ".param vdd=1.8", f".lib {MODELS} tt" if kit else f".include {STANDINS}"]
    header += [f".include {cell}" for cell in cells]
    return "\n".join(header + lines[1:]) + "\n"


def run(bench: str, folder: Path, cell_text: str, kit: bool = False, edits: dict[str, str] | None = None) -> str:
    """What benches/<bench> prints on a cell netlist written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "part.spice").write_text(cell_text)
    return ngspice(folder, bench_deck(bench, [folder / "part.spice"], kit, edits))


def row_limits(name: str) -> tuple[float | None, float | None]:
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{len(rows)} rows named {name}"
    return rows[0].get("min"), rows[0].get("max")


def passes(name: str, value: float) -> bool:
    low, high = row_limits(name)
    return (low is None or value >= low) and (high is None or value <= high)


def just_past(name: str, step: float) -> list[tuple[float, bool]]:
    """Values a step inside and a step outside each limit of a row, each with whether it passes."""
    cases = []
    low, high = row_limits(name)
    if low is not None:
        cases += [(low - step, False), (low + step, True)]
    if high is not None:
        cases += [(high - step, True), (high + step, False)]
    return cases


def schematic(folder: Path) -> str:
    """The text of the block's schematic netlist, which holds every part as a subcircuit."""
    spec = importlib.util.spec_from_file_location("sizing", ROOT / "designs/lowpass/sizing.py")
    sizing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sizing)
    return sizing.write_netlist(folder / "lowpass.spice").read_text()


def standin(kind: str) -> dict[str, float]:
    """vto, kp and lambda of the stand-ins' square_n or square_p model, as magnitudes."""
    line = re.search(rf"(?m)^\.model square_{kind} .*$", STANDINS.read_text()).group()
    scale = {"u": 1e-6, "m": 1e-3}
    found = {}
    for key, value in re.findall(r"(\w+)=(\S+)", line):
        found[key] = abs(float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value))
    return found


def square_law(kind: str, w: float, l: float, vgs: float, vds: float) -> float:
    """Saturation current of one stand-in finger, kp/2 (w/l) (vgs - vto)^2 (1 + lambda vds), in magnitudes."""
    model = standin(kind)
    overdrive = max(vgs - model["vto"], 0)
    return model["kp"] / 2 * w / l * overdrive**2 * (1 + model["lambda"] * vds)


def solve(function, low: float, high: float) -> float:
    """The root of a function that changes sign once between low and high, by bisection."""
    f_low = function(low)
    assert f_low * function(high) < 0, f"no root between {low} and {high}"
    for _ in range(100):
        middle = (low + high) / 2
        if (function(middle) < 0) == (f_low < 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def diode_voltage(kind: str, w: float, l: float, current: float) -> float:
    """Gate-source magnitude of a stand-in finger that carries a current as a diode."""
    vto = standin(kind)["vto"]
    return solve(lambda v: square_law(kind, w, l, v, v) - current, vto, vto + 10)


def small_signal(kind: str, w: float, l: float, vgs: float, vds: float) -> tuple[float, float]:
    """gm and gds of one stand-in finger in saturation."""
    model = standin(kind)
    overdrive = vgs - model["vto"]
    gm = model["kp"] * w / l * overdrive * (1 + model["lambda"] * vds)
    gds = model["lambda"] * model["kp"] / 2 * w / l * overdrive**2
    return gm, gds
