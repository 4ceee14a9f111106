#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from datetime import datetime, timezone
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kotprim import views  # noqa: E402

# The configurations that sign lowpass off, by name, in the sheet's order
BLOCK = {
    "lowpass": "signoff/lowpass.toml",
    "lowpass_crossings": "signoff/lowpass_crossings.toml",
    "lowpass_centre": "signoff/lowpass_centre.toml",
}
TYPICAL = ("lowpass", "tt", 27)  # configuration, corner and temperature of the typical figure
DRIVES = ("build/drive/drive.json", "build/drive_rc/drive.json")
SPICE = "designs/lowpass/lowpass.spice"
TABLE = "doc/lowpass_datasheet"
SHEET = "doc/lowpass_datasheet.md"
PENDING = "signoff/pending"
GENERATOR = "designs/lowpass/datasheet.py"

# The worst end of each row without a limit
SENSES = {
    "noise": "greatest",
    "iip3": "least",
}

PRINTED = 5  # signoff prints worst, least and greatest with five significant digits
STATUSES = ("met", "missed", "measured")
SCHEMATIC = " on the schematic"
STRETCH = " (stretch)"
NETLISTS = {"c": "extracted, c", "rc": "extracted, rc"}
NETLIST_WORDS = {"extracted, c": "Magic's extraction of the layout with capacitance only",
                 "extracted, rc": "Magic's extraction of the layout with wire resistance as well",
                 "schematic": "the schematic"}
CURVE_CORNERS = ("tt", "ss", "ff")
CURVE_TEMP = 27
CURVE_SPAN = (1e3, 1e8)
SPAN_TOLERANCE = 1e-6
PER_DECADE = 20
THIN_STEP = 0.99 / PER_DECADE  # decades; wrdata's nine digits put a grid point a hair below its step
PENDING_NAMES = ("lowpass", "lowpass_plan", "lowpass_parts", "lowpass_crossings", "lowpass_centre")
PNG_LIMIT = 150e3
VERDICTS = ("PASS", "OPEN")

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CURVE_HEADER = ["frequency", "gain", "zin"]
ROWS_HEADER = ["name", "about", "unit", "min", "max", "stretch", "sense", "worst", "config", "where", "netlist",
               "typical", "status", "counted"]
CURVES_HEADER = ["corner", "frequency_hz", "gain_db", "zin_ohm"]

PORTS = {
    "inp": ("input", "differential current input, positive side"),
    "inn": ("input", "differential current input, negative side"),
    "outp": ("output", "differential current output, positive side, to be held near 0.9 V"),
    "outn": ("output", "differential current output, negative side, to be held near 0.9 V"),
    "vdd": ("supply", "1.8 V supply"),
    "vss": ("ground", "ground"),
}

# DRIVE STUDY
# ideal is the value of the ideal drive in the condition's unit, outward the direction in which a sweep walks away
# from it, and sign turns drive.json's values into the sense of the words (a current out of the inputs is negative
# there).
Condition = namedtuple("Condition", "words column unit ideal outward sign")
DRIVE_KEYS = {
    "rs": Condition("source resistance Rs of each input", "least Rs (kOhm)", "kOhm", 1e9, -1, 1),
    "cs": Condition("source capacitance Cs of each input", "largest Cs (pF)", "pF", 0.0, 1, 1),
    "icm_in": Condition("DC common-mode current into each input", "largest current in (uA)", "uA", 0.0, 1, 1),
    "icm_out": Condition("DC common-mode current out of each input", "largest current out (uA)", "uA", 0.0, -1, -1),
    "rl": Condition("load resistance RL in series with each output", "largest RL (kOhm)", "kOhm", 0.0, 1, 1),
    "vo_low": Condition("DC level of the outputs, least", "least output level (V)", "V", 0.9, -1, 1),
    "vo_high": Condition("DC level of the outputs, greatest", "greatest output level (V)", "V", 0.9, 1, 1),
}
DRIVE_TOP = ("commit", "dirty", "date", "netlist", "config", "summary", "input_dc", "combined")
DRIVE_FIELDS = ("unit", "edge", "first_failing", "missed", "corner", "temp", "conditions")
CONDITION_FIELDS = ("corner", "temp", "edge", "first_failing", "missed")
COMBINED_FIELDS = ("corner", "temp", "rs_kohm", "cs_pf", "f3db_mhz", "missed")
FIRST_ORDER_FIELDS = ("gm_us", "f3db_mhz", "margin", "rs_kohm")
STUDY_FIELDS = ("file", "config", "commit", "date", "netlist", "parasitics")
EXTRACTION = {"c": "capacitance only", "rc": "wire resistance"}


class SheetError(Exception):
    pass


# SMALL HELPERS

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SheetError(f"{path}: {getattr(error, 'strerror', None) or error}") from error


