import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

from simulate import MODELS, ROOT

SPEC = importlib.util.spec_from_file_location("sizing", ROOT / "designs/lowpass/sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

# The kit's spinit sets ng_nomodcheck, which lets a device in a broken bin simulate, so every run here unsets it.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nunset ng_nomodcheck\n"
SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
CONTROL = [
    ".control",
    'echo "nomodcheck = $?ng_nomodcheck"',
    "op",
    "let supply = -i(vsupply)",
    'echo "supply = $&supply"',
    ".endc",
    ".end",
]
CHECKING = re.compile(r"^Checking parameters for BSIM \S+ model (\S+)")
FATAL = re.compile(r"\bfatal\b", re.I)
SUPPLY_LINE = re.compile(r"^supply = (\S+)$", re.M)


# RUN AND VERDICT

def run(folder: Path, deck: str, spiceinit: str = SPICEINIT, program: str = "ngspice") -> tuple[int | None, str]:
    """ngspice's exit code and its whole output, or None and the reason when it could not run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, f"ngspice did not run: {error}"
    return done.returncode, done.stdout + done.stderr


def faults(code: int | None, text: str) -> list[str]:
    """Every reason to refuse the run; an empty list only for a converged op with the model check on."""
    found = []
    model = "no model named"
    for line in text.splitlines():
        checking = CHECKING.match(line)
        if checking:
            model = checking[1]
        elif FATAL.search(line):
            found.append(f"{model}: {line.strip()}")

    if code is None:
        found.append(text.strip() or "ngspice did not run")
    elif code != 0:
        found.append(f"ngspice exited with {code}")
    if "aborted" in text:
        found.append("the operating point was aborted")
    if not re.search(r"^nomodcheck = 0$", text, re.M):
        found.append("the model check was not on")

    supplies = SUPPLY_LINE.findall(text)
    try:
        if len(supplies) != 1 or not math.isfinite(float(supplies[0])):
            raise ValueError
    except ValueError:
        found.append(f"no operating point: supply current {supplies or 'missing'}")
    return found


# DECKS

def block_deck(netlist: Path, corner: str) -> str:
    """The block with the sources of the sizing operating point."""
    return "\n".join([
        f"lowpass operating point at {corner} with the model check on",
        f".lib {MODELS} {corner}",
        ".temp 27",
        f".include {netlist}",
        f"vsupply vdd 0 {SUPPLY[corner]}",
        "iinp 0 inp 0",
        "iinn 0 inn 0",
        "voutp outp 0 0.9",
        "voutn outn 0 0.9",
        "xdut inp inn outp outn vdd 0 lowpass",
        sizing.NODESET,
        sizing.OPTIONS,
        *CONTROL,
    ]) + "\n"


def pfet_deck(corner: str, w: float, l: float) -> str:
    return "\n".join([
        f"pfet_01v8 w={w} l={l} at {corner} with the model check on",
        f".lib {MODELS} {corner}",
        "vsupply s 0 1.8",
        "vgate g 0 0",
        "vdrain d 0 0",
        f"xm d g s s sky130_fd_pr__pfet_01v8 w={w} l={l}",
        *CONTROL,
    ]) + "\n"


# WHOLE BLOCK

@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    return sizing.write_netlist(tmp_path_factory.mktemp("schematic") / "lowpass.spice")


# ngspice stops at the first device that fails its check, so a failing corner names one device only.
@pytest.mark.parametrize("corner", sorted(SUPPLY))
def test_block_sits_in_valid_bins(netlist, tmp_path, corner):
    code, text = run(tmp_path, block_deck(netlist, corner))
    found = faults(code, text)
    assert not found, "\n".join(found)


# THE CHECK ITSELF

@pytest.mark.parametrize("w, valid", [(0.42, False), (0.46, False), (0.47, True)])
def test_start_up_pull_up_at_ss(tmp_path, w, valid):
    """At l = 20 um and ss the bin's Pclm turns negative below w = 0.47 um, and 0.42 um was the first lp_su_pull."""
    code, text = run(tmp_path, pfet_deck("ss", w, 20))
    found = faults(code, text)
    if valid:
        assert not found, "\n".join(found)
    else:
        assert any("pshort_model.41" in fault and "Pclm" in fault for fault in found), found


def test_check_switched_off_is_refused(tmp_path):
    spiceinit = SPICEINIT.replace("unset ng_nomodcheck", "set ng_nomodcheck")
    code, text = run(tmp_path, pfet_deck("ss", 0.42, 20), spiceinit)
    assert code == 0
    assert faults(code, text) == ["the model check was not on"]


def test_missing_ngspice_is_refused(tmp_path):
    code, text = run(tmp_path, pfet_deck("tt", 0.5, 20), program=str(tmp_path / "no_ngspice"))
    assert code is None
    assert faults(code, text)


def test_unknown_subcircuit_is_refused(tmp_path):
    code, text = run(tmp_path, pfet_deck("tt", 0.5, 20).replace("sky130_fd_pr__pfet_01v8", "no_such_device"))
    assert faults(code, text)


GOOD = "nomodcheck = 0\nsupply = 3.388E-05\n"


def test_good_output_passes():
    assert faults(0, GOOD) == []


@pytest.mark.parametrize("code, text", [
    (0, ""),
    (-11, GOOD),
    (1, GOOD),
    (0, GOOD.replace("3.388E-05", "3.388E-O5")),
    (0, GOOD.replace("3.388E-05", "nan")),
    (0, GOOD.replace("supply = 3.388E-05\n", "supply = \n")),
    (0, GOOD + GOOD.splitlines()[1] + "\n"),
    (0, GOOD.replace("nomodcheck = 0", "nomodcheck = 1")),
    (0, "op simulation(s) aborted\n" + GOOD),
    (0, "Checking parameters for BSIM 4.5 model xm:pshort_model.41\nFatal: Pclm = -0.00102272 is not positive.\n"
        + GOOD),
], ids=["empty", "crash", "exit code", "garbled", "nan", "no value", "twice", "check off", "aborted", "fatal"])
def test_bad_output_is_refused(code, text):
    assert faults(code, text)


def test_fatal_names_the_bin():
    text = "Checking parameters for BSIM 4.5 model xdut.xsup1.xm1:pshort_model.41\nFatal: Pclm = -0.001 is not positive.\n"
    assert faults(0, text + GOOD) == ["xdut.xsup1.xm1:pshort_model.41: Fatal: Pclm = -0.001 is not positive."]
