from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Canvas
from ..devices import BUS, BUS_PITCH, MOS, drop, gate_bar, gate_pad, mos_row, row_buses, tie_gates_below
from ..tech import rule
from . import cell_name, choice, count, mos_size, refuse
from .guardring import DEFAULT_WIDTH, RING_MARGIN, RingedRow, close_row, ring_width_nm

MOST_FINGERS = 16         # per side


def pair_order(fingers: int) -> str:
    """ABBA repeated: a palindrome whose B fingers pair up around a shared drain, as do the inner A fingers."""
    return "ABBA" * (fingers // 2)


@dataclass(frozen=True)
class DiffPair(RingedRow):
    """Differential pair of single fingers in one common-centroid row with a shared source."""

    name: str
    device: str = "nfet_01v8"
    w: float = 1.0           # um, each finger
    l: float = 1.0           # um
    fingers: int = 2         # per side
    dummies: int = 1         # dummy fingers at each end
    ring_width: float = DEFAULT_WIDTH

    ports = ("d1", "d2", "g1", "g2", "s", "b")

    def __post_init__(self):
        cell_name(self.name)
        choice("device", self.device, MOS)
        mos_size(self.w, self.l)
        count("fingers", self.fingers, 2, MOST_FINGERS)
        if self.fingers % 2:
            refuse("fingers", self.fingers, "must be even, because an odd count of fingers on each side cannot "
                                            "share one centroid in a single row")
        count("dummies", self.dummies, 1, 4)
        ring_width_nm(self.ring_width, "ring_width")
        self.within_reach(2 * self.dummies + len(self.order))

    @property
    def order(self) -> str:
        return pair_order(self.fingers)

    def draw(self) -> tuple[Canvas, kdb.Box, str, int]:
        """The drawn canvas, its boundary, the LEF use of b, and how far the diffusion lies from the ring's taps."""
        w, l = tech.nm(self.w), tech.nm(self.l)
        d, order = self.dummies, self.order
        canvas = Canvas(self.name)
        row = mos_row(canvas, self.device, w, l, 2 * d + len(order))
        gates = len(row.gates)

        # NETS OF COLUMNS
        # Active columns alternate drain and source from a drain at each end, so the end drains are d1.
        drain = {"A": "d1", "B": "d2"}
        columns = ["s"] * d
        for k in range(len(order) + 1):
            columns.append("s" if k % 2 else drain[order[max(k - 1, 0)]])
        columns += ["s"] * d

        # GATE CONTACTS ABOVE THE ROW
        gate = {"A": "g1", "B": "g2"}
        contacts = []
        for first in [0] + list(range(1, len(order) - 1, 2)) + [len(order) - 1]:
            k = d + first
            net = gate[order[first]]
            if first in (0, len(order) - 1):
                bottom = gate_pad(canvas, row, k, net)
                x0 = (row.gates[k][0] + (row.gates[k][1] - row.gates[k][0]) // 2) // tech.GRID * tech.GRID
                contacts.append((x0 - rule("licon") // 2, net))
            else:
                bottom = gate_bar(canvas, row, k, k + 1, net)
                contacts.append((row.columns[k + 1][0], net))
        npc = rule("npc_licon")
        canvas.box(tech.NPC, contacts[0][0] - npc, bottom - npc, contacts[-1][0] + rule("licon") + npc,
                   bottom + rule("licon") + npc)

        # DUMMY TIES BELOW THE ROW
        pad_bottom = min(tie_gates_below(canvas, row, range(d), range(d)),
                         tie_gates_below(canvas, row, range(gates - d, gates), range(gates - d + 1, gates + 1)))

        # BUSES
        half = rule("mcon") // 2
        below = ["d1", "d2", "s"]
        below_y = {net: pad_bottom - RING_MARGIN - k * BUS_PITCH - BUS // 2 for k, net in enumerate(below)}
        above = ["g1", "g2"]
        first_above = bottom + rule("licon") + RING_MARGIN
        above_y = {net: first_above + k * BUS_PITCH + BUS // 2 for k, net in enumerate(above)}
        for k, net in enumerate(columns):
            x0, x1 = row.columns[k]
            drop(canvas, x0, x1, below_y[net] - half, row.li_top, below_y[net], net)
        for x0, net in contacts:
            drop(canvas, x0, x0 + rule("licon"), bottom, above_y[net] + half, above_y[net], net)
        row_buses(canvas, row, {**below_y, **above_y})

        # GUARD RING
        return close_row(canvas, row, self.device, self.ring_width)

    def netlist(self) -> str:
        model = MOS[self.device]["model"]
        size = f"w={tech.text(self.w)} l={tech.text(self.l)}"
        lines = [f".subckt {self.name} d1 d2 g1 g2 s b"]
        index = {"A": 0, "B": 0}
        for unit in self.order:
            index[unit] += 1
            if unit == "A":
                lines.append(f"XA{index[unit]} d1 g1 s b {model} {size}")
            else:
                lines.append(f"XB{index[unit]} d2 g2 s b {model} {size}")
        # The inner dummy of each end shares the end drain column of d1 and is held off with its gate on s.
        for k in range(2 * self.dummies):
            inner = k in (self.dummies - 1, self.dummies)
            lines.append(f"XDUM{k + 1} {'d1' if inner else 's'} s s b {model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
