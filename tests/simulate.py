import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set; the tests need the folder that holds sky130A")
COMBINED = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
MODELS = COMBINED / "sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def ngspice(folder: Path, deck: str) -> str:
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def figures(text: str, name: str) -> list[float]:
    values = [float(value) for key, value in FIGURE.findall(text) if key == name]
    assert values, f"no {name} printed"
    return values


def each_once(text: str, names) -> dict[str, float]:
    """Each figure by name, which must be printed exactly once."""
    found = {}
    for name in names:
        values = figures(text, name)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        found[name] = values[0]
    return found


def with_parameters(model: Path, **values) -> str:
    """An ideal model's text with some defaults of its .subckt line changed."""
    text = model.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\+.*\b{name})=\S+", rf"\g<1>={value:.6g}", text)
        assert count == 1, f"no parameter {name} on the .subckt line"
    return text
