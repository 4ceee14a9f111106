import contextlib
import errno
import os
import tempfile
from pathlib import Path

import klayout.db as kdb

from . import tech
from .cell import Cell


def gds(cell: Cell) -> bytes:
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell.name}.gds"
        cell.layout.write(str(path), options)
        return path.read_bytes()


def spice(cell: Cell, source: str) -> str:
    return f"* {cell.name}, written by kotprim from {source}\n" + cell.netlist


def _rect(box: kdb.Box) -> str:
    return " ".join(f"{tech.um(v):.3f}" for v in (box.left, box.bottom, box.right, box.top))


# A router keeps from an obstruction the spacing of the obstruction's own width (USEMINSPACING OBS OFF in the
# kit's technology LEF), so a pin's way out through a covered layer is widened by the wide-metal spacing.
WAY_OUT = {"li1": "li_space", "met1": "m1_wide_space", "met2": "m2_wide_space", "met3": "m3_wide_space",
           "met4": "m4_wide_space"}


def ways_out(cell: Cell, layer: str) -> kdb.Region:
    """Each pin on the layer and the strip from it to the nearest side of the cell's box, widened on both sides."""
    region = kdb.Region()
    size = cell.size
    for port in cell.ports:
        for name, box in cell.pins[port]:
            if name != layer:
                continue
            space = tech.rule(WAY_OUT[layer])
            gaps = [box.left - size.left, box.bottom - size.bottom, size.right - box.right, size.top - box.top]
            side = gaps.index(min(gaps))
            way = [kdb.Box(size.left, box.bottom - space, box.right, box.top + space),
                   kdb.Box(box.left - space, size.bottom, box.right + space, box.top),
                   kdb.Box(box.left, box.bottom - space, size.right, box.top + space),
                   kdb.Box(box.left - space, box.bottom, box.right + space, size.top)][side]
            region.insert(way & size)
    return region.merged()


def covered(cell: Cell, layer: str) -> kdb.Region:
    """The whole box of the cell on the layer but for the pins' ways out, which must pass no other metal."""
    ways = ways_out(cell, layer)
    pins = kdb.Region([box for port in cell.ports for name, box in cell.pins[port] if name == layer])
    drawn = tech.LAYERS.get(layer)
    index = cell.layout.find_layer(drawn.layer, drawn.datatype) if drawn else None
    if index is not None:
        exposed = kdb.Region(cell.top.begin_shapes_rec(index)) & (ways - pins)
        if not exposed.is_empty():
            where = exposed.bbox()
            raise ValueError(f"{cell.name}: a pin's way out on {layer} passes metal at "
                             f"{tech.um(where.left)}, {tech.um(where.bottom)} um")
    return kdb.Region(cell.size) - ways


def lef(cell: Cell, source: str) -> str:
    width, height = tech.um(cell.size.width()), tech.um(cell.size.height())
    lines = [
        f"# {cell.name}, written by kotprim from {source}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
    ]
    for port in cell.ports:
        lines += [
            f"  PIN {port}",
            "    DIRECTION INOUT ;",
            f"    USE {cell.uses.get(port, 'SIGNAL')} ;",
            "    PORT",
        ]
        for layer in tech.ROUTING:
            boxes = [box for name, box in cell.pins[port] if name == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {_rect(box)} ;" for box in _merged(boxes)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer in tech.ABSTRACT:
        if layer in cell.covered:
            boxes = list(covered(cell, layer).each())
        else:
            boxes = [box for name, box in cell.obstructions if name == layer]
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {_rect(box)} ;" for box in _merged(boxes)]
    lines += ["  END", f"END {cell.name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def _merged(boxes: list) -> list[kdb.Box]:
    region = kdb.Region()
    for box in boxes:
        region.insert(box)
    pieces = region.merged().decompose_trapezoids_to_region(kdb.TrapezoidDecompositionMode.TD_htrapezoids.to_i())
    return sorted((piece.bbox() for piece in pieces.each()), key=lambda b: (b.bottom, b.left))


def files(cell: Cell, folder: Path, source: str) -> dict[Path, bytes]:
    """GDS, SPICE and LEF of one cell, each under the path it goes to in folder/gds, folder/spice and folder/lef."""
    return {
        folder / "gds" / f"{cell.name}.gds": gds(cell),
        folder / "spice" / f"{cell.name}.spice": spice(cell, source).encode(),
        folder / "lef" / f"{cell.name}.lef": lef(cell, source).encode(),
    }


def temporary(path: Path) -> Path:
    # Hidden and without the view's suffix, so that no glob of the views takes a file left by a killed build.
    return path.with_name(f".{path.name}.{os.getpid()}.part")


def stage(contents: dict[Path, bytes]) -> dict[Path, Path]:
    """Writes every file under a temporary name in its own folder and returns each path with its temporary.

    Nothing is left on an error, and no file under its final name has been touched.
    """
    staged = {}
    try:
        for path, data in contents.items():
            if path.is_dir():
                raise IsADirectoryError(errno.EISDIR, "a folder stands where the view goes", str(path))
            path.parent.mkdir(parents=True, exist_ok=True)
            staged[path] = temporary(path)
            staged[path].write_bytes(data)
    except BaseException:
        discard(staged)
        raise
    return staged


def discard(staged: dict[Path, Path]):
    for part in staged.values():
        with contextlib.suppress(OSError):
            part.unlink(missing_ok=True)


def commit(staged: dict[Path, Path]) -> list[Path]:
    """Moves every staged file to its final name; each move replaces the earlier file in one step."""
    try:
        for path, part in staged.items():
            os.replace(part, path)
    except BaseException:
        discard(staged)
        raise
    return list(staged)


def write(cell: Cell, folder: Path, source: str) -> list[Path]:
    """GDS, SPICE and LEF of one cell under folder/gds, folder/spice and folder/lef."""
    return commit(stage(files(cell, folder, source)))