def number(text):
    """A finite float from text, or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def decimal(text):
    try:
        value = Decimal(text)
    except (InvalidOperation, TypeError, ValueError):
        return None
    return value if value.is_finite() else None


def plain(value):
    """A Decimal written without exponent or trailing zeros."""
    text = format(value.normalize(), "f")
    return "0" if text in ("-0", "0") else text


def printed(value):
    return f"{value:.{PRINTED}g}"


def same_printed(value, text):
    """True when value, printed as signoff prints it, reads back as the number text holds."""
    return number(text) is not None and float(printed(value)) == float(text)


def limit_text(low, high):
    """The Limit column of signoff's table.md for a row's min and max."""
    parts = [f"at {side} {bar:.7g}" for side, bar in (("least", low), ("most", high)) if bar is not None]
    return ", ".join(parts) or "no limit"


def config_number(value):
    return str(value) if isinstance(value, int) else repr(value)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    return "[" + ", ".join(toml_value(item) for item in value) + "]"


def toml_table(header, table):
    return ["", header] + [f"{key} = {toml_value(value)}" for key, value in table.items() if value is not None]


def csv_text(rows):
    stream = io.StringIO()
    csv.writer(stream, lineterminator="\n").writerows(rows)
    return stream.getvalue()


def generated(what, sources):
    return f"# Generated by {GENERATOR} {what} (make datasheet) from {sources}; do not edit by hand."


def one_line(error):
    return " ".join(str(getattr(error, "strerror", None) or error).split())


def publish(files):
    """Writes every file under a temporary name beside its own and moves them into place once all are written. A
    failure or a stop on the way leaves every earlier file as it was (views.install)."""
    try:
        views.install(files)
    except (FileExistsError, NotADirectoryError) as error:
        raise SheetError(f"{error.filename}: not a folder, as a file stands there or above it; nothing was "
                         "replaced") from error
    except OSError as error:
        raise SheetError(f"{error.filename or 'a staged file'}: {one_line(error)}; nothing was replaced") from error


# CONFIGURATION

def read_config(path, parents=(), sources=None, base=None):
    """Corners, [[spec]] rows and parasitics of a signoff configuration and of every file it includes, in signoff's
    order.

    Like signoff, a file is read once, the includes that hold a *.limits.toml come before the others and the file's
    own entries last, and a corner named again adds nothing. Includes are paths from base, or from the working
    folder without it."""
    sources = [] if sources is None else sources
    path = Path(path)
    if path.resolve() in parents:
        raise SheetError(f"{path}: includes itself")
    if path.resolve() in sources:
        return [], [], []
    sources.append(path.resolve())
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from error
    include = config.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise SheetError(f"{path}: include is neither a path nor a list of paths")
    library = config.get("library", {})
    if not isinstance(library, dict):
        raise SheetError(f"{path}: library is not a table")

    limits, others = [], []
    for name in include:
        known = len(sources)
        part = read_config(Path(base, name) if base else name, parents + (path.resolve(),), sources, base)
        included = any(source.name.endswith(".limits.toml") for source in sources[known:])
        (limits if included else others).append(part)
    own_corners = [(path, corner) for corner in config.get("corner", [])]
    own_rows = [spec_row(path, row) for row in config.get("spec", [])]
    own_parasitics = [(path, library["parasitics"])] if "parasitics" in library else []

    corners, rows, parasitics = [], [], []
    for more_corners, more_rows, more_parasitics in limits + others + [(own_corners, own_rows, own_parasitics)]:
        for source, corner in more_corners:
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise SheetError(f"{source}: a [[corner]] has no name")
            if corner["name"] in [seen["name"] for _, seen in corners]:
                continue
            if not is_number(corner.get("vdd")) or not is_number(corner.get("temp")):
                raise SheetError(f"{source}: corner {corner['name']} lacks its vdd or temp")
            for key in ("process", "res", "cap"):
                if not isinstance(corner.get(key, ""), str):
                    raise SheetError(f"{source}: corner {corner['name']} has a {key} that is not text")
            corners.append((source, corner))
        rows += more_rows
        parasitics += more_parasitics
    return corners, rows, parasitics


def spec_row(path, row):
    name = row.get("name")
    if not isinstance(name, str) or not name:
        raise SheetError(f"{path}: a [[spec]] row has no name")
    if not isinstance(row.get("figure"), str) or not row["figure"]:
        raise SheetError(f"{path}: row {name} has no figure")
    for key in ("min", "max"):
        if key in row and not is_number(row[key]):
            raise SheetError(f"{path}: row {name} has a {key} that is not a number")
    for key in ("unit", "about", "statistic"):
        if not isinstance(row.get(key, ""), str):
            raise SheetError(f"{path}: row {name} has a {key} that is not text")
    temps = row.get("at", {}).get("temp", []) if isinstance(row.get("at", {}), dict) else None
    temps = [temps] if is_number(temps) else temps
    if not isinstance(temps, list) or not all(is_number(temp) for temp in temps):
        raise SheetError(f"{path}: row {name} has an at.temp that is not a list of numbers")
    return {"name": name, "about": row.get("about", ""), "unit": row.get("unit", ""), "min": row.get("min"),
            "max": row.get("max"), "stretch": row.get("stretch", False) is True, "figure": row["figure"],
            "statistic": row.get("statistic"), "samples": row.get("samples")}


def configuration(path, base=None):
    corners, rows, parasitics = read_config(path, base=base)
    corners = [{key: corner.get(key) for key in ("name", "process", "vdd", "temp", "res", "cap")}
               for _, corner in corners]
    if not corners:
        raise SheetError(f"{path}: no [[corner]] in it or its includes")
    if not rows:
        raise SheetError(f"{path}: no [[spec]] row in it or its includes")
    seen_names, seen_keys = set(), set()
    for row in rows:
        key = row["about"] or row["name"]
        if row["name"] in seen_names:
            raise SheetError(f"{path}: two rows are named {row['name']}")
        if key in seen_keys:
            raise SheetError(f"{path}: two rows share the about text '{key}'")
        seen_names.add(row["name"])
        seen_keys.add(key)

    found = {value for _, value in parasitics}
    if len(found) > 1:
        raise SheetError(f"{path}: its files set parasitics to {words(sorted(map(str, found)))}")
    parasitics = found.pop() if found else "c"
    if parasitics not in NETLISTS:
        raise SheetError(f"{path}: parasitics '{parasitics}' is neither {' nor '.join(NETLISTS)}")
    top = tomllib.loads(read_text(path))
    return {"name": top.get("name", Path(path).stem), "path": str(path), "corners": corners, "rows": rows,
            "parasitics": parasitics}


# RUN FOLDER

def read_values(path):
    """{row name: [(line, where, value text, unit, netlist)]} from spec/values.csv."""
    text = read_text(path)
    if not text.strip():
        raise SheetError(f"{path}: empty file")
    reader = csv.reader(io.StringIO(text))
    found = {}
    try:
        for fields in reader:
            line = reader.line_num
            if line == 1:
                if fields != VALUES_HEADER:
                    raise SheetError(f"{path}:1: header is '{','.join(fields)}', not '{','.join(VALUES_HEADER)}'")
                continue
            if len(fields) != len(VALUES_HEADER):
                raise SheetError(f"{path}:{line}: {len(fields)} columns where {len(VALUES_HEADER)} are expected")
            name, where, value, unit, netlist = fields
            if number(value) is None:
                raise SheetError(f"{path}:{line}: value '{value}' is not a number")
            if not name or not where or not netlist:
                raise SheetError(f"{path}:{line}: empty row, where or netlist")
            if netlist not in ("layout", "schematic"):
                raise SheetError(f"{path}:{line}: netlist '{netlist}' is neither layout nor schematic")
            found.setdefault(name, []).append((line, where, value, unit, netlist))
    except csv.Error as error:
        raise SheetError(f"{path}:{reader.line_num}: {error}") from error
    return found


def read_table(path):
    """[(line, cells)] of spec/table.md, the about text unescaped."""
    lines = read_text(path).split("\n")
    if not lines or lines[0] != TABLE_HEADER:
        raise SheetError(f"{path}:1: not the header of signoff's table ('{TABLE_HEADER}')")
    if len(lines) < 2 or lines[1] != TABLE_RULE:
        raise SheetError(f"{path}:2: not the rule under the header ('{TABLE_RULE}')")
    found = []
    for line, text in enumerate(lines[2:], start=3):
        if not text.strip():
            continue
        if not (text.startswith("| ") and text.endswith(" |")):
            raise SheetError(f"{path}:{line}: not a row of the table")
        cells = [cell.replace(r"\|", "|") for cell in text[2:-2].split(" | ")]
        if len(cells) != 8:
            raise SheetError(f"{path}:{line}: {len(cells)} cells where 8 are expected")
        found.append((line, cells))
    return found


def read_report(path, name):
    """Verdict and figures of a run's report.json, refused unless the verdict is PASS or OPEN."""
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: not JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or not report["verdict"]:
        raise SheetError(f"{path}: no verdict")
    if report.get("name") != name:
        raise SheetError(f"{path}: a run of '{report.get('name')}', not of '{name}'")
    if report["verdict"] not in VERDICTS:
        raise SheetError(f"{path}: verdict {report['verdict']}, where a sheet takes {' or '.join(VERDICTS)} only")
    if not isinstance(report.get("figures"), dict):
        raise SheetError(f"{path}: no figures")
    return report["verdict"], report["figures"]


def read_curve(path):
    """[(frequency, gain, zin)] of an ac_curve.txt as printed, each a (text, value) pair."""
    lines = read_text(path).split("\n")
    if lines[0].split() != CURVE_HEADER:
        raise SheetError(f"{path}:1: header is '{lines[0].strip()}', not '{' '.join(CURVE_HEADER)}'")
    points = []
    for line, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        fields = text.split()
        values = [number(field) for field in fields]
        if len(fields) != 3 or None in values:
            raise SheetError(f"{path}:{line}: not three numbers")
        if values[0] <= 0 or values[2] <= 0:
            raise SheetError(f"{path}:{line}: frequency and |Zin| must be above 0")
        if points and values[0] <= points[-1][0][1]:
            raise SheetError(f"{path}:{line}: frequency does not rise")
        points.append(tuple(zip(fields, values)))
    low, high = CURVE_SPAN
    if not points or points[0][0][1] > low * (1 + SPAN_TOLERANCE) or points[-1][0][1] < high * (1 - SPAN_TOLERANCE):
        raise SheetError(f"{path}: the points do not cover {low:g} Hz to {high:g} Hz")
    return points


def thin(frequencies):
    """Indices of the points kept at about PER_DECADE a decade, the first and the last among them."""
    kept = [0]
    for index in range(1, len(frequencies)):
        if math.log10(frequencies[index] / frequencies[kept[-1]]) >= THIN_STEP:
            kept.append(index)
    if kept[-1] != len(frequencies) - 1:
        kept.append(len(frequencies) - 1)
    return kept


