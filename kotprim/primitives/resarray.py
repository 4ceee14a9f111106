import re
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Canvas, Cell
from ..devices import BUS, BUS_PITCH
from ..route import spread
from ..tech import rule
from . import cell_name, choice, count, length_nm, refuse
from .guardring import DEFAULT_WIDTH, RING_MARGIN, draw_ring, ring_width_nm

DEVICES = {
    "res_xhigh_po": {"model": "sky130_fd_pr__res_xhigh_po", "marker": tech.URPM},
    "res_high_po": {"model": "sky130_fd_pr__res_high_po", "marker": tech.RPM},
}
# Each width of the kit, its rule, the suffix of the kit's sized device and the slots that rpm.1g to rpm.1k allow.
WIDTHS = {
    350: ("prec_0p35", "0p35", 1),
    690: ("prec_0p69", "0p69", 1),
    1410: ("prec_1p41", "1p41", 2),
    2850: ("prec_2p85", "2p85", 4),
    5730: ("prec_5p73", "5p73", 8),
}
JOINS = ("series", "parallel")
MOST_GROUPS = 8
MOST_SEGMENTS = 16
MOST_LENGTH = 1000                     # um, so that a row stays under a millimetre tall
LETTERS = "ABCDEFGH"
DUMMY = "."
GROUP = re.compile(r"[a-z][a-z0-9]*\Z")
HEAD = rule("poly_licon_end") + rule("slot_length")   # poly beyond the body at each end


def width_nm(value) -> int:
    names = [tech.RULES[key].name for key, _, _ in WIDTHS.values()]
    sizes = ", ".join(f"{tech.um(size):g}" for size in WIDTHS)
    wrong = f"is not one of the kit's precision resistor widths {sizes} um ({names[0]} to {names[-1]})"
    width = length_nm("w", value, tech.um(max(WIDTHS)), wrong)
    if width not in WIDTHS:
        refuse("w", value, wrong)
    return width


def group_names(value) -> list[str]:
    if isinstance(value, bool) or not isinstance(value, (int, list, tuple)):
        refuse("groups", value, "must be a count or a list of group names")
    if isinstance(value, int):
        count("groups", value, 1, MOST_GROUPS)
        return [letter.lower() for letter in LETTERS[:value]]
    if not 1 <= len(value) <= MOST_GROUPS:
        refuse("groups", value, f"must name 1 to {MOST_GROUPS} groups")
    for name in value:
        if not isinstance(name, str) or not GROUP.match(name):
            refuse("groups", value, f"{name!r} is no group name: lower-case letters and digits, starting with a letter")
    if len(set(value)) != len(value):
        refuse("groups", value, "names a group twice")
    return list(value)


