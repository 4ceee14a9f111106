from dataclasses import dataclass

KIT = "sky130"
DBU = 0.001        # um per database unit
GRID = 5           # manufacturing grid, in database units


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int
    label: int | None = None   # datatype of text on this layer
    pin: int | None = None     # datatype of pin shapes


NWELL = Layer("nwell", 64, 20, 5, 16)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20, 5, 16)
LICON = Layer("licon1", 66, 44)
NPC = Layer("npc", 95, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LI = Layer("li1", 67, 20, 5, 16)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20, 5, 16)
VIA1 = Layer("via", 68, 44)         # via1, named "via" in the kit's layer map
MET2 = Layer("met2", 69, 20, 5, 16)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20, 5, 16)
VIA3 = Layer("via3", 70, 44)
CAPM = Layer("capm", 89, 44)
MET4 = Layer("met4", 71, 20, 5, 16)
POLYRES = Layer("polyres", 66, 13)
RPM = Layer("rpm", 86, 20)
URPM = Layer("urpm", 79, 20)

LAYERS = {layer.name: layer for layer in
          (NWELL, DIFF, TAP, POLY, LICON, NPC, NSDM, PSDM, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, CAPM, MET4,
           POLYRES, RPM, URPM)}
ROUTING = ("li1", "met1", "met2", "met3", "met4")
ABSTRACT = ROUTING + ("met5",)     # layers of an abstract; kotprim draws no met5, but a block may obstruct it


@dataclass(frozen=True)
class Rule:
    name: str       # the kit's rule name
    value: int      # database units
    text: str


def _rules(*entries):
    return {key: Rule(name, value, text) for key, name, value, text in entries}


