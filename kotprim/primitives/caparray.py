import re
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..cell import Canvas, Cell
from ..route import cut, spread
from ..tech import rule
from . import cell_name, count, length_nm, refuse

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "dummy"
GROUP = re.compile(r"[a-z][a-z0-9]*\Z")
MOST_UNITS = 400                                     # drawn units, dummies included
LARGEST_UNIT = 30.0                                  # um, each side of a unit (wmax and lmax of the kit's generator)

# Top plates reach met4 tracks over each column, bottom plates met2 tracks below each row, and both end on
# met3 buses outside the array. Tracks of the dummy net shield one group from the next, and the met4 tracks
# spread over the unit, because Magic puts about 0.2 fF/um between long parallel tracks at minimum spacing.
TRACK4 = 400                                         # met4 track width
TRACK4_PITCH = TRACK4 + rule("m4_space")             # least pitch, widened to fill the unit
TRACK2 = rule("via2") + 2 * rule("m2_via2")          # met2 track width
TRACK2_PITCH = 600
TAB = rule("via2") + 2 * rule("m3_via2")             # met3 tab that takes a plate down to its track
BUS = 600                                            # met3 bus width
BUS_PITCH = 1600
CLEAR = rule("capm_other_m3")                        # capm to any met3 of another plate


def spread_items(counts: dict[str, int]) -> list[str]:
    """Each name as often as its count, every name spread evenly over the list."""
    marks = []
    for order, (name, number) in enumerate(counts.items()):
        marks += [((k + 0.5) / number, order, name) for k in range(number)]
    return [name for _, _, name in sorted(marks)]