def centroid_order(groups: int, segments: int) -> str:
    """The groups and their mirror image, repeated: every group shares the row's centre."""
    if groups == 1:
        return "A" * segments
    unit = LETTERS[:groups] + LETTERS[:groups][::-1]
    return unit * (segments // 2)


def check_order(value, names: list[str], segments: int) -> str:
    """A given order, refused unless each group has its segments and its centroid at the row's centre."""
    letters = LETTERS[:len(names)]
    if not isinstance(value, str) or not re.fullmatch(f"[{letters}]+", value):
        refuse("order", value, f"must be a string of the letters {letters}, one for each segment")
    for letter, name in zip(letters, names):
        if letter not in value:
            refuse("order", value, f"group {name} ({letter}) has no segments")
    for letter, name in zip(letters, names):
        found = value.count(letter)
        if found != segments:
            refuse("order", value, f"holds {found} segments of group {name} ({letter}), not {segments}")
    last = len(value) - 1
    for letter, name in zip(letters, names):
        places = [k for k, unit in enumerate(value) if unit == letter]
        if 2 * sum(places) != len(places) * last:
            centroid = sum(places) / len(places)
            refuse("order", value, f"puts the centroid of group {name} ({letter}) at strip {centroid:g}, not at the "
                                   f"row's centre {last / 2:g}, so the groups cannot share a centroid")
    return value


@dataclass(frozen=True)
class Strip:
    """One poly strip of the row and the nets at its two heads."""

    group: str | None        # None for a dummy
    bottom: str
    top: str


@dataclass(frozen=True)
class ResArray:
    """Precision poly resistors in one row of strips, groups interleaved on a common centroid."""

    name: str
    device: str = "res_xhigh_po"
    w: float = 0.69          # um, one of the kit's widths
    l: float = 10.0          # um, each segment
    segments: int = 2        # per group
    join: str = "series"     # how a group's segments are joined
    groups: int | list[str] = 2
    order: str | None = None     # letters A, B, ... for the groups in turn; by default a palindrome
    dummies: int = 1         # dummy strips at each end
    ring_width: float = DEFAULT_WIDTH

    def __post_init__(self):
        cell_name(self.name)
        choice("device", self.device, DEVICES)
        width_nm(self.w)
        length_nm("l", self.l, MOST_LENGTH, f"must be at most {MOST_LENGTH} um, the longest segment drawn",
                  "prec_length")
        count("segments", self.segments, 1, MOST_SEGMENTS)
        choice("join", self.join, JOINS)
        names = group_names(self.groups)
        if self.order is None:
            if len(names) > 1 and self.segments % 2:
                refuse("groups", self.groups, f"{len(names)} groups cannot share one centroid with an odd count of "
                                              f"segments ({self.segments}) each, which no mirrored row holds; make "
                                              f"segments even or give an order")
        else:
            check_order(self.order, names, self.segments)
        count("dummies", self.dummies, 1, 4)
        ring_width_nm(self.ring_width, "ring_width")

    @property
    def names(self) -> list[str]:
        return group_names(self.groups)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(f"{name}_{end}" for name in self.names for end in (1, 2)) + ("b",)

    @property
    def row(self) -> str:
        order = self.order or centroid_order(len(self.names), self.segments)
        return DUMMY * self.dummies + order + DUMMY * self.dummies

    @property
    def model(self) -> str:
        return f"{DEVICES[self.device]['model']}_{WIDTHS[tech.nm(self.w)][1]}"

    def chains(self) -> dict[str, list[tuple[int, str, str]]]:
        """Each group's strips from left to right, with the nets at the ends of each (first end, second end)."""
        chains = {}
        for letter, name in zip(LETTERS, self.names):
            places = [k for k, unit in enumerate(self.row) if unit == letter]
            if self.join == "parallel":
                chains[name] = [(k, f"{name}_1", f"{name}_2") for k in places]
                continue
            nodes = [f"{name}_1"] + [f"{name}_j{k}" for k in range(1, len(places))] + [f"{name}_2"]
            chains[name] = [(k, nodes[n], nodes[n + 1]) for n, k in enumerate(places)]
        return chains

    def strips(self) -> list[Strip]:
        """Every strip from left to right.

        A series chain enters its odd segments at the bottom and its even ones at the top.
        """
        strips = [Strip(None, "b", "b") for _ in self.row]
        for name, chain in self.chains().items():
            for n, (k, first, second) in enumerate(chain):
                if self.join == "series" and n % 2:
                    strips[k] = Strip(name, second, first)
                else:
                    strips[k] = Strip(name, first, second)
        return strips

    def build(self) -> Cell:
        w, l = tech.nm(self.w), tech.nm(self.l)
        canvas = Canvas(self.name)
        strips = self.strips()
        _, _, slots_allowed = WIDTHS[w]

        # STRIPS
        slots = spread(0, w, rule("poly_licon_end"), rule("slot_width"), rule("slot_space"))
        if len(slots) != slots_allowed:
            raise AssertionError(f"{len(slots)} licon slots in a {tech.um(w)} um head, the kit allows {slots_allowed}")
        border = slots[0]
        gap = tech.snap_up(max(rule("poly_space"), rule("slot_space") - 2 * border))
        pitch = w + gap
        lefts = [k * pitch for k in range(len(strips))]
        for x0 in lefts:
            canvas.box(tech.POLY, x0, -HEAD, x0 + w, l + HEAD)
            canvas.box(tech.POLYRES, x0, 0, x0 + w, l)
            for slot in slots:
                canvas.box(tech.LICON, x0 + slot, -rule("slot_length"), x0 + slot + rule("slot_width"), 0)
                canvas.box(tech.LICON, x0 + slot, l, x0 + slot + rule("slot_width"), l + rule("slot_length"))
        row = kdb.Box(lefts[0], -HEAD, lefts[-1] + w, l + HEAD)
        npc, marker = rule("npc_prec"), rule("rpm_prec")
        canvas.box(tech.NPC, row.left - npc, row.bottom - npc, row.right + npc, row.top + npc)
        canvas.box(DEVICES[self.device]["marker"], row.left - marker, row.bottom - marker, row.right + marker,
                   row.top + marker)
        if row.width() + 2 * marker < rule("rpm_width"):
            raise AssertionError(f"the {DEVICES[self.device]['marker'].name} box is under {rule('rpm_width')} nm wide")

        # TRACKS AT EACH END
        mcons = spread(0, w, rule("m1_mcon_end"), rule("mcon"), rule("mcon_space"))
        active = [k for k, strip in enumerate(strips) if strip.group]
        span = (lefts[active[0]], lefts[active[-1]] + w)
        # Port tracks run g1_1, g2_1, ... then ..., g2_2, g1_2 from the row outwards, so that the two ends of every
        # group together lie as far from their heads as those of any other group.
        port_order = [f"{name}_1" for name in self.names] + [f"{name}_2" for name in reversed(self.names)]
        ends = {}
        for end in ("bottom", "top"):
            pieces = {}
            for k in active:
                pieces.setdefault(getattr(strips[k], end), []).append(k)
            ends[end] = tracks(pieces, port_order)
        depth = {end: len(ends[end]) for end in ends}

        # The first tracks lie over the heads, so that their mcons sit on the slots and no li1 runs between.
        def track_y(end: str, t: int) -> tuple[int, int]:
            if end == "bottom":
                top = rule("li_licon_end") - t * BUS_PITCH
                return top - BUS, top
            bottom = l - rule("li_licon_end") + t * BUS_PITCH
            return bottom, bottom + BUS

        for end, lanes in ends.items():
            for t, lane in enumerate(lanes):
                y0, y1 = track_y(end, t)
                for net, columns in lane:
                    port = net in self.ports
                    x0, x1 = span if port else (lefts[columns[0]], lefts[columns[-1]] + w)
                    bus = canvas.box(tech.MET1, x0, y0, x1, y1, net=net)
                    if port:
                        canvas.label(tech.MET1, bus, net)
                    for k in columns:
                        for x in mcons:
                            canvas.box(tech.MCON, lefts[k] + x, y0 + rule("m1_mcon_end"),
                                       lefts[k] + x + rule("mcon"), y1 - rule("m1_mcon_end"))
                        # Beyond the head, li1 runs out to its own track under the tracks nearer the row.
                        if end == "bottom":
                            canvas.box(tech.LI, lefts[k], min(y0, -HEAD), lefts[k] + w, rule("li_licon_end"), net=net)
                        else:
                            canvas.box(tech.LI, lefts[k], l - rule("li_licon_end"), lefts[k] + w, max(y1, l + HEAD),
                                       net=net)

        # GUARD RING AND DUMMY TIES
        low = track_y("bottom", depth["bottom"] - 1)[0]
        high = track_y("top", depth["top"] - 1)[1]
        side = rule("prec_space")
        inner = kdb.Box(row.left - side, min(low - RING_MARGIN, row.bottom - side), row.right + side,
                        max(high + RING_MARGIN, row.top + side))
        canvas.box(tech.PSDM, inner.left, inner.bottom, inner.right, inner.top)
        width = ring_width_nm(self.ring_width, "ring_width")
        outer = draw_ring(canvas, inner, "ptap", width, "b")
        reach = width // 2 // tech.GRID * tech.GRID
        d = self.dummies
        for x0, x1 in ((inner.left - reach, lefts[d - 1] + w), (lefts[-d], inner.right + reach)):
            canvas.box(tech.LI, x0, -HEAD, x1, rule("li_licon_end"), net="b")
            canvas.box(tech.LI, x0, l - rule("li_licon_end"), x1, l + HEAD, net="b")

        cell = canvas.finish(list(self.ports), self.netlist(), outer)
        cell.uses["b"] = "GROUND"
        return cell

    def netlist(self) -> str:
        size = f"l={tech.text(self.l)}"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, chain in self.chains().items():
            for n, (_, first, second) in enumerate(chain):
                lines.append(f"X{name.upper()}_{n + 1} {first} {second} b {self.model} {size}")
        for k in range(2 * self.dummies):
            lines.append(f"XDUM{k + 1} b b b {self.model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def tracks(pieces: dict[str, list[int]], ports: list[str]) -> list[list[tuple[str, list[int]]]]:
    """Tracks from the row outwards: joins packed by their left ends, then one whole track for each port in turn."""
    lanes: list[list[tuple[str, list[int]]]] = []
    for net, columns in sorted(pieces.items(), key=lambda piece: piece[1][0]):
        if net in ports:
            continue
        lane = next((lane for lane in lanes if lane[-1][1][-1] < columns[0]), None)
        if lane is None:
            lane = []
            lanes.append(lane)
        lane.append((net, columns))
    return lanes + [[(net, pieces[net])] for net in ports if net in pieces]
