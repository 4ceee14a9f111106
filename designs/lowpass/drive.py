#!/usr/bin/env python3
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/lowpass_drive.toml"
BENCH = "drive"
ROUNDS = 3
PROBES = 3  # a round cuts each bracket into four
COMPARED_RS = 200e3
MIXER = (100e3, 2e-12)  # Rs and Cs of a typical mixer


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    key: str
    param: str
    ideal: float
    grid: tuple  # from the ideal outward
    scale: str
    unit: str
    factor: float


SWEEPS = (
    Sweep("rs", "rs", 1e12, (20e6, 10e6, 5e6, 2e6, 1e6, 500e3, 200e3, 100e3, 50e3, 20e3, 10e3),
          "log", "kOhm", 1e-3),
    Sweep("cs", "cs", 0.0, (0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12), "log", "pF", 1e12),
    Sweep("icm_in", "icm", 0.0, (0.25e-6, 0.5e-6, 0.75e-6, 1e-6, 1.25e-6, 1.5e-6, 2e-6, 3e-6),
          "linear", "uA", 1e6),
    Sweep("icm_out", "icm", 0.0, (-0.25e-6, -0.5e-6, -0.75e-6, -1e-6, -1.25e-6, -1.5e-6, -2e-6, -3e-6),
          "linear", "uA", 1e6),
    Sweep("rl", "rl", 0.0, (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6), "log", "kOhm", 1e-3),
    Sweep("vo_low", "vo", 0.9, (0.85, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2), "linear", "V", 1.0),
    # The rows still hold with the outputs above the supply, where only the supply current turning negative
    # fails them, so the upward grid runs past the highest supply.
    Sweep("vo_high", "vo", 0.9, (0.95, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6), "linear", "V", 1.0),
)
SWEEPS_BY_KEY = {sweep.key: sweep for sweep in SWEEPS}
PARAMS = ("rs", "cs", "icm", "rl", "vo")

ROWS = ("f3db_mhz", "gain_db", "atten10m_db", "idd_ua", "zin100k_kohm")
EXTRA = ("gin1m_us", "bin100k_us", "bin1m_us", "vin_cm_v")
COUNTS = {"gain_db": 3}
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# CONFIGURATION

def read_config(path):
    """Corners, temperatures and limits of the drive rows of a configuration. Where the rows name their corners,
    the study runs those alone, so every drive row must name the same ones."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error
    limits = {}
    temps = set()
    named = set()
    for row in config.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != BENCH:
            continue
        limits[figure] = (row.get("min"), row.get("max"))
        temps.update(row.get("at", {}).get("temp", []))
        named.add(tuple(row["corners"]) if "corners" in row else None)
    missing = [figure for figure in ROWS if figure not in limits]
    if missing:
        raise StudyError(f"{path}: no row on {', '.join(missing)}")
    corners = [corner["name"] for corner in config.get("corner", [])]
    if len(named) > 1:
        raise StudyError(f"{path}: the drive rows name different corners")
    chosen = named.pop()
    if chosen is not None:
        unknown = [name for name in chosen if name not in corners]
        if unknown or not chosen:
            raise StudyError(f"{path}: the drive rows name {', '.join(unknown) or 'no corner'}, "
                             "which is not a corner of the configuration")
        corners = list(chosen)
    if not corners or not temps:
        raise StudyError(f"{path}: no corners or temperatures")
    return corners, sorted(temps), limits


def read_parasitics(path):
    """The parasitics of the configuration's library, c or rc, through its includes."""
    found = set()

    def walk(path, seen):
        if path.resolve() in seen:
            raise StudyError(f"{path}: includes itself")
        try:
            config = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from error
        library = config.get("library", {})
        if isinstance(library, dict) and "parasitics" in library:
            found.add(str(library["parasitics"]))
        included = config.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            walk(ROOT / name, (*seen, path.resolve()))

    walk(Path(path), ())
    if len(found) != 1 or not found <= {"c", "rc"}:
        raise StudyError(f"{path}: parasitics {', '.join(sorted(found)) or 'not set'}, where c or rc is needed")
    return found.pop()


# ONE RUN

