from dataclasses import dataclass

from . import tech
from .cell import Canvas
from .route import cut, spread
from .tech import rule

BUS = rule("mcon") + 2 * rule("m1_mcon_end")          # met1 bus height
BUS_PITCH = BUS + 2 * rule("m1_space")
LONGEST = 20.0      # um, the longest gate that the kit's nfet_01v8 and pfet_01v8 models bin
WIDEST = 100.0      # um, the widest finger that kotprim draws

MOS = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "implant": tech.NSDM, "well": None},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "implant": tech.PSDM, "well": tech.NWELL},
}


@dataclass(frozen=True)
class Row:
    """Where a drawn MOS row put its columns and gates, in database units."""

    diff: tuple[int, int, int, int]
    columns: list[tuple[int, int]]     # contact x range of each source or drain column
    gates: list[tuple[int, int]]       # poly x range of each gate
    li_bottom: int
    li_top: int


def column_pitch(l_nm: int) -> int:
    return l_nm + 2 * rule("licon_gate") + rule("licon")


def end_extension() -> int:
    return tech.snap_up(max(rule("sd_extension"), rule("licon_gate") + rule("licon") + rule("diff_licon")))


def mos_row(canvas: Canvas, device: str, w_nm: int, l_nm: int, gates: int, x0: int = 0, y0: int = 0) -> Row:
    """Fingers sharing one diffusion, gates left with only their end caps."""
    spec = MOS[device]
    pitch = column_pitch(l_nm)
    ext = end_extension()
    gate_x = [x0 + ext + k * pitch for k in range(gates)]
    x1 = gate_x[-1] + l_nm + ext
    canvas.box(tech.DIFF, x0, y0, x1, y0 + w_nm)
    enclosure = rule("implant_diff")
    canvas.box(spec["implant"], x0 - enclosure, y0 - enclosure, x1 + enclosure, y0 + w_nm + enclosure)
    for gx in gate_x:
        canvas.box(tech.POLY, gx, y0 - rule("endcap"), gx + l_nm, y0 + w_nm + rule("endcap"))

    columns = []
    size = rule("licon")
    for k in range(gates + 1):
        left = gate_x[k - 1] + l_nm + rule("licon_gate") if k else gate_x[0] - rule("licon_gate") - size
        columns.append((left, left + size))
    bottoms = spread(y0, y0 + w_nm, rule("diff_licon_end"), size, rule("licon_space"))
    li_bottom = bottoms[0] - rule("li_licon_end")
    li_top = bottoms[-1] + size + rule("li_licon_end")
    for left, right in columns:
        for bottom in bottoms:
            canvas.box(tech.LICON, left, bottom, right, bottom + size)
    return Row((x0, y0, x1, y0 + w_nm), columns, [(gx, gx + l_nm) for gx in gate_x], li_bottom, li_top)


def poly_contact_reach() -> int:
    return max(rule("polycon_diff"), rule("polycon_pdiff"))


