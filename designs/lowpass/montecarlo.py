import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build/signoff/lowpass.sim.ac/spec/values.csv"
RECORD = ROOT / "designs/lowpass/montecarlo.toml"
WHERE = re.compile(r"(\w+), sigma/mean of (\d+) samples\Z")


class RecordError(RuntimeError):
    pass


def spread(path: Path) -> tuple[str, int, float, str]:
    """Corner, sample count, sigma over mean and netlist of the one f3db_spread row of a values.csv."""
    try:
        with path.open(newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "f3db_spread"]
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not readable ({error})") from None
    if len(rows) != 1:
        raise RecordError(f"{path}: {len(rows)} f3db_spread rows, not one")
    row = rows[0]
    where = WHERE.fullmatch(row.get("where") or "")
    if not where:
        raise RecordError(f"{path}: f3db_spread is not a sigma over mean of samples: {row.get('where')!r}")
    try:
        value = float(row.get("value") or "")
    except ValueError:
        raise RecordError(f"{path}: unreadable f3db_spread {row.get('value')!r}") from None
    if not 0 < value < 1:
        raise RecordError(f"{path}: f3db_spread {value} is no relative spread")
    return where.group(1), int(where.group(2)), value, row.get("netlist") or ""


def commit() -> str:
    try:
        run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("no git on PATH to name the commit") from None
    if run.returncode != 0 or not run.stdout.strip():
        raise RecordError("git cannot name the commit of this run")
    return run.stdout.strip()


def record(values: Path, out: Path) -> str:
    corner, samples, value, netlist = spread(values)
    text = "\n".join([
        "# Written by designs/lowpass/montecarlo.py from the spec/values.csv of make montecarlo.",
        f'corner = "{corner}"',
        f"samples = {samples}",
        f"sigma_over_mean = {value!r}",
        f'netlist = "{netlist}"',
        f'commit = "{commit()}"',
        f'date = "{datetime.date.today().isoformat()}"',
    ]) + "\n"
    out.write_text(text)
    return text


def main() -> int:
    values = Path(sys.argv[1]) if len(sys.argv) > 1 else VALUES
    try:
        print(record(values, RECORD), end="")
    except (RecordError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