def read_ports(path):
    text = read_text(path)
    match = re.search(r"^\.subckt\s+lowpass\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise SheetError(f"{path}: no .subckt lowpass line")
    ports = [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing or len(set(ports)) != len(ports):
        raise SheetError(f"{path}: ports {' '.join(ports)} are not {' '.join(PORTS)} in some order")
    return ports


# VALUES

def point(where, corners):
    """(corner, temperature, other settings) that a place of values.csv names, or None for a figure of no corner,
    such as the area. A place without temp= is at the corner's own temperature."""
    head = re.match(r"(\w+)(?=$|[ ,])", where)
    if not head or head.group(1) not in corners:
        return None
    corner = corners[head.group(1)]
    settings = dict(re.findall(r" (\w+)=(\S+)", where))
    temp = corner["temp"]
    if "temp" in settings:
        temp = number(settings.pop("temp"))
        if temp is None:
            raise SheetError(f"place '{where}': its temp is not a number")
    return corner["name"], temp, tuple(settings.items())


def holds(value, low, high):
    """True where value meets the row's limits; a lone max met only by a negative value is not met."""
    if low is not None and value < low or high is not None and value > high:
        return False
    return not (low is None and high is not None and value < 0)


def badness(value, low, high, sense):
    """Sort key of a value of a row, the worst first: a value that misses, then the least margin; without a limit,
    the row's worst end."""
    if low is None and high is None:
        return (True, value if sense == "least" else -value)
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return (holds(value, low, high), min(distances))


def worst_entry(entries, low, high, sense):
    """The worst of entries; equal values go to the first configuration, corner and temperature."""
    return min(entries, key=lambda entry: (badness(entry["value"], low, high, sense), entry["order"]))


def status_of(low, high, entries):
    if low is None and high is None:
        status = "measured"
    else:
        status = "met" if all(holds(entry["value"], low, high) for entry in entries) else "missed"
    if any(entry["netlist"] == "schematic" for entry in entries):
        status += SCHEMATIC
    return status


# DRIVE STUDY

def read_condition(path, where, entry, fields, condition):
    """One condition of a summary entry, its edge on the outward side of the ideal value and its first failing
    value beyond the edge."""
    if not isinstance(entry, dict):
        raise SheetError(f"{path}: {where} is not an object")
    for field in fields:
        if field not in entry:
            raise SheetError(f"{path}: {where} has no {field}")
    first = entry["first_failing"]
    if not isinstance(entry["corner"], str) or not is_number(entry["edge"]) or not is_number(entry["temp"]) \
            or not (first is None or is_number(first)) or not isinstance(entry["missed"], list) \
            or not all(isinstance(text, str) for text in entry["missed"]):
        raise SheetError(f"{path}: {where} has a field of the wrong type")
    edge = float(entry["edge"])
    if condition.outward * (edge - condition.ideal) < 0:
        raise SheetError(f"{path}: {where}: edge {edge:g} {condition.unit} lies on the wrong side of the ideal "
                         f"{condition.ideal:g} {condition.unit}")
    if first is not None and condition.outward * (first - edge) <= 0:
        raise SheetError(f"{path}: {where}: first failing value {first:g} {condition.unit} is not beyond the edge "
                         f"{edge:g} {condition.unit}")
    found = {"corner": entry["corner"], "temp": entry["temp"], "edge": edge, "held_to_end": first is None,
             "first_failing": None if first is None else float(first)}
    return found, entry["missed"]


def read_drive(path, words_given):
    text = read_text(path)
    try:
        study = json.loads(text)
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: not JSON ({error})") from error
    if not isinstance(study, dict):
        raise SheetError(f"{path}: not a JSON object")
    for key in DRIVE_TOP:
        if key not in study:
            raise SheetError(f"{path}: no {key}, so it is not a drive.json of the current drive.py")

    # PROVENANCE
    if not isinstance(study["commit"], str) or not re.fullmatch(r"[0-9a-f]{40}", study["commit"]):
        raise SheetError(f"{path}: commit '{study['commit']}' is not 40 hexadecimal digits")
    if not isinstance(study["dirty"], bool):
        raise SheetError(f"{path}: dirty is neither true nor false")
    if not isinstance(study["date"], str) or not re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", study["date"]):
        raise SheetError(f"{path}: date '{study['date']}' is not YYYY-MM-DD HH:MM UTC")
    if study["netlist"] == "schematic":
        raise SheetError(f"{path}: a drive study of the schematic, where the sheet takes the extracted netlist's")
    if study["netlist"] != "extracted":
        raise SheetError(f"{path}: netlist '{study['netlist']}' is neither extracted nor schematic")
    if not isinstance(study["config"], str) or not study["config"]:
        raise SheetError(f"{path}: config is not a path")
    if study["dirty"] and not words_given:
        raise SheetError(f"{path}: the study ran in a tree that differed from commit {study['commit'][:7]}; "
                         "say where it ran with --drive-run (DRIVE_RUN in make)")

    # ONE CONDITION AT A TIME
    summary = study["summary"]
    if not isinstance(summary, dict):
        raise SheetError(f"{path}: no summary")
    limits, points = {}, None
    for key, condition in DRIVE_KEYS.items():
        entry = summary.get(key)
        if not isinstance(entry, dict):
            raise SheetError(f"{path}: summary has no {key}")
        limit, missed = read_condition(path, f"summary.{key}", entry, DRIVE_FIELDS, condition)
        if entry["unit"] != condition.unit:
            raise SheetError(f"{path}: summary.{key} is in '{entry['unit']}', not {condition.unit}")
        conditions = entry["conditions"]
        if not isinstance(conditions, list) or not conditions:
            raise SheetError(f"{path}: summary.{key} has no conditions")
        found = [read_condition(path, f"summary.{key}.conditions[{index}]", item, CONDITION_FIELDS, condition)[0]
                 for index, item in enumerate(conditions)]
        places = [(item["corner"], item["temp"]) for item in found]
        if len(set(places)) != len(places):
            raise SheetError(f"{path}: summary.{key} holds a corner and temperature twice")
        if points is None:
            points = places
        elif sorted(places) != sorted(points):
            raise SheetError(f"{path}: summary.{key} has other conditions than summary.rs")

        nearest = min(found, key=lambda item: condition.outward * item["edge"])
        if limit not in found:
            raise SheetError(f"{path}: summary.{key} ({limit['corner']}, {limit['temp']:g} C) is none of its "
                             "conditions")
        if condition.outward * nearest["edge"] < condition.outward * limit["edge"]:
            raise SheetError(f"{path}: summary.{key} names {limit['corner']}, {limit['temp']:g} C, where "
                             f"{nearest['corner']}, {nearest['temp']:g} C has an edge nearer the ideal value")

        corners = {}
        for index, item in enumerate(found):
            best = corners.get(item["corner"])
            if best is None or condition.outward * item["edge"] < condition.outward * best["edge"]:
                corners[item["corner"]] = item
        limits[key] = {"unit": entry["unit"], **limit, "missed": missed, "corners": list(corners.values())}

    # INPUT DC LEVEL
    levels = study["input_dc"]
    if not isinstance(levels, list):
        raise SheetError(f"{path}: input_dc is not a list")
    input_dc = []
    for index, entry in enumerate(levels):
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str) \
                or not is_number(entry.get("temp")) or not is_number(entry.get("vin_cm_v")):
            raise SheetError(f"{path}: input_dc[{index}] is not a corner, a temp and a vin_cm_v")
        if (entry["corner"], entry["temp"]) in [(level["corner"], level["temp"]) for level in input_dc]:
            raise SheetError(f"{path}: input_dc holds {entry['corner']}, {entry['temp']:g} C twice")
        input_dc.append({key: entry[key] for key in ("corner", "temp", "vin_cm_v")})
    for corner, temp in points:
        if (corner, temp) not in [(level["corner"], level["temp"]) for level in input_dc]:
            raise SheetError(f"{path}: input_dc has no level at {corner}, {temp:g} C")
    for level in input_dc:
        if (level["corner"], level["temp"]) not in points:
            raise SheetError(f"{path}: input_dc has a level at {level['corner']}, {level['temp']:g} C, which is "
                             "no condition of the summary")

    # COMBINED POINTS
    combined = study["combined"]
    if not isinstance(combined, list) or not combined:
        raise SheetError(f"{path}: combined holds no point")
    together = []
    for index, entry in enumerate(combined):
        if not isinstance(entry, dict):
            raise SheetError(f"{path}: combined[{index}] is not an object")
        for field in COMBINED_FIELDS:
            if field not in entry:
                raise SheetError(f"{path}: combined[{index}] has no {field}")
        if not isinstance(entry["corner"], str) or not all(is_number(entry[key]) for key in
                                                           ("temp", "rs_kohm", "cs_pf")) \
                or not (entry["f3db_mhz"] is None or is_number(entry["f3db_mhz"])) \
                or not isinstance(entry["missed"], list) or not all(isinstance(text, str) for text in entry["missed"]):
            raise SheetError(f"{path}: combined[{index}] has a field of the wrong type")
        together.append({key: entry[key] for key in COMBINED_FIELDS})

    # FIRST-ORDER ESTIMATE OF RS
    first = study.get("first_order")
    if first is not None:
        if not isinstance(first, dict) or not isinstance(first.get("corner"), str) \
                or not all(is_number(first.get(key)) for key in ("temp", *FIRST_ORDER_FIELDS)):
            raise SheetError(f"{path}: first_order is not a corner, a temp and {', '.join(FIRST_ORDER_FIELDS)}")
        first = {key: first[key] for key in ("corner", "temp", *FIRST_ORDER_FIELDS)}

    provenance = {key: study[key] for key in ("config", "commit", "dirty", "date", "netlist")}
    return provenance, limits, input_dc, together, first


def read_studies(paths, words_given):
    """Every drive study given, each with its provenance and the parasitics of its configuration."""
    if len({Path(path).resolve() for path in paths}) != len(paths):
        raise SheetError(f"a drive study is given twice ({', '.join(map(str, paths))})")
    studies = []
    for path in paths:
        provenance, limits, input_dc, combined, first = read_drive(path, words_given)
        config = ROOT / provenance["config"]
        if provenance["config"] in [study["provenance"]["config"] for study in studies]:
            raise SheetError(f"{path}: a second drive study of {provenance['config']}")
        provenance = {"file": str(path), **provenance, "parasitics": configuration(config, ROOT)["parasitics"]}
        if words_given:
            provenance["run"] = words_given
        add_supplies(limits, read_supplies(config))
        studies.append({"provenance": provenance, "limits": limits, "input_dc": input_dc, "combined": combined,
                        "first_order": first})
    return studies


def merge_studies(studies):
    """Each condition's limit as the worst over the studies (capacitance only on a tie), every corner of every study,
    and the first-order estimate of the study that sets the limit of Rs. Each entry names its parasitics."""
    limits = {}
    for key, condition in DRIVE_KEYS.items():
        found = [(study, study["limits"][key]) for study in studies]
        study, limit = min(found, key=lambda pair: (condition.outward * pair[1]["edge"],
                                                    list(EXTRACTION).index(pair[0]["provenance"]["parasitics"])))
        corners = [{**corner, "parasitics": other["provenance"]["parasitics"]}
                   for other in studies for corner in other["limits"][key]["corners"]]
        limits[key] = {**{field: value for field, value in limit.items() if field != "corners"},
                       "parasitics": study["provenance"]["parasitics"], "corners": corners}
        if key == "rs":
            if study["first_order"] is None:
                raise SheetError(f"{study['provenance']['file']}: it sets the limit of Rs and holds no first_order, "
                                 "so it is not a drive.json of the current drive.py")
            first = {**study["first_order"], "parasitics": study["provenance"]["parasitics"]}
    input_dc = [{**level, "parasitics": study["provenance"]["parasitics"]} for study in studies
                for level in study["input_dc"]]
    combined = [{**entry, "parasitics": study["provenance"]["parasitics"]} for study in studies
                for entry in study["combined"]]
    return limits, input_dc, combined, first


def read_supplies(path):
    """vdd of every corner of the drive study's configuration."""
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from error
    supplies = {}
    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str) or not is_number(corner.get("vdd")):
            raise SheetError(f"{path}: a corner without a name or a vdd")
        supplies[corner["name"]] = corner["vdd"]
    return supplies


