import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from simulate import ROOT, figures, ngspice

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "designs/lowpass/sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)


# PARSING THE OPERATING POINT

def op_text(values: dict[str, float]) -> str:
    lines = []
    for cell, gm in values.items():
        for side in "ab":
            for k in range(1, sizing.FINGERS + 1):
                probe = f"@m.xdut.x{cell}.xpair.x{side}{k}.msky130_fd_pr__nfet_01v8"
                lines += [f"gm {probe} = {gm / sizing.FINGERS}", f"id {probe} = 6e-07"]
    return "\n".join(lines) + "\n"


def test_pair_gm_sums_fingers():
    gms = sizing.pair_gm(op_text({"gr": 50e-6, "g1": 55e-6, "g2": 60e-6, "go": 56e-6}))
    assert gms == pytest.approx({"gr": 50e-6, "g1": 55e-6, "g2": 60e-6, "go": 56e-6})


@pytest.mark.parametrize("g1, g2", [(50e-6, 60e-6), (60e-6, 50e-6)])
def test_gyrator_gm_is_the_geometric_mean_in_either_order(g1, g2):
    assert sizing.gyrator_gm({"g1": g1, "g2": g2}) == pytest.approx(math.sqrt(50e-6 * 60e-6))


def test_missing_finger_is_refused():
    text = op_text({"gr": 50e-6, "g1": 55e-6, "g2": 60e-6, "go": 56e-6})
    text = "\n".join(line for line in text.splitlines() if "xg2.xpair.xb3." not in line)
    with pytest.raises(sizing.SizingError, match="side b of xg2"):
        sizing.pair_gm(text)


def test_garbled_value_is_refused():
    text = op_text({"gr": 50e-6, "g1": 55e-6, "g2": 60e-6, "go": 56e-6}).replace("gm @m.xdut.xgo.xpair.xa1.msky130_fd_pr__nfet_01v8 = 1.4e-05",
                  "gm @m.xdut.xgo.xpair.xa1.msky130_fd_pr__nfet_01v8 = 1.4e-O5")
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.pair_gm(text)


def test_empty_output_is_refused():
    with pytest.raises(sizing.SizingError):
        sizing.pair_gm("")


# FILTER FORMULAS

# DEFAULTS OF THE VERILOG-A MODEL

def model_text(zin_low="452.0", input_cm="0.934", loaded_cm="0.976", supply="3.39e-05", go_id=6e-07) -> str:
    text = op_text({"gr": 55e-6, "g1": 55e-6, "g2": 60e-6, "go": 56e-6})
    text = text.replace("xgo.xpair.xa1.msky130_fd_pr__nfet_01v8 = 6e-07", f"xgo.xpair.xa1.msky130_fd_pr__nfet_01v8 = {go_id}")
    for name, value in (("zin_low", zin_low), ("input_cm", input_cm), ("loaded_cm", loaded_cm), ("supply", supply)):
        if value is not None:
            text += f"{name} = {value}\n"
    return text


def test_model_defaults_by_hand():
    found = sizing.model_defaults(model_text())
    assert found["gm"] == pytest.approx(55e-6)
    assert found["rloss"] == pytest.approx(452.0 / (1 - 55e-6 * 452.0))
    assert found["itail"] == pytest.approx(7 * 6e-7 + 6e-7)
    assert found["vcm"] == pytest.approx(0.934)
    assert found["gcm"] == pytest.approx(0.5e-6 / 0.042)
    assert found["isupply"] == pytest.approx(3.39e-5)
    assert (found["f0"], found["q"]) == (sizing.F3DB, sizing.Q)


@pytest.mark.parametrize("zin_low, good", [(1 / 55e-6 * 0.999, True), (1 / 55e-6 * 1.001, False), (1e-3, True),
                                           (-1e-3, False)])
def test_zin_at_1_khz_just_inside_and_past_1_over_gm(zin_low, good):
    if good:
        assert sizing.model_defaults(model_text(zin_low=f"{zin_low:.9g}"))["rloss"] > 0
    else:
        with pytest.raises(sizing.SizingError, match="not below 1/gm"):
            sizing.model_defaults(model_text(zin_low=f"{zin_low:.9g}"))