def read_run(folder):
    """Temperature, parameters and figures of one run folder of signoff sim.

    A missing deck or log, or a deck without its temperature, raises StudyError. A log that voids the run
    (an ngspice error, a figure missing, repeated or not a number) gives figures None and the reason."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"{folder}: {error}") from error

    temps = re.findall(r"^\.temp\s+(\S+)", deck, re.M)
    if len(temps) != 1:
        raise StudyError(f"{folder}/run.sp: {len(temps)} .temp lines")
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.M):
        params[name.lower()] = value  # the last definition is the one ngspice keeps
    try:
        temp = float(temps[0])
        values = {name: float(params[name]) for name in PARAMS}
    except (KeyError, ValueError) as error:
        raise StudyError(f"{folder}/run.sp: unreadable temperature or parameter ({error})") from error

    figures = {}
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.I):
            return temp, values, None, f"ngspice: {line.strip()}"
        match = FIGURE.match(line)
        if match and match.group(1) in ROWS + EXTRA:
            if not NUMBER.match(match.group(2)):
                return temp, values, None, f"{match.group(1)} printed as '{match.group(2)}'"
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    for name in ROWS + EXTRA:
        count = len(figures.get(name, []))
        if count != COUNTS.get(name, 1):
            return temp, values, None, f"{name} printed {count} times"
    return temp, values, figures, ""


def judge(figures, limits):
    """The rows that a point misses, as words; an empty list when every row holds."""
    if figures is None:
        return ["no value"]
    missed = []
    for name in ROWS:
        low, high = limits[name]
        for value in figures[name]:
            if low is not None and value < low:
                missed.append(f"{name} {value:g} < {low:g}")
            elif high is not None and value > high:
                missed.append(f"{name} {value:g} > {high:g}")
            elif low is None and high is not None and value < 0:
                missed.append(f"{name} {value:g} meets its max only by being negative")
    return missed


# EDGES

def edge(ideal, points):
    """The last value that holds walking out from the ideal, with every value before it holding, and the first
    value that does not (None if none fails). points maps each value to True where every row holds."""
    if points.get(ideal) is not True:
        raise StudyError(f"the rows do not hold at the ideal value {ideal:g}")
    outward = [value for value in points if value != ideal]
    if len({value > ideal for value in outward}) > 1:
        raise StudyError("a sweep holds values on both sides of its ideal value")
    last = ideal
    for value in sorted(outward, key=lambda value: abs(value - ideal)):
        if not points[value]:
            return last, value
        last = value
    return last, None


def worst(edges, ideal):
    """The condition whose edge lies nearest the ideal value. edges maps a condition to (edge, first failing)."""
    if not edges:
        raise StudyError("no conditions")
    return min(edges, key=lambda condition: (abs(edges[condition][0] - ideal), condition))


def probes(low, high, scale, count=PROBES):
    if scale == "log" and low > 0 and high > 0:
        return [low * (high / low) ** (k / (count + 1)) for k in range(1, count + 1)]
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


# HALF CIRCUIT

def half_circuit(gin1m_us, bin100k_us, bin1m_us):
    """G, C and L of the half circuit from the input admittance, G + j (w C - 1 / (w L))."""
    w1 = 2 * math.pi * 1e5
    w2 = 2 * math.pi * 1e6
    b1 = bin100k_us * 1e-6
    b2 = bin1m_us * 1e-6
    capacitance = (w2 * b2 - w1 * b1) / (w2 ** 2 - w1 ** 2)
    inverse = w1 * (w1 * capacitance - b1)
    if capacitance <= 0 or inverse <= 0 or gin1m_us <= 0:
        raise StudyError(f"no half circuit fits G {gin1m_us} uS, B {bin100k_us} uS and {bin1m_us} uS")
    return gin1m_us * 1e-6, capacitance, 1 / inverse


def formula_f3db(conductance, capacitance, inductance, rs=math.inf):
    """-3 dB frequency of Hi = 1 / (s^2 L C + s L G + 1) with G = gm + 1 / Rs, 3 dB below |Hi| at 100 kHz."""
    total = conductance + (0 if math.isinf(rs) else 1 / rs)

    def gain(frequency):
        s = 2j * math.pi * frequency
        return 20 * math.log10(abs(1 / (s * s * inductance * capacitance + s * inductance * total + 1)))

    level = gain(1e5) - 3
    low = 1e5
    for step in range(1, 301):
        high = 1e5 * 10 ** (step / 100)
        if gain(high) < level:
            break
        low = high
    else:
        raise StudyError("the formula's gain does not fall 3 dB below 100 MHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) >= level else (low, middle)
    return math.sqrt(low * high)


# SIMULATION

def simulate(corner, temps, param, values, out, schematic, fixed=None, config=CONFIG):
    """Runs the bench at one corner, every temperature and value, and returns {(temp, value): (figures, reason,
    run folder)}. fixed holds parameters set to one value in every run."""
    fixed = fixed or {}
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "-j", "1", "--out", str(out),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps)]
    if values:
        command += ["--at", f"{param}=" + ",".join(repr(float(value)) for value in values)]
    for name, value in fixed.items():
        command += ["--at", f"{name}={float(value)!r}"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.txt").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited with {result.returncode}, see {out}/signoff.txt")

    folder = out / "spec" / BENCH
    runs = {}
    for run in sorted(folder.glob("*")) if folder.is_dir() else []:
        temp, params, figures, reason = read_run(run)
        for name, value in fixed.items():
            if not math.isclose(params[name], value, rel_tol=1e-9):
                raise StudyError(f"{run}/run.sp: {name} = {params[name]:g} where {value:g} was asked for")
        if (temp, params[param]) in runs:
            raise StudyError(f"{folder}: two runs at {temp:g} C with {param} = {params[param]:g}")
        runs[temp, params[param]] = (figures, reason, run)
    wanted = [(float(temp), None if value is None else float(value)) for temp in temps
              for value in (values or [None])]
    result = {}
    for temp, value in wanted:
        found = [key for key in runs if key[0] == temp and (value is None or math.isclose(key[1], value,
                                                                                            rel_tol=1e-9))]
        if len(found) != 1:
            raise StudyError(f"{corner} at {temp:g} C, {param} = {value}: {len(found)} runs under {folder}")
        result[temp, value] = runs[found[0]]
    if len(runs) != len(wanted):
        raise StudyError(f"{folder}: {len(runs)} runs where {len(wanted)} were asked for")
    return result


def study(out, schematic, jobs, config=CONFIG):
    corners, temps, limits = read_config(ROOT / config)
    points = {}  # (sweep key, corner, temp) -> {value: missed rows}
    logs = {}

    def record(key, corner, outcome, ideal):
        for (temp, value), (figures, reason, run) in outcome.items():
            value = ideal if value is None else value
            missed = judge(figures, limits)
            if reason:
                missed = [f"no value ({reason})"]
            points.setdefault((key, corner, temp), {})[value] = missed
            logs[key, corner, temp, value] = (figures, str(run))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            ideal = sweep_all(pool, corners, temps, out, schematic, record, points, config)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    combined = combine(corners, temps, limits, points, ideal, out, schematic, config)
    return corners, temps, limits, points, logs, ideal, combined


def sweep_all(pool, corners, temps, out, schematic, record, points, config=CONFIG):
    # IDEAL POINTS AND COARSE GRID
    jobs_done = []
    for corner in corners:
        jobs_done.append(("ideal", corner, pool.submit(simulate, corner, temps, "rs", None,
                                                       out / "ideal" / corner, schematic, config=config)))
        for sweep in SWEEPS:
            jobs_done.append((sweep.key, corner, pool.submit(simulate, corner, temps, sweep.param, sweep.grid,
                                                             out / sweep.key / "grid" / corner, schematic,
                                                             config=config)))
    ideal_outcome = {}
    for key, corner, future in jobs_done:
        if key == "ideal":
            ideal_outcome[corner] = future.result()
        else:
            sweep = next(sweep for sweep in SWEEPS if sweep.key == key)
            record(key, corner, future.result(), sweep.ideal)
    for corner, outcome in ideal_outcome.items():
        for sweep in SWEEPS:
            record(sweep.key, corner, {key: run for key, run in outcome.items()}, sweep.ideal)

    # REFINEMENT NEAR EACH EDGE
    for round_ in range(1, ROUNDS + 1):
        futures = []
        for sweep in SWEEPS:
            for corner in corners:
                wanted = {}
                for temp in temps:
                    holds = {value: not missed for value, missed in points[sweep.key, corner, temp].items()}
                    last, first = edge(sweep.ideal, holds)
                    if first is not None:
                        wanted[temp] = probes(last, first, sweep.scale)
                if not wanted:
                    continue
                values = sorted({value for probes_ in wanted.values() for value in probes_})
                folder = out / sweep.key / f"round{round_}" / corner
                futures.append((sweep, corner, pool.submit(simulate, corner, sorted(wanted), sweep.param,
                                                           values, folder, schematic, config=config)))
        for sweep, corner, future in futures:
            record(sweep.key, corner, future.result(), sweep.ideal)
    return {corner: {temp: outcome for (temp, _), outcome in runs.items()} for corner, runs in ideal_outcome.items()}


# COMBINED POINT

def combined_runs(rs_edges, cs_edges):
    """The worst condition of Rs and the (rs, cs) pairs to run there: both one-at-a-time limits together, then the
    typical mixer. Each edges maps a condition to (edge, first failing)."""
    condition = worst(rs_edges, SWEEPS_BY_KEY["rs"].ideal)
    rs_limit = rs_edges[condition][0]
    cs_limit = cs_edges[worst(cs_edges, SWEEPS_BY_KEY["cs"].ideal)][0]
    return condition, [("limits", rs_limit, cs_limit), ("mixer", *MIXER)]


def combine(corners, temps, limits, points, ideal, out, schematic, config=CONFIG):
    rs_edges = condition_edges(SWEEPS_BY_KEY["rs"], corners, temps, points)
    cs_edges = condition_edges(SWEEPS_BY_KEY["cs"], corners, temps, points)
    (corner, temp), pairs = combined_runs(rs_edges, cs_edges)
    figures, reason, run = ideal[corner][temp]
    if figures is None:
        raise StudyError(f"the ideal run at {corner} and {temp:g} C gave no value ({reason}), see {run}")
    conductance, capacitance, inductance = half_circuit(figures["gin1m_us"][0], figures["bin100k_us"][0],
                                                        figures["bin1m_us"][0])
    formula_ideal = formula_f3db(conductance, capacitance, inductance)

    combined = []
    for name, rs, cs in pairs:
        outcome = simulate(corner, [temp], "rs", [rs], out / "combined" / name, schematic, fixed={"cs": cs},
                           config=config)
        driven, reason, run = outcome[temp, rs]
        if driven is None:
            raise StudyError(f"the combined run at {corner} and {temp:g} C gave no value ({reason}), see {run}")
        combined.append({
            "corner": corner,
            "temp": temp,
            "rs_kohm": rs * 1e-3,
            "cs_pf": cs * 1e12,
            "f3db_mhz": driven["f3db_mhz"][0],
            "missed": judge(driven, limits),
            "run": str(run),
            "ideal_f3db_mhz": figures["f3db_mhz"][0],
            "formula_ideal_mhz": formula_ideal / 1e6,
            "formula_mhz": formula_f3db(conductance, capacitance + cs, inductance, rs) / 1e6,
        })
    return combined


# REPORT

def condition_edges(sweep, corners, temps, points):
    """{(corner, temp): (edge, first failing, rows missed there)} of one sweep, in the bench's units."""
    edges = {}
    for corner in corners:
        for temp in temps:
            runs = points[sweep.key, corner, temp]
            holds = {value: not missed for value, missed in runs.items()}
            last, first = edge(sweep.ideal, holds)
            edges[corner, temp] = (last, first, runs[first] if first is not None else [])
    return edges


