import operator
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech


class Canvas:
    """One top cell being drawn, in database units, with the net of every routing shape."""

    def __init__(self, name: str, layout: kdb.Layout | None = None):
        """A new top cell, in a layout of its own or in one that holds other cells already."""
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.shapes: list[tuple[str, kdb.Box, str | None]] = []
        self.labels: list[tuple[str, kdb.Box, str]] = []
        self._index = {}

    def _layer(self, layer: tech.Layer, datatype: int | None = None) -> int:
        key = (layer.layer, layer.datatype if datatype is None else datatype)
        if key not in self._index:
            self._index[key] = self.layout.layer(*key)
        return self._index[key]

    def box(self, layer: tech.Layer, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> kdb.Box:
        x0, y0, x1, y1 = (operator.index(value) for value in (x0, y0, x1, y1))
        for value in (x0, y0, x1, y1):
            if value % tech.GRID:
                raise AssertionError(f"{layer.name} edge {value} nm is off the {tech.GRID} nm grid")
        shape = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self._layer(layer)).insert(shape)
        if layer.name in tech.ROUTING:
            self.shapes.append((layer.name, shape, net))
        return shape

    def region(self, layer: tech.Layer, region: kdb.Region):
        self.top.shapes(self._layer(layer)).insert(region)

    def label(self, layer: tech.Layer, shape: kdb.Box, net: str, pin: bool = True):
        """Text for a net on the shape's own metal, with a pin shape under it for a port.

        Magic reads a text with no pin shape under it as a plain label, which names the net without making it a
        port.
        """
        if pin:
            self.top.shapes(self._layer(layer, layer.pin)).insert(shape)
            self.labels.append((layer.name, shape, net))
        centre = shape.center()
        self.top.shapes(self._layer(layer, layer.label)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))

    def finish(self, ports: list[str], netlist: str, boundary: kdb.Box, pin_layer: str = "met1",
               labelled: bool = False) -> "Cell":
        """Move the corner of all that is drawn to the origin and sort metal into pins and obstructions.

        The boundary is the box that placement abuts. The abstract's size also holds what is drawn beyond it, such
        as the implant around a tap ring. With labelled, a port's pins are only its labelled pin shapes.
        """
        size = boundary + self.top.bbox()
        shift = kdb.Trans(-size.left, -size.bottom)
        self.top.transform(shift)
        pins = {port: [] for port in ports}
        obstructions = []
        if labelled:
            for layer, shape, net in self.labels:
                if net in pins and layer == pin_layer:
                    pins[net].append((layer, shape.transformed(shift)))
        for layer, shape, net in self.shapes:
            moved = shape.transformed(shift)
            if net in pins and layer == pin_layer and not labelled:
                pins[net].append((layer, moved))
            else:
                obstructions.append((layer, moved))
        missing = [port for port in ports if not pins[port]]
        if missing:
            raise AssertionError(f"ports without {pin_layer}: {missing}")
        return Cell(self.top.name, ports, self.layout, self.top, netlist, pins, obstructions,
                    boundary.transformed(shift), size=size.transformed(shift))

    def bbox(self, *names: str) -> kdb.Box:
        box = kdb.Box()
        for key, index in self._index.items():
            layer = next((l for l in tech.LAYERS.values() if (l.layer, l.datatype) == key), None)
            if layer is None or (names and layer.name not in names):
                continue
            box += self.top.bbox_per_layer(index)
        return box


@dataclass
class Cell:
    """A drawn primitive: geometry, netlist and abstract from one description."""

    name: str
    ports: list[str]
    layout: kdb.Layout
    top: kdb.Cell
    netlist: str
    pins: dict[str, list[tuple[str, kdb.Box]]] = field(default_factory=dict)
    obstructions: list[tuple[str, kdb.Box]] = field(default_factory=list)
    boundary: kdb.Box = field(default_factory=kdb.Box)
    uses: dict[str, str] = field(default_factory=dict)   # LEF USE of supply-like ports
    size: kdb.Box = field(default_factory=kdb.Box)        # the abstract's box, with all that is drawn
    covered: tuple[str, ...] = ()                        # layers that the abstract obstructs whole
