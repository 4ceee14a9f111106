import importlib.util
import math
import re
import subprocess
import sys
import tomllib

from pathlib import Path

import pytest

from simulate import ROOT, figures, ngspice, with_parameters

SPEC = importlib.util.spec_from_file_location("drive", ROOT / "designs/lowpass/drive.py")
drive = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drive)

LIMITS = {"f3db_mhz": (0.7, 1.4), "gain_db": (-1.5, 1.5), "atten10m_db": (30, None), "idd_ua": (None, 50),
          "zin100k_kohm": (None, 5)}
GOOD = {"f3db_mhz": [1.0], "gain_db": [-0.2, -0.2, -0.3], "atten10m_db": [40.0], "idd_ua": [34.0],
        "zin100k_kohm": [2.5], "gin1m_us": [57.0], "bin100k_us": [-380.0], "bin1m_us": [1.0], "vin_cm_v": [0.93]}


# JUDGING A POINT

def test_every_row_holds_on_its_limits():
    on_limits = {**GOOD, "f3db_mhz": [0.7], "gain_db": [-1.5, 1.5, 0.0], "atten10m_db": [30.0],
                 "idd_ua": [50.0], "zin100k_kohm": [5.0]}
    assert drive.judge(on_limits, LIMITS) == []
    assert drive.judge({**GOOD, "f3db_mhz": [1.4]}, LIMITS) == []


@pytest.mark.parametrize("name, values", [
    ("f3db_mhz", [0.6999]), ("f3db_mhz", [1.4001]), ("gain_db", [-0.2, -1.5001, -0.3]),
    ("gain_db", [-0.2, -0.2, 1.5001]), ("atten10m_db", [29.999]), ("idd_ua", [50.001]),
    ("zin100k_kohm", [5.001])])
def test_just_past_each_limit_misses(name, values):
    missed = drive.judge({**GOOD, name: values}, LIMITS)
    assert len(missed) == 1 and missed[0].startswith(name)


def test_negative_supply_misses_its_max():
    assert drive.judge({**GOOD, "idd_ua": [-502.0]}, LIMITS) == ["idd_ua -502 meets its max only by being negative"]


def test_point_without_figures_misses():
    assert drive.judge(None, LIMITS) == ["no value"]


# EDGES

def test_least_source_resistance_in_both_orders():
    points = {1e12: True, 2e6: True, 1e6: True, 500e3: False, 200e3: False}
    assert drive.edge(1e12, points) == (1e6, 500e3)
    assert drive.edge(1e12, dict(reversed(list(points.items())))) == (1e6, 500e3)


def test_greatest_capacitance_stops_at_the_first_miss():
    points = {0.0: True, 1e-12: True, 2e-12: False, 5e-12: True}
    assert drive.edge(0.0, points) == (1e-12, 2e-12)
    assert drive.edge(0.0, dict(reversed(list(points.items())))) == (1e-12, 2e-12)


def test_negative_current_walks_away_from_zero():
    points = {0.0: True, -0.5e-6: True, -1e-6: True, -1.25e-6: False}
    assert drive.edge(0.0, points) == (-1e-6, -1.25e-6)


def test_least_output_voltage_walks_down_in_both_orders():
    points = {0.9: True, 0.85: True, 0.8: True, 0.7: False, 0.6: True}
    assert drive.edge(0.9, points) == (0.8, 0.7)
    assert drive.edge(0.9, dict(reversed(list(points.items())))) == (0.8, 0.7)


def test_greatest_output_voltage_walks_up():
    assert drive.edge(0.9, {0.9: True, 0.95: True, 1.0: False, 1.2: True}) == (0.95, 1.0)
    assert drive.edge(0.9, {1.2: True, 1.0: False, 0.95: True, 0.9: True}) == (0.95, 1.0)


def test_edge_beyond_the_grid_has_no_miss():
    assert drive.edge(0.0, {0.0: True, 10e3: True, 20e3: True}) == (20e3, None)


