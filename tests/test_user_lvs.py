import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from simulate import ROOT

TECH = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech"
MAGICRC = TECH / "magic/sky130A.magicrc"
SETUP = TECH / "netgen/sky130A_setup.tcl"
GDS = ROOT / "build/gds/lowpass.gds"
SCHEMATIC = ROOT / "build/spice/lowpass.spice"
PORTS = {"inp", "inn", "outp", "outn", "vdd", "vss"}
MATCH = "Circuits match uniquely."

# EXTRACTION AS A USER RUNS IT
EXTRACT = """gds read {gds}
load lowpass
extract path {folder}
extract all
ext2spice lvs
ext2spice -o {netlist}
quit -noprompt
"""


class LvsError(RuntimeError):
    pass


@dataclass
class Lvs:
    layout_ports: list[str]
    schematic_ports: list[str]
    verdict: str
    property_errors: bool
    seconds: float


def subckt_ports(text: str, name: str) -> list[str]:
    """Ports of the named subcircuit, continuation lines included."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise LvsError(f"no .subckt {name}")


def verdict(report: str) -> tuple[str, bool]:
    """Netgen's final result, and whether any cell had property errors, which it lists after the result."""
    found = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not found or not found[-1].strip():
        raise LvsError("netgen's report has no final result")
    return found[-1].strip(), "had property errors" in report


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise LvsError(f"{name} is not on the PATH")
    return path


def user_lvs(gds: Path, schematic: Path, folder: Path) -> Lvs:
    for path in (gds, schematic, MAGICRC, SETUP):
        if not path.is_file():
            raise LvsError(f"{path} is missing")
    magic, netgen = tool("magic"), tool("netgen")
    start = time.monotonic()
    netlist = folder / "lowpass_layout.spice"
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds, folder=folder, netlist=netlist))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    if run.returncode != 0 or not netlist.is_file():
        raise LvsError(f"magic wrote no netlist (exit {run.returncode}): {run.stdout[-500:]}{run.stderr[-500:]}")
    report = folder / "comp.out"
    run = subprocess.run([netgen, "-batch", "lvs", f"{netlist} lowpass", f"{schematic} lowpass", str(SETUP),
                          str(report)], cwd=folder, capture_output=True, text=True, timeout=300,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0 or not report.is_file():
        raise LvsError(f"netgen wrote no report (exit {run.returncode}): {run.stdout[-500:]}{run.stderr[-500:]}")
    result, property_errors = verdict(report.read_text())
    return Lvs(subckt_ports(netlist.read_text(), "lowpass"), subckt_ports(schematic.read_text(), "lowpass"), result,
               property_errors, time.monotonic() - start)


# THE BLOCK

def test_magic_and_netgen_match_the_block_with_the_kits_setup(tmp_path):
    lvs = user_lvs(GDS, SCHEMATIC, tmp_path)
    print(f"magic and netgen took {lvs.seconds:.1f} s")
    assert sorted(lvs.layout_ports) == sorted(lvs.schematic_ports) == sorted(PORTS)
    assert lvs.verdict == MATCH and not lvs.property_errors


def test_inner_net_drawn_as_a_pin_fails_the_match(tmp_path):
    """yp with a pin shape under its text, as the block was first drawn, becomes a seventh port."""
    drawn = kdb.Layout()
    drawn.read(str(GDS))
    top = drawn.top_cell()
    text = next(shape.text for shape in top.shapes(drawn.layer(69, 5)).each() if shape.text_string == "yp")
    top.shapes(drawn.layer(69, 16)).insert(kdb.Box(text.x - 200, text.y - 500, text.x + 200, text.y + 500))
    pinned = tmp_path / "pinned.gds"
    drawn.write(str(pinned))
    lvs = user_lvs(pinned, SCHEMATIC, tmp_path)
    assert sorted(lvs.layout_ports) == sorted(PORTS | {"yp"})
    assert lvs.verdict != MATCH


# FAILURES OF THE RUN

def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LvsError, match="magic is not on the PATH"):
        user_lvs(GDS, SCHEMATIC, tmp_path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LvsError, match="gone.gds is missing"):
        user_lvs(tmp_path / "gone.gds", SCHEMATIC, tmp_path)


def test_subcircuit_ports_run_over_continuation_lines():
    text = "* title\n.subckt other a\n.ends\n.subckt lowpass inp inn\n+ outp outn\n+ vdd vss\nx1 a b c\n.ends\n"
    assert subckt_ports(text, "lowpass") == ["inp", "inn", "outp", "outn", "vdd", "vss"]


def test_netlist_without_the_block_fails():
    with pytest.raises(LvsError, match="no .subckt lowpass"):
        subckt_ports(".subckt lowpass_model inp inn\n.ends\n", "lowpass")


@pytest.mark.parametrize("report", ["", "Final result: \n", "Circuits match uniquely.\n"])
def test_report_without_a_final_result_fails(report):
    with pytest.raises(LvsError, match="no final result"):
        verdict(report)


def test_property_errors_after_a_match_are_found():
    report = f"Final result: {MATCH}\n.\n\nThe following cells had property errors:\n lp_ntail\n"
    assert verdict(report) == (MATCH, True)
    assert verdict(f"Final result: {MATCH}\n.\n") == (MATCH, False)