def add_supplies(limits, supplies):
    """Sets vdd beside the worst and every corner of the greatest output level, which is compared with the supply."""
    limit = limits["vo_high"]
    for entry in [limit, *limit["corners"]]:
        if entry["corner"] not in supplies:
            raise SheetError(f"drive study: corner {entry['corner']} of vo_high is not a corner of its configuration")
        entry["vdd"] = supplies[entry["corner"]]


def above_supply(limit):
    """True where the greatest output level lies above the supply at the worst corner and at every other."""
    return not limit["held_to_end"] and all(entry["edge"] > entry["vdd"] for entry in [limit, *limit["corners"]])


# COMMIT

def git(*command):
    result = subprocess.run(["git", *command], capture_output=True, text=True)
    if result.returncode:
        first = (result.stderr.strip().splitlines() or ["no message"])[0]
        raise SheetError(f"git {' '.join(command)}: {first}")
    return result.stdout


def head_commit(table):
    """HEAD, refused when a tracked file other than the datasheet's own differs from it."""
    excluded = []
    for path in (Path(table), Path(table).with_suffix(".md")):
        try:
            excluded.append(":(exclude)" + path.resolve().relative_to(Path.cwd().resolve()).as_posix())
        except ValueError:
            pass
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", *excluded).splitlines()
    if changed:
        names = ", ".join(line[3:] for line in changed[:3]) + (", ..." if len(changed) > 3 else "")
        raise SheetError(f"{len(changed)} tracked files differ from HEAD ({names}); commit them or give --commit SHA")
    return git("rev-parse", "HEAD").strip()


# COLLECT

def match_rows(config, table_path, table, values_path, values, report_path, figures):
    """The values of each configuration row, checked against table.md, values.csv and the figures of report.json."""
    rows = config["rows"]
    corners = {corner["name"]: corner for corner in config["corners"]}
    order = {corner["name"]: index for index, corner in enumerate(config["corners"])}
    netlist = NETLISTS[config["parasitics"]]
    by_key = {row["about"] or row["name"]: row for row in rows}
    found = {}
    for line, (key, limit, worst, unit, where, least, greatest, status) in table:
        row = by_key.get(key)
        if row is None:
            raise SheetError(f"{table_path}:{line}: row '{key}' matches no row of {config['path']}")
        name, low, high = row["name"], row["min"], row["max"]
        if name in found:
            raise SheetError(f"{table_path}:{line}: row '{key}' is in the table twice")
        if limit != limit_text(low, high):
            raise SheetError(f"{table_path}:{line}: limit '{limit}' where {config['path']} gives "
                             f"'{limit_text(low, high)}' for {name}")
        if unit != row["unit"]:
            raise SheetError(f"{table_path}:{line}: unit '{unit}' where {config['path']} gives '{row['unit']}'")
        if status.endswith(STRETCH) != row["stretch"]:
            raise SheetError(f"{table_path}:{line}: status '{status}' and stretch = {str(row['stretch']).lower()} "
                             f"in {config['path']} disagree")
        status = status.removesuffix(STRETCH)
        if status.removesuffix(SCHEMATIC) not in STATUSES:
            raise SheetError(f"{table_path}:{line}: status '{status}' is none of {', '.join(STATUSES)}")
        for word, text in (("worst", worst), ("least", least), ("greatest", greatest)):
            if number(text) is None:
                raise SheetError(f"{table_path}:{line}: {word} '{text}' is not a number")

        lines = values.get(name)
        if not lines:
            raise SheetError(f"{values_path}: no value of row {name}")
        entries = []
        for value_line, place, text, value_unit, source in lines:
            if value_unit != row["unit"]:
                raise SheetError(f"{values_path}:{value_line}: unit '{value_unit}' where {config['path']} gives "
                                 f"'{row['unit']}'")
            try:
                at = point(place, corners)
            except SheetError as error:
                raise SheetError(f"{values_path}:{value_line}: {error}") from error
            rank = (order[at[0]], at[1], at[2]) if at else (len(order), 0.0, ())
            entries.append({"config": config["name"], "row": name, "where": place, "text": text,
                            "value": float(text), "netlist": "schematic" if source == "schematic" else netlist,
                            "point": at, "order": (rank, place)})
        numbers = [entry["value"] for entry in entries]
        if not same_printed(min(numbers), least):
            raise SheetError(f"{table_path}:{line}: least {least} of {name} is not the least of "
                             f"{values_path}, {printed(min(numbers))}")
        if not same_printed(max(numbers), greatest):
            raise SheetError(f"{table_path}:{line}: greatest {greatest} of {name} is not the greatest of "
                             f"{values_path}, {printed(max(numbers))}")
        if not any(entry["where"] == where and same_printed(entry["value"], worst) for entry in entries):
            raise SheetError(f"{table_path}:{line}: worst {worst} at '{where}' of {name} is no value of "
                             f"{values_path} there")
        expected = status_of(low, high, entries)
        if status != expected:
            raise SheetError(f"{table_path}:{line}: status '{status}' of {name}, where its values in {values_path} "
                             f"make it '{expected}'")
        if low is not None or high is not None:
            figure = figures.get(f"spec.{name}")
            mine = worst_entry(entries, low, high, None)["value"]
            if not is_number(figure):
                raise SheetError(f"{report_path}: no figure spec.{name}")
            if printed(figure) != printed(mine):
                raise SheetError(f"{report_path}: figure spec.{name} is {printed(figure)}, where the worst of "
                                 f"{values_path} is {printed(mine)}")
        found[name] = {"row": row, "values": entries}

    for row in rows:
        if row["name"] not in found:
            raise SheetError(f"{table_path}: no line for row {row['name']} ('{row['about'] or row['name']}')")
    for name, lines in values.items():
        if name not in found:
            raise SheetError(f"{values_path}:{lines[0][0]}: row {name} is no row of {config['path']}")
    return [found[row["name"]] for row in rows]


def read_run(config_path, folder):
    config = configuration(config_path)
    folder = Path(folder)
    spec = folder / "spec"
    report = folder / "report.json"
    verdict, figures = read_report(report, config["name"])
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    rows = match_rows(config, spec / "table.md", table, spec / "values.csv", values, report, figures)
    date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M")
    return {**config, "folder": str(folder), "verdict": verdict, "date": date, "rows": rows}


def run_list(texts):
    """(configuration, folder) of each --run CONFIG=FOLDER, in the order of BLOCK, every one of BLOCK there."""
    runs = {}
    for text in texts:
        config, sign, folder = text.partition("=")
        if not sign or not config or not folder:
            raise SheetError(f"--run {text}: not CONFIG=FOLDER")
        try:
            top = tomllib.loads(read_text(config))
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{config}: {error}") from error
        name = top.get("name", Path(config).stem)
        if name not in BLOCK:
            raise SheetError(f"--run {text}: {name} is none of the configurations that sign lowpass off "
                             f"({words(BLOCK)})")
        if name in runs:
            raise SheetError(f"--run {text}: a second run of {name}")
        runs[name] = (config, folder)
    for name, path in BLOCK.items():
        if name not in runs:
            raise SheetError(f"the runs lack {name} ({path}); a sheet covers {words(BLOCK)}")
    return [runs[name] for name in BLOCK]


def merge(runs):
    """Rows of every configuration, a row of a later one with the figure and limits of an earlier one's counted
    towards it."""
    groups = []
    for run in runs:
        for item in run["rows"]:
            row = item["row"]
            key = (row["figure"], row["statistic"], row["samples"], row["min"], row["max"])
            matches = [group for group in groups if group["key"] == key and run["name"] not in group["counted"]]
            if len(matches) > 1:
                raise SheetError(f"{run['path']}: row {row['name']} has the figure and limits of rows "
                                 f"{words(group['name'] for group in matches)}")
            if matches:
                group = matches[0]
                first = next(iter(group["counted"]))
                if row["unit"] != group["unit"] or row["stretch"] != group["stretch"]:
                    raise SheetError(f"{run['path']}: row {row['name']} has the figure and limits of row "
                                     f"{group['name']} of {first} but another unit or stretch")
            else:
                if row["name"] in [group["name"] for group in groups]:
                    raise SheetError(f"{run['path']}: row {row['name']} has the name of an earlier row but another "
                                     "figure or other limits")
                group = {"key": key, "name": row["name"], "about": row["about"], "unit": row["unit"],
                         "min": row["min"], "max": row["max"], "stretch": row["stretch"], "counted": {},
                         "values": []}
                groups.append(group)
            group["counted"][run["name"]] = row["name"]
            index = list(BLOCK).index(run["name"])
            group["values"] += [{**entry, "order": (index, entry["order"])} for entry in item["values"]]
    return groups


