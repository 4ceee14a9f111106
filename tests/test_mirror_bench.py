from pathlib import Path

import pytest

from kotprim.cli import build
from simulate import MODELS, ROOT, figures, ngspice

# Each mirror of benches/mirror.sp in print order: device, finger size, current per finger, drawn ratio.
MIRRORS = [
    ("nfet", "w=2 l=1", 1.25e-6, 1),
    ("nfet", "w=2 l=1", 1.25e-6, 4),
    ("pfet", "w=2 l=2", 1.25e-6, 2),
]


def bench_deck(spice_files: list[Path]) -> str:
    bench = (ROOT / "benches/mirror.sp").read_text().splitlines()
    header = [bench[0], f".lib {MODELS} tt", ".temp 27", ".param vdd=1.8"]
    header += [f".include {path}" for path in spice_files]
    return "\n".join(header + bench[1:]) + "\n"


def single_finger_deck() -> str:
    """One diode finger and one output finger of each kind, the second simulation of the ratio error."""
    lines = ["single fingers", f".lib {MODELS} tt", ".temp 27", "vsupply vdd 0 1.8"]
    for k, (kind, size, current, _) in enumerate(MIRRORS):
        model = f"sky130_fd_pr__{kind}_01v8"
        if kind == "nfet":
            lines += [f"i{k} vdd d{k} {current}", f"xd{k} d{k} d{k} 0 0 {model} {size}",
                      f"v{k} o{k} 0 0.9", f"xo{k} o{k} d{k} 0 0 {model} {size}"]
        else:
            lines += [f"i{k} d{k} 0 {current}", f"xd{k} d{k} d{k} vdd vdd {model} {size}",
                      f"v{k} o{k} 0 0.9", f"xo{k} o{k} d{k} vdd vdd {model} {size}"]
    lines += [".control", "op"]
    for k, (kind, _, current, _) in enumerate(MIRRORS):
        sign = "-" if kind == "nfet" else ""
        lines += [f"let e{k} = 100 * ({sign}i(v{k}) / {current} - 1)", f'echo "finger_err_pct = $&e{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def bench_and_fingers(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    cases = sorted((ROOT / "tests/cases").glob("mirror_*.toml"))
    spice_files = [path for path in build(cases, folder / "build") if path.suffix == ".spice"]
    bench = figures(ngspice(folder, bench_deck(spice_files)), "ratio_err_pct")
    second = folder / "fingers"
    second.mkdir()
    fingers = figures(ngspice(second, single_finger_deck()), "finger_err_pct")
    return bench, fingers


def test_bench_prints_one_error_per_mirror(bench_and_fingers):
    bench, fingers = bench_and_fingers
    assert len(bench) == len(MIRRORS) and len(fingers) == len(MIRRORS)


def test_ratio_error_matches_single_fingers(bench_and_fingers):
    """A unit finger pair gives the channel-length error alone; the drawn ratio must add nothing.

    A ratio off by two reads about +100 or -50 %, and in and out swapped on the 4:1 mirror reads -94 %.
    """
    bench, fingers = bench_and_fingers
    for measured, expected in zip(bench, fingers):
        assert measured == pytest.approx(expected, abs=0.5)
    assert 0.5 < fingers[0] < 10, "the nfet output at 0.9 V sits above the diode, so it must carry more"
    assert -10 < fingers[2] < 0.5, "the pfet output at 0.9 V has less source-drain voltage than its diode"
