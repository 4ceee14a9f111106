from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Canvas
from ..devices import BUS, BUS_PITCH, MOS, drop, gate_bar, gate_pad, mos_row, row_buses, tie_gates_below
from ..tech import rule
from . import cell_name, choice, count, mos_size
from .guardring import DEFAULT_WIDTH, RING_MARGIN, RingedRow, close_row, ring_width_nm

MOST_FINGERS = 16


def column_nets(fingers: int, dummies: int) -> list[str]:
    """Source and drain alternate from a source at the left; every dummy column is a source."""
    active = ["d" if k % 2 else "s" for k in range(fingers + 1)]
    return ["s"] * dummies + active + ["s"] * dummies


@dataclass(frozen=True)
class Transistor(RingedRow):
    """One MOS device of several fingers on a shared diffusion, all gates joined."""

    name: str
    device: str = "nfet_01v8"
    w: float = 1.0           # um, each finger
    l: float = 1.0           # um
    fingers: int = 1
    dummies: int = 0         # dummy fingers at each end
    ring_width: float = DEFAULT_WIDTH

    ports = ("d", "g", "s", "b")

    def __post_init__(self):
        cell_name(self.name)
        choice("device", self.device, MOS)
        mos_size(self.w, self.l)
        count("fingers", self.fingers, 1, MOST_FINGERS)
        count("dummies", self.dummies, 0, 4)
        ring_width_nm(self.ring_width, "ring_width")
        self.within_reach(self.fingers + 2 * self.dummies)

    @property
    def columns(self) -> list[str]:
        return column_nets(self.fingers, self.dummies)

    def draw(self) -> tuple[Canvas, kdb.Box, str, int]:
        """The drawn canvas, its boundary, the LEF use of b, and how far the diffusion lies from the ring's taps."""
        w, l = tech.nm(self.w), tech.nm(self.l)
        f, d = self.fingers, self.dummies
        canvas = Canvas(self.name)
        row = mos_row(canvas, self.device, w, l, 2 * d + f)
        gates = len(row.gates)

        # GATE CONTACTS ABOVE THE ROW
        if f == 1:
            bottom = gate_pad(canvas, row, d, "g")
            gx0, gx1 = row.gates[d]
            contacts = [(gx0 + (gx1 - gx0) // 2) // tech.GRID * tech.GRID - rule("licon") // 2]
        else:
            bottom = gate_bar(canvas, row, d, d + f - 1, "g")
            contacts = [row.columns[k][0] for k in range(d + 1, d + f)]

        # DUMMY TIES BELOW THE ROW
        lowest = row.diff[1] - rule("endcap")
        if d:
            lowest = min(tie_gates_below(canvas, row, range(d), range(d)),
                         tie_gates_below(canvas, row, range(gates - d, gates), range(gates - d + 1, gates + 1)))

        # BUSES
        half = rule("mcon") // 2
        below_y = {net: lowest - RING_MARGIN - k * BUS_PITCH - BUS // 2 for k, net in enumerate(("d", "s"))}
        gate_y = bottom + rule("licon") + RING_MARGIN + BUS // 2
        for k, net in enumerate(self.columns):
            x0, x1 = row.columns[k]
            drop(canvas, x0, x1, below_y[net] - half, row.li_top, below_y[net], net)
        for x0 in contacts:
            drop(canvas, x0, x0 + rule("licon"), bottom, gate_y + half, gate_y, "g")
        row_buses(canvas, row, {**below_y, "g": gate_y})

        # GUARD RING
        return close_row(canvas, row, self.device, self.ring_width)

    def netlist(self) -> str:
        model = MOS[self.device]["model"]
        size = f"w={tech.text(self.w)} l={tech.text(self.l)}"
        columns, d = self.columns, self.dummies
        lines = [f".subckt {self.name} d g s b"]
        for k in range(self.fingers):
            left, right = columns[d + k], columns[d + k + 1]
            drain, source = (left, right) if left == "d" else (right, left)
            lines.append(f"XM{k + 1} {drain} g {source} b {model} {size}")
        # With an odd finger count the inner dummy at the right shares the drain column, so it is an off
        # device on d with its gate on s.
        dummy_gates = list(range(d)) + list(range(d + self.fingers, 2 * d + self.fingers))
        for n, k in enumerate(dummy_gates):
            drain = "d" if "d" in (columns[k], columns[k + 1]) else "s"
            lines.append(f"XDUM{n + 1} {drain} s s b {model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