def summarise(corners, temps, points):
    summary = {}
    for sweep in SWEEPS:
        edges = condition_edges(sweep, corners, temps, points)
        corner, temp = worst(edges, sweep.ideal)
        last, first, missed = edges[corner, temp]
        summary[sweep.key] = {
            "unit": sweep.unit,
            "edge": last * sweep.factor,
            "first_failing": None if first is None else first * sweep.factor,
            "missed": missed,
            "corner": corner,
            "temp": temp,
            "conditions": [{"corner": c, "temp": t, "edge": e * sweep.factor,
                            "first_failing": None if f is None else f * sweep.factor, "missed": m}
                           for (c, t), (e, f, m) in edges.items()],
        }
    return summary


def input_dc(ideal):
    """The input common-mode voltage of every ideal run, {corner: {temp: (figures, reason, run)}}."""
    levels = []
    for corner, runs in ideal.items():
        for temp, (figures, reason, run) in sorted(runs.items()):
            if figures is None:
                raise StudyError(f"the ideal run at {corner} and {temp:g} C gave no value ({reason}), see {run}")
            levels.append({"corner": corner, "temp": temp, "vin_cm_v": figures["vin_cm_v"][0]})
    if not levels:
        raise StudyError("no ideal runs for the input common mode")
    return levels


