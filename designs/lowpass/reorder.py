import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build/spice/lowpass.spice"
EXTRACTED = ROOT / "build/extracted/lowpass.spice"
OUT = ROOT / "build/paired"
TOP = "lowpass"
KIT = "sky130_fd_pr__"
# Drain and source, and the two ends of a resistor, may be exchanged by the extraction.
ROLES = {"fet": ("ds", "g", "ds", "b"), "cap_mim": ("top", "bottom"), "res_": ("end", "end", "body")}
CONFIG = """\
include = ["signoff/lowpass.limits.toml", "signoff/lowpass_rows.toml"]

[[cell]]
name = "lowpass"
extracted = "{netlist}"
"""


class ReorderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str                # path in the schematic, or the extracted instance
    model: str
    nets: tuple[str, ...]
    sizes: tuple[tuple[str, str], ...]
    line: str


def roles(device: Device) -> tuple[str, ...]:
    for key, names in ROLES.items():
        if key in device.model and len(names) == len(device.nets):
            return names
    raise ReorderError(f"{device.name} is a {device.model} with {len(device.nets)} terminals, which reorder.py "
                       f"does not know")


def logical_lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(line: str) -> tuple[str, list[str], str, tuple[tuple[str, str], ...]]:
    words = line.split()
    plain = [word for word in words if "=" not in word]
    sizes = tuple(sorted(tuple(word.lower().split("=", 1)) for word in words if word.lower()[:2] in ("w=", "l=")))
    if len(plain) < 3:
        raise ReorderError(f"unreadable instance {line!r}")
    return plain[0], plain[1:-1], plain[-1], sizes


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            cells[name][1].append(line)
    if TOP not in cells:
        raise ReorderError(f"no {TOP} subcircuit in the netlist")
    return cells


def schematic_devices(text: str) -> list[Device]:
    """Every kit device of the hierarchical schematic, in the order ngspice expands them, on flattened nets."""
    cells = subcircuits(text)
    devices = []

    def walk(cell: str, prefix: str, nets: dict[str, str], above: tuple[str, ...]):
        for line in cells[cell][1]:
            name, pins, model, sizes = instance(line)
            path = f"{prefix}{name.lower()}"
            outer = [nets.get(pin, f"{prefix.replace('.', '_')}{pin}") for pin in pins]
            if model.startswith(KIT):
                devices.append(Device(path, model, tuple(outer), sizes, line))
            elif model not in cells:
                raise ReorderError(f"{path} is a {model}, which the schematic does not define")
            elif model in above:
                raise ReorderError(f"{path} is a {model}, which contains itself")
            elif len(cells[model][0]) != len(outer):
                raise ReorderError(f"{path} gives {len(outer)} nets to {model}, which has {len(cells[model][0])}")
            else:
                walk(model, f"{path}.", dict(zip(cells[model][0], outer)), above + (model,))

    walk(TOP, "", {port: port for port in cells[TOP][0]}, (TOP,))
    return devices


def extracted_devices(text: str) -> list[Device]:
    devices = []
    for line in subcircuits(text)[TOP][1]:
        name, pins, model, sizes = instance(line)
        if not model.startswith(KIT):
            raise ReorderError(f"{name} of the extracted netlist is a {model}, not a kit device")
        devices.append(Device(name, model, tuple(pins), sizes, line))
    return devices


def colours(schematic: list[Device], extracted: list[Device]) -> tuple[list[int], list[int]]:
    """Colour refinement of both netlists at once: equal colours are devices that the connections cannot tell
    apart, starting from the nets that carry the same name in both."""
    sides = (schematic, extracted)
    names = [{net for device in side for net in device.nets} for side in sides]
    named = names[0] & names[1]
    table = {}

    def colour(key) -> int:
        return table.setdefault(key, len(table))

    net_colour = [{net: colour(("net", net if net in named else "")) for net in side} for side in names]
    device_colour = [[colour(("device", d.model, d.sizes)) for d in side] for side in sides]
    count = 0
    while True:
        for k, side in enumerate(sides):
            device_colour[k] = [colour((old, tuple(sorted(zip(roles(d), (net_colour[k][n] for n in d.nets))))))
                                for old, d in zip(device_colour[k], side)]
            seen = {net: [] for net in net_colour[k]}
            for d, c in zip(side, device_colour[k]):
                for role, net in zip(roles(d), d.nets):
                    seen[net].append((c, role))
            net_colour[k] = {net: colour((net_colour[k][net], tuple(sorted(seen[net])))) for net in seen}
        classes = len({c for side in device_colour for c in side}) + len({c for side in net_colour for c in side.values()})
        if classes == count:
            return device_colour[0], device_colour[1]
        count = classes