def test_first_value_missing_leaves_the_ideal():
    assert drive.edge(0.0, {0.0: True, 10e3: False}) == (0.0, 10e3)


@pytest.mark.parametrize("points", [{0.0: False, 1e-12: True}, {1e-12: True}])
def test_ideal_that_misses_or_is_absent_fails(points):
    with pytest.raises(drive.StudyError, match="ideal"):
        drive.edge(0.0, points)


def test_values_on_both_sides_fail():
    with pytest.raises(drive.StudyError):
        drive.edge(0.0, {0.0: True, 1e-6: True, -1e-6: True})


@pytest.mark.parametrize("ideal, near, far", [(1e12, 1e6, 500e3), (0.0, 2e-12, 3e-12), (0.0, -0.9e-6, -1.1e-6),
                                               (0.9, 0.45, 0.35), (0.9, 1.8, 2.2)])
def test_worst_condition_is_nearest_the_ideal_in_both_orders(ideal, near, far):
    edges = {("tt", 27.0): (far, None), ("ss", -40.0): (near, None)}
    assert drive.worst(edges, ideal) == ("ss", -40.0)
    edges = {("ss", -40.0): (far, None), ("tt", 27.0): (near, None)}
    assert drive.worst(edges, ideal) == ("tt", 27.0)


def test_output_grids_walk_out_from_the_held_voltage():
    low, high = drive.SWEEPS_BY_KEY["vo_low"], drive.SWEEPS_BY_KEY["vo_high"]
    assert low.ideal == high.ideal == 0.9 and low.param == high.param == "vo"
    assert list(low.grid) == sorted(low.grid, reverse=True) and max(low.grid) < 0.9
    assert list(high.grid) == sorted(high.grid) and min(high.grid) > 0.9
    assert (low.scale, high.scale, low.unit) == ("linear", "linear", "V")
    assert max(high.grid) > 1.98  # the highest supply


def test_probes_lie_inside_the_bracket():
    assert drive.probes(1e6, 500e3, "log") == pytest.approx([1e6 * 0.5 ** 0.25, 1e6 * 0.5 ** 0.5,
                                                             1e6 * 0.5 ** 0.75])
    assert drive.probes(0.0, 1e-12, "log") == pytest.approx([0.25e-12, 0.5e-12, 0.75e-12])
    assert drive.probes(-1e-6, -2e-6, "linear") == pytest.approx([-1.25e-6, -1.5e-6, -1.75e-6])


# READING A RUN

def write_run(folder, log, deck=".temp -40.0\n.param rs=1e12\n.param cs = 0\n.param icm = 0\n.param rl = 0\n"
                                    ".param vo = 0.9\n.param rs=200000.0\n.param vo=0.45\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ss, 1.62 V, -40 C\n" + deck)
    (folder / "run.log").write_text(log)
    return folder


def good_log():
    return "".join(f"{name} = {value}\n" for name, values in GOOD.items() for value in values)


def test_run_is_read(tmp_path):
    temp, params, found, reason = drive.read_run(write_run(tmp_path / "run", "zin100k    =  2.5e+03\n" + good_log()))
    assert (temp, params["rs"], params["cs"], params["vo"], reason) == (-40.0, 200e3, 0.0, 0.45, "")
    assert found == GOOD


@pytest.mark.parametrize("log, reason", [
    (good_log().replace("f3db_mhz = 1.0", "f3db_mhz = "), "f3db_mhz printed as ''"),
    (good_log().replace("atten10m_db = 40.0", "atten10m_db = 4O.0"), "atten10m_db printed as '4O.0'"),
    (good_log().replace("gain_db = -0.3\n", ""), "gain_db printed 2 times"),
    (good_log() + "idd_ua = 34.0\n", "idd_ua printed 2 times"),
    ("Error: no such vector as gain.\n" + good_log(), "ngspice: Error: no such vector as gain."),
    (good_log().replace("vin_cm_v = 0.93\n", ""), "vin_cm_v printed 0 times"),
    ("", "f3db_mhz printed 0 times")])
