from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Canvas
from ..devices import BUS, BUS_PITCH, MOS, drop, gate_bar, mos_row, row_buses, tie_gates_below
from ..tech import rule
from . import cell_name, choice, count, mos_size, ratio, refuse
from .guardring import DEFAULT_WIDTH, RING_MARGIN, RingedRow, close_row, ring_width_nm

MOST_UNITS = 32                                        # drawn units of one device


def spread_evenly(a: int, b: int) -> str:
    """a letters A and b letters B, each kind spread evenly over the string."""
    marks = [((k + 0.5) / a, 1, "A") for k in range(a)] + [((k + 0.5) / b, 0, "B") for k in range(b)]
    return "".join(letter for _, _, letter in sorted(marks))


def centroid_order(inputs: int, outputs: int) -> str:
    """A palindrome of input (A) and output (B) units, so that both share the row's centre."""
    if inputs % 2 and outputs % 2:
        inputs, outputs = 2 * inputs, 2 * outputs
    half = spread_evenly(inputs // 2, outputs // 2)
    middle = "A" if inputs % 2 else "B" if outputs % 2 else ""
    return half + middle + half[::-1]


@dataclass(frozen=True)
class Mirror(RingedRow):
    """Current mirror with interleaved units: out/in = ratio."""

    name: str
    device: str = "nfet_01v8"
    w: float = 1.0           # um, each finger
    l: float = 1.0           # um
    fingers: int = 2         # per unit, even so each unit ends on a source
    ratio: int | str = 1     # out over in: an integer or 'p/q'
    dummies: int = 1         # dummy fingers at each end
    ring_width: float = DEFAULT_WIDTH

    ports = ("in", "out", "s", "b")

    def __post_init__(self):
        cell_name(self.name)
        choice("device", self.device, MOS)
        mos_size(self.w, self.l)
        count("fingers", self.fingers, 2, 16, even=True)
        inputs, outputs = self.units
        if max(inputs, outputs) > MOST_UNITS:
            refuse("ratio", self.ratio, f"needs {inputs} input and {outputs} output units, more than {MOST_UNITS} on "
                                        f"one side (odd counts on both sides are doubled to share a centroid)")
        count("dummies", self.dummies, 1, 4)
        ring_width_nm(self.ring_width, "ring_width")
        gates = 2 * self.dummies + self.fingers * len(self.order)
        self.within_reach(gates)

    @property
    def order(self) -> str:
        fraction = ratio("ratio", self.ratio, MOST_UNITS)
        return centroid_order(fraction.denominator, fraction.numerator)

    @property
    def units(self) -> tuple[int, int]:
        return self.order.count("A"), self.order.count("B")

    def draw(self) -> tuple[Canvas, kdb.Box, str, int]:
        """The drawn canvas, its boundary, the LEF use of b, and how far the diffusion lies from the ring's taps."""
        w, l = tech.nm(self.w), tech.nm(self.l)
        f, d = self.fingers, self.dummies
        order = self.order
        canvas = Canvas(self.name)
        row = mos_row(canvas, self.device, w, l, 2 * d + f * len(order))

        # NETS OF GATES AND COLUMNS
        drain = {"A": "in", "B": "out"}
        columns = ["s"] * (d + 1)
        for unit in order:
            for finger in range(f):
                columns.append(drain[unit] if finger % 2 == 0 else "s")
        columns += ["s"] * d

        # GATES
        bar_bottom = gate_bar(canvas, row, d, len(row.gates) - d - 1, "in")
        gates = len(row.gates)
        pad_bottom = min(tie_gates_below(canvas, row, range(d), range(d)),
                         tie_gates_below(canvas, row, range(gates - d, gates), range(gates - d + 1, gates + 1)))

        # BUSES BELOW THE ROW
        half = rule("mcon") // 2
        first_bus_top = pad_bottom - RING_MARGIN
        bus_nets = ["in", "out", "s"]
        bus_y = {net: first_bus_top - k * BUS_PITCH - BUS // 2 for k, net in enumerate(bus_nets)}
        for k, net in enumerate(columns):
            x0, x1 = row.columns[k]
            drop(canvas, x0, x1, bus_y[net] - half, bar_bottom if net == "in" else row.li_top, bus_y[net], net)
        row_buses(canvas, row, bus_y)

        # GUARD RING
        return close_row(canvas, row, self.device, self.ring_width)

    def netlist(self, order: str | None = None) -> str:
        order = order or self.order
        model = MOS[self.device]["model"]
        size = f"w={tech.text(self.w)} l={tech.text(self.l)}"
        lines = [f".subckt {self.name} in out s b"]
        index = {"A": 0, "B": 0}
        for unit in order:
            for _ in range(self.fingers):
                index[unit] += 1
                if unit == "A":
                    lines.append(f"XIN{index[unit]} in in s b {model} {size}")
                else:
                    lines.append(f"XOUT{index[unit]} out in s b {model} {size}")
        for k in range(2 * self.dummies):
            lines.append(f"XDUM{k + 1} s s s b {model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