def pair(schematic: list[Device], extracted: list[Device]) -> list[Device]:
    """The extracted devices in the schematic's order, each in the place of the device it stands for."""
    if len(schematic) != len(extracted):
        raise ReorderError(f"the schematic has {len(schematic)} kit devices and the extraction {len(extracted)}")
    first, second = colours(schematic, extracted)
    waiting = {}
    for device, c in zip(extracted, second):
        waiting.setdefault(c, []).append(device)
    order = []
    for device, c in zip(schematic, first):
        if not waiting.get(c):
            raise ReorderError(f"no device of the extraction is connected like {device.name}")
        order.append(waiting[c].pop(0))
    check_nets(schematic, order)
    return order


def check_nets(schematic: list[Device], order: list[Device]) -> None:
    """The pairing must map the schematic's nets one to one onto the extraction's."""
    forward, backward, open_pairs = {}, {}, []

    def join(a: str, b: str) -> None:
        if forward.setdefault(a, b) != b or backward.setdefault(b, a) != a:
            raise ReorderError(f"net {a} of the schematic pairs with both {forward[a]} and {b}, or {b} with "
                               f"{backward[b]} and {a}")

    for left, right in zip(schematic, order):
        kinds = roles(left)
        for role in set(kinds):
            ours = sorted(n for r, n in zip(kinds, left.nets) if r == role)
            theirs = sorted(n for r, n in zip(kinds, right.nets) if r == role)
            if len(ours) == 1:
                join(ours[0], theirs[0])
            else:
                open_pairs.append((left.name, ours, theirs))
    while open_pairs:
        remaining = []
        for name, ours, theirs in open_pairs:
            known = [(a, b) for a in ours for b in theirs if forward.get(a) == b]
            if known:
                a, b = known[0]
                join(ours[1 - ours.index(a)], theirs[1 - theirs.index(b)])
            elif any(a in forward for a in ours):
                raise ReorderError(f"{name} is joined to other nets in the extraction")
            else:
                remaining.append((name, ours, theirs))
        if len(remaining) == len(open_pairs):
            for name, ours, theirs in remaining:
                join(ours[0], theirs[0])
                join(ours[1], theirs[1])
            remaining = []
        open_pairs = remaining


def reordered(text: str, order: list[Device]) -> str:
    """The extracted netlist with its kit devices in the given order, first in the top subcircuit."""
    lines = logical_lines(text)
    moved = {device.line for device in order}
    kept = [line for line in lines if line not in moved]
    start = next(k for k, line in enumerate(kept) if line.split()[:2] == [".subckt", TOP])
    return "\n".join(kept[:start + 1] + [device.line for device in order] + kept[start + 1:]) + "\n"


def write(schematic: Path, extracted: Path, out: Path) -> Path:
    try:
        schematic_text, extracted_text = schematic.read_text(), extracted.read_text()
    except OSError as error:
        raise ReorderError(f"cannot read a netlist ({error})") from None
    order = pair(schematic_devices(schematic_text), extracted_devices(extracted_text))
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{TOP}.spice"
    netlist.write_text(reordered(extracted_text, order))
    where = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    (out / f"{TOP}_paired.toml").write_text(CONFIG.format(netlist=where))
    return netlist


def main() -> int:
    try:
        netlist = write(SCHEMATIC, EXTRACTED, OUT)
    except ReorderError as error:
        print(f"reorder: {error}", file=sys.stderr)
        return 1
    print(f"wrote {netlist.relative_to(ROOT)} and {TOP}_paired.toml beside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