def gate_bar(canvas: Canvas, row: Row, first: int, last: int, net: str) -> int:
    """Joins gates first..last in a contacted poly bar above the row; returns the contacts' lower edge."""
    size, half = rule("licon"), rule("licon") // 2
    top = row.diff[3]
    bottom = top + poly_contact_reach()
    gates = row.gates[first:last + 1]
    for gx0, gx1 in gates:
        canvas.box(tech.POLY, gx0, top, gx1, bottom - rule("poly_licon"))
    canvas.box(tech.POLY, gates[0][0], bottom - rule("poly_licon"), gates[-1][1], bottom + size + rule("poly_licon"))
    centres = [sum(row.columns[k]) // 2 for k in range(first + 1, last + 1)]
    for cx in centres:
        cut(canvas, tech.LICON, size, cx, bottom + half)
    canvas.box(tech.LI, centres[0] - half - rule("li_licon_end"), bottom,
               centres[-1] + half + rule("li_licon_end"), bottom + size, net=net)
    npc = rule("npc_licon")
    canvas.box(tech.NPC, centres[0] - half - npc, bottom - npc, centres[-1] + half + npc, bottom + size + npc)
    return bottom


def gate_pad(canvas: Canvas, row: Row, k: int, net: str) -> int:
    """Contacts gate k alone above the row, the pad centred on the gate; returns the contact's lower edge."""
    size, half = rule("licon"), rule("licon") // 2
    top = row.diff[3]
    bottom = top + poly_contact_reach()
    gx0, gx1 = row.gates[k]
    cx = (gx0 + (gx1 - gx0) // 2) // tech.GRID * tech.GRID
    reach = half + rule("poly_licon")
    canvas.box(tech.POLY, gx0, top, gx1, bottom)
    canvas.box(tech.POLY, min(gx0, cx - reach), bottom - rule("poly_licon_end"), max(gx1, cx + reach),
               bottom + size + rule("poly_licon_end"))
    cut(canvas, tech.LICON, size, cx, bottom + half)
    # li1 encloses the contact sideways, because below it the li1 would come too close to the row's own.
    canvas.box(tech.LI, cx - half - rule("li_licon_end"), bottom, cx - half + size + rule("li_licon_end"),
               bottom + size, net=net)
    npc = rule("npc_licon")
    canvas.box(tech.NPC, cx - half - npc, bottom - npc, cx - half + size + npc, bottom + size + npc)
    return bottom


def tie_gates_below(canvas: Canvas, row: Row, gates: range, columns: range) -> int:
    """Joins gates in one poly bar below the row, contacted under each of `columns`.

    The caller runs the li1 of those columns down across the bar, which ties the gates to their net.
    Returns the lowest edge drawn.
    """
    size, half = rule("licon"), rule("licon") // 2
    pad_top = row.diff[1] - poly_contact_reach()
    pad_bottom = pad_top - size
    lowest = pad_bottom - rule("poly_licon_end")
    for k in gates:
        gx0, gx1 = row.gates[k]
        canvas.box(tech.POLY, gx0, lowest, gx1, row.diff[1] - rule("endcap"))

    # One bar for all the gates, because a pad of its own on each gate at l under 0.2 um leaves the pads
    # closer than poly.2.
    left = min(row.gates[gates[0]][0], row.columns[columns[0]][0] - rule("poly_licon"))
    right = max(row.gates[gates[-1]][1], row.columns[columns[-1]][1] + rule("poly_licon"))
    canvas.box(tech.POLY, left, lowest, right, pad_top + rule("poly_licon_end"))
    for k in columns:
        x0, x1 = row.columns[k]
        canvas.box(tech.LICON, x0, pad_bottom, x1, pad_top)
    npc = rule("npc_licon")
    canvas.box(tech.NPC, row.columns[columns[0]][0] - npc, pad_bottom - npc, row.columns[columns[-1]][1] + npc,
               pad_top + npc)
    return min(lowest, pad_bottom - npc)


def drop(canvas: Canvas, x0: int, x1: int, y0: int, y1: int, cy: int, net: str):
    """li1 from x0 to x1 and y0 to y1 that lands on a met1 bus at cy through one mcon."""
    canvas.box(tech.LI, x0, y0, x1, y1, net=net)
    cut(canvas, tech.MCON, rule("mcon"), x0 + rule("mcon") // 2, cy)


def row_buses(canvas: Canvas, row: Row, bus_y: dict[str, int]) -> dict:
    """A labelled met1 bus for each net across the whole row, so each port can be reached from either end."""
    span = (row.columns[0][0] - rule("m1_mcon_end"), row.columns[-1][1] + rule("m1_mcon_end"))
    buses = {}
    for net, cy in bus_y.items():
        buses[net] = canvas.box(tech.MET1, span[0], cy - BUS // 2, span[1], cy + BUS // 2, net=net)
        canvas.label(tech.MET1, buses[net], net)
    return buses
