from dataclasses import dataclass

from . import tech
from .cell import Canvas
from .route import spread
from .tech import rule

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