def comparison(logs):
    ideal, _ = logs["rs", "tt", 27.0, 1e12]
    driven, run = logs["rs", "tt", 27.0, COMPARED_RS]
    if ideal is None or driven is None:
        raise StudyError("the rs runs at tt and 27 C gave no value for the comparison")
    conductance, capacitance, inductance = half_circuit(ideal["gin1m_us"][0], ideal["bin100k_us"][0],
                                                        ideal["bin1m_us"][0])
    extra = 1 / COMPARED_RS
    return {
        "run": run,
        "gm_us": conductance * 1e6,
        "c_pf": capacitance * 1e12,
        "l_h": inductance,
        "f0_mhz": 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e6,
        "q_ideal": math.sqrt(capacitance / inductance) / conductance,
        "q_rs": math.sqrt(capacitance / inductance) / (conductance + extra),
        "formula_ideal_mhz": formula_f3db(conductance, capacitance, inductance) / 1e6,
        "formula_rs_mhz": formula_f3db(conductance, capacitance, inductance, COMPARED_RS) / 1e6,
        "bench_ideal_mhz": ideal["f3db_mhz"][0],
        "bench_rs_mhz": driven["f3db_mhz"][0],
    }


def first_order(summary, ideal, limits):
    """Rs at which f3db falls to its least limit, to first order, at the condition that binds Rs. Near a Q of 0.707
    f3db moves as Q, and Rs lowers Q by the fraction 1 / (gm Rs), so Rs = 1 / (gm x margin), where margin is the
    fraction by which f3db may fall."""
    entry = summary["rs"]
    figures, reason, run = ideal[entry["corner"]][entry["temp"]]
    if figures is None:
        raise StudyError(f"the ideal run at {entry['corner']} and {entry['temp']:g} C gave no value ({reason}), "
                         f"see {run}")
    conductance = half_circuit(figures["gin1m_us"][0], figures["bin100k_us"][0], figures["bin1m_us"][0])[0]
    f3db = figures["f3db_mhz"][0]
    margin = 1 - limits["f3db_mhz"][0] / f3db
    if margin <= 0:
        raise StudyError(f"f3db {f3db:g} MHz at {entry['corner']} and {entry['temp']:g} C leaves no margin")
    return {"corner": entry["corner"], "temp": entry["temp"], "gm_us": conductance * 1e6, "f3db_mhz": f3db,
            "margin": margin, "rs_kohm": 1 / (conductance * margin) * 1e-3}


