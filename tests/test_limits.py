import subprocess
import sys
from pathlib import Path

import pytest

from kotprim import CapArray, DiffPair, GuardRing, Mirror, ResArray, Transistor, cli
from kotprim.primitives import mirror

ROOT = Path(__file__).parent.parent

# Smallest arguments that draw quickly, so that only the parameter under test is large
BASE = {
    GuardRing: {"w": 2.0, "h": 2.0},
    CapArray: {"w": 2.0, "l": 2.0, "rows": 1, "columns": 1, "groups": {"a": 1}, "dummies": False},
    Mirror: {},
    DiffPair: {},
    Transistor: {},
    ResArray: {"l": 1.0},
}
KIND = {GuardRing: "guardring", CapArray: "caparray", Mirror: "mirror", DiffPair: "diffpair",
        Transistor: "transistor", ResArray: "resarray"}

# Each length parameter with its ceiling and the words of its refusal
CEILINGS = [
    (GuardRing, "w", 1000.0, "longest side of the inner box"),
    (GuardRing, "h", 1000.0, "longest side of the inner box"),
    (GuardRing, "width", 10.0, "widest guard ring tap"),
    (CapArray, "w", 30.0, "largest cap_mim_m3_1 unit"),
    (CapArray, "l", 30.0, "largest cap_mim_m3_1 unit"),
    (Mirror, "ring_width", 10.0, "widest guard ring tap"),
    (DiffPair, "ring_width", 10.0, "widest guard ring tap"),
    (Transistor, "ring_width", 10.0, "widest guard ring tap"),
    (ResArray, "ring_width", 10.0, "widest guard ring tap"),
]
LENGTHS = [(primitive, parameter) for primitive, parameter, _, _ in CEILINGS] + [
    (Mirror, "w"), (Mirror, "l"), (DiffPair, "w"), (DiffPair, "l"), (Transistor, "w"), (Transistor, "l"),
    (ResArray, "w"), (ResArray, "l"),
]


def refusal(primitive, **params) -> str:
    with pytest.raises(ValueError) as error:
        primitive(name="probe", **{**BASE[primitive], **params})
    return str(error.value)


def ids(value) -> str:
    return value.__name__ if isinstance(value, type) else str(value)


def written(out: Path) -> list[str]:
    return sorted(path.relative_to(out).as_posix() for path in out.rglob("*")) if out.exists() else []


def toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml(item)}" for key, item in value.items()) + " }"
    return repr(value)


def case_file(folder: Path, kind: str, params: dict, name: str | None = None) -> Path:
    lines = ['kit = "sky130"', f'primitive = "{kind}"']
    if name is not None:
        lines.append(f'name = "{name}"')
    lines.append("[params]")
    lines += [f"{key} = {toml(value)}" for key, value in params.items()]
    path = folder / ("probe.toml" if name is None else "named.toml")
    path.write_text("\n".join(lines) + "\n")
    return path


# LENGTH CEILINGS

@pytest.mark.parametrize("primitive, parameter, ceiling, words", CEILINGS, ids=ids)
def test_length_ceiling(primitive, parameter, ceiling, words):
    primitive(name="probe", **{**BASE[primitive], parameter: ceiling}).build()
    past = round(ceiling + 0.005, 3)
    message = refusal(primitive, **{parameter: past})
    assert message.startswith(f"{parameter} = {past!r}: is over {ceiling} um")
    assert words in message


@pytest.mark.parametrize("value", [1e308, -1e308])
@pytest.mark.parametrize("primitive, parameter", LENGTHS, ids=ids)
def test_huge_length_refused_before_drawing(primitive, parameter, value):
    message = refusal(primitive, **{parameter: value})
    assert message.startswith(f"{parameter} = {value!r}: ")
    assert len(message.splitlines()) == 1


# The MOS primitives draw in their constructors, so they get only a ring too wide for klayout's coordinates.
LONG = [(primitive, parameter, ceiling, value) for primitive, parameter, ceiling, _ in CEILINGS
        for value in ((3e6,) if primitive in (Mirror, DiffPair, Transistor) else (3e6, 1e6))]


@pytest.mark.parametrize("primitive, parameter, ceiling, value", LONG, ids=ids)
def test_long_length_refused_before_drawing(primitive, parameter, ceiling, value):
    assert refusal(primitive, **{parameter: value}).startswith(f"{parameter} = {value!r}: is over {ceiling} um")


@pytest.mark.parametrize("value", ["1e308", "3e6", "1000.005"])
def test_long_ring_in_a_case_writes_nothing(tmp_path, value):
    """Run as a command, so that a traceback would show on stderr."""
    case = tmp_path / "ring_long.toml"
    case.write_text(f'kit = "sky130"\nprimitive = "guardring"\n[params]\nw = {value}\nh = 3.0\n')
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "kotprim", "build", str(case), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    [line] = done.stderr.splitlines()
    assert line.startswith(f"kotprim: {case}: guardring ring_long: w = {float(value)!r}: is over 1000.0 um")
    assert written(out) == []


# MIRROR RATIO