def test_garbled_log_gives_no_value(tmp_path, log, reason):
    _, _, found, said = drive.read_run(write_run(tmp_path / "run", log))
    assert found is None and reason in said
    assert drive.judge(found, LIMITS) == ["no value"]


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path / "run", good_log())
    (folder / "run.log").unlink()
    with pytest.raises(drive.StudyError):
        drive.read_run(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(drive.StudyError):
        drive.read_run(tmp_path / "absent")


@pytest.mark.parametrize("deck", [".param rs=1e12\n.param cs=0\n.param icm=0\n.param rl=0\n.param vo=0.9\n",
                                  ".temp 27\n.param rs=abc\n.param cs=0\n.param icm=0\n.param rl=0\n.param vo=0.9\n",
                                  ".temp 27\n.param rs=1e12\n.param cs=0\n.param icm=0\n.param vo=0.9\n",
                                  ".temp 27\n.param rs=1e12\n.param cs=0\n.param icm=0\n.param rl=0\n"])
def test_garbled_deck_fails(tmp_path, deck):
    with pytest.raises(drive.StudyError):
        drive.read_run(write_run(tmp_path / "run", good_log(), deck))


class Signoff:
    """Stands in for signoff sim: writes one run folder for each deck given, at the folder named by --out."""

    def __init__(self, decks):
        self.decks = decks
        self.commands = []

    def __call__(self, command, **_):
        self.commands.append(command)
        folder = Path(command[command.index("--out") + 1]) / "spec" / "drive"
        for name, deck in self.decks.items():
            write_run(folder / name, good_log(), deck)
        return subprocess.CompletedProcess(command, 0, "", "")


def deck_at(temp, **params):
    values = {"rs": 1e12, "cs": 0, "icm": 0, "rl": 0, "vo": 0.9, **params}
    return f".temp {temp}\n" + "".join(f".param {name}={value!r}\n" for name, value in values.items())


def test_fixed_parameters_go_to_signoff_and_are_read_back(tmp_path, monkeypatch):
    signoff = Signoff({"run": deck_at(-40.0, rs=486e3, cs=3.35e-12)})
    monkeypatch.setattr(drive.subprocess, "run", signoff)
    outcome = drive.simulate("ss", [-40.0], "rs", [486e3], tmp_path, False, fixed={"cs": 3.35e-12})
    assert list(outcome) == [(-40.0, 486e3)] and outcome[-40.0, 486e3][0] == GOOD
    command = signoff.commands[0]
    assert command[command.index("rs=486000.0") - 1] == command[command.index("cs=3.35e-12") - 1] == "--at"


@pytest.mark.parametrize("decks", [{"run": deck_at(-40.0, rs=486e3, cs=2e-12)}, {},
                                   {"run": deck_at(-40.0, rs=486e3, cs=3.35e-12),
                                    "again": deck_at(-40.0, rs=486e3, cs=3.35e-12)}])
def test_wrong_missing_or_doubled_run_stops_the_study(tmp_path, monkeypatch, decks):
    monkeypatch.setattr(drive.subprocess, "run", Signoff(decks))
    with pytest.raises(drive.StudyError):
        drive.simulate("ss", [-40.0], "rs", [486e3], tmp_path, False, fixed={"cs": 3.35e-12})


# COMBINED POINT

def test_combined_point_takes_the_rs_worst_condition_and_both_limits():
    rs_edges = {("tt", 27.0): (60e3, 50e3), ("ss_passives_high", -40.0): (486e3, 479e3)}
    cs_edges = {("tt", 27.0): (3.35e-12, 3.4e-12), ("ss_passives_high", -40.0): (4.3e-12, 4.4e-12)}
    for order in (1, -1):
        condition, runs = drive.combined_runs(dict(list(rs_edges.items())[::order]),
                                              dict(list(cs_edges.items())[::order]))
        assert condition == ("ss_passives_high", -40.0)
        assert runs == [("limits", 486e3, 3.35e-12), ("mixer", 100e3, 2e-12)]


# INPUT COMMON MODE

def test_input_common_mode_of_every_ideal_run():
    ideal = {"tt": {27.0: ({**GOOD, "vin_cm_v": [0.934]}, "", "a"), -40.0: ({**GOOD, "vin_cm_v": [0.903]}, "", "b")},
             "ss": {85.0: ({**GOOD, "vin_cm_v": [0.95]}, "", "c")}}
    assert drive.input_dc(ideal) == [{"corner": "tt", "temp": -40.0, "vin_cm_v": 0.903},
                                     {"corner": "tt", "temp": 27.0, "vin_cm_v": 0.934},
                                     {"corner": "ss", "temp": 85.0, "vin_cm_v": 0.95}]


@pytest.mark.parametrize("ideal", [{"tt": {27.0: (None, "vin_cm_v printed 0 times", "a")}}, {}])
def test_input_common_mode_missing_fails(ideal):
    with pytest.raises(drive.StudyError):
        drive.input_dc(ideal)


# PROVENANCE

def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=drive", "-c", "user.email=drive@localhost", *args], cwd=folder,
                   check=True, capture_output=True)