def provenance(root):
    """Commit and state of the git tree at root, and the time now."""
    def git(*args):
        try:
            result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise StudyError(f"git: {error}") from error
        if result.returncode != 0:
            raise StudyError(f"git {' '.join(args)} in {root}: {result.stderr.strip() or result.returncode}")
        return result.stdout

    commit = git("rev-parse", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise StudyError(f"git rev-parse HEAD in {root} printed '{commit}'")
    # Files that git does not track, such as the logs of the run, are no change to the tree.
    return {"commit": commit, "dirty": bool(git("status", "--porcelain", "--untracked-files=no").strip()),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"drive: {message}\n")


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number, not '{text}'") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def main():
    parser = Parser(description="drive study of lowpass on the bench benches/drive.sp")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/drive")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--jobs", type=count, default=6)
    args = parser.parse_args()

    start = time.time()
    out = (ROOT / args.out).resolve()
    try:
        parasitics = read_parasitics(ROOT / args.config)
        corners, temps, limits, points, logs, ideal, combined = study(out, args.schematic, args.jobs, args.config)
        summary = summarise(corners, temps, points)
        compared = comparison(logs) if ("rs", "tt", 27.0, 1e12) in logs else None
        estimate = first_order(summary, ideal, limits)
        levels = input_dc(ideal)
        state = provenance(ROOT)
    except StudyError as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    wall = time.time() - start

    names = {"rs": "least source resistance", "cs": "largest source capacitance",
             "icm_in": "largest common-mode current into the inputs",
             "icm_out": "largest common-mode current out of the inputs", "rl": "largest load resistance",
             "vo_low": "least output voltage", "vo_high": "greatest output voltage"}
    for key, name in names.items():
        entry = summary[key]
        beyond = "beyond the grid" if entry["first_failing"] is None else \
            f"first miss {entry['first_failing']:.4g} {entry['unit']}: {'; '.join(entry['missed'])}"
        print(f"{name}: {entry['edge']:.4g} {entry['unit']} at {entry['corner']}, {entry['temp']:g} C ({beyond})")
    low = min(levels, key=lambda level: level["vin_cm_v"])
    high = max(levels, key=lambda level: level["vin_cm_v"])
    print(f"input common mode: {low['vin_cm_v']:.4f} V at {low['corner']}, {low['temp']:g} C to "
          f"{high['vin_cm_v']:.4f} V at {high['corner']}, {high['temp']:g} C")
    for point in combined:
        print(f"rs = {point['rs_kohm']:.4g} kOhm with cs = {point['cs_pf']:.4g} pF at {point['corner']}, "
              f"{point['temp']:g} C: f3db {point['f3db_mhz']:.4f} MHz (formula {point['formula_mhz']:.4f} MHz "
              f"from {point['formula_ideal_mhz']:.4f} MHz), {'; '.join(point['missed']) or 'every row holds'}")
    if compared is not None:
        print(f"rs = {COMPARED_RS / 1e3:g} kOhm at tt and 27 C: gm {compared['gm_us']:.2f} uS, "
              f"C {compared['c_pf']:.3f} pF, L {compared['l_h']:.4g} H, Q {compared['q_ideal']:.3f} -> "
              f"{compared['q_rs']:.3f}; f3db formula {compared['formula_ideal_mhz']:.4f} -> "
              f"{compared['formula_rs_mhz']:.4f} MHz, bench {compared['bench_ideal_mhz']:.4f} -> "
              f"{compared['bench_rs_mhz']:.4f} MHz")
    print(f"first order at {estimate['corner']}, {estimate['temp']:g} C: gm {estimate['gm_us']:.2f} uS, f3db "
          f"{estimate['f3db_mhz']:.4f} MHz, margin {100 * estimate['margin']:.2f} %, rs at least "
          f"{estimate['rs_kohm']:.4g} kOhm")
    runs = sum(len(values) for values in points.values())
    print(f"{runs} points, {len(corners)} corners at {', '.join(f'{t:g}' for t in temps)} C, "
          f"{'schematic' if args.schematic else f'extracted netlist ({parasitics})'}, wall time {wall:.0f} s, "
          f"commit {state['commit'][:7]}{' with changes' if state['dirty'] else ''}")
    (out / "drive.json").write_text(json.dumps({
        **state,
        "netlist": "schematic" if args.schematic else "extracted",
        "config": args.config,
        "parasitics": parasitics,
        "wall_s": round(wall),
        "summary": summary,
        "comparison": compared,
        "first_order": estimate,
        "input_dc": levels,
        "combined": combined,
        "points": [{"sweep": key, "corner": corner, "temp": temp, "value": value, "missed": missed}
                   for (key, corner, temp), values in points.items() for value, missed in sorted(values.items())],
    }, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