def test_ratio_limit_comes_before_the_order(monkeypatch):
    """The limit is p and q of 32 each; no order string is made for a ratio past it."""
    made = []

    def order(inputs, outputs):
        if max(inputs, outputs) > mirror.MOST_UNITS:
            raise AssertionError(f"an order of {inputs} and {outputs} units was made")
        made.append((inputs, outputs))
        return centroid_order(inputs, outputs)

    centroid_order = mirror.centroid_order
    monkeypatch.setattr(mirror, "centroid_order", order)
    for accepted in (32, "1/32", "31/32", "32/31"):
        Mirror(name="probe", ratio=accepted)
    assert made
    for value in (33, "1/33", "33/32", 10 ** 11, "1/100000000000", "100000000000/3", "1" * 5000):
        message = refusal(Mirror, ratio=value)
        assert message.startswith(f"ratio = {value!r}: ")
        assert "at most 32" in message or "up to 32" in message


def test_ratio_of_reducible_numbers_is_judged_reduced():
    Mirror(name="probe", ratio="64/2")
    assert "is 33/1 once reduced" in refusal(Mirror, ratio="66/2")


# CELL NAMES

@pytest.mark.parametrize("primitive", list(BASE), ids=ids)
@pytest.mark.parametrize("name", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__probe"])
def test_kit_device_name_refused(primitive, name):
    primitive(name="sky130_fd_pr_probe", **BASE[primitive])
    with pytest.raises(ValueError) as error:
        primitive(name=name, **BASE[primitive])
    assert str(error.value).startswith(f"name = {name!r}: starts with 'sky130_fd_pr__'")


def test_kit_device_name_in_a_case_writes_nothing(tmp_path, capsys):
    case = case_file(tmp_path, "transistor", {}, name="sky130_fd_pr__nfet_01v8")
    out = tmp_path / "out"
    assert cli.main(["build", str(case), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert "name = 'sky130_fd_pr__nfet_01v8': starts with 'sky130_fd_pr__'" in line
    assert written(out) == []


def test_name_length_limit(tmp_path, capsys):
    out = tmp_path / "out"
    longest = "n" * 64
    assert cli.main(["build", str(case_file(tmp_path, "guardring", BASE[GuardRing], longest)), "--out",
                     str(out)]) == 0
    assert f"gds/{longest}.gds" in written(out)
    with pytest.raises(ValueError) as error:
        GuardRing(name="n" * 65, **BASE[GuardRing])
    assert str(error.value) == f"name = {'n' * 65!r}: is 65 characters long, over the 64 that a cell name may have"


def test_long_case_name_leaves_no_folders(tmp_path, capsys):
    """A name of 251 characters once failed only when its SPICE view was written, and left empty folders."""
    out = tmp_path / "out"
    case = case_file(tmp_path, "guardring", BASE[GuardRing], "n" * 251)
    assert cli.main(["build", str(case), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert "is 251 characters long, over the 64" in line
    assert not out.exists()


# CHOICES GIVEN AS LISTS

@pytest.mark.parametrize("kind, parameter, value", [
    ("mirror", "device", ["nfet_01v8"]),
    ("transistor", "device", ["pfet_01v8"]),
    ("guardring", "kind", ["ptap"]),
    ("resarray", "device", ["res_high_po"]),
    ("caparray", "split", [["a"]]),
])
def test_choice_given_as_a_list(tmp_path, capsys, kind, parameter, value):
    primitive = next(primitive for primitive, name in KIND.items() if name == kind)
    case = case_file(tmp_path, kind, {**BASE[primitive], parameter: value})
    out = tmp_path / "out"
    assert cli.main(["build", str(case), "--out", str(out)]) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert f"{parameter} = {value!r}: " in line
    assert written(out) == []


# LATCH-UP REACH AND RING WIDTH

def test_wide_ring_is_refused_as_a_ring():
    """A ring of 40 um takes the contacts so far from the row that the reach check once blamed w."""
    message = refusal(Transistor, ring_width=40.0)
    assert message.startswith("ring_width = 40.0: is over 10.0 um")
    assert "w = " not in message


@pytest.mark.parametrize("primitive, params, w", [
    (Transistor, {"device": "pfet_01v8", "l": 2.19, "fingers": 16, "dummies": 4, "ring_width": 0.605}, 25.71),
    (Mirror, {"l": 2.0, "fingers": 4, "ratio": 4}, 25.925),
])
def test_reach_refusal_offers_a_narrower_ring(primitive, params, w):
    message = refusal(primitive, w=w, **params)
    assert message.startswith(f"w = {w!r}: leaves diffusion")
    assert message.endswith("draw more fingers of a smaller w, or a narrower ring (ring_width = 0.29 keeps it "
                            "within reach)")
    primitive(name="probe", w=w, **{**params, "ring_width": 0.29})

    # Where the narrowest ring is not enough, only w is named
    wider = round(w + 1.0, 3)
    message = refusal(primitive, w=wider, **params)
    assert message.startswith(f"w = {wider!r}: leaves diffusion")
    assert message.endswith("draw more fingers of a smaller w")
