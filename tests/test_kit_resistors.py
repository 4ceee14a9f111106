import re

import pytest

from simulate import COMBINED, MODELS, figures, ngspice

TEMPERATURES = (-40, 27, 85)
CURRENT = 10e-6
SIZE = "l=20"          # both devices are the kit's 1p41 variants, w = 1.41 um


def deck() -> str:
    """One res_xhigh_po and one res_high_po of the same size, each fed a small current, at each temperature."""
    lines = ["kit resistors over temperature", f".lib {MODELS} tt",
             f"ixhigh 0 xh {CURRENT}", f"xxhigh xh 0 0 sky130_fd_pr__res_xhigh_po_1p41 {SIZE}",
             f"ihigh 0 hi {CURRENT}", f"xhigh hi 0 0 sky130_fd_pr__res_high_po_1p41 {SIZE}",
             ".control", f"foreach t {' '.join(map(str, TEMPERATURES))}", "option temp=$t", "op",
             f"let rx = v(xh)/{CURRENT}", f"let rh = v(hi)/{CURRENT}",
             'echo "xhigh_ohm = $&rx"', 'echo "high_ohm = $&rh"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def high_po_card() -> dict[str, float]:
    """The body's temperature coefficients and reference temperature, and the head of res_high_po, from the kit."""
    text = (COMBINED / "continuous/models_resistors.spice").read_text()
    block = text[text.index(".subckt  sky130_fd_pr__res_high_po "):]
    block = block[:block.index(".ends")]
    card = {}
    for key, pattern in {"tc1": r"\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)",
                         "tc2": r"\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)"}.items():
        found = re.search(pattern, text)
        assert found, f"no {key} of the poly body in the kit"
        card[key] = float(found.group(1))
    tnom = re.search(r"rbody_model r\s*\n\+ rsh = .*\n\+ tc1 = .* tnom = (\S+)", block)
    head = re.search(r"rhead_ps = (\S+)", block)
    assert tnom and head, "the kit's res_high_po card has changed its form"
    card["tnom"], card["rhead_ps"] = float(tnom.group(1)), float(head.group(1))
    return card


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    text = ngspice(tmp_path_factory.mktemp("kit_resistors"), deck())
    xhigh, high = figures(text, "xhigh_ohm"), figures(text, "high_ohm")
    assert len(xhigh) == len(high) == len(TEMPERATURES)
    return dict(zip(TEMPERATURES, xhigh)), dict(zip(TEMPERATURES, high))


def test_xhigh_po_reads_the_same_at_every_temperature(readings):
    """Its body is an expression of v(t1,t2), so ngspice makes it a B-source and drops the card's tc1 and tc2.

    The card's body coefficient, -2.47e-3 per K, would move it by about +17 % at -40 C and -14 % at 85 C.
    """
    xhigh, _ = readings
    for temperature in TEMPERATURES:
        assert xhigh[temperature] == pytest.approx(xhigh[27], rel=1e-3)
    assert xhigh[27] == pytest.approx(29.59e3, rel=0.01)


def test_high_po_follows_its_card(readings):
    _, high = readings
    card = high_po_card()
    weff = 1.41 - 0.001
    head = card["rhead_ps"] / (weff + 0.1558)
    for temperature, expected in zip(TEMPERATURES, (4.75e3, 4.88e3, 5.04e3)):
        assert high[temperature] == pytest.approx(expected, rel=0.005)
        step = temperature - card["tnom"]
        factor = 1 + card["tc1"] * step + card["tc2"] * step ** 2
        body_27 = (high[27] - head) / (1 + card["tc1"] * (27 - card["tnom"]) + card["tc2"] * (27 - card["tnom"]) ** 2)
        assert high[temperature] == pytest.approx(head + body_27 * factor, rel=1e-3)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        ngspice(tmp_path, deck().replace("sky130_fd_pr__res_high_po_1p41", "nokit_res"))