def test_provenance_of_a_clean_and_a_changed_tree(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "bench.sp").write_text("title\n")
    git(tmp_path, "add", "bench.sp")
    git(tmp_path, "commit", "-q", "-m", "bench")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()
    state = drive.provenance(tmp_path)
    assert (state["commit"], state["dirty"]) == (head, False)
    assert re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", state["date"])
    (tmp_path / "run.log").write_text("a log of the run\n")
    assert drive.provenance(tmp_path)["dirty"] is False
    (tmp_path / "bench.sp").write_text("title changed\n")
    assert drive.provenance(tmp_path)["dirty"] is True


def test_provenance_outside_git_fails(tmp_path):
    with pytest.raises(drive.StudyError, match="git"):
        drive.provenance(tmp_path)


# COMMAND LINE

@pytest.mark.parametrize("jobs", ["0", "-2", "three"])
def test_jobs_below_one_are_refused_in_one_line(jobs):
    run = subprocess.run([sys.executable, str(ROOT / "designs/lowpass/drive.py"), "--jobs", jobs],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 2 and run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("drive: ") and "--jobs" in run.stderr


# CONFIGURATION

LOW_SUPPLY = {"ff_low_supply_passives_high": ("ff", 1.62, "high", "high"),
              "tt_low_supply_passives_high": ("tt", 1.62, "high", "high"),
              "ff_low_supply_split_rl_ch": ("ff", 1.62, "low", "high"),
              "tt_low_supply_split_rl_ch": ("tt", 1.62, "low", "high")}


def test_rows_are_the_specification_limits():
    corners, temps, limits = drive.read_config(ROOT / drive.CONFIG)
    spec = tomllib.loads((ROOT / "signoff/lowpass.limits.toml").read_text())
    wanted = {row["figure"].partition(".")[2]: (row.get("min"), row.get("max")) for row in spec["spec"]
              if row["figure"].startswith("ac.") and "samples" not in row}
    assert limits == wanted == LIMITS
    assert temps == [-40, 27, 85]
    crossings = tomllib.loads((ROOT / "signoff/lowpass_crossings.toml").read_text())
    assert set(corners) == {corner["name"] for corner in spec["corner"] + crossings["corner"]} | set(LOW_SUPPLY)


def test_low_supply_crossings_set_passives_against_fast_and_typical_transistors():
    config = tomllib.loads((ROOT / drive.CONFIG).read_text())
    found = {corner["name"]: corner for corner in config["corner"] if corner["name"] in LOW_SUPPLY}
    assert {name: (corner["process"], corner["vdd"], corner["res"], corner["cap"]) for name, corner in found.items()} \
        == LOW_SUPPLY


def test_binding_crossing_runs_alone_with_wire_resistance():
    corners, temps, limits = drive.read_config(ROOT / "signoff/lowpass_drive_rc.toml")
    assert limits == LIMITS and temps == [-40]
    centre = tomllib.loads((ROOT / "signoff/lowpass_centre.toml").read_text())
    binding = next(row for row in centre["spec"] if row["name"] == "f3db_binding_crossing")
    assert corners == binding["corners"] == ["ff_low_supply_passives_high"]
    rc = tomllib.loads((ROOT / "signoff/lowpass_drive_rc.toml").read_text())
    c = tomllib.loads((ROOT / drive.CONFIG).read_text())
    for config in (centre, c):
        assert next(corner for corner in rc["corner"] if corner["name"] == "ff_low_supply_passives_high") == \
            next(corner for corner in config["corner"] if corner["name"] == "ff_low_supply_passives_high")
    assert drive.read_parasitics(ROOT / "signoff/lowpass_drive_rc.toml") == "rc"
    assert drive.read_parasitics(ROOT / "signoff/lowpass_centre.toml") == "rc"
    assert drive.read_parasitics(ROOT / drive.CONFIG) == "c"


ROW = '[[spec]]\nname = "{name}"\nfigure = "drive.{name}"\nmin = 0\nat = {{temp = [-40]}}\n{corners}\n'
CORNERS = '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'


def drive_rows(tmp_path, named):
    """A configuration of two corners and the drive rows, each naming the corners given beside it, or none."""
    path = tmp_path / "drive.toml"
    path.write_text(CORNERS + "".join(ROW.format(name=name, corners=f"corners = {corners}" if corners else "")
                                      for name, corners in zip(drive.ROWS, named)))
    return path


@pytest.mark.parametrize("named, corners", [((None,) * 5, ["tt", "ss"]), (('["ss"]',) * 5, ["ss"]),
                                            (('["ss", "tt"]',) * 5, ["ss", "tt"])])
def test_rows_that_name_their_corners_choose_the_study_s_corners(tmp_path, named, corners):
    assert drive.read_config(drive_rows(tmp_path, named))[0] == corners


@pytest.mark.parametrize("named, words", [(('["ss"]',) * 4 + (None,), "different corners"),
                                          (('["ss"]',) * 4 + ('["tt"]',), "different corners"),
                                          (('["ff"]',) * 5, "ff, which is not a corner"),
                                          (("[]",) * 5, "no corner, which is not a corner")])
def test_rows_that_name_other_or_unknown_corners_fail(tmp_path, named, words):
    with pytest.raises(drive.StudyError, match=words):
        drive.read_config(drive_rows(tmp_path, named))


@pytest.mark.parametrize("files, found", [
    ({"a.toml": '[library]\nparasitics = "rc"\n'}, "rc"),
    ({"a.toml": 'include = "{b}"\n', "b.toml": '[library]\nparasitics = "c"\n'}, "c"),
    ({"a.toml": 'include = ["{b}"]\n[library]\nparasitics = "rc"\n', "b.toml": '[library]\nparasitics = "c"\n'},
     None),
    ({"a.toml": "[library]\n"}, None),
    ({"a.toml": '[library]\nparasitics = "r"\n'}, None),
    ({"a.toml": 'include = "{a}"\n'}, None),
    ({"a.toml": 'include = "{b}"\n'}, None)])
def test_parasitics_through_the_includes(tmp_path, files, found):
    for name, text in files.items():
        (tmp_path / name).write_text(text.format(a=tmp_path / "a.toml", b=tmp_path / "b.toml"))
    if found is None:
        with pytest.raises(drive.StudyError):
            drive.read_parasitics(tmp_path / "a.toml")
    else:
        assert drive.read_parasitics(tmp_path / "a.toml") == found


# FIRST-ORDER RS

def ideal_of(half, f3db):
    conductance, capacitance, inductance = half
    y100k, y1m = admittance(1e5, *half), admittance(1e6, *half)
    return {**GOOD, "f3db_mhz": [f3db], "gin1m_us": [1e6 * y1m.real], "bin100k_us": [1e6 * y100k.imag],
            "bin1m_us": [1e6 * y1m.imag]}


def test_first_order_rs_brings_the_formula_to_the_least_f3db():
    """With a 3 % margin the formula's f3db at the first-order Rs lies within 0.3 % of the least f3db, where
    Rs twice or half as large would move it by about 1.5 %."""
    half = (GM, 2 * C2, 2 * C3 / GM ** 2)
    f3db = drive.formula_f3db(*half) / 1e6
    least = 0.97 * f3db
    summary = {"rs": {"corner": "ss", "temp": -40.0}}
    estimate = drive.first_order(summary, {"ss": {-40.0: (ideal_of(half, f3db), "", "a")}},
                                 {"f3db_mhz": (least, 1.4)})
    assert estimate["gm_us"] == pytest.approx(56.0, rel=1e-9)
    assert estimate["margin"] == pytest.approx(0.03, rel=1e-9)
    assert estimate["rs_kohm"] == pytest.approx(1 / (56e-6 * 0.03) / 1e3, rel=1e-9)
    assert drive.formula_f3db(*half, estimate["rs_kohm"] * 1e3) / 1e6 == pytest.approx(least, rel=3e-3)


@pytest.mark.parametrize("f3db", [0.7, 0.69, None])
def test_first_order_without_a_margin_or_a_value_fails(f3db):
    half = (GM, 2 * C2, 2 * C3 / GM ** 2)
    outcome = (None, "f3db_mhz printed 0 times", "a") if f3db is None else (ideal_of(half, f3db), "", "a")
    with pytest.raises(drive.StudyError):
        drive.first_order({"rs": {"corner": "ss", "temp": -40.0}}, {"ss": {-40.0: outcome}}, {"f3db_mhz": (0.7, 1.4)})


def test_drive_configuration_is_not_run_by_check():
    configs = re.search(r"^CONFIGS :=(.*?)(?<!\\)\n", (ROOT / "Makefile").read_text(), re.M | re.S).group(1)
    assert "signoff/lowpass.toml" in configs and "lowpass_drive" not in configs


# HALF CIRCUIT

GM, C2, C3 = 56e-6, 3.15e-12, 6.3e-12


def admittance(f, conductance, capacitance, inductance):
    w = 2 * math.pi * f
    return complex(conductance, w * capacitance - 1 / (w * inductance))


def test_half_circuit_is_recovered():
    half = (GM, 2 * C2, 2 * C3 / GM ** 2)
    y100k, y1m = admittance(1e5, *half), admittance(1e6, *half)
    found = drive.half_circuit(1e6 * y1m.real, 1e6 * y100k.imag, 1e6 * y1m.imag)
    assert found == pytest.approx(half, rel=1e-9)


def test_half_circuit_refuses_a_negative_capacitance():
    with pytest.raises(drive.StudyError):
        drive.half_circuit(57.0, 380.0, -1.0)


def test_formula_at_q_of_0707_gives_f0_and_rs_lowers_it():
    """C3 = 2 C2 gives Q = 0.7071, where f3db is f0 = gm / (4 pi sqrt(C2 C3)) = 1.0003 MHz within the 100 kHz
    reference's 0.15 %. 200 kOhm adds 5 uS to 56 uS, Q = 0.649."""
    half = (GM, 2 * C2, 2 * C3 / GM ** 2)
    f0 = GM / (4 * math.pi * math.sqrt(C2 * C3))
    assert drive.formula_f3db(*half) == pytest.approx(f0, rel=1.5e-3)
    assert drive.formula_f3db(*half, 200e3) < 0.95 * f0


# BENCH ON THE IDEAL MODEL

def bench(folder, bench_name, model=None, **params):
    folder.mkdir()
    (folder / "lowpass.spice").write_text(model or with_parameters(ROOT / "tests/cases/lowpass_ideal.spice"))
    lines = (ROOT / "benches" / bench_name).read_text().splitlines()
    overrides = [f".param {name}={value!r}" for name, value in params.items()]
    deck = [lines[0], ".temp 27", ".param vdd=1.8", f".include {folder / 'lowpass.spice'}"] + lines[1:-1]
    return ngspice(folder, "\n".join(deck + overrides + [".end"]) + "\n")


def test_defaults_reproduce_the_ac_bench(tmp_path):
    ideal = bench(tmp_path / "drive", "drive.sp")
    ac = bench(tmp_path / "ac", "ac.sp")
    for name in drive.ROWS:
        assert figures(ideal, name) == pytest.approx(figures(ac, name), rel=1e-5, abs=1e-5), name


@pytest.mark.parametrize("params", [{"rs": 200e3}, {"cs": 2e-12}, {"rs": 100e3, "cs": 1e-12},
                                    dict(zip(("rs", "cs"), drive.MIXER))])
def test_source_matches_the_formula(tmp_path, params):
    """The Norton source's resistance adds 1 / rs to G and its capacitance adds cs to C of the half circuit."""
    printed = bench(tmp_path / "drive", "drive.sp", **params)
    conductance, capacitance, inductance = drive.half_circuit(
        figures(printed, "gin1m_us")[0], figures(printed, "bin100k_us")[0], figures(printed, "bin1m_us")[0])
    assert (conductance, capacitance, inductance) == pytest.approx((GM, 2 * C2, 2 * C3 / GM ** 2), rel=1e-3)
    extra = params.get("cs", 0)
    expected = drive.formula_f3db(GM, 2 * C2 + extra, 2 * C3 / GM ** 2, params.get("rs", math.inf))
    assert figures(printed, "f3db_mhz")[0] * 1e6 == pytest.approx(expected, rel=2e-3)


def test_input_common_mode_is_the_model_reference(tmp_path):
    """The ideal model holds its inputs at vcm, moved by input_supply (0.1) per volt of vdd away from 1.8 V."""
    assert figures(bench(tmp_path / "tt", "drive.sp"), "vin_cm_v") == pytest.approx([0.85], abs=1e-6)
    assert figures(bench(tmp_path / "low", "drive.sp", vdd=1.62), "vin_cm_v") == pytest.approx([0.832], abs=1e-6)
    model = with_parameters(ROOT / "tests/cases/lowpass_ideal.spice", vcm=0.7)
    assert figures(bench(tmp_path / "moved", "drive.sp", model), "vin_cm_v") == pytest.approx([0.7], abs=1e-6)


def knee_model():
    """The ideal model with GO's gm halved while its output is below 0.5 V."""
    text = with_parameters(ROOT / "tests/cases/lowpass_ideal.spice")
    for side, plus, minus in (("p", "yp", "yn"), ("n", "yn", "yp")):
        source = f"go{side} vss out{side} {plus} {minus} {{gm/2}}"
        assert source in text
        text = text.replace(source, f"bo{side} vss out{side} i = {{gm/2}} * v({plus}, {minus}) "
                                    f"* (v(out{side}, vss) > 0.5 ? 1 : 0.5)")
    return text


@pytest.mark.parametrize("vo, missed", [(0.55, 0), (0.45, 3), (1.5, 0)])
def test_output_voltage_reaches_the_outputs(tmp_path, vo, missed):
    """Below the knee the gain falls by 6 dB and each of the three gains misses. The model's outputs are ideal
    current sources, so 1.5 V changes nothing."""
    printed = bench(tmp_path / "drive", "drive.sp", knee_model(), vo=vo)
    found = {name: figures(printed, name) for name in drive.ROWS}
    assert found["gain_db"][0] == pytest.approx(-6.0206 if missed else 0.0, abs=1e-3)
    rows = drive.judge(found, LIMITS)
    assert len(rows) == missed and all(row.startswith("gain_db") for row in rows)
