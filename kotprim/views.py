import contextlib
import errno
import os
import shutil
import signal
import tempfile
import threading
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


def backup(path: Path) -> Path:
    return path.with_name(f".{path.name}.{os.getpid()}.old")


# SIGNALS

STOPS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Stopped(BaseException):
    """A SIGTERM or SIGHUP that stopped a write of views."""

    def __init__(self, number: int):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


class Guard:
    """SIGINT, SIGTERM and SIGHUP during a write: the first is raised, so that the write is undone as on an error,
    and any later one waits until the clean-up is done and then goes to the handler that stood before."""

    def __init__(self):
        self.holding = False
        self.waiting: list[int] = []
        self.earlier = {}

    def __enter__(self) -> "Guard":
        # A signal ignored, as SIGHUP under nohup, stays ignored.
        if threading.current_thread() is threading.main_thread():
            self.earlier = {number: signal.signal(number, self.stop) for number in STOPS
                            if signal.getsignal(number) is not signal.SIG_IGN}
        return self

    def __exit__(self, *exception):
        for number, handler in self.earlier.items():
            signal.signal(number, handler)
        for number in dict.fromkeys(self.waiting):
            signal.raise_signal(number)

    def stop(self, number, frame):
        if self.holding:
            self.waiting.append(number)
            return
        self.holding = True
        if number == signal.SIGINT:
            raise KeyboardInterrupt
        raise Stopped(number)

    def clean(self, action):
        """Runs action with every signal held. A signal taken before the hold begins is held as well."""
        while True:
            try:
                self.holding = True
                action()
                return
            except Stopped as stop:
                self.waiting.append(stop.number)
            except KeyboardInterrupt:
                self.waiting.append(signal.SIGINT)


# WRITING

class MoveError(OSError):
    """A staged file that could not take its final name."""


def _stage(staged: dict[Path, Path], contents: dict[Path, bytes]):
    for path, data in contents.items():
        if path.is_dir():
            raise IsADirectoryError(errno.EISDIR, "a folder stands where the view goes", str(path))
        path.parent.mkdir(parents=True, exist_ok=True)
        staged[path].write_bytes(data)


def _keep(path: Path):
    """A second name for the earlier file, a hard link where the file system has them."""
    try:
        os.link(path, backup(path))
    except OSError:
        shutil.copy2(path, backup(path))


def _move(staged: dict[Path, Path]):
    # A second name left by a killed run of the same process id would otherwise be taken for an earlier file.
    for path in staged:
        if path.exists():
            _keep(path)
        else:
            backup(path).unlink(missing_ok=True)
    for path, part in staged.items():
        try:
            os.replace(part, path)
        except OSError as error:
            raise MoveError(error.errno, error.strerror, error.filename) from None


def undo(staged: dict[Path, Path], moving: bool):
    """Puts every earlier file back under its own name and removes every view that had none, then every temporary.

    Once every file is staged, a part that is gone has taken its final name. The folder is read for that, and not a
    record that a signal could cut short.
    """
    for path, part in staged.items():
        if moving and not part.exists():
            with contextlib.suppress(OSError):
                if backup(path).exists():
                    os.replace(backup(path), path)
                else:
                    path.unlink(missing_ok=True)
    discard(staged)


def discard(staged: dict[Path, Path]):
    for path, part in staged.items():
        for left in (part, backup(path)):
            with contextlib.suppress(OSError):
                left.unlink(missing_ok=True)


def stage(contents: dict[Path, bytes]) -> dict[Path, Path]:
    """Writes every file under a temporary name in its own folder and returns each path with its temporary.

    Nothing is left on an error, and no file under its final name has been touched. install also undoes a write
    stopped by a signal.
    """
    staged = {path: temporary(path) for path in contents}
    try:
        _stage(staged, contents)
    except BaseException:
        discard(staged)
        raise
    return staged


def commit(staged: dict[Path, Path]) -> list[Path]:
    """Moves every staged file to its final name, each earlier file kept under a second name until all are moved.

    On an error every earlier file is put back and every new one removed, and MoveError is raised where a move
    failed.
    """
    try:
        _move(staged)
    except BaseException:
        undo(staged, True)
        raise
    discard(staged)
    return list(staged)


def install(contents: dict[Path, bytes]) -> list[Path]:
    """Writes every file under its final name, so that either every file is new or every one is as it was.

    Every file is written under a temporary name first, and each earlier one is kept under a second name while the
    files are moved into place. An error, SIGINT, SIGTERM or SIGHUP on the way puts every earlier file back and
    removes every new and temporary file before it is raised; SIGTERM and SIGHUP as Stopped. A signal that comes
    while that clean-up runs, or while the second names are removed after the moves, takes its effect once they are
    done. A SIGKILL, which no process can catch, can leave hidden .part and .old files beside the views and, during
    the moves, some files new and the others as they were.
    """
    staged = {path: temporary(path) for path in contents}
    moving = False
    with Guard() as guard:
        try:
            _stage(staged, contents)
            moving = True
            _move(staged)
        except BaseException:
            guard.clean(lambda: undo(staged, moving))
            raise
        guard.clean(lambda: discard(staged))
    return list(staged)


def write(cell: Cell, folder: Path, source: str) -> list[Path]:
    """GDS, SPICE and LEF of one cell under folder/gds, folder/spice and folder/lef."""
    return install(files(cell, folder, source))
