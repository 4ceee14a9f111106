import struct
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import tech

NAME = "guardring.1"

# Every kotprim primitive draws its ring's inner edge within 2.735 um of its row, and 5 um keeps a ring
# drawn around a whole block from counting as a device's own guard ring.
DISTANCE = 5.0                      # um, from a device to its ring's inner edge on each side

GDS_HEADER = b"\x00\x06\x00\x02"    # the HEADER record that opens every GDS stream
ENDLIB, STRNAME, SNAME = 0x04, 0x06, 0x12          # GDS record types
RING_OF = {"nfet": "p-tap", "pfet": "n-tap"}
TAP_OF = {"p-tap": "tap in psdm outside nwell", "n-tap": "tap in nsdm inside nwell"}


class CheckError(ValueError):
    """The rule could not run on a layout."""


@dataclass(frozen=True)
class Violation:
    path: str
    cell: str
    device: str
    x: float    # um, centre of the device's bounding box
    y: float
    what: str

    def __str__(self) -> str:
        return (f"{NAME}: {self.path} {self.cell}: {self.device} device at ({self.x:.3f}, {self.y:.3f}) um: "
                f"{self.what}")


@dataclass(frozen=True)
class Report:
    path: str
    cell: str
    devices: int        # gates, each a piece of poly over diff
    islands: int        # merged pieces of diff that poly touches, each held to its own ring
    violations: list[Violation]

    def __str__(self) -> str:
        if self.violations:
            return "\n".join(str(violation) for violation in self.violations)
        each = "it lies" if self.devices == 1 else "each lies"
        noun = "device" if self.devices == 1 else "devices"
        islands = "island" if self.islands == 1 else "islands"
        return (f"{NAME} passed: {self.path} {self.cell}: {self.devices} MOS {noun} in {self.islands} diffusion "
                f"{islands} checked, {each} in a closed tap ring of the right kind within {DISTANCE} um")


# READING