@pytest.mark.parametrize("input_cm, loaded_cm, good", [("0.934", "0.9341", True), ("0.934", "0.934", False),
                                                       ("0.9341", "0.934", False)])
def test_common_mode_must_rise_with_current_in_either_order(input_cm, loaded_cm, good):
    if good:
        assert sizing.model_defaults(model_text(input_cm=input_cm, loaded_cm=loaded_cm))["gcm"] > 0
    else:
        with pytest.raises(sizing.SizingError, match="did not rise"):
            sizing.model_defaults(model_text(input_cm=input_cm, loaded_cm=loaded_cm))


@pytest.mark.parametrize("edit, words", [
    ({"zin_low": None}, "0 values of zin_low"),
    ({"supply": "3.3x-05"}, "unreadable supply"),
    ({"input_cm": None}, "0 values of input_cm"),
    ({"go_id": "six"}, "unreadable id of xgo"),
])
def test_missing_or_garbled_model_figure_is_refused(edit, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.model_defaults(model_text(**edit))


def test_model_figure_printed_twice_is_refused():
    with pytest.raises(sizing.SizingError, match="2 values of supply"):
        sizing.model_defaults(model_text() + "supply = 3.4e-05\n")


def test_missing_tail_current_is_refused():
    text = "\n".join(line for line in model_text().splitlines() if not line.startswith("id @m.xdut.xgo"))
    with pytest.raises(sizing.SizingError, match="no drain current of xgo"):
        sizing.model_defaults(text + "\n")


def test_maximally_flat_capacitors():
    """56 uS at 1 MHz and Q = 0.707: C3 = gm / (sqrt 2 w0) = 6.30 pF and C2 = C3 / 2."""
    c3, c2 = sizing.capacitors(56e-6, 1e6)
    assert c3 == pytest.approx(6.302e-12, rel=1e-3)
    assert c2 == pytest.approx(c3 / 2)
    assert sizing.f0_of(56e-6, c2, c3) == pytest.approx(1e6)


def test_zin_at_resonance_is_one_over_g():
    gm, c3, c2 = 56e-6, 6.3e-12, 3.15e-12
    f0 = sizing.f0_of(gm, c2, c3)
    assert abs(sizing.zin(f0, gm, gm, c2, c3)) == pytest.approx(1 / gm)
    assert abs(sizing.zin(1e5, gm, gm, c2, c3)) == pytest.approx(2 * math.pi * 1e5 * 2 * c3 / gm ** 2, rel=0.02)


# THE SCHEMATIC

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lowpass")
    netlist = sizing.write_netlist(folder / "spice" / "lowpass.spice")
    text = ngspice(folder, sizing.op_deck(netlist))
    return folder, netlist, sizing.pair_gm(text)


@pytest.mark.parametrize("drawn, target", [(0.9e6, 1.0e6), (1.1e6, 1.0e6)])
def test_f0_is_scaled_by_the_measured_shortfall(drawn, target):
    assert sizing.f0_for(target, drawn, 1.05e6) == pytest.approx(1.05e6 * target / drawn)


def test_missing_or_garbled_f3db_is_refused():
    with pytest.raises(sizing.SizingError):
        sizing.read_f3db("f3db = \n")
    with pytest.raises(sizing.SizingError):
        sizing.read_f3db("")
    with pytest.raises(sizing.SizingError):
        sizing.read_f3db("f3db = 9.9e5O\n")


def test_committed_unit_is_sized_from_the_operating_point(schematic):
    """The committed unit is the fixed point of the sizing on the extracted netlist, which signoff's centring row
    holds. Without the wiring the schematic reads the recorded SCHEMATIC_F3DB, within 0.3 %, so a unit moved by
    1 % (2 % of capacitance) without a new sizing fails here too."""
    folder, netlist, _ = schematic
    f3db = sizing.read_f3db(ngspice(folder, sizing.f3db_deck(netlist)))
    assert f3db == pytest.approx(sizing.SCHEMATIC_F3DB, rel=0.003)


def test_decks_include_the_netlist_by_its_whole_path():
    """ngspice runs in a folder of its own, so a netlist given relative to the project must reach it whole."""
    deck = sizing.f3db_deck(Path("build/extracted/lowpass.spice"))
    included = [line.split(maxsplit=1)[1] for line in deck.splitlines() if line.startswith(".include")]
    assert included == [str((Path.cwd() / "build/extracted/lowpass.spice").resolve())]


def test_zin_matches_ac(schematic):
    """ngspice's .ac of the schematic against the formula at 100 kHz and at f0. C2 and C3 swapped would halve
    Zin at 100 kHz, and Zin at f0 is 1/gm, which half or twice the gm would double or halve."""
    folder, netlist, gms = schematic
    gm = sizing.gyrator_gm(gms)
    side = sizing.committed_unit()
    c3 = sizing.C3_UNITS * sizing.unit_capacitance(side)
    c2 = sizing.C2_UNITS * sizing.unit_capacitance(side)
    f0 = sizing.f0_of(gm, c2, c3)
    deck = sizing.ac_deck(netlist, "lowpass input impedance", [
        "ac dec 200 1e4 1e7",
        "let z = mag(v(inp) - v(inn))",
        "meas ac low find z at=1e5",
        f"meas ac peak find z at={f0:.6g}",
        'echo "zin_low = $&low"',
        'echo "zin_f0 = $&peak"',
    ])
    text = ngspice(folder, deck)
    low, peak = figures(text, "zin_low")[0], figures(text, "zin_f0")[0]
    assert low == pytest.approx(abs(sizing.zin(1e5, gm, gms["gr"], c2, c3)), rel=0.05)
    assert peak == pytest.approx(1 / gms["gr"], rel=0.1)


# FAILURES OF THE SCRIPT

def run_script(*arguments, **environment):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "designs/lowpass/sizing.py"), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def one_line_failure(run) -> str:
    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("sizing: "), run.stderr
    return lines[0]


