import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from simulate import MODELS, ROOT, figures, ngspice
from test_ac_bench import POINTS, TOLERANCE, bench_deck, hand, model, printed

sys.path.insert(0, str(ROOT / "designs/lowpass"))
import sizing  # noqa: E402

SOURCE = ROOT / "designs/lowpass/lowpass.va"
WRAPPER = ROOT / "designs/lowpass/lowpass_model.spice"
NETLIST = ROOT / "build/spice/lowpass.spice"
FAULTS = {"model_f0_doubled": "model_f3db", "model_resonance_moved": "model_resonance",
          "model_outputs_swapped": "model_phase"}
ROWS = {"model_f3db": ("f3db_ratio", 1), "model_gain": ("gain_ratio", 3), "model_zin": ("zin_ratio", 3),
        "model_phase": ("phase_deg", 3), "model_resonance": ("resonance_ratio", 1),
        "model_supply": ("supply_ratio", 1)}
PARAMETER = re.compile(r"^\s*parameter real (\w+) = ([^\s;]+)", re.M)


def compile_model(source: Path, folder: Path) -> Path:
    if shutil.which("openvaf") is None:
        raise RuntimeError("no openvaf on PATH")
    out = folder / "lowpass.osdi"
    run = subprocess.run(["openvaf", str(source), "-o", str(out)], capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError(f"openvaf failed on {source}: {(run.stdout + run.stderr)[-1000:]}")
    return out


def defaults(source: Path = SOURCE) -> dict[str, float]:
    return {name: float(value) for name, value in PARAMETER.findall(source.read_text())}


def ports(text: str, cell: str) -> list[str]:
    found = re.findall(rf"^\.subckt {cell} ((?:\w+ ?)+)$", text, re.M)
    assert len(found) == 1, f"{len(found)} .subckt lines of {cell}"
    return found[0].split()


def model_rows() -> dict[str, tuple[float, float]]:
    config = tomllib.loads((ROOT / "signoff/lowpass.toml").read_text())
    return {row["name"]: (row["min"], row["max"]) for row in config["spec"] if row["name"].startswith("model_")}


def run_with_model(folder: Path, osdi: Path, deck: str) -> str:
    """What ngspice prints for deck with the model loaded, and BSIM4's parameter check on."""
    folder.mkdir(exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def model_as_lowpass(folder: Path, **values) -> Path:
    """The model wrapped as a subcircuit named lowpass, with the bench's port order."""
    card = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    cell = folder / "lowpass_va.spice"
    cell.write_text(f".model lowpass_va lowpass_va {card}\n.subckt lowpass inp inn outp outn vdd vss\n"
                    f"nmodel inp inn outp outn vdd vss lowpass_va\n.ends lowpass\n")
    return cell


def ideal_values(f0: float, q: float, gm: float, isupply: float, **_) -> dict[str, float]:
    """gm, C2, C3 and the supply current of the ideal SPICE model for the Verilog-A model's parameters."""
    w0 = 2 * math.pi * f0
    return {"gm": gm, "c2": q * gm / (2 * w0), "c3": gm / (2 * w0 * q), "isupply": isupply}


def lossy_elements(f0: float, q: float, gm: float, rloss: float, **_) -> tuple[float, float]:
    """L and C of the half circuit with the inductor's loss, solved for f0 and q as the model does."""
    w0, loss = 2 * math.pi * f0, 1 + rloss * gm
    k = loss / (w0 * q)
    inductance = (k + math.sqrt(k * k - 4 * gm * rloss * loss / w0**2)) / (2 * gm)
    return inductance, loss / (w0**2 * inductance)


def lossy_gain(f: float, gm: float, rloss: float, **params) -> complex:
    inductance, capacitance = lossy_elements(gm=gm, rloss=rloss, **params)
    s = 2j * math.pi * f
    return 1 / ((s * inductance + rloss) * (s * capacitance + gm) + 1)


def lossy_zin(f: float, gm: float, rloss: float, **params) -> complex:
    inductance, capacitance = lossy_elements(gm=gm, rloss=rloss, **params)
    s = 2j * math.pi * f
    return 1 / (s * capacitance + gm + 1 / (s * inductance + rloss))


def model_bench(folder: Path, osdi: Path, wrapper: Path = WRAPPER) -> str:
    """benches/model.sp at tt and 27 C with the schematic netlist as lowpass beside the model."""
    lines = (ROOT / "benches/model.sp").read_text().splitlines()
    header = [lines[0], f".lib {MODELS} tt", ".temp 27", ".param vdd=1.8", f".include {NETLIST}",
              f".include {wrapper}"]
    return run_with_model(folder, osdi, "\n".join(header + lines[1:]) + "\n")


def swing_deck(cell: Path, amplitude: float) -> str:
    """Peak-to-peak differential output current for a 200 kHz differential input of amplitude a side."""
    return "\n".join([
        "lowpass model, output swing", ".temp 27", f".include {cell}",
        "vsupply vdd 0 1.8", "xdut inp inn outp outn vdd 0 lowpass",
        f"isource_p 0 inp sin(0 {amplitude} 200k)", f"isource_n inn 0 sin(0 {amplitude} 200k)",
        "vload_p outp 0 0.9", "vload_n outn 0 0.9",
        ".control", "tran 10n 40u 20u", "let out = i(vload_p) - i(vload_n)",
        "meas tran top max out", "meas tran bottom min out", "let swing = top - bottom",
        'echo "swing = $&swing"', ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory) -> Path:
    return compile_model(SOURCE, tmp_path_factory.mktemp("osdi"))


# PORTS AND DEFAULTS

def test_ports_are_the_blocks():
    module = re.search(r"^module lowpass_va\(([^)]*)\);", SOURCE.read_text(), re.M)
    assert module, "no module lowpass_va"
    block = ports(NETLIST.read_text(), "lowpass")
    assert [name.strip() for name in module.group(1).split(",")] == block
    assert ports(WRAPPER.read_text(), "lowpass_model") == block
    placed = re.findall(r"^n\w+ ((?:\w+ )+)lowpass_va$", WRAPPER.read_text(), re.M)
    assert placed == [" ".join(block) + " "]


def test_defaults_follow_the_sizing():
    sized = sizing.model_defaults(sizing.ngspice(sizing.op_deck(NETLIST)))
    written = defaults()
    assert set(sized) <= set(written)
    for name, value in sized.items():
        assert abs(written[name] / value - 1) < (1e-4 if name in ("f0", "q") else 5e-3), name


def test_defaults_read_every_parameter():
    assert {"f0", "q", "gm", "isupply", "rloss", "itail", "vcm", "gcm"} <= set(defaults())


# THE MODEL AGAINST THE HAND FIGURES AND THE IDEAL SPICE MODEL

def check_against_hand(found: dict[str, list[float]], expected: dict[str, list[float]]) -> list[str]:
    misses = []
    for name, values in expected.items():
        if len(found[name]) != len(values):
            misses.append(f"{name}: {len(found[name])} values, expected {len(values)}")
            continue
        for got, want in zip(found[name], values):
            error = abs(got - want) if name in ("gain_db", "atten10m_db") else abs(got / want - 1)
            if error > TOLERANCE[name]:
                misses.append(f"{name}: {got} against {want}")
    return misses


@pytest.mark.parametrize("scale", [1.0, 0.7, 1.3])
def test_model_meets_the_hand_figures(tmp_path, osdi, scale):
    parameters = {"f0": 0.99e6 * scale, "q": 0.7071, "gm": 56e-6 / scale, "isupply": 29e-6 * scale, "rloss": 0}
    cell = model_as_lowpass(tmp_path, **parameters)
    found = printed(run_with_model(tmp_path / "run", osdi, bench_deck("ac.sp", cell)))
    assert check_against_hand(found, hand(**ideal_values(**parameters))) == []


def test_model_agrees_with_the_ideal_spice_model(tmp_path, osdi):
    parameters = {"f0": 0.99e6, "q": 0.7071, "gm": 55.44e-6, "isupply": 33.93e-6, "rloss": 0}
    cell = model_as_lowpass(tmp_path, **parameters)
    from_model = printed(run_with_model(tmp_path / "model", osdi, bench_deck("ac.sp", cell)))
    ideal = tmp_path / "ideal"
    ideal.mkdir()
    (ideal / "lowpass.spice").write_text(model(**ideal_values(**parameters)))
    from_ideal = printed(ngspice(ideal, bench_deck("ac.sp", ideal / "lowpass.spice")))
    assert check_against_hand(from_model, from_ideal) == []


def test_loss_meets_the_hand_figures(tmp_path, osdi):
    parameters = {"f0": 0.99e6, "q": 0.7071, "gm": 55.44e-6, "isupply": 33.93e-6, "rloss": 452}
    cell = model_as_lowpass(tmp_path, **parameters)
    found = printed(run_with_model(tmp_path / "run", osdi, bench_deck("ac.sp", cell)))
    expected = [20 * math.log10(abs(lossy_gain(f, **parameters))) for f in POINTS]
    assert found["gain_db"] == pytest.approx(expected, abs=0.002)
    assert expected[0] == pytest.approx(-20 * math.log10(1 + 452 * 55.44e-6), abs=1e-3)
    assert found["zin100k_kohm"][0] == pytest.approx(abs(lossy_zin(100e3, **parameters)) / 1e3, rel=0.001)
    assert found["f3db_mhz"][0] == pytest.approx(0.99, rel=0.005)


def test_hand_check_misses_a_doubled_f0(tmp_path, osdi):
    parameters = {"f0": 1.98e6, "q": 0.7071, "gm": 56e-6, "isupply": 29e-6, "rloss": 0}
    cell = model_as_lowpass(tmp_path, **parameters)
    found = printed(run_with_model(tmp_path / "run", osdi, bench_deck("ac.sp", cell)))
    misses = check_against_hand(found, hand(**ideal_values(**dict(parameters, f0=0.99e6))))
    assert any(miss.startswith("f3db_mhz") for miss in misses)


def test_small_signal_swing_meets_the_gain(tmp_path, osdi):
    cell = model_as_lowpass(tmp_path, **{name: value for name, value in defaults().items() if name != "gleak"})
    swing = figures(run_with_model(tmp_path / "run", osdi, swing_deck(cell, 0.1e-6)), "swing")[0]
    assert swing == pytest.approx(4 * 0.1e-6 * abs(lossy_gain(200e3, **defaults())), rel=0.01)


def test_large_signal_swing_is_twice_the_tail(tmp_path, osdi):
    cell = model_as_lowpass(tmp_path, **{name: value for name, value in defaults().items() if name != "gleak"})
    swing = figures(run_with_model(tmp_path / "run", osdi, swing_deck(cell, 20e-6)), "swing")[0]
    assert swing == pytest.approx(2 * defaults()["itail"], rel=0.02)


# THE MODEL BESIDE THE SCHEMATIC
# The rows hold the model beside the extracted netlist in signoff/lowpass.toml, where the faults are run as well. The
# schematic lacks the wiring, and its f3db reads 6 % above the extracted netlist's, so beside it the tests compare a
# patched model with the intact one.

def judged(text: str) -> dict[str, list[float]]:
    found = {row: figures(text, name) for row, (name, _) in ROWS.items()}
    counts = {row: len(values) for row, values in found.items()}
    assert counts == {row: count for row, (_, count) in ROWS.items()}, f"figures printed: {counts}"
    return found


def missed(found: dict[str, list[float]]) -> set[str]:
    rows = model_rows()
    assert set(rows) == set(found), "the model's rows and the bench's figures differ"
    return {row for row, values in found.items() if any(not rows[row][0] <= v <= rows[row][1] for v in values)}


def relative(found: dict[str, list[float]], reference: dict[str, list[float]]) -> dict[str, list[float]]:
    """A patched model's figures against the intact model's: quotients, and differences of the phases."""
    return {row: [a - b if row == "model_phase" else a / b for a, b in zip(values, reference[row], strict=True)]
            for row, values in found.items()}


@pytest.fixture(scope="module")
def intact(tmp_path_factory, osdi) -> dict[str, list[float]]:
    return judged(model_bench(tmp_path_factory.mktemp("intact"), osdi))


def test_model_bench_prints_every_row(intact):
    assert missed(relative(intact, intact)) == set()


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails_its_row(tmp_path, intact, fault):
    patch = ROOT / f"tests/faults/lowpass_{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "tree"
    (copy / "designs/lowpass").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "designs/lowpass/lowpass.va")
    shutil.copy(WRAPPER, copy / "designs/lowpass/lowpass_model.spice")
    run = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    osdi = compile_model(copy / "designs/lowpass/lowpass.va", tmp_path)
    text = model_bench(tmp_path / "run", osdi, copy / "designs/lowpass/lowpass_model.spice")
    assert FAULTS[fault] in missed(relative(judged(text), intact))


def test_faults_are_the_configurations():
    config = tomllib.loads((ROOT / "signoff/lowpass.toml").read_text())
    listed = {entry["name"]: entry["fails"] for entry in config["fault"] if entry["name"].startswith("model_")}
    assert listed == {name: f"spec:{row}" for name, row in FAULTS.items()}


# BAD INPUTS

def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        judged("f3db_ratio = 1.0\n")


def test_extra_figure_fails(intact):
    text = "\n".join(f"{ROWS[row][0]} = {value}" for row, values in intact.items() for value in values)
    judged(text)
    with pytest.raises(AssertionError):
        judged(text + "\nzin_ratio = 1.0")


def test_ratio_just_past_a_limit_is_missed():
    rows = model_rows()
    assert set(rows) == set(ROWS)
    found = {row: [0.0 if row == "model_phase" else 1.0] for row in rows}
    assert missed(found) == set()
    for row, (low, high) in rows.items():
        middle = found[row][0]
        above, below = high + 1e-4 * abs(high), low - 1e-4 * abs(low)
        assert missed(dict(found, **{row: [above]})) == {row}
        assert missed(dict(found, **{row: [below]})) == {row}
        assert missed(dict(found, **{row: [middle, above]})) == {row}
        assert missed(dict(found, **{row: [above, middle]})) == {row}


def test_garbled_model_does_not_compile(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="openvaf failed"):
        compile_model(broken, tmp_path)


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="no openvaf"):
        compile_model(SOURCE, tmp_path)
