import copy
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Canvas, Cell
from ..devices import MOS, Row
from ..route import spread, cut
from ..tech import rule
from . import cell_name, choice, length_nm, refuse

KINDS = {
    "ptap": {"implant": tech.PSDM, "well": None},
    "ntap": {"implant": tech.NSDM, "well": tech.NWELL},
}
DEFAULT_WIDTH = 0.41
MIN_INNER = 1000
MOST_INNER = 1000.0           # um, each side of a lone ring's inner box, as the longest resistor segment
# The ring holds one row of contacts along the middle of its tap, so a wider tap adds area and no contacts.
WIDEST_RING = 10.0            # um, tap width of any guard ring
RING_MARGIN = 400                                            # metal and poly clearance inside the ring
RING_IMPLANT = 2 * rule("implant_diff") + rule("implant_space")


def ring_width_nm(value, parameter: str = "width") -> int:
    width = length_nm(parameter, value, WIDEST_RING,
                      f"is over {WIDEST_RING} um, the widest guard ring tap that kotprim draws", "tap_width")
    if width < rule("licon") + 2 * rule("diff_licon") or width < rule("mcon") + 2 * rule("m1_mcon"):
        refuse(parameter, value, "leaves no room for a contact across the ring")
    return width


def draw_ring(canvas: Canvas, inner: kdb.Box, kind: str, width: int, net: str) -> kdb.Box:
    """A closed tap ring around `inner`, with contacts, li and met1 all round; returns its outer box."""
    outer = inner.enlarged(width, width)
    ring = kdb.Region(outer) - kdb.Region(inner)
    canvas.region(tech.TAP, ring)
    grow = rule("implant_diff")
    implant = kdb.Region(outer.enlarged(grow, grow)) - kdb.Region(inner.enlarged(-grow, -grow))
    canvas.region(KINDS[kind]["implant"], implant)

    # SIDES
    bottom = (outer.left, outer.bottom, outer.right, inner.bottom)
    top = (outer.left, inner.top, outer.right, outer.top)
    left = (outer.left, inner.bottom, inner.left, inner.top)
    right = (inner.right, inner.bottom, outer.right, inner.top)
    for side in (bottom, top, left, right):
        canvas.box(tech.LI, *side, net=net)
        canvas.box(tech.MET1, *side, net=net)

    # CONTACTS
    middle = width // 2
    for y in (outer.bottom + middle, outer.top - middle):
        y = y // tech.GRID * tech.GRID
        for x in spread(outer.left, outer.right, rule("tap_licon_end"), rule("licon"), rule("licon_space")):
            cut(canvas, tech.LICON, rule("licon"), x + rule("licon") // 2, y)
        for x in spread(outer.left, outer.right, rule("m1_mcon_end"), rule("mcon"), rule("mcon_space")):
            cut(canvas, tech.MCON, rule("mcon"), x + rule("mcon") // 2, y)
    for x in (outer.left + middle, outer.right - middle):
        x = x // tech.GRID * tech.GRID
        for y in spread(inner.bottom, inner.top, rule("licon_space"), rule("licon"), rule("licon_space")):
            cut(canvas, tech.LICON, rule("licon"), x, y + rule("licon") // 2)
        for y in spread(inner.bottom, inner.top, rule("mcon_space"), rule("mcon"), rule("mcon_space")):
            cut(canvas, tech.MCON, rule("mcon"), x, y + rule("mcon") // 2)
    canvas.label(tech.MET1, kdb.Box(*bottom), net)
    return outer


def ring_row(canvas: Canvas, diff: tuple[int, int, int, int], well: tech.Layer | None, width: int) -> tuple[kdb.Box, str]:
    """Closes a drawn MOS row in its own tap ring, the body port b; returns the cell's boundary and b's LEF use."""
    content = canvas.bbox("diff", "poly", "li1", "met1", "npc")
    inner = content.enlarged(RING_MARGIN, RING_MARGIN) + kdb.Box(*diff).enlarged(RING_IMPLANT, RING_IMPLANT)
    boundary = draw_ring(canvas, inner, "ntap" if well else "ptap", width, "b")
    if well:
        boundary = well_box(boundary)
        canvas.box(well, boundary.left, boundary.bottom, boundary.right, boundary.top)
    return boundary, "POWER" if well else "GROUND"


def well_box(outer: kdb.Box) -> kdb.Box:
    grow = rule("nwell_ntap")
    return outer.enlarged(grow, grow)


# LATCH-UP REACH
# Magic's latch-up rules grow the tap contacts by 14.915 um in square steps and want all diffusion inside, so a
# wide finger in a long row fails although the ring is closed. We keep every point within 14.9 um.
REACH = 14.9                         # um
LATCHUP = {"nfet_01v8": "LU.2", "pfet_01v8": "LU.3"}


def deepest(low: int, high: int, near: int, far: int) -> int:
    """How far a point of low..high can lie from the nearer of two contact edges, near below it and far above."""
    middle = (near + far) / 2
    if middle < low:
        return far - low
    if middle > high:
        return high - near
    return (far - near) // 2


def farthest_from_taps(canvas: Canvas, diff: tuple[int, int, int, int]) -> int:
    """How far the diffusion's farthest point lies from the ring's contacts, along x or y, in nm."""
    layout, top = canvas.layout, canvas.top
    tap = kdb.Region(top.shapes(layout.layer(tech.TAP.layer, tech.TAP.datatype)))
    licon = kdb.Region(top.shapes(layout.layer(tech.LICON.layer, tech.LICON.datatype)))
    contacts = [polygon.bbox() for polygon in (licon & tap).each()]
    x0, y0, x1, y1 = diff
    beside = [box for box in contacts if box.bottom < y1 and box.top > y0]
    over = [box for box in contacts if box.left < x1 and box.right > x0]
    left = max(box.right for box in beside if box.right <= x0)
    right = min(box.left for box in beside if box.left >= x1)
    bottom = max(box.top for box in over if box.top <= y0)
    top_edge = min(box.bottom for box in over if box.bottom >= y1)
    return min(deepest(x0, x1, left, right), deepest(y0, y1, bottom, top_edge))


def close_row(canvas: Canvas, row: Row, device: str, ring_width) -> tuple[Canvas, kdb.Box, str, int]:
    """Closes a MOS row in its own ring; returns the canvas, the boundary, b's LEF use and the latch-up reach."""
    boundary, use = ring_row(canvas, row.diff, MOS[device]["well"], ring_width_nm(ring_width, "ring_width"))
    return canvas, boundary, use, farthest_from_taps(canvas, row.diff)


class RingedRow:
    """build() and the latch-up reach of the MOS primitives, whose draw() ends in close_row()."""

    def within_reach(self, gates: int):
        """Refuses the finger width w of a row whose diffusion lies farther than REACH from the ring's contacts.

        The ring_width has its own ceiling, checked before. The contacts run along the middle of the ring's tap,
        so a wide ring moves them away from the row, and the refusal then also offers a narrower ring.
        """
        farthest = tech.um(self.draw()[3])
        if farthest <= REACH:
            return
        advice = "draw more fingers of a smaller w"
        least = tech.um(rule("tap_width"))
        if self.ring_width > least and tech.um(self.thinned(least).draw()[3]) <= REACH:
            advice += f", or a narrower ring (ring_width = {least} keeps it within reach)"
        refuse("w", self.w, f"leaves diffusion {farthest:.3f} um from the nearest contact of the guard ring in a row "
                            f"of {gates} gates of l = {self.l} um, over the {REACH} um of {LATCHUP[self.device]}; "
                            f"{advice}")

    def thinned(self, ring_width: float) -> "RingedRow":
        """The same row in a ring of another width, made without the constructor's checks."""
        row = copy.copy(self)
        object.__setattr__(row, "ring_width", ring_width)
        return row

    def build(self) -> Cell:
        canvas, boundary, use, _ = self.draw()
        cell = canvas.finish(list(self.ports), self.netlist(), boundary)
        cell.uses["b"] = use
        return cell


@dataclass(frozen=True)
class GuardRing:
    """A tap ring around an empty box of w by h um."""

    name: str
    w: float
    h: float
    kind: str = "ptap"
    width: float = DEFAULT_WIDTH

    def __post_init__(self):
        cell_name(self.name)
        choice("kind", self.kind, KINDS)
        for parameter in ("w", "h"):
            value = getattr(self, parameter)
            beyond = f"is over {MOST_INNER} um, the longest side of the inner box that kotprim draws"
            if length_nm(parameter, value, MOST_INNER, beyond) < MIN_INNER:
                refuse(parameter, value, f"must be at least {tech.um(MIN_INNER)} um so that every side holds a contact")
        ring_width_nm(self.width)

    ports = ("b",)

    def build(self) -> Cell:
        canvas = Canvas(self.name)
        inner = kdb.Box(0, 0, tech.nm(self.w), tech.nm(self.h))
        outer = draw_ring(canvas, inner, self.kind, ring_width_nm(self.width), "b")
        boundary = outer
        if KINDS[self.kind]["well"]:
            boundary = well_box(outer)
            canvas.box(tech.NWELL, boundary.left, boundary.bottom, boundary.right, boundary.top)
        netlist = f".subckt {self.name} b\n.ends {self.name}\n"
        cell = canvas.finish(list(self.ports), netlist, boundary)
        cell.uses["b"] = "POWER" if KINDS[self.kind]["well"] else "GROUND"
        return cell