@dataclass(frozen=True)
class CapArray:
    """cap_mim_m3_1 units of w by l um in a grid, each group on a common centroid, with a ring of dummy units."""

    name: str
    w: float = 5.0                   # um, each unit
    l: float = 5.0                   # um
    rows: int = 2                    # active units, inside the dummy ring
    columns: int = 2
    groups: dict = field(default_factory=lambda: {"a": 2, "b": 2})     # name: units
    split: tuple = ()                # groups drawn as two anti-parallel halves
    dummies: bool = True             # a ring of dummy units around the array

    def __post_init__(self):
        cell_name(self.name)
        for parameter in ("w", "l"):
            length_nm(parameter, getattr(self, parameter), LARGEST_UNIT,
                      f"is over {LARGEST_UNIT} um, the largest cap_mim_m3_1 unit that the kit's Magic generator draws",
                      "capm_width")
        count("rows", self.rows, 1, 40)
        count("columns", self.columns, 1, 40)
        if isinstance(self.dummies, bool) is False:
            refuse("dummies", self.dummies, "must be true or false")
        if not isinstance(self.groups, dict) or not self.groups:
            refuse("groups", self.groups, "must be a table of group names and unit counts")
        for group, units in self.groups.items():
            if not isinstance(group, str) or not GROUP.match(group) or group == DUMMY:
                refuse("groups", self.groups, f"group name {group!r} must be lower-case letters and digits, "
                                              f"starting with a letter, and not {DUMMY!r}")
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                refuse("groups", self.groups, f"group {group!r} must have a whole number of units, at least 1")
        if not isinstance(self.split, (list, tuple)) or any(
                not isinstance(group, str) or group not in self.groups for group in self.split):
            refuse("split", self.split, f"must list groups of {sorted(self.groups)}")
        for group in self.split:
            if self.groups[group] % 2:
                refuse("split", self.split, f"group {group!r} has {self.groups[group]} units, which cannot be "
                                            f"split into two equal halves")
        cells = self.rows * self.columns
        if sum(self.groups.values()) > cells:
            refuse("groups", self.groups, f"holds {sum(self.groups.values())} units, more than the {cells} of "
                                          f"{self.rows} rows by {self.columns} columns")
        odd = [item for item, units in self.items.items() if units % 2]
        if len(odd) > cells % 2:
            refuse("groups", self.groups, f"{', '.join(odd)} would have an odd unit count, and only one item can "
                                          f"take the centre unit, which a grid of {cells} units "
                                          f"{'has' if cells % 2 else 'lacks'}")
        outer = (self.rows + 2 * self.dummies) * (self.columns + 2 * self.dummies)
        if outer > MOST_UNITS:
            refuse("rows", self.rows, f"the array would hold {outer} units, more than {MOST_UNITS}")
        tracks = max(len(self.tracks(self.grid_items(), 0)), 1)
        room = tech.nm(self.w) - 2 * rule("capm_via3") - rule("via3") - (tracks - 1) * TRACK4_PITCH
        if room < 0:
            refuse("w", self.w, f"leaves no room for {tracks} met4 tracks over a unit, each {tech.um(TRACK4)} um "
                                f"wide on a {tech.um(TRACK4_PITCH)} um pitch, with via3 {tech.um(rule('capm_via3'))} "
                                f"um inside the capm ({rule_names('capm_via3', 'm4_space')})")

    # NETS

    @property
    def items(self) -> dict[str, int]:
        """Units of each group, or of each half of a split group, and the spare units left to dummies."""
        items = {}
        for group, units in self.groups.items():
            if group in self.split:
                items[f"{group}.a"] = units // 2
                items[f"{group}.b"] = units // 2
            else:
                items[group] = units
        spare = self.rows * self.columns - sum(self.groups.values())
        if spare:
            items[DUMMY] = spare
        return items

    def plates(self, item: str) -> tuple[str, str]:
        """Top and bottom net of a unit of an item."""
        if item == DUMMY:
            return DUMMY, DUMMY
        group, _, half = item.partition(".")
        if not half:
            return f"{group}_top", f"{group}_bot"
        return (f"{group}_p", f"{group}_n") if half == "a" else (f"{group}_n", f"{group}_p")

    @property
    def ports(self) -> tuple[str, ...]:
        names = []
        for group in self.groups:
            names += [f"{group}_p", f"{group}_n"] if group in self.split else [f"{group}_top", f"{group}_bot"]
        if self.dummies or DUMMY in self.items:
            names.append(DUMMY)
        return tuple(names)

    def tracks(self, items: list[str], side: int) -> list[str]:
        """Nets of the top (side 0) or bottom (side 1) tracks that serve these units, group by group, with a
        dummy track before, between and after the groups wherever the array has a dummy net."""
        groups = [group for group in self.groups if any(item.partition(".")[0] == group for item in items)]
        shield = [DUMMY] if DUMMY in self.ports else []
        nets = list(shield)
        for group in groups:
            halves = [f"{group}.a", f"{group}.b"] if group in self.split else [group]
            nets += sorted({self.plates(item)[side] for item in halves}) + shield
        return nets or [DUMMY]

    # PLACEMENT

    def grid_items(self) -> list[str]:
        return [item for row in self.grid for item in row]

    @property
    def grid(self) -> list[list[str]]:
        """Item of every unit, top row first; each item's units lie in pairs about the centre."""
        rows, columns = self.rows, self.columns
        cells = rows * columns
        items = self.items
        centre = next((item for item, units in items.items() if units % 2), None)
        pairs = spread_items({item: units // 2 for item, units in items.items() if units // 2})
        flat = [""] * cells
        for q, item in enumerate(pairs):
            flat[q] = flat[cells - 1 - q] = item
        if centre:
            flat[cells // 2] = centre
        inner = [flat[r * columns:(r + 1) * columns] for r in range(rows)]
        if not self.dummies:
            return inner
        edge = [DUMMY] * (columns + 2)
        return [edge] + [[DUMMY] + row + [DUMMY] for row in inner] + [edge]

    # DRAWING

    def build(self) -> Cell:
        w, l = tech.nm(self.w), tech.nm(self.l)
        grid = self.grid
        rows, columns = len(grid), len(grid[0])
        canvas = Canvas(self.name)
        plate = rule("m3_capm")

        # PITCH
        row_tracks = [self.tracks(row, 1) for row in grid]
        most_bottoms = max(len(nets) for nets in row_tracks)
        channel = rule("capm_via2") + rule("via2") + (most_bottoms - 1) * TRACK2_PITCH + rule("m3_via2") + CLEAR
        pitch_y = tech.snap_up(l + max(channel, rule("plate_space") + 2 * plate))
        pitch_x = tech.snap_up(w + rule("plate_space") + 2 * plate)

        def origin(r: int, c: int) -> tuple[int, int]:
            return c * pitch_x, (rows - 1 - r) * pitch_y

        # TOP TRACKS OF EACH COLUMN
        # Every track runs the whole column, so the two nets of a split group see the same length of wire.
        track_x = {}
        reach = w - 2 * rule("capm_via3") - rule("via3")
        for c in range(columns):
            nets = self.tracks([row[c] for row in grid], 0)
            step = TRACK4_PITCH if len(nets) == 1 else max(TRACK4_PITCH, reach // (len(nets) - 1) // tech.GRID
                                                              * tech.GRID)
            span = rule("via3") + (len(nets) - 1) * step
            first = c * pitch_x + (w - span) // 2 // tech.GRID * tech.GRID
            track_x[c] = [(first + k * step + rule("via3") // 2, net) for k, net in enumerate(nets)]

        # BOTTOM TRACKS OF EACH ROW
        track_y = {}
        for r, nets in enumerate(row_tracks):
            _, y0 = origin(r, 0)
            track_y[r] = [(y0 - rule("capm_via2") - rule("via2") // 2 - k * TRACK2_PITCH, net)
                          for k, net in enumerate(nets)]

        # UNITS
        for r in range(rows):
            for c in range(columns):
                x0, y0 = origin(r, c)
                top, bottom = self.plates(grid[r][c])
                canvas.box(tech.CAPM, x0, y0, x0 + w, y0 + l)
                canvas.box(tech.MET3, x0 - plate, y0 - plate, x0 + w + plate, y0 + l + plate, net=bottom)
                for cx in [x for x, net in track_x[c] if net == top]:
                    for y in spread(y0, y0 + l, rule("capm_via3"), rule("via3"), rule("via3_space")):
                        cut(canvas, tech.VIA3, rule("via3"), cx, y + rule("via3") // 2)
                ty = next(y for y, net in track_y[r] if net == bottom)
                tab_x = x0 + (w - TAB) // 2 // tech.GRID * tech.GRID
                canvas.box(tech.MET3, tab_x, ty - TAB // 2, tab_x + TAB, y0 - plate, net=bottom)
                cut(canvas, tech.VIA2, rule("via2"), tab_x + TAB // 2, ty)

        # NESTING OF THE BUSES
        # A net with both plates (a split group's, the dummies') joins its top bus to its bottom bus in an L,
        # so those nets go outermost, in the same order on both sides.
        tops = [net for net in self.ports if any(net == n for c in track_x for _, n in track_x[c])]
        bottoms = [net for net in self.ports if any(net == n for r in track_y for _, n in track_y[r])]
        both = [net for net in tops if net in bottoms]
        top_order = [net for net in tops if net not in both] + both
        bottom_order = [net for net in bottoms if net not in both] + both
        array_top = origin(0, 0)[1] + l
        array_right = (columns - 1) * pitch_x + w
        bus_y = {net: array_top + CLEAR + BUS // 2 + k * BUS_PITCH for k, net in enumerate(top_order)}
        bus_x = {net: array_right + CLEAR + BUS // 2 + k * BUS_PITCH for k, net in enumerate(bottom_order)}
        bottom_row = origin(rows - 1, 0)[1]
        lowest_track = min(y for r in track_y for y, _ in track_y[r])

        # TOP TRACKS AND BUSES
        half_bus = BUS // 2
        left_edge = -plate
        buses = {}
        for c in track_x:
            for x, net in track_x[c]:
                canvas.box(tech.MET4, x - TRACK4 // 2, bottom_row, x + TRACK4 // 2, bus_y[net] + half_bus, net=net)
                cut(canvas, tech.VIA3, rule("via3"), x, bus_y[net])
        for net, y in bus_y.items():
            right = bus_x[net] + half_bus if net in both else array_right + plate
            buses[net] = canvas.box(tech.MET3, left_edge, y - half_bus, right, y + half_bus, net=net)

        # BOTTOM TRACKS AND BUSES
        for r in track_y:
            for y, net in track_y[r]:
                x = bus_x[net]
                canvas.box(tech.MET2, left_edge, y - TRACK2 // 2, x + rule("via2") // 2 + rule("m2_via2"),
                           y + TRACK2 // 2, net=net)
                cut(canvas, tech.VIA2, rule("via2"), x, y)
        for net, x in bus_x.items():
            highest = max(y for r in track_y for y, n in track_y[r] if n == net)
            top = bus_y[net] + half_bus if net in both else highest + half_bus
            shape = canvas.box(tech.MET3, x - half_bus, lowest_track - half_bus, x + half_bus, top, net=net)
            buses.setdefault(net, shape)

        # PORTS
        for net in self.ports:
            canvas.label(tech.MET3, buses[net], net)
        content = canvas.bbox("capm", "met2", "met3", "met4")
        return canvas.finish(list(self.ports), self.netlist(grid), content, pin_layer="met3")

    def netlist(self, grid: list[list[str]]) -> str:
        size = f"w={tech.text(self.w)} l={tech.text(self.l)}"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        index = 0
        for row in grid:
            for item in row:
                index += 1
                top, bottom = self.plates(item)
                lines.append(f"XC{index} {top} {bottom} {MODEL} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def rule_names(*keys: str) -> str:
    return ", ".join(tech.RULES[key].name for key in keys)
