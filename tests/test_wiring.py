import importlib.util
import subprocess
import sys

import pytest

from simulate import ROOT

SPEC = importlib.util.spec_from_file_location("wiring", ROOT / "designs/lowpass/wiring.py")
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)

NETLIST = """* extracted
.subckt lowpass inp inn outp outn vdd vss
X0 inp inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
C0 inp vss 2.5e-13
C1 inn inp 2.1e-13
C2 vss inn 250f
C3 inp vss 0.01p
.ends
"""


def test_couplings_add_up_in_either_order_of_the_nets():
    pairs = wiring.couplings(NETLIST)
    assert pairs == pytest.approx({("inp", "vss"): 2.6e-13, ("inn", "inp"): 2.1e-13, ("inn", "vss"): 2.5e-13})


@pytest.mark.parametrize("first, second", [(2.6e-13, 2.1e-13), (2.1e-13, 2.6e-13)])
def test_largest_share_is_found_in_either_order(first, second):
    pairs = {("inp", "vss"): first, ("inn", "inp"): second}
    (node, total, net, share), = wiring.node_table(pairs, ("inp",))
    assert total == pytest.approx(first + second)
    assert (net, share) == (("vss", first) if first > second else ("inn", second))


@pytest.mark.parametrize("text, match", [
    ("", "no capacitor"),
    (".subckt x a\nX0 a b nfet\n.ends\n", "no capacitor"),
    ("C0 inp vss\n", "without two nets"),
    ("C0 inp vss 2.5e-1O\n", "unreadable"),
    ("C0 inp vss 2.5meg\n", "unreadable"),
    ("C0 inp vss 1.2.3f\n", "unreadable"),
    ("C0 inp vss .\n", "unreadable"),
    ("C0 inp vss 1..5p\n", "unreadable"),
    ("C0 inp vss 1e\n", "unreadable"),
    ("C0 inp vss 2.5e-13\x00\n", "not a text netlist"),
])
def test_garbled_netlist_is_refused(text, match):
    with pytest.raises(wiring.WiringError, match=match):
        wiring.couplings(text)


def test_node_without_capacitance_is_refused():
    with pytest.raises(wiring.WiringError, match="no capacitance on sm1"):
        wiring.node_table({("inp", "vss"): 1e-13}, ("inp", "sm1"))


def test_readable_values_are_taken():
    pairs = wiring.couplings("C0 a b .5f\nC1 a c 5.f\nC2 a d 1E-15\nC3 a e 2.5e+0f\n")
    assert pairs == pytest.approx({("a", "b"): 0.5e-15, ("a", "c"): 5e-15, ("a", "d"): 1e-15, ("a", "e"): 2.5e-15})


def run(netlist):
    return subprocess.run([sys.executable, str(ROOT / "designs/lowpass/wiring.py"), str(netlist)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("data", [
    b"\x00\x06\x00\x02\x02X\x00\x1c\x01\x02\xe6\x0c\x00\x0c",
    b"C0 inp vss 2.5e-13\n\x00\x06\x00\x02\x02X\n",
    "C0 inp vss 1.2.3f\n".encode(),
])
def test_binary_or_garbled_netlist_fails_in_one_line(tmp_path, data):
    (tmp_path / "lowpass.spice").write_bytes(data)
    result = run(tmp_path / "lowpass.spice")
    assert result.returncode == 1 and result.stdout == "", result.stdout
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("wiring: "), result.stderr


def test_missing_netlist_fails_in_one_line(tmp_path):
    result = run(tmp_path / "gone.spice")
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1 and result.stderr.startswith("wiring: ")
