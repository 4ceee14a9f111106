import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cli, views

XSCHEM_VERSION = "3.4.7"
FILE_VERSION = "1.2"

# Subcircuit and port names that xschem takes as they are. xschem reads [ ] : and , in a pin name as bus notation,
# and braces, quotes, = and spaces as property syntax, each of which would change the instance's node list.
NAME = re.compile(r"[A-Za-z0-9_]+\Z")
PARAMETER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=\S+\Z")

# Geometry in xschem units: pin pitch, stub length, pin box half-size, text size and a text character's width at
# that size, which only sets the width of the body.
PITCH = 20
STUB = 20
PIN = 2.5
TEXT = 0.2
CHARACTER = 7
LEAST_HALF_WIDTH = 40


class SymbolError(ValueError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]


# THE .SUBCKT LINE

def statements(text: str) -> list[tuple[int, str]]:
    """Every statement of a netlist with the number of its first line; + lines are joined to the statement before,
    across comment and blank lines, as ngspice joins them."""
    found: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise SymbolError(f"line {number}: a + continuation with no statement before it")
            first, joined = found[-1]
            found[-1] = (first, f"{joined} {stripped[1:].strip()}")
            continue
        found.append((number, stripped))
    return found


def parse(statement: str, where: str) -> Subckt:
    """The name and ports of one .subckt statement; parameters after the ports are left out."""
    tokens = statement.split()
    if not tokens or tokens[0].lower() != ".subckt":
        raise SymbolError(f"{where}: not a .subckt line: {statement!r}")
    if len(tokens) < 2:
        raise SymbolError(f"{where}: garbled .subckt line {statement!r}: it names no subcircuit")
    name, rest = tokens[1], tokens[2:]
    if not NAME.match(name):
        raise SymbolError(f"{where}: garbled .subckt line {statement!r}: subcircuit name {name!r} is not letters, "
                          f"digits and _")
    ports = []
    for index, token in enumerate(rest):
        if token.lower() == "params:" or "=" in token:
            parameters = rest[index + 1:] if token.lower() == "params:" else rest[index:]
            bad = [parameter for parameter in parameters if not PARAMETER.match(parameter)]
            if bad or (token.lower() == "params:" and not parameters):
                raise SymbolError(f"{where}: garbled .subckt line {statement!r}: "
                                  f"{bad[0] if bad else 'params:'!r} after the ports is no name=value parameter")
            break
        if not NAME.match(token):
            raise SymbolError(f"{where}: garbled .subckt line {statement!r}: port {token!r} is not letters, digits "
                              f"and _")
        ports.append(token)
    if not ports:
        raise SymbolError(f"{where}: garbled .subckt line {statement!r}: subcircuit {name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise SymbolError(f"{where}: garbled .subckt line {statement!r}: port {repeated[0]!r} is listed twice")
    return Subckt(name, tuple(ports))


def find(text: str, name: str, source: str) -> Subckt:
    """The one subcircuit of a netlist's text that is called name (SPICE names are not case sensitive)."""
    try:
        found = [(number, statement) for number, statement in statements(text)
                 if statement.split()[0].lower() == ".subckt"]
    except SymbolError as error:
        raise SymbolError(f"{source}: {error}") from None
    for number, statement in found:
        if len(statement.split()) < 2:
            parse(statement, f"{source}:{number}")   # refused: it names no subcircuit
    named = [(number, statement) for number, statement in found if statement.split()[1].lower() == name.lower()]
    if not named:
        others = ", ".join(statement.split()[1] for _, statement in found)
        raise SymbolError(f"{source}: no .subckt {name}" + (f" (it defines {others})" if others else
                                                           " (it defines no subcircuit)"))
    if len(named) > 1:
        raise SymbolError(f"{source}: .subckt {name} is defined {len(named)} times, on lines "
                          f"{', '.join(str(number) for number, _ in named)}")
    number, statement = named[0]
    return parse(statement, f"{source}:{number}")


def from_netlist(path: Path, name: str) -> Subckt:
    if path.is_dir():
        raise SymbolError(f"{path}: is a folder, not a netlist")
    if not path.is_file():
        raise SymbolError(f"{path}: no such netlist")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise SymbolError(f"{path}: not readable ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise SymbolError(f"{path}: not UTF-8 text ({cli.one_line(error)})") from None
    return find(text, name, path.as_posix())


def from_case(path: Path) -> Subckt:
    """The subcircuit of the SPICE view that kotprim build writes for a case file."""
    primitive = cli.load_case(path)
    try:
        text = views.spice(primitive.build(), path.as_posix())
    except Exception as error:
        raise cli.CaseError(f"{path}: {primitive.name}: could not be drawn ({type(error).__name__}: "
                            f"{cli.one_line(error)})") from None
    return find(text, primitive.name, path.as_posix())


# THE SYMBOL

def number(value: float) -> str:
    return f"{value:g}"


def line(x0: float, y0: float, x1: float, y1: float) -> str:
    """A line on layer 4, its ends in the order in which xschem saves them: left end first, or top end first."""
    if (x1, y1) < (x0, y0):
        x0, y0, x1, y1 = x1, y1, x0, y0
    return f"L 4 {number(x0)} {number(y0)} {number(x1)} {number(y1)} {{}}"


def escaped(text: str) -> str:
    """Text inside an xschem { } field, where backslash, { and } are escaped with a backslash."""
    return re.sub(r"([\\{}])", r"\\\1", text)


def stem(port: str) -> str:
    """What a port shares with its partner: the name before its last underscore (a_top, a_bot), or else all but
    its last letter (inp, inn); a one-letter port has none."""
    return port.rpartition("_")[0] if "_" in port else port[:-1]


def split(ports: list[str]) -> int:
    """How many ports go down the left side: about half, moved so that no two neighbours of one stem fall on
    different sides, the nearer move first and the left side shorter on a tie."""
    middle = math.ceil(len(ports) / 2)

    def cuts(at: int) -> bool:
        return 0 < at < len(ports) and stem(ports[at - 1]) != "" and stem(ports[at - 1]) == stem(ports[at])

    for distance in range(len(ports)):
        for at in (middle - distance, middle + distance):
            if 0 < at <= len(ports) and not cuts(at):
                return at
    return middle


# xschem lists an instance's nodes in the order of the pin boxes in the file, whatever their place, so the boxes are
# written in the order of the .subckt line.
def text(subckt: Subckt, source: str) -> str:
    """The .sym file of a subcircuit: a box with the first ports down its left side and the rest down its right
    side (split), each a pin of direction inout, the pin boxes in the order of the .subckt line."""
    ports = subckt.ports
    left, right = ports[:split(ports)], ports[split(ports):]
    longest = max(len(port) for port in left) + (max(len(port) for port in right) if right else 0)
    half = max(LEAST_HALF_WIDTH, math.ceil((longest * CHARACTER + 20) / 2 / 10) * 10)
    top, bottom = -PITCH, PITCH * max(len(left), len(right))
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}",
        f"* {subckt.name}, written by kotprim symbol from {escaped(source)}. A generated file: do not edit it, run",
        "* kotprim symbol again. Its pins are the ports of the .subckt line, in that line's order.",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
        line(-half, top, half, top),
        line(half, top, half, bottom),
        line(-half, bottom, half, bottom),
        line(-half, top, -half, bottom),
    ]
    places = [(port, -1, PITCH * row) for row, port in enumerate(left)]
    places += [(port, 1, PITCH * row) for row, port in enumerate(right)]
    for port, side, y in places:
        lines.append(line(side * half, y, side * (half + STUB), y))
    for port, side, y in places:
        x = side * (half + STUB)
        lines.append(f"B 5 {number(x - PIN)} {number(y - PIN)} {number(x + PIN)} {number(y + PIN)} "
                     f"{{name={port} dir=inout}}")
    for port, side, y in places:
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{port}}} {side * (half - 5)} {y - 6} 0 {flip} {TEXT} {TEXT} {{}}")
    lines += [
        f"T {{@symname}} {-half} {bottom + 5} 0 0 {TEXT} {TEXT} {{}}",
        f"T {{@name}} {-half} {top - 15} 0 0 {TEXT} {TEXT} {{}}",
    ]
    return "\n".join(lines) + "\n"


