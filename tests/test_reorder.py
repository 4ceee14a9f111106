import importlib.util
import re

import pytest

from simulate import MODELS, ROOT, ngspice

spec = importlib.util.spec_from_file_location("reorder", ROOT / "designs/lowpass/reorder.py")
reorder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reorder)

SCHEMATIC = """* two cells and a resistor chain
.subckt cell_pair d1 d2 g1 g2 s b
XA d1 g1 s b sky130_fd_pr__nfet_01v8 w=4 l=1
XB d2 g2 s b sky130_fd_pr__nfet_01v8 w=4 l=1
XDUM b b b b sky130_fd_pr__nfet_01v8 w=4 l=1
.ends cell_pair
.subckt cell_chain a b sub
XR1 a m sub sky130_fd_pr__res_high_po_1p41 l=10
XR2 m b sub sky130_fd_pr__res_high_po_1p41 l=10
.ends cell_chain
.subckt lowpass inp inn outp outn vdd vss
xpair outp outn inp inn tail vss cell_pair
xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xchain inp vdd vss cell_chain
XC1 inp inn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XC2 inn inp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends lowpass
"""

# The same block as Magic lists it: another order, drain and source exchanged, inner nets without names
EXTRACTED = """* lowpass, extracted by Magic
.subckt lowpass inp inn outp outn vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=1
X1 inn inp sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X2 net_7_1 vdd vss sky130_fd_pr__res_high_po_1p41 l=10
X3 net_3_9 inn outn vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=1
X4 net_3_9 vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=4
X5 inp net_7_1 vss sky130_fd_pr__res_high_po_1p41 l=10
X6 outp inp net_3_9 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=1
X7 inp inn sky130_fd_pr__cap_mim_m3_1 l=9 w=9
Cw0 inp inn 1.5e-15
Cw1 net_3_9 vss 2e-15
.ends lowpass
"""
ORDER = ["X6", "X3", "X0", "X4", "X5", "X2", "X7", "X1"]


def names(devices) -> list[str]:
    return [device.name for device in devices]


# PAIRING

def test_extracted_devices_take_the_schematic_order():
    schematic = reorder.schematic_devices(SCHEMATIC)
    assert names(schematic) == ["xpair.xa", "xpair.xb", "xpair.xdum", "xtail", "xchain.xr1", "xchain.xr2", "xc1",
                                "xc2"]
    assert schematic[0].nets == ("outp", "inp", "tail", "vss")
    assert names(reorder.pair(schematic, reorder.extracted_devices(EXTRACTED))) == ORDER


@pytest.mark.parametrize("swap", [False, True])
def test_either_order_of_the_extraction_gives_the_same_pairing(swap):
    lines = EXTRACTED.splitlines()
    devices = lines[2:10]
    text = "\n".join(lines[:2] + (devices[::-1] if swap else devices) + lines[10:])
    assert names(reorder.pair(reorder.schematic_devices(SCHEMATIC), reorder.extracted_devices(text))) == ORDER


def test_written_netlist_keeps_every_line(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    netlist = reorder.write(tmp_path / "schematic.spice", tmp_path / "extracted.spice", tmp_path / "out")
    lines = netlist.read_text().splitlines()
    assert sorted(lines) == sorted(EXTRACTED.splitlines())
    assert [line.split()[0] for line in lines if line.startswith("X")] == ORDER
    assert lines[1].startswith(".subckt lowpass") and lines[-1] == ".ends lowpass"
    assert f'extracted = "{netlist}"' in (tmp_path / "out/lowpass_paired.toml").read_text()


@pytest.mark.parametrize("old, new, match", [
    ("X6 outp inp net_3_9 vss", "X6 outp inn net_3_9 vss", "connected like"),
    ("X7 inp inn sky130_fd_pr__cap_mim_m3_1 l=9 w=9", "X7 inp inn sky130_fd_pr__cap_mim_m3_1 l=9 w=9.5",
     "connected like"),
    ("X1 inn inp sky130_fd_pr__cap_mim_m3_1 l=9 w=9\n", "", "8 kit devices and the extraction 7"),
    ("X2 net_7_1 vdd vss sky130_fd_pr__res_high_po_1p41", "X2 net_7_1 vdd vss sky130_fd_pr__res_xhigh_po_0p69",
     "connected like"),
    ("X4 net_3_9 vdd vss vss sky130_fd_pr__nfet_01v8", "X4 net_3_9 vdd vss sky130_fd_pr__nfet_01v8", "terminals"),
    ("X0 vss vss vss vss sky130_fd_pr__nfet_01v8", "X0 vss vss vss vss nfet_ideal", "not a kit device"),
    (".subckt lowpass", ".subckt highpass", "no lowpass subcircuit"),
])
def test_a_different_or_garbled_extraction_is_refused(old, new, match):
    assert old in EXTRACTED
    with pytest.raises(reorder.ReorderError, match=match):
        reorder.pair(reorder.schematic_devices(SCHEMATIC), reorder.extracted_devices(EXTRACTED.replace(old, new)))


def test_a_schematic_that_names_an_unknown_cell_is_refused():
    with pytest.raises(reorder.ReorderError, match="does not define"):
        reorder.schematic_devices(SCHEMATIC.replace("vss cell_chain", "vss cell_gone"))


def test_missing_netlist_is_refused(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    with pytest.raises(reorder.ReorderError, match="cannot read"):
        reorder.write(tmp_path / "schematic.spice", tmp_path / "extracted.spice", tmp_path / "out")


# DRAWS OF NGSPICE

def thresholds(folder, netlist: str, devices: list[str]) -> list[float]:
    """The mismatch threshold shift of each device under one seed of the kit's tt_mm."""
    control = [f'echo "shift{k} = $&@m.xdut.{name}.msky130_fd_pr__nfet_01v8[delvto]"'
               for k, name in enumerate(devices)]
    deck = "\n".join(["draws", f".lib {MODELS} tt_mm", ".option seed=5", netlist,
                      "xdut inp inn outp outn vdd 0 lowpass", "vdd vdd 0 1.8", "vinp inp 0 0.9", "vinn inn 0 0.9",
                      "voutp outp 0 1.2", "voutn outn 0 1.2", ".control", "op", *control, ".endc", ".end"])
    folder.mkdir()
    text = ngspice(folder, deck)
    return [float(value) for value in re.findall(r"^shift\d+ = (\S+)$", text, re.M)]


def test_ngspice_draws_in_netlist_order_so_reordering_pairs_the_draws(tmp_path):
    schematic = thresholds(tmp_path / "schematic", SCHEMATIC, ["xpair.xa", "xpair.xb", "xpair.xdum", "xtail"])
    order = reorder.pair(reorder.schematic_devices(SCHEMATIC), reorder.extracted_devices(EXTRACTED))
    paired = thresholds(tmp_path / "paired", reorder.reordered(EXTRACTED, order), ["x6", "x3", "x0", "x4"])
    unpaired = thresholds(tmp_path / "unpaired", EXTRACTED, ["x6", "x3", "x0", "x4"])
    assert len(schematic) == 4 and len(set(schematic)) == 4
    assert paired == schematic
    assert unpaired != schematic
