from . import tech
from .cell import Canvas
from .tech import rule


def spread(lo: int, hi: int, end: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in lo..hi, kept `end` inside both ends and centred."""
    room = (hi - lo) - 2 * end
    if room < size:
        raise ValueError(f"no room for a {size} nm cut between {lo} and {hi} nm with {end} nm enclosure")
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    offset = ((hi - lo - span) // 2) // tech.GRID * tech.GRID
    return [lo + offset + k * (size + space) for k in range(count)]


def cut(canvas: Canvas, layer: tech.Layer, size: int, cx: int, cy: int) -> tuple[int, int, int, int]:
    half = size // 2
    box = (cx - half, cy - half, cx - half + size, cy - half + size)
    canvas.box(layer, *box)
    return box


def mcon_row(canvas: Canvas, x0: int, x1: int, cy: int, end: int | None = None) -> list[int]:
    """mcons along x between x0 and x1 at height cy; returns their centres."""
    size = rule("mcon")
    end = rule("m1_mcon_end") if end is None else end
    centres = [left + size // 2 for left in spread(x0, x1, end, size, rule("mcon_space"))]
    for cx in centres:
        cut(canvas, tech.MCON, size, cx, cy)
    return centres


def mcon_column(canvas: Canvas, cx: int, y0: int, y1: int, end: int | None = None) -> list[int]:
    size = rule("mcon")
    end = rule("m1_mcon_end") if end is None else end
    centres = [bottom + size // 2 for bottom in spread(y0, y1, end, size, rule("mcon_space"))]
    for cy in centres:
        cut(canvas, tech.MCON, size, cx, cy)
    return centres