def test_unset_pdk_root_is_refused():
    assert "PDK_ROOT is not set" in one_line_failure(run_script())


def test_wrong_pdk_root_is_refused(tmp_path):
    assert "no kit library" in one_line_failure(run_script(PDK_ROOT=str(tmp_path)))


def test_missing_ngspice_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="no ngspice on PATH"):
        sizing.ngspice("title\n.end\n")


def test_failed_ngspice_run_is_refused():
    with pytest.raises(sizing.SizingError, match="ngspice failed"):
        sizing.ngspice("title\nxbroken 1 0 no_such_cell\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("name", ["lowpass.txt", "folder"])
def test_wrong_netlist_name_is_refused(tmp_path, name):
    (tmp_path / "folder").mkdir()
    assert "must be a .spice file" in one_line_failure(run_script("--netlist", str(tmp_path / name)))
    assert not (tmp_path / "lowpass_cells").exists()


def test_unwritable_netlist_is_refused(tmp_path):
    (tmp_path / "file").write_text("")
    assert "cannot write" in one_line_failure(run_script("--netlist", str(tmp_path / "file" / "lowpass.spice")))


def test_netlist_on_a_folder_is_refused(tmp_path):
    (tmp_path / "lowpass.spice").mkdir()
    line = one_line_failure(run_script("--netlist", str(tmp_path / "lowpass.spice")))
    assert line == f"sizing: --netlist {tmp_path / 'lowpass.spice'}: is a folder; give the .spice file to write"
    assert not (tmp_path / "lowpass_cells").exists()


@pytest.mark.parametrize("which", ["schematic", "extracted"])
def test_input_netlist_that_is_a_folder_is_named_a_folder(tmp_path, monkeypatch, which):
    monkeypatch.setattr(sizing, "models", lambda: tmp_path / "sky130.lib.spice")
    schematic, extracted = tmp_path / "lowpass.spice", tmp_path / "extracted.spice"
    schematic.write_text("* lowpass\n")
    folder = {"schematic": schematic, "extracted": extracted}[which]
    folder.unlink(missing_ok=True)
    folder.mkdir()
    monkeypatch.setattr(sizing, "NETLIST", schematic)
    with pytest.raises(sizing.SizingError, match=f"^{re.escape(str(folder))} is a folder, not a netlist$"):
        sizing.size(extracted)
    folder.rmdir()
    with pytest.raises(sizing.SizingError, match=f"^{re.escape(str(folder))} is missing"):
        sizing.size(extracted)