def row_line(group):
    """The line of rows.csv of one merged row."""
    low, high = group["min"], group["max"]
    sense = ""
    if low is None and high is None:
        sense = SENSES.get(group["name"])
        if sense is None:
            raise SheetError(f"row {group['name']} has no limit and no sense in SENSES of {GENERATOR}, which says "
                             "whether its worst is its least or its greatest value")
    worst = worst_entry(group["values"], low, high, sense)
    config, corner, temp = TYPICAL
    typical = [entry for entry in group["values"] if entry["config"] == config
               and entry["point"] in (None, (corner, temp, ()))]
    typical = worst_entry(typical, low, high, sense)["text"] if typical else ""
    counted = " ".join(f"{name}:{row}" for name, row in group["counted"].items())
    return [group["name"], group["about"], group["unit"], "" if low is None else config_number(low),
            "" if high is None else config_number(high), "true" if group["stretch"] else "false", sense,
            worst["text"], worst["config"], worst["where"], worst["netlist"], typical,
            status_of(low, high, group["values"]), counted]


def coverage(run):
    """The corners of a run that values.csv names, each with the temperatures and netlists it ran at."""
    found = {}
    for item in run["rows"]:
        for entry in item["values"]:
            if entry["point"] is None:
                continue
            corner, temp, settings = entry["point"]
            seen = found.setdefault(corner, ({}, {}))
            text = f"{temp:g} C" + "".join(f" with {key} {value}" for key, value in settings)
            seen[0][(temp, settings)] = text
            seen[1][entry["netlist"]] = True
    corners = []
    for corner in run["corners"]:
        if corner["name"] in found:
            points, netlists = found[corner["name"]]
            corners.append({**corner, "points": [points[key] for key in sorted(points)],
                            "netlist": " and ".join(netlists)})
    return corners


def collect(args):
    if args.commit is not None and not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        raise SheetError(f"--commit {args.commit}: not 7 to 40 hexadecimal digits")
    commit = args.commit or head_commit(args.table)
    runs = [read_run(config, folder) for config, folder in run_list(args.run or
                                                                    [f"{path}=build/signoff/{name}"
                                                                     for name, path in BLOCK.items()])]
    lines = [row_line(group) for group in merge(runs)]

    typical = next(run for run in runs if run["name"] == TYPICAL[0])
    curves = []
    for corner in CURVE_CORNERS:
        points = read_curve(Path(typical["folder"]) / "spec/ac" / f"{corner}_temp_{CURVE_TEMP}" / "ac_curve.txt")
        for index in thin([frequency[1] for frequency, _, _ in points]):
            curves.append([corner, *(text for text, _ in points[index])])
    drives = args.drive or list(DRIVES)
    studies = read_studies(drives, args.drive_run)
    limits, input_dc, combined, first = merge_studies(studies)
    ports = read_ports(args.spice)

    sources = ", ".join(run["folder"] for run in runs) + f" and {words(map(str, drives))}"
    text = [generated("collect", sources), f"commit = {toml_value(commit)}", f"ports = {toml_value(ports)}"]
    for run in runs:
        text += toml_table("[[run]]", {key: run[key] for key in ("name", "path", "folder", "date", "verdict",
                                                                  "parasitics")})
        for corner in coverage(run):
            text += toml_table("[[run.corner]]", corner)
    for study in studies:
        text += toml_table("[[drive.study]]", study["provenance"])
    text += toml_table("[drive.first_order]", first)
    for key, limit in limits.items():
        text += toml_table(f"[drive.{key}]", {field: value for field, value in limit.items() if field != "corners"})
        for corner in limit["corners"]:
            text += toml_table(f"[[drive.{key}.corners]]", corner)
    for level in input_dc:
        text += toml_table("[[drive.input_dc]]", level)
    for entry in combined:
        text += toml_table("[[drive.combined]]", entry)

    folder = Path(args.table)
    publish({folder / "run.toml": ("\n".join(text) + "\n").encode(),
             folder / "rows.csv": (generated("collect", sources) + "\n" + csv_text([ROWS_HEADER, *lines])).encode(),
             folder / "curves.csv": (generated("collect", sources) + "\n"
                                     + csv_text([CURVES_HEADER, *curves])).encode()})
    print(f"datasheet: {len(lines)} rows of {len(runs)} runs and {len(curves)} curve points at {commit[:7]} "
          f"under {folder}")


# COMMITTED TABLE

def read_run_toml(path):
    try:
        run = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from error

    def need(table, key, kind, where=""):
        value = table.get(key) if isinstance(table, dict) else None
        if kind == "number" and not is_number(value) or kind != "number" and not isinstance(value, kind) \
                or kind is list and not value:
            raise SheetError(f"{path}: {where}{key} is missing or of the wrong type")
        return value

    def texts(table, key, where):
        found = need(table, key, list, where)
        if not all(isinstance(text, str) for text in found):
            raise SheetError(f"{path}: {where}{key} is not a list of words")

    def optional(table, key, kind, where):
        if key in table:
            need(table, key, kind, where)

    need(run, "commit", str)
    if not re.fullmatch(r"[0-9a-f]{7,40}", run["commit"]):
        raise SheetError(f"{path}: commit '{run['commit']}' is not 7 to 40 hexadecimal digits")
    ports = need(run, "ports", list)
    if not all(isinstance(port, str) for port in ports) or sorted(ports) != sorted(PORTS) \
            or len(set(ports)) != len(ports):
        raise SheetError(f"{path}: ports {ports} are not {', '.join(PORTS)} in some order")

    # RUNS AND THEIR CORNERS
    runs = need(run, "run", list)
    if [need(entry, "name", str, f"run {index + 1}: ") for index, entry in enumerate(runs)] != list(BLOCK):
        raise SheetError(f"{path}: the runs are not those of {words(BLOCK)} in this order")
    for entry in runs:
        where = f"run {entry['name']}: "
        for key in ("path", "folder", "date", "verdict", "parasitics"):
            need(entry, key, str, where)
        if not re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d", entry["date"]):
            raise SheetError(f"{path}: {where}date '{entry['date']}' is not YYYY-MM-DD HH:MM")
        if entry["verdict"] not in VERDICTS:
            raise SheetError(f"{path}: {where}verdict {entry['verdict']}, where a sheet takes "
                             f"{' or '.join(VERDICTS)} only")
        if entry["parasitics"] not in NETLISTS:
            raise SheetError(f"{path}: {where}parasitics '{entry['parasitics']}' is neither {' nor '.join(NETLISTS)}")
        for index, corner in enumerate(need(entry, "corner", list, where)):
            inside = f"{where}corner {index + 1}: "
            need(corner, "name", str, inside)
            need(corner, "vdd", "number", inside)
            need(corner, "temp", "number", inside)
            for key in ("process", "res", "cap"):
                optional(corner, key, str, inside)
            texts(corner, "points", inside)
            if need(corner, "netlist", str, inside) not in NETLIST_WORDS:
                raise SheetError(f"{path}: {inside}netlist '{corner['netlist']}' is none of {', '.join(NETLIST_WORDS)}")

    # DRIVE STUDY
    drive = need(run, "drive", dict)
    studies = need(drive, "study", list, "drive.")
    for index, study in enumerate(studies):
        inside = f"drive.study {index + 1}: "
        for key in STUDY_FIELDS:
            need(study, key, str, inside)
        need(study, "dirty", bool, inside)
        optional(study, "run", str, inside)
        if study["netlist"] != "extracted":
            raise SheetError(f"{path}: {inside}netlist '{study['netlist']}' is not extracted")
        if study["parasitics"] not in EXTRACTION:
            raise SheetError(f"{path}: {inside}parasitics '{study['parasitics']}' is neither "
                             f"{' nor '.join(EXTRACTION)}")
        if study["dirty"] and "run" not in study:
            raise SheetError(f"{path}: {inside}dirty is true and run does not say where the study ran")
    known = [study["parasitics"] for study in studies]
    if len(set(known)) != len(known):
        raise SheetError(f"{path}: two drive studies on the extraction with {EXTRACTION[known[0]]}")

    def extraction(table, where):
        if need(table, "parasitics", str, where) not in known:
            raise SheetError(f"{path}: {where}parasitics '{table['parasitics']}' is that of no drive study")

    first = need(drive, "first_order", dict, "drive.")
    need(first, "corner", str, "drive.first_order.")
    for key in ("temp", *FIRST_ORDER_FIELDS):
        need(first, key, "number", "drive.first_order.")
    extraction(first, "drive.first_order.")
    for key in DRIVE_KEYS:
        limit = need(drive, key, dict, "drive.")
        extraction(limit, f"drive.{key}.")
        for field, kind in (("unit", str), ("edge", "number"), ("held_to_end", bool), ("corner", str),
                            ("temp", "number")):
            need(limit, field, kind, f"drive.{key}.")
        if not limit["held_to_end"]:
            need(limit, "first_failing", "number", f"drive.{key}.")
        if not isinstance(limit.get("missed"), list) or not all(isinstance(text, str) for text in limit["missed"]):
            raise SheetError(f"{path}: drive.{key}.missed is missing or of the wrong type")
        if key == "vo_high":
            need(limit, "vdd", "number", f"drive.{key}.")
        for index, corner in enumerate(need(limit, "corners", list, f"drive.{key}.")):
            inside = f"drive.{key}.corners {index + 1}: "
            if key == "vo_high":
                need(corner, "vdd", "number", inside)
            need(corner, "corner", str, inside)
            extraction(corner, inside)
            need(corner, "temp", "number", inside)
            need(corner, "edge", "number", inside)
            need(corner, "held_to_end", bool, inside)
            if not corner["held_to_end"]:
                need(corner, "first_failing", "number", inside)
    for index, level in enumerate(need(drive, "input_dc", list, "drive.")):
        need(level, "corner", str, f"drive.input_dc {index + 1}: ")
        need(level, "temp", "number", f"drive.input_dc {index + 1}: ")
        need(level, "vin_cm_v", "number", f"drive.input_dc {index + 1}: ")
        extraction(level, f"drive.input_dc {index + 1}: ")
    for index, entry in enumerate(need(drive, "combined", list, "drive.")):
        inside = f"drive.combined {index + 1}: "
        need(entry, "corner", str, inside)
        extraction(entry, inside)
        for key in ("temp", "rs_kohm", "cs_pf"):
            need(entry, key, "number", inside)
        optional(entry, "f3db_mhz", "number", inside)
        if not isinstance(entry.get("missed"), list) or not all(isinstance(text, str) for text in entry["missed"]):
            raise SheetError(f"{path}: {inside}missed is missing or of the wrong type")
    return run


