import argparse
import codecs
import contextlib
import dataclasses
import sys
import tomllib
from pathlib import Path

from . import PRIMITIVES, rules, symbol, tech, views

BYTE_ORDER_MARKS = (codecs.BOM_UTF8, codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)


class CaseError(ValueError):
    pass


def one_line(error: BaseException) -> str:
    return " ".join(str(error).split())


def load_case(path: Path):
    """The primitive that a case file describes, validated; nothing is drawn yet."""
    if path.is_dir():
        raise CaseError(f"{path}: is a folder, not a case file")
    if not path.is_file():
        raise CaseError(f"{path}: no such case file")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise CaseError(f"{path}: not readable ({error.strerror})") from None
    if raw.startswith(BYTE_ORDER_MARKS):
        raise CaseError(f"{path}: starts with a byte order mark, which tomllib does not read; save it as UTF-8 "
                        f"without one")
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not readable as TOML ({one_line(error)})") from None
    if not data:
        raise CaseError(f"{path}: empty case file, with no kit, primitive or params")
    unknown = set(data) - {"kit", "primitive", "name", "params"}
    if unknown:
        raise CaseError(f"{path}: unknown keys {sorted(unknown)}")
    kit = data.get("kit")
    if kit != tech.KIT:
        raise CaseError(f"{path}: kit = {kit!r}: kotprim draws only for the kit {tech.KIT!r}")
    kind = data.get("primitive")
    if not isinstance(kind, str) or kind not in PRIMITIVES:
        raise CaseError(f"{path}: primitive = {kind!r}: not one of {', '.join(sorted(PRIMITIVES))}")
    name = data.get("name", path.stem)
    params = data.get("params", {})
    if not isinstance(params, dict):
        raise CaseError(f"{path}: params must be a table")
    known = {field.name for field in dataclasses.fields(PRIMITIVES[kind])} - {"name"}
    if set(params) - known:
        raise CaseError(f"{path}: {kind} has no parameter {', '.join(sorted(set(params) - known))}; its parameters "
                        f"are {', '.join(sorted(known))}")
    try:
        return PRIMITIVES[kind](name=name, **params)
    except ValueError as error:
        raise CaseError(f"{path}: {kind} {name}: {one_line(error)}") from None
    except Exception as error:
        raise CaseError(f"{path}: {kind} {name}: could not be drawn ({type(error).__name__}: {one_line(error)})") \
            from None


def build(paths: list[Path], out: Path) -> list[Path]:
    """Every case is drawn, and every view written under a temporary name, before any view takes its own name.

    A bad case, a failed write, SIGINT, SIGTERM or SIGHUP then leaves the earlier views in out as they were, and no
    file of this build (views.install). A SIGKILL can leave hidden .part and .old files beside the views and, while
    the views are moved into place, some new and the others as they were.
    """
    files, names = {}, {}
    for path in paths:
        primitive = load_case(path)
        if primitive.name in names:
            raise CaseError(f"{path}: name {primitive.name!r} is taken by {names[primitive.name]}")
        names[primitive.name] = path
        try:
            files.update(views.files(primitive.build(), out, path.as_posix()))
        except Exception as error:
            raise CaseError(f"{path}: {primitive.name}: could not be drawn ({type(error).__name__}: "
                            f"{one_line(error)})") from None

    # Folders this build makes
    made = set()
    for path in files:
        folder = path.parent
        while not folder.exists() and folder != folder.parent:
            made.add(folder)
            folder = folder.parent

    def remove_made():
        for folder in sorted(made, key=lambda folder: len(folder.parts), reverse=True):
            with contextlib.suppress(OSError):
                folder.rmdir()

    try:
        return views.install(files)
    except views.MoveError as error:
        remove_made()
        raise CaseError(f"{out}: cannot move the views into place ({one_line(error)}); the earlier views are as "
                        f"they were") from None
    except OSError as error:
        remove_made()
        raise CaseError(f"{out}: cannot write the views ({one_line(error)})") from None
    except BaseException:
        remove_made()
        raise


# Exit status of check: 1 when a layout breaks the rule, 2 when the rule could not run on one.
VIOLATED, NOT_RUN = 1, 2


def check(paths: list[Path], cell: str | None) -> int:
    status = 0
    for path in paths:
        try:
            report = rules.check(path, cell)
        except rules.CheckError as error:
            print(f"kotprim: {error}", file=sys.stderr)
            status = NOT_RUN
            continue
        print(report)
        if report.violations:
            status = max(status, VIOLATED)
    return status


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="kotprim", description="SKY130 analog primitives")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS, SPICE and LEF for case files")
    build_command.add_argument("cases", nargs="+", type=Path)
    build_command.add_argument("--out", default="build", help="the folder for the views (default build)")
    check_command = commands.add_parser(
        "check", help=f"run the guard-ring rule {rules.NAME}: every MOS device in a closed tap ring of the "
                      f"right kind within {rules.DISTANCE} um")
    check_command.add_argument("gds", nargs="+", type=Path)
    check_command.add_argument("--cell", help="the cell to check, when it is not the single top cell")
    symbol_command = commands.add_parser(
        "symbol", help="write an xschem symbol for case files, and for one subcircuit of a SPICE netlist")
    symbol_command.add_argument("cases", nargs="*", type=Path)
    symbol_command.add_argument("--subckt", type=Path, metavar="NETLIST",
                                help="a SPICE netlist that defines the subcircuit named by --name once")
    symbol_command.add_argument("--name", metavar="SUBCIRCUIT", help="the subcircuit of --subckt to draw")
    symbol_command.add_argument("--out", default="build", help="the folder for symbols/ (default build)")
    arguments = parser.parse_args(argv)
    if arguments.command == "check":
        return check(arguments.gds, arguments.cell)
    if not arguments.out.strip():
        print(f"kotprim: --out {arguments.out!r}: names no folder, and the views would go into the current one; "
              f"give a folder", file=sys.stderr)
        return 1
    if arguments.command == "symbol":
        try:
            for path in symbol.write(arguments.cases, arguments.subckt, arguments.name, Path(arguments.out)):
                print(path)
        except (CaseError, symbol.SymbolError) as error:
            print(f"kotprim: {one_line(error)}", file=sys.stderr)
            return 1
        except views.Stopped as stop:
            print(f"kotprim: {stop}; the earlier symbols in {arguments.out} are as they were", file=sys.stderr)
            return 128 + stop.number
        return 0
    try:
        for path in build(arguments.cases, Path(arguments.out)):
            print(path)
    except CaseError as error:
        print(f"kotprim: {error}", file=sys.stderr)
        return 1
    except views.Stopped as stop:
        print(f"kotprim: {stop}; the earlier views in {arguments.out} are as they were", file=sys.stderr)
        return 128 + stop.number
    return 0


if __name__ == "__main__":
    sys.exit(main())
