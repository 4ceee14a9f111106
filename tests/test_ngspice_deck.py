import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from simulate import FIGURE, ROOT

FOLDER = ROOT / "designs/lowpass/ngspice"
DECK = FOLDER / "lowpass_ac.sp"
INIT = FOLDER / ".spiceinit"
EXTRACTED = ROOT / "build/extracted/lowpass.spice"
OSDI = ROOT / "build/va/lowpass.osdi"
NAMES = ("idd_ua", "model_idd_ua", "f3db_mhz", "gain100k_db", "model_f3db_mhz", "model_gain100k_db")

# signoff run of signoff/lowpass.toml at commit 51c18a2, tt and 27 C, on Magic's extraction with capacitance only:
# f3db, the gain at 100 kHz and the supply current from the ac bench, the model's f3db from the model bench.
# Relative tolerances, and absolute in dB for the gain.
SIGNOFF = {"f3db_mhz": 0.994338, "gain100k_db": -0.220562, "idd_ua": 33.9266, "model_f3db_mhz": 0.9888018}
TOLERANCE = {"f3db_mhz": 1e-3, "gain100k_db": 1e-3, "idd_ua": 1e-3, "model_f3db_mhz": 1e-3}


class DeckError(Exception):
    pass


def run_deck(folder: Path, deck: Path = DECK, environment: dict[str, str] | None = None) -> str:
    """What ngspice prints for deck, started in folder. ngspice reads the .spiceinit beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ if environment is None else environment, HOME=str(folder))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=300)
    if run.returncode != 0:
        raise DeckError(f"ngspice exit {run.returncode}: {(run.stdout + run.stderr)[-1500:]}")
    return run.stdout


def deck_figures(text: str) -> dict[str, float]:
    found = {}
    for name in NAMES:
        values = [value for key, value in FIGURE.findall(text) if key == name]
        if len(values) != 1:
            raise DeckError(f"{name} printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise DeckError(f"{name} = {values[0]} is not a number") from None
    return found


def capacitance_only(text: str) -> None:
    """signoff extract signoff/lowpass_centre.toml writes the same file with wire resistance, 0.6 % lower in f3db."""
    resistors = len(re.findall(r"^R", text, re.M))
    if resistors:
        raise DeckError(f"the extracted netlist holds {resistors} wire resistors; make extracted writes the one "
                        "with capacitance only")


def tree(folder: Path, init: str, netlist: bool = True) -> Path:
    """A copy of the deck with init as its .spiceinit, the model's wrapper, the compiled model and, where asked, the
    extracted netlist, laid out as in the project."""
    assert OSDI.is_file(), f"{OSDI} is missing; make model writes it"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extracted writes it"
    for part in ("designs/lowpass/ngspice", "build/va", "build/extracted"):
        (folder / part).mkdir(parents=True)
    shutil.copy(DECK, folder / "designs/lowpass/ngspice")
    (folder / "designs/lowpass/ngspice/.spiceinit").write_text(init)
    shutil.copy(ROOT / "designs/lowpass/lowpass_model.spice", folder / "designs/lowpass")
    shutil.copy(OSDI, folder / "build/va")
    if netlist:
        shutil.copy(EXTRACTED, folder / "build/extracted")
    return folder / "designs/lowpass/ngspice/lowpass_ac.sp"


def printed(**values) -> str:
    return "".join(f"{name} = {value}\n" for name, value in values.items())


# THE DECK AGAINST SIGNOFF

def test_deck_reads_signoffs_figures(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extracted writes it"
    assert OSDI.is_file(), f"{OSDI} is missing; make model writes it"
    capacitance_only(EXTRACTED.read_text())
    found = deck_figures(run_deck(tmp_path))
    for name, figure in SIGNOFF.items():
        if name.endswith("_db"):
            assert found[name] == pytest.approx(figure, abs=TOLERANCE[name]), name
        else:
            assert found[name] == pytest.approx(figure, rel=TOLERANCE[name]), name


def test_deck_stops_without_the_extracted_netlist(tmp_path):
    deck = tree(tmp_path / "tree", INIT.read_text(), netlist=False)
    with pytest.raises(DeckError, match="Could not find include file ../../../build/extracted/lowpass.spice"):
        run_deck(tmp_path / "run", deck)


def test_deck_stops_without_pdk_root(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    with pytest.raises(DeckError, match="PDK_ROOT"):
        run_deck(tmp_path, environment=environment)


@pytest.mark.parametrize("init", ["set num_threads=1\n", "set num_threads=1\nset ngbehavior=hs\n"],
                         ids=["unset", "hs"])
def test_deck_stops_without_the_kits_behaviour(tmp_path, init):
    deck = tree(tmp_path / "tree", init)
    with pytest.raises(DeckError, match="lowpass_ac.sp: ngbehavior"):
        run_deck(tmp_path / "run", deck)


def test_init_is_the_kits_then_signoffs():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit"
    assert kit.is_file(), f"{kit} is missing"
    settings = [line.strip() for line in INIT.read_text().splitlines() if line.strip() and not line.startswith("*")]
    own = [line.strip() for line in kit.read_text().splitlines() if line.strip() and not line.startswith("*")]
    assert settings[:len(own)] == own
    assert settings[len(own):len(own) + 2] == ["set num_threads=1", "unset ng_nomodcheck"]


# FIGURES AND NETLIST

def test_every_figure_is_read():
    text = printed(idd_ua=33.9, model_idd_ua=33.9, f3db_mhz=0.995, gain100k_db=-0.22, model_f3db_mhz=0.989,
                   model_gain100k_db=-0.215)
    assert deck_figures(text)["f3db_mhz"] == 0.995
    assert deck_figures(text)["model_gain100k_db"] == -0.215


@pytest.mark.parametrize("text", [
    printed(idd_ua=33.9, model_idd_ua=33.9, gain100k_db=-0.22, model_f3db_mhz=0.989, model_gain100k_db=-0.215),
    printed(idd_ua=33.9, model_idd_ua=33.9, f3db_mhz=0.995, gain100k_db=-0.22, model_f3db_mhz=0.989,
            model_gain100k_db=-0.215) + "f3db_mhz = 0.995\n",
    printed(idd_ua=33.9, model_idd_ua=33.9, f3db_mhz="0.99S", gain100k_db=-0.22, model_f3db_mhz=0.989,
            model_gain100k_db=-0.215),
    "idd_ua = \n",
    "",
], ids=["missing", "doubled", "garbled", "empty value", "nothing"])
def test_missing_doubled_or_garbled_figure_is_refused(text):
    with pytest.raises(DeckError):
        deck_figures(text)


def test_netlist_with_wire_resistance_is_refused():
    capacitance_only(".subckt lowpass inp inn outp outn vdd vss\nC0 inp vss 1.2f\n.ends lowpass\n")
    with pytest.raises(DeckError, match="1 wire resistors"):
        capacitance_only(".subckt lowpass inp inn outp outn vdd vss\nR0 inp inp__1 12.5\n.ends lowpass\n")