def read_committed_csv(path, header):
    lines = read_text(path).split("\n")
    if not lines[0].startswith(f"# Generated by {GENERATOR}"):
        raise SheetError(f"{path}:1: not the line that says what generated it")
    reader = csv.reader(io.StringIO("\n".join(lines[1:])))
    found = []
    try:
        for fields in reader:
            line = reader.line_num + 1
            if reader.line_num == 1:
                if fields != header:
                    raise SheetError(f"{path}:{line}: header is '{','.join(fields)}', not '{','.join(header)}'")
                continue
            if len(fields) != len(header):
                raise SheetError(f"{path}:{line}: {len(fields)} columns where {len(header)} are expected")
            found.append((line, dict(zip(header, fields))))
    except csv.Error as error:
        raise SheetError(f"{path}:{reader.line_num + 1}: {error}") from error
    if reader.line_num == 0:
        raise SheetError(f"{path}: no header")
    return found


def read_rows_csv(path):
    rows = []
    for line, row in read_committed_csv(path, ROWS_HEADER):
        for key in ("min", "max", "typical"):
            if row[key] and decimal(row[key]) is None:
                raise SheetError(f"{path}:{line}: {key} '{row[key]}' is not a number")
        if decimal(row["worst"]) is None:
            raise SheetError(f"{path}:{line}: worst '{row['worst']}' is not a number")
        if row["stretch"] not in ("true", "false"):
            raise SheetError(f"{path}:{line}: stretch '{row['stretch']}' is neither true nor false")
        if not row["name"] or not row["config"] or not row["where"]:
            raise SheetError(f"{path}:{line}: empty name, config or where")
        if row["config"] not in BLOCK:
            raise SheetError(f"{path}:{line}: config '{row['config']}' is none of {', '.join(BLOCK)}")
        if row["netlist"] not in NETLIST_WORDS:
            raise SheetError(f"{path}:{line}: netlist '{row['netlist']}' is none of {', '.join(NETLIST_WORDS)}")
        limitless = not row["min"] and not row["max"]
        if limitless and row["sense"] not in ("least", "greatest"):
            raise SheetError(f"{path}:{line}: row {row['name']} has no limit and its sense '{row['sense']}' is "
                             "neither least nor greatest")
        if not limitless and row["sense"]:
            raise SheetError(f"{path}:{line}: row {row['name']} has a limit and a sense")
        base = row["status"].removesuffix(SCHEMATIC)
        if base not in STATUSES:
            raise SheetError(f"{path}:{line}: status '{row['status']}' is none of {', '.join(STATUSES)}")
        low = float(row["min"]) if row["min"] else None
        high = float(row["max"]) if row["max"] else None
        expected = "measured" if limitless else "met" if holds(float(row["worst"]), low, high) else "missed"
        if base != expected:
            raise SheetError(f"{path}:{line}: status '{row['status']}' of {row['name']}, where its worst "
                             f"{row['worst']} against its limits makes it '{expected}'")
        counted = [pair.partition(":") for pair in row["counted"].split()]
        if not counted or any(not sign or name not in BLOCK or not other for name, sign, other in counted):
            raise SheetError(f"{path}:{line}: counted '{row['counted']}' is not a list of CONFIG:ROW")
        if row["name"] in [other["name"] for other in rows]:
            raise SheetError(f"{path}:{line}: row {row['name']} again")
        row["stretch"] = row["stretch"] == "true"
        row["counted"] = [(name, other) for name, _, other in counted]
        rows.append(row)
    if not rows:
        raise SheetError(f"{path}: no rows")
    return rows


def read_curves_csv(path):
    curves = {corner: [] for corner in CURVE_CORNERS}
    for line, point_ in read_committed_csv(path, CURVES_HEADER):
        if point_["corner"] not in curves:
            raise SheetError(f"{path}:{line}: corner '{point_['corner']}' is none of {', '.join(CURVE_CORNERS)}")
        values = [number(point_[key]) for key in CURVES_HEADER[1:]]
        if None in values or values[0] <= 0 or values[2] <= 0:
            raise SheetError(f"{path}:{line}: not a frequency, a gain and an impedance above 0")
        if curves[point_["corner"]] and values[0] <= curves[point_["corner"]][-1][0]:
            raise SheetError(f"{path}:{line}: frequency does not rise")
        curves[point_["corner"]].append(values)
    for corner, points in curves.items():
        if len(points) < 2:
            raise SheetError(f"{path}: fewer than 2 points at {corner}")
    return curves


def read_pending(path):
    found = []
    for line, text in enumerate(read_text(path).split("\n"), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = text.split(None, 1)
        reason = fields[1].strip(" \t\r|#") if len(fields) == 2 else ""
        if ":" not in fields[0] or not reason:
            raise SheetError(f"{path}:{line}: not a key NAME:CHECK followed by its reason")
        if fields[0].split(":")[0] in PENDING_NAMES:
            found.append((fields[0], reason))
    return found


# SHEET

def margin(worst, low, high):
    """Distance of the worst value from the nearer limit, negative beyond it, and which limit; None without one."""
    found = []
    if low:
        found.append((decimal(worst) - decimal(low), "min"))
    if high:
        found.append((decimal(high) - decimal(worst), "max"))
    return min(found, key=lambda pair: pair[0]) if found else None


def bound(value, upward):
    """value at three significant digits, rounded up or down so that the limit stays on the safe side."""
    if value == 0:
        return "0"
    step = Decimal(1).scaleb(math.floor(math.log10(abs(value))) - 2)
    return plain(Decimal(repr(value)).quantize(step, rounding=ROUND_CEILING if upward else ROUND_FLOOR))


def upper(key):
    """True where the limit of a drive condition is a greatest value in the sense of its words."""
    condition = DRIVE_KEYS[key]
    return condition.sign * condition.outward > 0


def drive_limit(limit, key):
    """Limit, worst condition and first failing value of one drive condition, in the words' sense."""
    sign = DRIVE_KEYS[key].sign
    edge = sign * limit["edge"]
    unit = limit["unit"]
    where = f"{limit['corner']}, {limit['temp']:g} C"
    if limit["held_to_end"]:
        return f"held to {edge:.3g} {unit}, the end of the sweep", where, "none"
    text = f"at most {bound(edge, False)} {unit}" if upper(key) else f"at least {bound(edge, True)} {unit}"
    if key == "vo_high" and above_supply(limit):
        text = f"vdd (the rows held to {bound(edge, False)} {unit}, {limit['edge'] - limit['vdd']:.2f} V above its " \
               f"{limit['vdd']:g} V)"
    failing = f"{sign * limit['first_failing']:.4g} {unit}"
    if limit.get("missed"):
        failing += f" ({', '.join(limit['missed'])})"
    return text, where, failing


def corner_edge(limit, key):
    """One cell of the table of corners: the edge at the corner's worst temperature, that temperature beside it."""
    edge = DRIVE_KEYS[key].sign * limit["edge"]
    if limit["held_to_end"]:
        text = f"{edge:.3g} or {'more' if upper(key) else 'less'}"
    else:
        text = bound(edge, not upper(key))
    return f"{text} ({limit['temp']:g} C)"


def place(where, temps=None):
    """A place of values.csv in words, with the corner's own temperature where the place names none."""
    match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)", where)
    if not match:
        return where
    pairs = [pair.split("=", 1) for pair in match.group(2).split()]
    parts = [match.group(1)]
    if "temp" not in [key for key, _ in pairs] and match.group(1) in (temps or {}):
        parts.append(f"{temps[match.group(1)]:g} C")
    parts += [f"{value} C" if key == "temp" else f"{key} {value}" for key, value in pairs]
    return ", ".join(parts)


