import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build/signoff/lowpass.sim.ac/spec/values.csv"
RECORD = ROOT / "designs/lowpass/montecarlo.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout")  # signoff's words for the schematic and the extracted netlist
WHERE = re.compile(r"(\w+), sigma/mean of (\d+) samples\Z")


class RecordError(RuntimeError):
    pass


def read_rows(path: Path) -> list[dict]:
    """The rows of a values.csv of signoff, each with its line number, refused unless it has signoff's columns."""
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise RecordError(f"{path}: no header")
            if header != HEADER:
                raise RecordError(f"{path}:1: header is '{','.join(header)}', not '{','.join(HEADER)}'")
            rows = []
            for fields in reader:
                if len(fields) != len(HEADER):
                    raise RecordError(f"{path}:{reader.line_num}: {len(fields)} columns where {len(HEADER)} "
                                      "are expected")
                rows.append({"line": reader.line_num, **dict(zip(HEADER, fields))})
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not readable ({error})") from None
    return rows


def spread(path: Path, netlist: str, samples: int, corner: str = "tt") -> float:
    """Sigma over mean of f3db in a values.csv, from the one run of this netlist, sample count and corner."""
    rows = [row for row in read_rows(path) if row["row"] == "f3db_spread"]
    for row in rows:
        if row["netlist"] not in NETLISTS:
            raise RecordError(f"{path}:{row['line']}: netlist '{row['netlist']}' is neither schematic nor layout")
    chosen = [row for row in rows if row["netlist"] == netlist]
    if len(chosen) != 1:
        others = sorted({row["netlist"] for row in rows} - {netlist})
        besides = f" (it holds the {' and '.join(others)} run)" if others else ""
        raise RecordError(f"{path}: {len(chosen)} f3db_spread rows of the {netlist} netlist, not one{besides}")
    row = chosen[0]

    where = WHERE.fullmatch(row["where"])
    if not where:
        raise RecordError(f"{path}:{row['line']}: f3db_spread is not a sigma over mean of samples: {row['where']!r}")
    if where.group(1) != corner:
        raise RecordError(f"{path}:{row['line']}: a run at {where.group(1)}, not {corner}")
    if int(where.group(2)) != samples:
        raise RecordError(f"{path}:{row['line']}: a run of {int(where.group(2))} samples, not {samples}")
    try:
        value = float(row["value"])
    except ValueError:
        raise RecordError(f"{path}:{row['line']}: unreadable f3db_spread {row['value']!r}") from None
    if not 0 < value < 1:
        raise RecordError(f"{path}:{row['line']}: f3db_spread {value} is no relative spread")
    return value


def commit() -> str:
    try:
        run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("no git on PATH to name the commit") from None
    if run.returncode != 0 or not run.stdout.strip():
        raise RecordError("git cannot name the commit of this run")
    return run.stdout.strip()


def record(values: Path, out: Path, netlist: str = "schematic", samples: int = 300, corner: str = "tt") -> str:
    value = spread(values, netlist, samples, corner)
    text = "\n".join([
        "# Written by designs/lowpass/montecarlo.py from the spec/values.csv of make montecarlo.",
        f'corner = "{corner}"',
        f"samples = {samples}",
        f"sigma_over_mean = {value!r}",
        f'netlist = "{netlist}"',
        f'commit = "{commit()}"',
        f'date = "{datetime.date.today().isoformat()}"',
    ]) + "\n"
    try:
        out.write_text(text)
    except OSError as error:
        raise RecordError(f"{out}: {error.strerror or error}") from None
    return text


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"montecarlo: {message}\n")


def sample_count(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not '{text}'") from None
    if value < 2:
        raise argparse.ArgumentTypeError(f"must be at least 2, not {value}")
    return value


def main(argv=None) -> int:
    parser = Parser(description="record the f3db spread of a Monte Carlo run of the ac bench in "
                                "designs/lowpass/montecarlo.toml")
    parser.add_argument("values", nargs="?", type=Path, default=VALUES, help="spec/values.csv of signoff sim")
    parser.add_argument("--netlist", choices=NETLISTS, default="schematic",
                        help="the run to record; layout is the extracted netlist")
    parser.add_argument("--samples", type=sample_count, default=300, help="sample count of the run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    try:
        print(record(arguments.values, arguments.out, arguments.netlist, arguments.samples, arguments.corner),
              end="")
    except RecordError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