def load(path: Path, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout in a GDS file and the cell to check: the one named, or else the single top cell."""
    if path.is_dir():
        raise CheckError(f"{path}: is a folder, not a GDS file")
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise CheckError(f"{path}: not readable ({error.strerror})") from None
    # klayout also reads OASIS, DXF, CIF and more, so the format is settled before it reads anything.
    if data[:len(GDS_HEADER)] != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    # klayout stops on a cyclic hierarchy with an internal error of its own, so the references are read first.
    loop = cycle(data)
    if loop:
        raise CheckError(f"{path}: cyclic cell hierarchy ({' -> '.join(loop)}), which no layout can hold")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS ({error})") from None

    # CELL
    if layout.cells() == 0:
        raise CheckError(f"{path}: holds no cell")
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {name!r}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError(f"{path}: {len(tops)} top cells ({names}); name the one to check with --cell")
        cell = tops[0]
    if all(drawn(cell, index).is_empty() for index in layout.layer_indexes()):
        raise CheckError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


def cycle(data: bytes) -> list[str]:
    """The names around the first cycle of cell references in a GDS stream, the first name repeated at the
    end, or an empty list. A truncated stream ends the reading, and klayout reports it."""
    children: dict[str, list[str]] = {}
    current = None
    position = 0
    while position + 4 <= len(data):
        length, record = struct.unpack_from(">HB", data, position)
        if length < 4 or record == ENDLIB:
            break
        if record in (STRNAME, SNAME):
            name = data[position + 4:position + length].rstrip(b"\0").decode("latin-1")
            if record == STRNAME:
                current = name
                children.setdefault(current, [])
            elif current is not None:
                children[current].append(name)
        position += length

    # DEPTH-FIRST SEARCH
    # Names are taken in sorted order, so that the cycle reported does not hang on the order of the stream.
    done: set[str] = set()
    for root in sorted(children):
        if root in done:
            continue
        trail, on_trail = [(root, iter(sorted(set(children[root]))))], {root}
        while trail:
            name, below = trail[-1]
            child = next(below, None)
            if child is None:
                trail.pop()
                on_trail.discard(name)
                done.add(name)
            elif child in on_trail:
                names = [entry for entry, _ in trail]
                return names[names.index(child):] + [child]
            elif child not in done and child in children:
                trail.append((child, iter(sorted(set(children[child])))))
                on_trail.add(child)
    return []


def drawn(cell: kdb.Cell, index: int) -> kdb.Region:
    # Without the flags a region of text alone counts as not empty.
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = kdb.Shapes.SRegions
    return kdb.Region(shapes)


def flat(layout: kdb.Layout, cell: kdb.Cell, layer: tech.Layer) -> kdb.Region:
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return kdb.Region()
    return drawn(cell, index)


# RINGS

def holes_around(device: kdb.Polygon, rings: kdb.Region) -> list[tuple[kdb.Box, kdb.Polygon]]:
    """Bounding boxes of the ring holes that hold the whole device, each with its ring."""
    box = device.bbox()
    inside = kdb.Region(device)
    found = []
    for ring in rings.each():
        if not box.inside(ring.bbox()):
            continue
        for n in range(ring.holes()):
            hole = kdb.Polygon(list(ring.each_point_hole(n)))
            if box.inside(hole.bbox()) and (inside - kdb.Region(hole)).is_empty():
                found.append((hole.bbox(), ring))
    return found


def bare_sides(ring: kdb.Polygon, hole: kdb.Box, contacts: kdb.Region) -> list[str]:
    """Sides of the ring, beyond the hole's box, that hold no contact wholly in their own tap.

    A side runs between the hole's corners. A cut in a corner would otherwise count for both sides it joins,
    so two cuts at opposite corners would pass as a contact on every side.
    """
    outer = ring.bbox()
    strips = {
        "left": kdb.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": kdb.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": kdb.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": kdb.Box(hole.left, hole.top, hole.right, outer.top),
    }
    tap = kdb.Region(ring)
    return [side for side, strip in strips.items() if contacts.inside(tap & kdb.Region(strip)).is_empty()]


def gaps(device: kdb.Box, hole: kdb.Box) -> dict[str, int]:
    return {
        "left": device.left - hole.left,
        "right": hole.right - device.right,
        "bottom": device.bottom - hole.bottom,
        "top": hole.top - device.top,
    }


def fault(device: kdb.Polygon, kind: str, rings: dict[str, kdb.Region], contacts: kdb.Region, limit: int,
          dbu: float) -> str | None:
    """What the device lacks, or None when its own ring is in place."""
    want = RING_OF[kind]
    holes = holes_around(device, rings[want])
    if not holes:
        other = RING_OF["pfet" if kind == "nfet" else "nfet"]
        if holes_around(device, rings[other]):
            return f"no closed {want} ring around it; a closed {other} ring encloses it"
        if holes_around(device, rings["tap"]):
            return (f"no closed {want} ring around it; a closed tap ring encloses it, but not all of it is "
                    f"{TAP_OF[want]}")
        return f"no closed {want} ring around it"

    box = device.bbox()
    over, bare = [], []
    for hole, ring in holes:
        beyond = {side: gap for side, gap in gaps(box, hole).items() if gap > limit}
        if beyond:
            over.append(beyond)
            continue
        sides = bare_sides(ring, hole, contacts)
        if not sides:
            return None
        bare.append(sides)
    if bare:
        fewest = min(bare, key=len)
        return f"the closed {want} ring around it has no contact on its {' and '.join(fewest)}"
    nearest = min(over, key=lambda beyond: max(beyond.values()))
    sides = [f"{gap * dbu:.3f} um{' from it' if k == 0 else ''} on the {side}"
             for k, (side, gap) in enumerate(nearest.items())]
    return f"the closed {want} ring lies {' and '.join(sides)}, over {DISTANCE} um"


# RULE

def check(path: Path, name: str | None = None) -> Report:
    """Every MOS device in the cell must sit in a closed tap ring of the right kind within DISTANCE."""
    layout, cell = load(path, name)
    try:
        return devices_in_rings(path, layout, cell)
    except RuntimeError as error:
        raise CheckError(f"{path}: the rule could not run on cell {cell.name} ({' '.join(str(error).split())})") \
            from None


def devices_in_rings(path: Path, layout: kdb.Layout, cell: kdb.Cell) -> Report:
    dbu = layout.dbu

    def layer(which: tech.Layer) -> kdb.Region:
        return flat(layout, cell, which)

    poly = layer(tech.POLY)
    devices = layer(tech.DIFF).merged().interacting(poly)
    if devices.is_empty():
        raise CheckError(f"{path}: cell {cell.name} has no MOS device (no diff touched by poly)")

    # TAP KINDS
    nwell, tap = layer(tech.NWELL), layer(tech.TAP)
    rings = {
        "p-tap": ((tap & layer(tech.PSDM)) - nwell).merged(),
        "n-tap": (tap & layer(tech.NSDM) & nwell).merged(),
        "tap": tap.merged(),
    }
    contacts = layer(tech.LICON)

    # DEVICES
    limit = int(round(DISTANCE / dbu))
    violations = []
    polygons = sorted(devices.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for device in polygons:
        kind = "nfet" if kdb.Region(device).overlapping(nwell).is_empty() else "pfet"
        what = fault(device, kind, rings, contacts, limit, dbu)
        if what:
            box = device.bbox()
            violations.append(Violation(str(path), cell.name, kind, (box.left + box.right) / 2 * dbu,
                                        (box.bottom + box.top) / 2 * dbu, what))
    gates = (devices & poly).merged().count()
    return Report(str(path), cell.name, gates, len(polygons), violations)