# Each value is the kit's periphery rule, in nm. Where two rules bear on one
# dimension the drawing takes the larger, noted beside it.
RULES = _rules(
    ("diff_width", "difftap.1", 150, "minimum diffusion width"),
    ("mos_width", "difftap.2", 420, "minimum transistor width"),
    ("diff_space", "difftap.3", 270, "minimum diffusion and tap spacing"),
    ("tap_width", "difftap.4", 290, "minimum tap width"),
    ("nwell_pdiff", "difftap.8", 180, "nwell enclosure of p+ diffusion"),
    ("nwell_ndiff", "difftap.9", 340, "nwell spacing to n+ diffusion"),
    ("nwell_ntap", "difftap.10", 180, "nwell enclosure of n-tap"),
    ("nwell_ptap", "difftap.11", 130, "nwell spacing to p-tap"),
    ("nwell_width", "nwell.1", 840, "minimum nwell width"),
    ("nwell_space", "nwell.2a", 1270, "minimum nwell spacing"),
    ("poly_width", "poly.1a", 150, "minimum poly width, so minimum gate length"),
    ("poly_space", "poly.2", 210, "minimum poly spacing"),
    ("poly_diff", "poly.4", 75, "poly on field to diffusion spacing"),
    ("poly_tap", "poly.5", 55, "poly to tap spacing"),
    ("sd_extension", "poly.7", 250, "diffusion extension beyond the gate"),
    ("endcap", "poly.8", 130, "poly extension beyond diffusion"),
    ("licon", "licon.1", 170, "contact size"),
    ("licon_space", "licon.2", 170, "contact spacing"),
    ("diff_licon", "licon.5a", 40, "diffusion enclosure of contact"),
    ("diff_licon_end", "licon.5c", 60, "diffusion enclosure of contact in one direction"),
    ("tap_licon_end", "licon.7", 120, "tap enclosure of contact in one direction"),
    ("poly_licon", "licon.8", 50, "poly enclosure of contact"),
    ("poly_licon_end", "licon.8a", 80, "poly enclosure of contact in one direction"),
    ("licon_gate", "licon.11", 55, "diffusion contact to gate spacing"),
    ("polycon_diff", "licon.14", 190, "poly contact to n+ diffusion spacing"),
    ("polycon_pdiff", "licon.9", 235, "poly contact to p+ diffusion spacing (licon.9 with psd.5a)"),
    ("npc_licon", "licon.15", 100, "npc enclosure of poly contact"),
    ("npc_difflicon", "licon.4", 90, "npc spacing to diffusion contact"),
    ("npc_width", "npc.1", 270, "minimum npc width"),
    ("npc_space", "npc.2", 270, "minimum npc spacing"),
    ("implant_width", "nsd.1", 380, "minimum nsdm and psdm width"),
    ("implant_space", "nsd.2", 380, "minimum nsdm and psdm spacing"),
    ("implant_diff", "nsd.5a", 125, "implant enclosure of diffusion and tap"),
    ("li_width", "li.1", 170, "minimum li width"),
    ("li_space", "li.3", 170, "minimum li spacing"),
    ("li_licon_end", "li.5", 80, "li enclosure of contact in one direction"),
    ("li_area", "li.6", 56100, "minimum li area, in nm2"),
    ("mcon", "ct.1", 170, "mcon size"),
    ("mcon_space", "ct.2", 190, "mcon spacing"),
    ("li_mcon", "ct.4", 0, "li enclosure of mcon"),
    ("m1_width", "m1.1", 140, "minimum met1 width"),
    ("m1_space", "m1.2", 140, "minimum met1 spacing"),
    ("m1_mcon", "m1.4", 30, "met1 enclosure of mcon"),
    ("m1_mcon_end", "m1.5", 60, "met1 enclosure of mcon on two adjacent sides"),
    ("m1_area", "m1.6", 83000, "minimum met1 area, in nm2"),
    ("via1", "via.1a", 150, "via1 size"),
    ("via1_space", "via.2", 170, "via1 spacing"),
    ("m1_via1", "via.4a", 55, "met1 enclosure of via1"),
    ("m1_via1_end", "via.5a", 85, "met1 enclosure of via1 on two adjacent sides"),
    ("m2_width", "m2.1", 140, "minimum met2 width"),
    ("m2_space", "m2.2", 140, "minimum met2 spacing"),
    ("m2_via1", "m2.4", 55, "met2 enclosure of via1"),
    ("m2_via1_end", "m2.5", 85, "met2 enclosure of via1 on two adjacent sides"),
    ("m2_area", "m2.6", 67600, "minimum met2 area, in nm2"),
    ("via2", "via2.1a", 200, "via2 size"),
    ("via2_space", "via2.2", 200, "via2 spacing"),
    ("m2_via2", "via2.4a", 85, "met2 enclosure of via2 on two adjacent sides (via2.4 is 40)"),
    ("m2_via2_all", "via2.4", 40, "met2 enclosure of via2"),
    ("m3_via2", "m3.4", 85, "met3 enclosure of via2 in the capacitor array's tabs, 20 nm over the 65 of m3.4"),
    ("m3_via2_all", "m3.4", 65, "met3 enclosure of via2"),
    ("m3_width", "m3.1", 300, "minimum met3 width"),
    ("m3_space", "m3.2", 300, "minimum met3 spacing"),
    ("m3_area", "m3.6", 240000, "minimum met3 area, in nm2"),
    ("via3", "via3.1", 200, "via3 size"),
    ("via3_space", "via3.2", 200, "via3 spacing"),
    ("m3_via3", "via3.5", 90, "met3 enclosure of via3 on two adjacent sides (via3.4 is 60)"),
    ("m3_via3_all", "via3.4", 60, "met3 enclosure of via3"),
    ("m4_via3", "m4.3", 65, "met4 enclosure of via3"),
    ("m4_width", "m4.1", 300, "minimum met4 width"),
    ("m4_space", "m4.2", 300, "minimum met4 spacing"),
    ("m4_area", "m4.4a", 240000, "minimum met4 area, in nm2"),
    ("wide_width", "m1.3ab", 3000, "width above which a metal line needs the wide spacing of m1.3ab to m4.5ab"),
    ("m1_wide_space", "m1.3ab", 280, "minimum met1 spacing to a line over 3 um wide"),
    ("m2_wide_space", "m2.3ab", 280, "minimum met2 spacing to a line over 3 um wide"),
    ("m3_wide_space", "m3.3cd", 400, "minimum met3 spacing to a line over 3 um wide"),
    ("m4_wide_space", "m4.5ab", 400, "minimum met4 spacing to a line over 3 um wide"),
    ("capm_width", "capm.1", 1000, "minimum capm width"),
    ("capm_space", "capm.2a", 840, "minimum capm spacing"),
    ("plate_space", "capm.2b", 1200, "minimum spacing of met3 bottom plates, each capm grown by capm.3"),
    ("m3_capm", "capm.3", 140, "met3 enclosure of capm"),
    ("capm_via3", "capm.4", 140, "capm enclosure of via3"),
    ("capm_other_via3", "capm.5", 140, "capm spacing to via3 outside it"),
    ("capm_via2", "capm.8", 140, "capm spacing to via2, 0.1 um from via2 grown by its 0.04 um enclosure (Magic)"),
    ("capm_other_m3", "capm.2b_a", 1340, "capm spacing to met3 of another plate, capm.2b plus capm.3 (Magic's MiM rule)"),
    # POLY RESISTORS
    ("prec_0p35", "rpm.1b", 350, "width of the 0p35 precision resistor"),
    ("prec_0p69", "rpm.1c", 690, "width of the 0p69 precision resistor"),
    ("prec_1p41", "rpm.1d", 1410, "width of the 1p41 precision resistor"),
    ("prec_2p85", "rpm.1e", 2850, "width of the 2p85 precision resistor"),
    ("prec_5p73", "rpm.1f", 5730, "width of the 5p73 precision resistor"),
    # Magic checks 0.35 um of body inside the two 0.08 um contact overlaps, so the 0.5 um that the kit's
    # generators allow fails it.
    ("prec_length", "P+ poly.1a", 510, "minimum precision resistor length"),
    ("prec_space", "poly.9", 480, "poly resistor spacing to poly, diffusion and tap"),
    ("rpm_width", "rpm.1a", 1270, "minimum rpm and urpm width"),
    ("rpm_prec", "rpm.3", 200, "rpm and urpm enclosure of the precision resistor"),
    ("npc_prec", "rpm.5", 95, "npc enclosure of the precision resistor"),
    ("slot_width", "licon.1b", 190, "width of a licon slot in a precision resistor"),
    ("slot_length", "licon.1c", 2000, "length of a licon slot in a precision resistor"),
    ("slot_space", "licon.2c", 510, "spacing of licon slots side by side"),
)


def rule(key: str) -> int:
    return RULES[key].value


def um(value_nm: int) -> float:
    return round(value_nm * DBU, 6)


def nm(value_um: float) -> int:
    return int(round(value_um / DBU))


def snap_up(value_nm: int) -> int:
    return -(-value_nm // GRID) * GRID


def text(value_um: float) -> str:
    """A length in um as a netlist writes it, every grid digit kept."""
    return f"{nm(value_um) * DBU:.3f}".rstrip("0").rstrip(".")


def on_grid(value_um: float) -> bool:
    return nm(value_um) % GRID == 0 and abs(nm(value_um) * DBU - value_um) < 1e-9