def files(symbols: list[tuple[Subckt, str]], out: Path) -> dict[Path, bytes]:
    return {out / "symbols" / f"{subckt.name}.sym": text(subckt, source).encode() for subckt, source in symbols}


def write(cases: list[Path], netlist: Path | None, name: str | None, out: Path) -> list[Path]:
    """The symbol of every case and, with a netlist, of its subcircuit name, under out/symbols.

    Every symbol is drawn before any is written, and then all are written together (views.install), so a bad input,
    a failed write, SIGINT, SIGTERM or SIGHUP writes nothing and leaves the earlier symbols as they were.
    """
    if (netlist is None) != (name is None):
        raise SymbolError("--subckt and --name go together: --subckt NETLIST --name SUBCIRCUIT")
    if not cases and netlist is None:
        raise SymbolError("symbol: give case files, or --subckt NETLIST --name SUBCIRCUIT, or both")
    symbols, taken = [], {}
    for path in cases:
        subckt = from_case(path)
        symbols.append((subckt, path.as_posix()))
        if subckt.name.lower() in taken:
            raise SymbolError(f"{path}: name {subckt.name!r} is taken by {taken[subckt.name.lower()]}")
        taken[subckt.name.lower()] = path.as_posix()
    if netlist is not None:
        subckt = from_netlist(netlist, name)
        if subckt.name.lower() in taken:
            raise SymbolError(f"{netlist}: name {subckt.name!r} is taken by {taken[subckt.name.lower()]}")
        symbols.append((subckt, netlist.as_posix()))
    try:
        return views.install(files(symbols, out))
    except views.MoveError as error:
        raise SymbolError(f"{out}: cannot move the symbols into place ({cli.one_line(error)}); the earlier symbols "
                          f"are as they were") from None
    except OSError as error:
        raise SymbolError(f"{out}: cannot write the symbols ({cli.one_line(error)})") from None
