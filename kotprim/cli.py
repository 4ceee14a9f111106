import argparse
import sys
import tomllib
from pathlib import Path

from . import PRIMITIVES, rules, tech, views

class CaseError(ValueError):
    pass


def load_case(path: Path):
    """The primitive that a case file describes, validated; nothing is drawn yet."""
    if not path.is_file():
        raise CaseError(f"{path}: no such case file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not readable as TOML ({error})") from None
    unknown = set(data) - {"kit", "primitive", "name", "params"}
    if unknown:
        raise CaseError(f"{path}: unknown keys {sorted(unknown)}")
    kit = data.get("kit")
    if kit != tech.KIT:
        raise CaseError(f"{path}: kit = {kit!r}: kotprim draws only for the kit {tech.KIT!r}")
    kind = data.get("primitive")
    if kind not in PRIMITIVES:
        raise CaseError(f"{path}: primitive = {kind!r}: not one of {', '.join(sorted(PRIMITIVES))}")
    name = data.get("name", path.stem)
    params = data.get("params", {})
    if not isinstance(params, dict):
        raise CaseError(f"{path}: params must be a table")
    try:
        return PRIMITIVES[kind](name=name, **params)
    except TypeError as error:
        raise CaseError(f"{path}: {error}") from None
    except ValueError as error:
        raise CaseError(f"{path}: {kind} {name}: {error}") from None


def build(paths: list[Path], out: Path) -> list[Path]:
    """Every case is drawn before any file is written, so a bad case leaves build/ untouched."""
    cells, names = [], {}
    for path in paths:
        primitive = load_case(path)
        if primitive.name in names:
            raise CaseError(f"{path}: name {primitive.name!r} is taken by {names[primitive.name]}")
        names[primitive.name] = path
        cells.append((primitive.build(), path))
    written = []
    try:
        for cell, path in cells:
            written += views.write(cell, out, path.as_posix())
    except OSError as error:
        for path in written:
            path.unlink(missing_ok=True)
        raise CaseError(f"{out}: cannot write the views ({error})") from None
    return written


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
    build_command.add_argument("--out", type=Path, default=Path("build"))
    check_command = commands.add_parser(
        "check", help=f"run the guard-ring rule {rules.NAME}: every MOS device in a closed tap ring of the "
                      f"right kind within {rules.DISTANCE} um")
    check_command.add_argument("gds", nargs="+", type=Path)
    check_command.add_argument("--cell", help="the cell to check, when it is not the single top cell")
    arguments = parser.parse_args(argv)
    if arguments.command == "check":
        return check(arguments.gds, arguments.cell)
    try:
        for path in build(arguments.cases, arguments.out):
            print(path)
    except CaseError as error:
        print(f"kotprim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
