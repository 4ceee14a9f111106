from . import tech
from .cell import Canvas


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