def statement(rows):
    binding = [row for row in rows if not row["stretch"]]
    stretch = [row for row in rows if row["stretch"]]
    text = []
    groups = {}
    for row in binding:
        groups.setdefault(row["status"], []).append(row["name"])
    if list(groups) == ["met"] and len(binding) > 1:
        text.append(f"All {len(binding)} binding rows were met.")
    else:
        for status, names in groups.items():
            verb = "was" if len(names) == 1 else "were"
            text.append(f"The binding {'row' if len(names) == 1 else 'rows'} {words(names)} {verb} {status}.")
    parts = []
    for base, phrase in (("measured", "measured without a limit"), ("met", "met {}"), ("missed", "missed {}")):
        names = [row["name"] for row in stretch if row["status"].removesuffix(SCHEMATIC) == base]
        if names:
            verb = ("was " if len(names) == 1 else "were ") if base == "measured" else ""
            parts.append(f"{words(names)} {verb}{phrase.format('its limit' if len(names) == 1 else 'their limits')}")
    if parts:
        text.append(f"Of the stretch rows, which gate nothing, {words(parts)}.")
    return " ".join(text)


def cell(text):
    return text.replace("|", chr(92) + "|")


def render(run, rows, pending, pictures):
    runs = {entry["name"]: entry for entry in run["run"]}
    drive = run["drive"]
    typical_run = runs[TYPICAL[0]]
    lines = [
        f"This file is generated by `make datasheet` ({GENERATOR}) from the signoff runs of "
        f"{words(entry['path'] for entry in run['run'])} at commit {run['commit'][:7]} and from the drive studies "
        f"{words(study['file'] for study in drive['study'])}, and must not be edited by hand.",
        "",
        "# lowpass datasheet",
        "",
        "lowpass is the current-mode second-order gm-C baseband filter of the 900 MHz receiver, drawn in SKY130 "
        "from the kotprim primitives. It takes a differential current at inp and inn and delivers the filtered "
        "current at outp and outn, which the next stage holds near 0.9 V.",
        "",
        f"Every figure below comes from these signoff runs of commit {run['commit']}, one for each configuration "
        "that signs lowpass off, and from the drive study under Driving conditions.",
        "",
        "| Configuration | Run | report.json dated | Verdict |",
        "|---|---|---|---|",
    ]
    lines += [f"| {entry['path']} | {entry['folder']} | {entry['date']} UTC | {entry['verdict']} |"
              for entry in run["run"]]

    lines += [
        "",
        "## Ports",
        "",
        "The ports are listed in the order of the `.subckt lowpass` line.",
        "",
        "| Port | Direction | Function |",
        "|---|---|---|",
    ]
    lines += [f"| {port} | {PORTS[port][0]} | {PORTS[port][1]} |" for port in run["ports"]]

    # POINTS
    lines += [
        "",
        "## Points covered",
        "",
        "Each configuration ran its rows at these corners and temperatures, and at no other point. A corner's "
        "process, supply and passives are those of its configuration, and the Temperatures column gives every "
        "temperature at which a row of that configuration ran at the corner.",
        "",
        "| Configuration | Corner | Process | vdd (V) | res | cap | Temperatures | Netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    netlists = {}
    for entry in run["run"]:
        for corner in entry["corner"]:
            settings = [corner.get(key, "not set") for key in ("process",)] + [f"{corner['vdd']:g}"] + \
                [corner.get(key, "not set") for key in ("res", "cap")]
            lines.append(f"| {entry['path']} | {corner['name']} | {' | '.join(settings)} | "
                         f"{words(corner['points'])} | {corner['netlist']} |")
            netlists.update(dict.fromkeys(corner["netlist"].split(" and ")))
    lines += ["", " ".join(f"{name[0].upper()}{name[1:]} stands for {NETLIST_WORDS[name]}." for name in netlists)]

    # SPECIFICATION
    lines += [
        "",
        "## Specification",
        "",
        "| Row | Limit | Worst | Margin | Unit | Configuration | Where | Netlist | Typical | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["min"] and row["max"]:
            limit = f"{row['min']} to {row['max']}"
        elif row["min"] or row["max"]:
            limit = f"at least {row['min']}" if row["min"] else f"at most {row['max']}"
        else:
            limit = "none"
        found = margin(printed(float(row["worst"])), row["min"], row["max"])
        distance = "none" if found is None else f"{plain(found[0])} ({found[1]})"
        temps = {corner["name"]: corner["temp"] for corner in runs[row["config"]]["corner"]}
        typical = printed(float(row["typical"])) if row["typical"] else "none"
        status = row["status"] + (STRETCH if row["stretch"] else "")
        lines.append(f"| {row['name']} | {limit} | {printed(float(row['worst']))} | {distance} | {row['unit']} | "
                     f"{row['config']} | {place(row['where'], temps)} | {row['netlist']} | {typical} | {status} |")

    alone = [row["name"] for row in rows if TYPICAL[0] not in [name for name, _ in row["counted"]]]
    cornerless = [row["name"] for row in rows if re.match(r"\w*", row["where"]).group()
                  not in [corner["name"] for corner in runs[row["config"]]["corner"]]]
    greatest = [row["name"] for row in rows if row["sense"] == "greatest"]
    least = [row["name"] for row in rows if row["sense"] == "least"]
    notes = [
        "The worst of a row is taken over every configuration that holds the row, and Configuration, Where and "
        "Netlist say where it fell. A row of another configuration with the figure and the limits of a row of "
        f"{typical_run['path']} counts towards that row, and the column Counted from below names the rows that "
        "each row takes its values from.",
        "The margin is the distance of the worst value from the nearer limit, in the row's unit, and is negative "
        "where the limit is missed.",
    ]
    if greatest or least:
        ends = ([f"greatest value ({words(greatest)})"] if greatest else []) + \
            ([f"least value ({words(least)})"] if least else [])
        notes.append(f"A row without a limit has its worst at its {' or at its '.join(ends)}.")
    notes.append(f"Typical is the worst value at {TYPICAL[1]} and {TYPICAL[2]} C in {typical_run['path']}, on "
                 f"{NETLIST_WORDS[NETLISTS[typical_run['parasitics']]]}.")
    if cornerless:
        notes.append(f"A figure of no corner ({words(cornerless)}) is the same at every point, so it stands as its "
                     "own typical value.")
    if alone:
        notes.append(f"A row that {typical_run['path']} lacks has no typical value ({words(alone)}).")
    lines += ["", " ".join(notes), "", statement(rows), "", "| Row | Measures | Counted from |", "|---|---|---|"]
    for row in rows:
        counted = ", ".join(f"{name} ({other})" for name, other in row["counted"])
        lines.append(f"| {row['name']} | {cell(row['about'] or row['name'])} | {counted} |")

    # DRIVING CONDITIONS
    lines += [
        "",
        "## Driving conditions",
        "",
        "The specification drives the block with an ideal current source at each input and an ideal 0.9 V source "
        "at each output. The limits below come from these drive studies, which doc/lowpass_drive.md describes:",
        "",
    ]
    for study in drive["study"]:
        provenance = f"commit {study['commit'][:7]}" + (" with changes not committed" if study["dirty"] else "")
        source = study["file"] + (f", {study['run']}" if "run" in study else "")
        lines.append(f"- {study['config']} on Magic's extraction with {EXTRACTION[study['parasitics']]}, at "
                     f"{provenance}, dated {study['date']} ({source})")
    lines += [
        "",
        "Each limit holds with every other condition ideal, because the studies move one condition at a time. It "
        "is the last value at which every binding ac row held at the worst corner and temperature over the "
        "studies, rounded to three digits toward the safe side. The limits hold at the corners and temperatures "
        "that the studies ran, which the table of corners below lists, and were not run at the other crossings of "
        "the specification's ranges. They were not run together except at the combined points further down.",
        "",
        "Each limit is per side: Rs and Cs from each input to ground, the current into or out of each input, and "
        "RL in series with each output. A source connected across the inputs needs at least twice the resistance "
        "and at most half the capacitance given here, because each side of it sees half its resistance and twice "
        "its capacitance to the virtual ground between them.",
        "",
        "| Condition | Limit | Worst condition | Extraction | First failing value there |",
        "|---|---|---|---|---|",
    ]
    for key, condition in DRIVE_KEYS.items():
        limit, where, failing = drive_limit(drive[key], key)
        lines.append(f"| {condition.words} | {cell(limit)} | {cell(where)} | {EXTRACTION[drive[key]['parasitics']]} "
                     f"| {cell(failing)} |")
    low, high = drive["vo_low"], drive["vo_high"]
    if not low["held_to_end"] and above_supply(high):
        lines += ["", f"The output compliance runs from {bound(low['edge'], True)} V up to the supply, with every "
                      "other condition ideal. At every corner the ac rows held with the outputs above vdd, up to "
                      "where the supply current turns negative, which is no working level of the outputs, so the "
                      "sheet gives the supply as the upper end."]
    elif not low["held_to_end"] and not high["held_to_end"]:
        lines += ["", f"The output compliance is the range of the last two rows, {bound(low['edge'], True)} V to "
                      f"{bound(high['edge'], False)} V, with every other condition ideal."]
    first = drive["first_order"]
    lines += ["", "To first order Rs lowers Q by the fraction 1/(gm Rs), and near a Q of 0.707 f3db falls by the "
                  "same fraction, so Rs must be at least 1/(gm x margin), where the margin is the fraction by which "
                  f"f3db may fall. At {first['corner']}, {first['temp']:g} C on the extraction with "
                  f"{EXTRACTION[first['parasitics']]}, gm is {first['gm_us']:.2f} uS and f3db "
                  f"{first['f3db_mhz']:.4f} MHz, a margin of {100 * first['margin']:.2f} %, which gives "
                  f"{first['rs_kohm']:.0f} kOhm against the study's {bound(drive['rs']['edge'], True)} kOhm."]

    order = list(dict.fromkeys((corner["corner"], corner["parasitics"]) for key in DRIVE_KEYS
                               for corner in drive[key]["corners"]))
    lines += [
        "",
        "Each corner at its own worst temperature, which stands beside each limit:",
        "",
        "| Corner | Extraction | " + " | ".join(condition.column for condition in DRIVE_KEYS.values()) + " |",
        "|---" * (len(DRIVE_KEYS) + 2) + "|",
    ]
    for name, parasitics in order:
        found = [next((corner for corner in drive[key]["corners"]
                       if (corner["corner"], corner["parasitics"]) == (name, parasitics)), None)
                 for key in DRIVE_KEYS]
        lines.append(f"| {name} | {EXTRACTION[parasitics]} | "
                     + " | ".join("none" if corner is None else corner_edge(corner, key)
                                  for corner, key in zip(found, DRIVE_KEYS)) + " |")

    levels = drive["input_dc"]
    temps = sorted({level["temp"] for level in levels})
    lowest = min(levels, key=lambda level: level["vin_cm_v"])
    highest = max(levels, key=lambda level: level["vin_cm_v"])
    lines += [
        "",
        "The input DC level, (v(inp)+v(inn))/2 with the ideal drive, lies between "
        f"{lowest['vin_cm_v']:.3f} V ({lowest['corner']}, {lowest['temp']:g} C) and {highest['vin_cm_v']:.3f} V "
        f"({highest['corner']}, {highest['temp']:g} C). In V at each corner and temperature:",
        "",
        "| Corner | Extraction | " + " | ".join(f"{temp:g} C" for temp in temps) + " |",
        "|---" * (len(temps) + 2) + "|",
    ]
    for name, parasitics in dict.fromkeys((level["corner"], level["parasitics"]) for level in levels):
        found = {level["temp"]: level["vin_cm_v"] for level in levels
                 if (level["corner"], level["parasitics"]) == (name, parasitics)}
        lines.append(f"| {name} | {EXTRACTION[parasitics]} | "
                     + " | ".join(f"{found[temp]:.3f}" if temp in found else "not run" for temp in temps) + " |")

    lines += [
        "",
        "At the combined points Rs and Cs were applied together, with every other condition ideal:",
        "",
        "| Corner | Temperature | Extraction | Rs (kOhm) | Cs (pF) | f3db (MHz) | Rows missed |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in drive["combined"]:
        f3db = f"{entry['f3db_mhz']:.5g}" if "f3db_mhz" in entry else "none"
        lines.append(f"| {entry['corner']} | {entry['temp']:g} C | {EXTRACTION[entry['parasitics']]} | "
                     f"{entry['rs_kohm']:.4g} | {entry['cs_pf']:.4g} | {f3db} | "
                     f"{cell(', '.join(entry['missed'])) or 'none'} |")

    lines += ["", "## Open items", ""]
    if pending:
        lines += ["These rows of signoff/pending concern lowpass and stand open.", "", "| Item | Reason |",
                  "|---|---|"]
        lines += [f"| {key} | {cell(reason)} |" for key, reason in pending]
    else:
        lines.append("No row of signoff/pending concerns lowpass.")

    lines += [
        "",
        "## Curves",
        "",
        f"Current gain and |Zin| at {words(CURVE_CORNERS)} at {CURVE_TEMP} C, from the ac runs of "
        f"{typical_run['path']} in {typical_run['folder']} at about {PER_DECADE} points a decade, on "
        f"{NETLIST_WORDS[NETLISTS[typical_run['parasitics']]]}. |Zin| is (v(inp)-v(inn))/(2 i), as in the zin row.",
        "",
        f"![Current gain at {CURVE_TEMP} C]({pictures}/gain.png)",
        "",
        f"![Input impedance at {CURVE_TEMP} C]({pictures}/zin.png)",
    ]
    return "\n".join(lines) + "\n"


def draw(curves):
    """gain.png and zin.png as bytes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pictures = {}
    for name, title, label, column, scale, logarithmic in (
            ("gain", "current gain", "Current gain (dB)", 1, 1.0, False),
            ("zin", "input impedance", "|Zin| (kOhm)", 2, 1e-3, True)):
        figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
        for corner in CURVE_CORNERS:
            points = curves[corner]
            axes.plot([point_[0] for point_ in points], [point_[column] * scale for point_ in points],
                      label=f"{corner}, {CURVE_TEMP} C", linewidth=1.2)
        axes.set_xscale("log")
        if logarithmic:
            axes.set_yscale("log")
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel(label)
        axes.set_title(f"lowpass {title} at {CURVE_TEMP} C")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
        figure.tight_layout()
        stream = io.BytesIO()
        figure.savefig(stream, format="png", metadata={"Description": f"Generated by {GENERATOR} write"})
        pyplot.close(figure)
        pictures[f"{name}.png"] = stream.getvalue()
    return pictures


def write(args):
    table = Path(args.table)
    out = Path(args.out)
    if out.suffix != ".md":
        raise SheetError(f"--out {args.out}: not a .md file")
    run = read_run_toml(table / "run.toml")
    rows = read_rows_csv(table / "rows.csv")
    curves = read_curves_csv(table / "curves.csv")
    pending = read_pending(args.pending)
    text = render(run, rows, pending, out.stem)
    if args.check:
        if not out.is_file() or out.read_text() != text:
            raise SheetError(f"{out} is not what {GENERATOR} write makes from {table}; run it and commit the result")
        return

    folder = out.with_suffix("")
    files = {out: text.encode()}
    for name, data in draw(curves).items():
        if len(data) >= PNG_LIMIT:
            raise SheetError(f"{folder / name}: {len(data)} bytes, not under {PNG_LIMIT:g}")
        files[folder / name] = data
    publish(files)
    print(f"datasheet: wrote {out} with {folder}/gain.png and zin.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet of lowpass from named signoff runs of every "
                                                 "configuration that signs it off")
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="the committed table under doc/lowpass_datasheet from the runs")
    gather.add_argument("--run", action="append", metavar="CONFIG=FOLDER",
                        help=f"a configuration and its run folder, once for each of {words(BLOCK)}")
    gather.add_argument("--drive", action="append", help=f"a drive.json, once for each study (default "
                                                         f"{' and '.join(DRIVES)})")
    gather.add_argument("--drive-run", help="where the drive studies ran, needed when a tree had changes")
    gather.add_argument("--spice", default=SPICE)
    gather.add_argument("--table", default=TABLE)
    gather.add_argument("--commit")
    sheet = commands.add_parser("write", help="doc/lowpass_datasheet.md and its plots from the committed table")
    sheet.add_argument("--table", default=TABLE)
    sheet.add_argument("--pending", default=PENDING)
    sheet.add_argument("--out", default=SHEET)
    sheet.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    try:
        collect(args) if args.command == "collect" else write(args)
    except SheetError as error:
        print("datasheet: " + " ".join(str(error).split("\n")), file=sys.stderr)
        return 1
    except views.Stopped as stop:
        print(f"datasheet: {stop}; the earlier files are as they were", file=sys.stderr)
        return 128 + stop.number
    return 0


if __name__ == "__main__":
    sys.exit(main())
